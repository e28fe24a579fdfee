Static phase error with the feedback buffer on the last divider stage
=====================================================================

The static phase error is fb minus ref at the inputs of the two clock buffers, that is at the ref pin and at q of the last feedback divider stage (tspc_div2_set). Bench pfdcp used to drive the fb clock buffer from 50 Ohm with 30 ps edges and left the reference's logic divider off the ref pin. It now drives both buffers as the top level does: the reference comes from 50 Ohm with 50 ps edges into its clock buffer and its logic divider, and the last divider stage, clocked at 500 MHz by the phase integrator with 50 ps edges, drives the fb clock buffer from q and the fb logic divider from qb.

Failure
-------

With that drive the row static_phase was missed at tt and ss_hot (run drive.before, `signoff sim` of bench pfdcp, extracted pfdcp, the other blocks schematics). The figures are fb minus ref at the buffer inputs in ps, the worst of ten with its sign in parentheses, and the edge is that of q from 20 to 80%. The row without mismatch is from signoff/pfdcp.toml.

=======  ======  ===========  ==============  ============  ============
corner   vlock   no mismatch  worst of ten    mean of ten   fb edge (ps)
=======  ======  ===========  ==============  ============  ============
tt       0.30 V  -8.15        15.54 (-)       -5.68         41
tt       0.85 V  -6.80        10.05 (-)       -4.52         41
ss_hot   0.30 V  -12.26       20.07 (-)       -9.28         55
ss_hot   0.85 V  -14.04       18.05 (-)       -11.08        55
ff_cold  0.30 V  -3.30        9.61 (-)        -1.38         31
ff_cold  0.85 V  -3.80        6.48 (-)        -2.10         31
=======  ======  ===========  ==============  ============  ============

Cause
-----

The ref pin rises in 30 ps from 20 to 80%, but q of the last stage rose in 41 ps at tt and 55 ps at ss_hot, because its single inverter followed the slow fall of c through the two narrow series devices. The clock buffer's first inverter passes its threshold later on a slow edge and then pulls with less current, so the fb buffer was slower than the ref buffer by 9 ps at tt and 16 ps at ss_hot. The loop makes up the difference by moving fb ahead of ref at the pins. At the detector's inputs the same runs read +0.2 to +4.0 ps without mismatch. The old drive gave both buffers the same edge, so the bench could not show this.

Attempts
--------

All three kept the stage's input and evaluate devices, so the load on c and the divider's timing stay as they were. The figures are from runs with no mismatch (0.30 / 0.85 V) unless a worst of ten is given.

1. A wider q inverter (4 / 2 um for 1.5 / 0.75 um, run drive.v1). The edge only fell to 51 ps at ss_hot, because c still fell slowly, and the error stayed at -8.2 / -9.9 ps there.
2. Three inverters from c to q, the last 3 / 1.5 um (runs drive.v2a). The edge took 21, 29 and 15 ps at tt, ss_hot and ff_cold, and the error read +0.1 / +1.4, -3.0 / -1.3 and +2.3 / +2.8 ps. The worst of ten samples was 13.72 ps at tt, 0.85 V, and 13.75 ps at ss_hot, 0.85 V, with a 500 MHz clock source that was later replaced, both on the positive side.
3. The same chain with a last inverter of 2.5 / 1.25 um (runs drive.v2c and drive.after), kept. The edge takes 22, 31 and 16 ps and the error without mismatch moves about 1.2 ps negative, which balances the worst samples of both signs.

Fix
---

q of tspc_div2_set now follows c through three inverters (1.5 / 0.75, 1.5 / 1.5 and 2.5 / 1.25 um). The change also sharpens q500, which clocks the last stage in the top level, and the feedback chain draws 0.11 mA instead of 0.09 mA at tt (bench div). Run drive.after gives these figures, and runs ci18 and ci19 the same:

=======  ======  ===========  ==============  ============  ============
corner   vlock   no mismatch  worst of ten    mean of ten   fb edge (ps)
=======  ======  ===========  ==============  ============  ============
tt       0.30 V  -1.07        9.22 (-)        +1.60         22
tt       0.85 V  +0.29        12.60 (+)       +2.76         22
ss_hot   0.30 V  -2.83        11.73 (-)       +0.36         31
ss_hot   0.85 V  -4.50        12.23 (+)       -1.35         31
ff_cold  0.30 V  +2.03        8.90 (+)        +4.12         16
ff_cold  0.85 V  +1.51        10.13 (+)       +3.36         16
=======  ======  ===========  ==============  ============  ============

Bench div still divides up to 12 GHz at every corner, and bench loop at ss_hot and bench relock at tt and 125 C met all their rows (runs div_tt, div_ss_hot, div_ff_cold, loop_ss_hot and relock_tt).

The spread over the samples is that of the detector and the clock buffers, which the note Static phase spread: timing mismatch of the clock buffers and detector traces. It puts sample 3 at 0.85 V on the positive side at every corner.

Bench
-----

The stage's clock-to-q delay is not known before the run, so the first pair of edges only aligns the integrator, with the detector held off by pump_en, and four held cycles follow. At trtol 10 the step passed whole edges of the 500 MHz clock, and trtol 1 costs about twice the CPU of the former bench. A 15 ps clock source behind a 34 ps RC collapsed the step in one mismatch sample at ff_cold, so the clock source now has the 50 ps edges itself. With tau and vd on 1 F the step collapsed ("timestep too small") at a clock edge in one run without mismatch and two samples at ff_cold, and on 1 nF with the same scale every run completes.
