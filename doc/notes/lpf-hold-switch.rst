Loop filter: hold switch resistance
===================================

The hold switch lies in series with C1, so its resistance adds to the zero resistor. With the filter placed for the charge slope of pfdcp, R fell from 10.7 to about 4 kOhm, and the switch (nMOS 40 um, pMOS 80 um with its well at vdd) had been sized only at the ends of the window. A DC deck that forces 1 mV across the resistor and switch (hand runs on the corner headers of runs short_tt, short_ss_hot and short_ff_cold, schematic) showed a gap in the middle:

=======  ==========  ==========  ==========  ==========  ==========
corner   0.35 V      0.55 V      0.65 V      0.75 V      0.85 V
=======  ==========  ==========  ==========  ==========  ==========
tt       27 Ohm      69 Ohm      167 Ohm     645 Ohm     366 Ohm
ss_hot   40 Ohm      121 Ohm     366 Ohm     1118 Ohm    401 Ohm
ff_cold  20 Ohm      41 Ohm      77 Ohm      203 Ohm     257 Ohm
=======  ==========  ==========  ==========  ==========  ==========

At 0.75 V the switch was 16% of R at tt and 23% at ss_hot. The nMOS has little gate drive left there, and the pMOS, with its source 0.4 V below its well, has a threshold raised by the body effect. A pMOS four times as wide with its well at vdd still read 533 Ohm at ss_hot (with the nMOS at 80 um), so width alone does not close the gap.

The pMOS well now sits on the resistor side of the switch (nr), and the switch is three times as wide (nMOS 120 um, pMOS 240 um):

=======  ==========  ==========  ==========  ==========  ==========
corner   0.35 V      0.55 V      0.65 V      0.75 V      0.85 V
=======  ==========  ==========  ==========  ==========  ==========
tt       8 Ohm       20 Ohm      43 Ohm      108 Ohm     84 Ohm
ss_hot   13 Ohm      34 Ohm      87 Ohm      193 Ohm     108 Ohm
ff_cold  6 Ohm       12 Ohm      21 Ohm      42 Ohm      52 Ohm
=======  ==========  ==========  ==========  ==========  ==========

That is at most 4% of R from 0.25 to 0.85 V at every corner. The well's junction to C1 is reverse biased in standby as long as vctrl stays above C1, which the leakage into vctrl at 125 C ensures (doc/notes/model-standby-leakage.rst). In standby at 125 C bench relock then measured 9.05, 3.47 and -600.9 pA leaving C1 through the open switch at tt, ss_hot and ff_cold (a negative current charges C1), and after 100 us C1 stood 0.27, 0.01 and 1.72 mV above its locked voltage, while 1.27 to 3.24 nA flow into vctrl and raise it by 63 to 170 mV (runs relock_tt, relock_ss_hot and relock_ff_cold, schematic, model for the droop).
