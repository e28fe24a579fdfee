Run time of bench pfdcp
=======================

Each lock point of bench pfdcp on the extracted cell took 153 to 192 s of CPU in run speed.before (the bench as described in Pump charge balance in lock, three corners at vlock 0.30 and 0.85 V, no mismatch). The rows spur and static_phase run it 60 times, and a planted fault runs static_phase again. The bench now takes about half the Newton iterations and half the CPU for the same figures.

All CPU times below were measured while other simulations shared the machine, and the same deck took 3.2 to 4.8 ms per Newton iteration depending on that load. The iteration counts from ngspice's rusage are therefore given as well, because they do not depend on the load. Every run is on the extracted layout. Runs named speed.* were made by ``signoff sim``, and the others are hand runs of the bench's deck on the headers and merged netlists of run speed.before, kept in build/signoff/speed.hand.

Where the time goes
-------------------

At tt and 0.30 V the bench took 34 800 Newton iterations at about 3.9 ms each (hand run tt03_klu), and 85% of that time went into evaluating the devices. The linear solver takes a few percent, so KLU in place of Sparse saved nothing that could be told from the spread of the load. Each of the four operating points needs dynamic gmin stepping and took about 770 iterations, which is 9% of the run. The closed run has about 310 time points in each reference cycle. Of these, 140 fall in the 600 ps after the rising edges and 90 around the falling clock edges at mid-cycle, so the cost is close to proportional to the number of cycles simulated.

The number of cycles was set by the held loop. With C1 held, vctrl sits behind R and C2 (10.7 kOhm and about 0.7 pF, 7.5 ns), and the integrator that stands for the oscillator adds a second pole. That loop is underdamped at any useful gain, and its envelope decays with 2RC2 (15 ns, close to four cycles) whatever the gain, so a larger gain only shortens the period of the ringing. In run speed.before the phase error overshot the balance by 0.3 to 0.6 ps and took 12 to 14 cycles to come within 0.1 ps of it.

Reference runs
--------------

The figures of the bench were compared with hand runs of the original deck at reltol 1e-4, with 14 held and 30 free cycles (ref_*_long). Their C1 still moved by less than 1 uV a cycle at the end, and their phase error by less than 0.001 ps.

=========  ======  ================  ===========  =============================
corner     vlock   phase error (ps)  spur (dBc)   run
=========  ======  ================  ===========  =============================
tt         0.30 V  -4.391            -79.96       ref_tt03_long
tt         0.85 V  -3.878            -93.79       ref_tt085_long
ss_hot     0.30 V  -4.566            -76.01       ref_ssh03_long
ss_hot     0.85 V  -5.437            -84.19       ref_ssh085_long
ff_cold    0.30 V  -3.208            -82.19       ref_ffc03_long
ff_cold    0.85 V  -3.962            -92.27       ref_ffc085_long
=========  ======  ================  ===========  =============================

Against these, run speed.before was within 0.04 ps in phase error everywhere, but its spur at 0.85 V was 3.4 dB high at tt, 0.8 dB high at ss_hot and 1.1 dB high at ff_cold. At 0.85 V the 250 MHz tone on vctrl is only 80 to 240 uV, and a net charge of 0.01 fC a cycle left in the loop adds several microvolts to it. The tone of a single cycle still varied by a factor of two or more over the free cycles of speed.before.

Settings tried
--------------

Single changes to the original deck, hand runs at tt and 0.30 V, with 24 cycles and three passes unless stated:

================================  ==========  =======  ===========  ==========  =====================
change                            iterations  CPU (s)  phase (ps)   spur (dBc)  run
================================  ==========  =======  ===========  ==========  =====================
none, KLU                         34 797      136      -4.424       -79.78      tt03_klu
maximum step 200 ps               33 424      140      -4.384       -79.87      tt03_step200
trtol 14                          29 095      130      -4.422       -79.71      tt03_trtol14
reltol 5e-4                       26 448      119      -4.406       -79.99      tt03_rel5e4
reltol 1e-3                       21 934      92       -4.559       -79.79      tt03_rel1e3
8 held cycles at 4 times the      17 538      79       -4.483       -80.03      tt03_r3_h8g4
gain, reltol 1e-3
================================  ==========  =======  ===========  ==========  =====================

The step limit costs nothing, because between the edges the step is already at or near 50 ps and at the edges it is set by the charge tolerance. Dropping the plain Newton attempt before gmin stepping (``noopiter``) saved about 100 iterations at each operating point of the original deck, but on the present deck it made dynamic gmin stepping fail as well. Each operating point then went through true gmin stepping, source stepping and ngspice's transient operating point, and took 5 700 iterations at tt and 0.30 V and 3 100 at ss_hot instead of about 800 (runs speed.final2 and speed.samples2, which used it). It is not used.

