Clamp reference over temperature
================================

The bias block gives the pump's clamp its reference vclamp and the top tap its ceiling vtop. The tuning folds where the tank trough, vdd_vco less the amplitude, falls about a pMOS threshold below vctrl and turns the varactors towards inversion. The reference copies that sum. A node tr sits a fixed drop under vdd_vco, standing for the amplitude and a margin, and vclamp is the source of a follower of the varactor's type (sg13_lv_pmos, l=0.5u, well on its source) whose gate is on tr and which runs at 0.1 uA/um. A second follower at the same density, 60 mV further down the same string, gives vtop.

Short runs of the oscillator fed by the bias block (band 7, vctrl 0.75 to 1.05 V, schematic, the oscillator as of this work) put the fold 0.33 to 0.35 V above the tank trough wherever the peak was inside the sweep:

===============================  =========  ======  ===========  ==========
figure                           tt         ss_hot  ff_cold      ff, 125 C,
                                                                 1.14 V
===============================  =========  ======  ===========  ==========
amplitude, single-ended (V)      0.43       0.45    0.42         0.54
trough (V)                       0.72       0.63    0.80         0.53
fold (V)                         over 1.05  0.96    over 1.05    0.86
follower vsg (V)                 0.34       0.30    0.33         0.20
===============================  =========  ======  ===========  ==========

At the fast, hot, low-supply crossing the follower's source-gate voltage falls by as much as the larger amplitude lowers the trough, so the drop itself must stay constant. In the first version the drop was a copy of the core current over 52 kOhm, and the core current rises with temperature. The drop came out at 0.40 V at ss, 1.14 V, -40 C, 0.53 V at ff_cold, 0.59 V at tt, 0.64 V at ss_hot and 0.71 V at the crossing (a probe deck of the bias block alone, schematic). vclamp then sat at 0.80 V at ss_hot, 160 mV under the fold, where the clamp would have cut the up current below 0.85 V, and at 0.66 V at the crossing.

The drop is now a third of vdd_vco, from a divider of two rppd resistors, plus a 10 uA copy of the core current over the divider's 9.6 kOhm. A fit to the core's PTAT voltage and the supply at tt, ss_hot, ff_cold and the crossing gave about 0.35 of the supply and 0.97 times the voltage over the core's source resistor, which the divider and the copy realise as ratios of rppd resistors.

The reference then lands as below (bench cp, schematic; the trip is where the up current at code 15 has fallen to half, the top tap is vtap with tap[1:0] = 3). The top tap takes the lower of the ladder's 0.90 V point and vtop through a comparator and two transmission gates, so that calibration never holds vctrl above the fold.

==================  =====  ======  =======  ============  ============
figure (V)          tt     ss_hot  ff_cold  ff, 125 C,    ss, -40 C,
                                            1.14 V        1.14 V
==================  =====  ======  =======  ============  ============
vclamp              1.026  0.934   1.081    0.844         1.086
trip, code 15       0.992  0.887   1.052    0.797         1.114
top tap             0.902  0.855   0.950    0.760         0.857
fold (band 7)       >1.05  0.96    >1.05    0.86          >1.05
==================  =====  ======  =======  ============  ============

At the slow, cold crossing the trip lies above vclamp because the bias current there is 41% low (see the note on bias currents at the crossings). The fold was not located there, since the tuning still rose at 1.05 V, the end of the sweep.
