Run time of bench cp_offset
===========================

Bench cp_offset took 726 s of CPU at tt and 637 s at ss_hot (runs old.cpoff.tt and old.cpoff.ss_hot, extracted pfdcp, nine decks on two shared cores), against an aim of about 6 minutes a corner. Every point ran three transients of 14.5 ns, each from its own operating point, with the step held at 5 ps throughout.

Cause
-----

Hand runs of the deck of code 0 at 0.30 V with ngspice's counters (runs cp_A0 and cp_A1, tt) showed two costs. The 5 ps limit set nearly every time point, 3 034 in a run of 14.5 ns. Each operating point after the first started from the end of the previous transient, where source stepping failed, and the transient operating point then took about 2 400 iterations, a quarter of the run.

Fix
---

The deck now sets a charge tolerance of 1e-16 and a step limit of 50 ps, as bench pfdcp does, so that the step shrinks at the edges and grows between them. A run then takes about 1 350 time points. Each point takes two runs instead of three. The second is placed by the charge of the first at 2.4 times the DC current a cycle, the slope measured near the balance (2.2 to 2.5 times in hand runs cp_D, ssh_c8_680 and tt_c15_680), and at least 2 ps away from it. The offset is interpolated between the two. The charge is still taken over the third and fourth reference cycles.

Results
-------

Offsets in ps, fb minus ref, extracted pfdcp, before (runs old.cpoff.tt and old.cpoff.ss_hot) and now (runs new2.cpoff.tt and new2.cpoff.ss_hot):

======  ====  =========  ========  ==========  ==========
vlock   code  tt before  tt now    ss_hot      ss_hot now
                                   before
======  ====  =========  ========  ==========  ==========
0.30 V  0     -1.198     -1.152    +1.272      +1.409
0.68 V  0     +0.473     +0.618    -1.206      -0.755
0.85 V  0     -5.890     -5.880    -10.020     -10.130
0.30 V  8     +2.741     +2.709    +8.651      +9.142
0.68 V  8     +2.847     +3.080    +2.901      +3.268
0.85 V  8     -2.435     -2.173    -3.911      -3.598
0.30 V  15    +8.315     +8.749    +2.531      +2.411
0.68 V  15    +5.413     +5.601    +5.404      +5.751
0.85 V  15    +1.641     +1.804    +2.310      +2.514
largest       8.315      8.749     10.020      10.130
CPU (s)       726        268       637         231
======  ====  =========  ========  ==========  ==========

Every point moved by 0.49 ps or less, and the largest offset by 0.43 ps at tt and 0.11 ps at ss_hot. At ff_cold the bench now reads at most 5.48 ps (code 15, 0.30 V) in 271 s of CPU (run new2.cpoff.ff_cold). The settings alone move a point by about as much. At ss_hot, code 8 and 0.68 V, a step limit of 20 ps gave +2.616 ps and reltol 5e-4 +3.072 ps against +3.268 ps here (hand runs v20_ssh and vr_ssh), and three runs with the 50 ps limit, each from an operating point found from zero, gave +3.231 ps (hand run ssh_c8_680). A first slope of twice the DC current, which placed the second run further from the balance, moved the points by up to 0.75 ps at ss_hot (run new.cpoff.ss_hot).

Shorter runs were tried and dropped. Taking the charge of the third cycle alone, or of the second, moved the point at tt, code 0 and 0.30 V by 0.3 and 0.5 ps (hand runs cp_D and cp_E), because the pump's own state still drifts over the first cycles after the operating point.
