Tuning fold above 0.9 V
=======================

The frequency folds back when vctrl approaches the supply. With the gate of each varactor on the tank and its well at vctrl, the negative peaks of the tank drive the device into inversion once vctrl passes about 1 V, and the capacitance rises again. The vco bench (schematic) runs extra points at 0.95, 1.00, 1.05 and 1.10 V in bands 0, 3 and 7 and prints the peak of a parabola through the highest three points.

=====  ======  ======  =======
band   tt      ss_hot  ff_cold
=====  ======  ======  =======
0      1.03 V  1.01 V  1.08 V
3      1.03 V  0.99 V  1.08 V
7      1.02 V  0.96 V  1.07 V
=====  ======  ======  =======

Above the peak the slope reaches -180 MHz/V at tt, -202 MHz/V at ss_hot and -170 MHz/V at ff_cold, between 1.10 V and vdd. Between 0.90 V and the peak the gain is below 80 MHz/V. The fold is not removed in the oscillator, because the varactor type and its bias are fixed. The loop must instead hold vctrl below 0.95 V, which clears the lowest fold (band 7 at ss_hot) by about 10 mV.

With the inversion padding and the replica amplitude loop, the bench runs 1.00 V, 1.10 V and vdd in every band, besides 0 V and the window points, and prints the fold of all eight bands as fold_bN_v. The fold follows vdd_vco less the amplitude plus a pMOS threshold, so it is lowest where the supply is low, the amplitude high and the threshold small.

=====================  ================  =========================================
run                    fold, bands 0-7   least slope in the window
=====================  ================  =========================================
tt                     1.036 to 1.037 V  114.7 MHz/V
ss_hot                 0.995 to 0.999 V  108.6 MHz/V
ff_cold                1.046 to 1.047 V  138.0 MHz/V
ss, -40 C, 1.14 V      none below vdd    54.9 MHz/V
ff, 125 C, 1.14 V      0.900 to 0.902 V  59.1 MHz/V
=====================  ================  =========================================

All figures are from bench vco (schematic), the slope being kvco_min_mhz_v. At the fast, hot, low-supply crossing every band peaks at the top tap, so the tuning is still monotonic over the window at the bench's points but flat at 0.90 V, and the clamp and the top tap must sit below the fold there. At the slow, cold crossing the frequency still rises at vdd (by 9.5 MHz/V from 1.10 V), and the slope flattens toward the top of the window instead.
