Blocks at the crossings
=======================

The specification's rows hold from 1.14 to 1.26 V and from -40 to 125 C, and the three corners of CI tie the kit's passive corner to the process. The shortest bench of every block was therefore also run at four crossings, defined as corners of their own in signoff/crossings/crossings.toml. That configuration includes signoff/fumelo.toml, so the benches and cells are those of CI. ``signoff sim --at`` sets only vdd, the temperature and deck parameters, and cannot move the passives apart from the process, but a configuration can add corners with their own res, cap and hbt.

==============  ========  ======  ======  ========  ======
crossing        process   vdd     temp    passives  coil_q
==============  ========  ======  ======  ========  ======
ss_1v14_m40c    ss        1.14 V  -40 C   wcs       12
ff_1v14_125c    ff        1.14 V  125 C   bcs       10
ss_hot_bcs      ss        1.14 V  125 C   bcs       10
ff_cold_wcs     ff        1.26 V  -40 C   wcs       12
==============  ========  ======  ======  ========  ======

coil_q takes the value of the CI corner at the same temperature, because the coil's Q is mostly the resistance of TopMetal2. The earlier runs at the first two crossings, with ``--at`` on ss_hot and ff_cold, kept that corner's Q instead.

``make crossings`` runs benches cp, cp_offset, vco, model, div, pfdcp and outbuf at each crossing, each in its own folder build/crossings/CROSSING/BENCH, and writes the table in the README from their printouts. Bench pfdcp runs both lock points without mismatch samples (``--samples 0``), with the oscillator gain from the curve file that the same run's vco bench gave. The table in the README comes from the run of commit 39c0427, with the pump benches' starts of Operating point at the cold crossings. It took 2898 s of CPU in all (cpu_s of every bench, bench pfdcp at ff_1v14_125c not counted, since it printed none), with cp_offset and cp the longest at 151 to 236 s each. The run before it, of commit b25d29a, took 6119 s on a slower machine, and an earlier run without the node shunt described below was stopped after its cp and cp_offset benches (4489 s).

Rows met
--------

The oscillator meets every row at every crossing (bench vco, schematic). The lowest tuning slope is 56.5 MHz/V at ss_1v14_m40c and 59.4 MHz/V at ff_1v14_125c, near the top of the window, against 115.6 and 123.3 MHz/V at the other two. The fold lies at 0.901 V at ff_1v14_125c and above vdd at ss_1v14_m40c. The divider divides 10, 12, 10 and 12 GHz at the four crossings in the table's order. The output buffer meets its rows everywhere, and the pump's static offset, spur and static phase error (no mismatch) are met at ss_hot_bcs, ff_cold_wcs and, since the start described in Operating point at the cold crossings, at ss_1v14_m40c.

The model gives 3.479 to 3.803 MHz and 62.69 degrees at ss_1v14_m40c, 5.404 to 5.853 MHz and 60.07 degrees at ff_1v14_125c and 4.361 to 4.756 MHz and 61.39 degrees at ss_hot_bcs (bench model, drawn pfdcp). On b25d29a they were 3.460 to 3.781, 5.415 to 5.863 and 4.345 to 5.269 MHz, and in the earlier runs with the other coil Q and without the shunt the first two were 3.21 to 3.57 MHz and 5.48 to 5.94 MHz. At ss_1v14_m40c bench pfdcp gives -78.51 / -92.09 dBc and 3.434 / 2.314 ps at 0.30 / 0.85 V (no mismatch), and cp_offset 10.45 ps.

Misses and failed runs
----------------------

===========================  ==============  ===============================================  ==========
row or bench                 crossing        figure                                           status
===========================  ==============  ===============================================  ==========
pump_up_085                  ff_1v14_125c    0.087 % against 99.5 %                           listed
pump_offset                  ff_1v14_125c    439.8 ps at 0.85 V against 15 ps                 listed
pfdcp at 0.85 V              ff_1v14_125c    run rejected                                     listed
bandwidth_low                ff_cold_wcs     2.874 MHz against 3 MHz                          mended
bench cp                     ss_1v14_m40c    operating point lost along the code path         listed
bench cp                     ff_cold_wcs     operating point lost along the code path         listed
===========================  ==============  ===============================================  ==========

Divider at the slow, cold crossing. With one CML stage the converter and the first tspc_div2 failed from 8 GHz there (make crossings on b25d29a). The cause, three attempts and the second CML stage that mends it are in Divider chain at the slow, cold crossing, and the chain now divides 10 GHz there.

Clamp at the fast, hot, low-supply crossing. The tuning folds at 0.9015 V there, and the clamp, which follows the fold by design, trips at 0.832 V at code 15 (vclamp 0.877 V, bench cp). The up current at 0.85 V is therefore 0.087 % of the unclamped pump's, and bench cp_offset reads -439.9 and -320.4 ps at 0.85 V with codes 8 and 15 (-12.6 ps at code 0), while its 0.30 and 0.68 V points stay within 5.2 ps (b25d29a, 439.8 ps at worst on 39c0427). Bench pfdcp met its 0.30 V point (-86.42 dBc, 0.521 ps) and rejected its 0.85 V run, because the phase integrator's fb edges strayed 2.649 ps from their ideal times. A lock point at 0.85 V does not exist at this crossing: the top tap is 0.815 V, so calibration never places the loop above it. Raising the clamp by 40 mV would leave it 20 mV under the fold at ff_cold, where it trips at 0.982 V against a fold of 1.042 V. The case is listed with review_rail_fold and not mended.

