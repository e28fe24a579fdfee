Clamp pull-up too weak
======================

The active clamp compares out with vclamp in an NMOS pair and, once out passes the trip, pulls vgp to vdd so that every up source stops, the replica's too. In the first version the comparator output kb drove a pull-up of w=2u l=0.5u on vgp directly. Bench cp (tt, schematic, vclamp 0.946 V) still read 97% of the unclamped up current at code 0 and 95% at code 15 with out at vclamp, and the current fell to half only at 1.12 to 1.16 V. kb fell only to the pair's tail, about 0.58 V, so the pull-up had about 0.6 V of gate drive. That was too little against the two replica amplifiers, which can sink two tail currents from vgp (about 20 uA at code 15), and vgp stayed at 0.726 V.

kb now drives a PMOS gain stage and an inverter, and the pull-up (w=4u l=0.13u) sees its gate at 0 V past the trip and at vdd below it. The up current falls from full to nanoamperes within about 25 mV of out.

The trip was then placed by the width of the out device in the pair. With equal devices it sat 2 to 8 mV above vclamp at tt and ss_hot, so the full current still flowed at vclamp. With the out device twice as wide it sat 35 to 58 mV below, which left ss_hot only 2 mV above 0.85 V. At 1.5 times it sits 24 to 46 mV below vclamp at the three corners (bench cp, schematic, with the final reference described in the note on the clamp reference).

=======================  ======  ======  =======
figure                   tt      ss_hot  ff_cold
=======================  ======  ======  =======
vclamp (V)               1.001   0.944   1.011
trip, code 0 (V)         0.972   0.907   0.987
trip, code 15 (V)        0.967   0.898   0.982
up at vclamp, code 15    1.7 nA  120 nA  -1.4 nA
up kept at 0.85 V        100%    100%    100%
=======================  ======  ======  =======

The trip is where the up current has fallen to half of the unclamped pump's at vclamp, and the share kept at 0.85 V is against the same pump with its reference lifted by 0.5 V.
