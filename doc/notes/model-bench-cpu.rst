Run time of bench model
=======================

Bench model took 1059 to 1136 s of CPU a corner with the drawn pfdcp in CI, and 672 s at tt when run alone here (run long_tt, filter of commit 2592b8c). Eight band ramps from rail to rail took 35 to 44 s each, the pump table of all sixteen codes 77 s, one detector deck of five skews for each pump code that the calibration can choose 75 to 83 s, and the impulse-sensitivity transient 108 s. Most of that measured what no figure used.

The bench now measures only what the calibration can reach:

* The ramps are run round by round for the bands that the calibration probes under every combination of count errors, three or four bands in place of eight. They cover 0.1 to 1.0 V, the taps with a point to spare, at 0.1 V/ns after 6 ns for the amplitude to settle (5 ns sufficed at vctrl 0 in run long_tt). A point averages four cycles and lies 0.05 V from the next, as on the old ramps of eight cycles at 0.05 V/ns.
* The pump is swept only at the codes that the calibration can choose. The other rows of the pump table follow their nearest measured code by the nominal code ratio, and the bench fails if a lock point falls on one of them.
* The detector runs one transient at each code with skews of 0, +10 and -10 ps, each held for two reference cycles and measured on the second. The charge slope is taken between the two skews around the static offset, 10 ps apart as before.
* The impulse-sensitivity and noise runs are made at tt only, where the jitter row is judged, and the kicks start at 7 ns instead of 10 ns.

The skews in one transient do not read exactly as separate decks. With one cycle a skew the slope at code 3 came out 3.4% high, and with three cycles a skew in rising order 1.2 to 1.8% low with the zero-skew charge 0.16 fC lower, so the pump's state still drifts over tens of nanoseconds and the fourth cycle of a separate deck is not fully settled either. The order and count kept were the closest of the three (hand runs on the netlists of run long_tt, schematic).

The shortened bench against the long one at tt on the same filter (runs long_tt and short_tt, model with parameters from the schematic):

=========================  ===================  ===================
figure                     long                 short
=========================  ===================  ===================
bands ramped               0 to 7               3 to 6
lock point                 band 5, 0.3470 V     band 5, 0.3458 V
ramp_check_mhz             0.17                 0.46
charge slope, code 3 / 4   500 / 553 uA         499 / 560 uA
static offset (code 3)     0.92 ps              0.82 ps
R, C1, C2                  4.146 kOhm, 42.78    4.146 kOhm, 42.78
                           pF, 2.200 pF         pF, 2.201 pF
bandwidth                  3.781 to 4.143 MHz   3.769 to 4.190 MHz
phase margin               62.07 deg            62.03 deg
jitter                     0.4642 ps            0.4635 ps
CPU                        672 s                215 s
=========================  ===================  ===================

A band ramped both ways (band 4, tt, hand runs) read 0.1 to 0.6 MHz higher on the fast ramp at the taps, a quarter of a count or less, with the gain within 0.5%. At ss_hot and ff_cold the bench takes 128 to 154 s of CPU (runs tuned_ss_hot and tuned_ff_cold).
