Clamp reference over temperature and supply
===========================================

The bias block gives the pump's clamp its reference vclamp and the top tap its ceiling vtop. The tuning folds where the tank trough, vdd_vco less the amplitude, falls about a pMOS threshold below vctrl and turns the varactors towards inversion, and the reference copies that sum. A node tr stands for the trough less a margin, and vclamp is the source of a follower of the varactor's type (sg13_lv_pmos, l=0.5u, well on its source) whose gate is on tr and which runs at 0.1 uA/um. A second follower at the same density, 60 mV further down the same divider, gives vtop. The top tap takes the lower of the ladder's 0.90 V point and vtop through a comparator and two transmission gates, so that calibration never holds vctrl above the fold.

The fold lies 0.28 to 0.33 V above the trough in every case run, but the trough itself moves with the oscillator's amplitude loop:

===========================  =====  ======  =======  ==========  ==========
figure (V)                   tt     ss_hot  ff_cold  ff, 125 C,  ss, -40 C,
                                                     1.14 V      1.14 V
===========================  =====  ======  =======  ==========  ==========
amplitude, single-ended      0.48   0.43    0.54     0.55        0.37
fold, lowest band            1.033  0.993   1.042    0.90        over 1.05
===========================  =====  ======  =======  ==========  ==========

The corners are from the vco bench (eight bands) and the crossings from short runs of band 7 with the bias block feeding the oscillator (vctrl 0.70 to 1.05 V), all schematic, with the oscillator as redone in this round. The amplitude grows with the supply, so the trough, and with it the fold, moves far less than vdd_vco.

Two references failed on the way. The first took tr as vdd_vco less a copy of the core current over 52 kOhm. The core current rises with temperature, and the drop came out at 0.40 V at ss, 1.14 V, -40 C, 0.59 V at tt, 0.64 V at ss_hot and 0.71 V at ff, 1.14 V, 125 C (a probe deck of the bias block alone, schematic). vclamp sat at 0.80 V at ss_hot, where the clamp would have cut the up current below 0.85 V. The second took a third of vdd_vco from a divider plus a smaller share of core current. It followed the earlier oscillator, whose fold moved with the supply, but after the oscillator was redone its trip at ff_cold (1.052 V, bench cp) lay 10 mV above the new fold.

tr now takes 0.45 of vdd_vco from the divider, and a 10 uA copy of the core current flows into it, adding a part that rises with temperature as the followers' threshold falls. The coefficients came from a fit at tt and ff_cold and were checked at the other three points. The reference then lands as below (bench cp, schematic). The trip is where the up current at code 15 has fallen to half of the unclamped pump's, and the top tap is vtap with tap[1:0] = 3.

==================  =====  ======  =======  ==========  ==========
figure (V)          tt     ss_hot  ff_cold  ff, 125 C,  ss, -40 C,
                                            1.14 V      1.14 V
==================  =====  ======  =======  ==========  ==========
vclamp              1.001  0.944   1.011    0.877       1.005
trip, code 15       0.967  0.898   0.982    0.832       0.982
top tap             0.902  0.855   0.945    0.815       0.857
fold, lowest band   1.033  0.993   1.042    0.90        over 1.05
==================  =====  ======  =======  ==========  ==========

The trip stays 55 to 95 mV under the fold at the three corners and 68 mV under it at the fast, hot crossing, and at least 48 mV above 0.85 V wherever the fold allows a lock point there. At the fast, hot crossing the clamp acts below 0.85 V, where the oscillator gains only 34 MHz/V between 0.85 and 0.90 V.