Shorter runs with the original held loop did not settle. With two passes, eight held cycles at four times the gain and six free cycles (reltol 1e-3), the phase error still moved by 0.034 ps a cycle at tt and 0.30 V and by 0.037 ps at ss_hot and 0.85 V, and the spur at tt and 0.85 V read -96.84 dBc (runs tt03_r3_p2_h8g4_f6, ssh085_r3_p2_h8g4_f6, tt085_r3_p2_h8g4_f6). The ringing of the held loop had not died out at the release, and C1 then moved by up to 12 uV a cycle.

Damped held loop
----------------

While C1 is held, a conductance of 2 mS now pulls vctrl towards its target in two windows of each reference cycle, 0.8 to 1.6 ns after each rising and each falling clock edge. The pump pulses and the switching of the buffers lie outside the windows, so the pump delivers its charge into vctrl exactly as in the free loop. The integrator also takes the charge that leaves vctrl through R and the damping, at half the step that the slope of the second pass asks for it. Each cycle's net charge is therefore corrected before the next edge, and the phase error reaches its balance in two or three cycles without overshoot. It then follows only the slow drift of the pump's own state.

The damping must leave vctrl as the free loop needs it. A conductance to vlock alone holds vctrl between the pulses at vlock, whereas the free loop holds its average there, so C2 has to give up a little charge at the release. With that version C1 moved by about 1.5 uV a cycle after the release at tt and 0.85 V, and the spur there read 0.7 dB low even after 14 free cycles (runs tt085_d_h6f6_a7, tt085_d_h10f14). A second integrator (vd) therefore shifts the target of the damping until vctrl averages vlock. Nulling the average damping current instead, which would also carry the leakage of C1 at ss_hot into the held state, was worse, because that integrator also takes the large corrections of the first cycles (runs ssh03_nc_h4f5, ssh085_nc_h4f5). Taking the integrator's charge from the damping alone, and not from the hold source, did not reduce the drift at ss_hot either (run ssh03s1_damponly).

The number of cycles is set by the pump's own state rather than by the loop. The dummy node and the replica loop keep drifting after the phase error has settled, and after the release the loop follows them. At ss_hot the leakage of C1 adds to this. At ss_hot and 0.30 V the phase error over the last four of six free cycles moved by 0.030, 0.018, 0.013 and 0.010 ps a cycle with 5, 6, 8 and 10 held cycles (runs speed.h5f6, ssh03_h6f6, ssh03_h8f6, ssh03_h10f6), and by 0.041 ps with four held and five free cycles (run speed.h4f5). With six held and six free cycles, sample 1 of the mismatch run at ss_hot and 0.30 V moved by 0.034 ps a cycle (run speed.samples, stopped early). Six held and eight free cycles were kept.

In sample 3 of that run the first pass came within 0.02 ps of the balance, the second pass lay only 0.025 ps from it, and their slope came out negative, which made the held loop unstable. The second pass is now placed at least 2 ps from the first, and the bench fails any run whose charge gain is not positive.

Settings kept
-------------

* two open-loop passes at least 2 ps apart, whose slope sets the charge gain of the held loop
* six held cycles with the damping described above, and eight free cycles
* reltol 5e-4 instead of 2e-4
* step limit, charge tolerance and the bench's acceptance limits as before

Results
-------

Nominal runs with the settings kept (runs speed.final3 for tt and ff_cold, and the runs without mismatch in speed.samples3 for ss_hot), against run speed.before and the reference runs:

=======  ======  =====================  ======================  =========================  =================
corner   vlock   phase error (ps),      spur (dBc),             reference phase error      CPU (s), now and
                 now and before         now and before          (ps) and spur (dBc)        before
=======  ======  =====================  ======================  =========================  =================
tt       0.30 V  -4.400 (-4.428)        -79.77 (-79.73)         -4.391, -79.96             73 (156)
tt       0.85 V  -3.902 (-3.858)        -99.30 (-90.35)         -3.878, -93.79             89 (177)
ss_hot   0.30 V  -4.735 (-4.597)        -75.86 (-75.97)         -4.566, -76.01             65 (153)
ss_hot   0.85 V  -5.446 (-5.421)        -83.85 (-83.41)         -5.437, -84.19             72 (161)
ff_cold  0.30 V  -3.189 (-3.236)        -82.28 (-82.11)         -3.208, -82.19             62 (155)
ff_cold  0.85 V  -3.953 (-3.967)        -90.74 (-91.18)         -3.962, -92.27             92 (192)
=======  ======  =====================  ======================  =========================  =================

