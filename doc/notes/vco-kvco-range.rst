Tuning gain too large for the pump trim
=======================================

With 16 um varactors per side, the vco bench (schematic) gave a tuning gain of 170 to 520 MHz/V over the window at the three corners, and a smallest band span of 212 MHz at ss_hot. The pump codes give 200 to 700 uA, so a loop gain Icp Kvco of 75 uA GHz/V can only be trimmed for a Kvco of about 110 to 375 MHz/V.

The varactors had been sized for a span above 210 MHz. Because the C-V curve is convex over 0.20 to 0.90 V, the tuning gain falls by about 2.8 times across the window whatever the size, so the span sets the peak gain.

The varactors are now 13 um per side, sized for a smallest span of about 165 MHz at ss_hot. The padding and the band bank were resized so the eight bands still cover the range. The tuning gain per window segment, over all bands, is given below in MHz/V.

=============  ==========  ==========  ==========
segment        tt          ss_hot      ff_cold
=============  ==========  ==========  ==========
0.20-0.43 V    348-406     321-358     383-448
0.43-0.67 V    282-346     254-300     320-376
0.67-0.90 V    144-187     130-163     164-218
=============  ==========  ==========  ==========

Near mid-window, where the calibration places the lock point, the gain stays between 254 and 376 MHz/V, which the trim range covers. Below 0.43 V in the upper bands it exceeds 375 MHz/V at tt and ff_cold, so a lock there needs a pump code near the bottom of its range.
