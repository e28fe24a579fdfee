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

``make crossings`` runs benches cp, cp_offset, vco, model, div, pfdcp and outbuf at each crossing, each in its own folder build/crossings/CROSSING/BENCH, and writes the table in the README from their printouts. Bench pfdcp runs both lock points without mismatch samples (``--samples 0``), with the oscillator gain from the curve file that the same run's vco bench gave. The table in the README comes from the run of commit b25d29a. It took 6119 s of CPU in all (cpu_s of every bench), with the vco and cp benches the longest at 295 to 611 s each. An earlier run without the node shunt described below was stopped after its cp and cp_offset benches (4489 s).

Rows met
--------

The oscillator meets every row at every crossing (bench vco, schematic). The lowest tuning slope is 55.3 MHz/V at ss_1v14_m40c and 60.5 MHz/V at ff_1v14_125c, near the top of the window, against 115.6 and 123.3 MHz/V at the other two. The fold lies at 0.9015 V at ff_1v14_125c and above vdd at ss_1v14_m40c. The output buffer meets its rows everywhere, and the pump's static offset, spur and static phase error (no mismatch) are met at ss_hot_bcs and ff_cold_wcs.

The model gives 3.460 to 3.781 MHz and 62.72 degrees at ss_1v14_m40c, 5.415 to 5.863 MHz and 60.06 degrees at ff_1v14_125c and 4.345 to 5.269 MHz and 61.01 degrees at ss_hot_bcs (bench model, drawn pfdcp). The first two were 3.21 to 3.57 MHz and 62.92 degrees, and 5.48 to 5.94 MHz and 59.91 degrees, in the earlier runs with the other coil Q and without the shunt.

Misses and failed runs
----------------------

===========================  ==============  ===============================================  ==========
row or bench                 crossing        figure                                           status
===========================  ==============  ===============================================  ==========
divider_speed                ss_1v14_m40c    fmax_ghz 7 against 9.0                           listed
pump_up_085                  ff_1v14_125c    0.087 % against 99.5 %                           listed
pump_offset                  ff_1v14_125c    440 ps at 0.85 V, code 8, against 15 ps          listed
pfdcp at 0.85 V              ff_1v14_125c    run rejected, fb edges 2.649 ps off              listed
bandwidth_low                ff_cold_wcs     2.869 MHz against 3 MHz                          listed
cp, cp_offset and pfdcp      ss_1v14_m40c    operating point not found                        listed
cp                           ff_cold_wcs     operating point not found                        listed
===========================  ==============  ===============================================  ==========

Divider at the slow, cold crossing. The converter and the first tspc_div2 fail from 8 GHz. The cause and three attempts are in Divider chain at the slow, cold crossing. At that crossing the loop cannot lock.

Clamp at the fast, hot, low-supply crossing. The tuning folds at 0.9015 V there, and the clamp, which follows the fold by design, trips at 0.832 V at code 15 (vclamp 0.877 V, bench cp). The up current at 0.85 V is therefore 0.087 % of the unclamped pump's, and bench cp_offset reads -439.9 and -320.4 ps at 0.85 V with codes 8 and 15 (-12.6 ps at code 0), while its 0.30 and 0.68 V points stay within 5.2 ps. Bench pfdcp met its 0.30 V point (-86.42 dBc, 0.521 ps) and rejected its 0.85 V run, because the phase integrator's fb edges strayed 2.649 ps from their ideal times. A lock point at 0.85 V does not exist at this crossing: the top tap is 0.815 V, so calibration never places the loop above it. Raising the clamp by 40 mV would leave it 20 mV under the fold at ff_cold, where it trips at 0.982 V against a fold of 1.042 V. The case is listed with review_rail_fold and not mended.

Loop gain with worst-case passives and fast transistors. The bias block's current follows the rppd corner, and ib_cp reads 37.3 uA at ff_cold_wcs against 47.8 uA at ff_cold (bench cp, printed before its run failed, see below). The calibration takes the pump code from the nominal table, so code 3 gives 147.5 uA, and the bandwidth falls to 2.869 MHz at the one lock point (band 7, 0.339 V), with 62.60 degrees. This is the case of bias_crossing_current, which the pump reference from an rppd would mend. It is listed there.

Operating point at the cold crossings. In the first run, bench cp at ss_1v14_m40c and ff_cold_wcs and every point of bench cp_offset at ss_1v14_m40c ended with NaN on every node in an operating point, and source stepping and the transient operating point failed after it. Hand runs of the cp_offset deck's circuit showed that the pump with the bias block alone fails in the same way with gmin stepping turned off, as that deck has it, and that a 1 TOhm shunt on every node (``rshunt``) finds the operating point of the whole deck at 0.68 V, where gmin stepping does not. The shunt adds at most 1.3 pA to a node and is set in the crossings configuration only. With it, the operating point at out 0.30 V is still not found: cp_offset and pfdcp at ss_1v14_m40c fail there, and neither itl1 = 1000 nor itl6 = 100 helped. A transient that ramped out from 0.68 to 0.30 V over 100 ns settled to vgp at 0.667 V and 82 nA out of the idle pump, so the state exists and the failure is the solver's. Bench cp printed all its row figures at both cold crossings before the failure (clamp_up_na -0.49 and -4.55 nA, up_kept_085_pct 100 at ss_1v14_m40c and ff_cold_wcs), but its last operating point (idle leakage at 0.85 V) at ss_1v14_m40c and its DC sweep from 0.25 V at ff_cold_wcs failed, and signoff voids a run with an ngspice error. These decks also run in CI, so a start that reaches the point by a ramp or a nodeset must be checked at the three corners first. The runs are listed as failed.

Not run
-------

The loop and relock benches were not run at the crossings, and bench pfdcp ran without mismatch samples.