Every phase error lies within 0.17 ps of its reference, and every spur at 0.30 V within 0.2 dB. At 0.85 V the spur lies 0.3 dB from its reference at ss_hot, 1.5 dB at ff_cold and 5.5 dB at tt (see Open points). The load on the machine was heavier during run speed.before. Run side by side as hand runs, the original and the present deck took 133.5 and 60.9 s at tt and 0.30 V (34 851 and 16 056 iterations, runs pair_old_tt03 and pair_new_tt03), and 169.0 and 83.2 s at tt and 0.85 V (38 556 and 19 450 iterations, runs pair_old_tt085 and pair_new_tt085).

In the mismatch run at ss_hot (run speed.samples3, ten samples at each lock point) every run passed the periodicity check. The largest drift of the phase error over the last four cycles was 0.032 ps a cycle (0.30 V, sample 1), and the largest drift of C1 4.6 uV a cycle. The largest static phase error was 13.66 ps at 0.30 V (sample 7) and 16.46 ps at 0.85 V (sample 7), which exceeds the row's limit of 15 ps, and the spur ranged from -79.9 to -72.9 dBc at 0.30 V and from -94.6 to -77.3 dBc at 0.85 V. Each run took 64 to 83 s of CPU. The same samples run with ``noopiter`` (run speed.samples2) gave phase errors within 0.03 ps of these.

Open points
-----------

The spur at 0.85 V is not repeatable to 0.5 dB in a run of this length. There the tone is so small that the net charge left in the loop after the release, a few hundredths of a femtocoulomb a cycle, moves it by several decibels. At tt and 0.85 V runs with the damped held loop and five or six held and six or eight free cycles gave -92.2 to -101.6 dBc (runs tt085_dg_r5_h5f6, speed.final, speed.final2, speed.final3) against -93.79 dBc in the reference, and the original bench gave -90.35 dBc. A figure within 0.5 dB at 0.85 V needs the pump's own state settled before the release, which took the reference runs more than 30 cycles.

At ss_hot the phase error still moves by up to 0.032 ps a cycle over the last four cycles in the mismatch samples, because C1 follows the leakage of its node after the release. The limit is 0.05 ps.

A run still takes 60 to 90 s of CPU on this machine. The operating point is the largest single cost left. Each of the three takes about 800 iterations of dynamic gmin stepping, a sixth of the run. With ``gminsteps=50`` and ``noopiter`` ngspice found it by source stepping in 490 to 980 iterations at tt and ff_cold and in 700 at ss_hot (hand tests on the decks of run speed.final2), but plain source stepping had failed on the original deck at tt, and this was not tried in whole runs.

Operating points by source stepping
-----------------------------------

With gmin stepping turned off (``gminsteps=0``), ngspice finds each operating point by source stepping alone. Both lock points together then took 127 s of CPU at tt and 107 s at ss_hot (runs gmin0.tt and gmin0.ss, no mismatch), against 162 s and 137 s with the settings above. The phase error moved by at most 0.008 ps (-4.398 and -3.895 ps at tt, -4.743 and -5.444 ps at ss_hot), and the spur by 0.12 dB at 0.30 V. At 0.85 V the spur read -93.33 dBc at tt and -84.30 dBc at ss_hot, inside the scatter of the short runs described above.

Held-loop gain
--------------

With the detector whose reset follows the later edge (note Late pulse of the drawn detector at large skew), one of the sixty mismatch runs (tt, 0.30 V, sample 3, run v3.stt, extracted) failed the periodicity check with 0.092 ps a cycle. Its two passes, 2 ps apart, gave a charge slope of only 93 uA against about 200 uA of DC current, because the net charge runs flat over some picoseconds near the balance, and the held loop then corrected each cycle twice over. The slope that sets the held loop's gain is now at least that of the DC current. The ten samples at that point then all passed, with the worst phase error at 9.07 ps (run v4.stt03).

Held loop from zero skew
------------------------

With the filter of 4.0 kOhm, 42.6 pF and 1.65 pF the bench as described above took 49, 40 and 48 s of CPU a lock point at tt, ss_hot and ff_cold (runs old.pfdcp.tt, old.pfdcp.ss_hot and old.pfdcp.ff_cold, no mismatch, on two shared cores). A lock point at tt and 0.30 V took 21 162 Newton iterations (hand run tt03_old), which at the 3.9 ms an iteration of a loaded CI machine gives the 81 s of a CI sample. Of these, 4 980 went into the three operating points and 1 500 into the two open-loop passes. Each operating point after the first starts from the end of the previous transient, where source stepping fails, and the transient operating point then takes about 2 200 iterations against about 550 from zero.

