Tank capacitance budget
=======================

The tank is a 1.2 nH differential coil with its center tap at vdd_vco, so each side sees 0.6 nH to AC ground and 0.66 pF at 8.0 GHz. The budget below is per side. Total capacitance is taken from the frequency of bench vco (schematic) with 0.6 nH, at band 0 and 0.20 V (all bank switches on) and at band 7 and 0.90 V (all off). The padding and the varactor are the kit's C-V of one device at 1 GHz, averaged over the settled swing (a large-signal estimate). The bank is the on-state MIM of its three bits with the corner's 10 % (cap wcs at ss_hot, bcs at ff_cold). Coil shunt (25 fF) and the tank wires cw_p and cw_n (30 fF) are fixed. The remainder holds the pair, the band switches in either state, the amplitude detectors, the divider's coupling capacitors and the buffer's input pair, and the error of the lumped estimate.

=================  =====  =====  =======  ==========  =====  ======  ==========  ==========
run                total  total  padding  varactor    bank   coil,   remainder   remainder
                   b0     b7              0.20/0.90 V        wires   b0          b7
=================  =====  =====  =======  ==========  =====  ======  ==========  ==========
tt                 745    592    293      60 / 27     178    55      159         217
ss_hot             744    576    275      58 / 27     196    55      161         220
ff_cold            754    614    312      64 / 28     160    55      162         218
ss, -40 C, 1.14 V  749    584    285      53 / 24     196    55      160         220
ff, 125 C, 1.14 V  738    605    298      60 / 30     160    55      165         222
=================  =====  =====  =======  ==========  =====  ======  ==========  ==========

All values are in fF. The two crossing rows come from bench vco run at those crossings. The swing used for each row is the bench's mean amplitude there (0.37 to 0.54 V). At tt the padding moves from 298 to 288 fF between -40 and 125 C, and the varactor at 0.20 V from 59 to 62 fF, by the same estimate.

The fixed capacitance is now mostly oxide (padding, pair, switches) and moves with the oxide corner, -4 % at ss and +4 % at ff, while the bank and the coupling capacitors are MIM and move +10 % at ss_hot and -10 % at ff_cold. At the sign-off corners the two partly cancel. A corner with ss transistors and bcs capacitors is not in the configuration. Short runs with the bench's loads at the two window ends (schematic, a deck outside the configuration, before the last trim of the amplitude step) gave 7.748 to 8.594 GHz at ss, bcs, 1.14 V and -40 C, and 7.343 to 8.278 GHz at ff, wcs, 1.14 V and 125 C, so the range still holds there, with 52 and 78 MHz to spare.

Layout
------

Nothing here is extracted. The wiring estimates cw_p and cw_n stand for 300 um of TopMetal1. The padding array (82 fingers a side), the bank switches and the varactor array will add their own routing, estimated at 10, 5 and 3 fF a side, about 18 fF or -110 MHz. This is larger than the smallest range margin (94 MHz above 8.2 GHz at ff_cold, 44 MHz beyond the drift margin), so the padding must be trimmed after extraction by the extracted excess (1.8 fF per um of padding width, about 11 MHz per um).

Calibrated margin
-----------------

The calibration picks the band whose 0.20 and 0.90 V counts bracket 8.000 GHz with the most margin. After that the loop must track the supply anywhere in 1.14 to 1.26 V and 40 K of temperature either way, within -40 to 125 C. The margin needed on a side is the bench's pushing times the supply change plus its drift times the temperature change. The pushing is that of band 3 at 0.55 V, near the lock points below. The margins come from the curve files of the three corners (bench vco, schematic).

=======  ====  ========  ========  ==========  ===========  ==================  ==================
corner   band  margin    margin    pushing     drift        needed, supply      needed, supply
               0.20 V    0.90 V                             within range        0.12 V either way
=======  ====  ========  ========  ==========  ===========  ==================  ==================
tt       4     104 MHz   98 MHz    -654 MHz/V  +0.003       39 MHz each side    79 MHz each side
ss_hot   4     43 MHz    152 MHz   -623 MHz/V  +0.103       79 MHz at 0.90 V    79 MHz each side
ff_cold  5     116 MHz   101 MHz   -693 MHz/V  -0.056       85 MHz at 0.20 V    85 MHz each side
=======  ====  ========  ========  ==========  ===========  ==================  ==================

The drift is in MHz/K. At ss_hot the supply can only rise and the temperature only fall, and both lower the frequency, so the lock point moves up, where 152 MHz remain. At ff_cold both raise it and 116 MHz remain below. At tt a move of 60 mV and 40 K needs 39 MHz on either side. The margin therefore holds at every corner for any supply inside the range. Taken as 0.12 V in either direction at every corner, it fails at ss_hot on the low side (43 MHz against 79 MHz). The temperature part alone is under 4 MHz at every corner. The pushing is about six and a half times what the old padding's offset left (doc/notes/vco-padding-temperature.rst), and is the figure to watch when the band plan or the lock target moves.