Loop gain with worst-case passives and fast transistors. The bias block's current follows the rppd corner, and ib_cp reads 37.3 uA at ff_cold_wcs against 47.8 uA at ff_cold (bench cp). The calibration takes the pump code from the nominal table, so code 3 gives 147.4 uA, and the bandwidth falls to 2.874 MHz at the one lock point (band 7, 0.338 V), with 62.61 degrees (2.869 MHz on b25d29a). The bandgap reference of the bias block (note Bandgap reference of the bias block) mends it. With it, bench model reads 4.181 to 4.571 MHz there and 4.142 to 4.854 MHz at every crossing (make crossings on bb232a6), and bench cp at the two cold crossings with slow passives loses operating points along its code path (note Operating point of the detector deck at ss, -40 C with the bandgap), so its clamp rows are not measured there. The case is listed as crossing_cp_points.

Operating point at the cold crossings
-------------------------------------

In the first run, bench cp at ss_1v14_m40c and ff_cold_wcs and every point of bench cp_offset at ss_1v14_m40c ended with NaN on every node in an operating point. A 1 TOhm shunt on every node (``rshunt``) settled most of them. It adds at most 1.3 pA to a node and is set in the crossings configuration only. Hand runs then showed that the pump with the bias block alone fails in the same way with gmin stepping turned off, and that itl1 = 1000 and itl6 = 100 do not help. A transient that ramped out from 0.68 to 0.30 V over 100 ns settled to vgp at 0.667 V and 82 nA out of the idle pump, so the state exists and the failure is the solver's.

The three benches keep the start of CI wherever it works, because their figures follow the state that the operating point leaves in nodes that only off devices drive. A different start moved the offsets of cp_offset by up to 0.19 ps at tt and 0.29 ps at ss_hot, and the phase error of pfdcp by 0.06 ps at tt (attempts below). Each deck therefore takes another start only where the first one fails or leaves the bench in the wrong state.

Bench cp_offset. On b13e3cc, with the shunt, source stepping finds the operating point at all nine points of ss_1v14_m40c, but the divider that stands in for the feedback chain starts with fb high. Its node c floats while clk is low, and the shunt pulls it to 0.30 V, so fb rose 2 ns after ref and no point had a fourth fb edge. The deck now reads fbq after its first operating point. Where it is high, the divider clock starts 2 ns later and ref, the transient and the charge window 4 ns later, so that the cycles before the reading are those of the other corners. Where it is low the deck runs the same analyses as before.

Bench pfdcp. Source stepping fails at both lock points of ss_1v14_m40c with NaN on every node, and gmin stepping also fails at 0.85 V. At 0.85 V the point is found with all code bits low, and it still fails with the varactors, the behavioural sources, the node shunt or the filter left out, or with vctrl forced by a source. A deck whose operating point fails now runs once more from a transient operating point of 2 us in 10 ns steps, with the supplies ramped over the first 1 us (``optran 0 0 0 10n 2u 1u``, inserted by the bench before the transient). That start leaves vctrl and C1 within 1.6 uV of vlock, and the bench's checks of the preset, the fb edges and the periodic state hold.

Bench cp. The bench ended at both cold crossings on b13e3cc, but some points came from the transient operating point that ngspice tries after gmin and source stepping, and that point leaves in i(vout) a current that is not the DC one. The idle leakage at 0.85 V read 12.97 nA at tt, 1775 nA at ff_cold and 920 nA at ff_cold_wcs, against -1.00, -2.21 and -2.23 nA at the end of a sweep from 0.25 V. At ss_1v14_m40c the clamp point at 0.85 V and code 0 read the up current 2.8 nA low, and up_kept_085_pct 99.9968 %. The idle point is now the last of a sweep from 0.25 V. The clamp points end sweeps of out that rise in steps of vclamp - 0.85 V from the lowest such point above 0.25 V, one for the reference in place and one for it lifted, because a nested dc sweep starts from scratch at every step of its outer source. At ss_1v14_m40c the lifted sweep still starts from a transient operating point, at a point that no figure reads.

One point still comes from a transient operating point. At ff_cold_wcs the down sweep of code 9 fails from 0.25 V after the up sweep of the same code, and converges from 0.25 V or 0.20 V in a deck of its own. It reads mismatch_pct_c9 0.1002 % against 0.0654 % from sweeps that start at 0.20 V, and so sets mismatch_pct at that crossing. No row reads it, and the pump table is left as it is, because a different start of its sweeps changes the CI figures.