The passes also set the balance less well than they seem to. The pump's own state moves the balance by about 1 ps over the first four or five cycles after the operating point (0.85 V at tt: -1.76, -1.74, -1.22, -0.93, -0.83 and -0.78 ps in the held cycles of run old.pfdcp.tt), so the held loop corrects their preset in any case. Keeping the passes with fewer cycles left the figure 0.27 to 0.31 ps from runs of 30 cycles (hand runs h3f5_tt03 and h3f5_tt085).

The bench now runs one transient from zero skew:

* The integrator takes 0.8 of the step that a charge slope of twice the DC current asks for. The passes of the earlier bench measured 1.7 to 2.4 times the DC current near the balance at tt and ss_hot, and far from it the slope is the DC current itself, so each held cycle leaves 0 to 60% of the error.
* The damping is 4 mS, twice the earlier value, because C2 is now near 2.1 pF where it was about 1 pF. With 2 mS the held loop rang for four cycles (hand run n1_tt03).
* Five held and five free cycles follow, and the figures are taken over the last four as before.
* The step limit is 200 ps and trtol 10. Between the edges the step had sat at its 50 ps limit. A cycle now takes about 195 time points where it took 250.

trtol 14 took a fifth fewer iterations than 7, but it sampled the fb source's edges at up to 13 ps and placed one edge 0.11 ps from its ideal time at ss_hot and 0.30 V (run new.pfdcp.ss_hot) and another 0.13 ps away in sample 8 there (run new2.pfdcp.ss_hot_samples). The bench rejects both. A 20 fF capacitor on the ideal source, which makes the step control follow its charge, did not keep every edge inside 0.1 ps. With trtol 10 the edges lie within 58 fs in that sample (hand run s8_t10), and a lock point takes about 9 300 iterations (hand runs ssh03_tr10 and s8_t10). The CPU of a corner fell by a factor of 1.7 to 2.1 (table below), so a CI sample should take 40 to 45 s where it took 81 s, short of the 30 s aimed at.

Resolution
----------

The figures of a short run carry the slow drift of the pump's own state. The references below are runs of 6 held and 24 free cycles of the earlier deck (hand runs ref_tt03, ref_tt085, ref_ssh03 and ref_ffc03), which still move by up to 0.02 ps a cycle at ss_hot. Phase error in ps and spur in dBc, no mismatch, extracted pfdcp:

=======  ======  ================  ================  ================
corner   vlock   now               before            reference
=======  ======  ================  ================  ================
tt       0.30 V  -1.790, -84.14    -1.687, -84.09    -1.569, -83.59
tt       0.85 V  -0.884, -86.61    -0.802, -86.20    -0.708, -85.78
ss_hot   0.30 V  +1.708, -82.04    +1.762, -81.97    +1.916, -82.17
ss_hot   0.85 V  -0.382, -80.58    -0.341, -80.61
ff_cold  0.30 V  -1.995, -86.92    -1.755, -85.61    -1.721, -85.02
ff_cold  0.85 V  -3.238, -89.49    -3.162, -89.37
=======  ======  ================  ================  ================

Both lock points of a corner took 46, 44 and 55 s of CPU now (runs new3.pfdcp.tt, new3.pfdcp.ss_hot and new3.pfdcp.ff_cold) and 98, 81 and 95 s before, on the same two shared cores. Against the references the bench now lies within 0.28 ps and 1.9 dB, where the earlier bench lay within 0.15 ps and 0.6 dB. Numerical settings alone move a figure by about as much: at tt and 0.30 V the present deck with trtol 14 and the 20 fF capacitor gave -1.600 ps, and at ss_hot and 0.30 V +1.890 ps (runs new2.pfdcp.tt and new2.pfdcp.ss_hot). The spur lies 35 dB or more inside its row.

Ten mismatch samples at each lock point at ss_hot (run new3.pfdcp.ss_hot_samples) all passed the bench's checks. Over the last four cycles the phase error moved by at most 0.023 ps a cycle and C1 by at most 4.7 uV a cycle, and the fb edges lay within 53 fs of their ideal times. The largest static phase error was 14.16 ps at 0.30 V and 10.28 ps at 0.85 V (both sample 8), and the spur was at most -78.55 dBc (0.85 V, sample 6). Each run took 24 to 31 s of CPU with up to four simulations sharing the two cores. The earlier bench, run by hand on the same samples, gave 14.18 ps and -80.90 dBc for sample 8 at 0.30 V, -9.41 ps and -80.44 dBc for sample 7 at 0.85 V and +1.14 ps and -81.04 dBc for sample 1 at 0.30 V (hand runs old_s8_03, old_s7_ssh085 and old_s1_ssh03), against 14.16 ps and -80.93 dBc, -9.41 ps and -80.52 dBc and +1.17 ps and -80.98 dBc now.
