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

Third attempt: placement by the charge gain
-------------------------------------------

The third attempt combined the reworked phase detector (doc/notes/pfd-reset-skew.rst), a two-stage follower on the pump's dummy node (doc/notes/cp-dummy-follower.rst) and a calibration that places the code by the DC current times a charge gain of 1.33, the ratio of the detector deck at tt over codes 0 to 7 and out 0.30 to 0.55 V (a constant beside the placement gain in fumelo/model/calibration.py, the code boundaries of rtl/band_fit.sv scaled with it). With the detector and the follower the charge slope near lock is 1.2 to 1.7 times the DC current, where it was 3.2 to 3.9. The rest comes from the detector's pulse widths, which still differ by about 1.1 times the skew, and from the settling of the pump's source nodes after each crossover.

The model bench met its rows at every corner (worst lock point over the calibrations, model with parameters measured on the schematic at the same corner):

=======  ================  =====  ==========  ===============  ==========  =========================
corner   lock point        codes  charge/DC   bandwidth (MHz)  PM (deg)    with the DC current
=======  ================  =====  ==========  ===============  ==========  =========================
tt       band 5, 0.347 V   0, 1   1.22        3.49 to 3.84     58.84       2.93 to 3.22 MHz, 58.72
ss_hot   band 4, 0.484 V   2, 3   1.38        4.69 to 5.17     56.18       3.53 to 3.88 MHz, 59.37
ff_cold  band 6, 0.424 V   0, 1   1.60, 1.73  4.31 to 4.42     57.69       2.68 to 2.93 MHz, 55.64
=======  ================  =====  ==========  ===============  ==========  =========================

The jitter estimate rose to 0.50, 0.53 and 0.37 ps and relock took 0.90, 0.90 and 0.85 us (benches model and relock, model). The transistor loop then missed lock and lock_phase (bench loop, schematic, model against schematic for the agreement):

=======  ==============  ===========  ==========  =============  ==============  ==========
corner   preset          step (ps)    offset      lock (ppm)     lock_phase      agreement
=======  ==============  ===========  ==========  =============  ==============  ==========
tt       band 4, code 4  -30.3        10.12 ps    53.8           17.05 ps        10.98%
ss_hot   band 4, code 2  -34.2        16.87 ps    40.5           26.39 ps        17.61%
ff_cold  band 5, code 4  -28.9        6.87 ps     54.8           11.72 ps        4.64%
=======  ==============  ===========  ==========  =============  ==============  ==========

Two effects add. The loop now runs at its placed bandwidth, so after a step of about 30 ps it overshoots by 8 ps and decays with the filter zero's time constant (R C1 near 170 ns, about 42 reference cycles). After 44 cycles about 6 ps and 50 ppm of the step remain at every corner. The lower codes also expose the pump's charge at zero skew. At ss_hot the loop settles 16.9 ps late, against 9.9 ps from the detector deck at the same code, and that alone breaks the 15 ps row. The design was therefore not kept, and analog/pfd.sp, analog/cp.sp and the calibration are as before. The loop's static phase error has to come down to about 7 ps at the lock points first, and the start step has to be taken from the settled offset rather than from zero skew.

Fourth attempt: the filter placed for the charge gain
-----------------------------------------------------

The drawn detector, the pump and the calibration stay as they are, so the static offset keeps its value, and the filter is placed for the charge slope instead. A first placement (4.0 kOhm, eleven cap_cmim units of 50.8 um, C2 of 33.2 um) gave 3.77 to 4.19 MHz at tt, 4.57 to 4.94 MHz at ss_hot and 3.23 to 3.70 MHz at ff_cold (runs short_tt, short_ss_hot and short_ff_cold), where the charge gain at ff_cold came out at 2.37 rather than the 2.55 of an earlier trial. The low end then lay within 10% of the 3 MHz row. R was raised by 6.5% and both capacitors lowered by 10%, which keeps R C1 near 170 ns and puts the spread of 1.53 between the lowest and highest bandwidth in the middle of the rows:

=======  ================  =====  ============  ======================  ===============  ========  ======================
corner   lock point        codes  charge/DC     R, C1, C2               bandwidth (MHz)  PM (deg)  with the DC current
=======  ================  =====  ============  ======================  ===============  ========  ======================
tt       band 5, 0.346 V   3, 4   2.51, 2.53    4.42 k, 38.9 p, 2.04 p  4.00 to 4.45     61.60     1.78 to 1.95 MHz, 55.8
ss_hot   band 4, 0.483 V   4, 5   2.79, 2.78    4.94 k, 42.8 p, 2.15 p  4.82 to 5.21     59.74     1.91 to 2.07 MHz, 60.2
ff_cold  band 6, 0.424 V   3, 4   2.37, 2.48    3.98 k, 35.1 p, 1.89 p  3.42 to 3.92     60.40     1.67 to 1.82 MHz, 50.2
=======  ================  =====  ============  ======================  ===============  ========  ======================

These are the worst lock points over every calibration that the count errors allow (runs tuned_tt, tuned_ss_hot and tuned_ff_cold, model with parameters from the schematic and the extracted pfdcp). The static offset at the calibrated code is 0.82, 6.79 and -0.07 ps. The jitter estimate at tt is 0.452 ps, of which 0.443 ps comes from the oscillator, 0.080 ps from the pump and bias and 0.041 ps from the filter resistor. Relock at 125 C takes 0.876, 0.792 and 0.880 us (runs relock_tt, relock_ss_hot and relock_ff_cold, model).

The model's cold start takes the pump's DC current at every skew, which is what the drawn cell delivers beyond about 60 ps. On the committed curve files with the placed filter it settles within 40 ppm in 0.94 to 1.42 us at tt, 0.82 to 1.30 us at ss_hot, 0.94 to 1.38 us at ff_cold and 0.93 to 1.53 us at ff, 125 C, 1.14 V, from 16 starting phases (pytest, model).

At the two crossings where the bias block's current moves most, each with its own pump table and charge slope (make crossings-model, runs build/crossings/ff_1v14_125c and build/crossings/ss_1v14_m40c, model):

=====================  ================  =====  ==================  =========  ===============  ========
crossing               lock point        codes  pump at the code    charge/DC  bandwidth (MHz)  PM (deg)
=====================  ================  =====  ==================  =========  ===============  ========
ff, 125 C, 1.14 V      band 5, 0.449 V   4, 5   356 uA at code 5    2.72       5.48 to 5.94     59.91
ss, -40 C, 1.14 V      band 4, 0.536 V   7, 8   181 uA at code 7    3.07       3.21 to 3.57     62.92
=====================  ================  =====  ==================  =========  ===============  ========

The pump runs 39% above and 43% below its nominal code current there, and the rows still hold, but with 1% to spare below 6 MHz at the fast, hot crossing and 7% above 3 MHz at the slow, cold one. At the slow, cold crossing the charge slope rises to 3.07 times the smaller DC current, which takes back part of the loss. A pump reference taken from a voltage across an rppd of the zero resistor's kind would hold Icp R against the resistor's corner and temperature and remove most of this spread, but it changes the bias block and every block fed from it, and it was not made.
