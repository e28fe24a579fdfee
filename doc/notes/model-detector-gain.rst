model: gain of the phase detector and pump
==========================================

The phase-domain model first took the pump as its DC up and down currents and the phase detector as a fixed reset overlap after the later edge. On the loop bench's phase step (tt, schematic, code 0 of the pump before its four-bit code) this model differed from the transistor loop by 39.8% of the step. The transistor loop reached its peak error after 9 reference cycles, several times sooner than the 3.6 MHz loop that the DC current of 211 uA gives.

The detector decks of the benches feed ref and fb through the two input buffers into the phase detector and pump, with out held at the lock voltage, and integrate the net charge of one reference cycle for a range of input skews (tt, code 0, out 0.495 V):

=========  ===========  ==========  ============
skew (ps)  charge (fC)  up (ps)     down (ps)
=========  ===========  ==========  ============
-150       -50.3        77.6        280.5
-40        -25.0        78.5        152.5
-20        -17.3        84.1        124.6
-10        -11.8        90.9        111.9
0          -4.8         100.4       100.5
10         3.0          111.7       91.0
20         9.8          124.6       84.1
40         18.6         152.6       78.5
150        39.5         280.8       77.5
=========  ===========  ==========  ============

Near the offset the charge rises by 775 uA, 3.7 times the DC current. Two effects add. Within about 30 ps of zero skew the later pulse shortens by as much as the earlier one lengthens, so the difference of the pulse widths is twice the skew and the reset follows the earlier edge rather than the later one. Its cause inside the phase detector's reset path was not traced here. The pulses also deliver about 1.8 times more charge per picosecond of width difference than the DC current, the effect seen in doc/notes/cp-switch-offset.rst. Beyond about 60 ps both effects fade and the slope returns towards the DC current.

The benches now give the model the measured charge against skew. The loop and relock benches run the event-driven loop with a phase detector that, at the later edge, delivers the charge that the cycle still owes over the reset overlap (DetectorLoop in benches/pll.py), continued at the DC current beyond the measured skews. With it the same tt run agreed within 7.8% of a 9.9 ps step, and the next tt run within 8.2% of a 28.5 ps step (loop, tt, schematic, pump before its four-bit code). The model bench takes the charge slope at the static offset of every code that the calibration can choose as the pump's small-signal current in the loop-gain equation, and prints the figures with the DC current beside it.

The consequence for the design is large. With the four-bit pump the model bench gives, as the worst over every lock point the calibration can choose (model, schematic):

=======  ==============  ================  ====================  ======================
corner   charge / DC     bandwidth (MHz)   phase margin (deg)    with the DC current
=======  ==============  ================  ====================  ======================
tt       3.2 to 3.3      11.08 to 12.11    45.67                 3.93 to 4.34 MHz, 62.06 deg
ss_hot   3.7             13.96 to 14.99    35.17                 4.73 to 5.16 MHz, 60.94 deg
ff_cold  3.9             11.88 to 12.91    47.52                 3.54 to 3.90 MHz, 60.41 deg
=======  ==============  ================  ====================  ======================

The calibration places Icp Kvco by the DC current, so the loop runs above the specification's bandwidth and below its phase margin until the phase detector's reset follows the later edge and the pump's charge per picosecond matches its DC current, or the placement gain is divided by the measured ratio. The transistor loop agrees with this. With the four-bit pump at tt (code 7, charge slope 1236 uA against 318 uA) its error peaked 9 reference cycles after a 29 ps step, and the model with the measured charge followed the loop bench's runs within 8.7% of the step at tt, 13.7% at ss_hot and 6.3% at ff_cold (loop, model against schematic).