=========  ===============================================================  =============================================  ===========================
bench      change                                                           result                                         runs
=========  ===============================================================  =============================================  ===========================
cp_offset  ``.ic`` holding divider node c at vdd, every corner              ss_1v14_m40c found; tt and ss_hot offsets      ic_cpo_tt, ic_cpo_ss_hot,
                                                                            moved by up to 0.19 and 0.29 ps                hand run (20 s)
cp_offset  10 pA into node c where fb starts high                           10 pA: operating point failed; 1 and 3 pA:     hand runs (17 s each)
                                                                            c at 0.35 and 0.45 V, fb still 2 ns late
cp_offset  divider clock 2 ns and the rest 4 ns later where fb starts high  all nine points; CI corners unchanged          late_cpo_*
pfdcp      gmin stepping in the deck, every corner                          tt phase error 0.737 to 0.797 ps, CPU 30 to    pf_gmin_tt, pf_gmin_ss_1v14_m40c
                                                                            37 s; ss_1v14_m40c rejected, fb edge 0.102 ps
pfdcp      second run with gmin stepping where the first fails              0.30 V rejected, fb edge 0.1015 ps from ideal  fb_pfdcp_ss_1v14_m40c
pfdcp      the same with trtol 7                                            0.30 V met; 0.85 V operating point failed      fb7_pfdcp_ss_1v14_m40c
pfdcp      second run from a power-up transient where the first fails       both lock points; CI corners unchanged         pu_pfdcp_*
cp         idle point and clamp points by continuation                      every point at both crossings                  sw_cp_*
=========  ===============================================================  =============================================  ===========================

Source stepping with srcsteps = 10 or 50 and the transient operating point with its default 100 ns steps over 10 us also failed for pfdcp at ss_1v14_m40c (hand runs). Every run is ``signoff sim`` of one bench at one corner on b13e3cc with the bench as changed, and the runs pf_gmin_* and pair_base_* were made from a copy of the tree.

At tt, ss_hot and ff_cold the offsets of cp_offset and every figure of pfdcp are unchanged in all printed digits. In bench cp, clamp_up_na reads 0.480211 against 0.480253 nA at tt and -4.72184 nA as before at ff_cold, up_kept_085_pct reads 99.9998 against 100 % at ss_hot, and up_085_ua_c0 153.588 against 153.591 uA at ff_cold. These are differences of 42 fA, 0.9 nA and 3 nA between two converged solutions, far inside the solver's tolerance on i(vout). With abstol 1e-14 and reltol 1e-5 the old and new starts still read 0.480225 and 0.480197 nA at tt (hand runs), because the stopped sources leave nodes at the clamp that only off devices drive, so clamp_up_na does not resolve tens of fA, and all other figures but idle_leak_085_na are unchanged in their printed digits. That one moves from the values of the transient operating point above to those of the sweep, and at ss_hot, where its old point converged, from 0.23117 to 0.231166 nA. Run side by side on two cores, the old and new cp decks took 214 and 192 s of CPU at tt, 183 and 166 s at ss_hot and 146 and 144 s at ff_cold (runs pair_base_cp_* from a copy of b13e3cc and pair_new_cp_*). The deck of cp_offset runs the same analyses at these corners, and pfdcp runs its deck once, as before. Side by side at tt they took 146 and 145 s (cp_offset) and 38 and 37 s (pfdcp).

At the cold crossings the three benches now end with every figure. At ff_1v14_125c, ss_hot_bcs and ff_cold_wcs, cp_offset runs the same analyses as before and pfdcp needs no second run, and cp reads clamp_up_na 897.7 and 122.9 nA and up_kept_085_pct 0.08708 and 99.9997 % at ff_1v14_125c and ss_hot_bcs.

=============================  ==============  ==============  ======
figure                         ss_1v14_m40c    ff_cold_wcs     unit
=============================  ==============  ==============  ======
cp_offset.offset_max_ps        10.454                          ps
cp_offset, 0.30 V, code 0      -0.257                          ps
pfdcp.spur_dbc, 0.30 V         -78.56                          dBc
pfdcp.phase_error_ps, 0.30 V   3.452                           ps
pfdcp.spur_dbc, 0.85 V         -91.95                          dBc
pfdcp.phase_error_ps, 0.85 V   2.528                           ps
cp.clamp_up_na                 -0.485469       -4.54939        nA
cp.up_kept_085_pct             100             100             %
cp.idle_leak_085_na            -0.188524       -2.22959        nA
=============================  ==============  ==============  ======

The worst offset at ss_1v14_m40c is at 0.30 V and code 15. pfdcp took codes 2 and 15 (bands 4 and 3), and its fb edges stayed within 89 fs of their ideal times. The offset at this crossing depends on the start by about 1 ps: with node c held by ``.ic`` the point at 0.30 V and code 0 read -1.327 ps against -0.257 ps with the later start. The pfdcp phase error at 0.30 V read 3.573 ps after the gmin-stepping start (with trtol 7) against 3.452 ps after the power-up transient.

Not run
-------

The loop and relock benches were not run at the crossings, and bench pfdcp ran without mismatch samples.
