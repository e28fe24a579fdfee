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
