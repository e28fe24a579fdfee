Tank capacitance budget
=======================

The tank is a 1.2 nH differential coil with its center tap at vdd_vco, so each side sees 0.6 nH to AC ground and 0.66 pF at 8.0 GHz. The budget below is per side. Total capacitance is taken from the frequency of bench vco (schematic) with 0.6 nH, at band 0 and 0.20 V (all bank switches on) and at band 7 and 0.90 V (all off). The padding and the varactor are the kit's C-V of one device at 1 GHz, averaged over the settled swing (a large-signal estimate). The bank is the on-state MIM of its three bits with the corner's 10 % (cap wcs at ss_hot, bcs at ff_cold). Coil shunt (25 fF) and the tank wires cw_p and cw_n (30 fF) are fixed. The remainder holds the pair, the band switches in either state, the amplitude detectors, the divider's coupling capacitors and the buffer's input pair, and the error of the lumped estimate.

=================  =====  =====  =======  ==========  =====  ======  ==========  ==========
run                total  total  padding  varactor    bank   coil,   remainder   remainder
                   b0     b7              0.20/0.90 V        wires   b0          b7
=================  =====  =====  =======  ==========  =====  ======  ==========  ==========
tt                 744    590    293      60 / 27     178    55      158         215
tt, -40 C          746    594    298      59 / 26     178    55      156         215
tt, 125 C          745    592    288      62 / 29     178    55      162         219
ss_hot             742    575    275      58 / 27     196    55      158         218
ff_cold            753    613    312      64 / 28     160    55      162         217
ss, -40 C, 1.14 V  716    582    285      54 / 24     196    55      127         217
ff, 125 C, 1.14 V  738    604    298      60 / 30     160    55      165         221
=================  =====  =====  =======  ==========  =====  ======  ==========  ==========

All values are in fF. The -40 and 125 C rows at tt come from short runs of the oscillator with the bench's loads at the two window ends (schematic), the two crossing rows from bench vco at those crossings. The swing used for each row is the amplitude of that run (0.36 to 0.54 V).

The fixed capacitance is now mostly oxide (padding, pair, switches) and moves with the oxide corner, -4 % at ss and +4 % at ff, while the bank and the coupling capacitors are MIM and move +10 % at ss_hot and -10 % at ff_cold. At the sign-off corners the two partly cancel. A corner with ss transistors and bcs capacitors is not in the configuration; it would raise the band plan by about 60 MHz against ss_hot.

Layout
------

Nothing here is extracted. The wiring estimates cw_p and cw_n stand for 300 um of TopMetal1. The padding array (82 fingers a side), the bank switches and the varactor array will add their own routing, estimated at 10, 5 and 3 fF a side, about 18 fF or -110 MHz. This is larger than the smallest range margin (51 MHz at ff_cold), so the padding must be trimmed after extraction by the extracted excess (1.8 fF per um of padding width, about 11 MHz per um).

Calibrated margin
-----------------

The calibration picks the band whose 0.20 and 0.90 V counts bracket 8.000 GHz with the most margin. After that the loop must track the supply over its whole range and 40 K of temperature either way. The margin needed is the bench's pushing times 0.12 V plus its drift times 40 K. The pushing is that of band 3 at 0.55 V, near the lock points below.

=======  ====  ==============  ==============  ==========  ===========  ============
corner   band  margin at       margin at       pushing     drift        needed
               0.20 V          0.90 V
=======  ====  ==============  ==============  ==========  ===========  ============
tt       4     95 MHz          108 MHz         -698 MHz/V  -0.05 MHz/K  86 MHz
ss_hot   3     135 MHz         52 MHz          -752 MHz/V  -0.55 MHz/K  112 MHz
ff_cold  5     110 MHz         107 MHz         -711 MHz/V  -0.07 MHz/K  88 MHz
=======  ====  ==============  ==============  ==========  ===========  ============

At tt and ff_cold the margin holds. At ss_hot the supply can only rise from 1.14 V, which lowers the frequency and moves the lock point up, where 52 MHz remain against 90 MHz of pushing over 0.12 V. The margin therefore fails at ss_hot by about 60 MHz. The temperature part alone (2 to 22 MHz) fits at every corner, and the supply part would fit within 0.06 V at every corner. The cause is the pushing, which the old padding offset and the inversion padding does not (doc/notes/vco-padding-temperature.rst).
