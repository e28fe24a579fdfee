loop: start step against the settled feedback edges
===================================================

The first loop bench placed the reference 20 ps ahead of the first fb edge after the divider reset. At tt (schematic) the phase error then fell from 20.6 ps to 9.4 ps in one reference cycle and settled at 8.9 ps, so the run started only about 3 ps from its equilibrium. Two effects hid the intended step. The first fb edge after the reset comes late against the settled sequence, because the divider chain starts from its reset state (54.7 ps after the preceding tank crossing against 45.3 to 45.7 ps for the next six edges). The static offset of the phase detector and pump (8.9 ps) had not been taken off the start either.

The bench now starts the step from settled edges and from the offset:

- An open-loop run of the whole deck (pump disabled, divider released at 5 ns, 19 ns long) gives the tank frequency from 12 ns on and the fb edges. Its first edge is not used. The closed run has the same start, so its fb edges before the phase detector is enabled are those of the open run, moved by the change of frequency from the vctrl trim.
- The phase detector is enabled half a reference period after the second fb edge, and the first comparison is made at the third.
- The static offset is taken from the net charge of the phase detector and pump against input skew (detector decks, skews from -60 to 60 ps): the skew of zero net charge. The reference edge is placed so that the first comparison sees this offset minus 27 ps, which starts the loop on the side of zero and keeps the residual of the step away from the 15 ps bound.

The bench prints the step that the transistors saw (step_ps), taken from the first compared edge to the settled offset of the fitted model response (offset_ps).

The first run of the revised bench (loop, tt, schematic, pump before its four-bit code) saw its first comparison at -20.9 ps against an expected -20.4 ps. The loop settled at 7.55 ps, so the step was -28.5 ps, and the run ended at 7.2 ppm and 8.0 ps over its last cycles. With the four-bit pump every corner saw a step inside 20 to 35 ps (loop, schematic):

=======  ===========  ============  ==============  ===========  ==============
corner   start (ps)   offset (ps)   step seen (ps)  lock (ppm)   last five (ps)
=======  ===========  ============  ==============  ===========  ==============
tt       -20.3        8.55          -28.9           4.0          8.73
ss_hot   -16.2        12.87         -29.1           21.5         13.02
ff_cold  -23.4        4.13          -27.5           7.6          5.23
=======  ===========  ============  ==============  ===========  ==============

The offset in this table is the settled value of the fitted model response. At ss_hot the larger offset leaves 2 ps to the specification's 15 ps bound, and the error was still falling slowly at the end of the run (13.35 to 12.96 ps over the last eight cycles).

An earlier version took the offset from the net charge at zero skew divided by the pump's DC current, which gave 25.3 ps at tt and a step of only -12.6 ps. The net charge grows 3.7 times faster with skew than the DC current predicts (doc/notes/model-detector-gain.rst), so the offset must come from the zero crossing of the measured charge.
