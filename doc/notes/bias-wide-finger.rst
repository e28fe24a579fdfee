Wide single fingers in the MOS models
=====================================

The first sizing of the bandgap's current outputs drew each one as a single pMOS finger of 40 um (l=2u). At tt the outputs gave 18.2 uA where 54 uA was expected, and the 80 um output for the dividers gave less than the 40 um ones. A direct ngspice run of sg13_lv_pmos at the same bias (tt, gate at 0.586 V, drain at 0.6 V, 1.2 V supply) read:

==================  ==========
device              current
==================  ==========
w=10u l=2u          14.8 uA
w=20u l=2u          26.7 uA
w=40u l=2u          17.9 uA
w=40u l=2u ng=4     59.3 uA
w=10u l=2u m=4      59.3 uA
==================  ==========

In the kit's models a single finger wider than 10 um does not scale with its width, and the error grows with the width. Split into fingers with ng, the device matches the same number of 10 um devices exactly. The outputs of the bias block are now drawn in fingers of 10 um at most.

The earlier core's divider output (a single 20 um finger) gave 95.3 uA, 1.86 times its 51.2 uA unit rather than twice, for the same reason. The dividers were sized on that current, so the new divider output keeps 95.3 uA at tt with eight fingers of 9.3 um.

Other single fingers above 10 um remain in the project: the filter's hold switch (xmhn 120 um, xmhp 240 um), xmga and xmgb of the pump (32 um) and the last stage of the clock buffer (16 um, 0.95 of two fingers). At tt a single 240 um sg13_lv_pmos (l=0.13u, gate at 0 V, 0.5 V source, 10 mV across) conducted 0.18 uA against 119 uA for 24 fingers, a single 120 um sg13_lv_nmos in the same triode bias 1.45 times the current of 12 fingers, and a single 32 um sg13_lv_pmos (l=2u) in saturation 0.44 of four fingers (direct ngspice runs, mos_tt).
