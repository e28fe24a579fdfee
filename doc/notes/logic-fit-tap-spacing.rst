Gain fit on unequally spaced taps
=================================

The first version of the calibration fit (fumelo/model/calibration.py, checked by tests/test_calibration.py) took the four taps as equally spaced, at 0.20 V plus steps of 0.233 V. In the pytest cases on straight test curves of 150 to 500 MHz/V it returned a local gain 2.3 to 4.4% above the true slope, which the pump code then turns into an Icp Kvco low by the same amount.

The inner taps are 0.43 and 0.67 V, not 0.433 and 0.667 V. Over a 0.23 V segment the 3 mV difference is 1.4% of the step, and the cubic through the counts bends to meet the counts at the assumed positions, which steepens its middle.

The fit now places the taps at their own positions (0, 23, 47 and 70 steps of 10 mV above the lowest tap) and uses the Lagrange basis through them, scaled by its common denominator 908040 to stay in integers. The same cases at a 4096-cycle window now give the slope within 1.2% from 250 to 500 MHz/V and 3.7% high at 150 MHz/V, where one count of about 2 MHz is a larger part of each segment, and the code that is best for the local gain.

The first RTL of this fit multiplied by the basis weights with nine constant multipliers and compared the slope with the fifteen code boundaries in parallel. Yosys (synth, no liberty) made 12,700 cells of it. The fit engine now runs every product through one shift-and-add multiplier and scans the boundaries one a cycle, which brought the whole controller to 7,500 cells and shortens its longest path to one 58-bit addition. The fit takes under 1,000 clk_ref4 cycles, small beside one count window.
