Band 4 below band 3 from switch bias loading
============================================

With three-device band switches (a series switch plus a pull-down on each side) and the off-state bias taken from a divider tap, band 4 came out 31 MHz below band 3 at 0.20 V (all eight bands at tt, schematic, 50 fF load per side). The steps of bits 0, 1 and 2 were 127, 196 and 329 MHz instead of a 1:2:4 ratio.

Every bit that turned on pulled two 100 kOhm resistors to ground and lowered the tap, which also biased the wells of the accumulation padding. The padding capacitance moved by the same amount for every bit, so the lowest bit gained a fixed offset.

The pull-downs were removed. The series switch alone shorts the two sides of a bit, its nodes stay at the bias in both states, and no DC current flows into the bias node. The bits are now close to a 1:2:4 ratio (66, 130 and 255 MHz at tt and 0.20 V) and the bands are monotonic.
