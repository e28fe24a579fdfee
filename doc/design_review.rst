Design review
=============

Before any design work the plan was checked by reading and hand calculation, with concrete failing cases worked through it. Eleven faults were shown and the plan was fixed for each. A second reading of the fixed plan gave five more cases (R1 to R5), a reading of the revised plan after the first closed loop gave five more (R6 to R10), a reading after the drawn cell was back in the loop gave six (R11 to R16), a reading of the plan's work beyond the specification gave ten (R17 to R26), and a comparison of bench pfdcp with the top level gave one (R27). The tables give each case, its severity, the fix and the run that covers it. The status column says what has been run so far and what it showed. Figures name their bench and corner and come from the schematic unless said otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - 1
     - The band was chosen at a voltage midpoint, but the varactor works between depletion and accumulation with a convex C-V, so a band reaches only about a third of its span upward from there. About 11% of targets never lock, and Kvco at the lock point varies from 0.34 to 1.9 times nominal.
     - function, bandwidth and phase margin
     - The band is chosen by frequency, bracketing the target between counts at the 0.20 and 0.90 V taps. The local gain is estimated from the two inner taps and the pump code holds Icp Kvco within 15%. Span at least 150 MHz, step at most 100 MHz.
     - Bench model runs the calibration at every corner (built); the make target that sweeps the target across one band step is not built. C-V shape: run. A C-V run of one varactor (16 um, tt, schematic) gave 78 fF at 0.20 V, 42 fF at 0.55 V and 31 fF at 0.90 V. The curve is concave from 0.20 to about 0.37 V and convex above, with its inflection near 0.83 V gate to well, close to the expected flat band. It is therefore not convex over the whole window, but the spread behind the finding is confirmed: Kvco falls by 2.5 to 2.8 times across the window in every band (bench vco, all three corners).
   * - 2
     - No margin for temperature drift after calibration. The coil's Q alone moves the oscillator 12 MHz over temperature, which can push vctrl out of the window, and auto_recal then hops bands under the converter.
     - function over temperature
     - Drift margin of at least 25 MHz each side of the lock point (span 150 MHz, step 100 MHz).
     - make drift: lock kept in all 12 moves between the supply and temperature ends (model, typical process). See R2.
   * - 3
     - A 40-cycle transistor loop started 100 ps off cannot settle to 15 ps and 40 ppm (loop time constant about 160 ns).
     - lock rows
     - Start 20 ps off and run 48 cycles.
     - Behavioural loop (make behav) and the loop bench at tt. run. The behavioural loop settles to 3.1 ps and 7.9 ppm after 48 cycles from a 20 ps start. At half the gain (Kvco 75 MHz/V) it leaves 48 ppm, and from a 100 ps start 15.6 ps and 54 ppm, so both would fail. The transistor loop (bench loop, tt) locks to 0.14 ppm and 8.9 ps after 48 cycles, the phase error being the pump's static offset.
   * - 4
     - Static phase error over budget at ss_hot: 250 ps overlap with 5% mismatch is 12.5 ps before random mismatch.
     - static_phase
     - Overlap between 60 ps (ff_cold) and 150 ps (ss_hot), systematic mismatch within 1.5% by the replica loop, sigma(dI/I) at most 1%, input skew at most 2 ps.
     - Rows static_phase and spur in bench pfdcp (built), ten samples at vlock 0.30 and 0.85 V at every corner on the drawn and extracted pfdcp: both met in run ci4, static_phase with at most 12.53 ps (ss_hot, 0.85 V) and spur with at most -71.57 dBc. The drawn cell's overlap is 125.5, 177.5 and 90.9 ps at tt, ss_hot and ff_cold (model bench, run ci4), so ss_hot sits above the planned 150 ps, and its later pulse stays at least 65.6 ps wide at every skew (doc/notes/pfdcp-late-pulse.rst). The systematic part is -0.9 to +6.5 ps on the drawn cell alone (static_phase_drawn, run v3.pfdcp), but over three codes and lock points bench cp_offset spreads over about 18 ps at ss_hot from the pump's own charge at zero skew: 13.44 ps at most in run ci4, and 10.02 ps once the qdb stage was narrowed (run q.cpoff_ss_hot). The same charge put the transistor loop at ss_hot 15.0 ps off in run ci4, so that lock_phase missed there with 16.05 ps. The spread is set mostly by the timing mismatch of the clock buffers and the detector, not by the sources (doc/notes/pfdcp-mismatch-contributors.rst). With the filter placed for the charge slope (R11) the worst sample at ss_hot and 0.30 V reads 14.16 ps (run new3.pfdcp.ss_hot_samples, extracted), against 10.49 ps in run ci4 on the old filter, and the drawn cell alone reads -1.78 / -0.84 ps at tt and +1.82 / -0.37 ps at ss_hot (0.30 / 0.85 V). The pump_mirror fault (up sources at 1.2 times) is aimed at pump_offset, which it takes to 19.62 ps at ss_hot against 10.13 ps without it (bench cp_offset on a patched copy, doc/notes/pfdcp-mirror-fault.rst). On the old filter it took static_phase to 15.05 to 16.89 ps, but that row costs 60 runs of bench pfdcp.
   * - 5
     - With ss_hot passives and 1.58 times the placement gain the phase margin is 54.6 degrees.
     - phase_margin at ss_hot
     - C2 near 0.8 pF in total (pole near 20 MHz) and the loop gain within 15% by the pump code.
     - Model rows bandwidth and phase_margin (bench model): met once the filter was placed for the measured charge slope of the phase detector and pump, with at least 59.74 degrees at the worst lock point of every corner (see R11). With the filter placed for the DC current the margin was 35.2 to 49.3 degrees.
   * - 6
     - Tank amplitude squeezed between oxide stress (vdd_vco + A - vctrl over 1.65 V) and varactor inversion at the window top.
     - reliability and function
     - Amplitude held within 0.35 to 0.55 V single-ended peak at every corner.
     - Rows oxide_stress and tuning_slope, amplitude printed by bench vco: met. With the amplitude set point now referred to vdd_vco, bench vco gives 0.472 to 0.482 V (tt), 0.424 to 0.440 V (ss_hot) and 0.532 to 0.540 V (ff_cold) of settled single-ended amplitude, 0.365 to 0.544 V at the two crossings, and vox_max of 1.463, 1.382 and 1.558 V.
   * - 7
     - Supply pushing equals Kvco because the tank rests at the supply, and no bench saw it.
     - reference spur
     - Oscillator core on its own pin vdd_vco. The vco bench prints the pushing.
     - Bench vco figure pushing_mhz_v: -654, -622.5 and -693 MHz/V (tt, ss_hot, ff_cold) with the inversion padding, which no longer offsets the varactors (doc/notes/vco-pushing.rst). By the plan's spur formula (not a run) 1 mV of 250 MHz ripple on vdd_vco then gives about -57 dBc at ff_cold. The datasheet gives -57.7, -58.1 and -57.2 dBc for 1 mV of 250 MHz ripple on vdd_vco (calculated from the pushing, make supply-spur).
   * - 8
     - Logic states that cannot be left: reference stopped while locked, clk_fb4 missing during a count, cal_fail with auto_recal.
     - function
     - Watchdog in the clk_fb4 domain, count time-out setting cal_fail, retry limit on auto_recal.
     - Logic bench cases reference_stop, no_feedback, no_band and retry_limit: met (bench logic). The watchdog dropped locked and pump_en 312 ns after clk_ref4 stopped, a missing clk_fb4 set cal_fail 4.8 us into a count, and under cal_fail with auto_recal set no recalibration was started.
   * - 9
     - The first TSPC stage is at its speed limit at ss_hot (up to 4.2 GHz).
     - lock at ss_hot
     - Divider chain sized for margin and judged at every corner.
     - Row divider_speed (bench div): met. With one CML stage fmax_ghz was 12, 10 and 12 (tt, ss_hot, ff_cold) and 7 at ss, 1.14 V, -40 C, where the converter's inverters have a gain near 1 at 4 GHz (make crossings on b25d29a). A second CML stage (cml_div2_low) now halves the clock again before the converter, and three TSPC stages follow, the last two set in reset: 12 GHz, the top of the bench's grid, at tt, ss_hot and ff_cold (run ci8) and 10, 12, 10 and 12 GHz at the four crossings (bench div alone on commit 6e75776, doc/notes/div-ss-cold.rst, doc/notes/div-edge-count.rst).
   * - 10
     - CI time over its aim at about 250 CPU-minutes.
     - CI time
     - The loop bench measures only what the comparison needs, 48-cycle loop, a CPU table for every bench.
     - The loop's CPU time and CI's wall time are recorded in the README. The loop bench took 1834 s of CPU at tt, just over 30 minutes, and is listed as open.
   * - 11
     - Eight bands of 110 MHz span and 93.5 MHz step cover 764 MHz, not 800 MHz.
     - range_low, range_high
     - Span at least 150 MHz, step at most 100 MHz, 850 MHz in all.
     - Bench vco at every corner and both crossings: met. fmin_ghz is 7.526, 7.531 and 7.485 and fmax_ghz 8.445, 8.558 and 8.295 (tt, ss_hot, ff_cold). Overlap is at least 45.7 MHz, span 149 to 232 MHz and step 75 to 145 MHz over corners and crossings (see R8).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - The loop can latch at the upper rail if the varactors invert there and the tuning slope reverses, since a cold start can throw vctrl to a rail and the vco bench looked only inside the window.
     - function
     - Frequency is measured from 0 V to vdd in every band. An active clamp in the pump stops the up current below the fold, and its reference follows the fold (see R6).
     - Bench vco prints the fold of every band, bench cp the clamp, and the model cold start covers the rail. Built. The folds lie at 1.036 to 1.037 V (tt), 0.995 to 0.999 V (ss_hot) and 1.046 to 1.047 V (ff_cold) (bench vco). The clamp trips at code 15 at 0.967, 0.898 and 0.982 V, and the up current at the clamp point is at most 120 nA against 743 uA unclamped (bench cp, rows clamp_up_current and pump_up_085, met). In the model, a vctrl started at 1.15 or 1.2 V comes back under the clamp, and a cold start from 16 phases locks at every corner's curves, also on the filter placed for the charge slope (pytest, tests/test_model_nonlinear.py). At ff, 125 C, 1.14 V the fold falls to 0.9015 V (bench vco) and the trip to 0.832 V, so the up current at 0.85 V is 0.087% of the unclamped pump's, bench cp_offset reads -439.9 ps at 0.85 V and code 8, and bench pfdcp rejects its 0.85 V run (make crossings on b25d29a). Calibration keeps the lock point under the 0.815 V top tap there. No transistor run has yet driven vctrl into the clamp, so the case stays listed.
   * - R2
     - A 25 MHz drift margin does not cover a calibration at one supply and temperature extreme followed by operation at the other.
     - function over supply and temperature
     - The band plan leaves more calibrated margin than the summed supply and temperature drift, the model reports the range tracked, and the logic bench fails when lock is lost between the extremes without a recalibration.
     - make drift on the filter placed for the charge slope (model on bench vco curves at 1.14 and 1.26 V and -40 and 125 C, nominal pump, runs drift, drift_ss_hot and drift_ff_cold) kept lock in all 12 moves with the curves of each of tt, ss_hot and ff_cold process and passives. At the end of every move the lock voltage lay at least 59.8 MHz from 0 V and the 0.95 V clamp at tt and 78.6 MHz at ss_hot, but only 2.7 MHz from the clamp at ff_cold after a calibration at 1.14 V and -40 C and a move to 1.26 V and 125 C. The logic bench kept lock with no recalibration after a 31 MHz shift at every corner's curves. The oscillator's drift is now 0.002 MHz/K (run ci6), but its pushing is -463.5 to -739.5 MHz/V over the ends (bench vco), so the drift rule, taken as 0.12 V either way after calibration, fails at ss_hot on the 0.20 V side, 79 MHz against 43 MHz (doc/notes/vco-tank-budget.rst, R14). make drift on the extracted oscillator core with the bandgap bias (commit 61ce0b2) kept lock in all 12 moves at each corner, with lock voltages of 0.141 to 0.800 V and at least 22.6 MHz to a band end, and pushing of -335.5 to -626.5 MHz/V at the ends, but at tt and 125 C a supply fall of 36 mV after a calibration at 1.26 V takes the lock voltage under 0.30 V. The pump and filter are not measured at those ends, so the case stays listed.
   * - R3
     - The lock detector compares counts only, so a loop pinned at a rail 125 ppm off frequency still reads as locked.
     - function
     - The count difference is accumulated across windows while locked and never cleared, and loss of lock is declared past one count either way.
     - Logic bench case rail_pinned: met. With vctrl held at 0.95 V 125 ppm off, loss of lock was declared 160 us after the step (bench logic, model stand-in).
   * - R4
     - Two pump-code bits cannot hold Icp Kvco within 15% when Kvco varies three times across the window.
     - bandwidth rows
     - A four-bit pump code of 150 to 751 uA in steps of about 11% (see R7), and bandwidth and phase margin reported as the worst over every lock point that calibration allows.
     - Built. Bench cp gives 153.7 to 743.0 uA at tt, within -1.4% to +2.4% of the table. Bench model reports the worst over 81 calibrations (count errors of -1, 0 and +1 at every tap). With the DC current the worst lock point gives 4.34, 5.16 and 3.90 MHz and at least 60.4 degrees (tt, ss_hot, ff_cold), and with the measured charge slope of the phase detector and pump and the filter placed for it the worst lock points give 4.00 to 4.45, 4.82 to 5.21 and 3.42 to 3.92 MHz and at least 59.74 degrees, so the rows are met (see R11).
   * - R5
     - No bench checked the clock delivered to the converter, so a dead output buffer passed every row.
     - purpose of the IP
     - The converter's clock input is taken to need at least 0.5 V peak-to-peak differential and a common mode of 0.75 to 1.05 V. The buffer bench measures both at the 150 fF load.
     - Rows clock_swing, clock_common_mode_low and clock_common_mode_high (bench outbuf, now fed by the bias block): met. 0.870, 0.750 and 0.952 V peak-to-peak differential and a common mode of 0.85 to 0.95 V (tt, ss_hot, ff_cold).

Review after the first closed loop
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R6
     - At the fast, hot, low-supply crossing the tuning fold falls inside the window (bands 0 and 7 peaked at 0.85 V, under 40 MHz/V from 0.80 V), so a clamp set from the ss_hot fold lets vctrl run onto the negative slope.
     - lock function and tuning_slope at a crossing
     - The clamp reference in the bias block is a replica of vdd_vco minus the regulated amplitude plus a pMOS threshold, and the top tap is the lower of 0.90 V and 60 mV under it. The band search rejects a band whose top-tap count does not exceed its third-tap count.
     - Built. At the crossing the folds now lie at 0.900 to 0.902 V (bench vco), the clamp trips at 0.832 V and the top tap sits at 0.815 V (bench cp). The logic bench's folded_band case rejects the bent band. The model's cold start from 16 phases locks with the crossing's curves and clamp (pytest). Kvco falls to 55 to 59 MHz/V near the top of the window at both crossings, outside what the pump code trims, and the bias currents move by +38% and -41% there (listed as crossings and bias_crossing_current).
   * - R7
     - A segment chord and a three-bit pump code left the loop gain at 0.68 to 0.74 of placement, 2.75 to 2.9 MHz at tt.
     - bandwidth_low at the worst lock point
     - A four-bit pump code in steps of about 11%, placement raised to 82 uA GHz/V, and the gain taken at the predicted lock voltage from a cubic through the four tap counts.
     - Built (rtl/band_fit.sv and its Python mirror). The worst low bandwidth is 4.34, 5.16 and 3.90 MHz with the DC current (bench model). The transistor loop is faster than placed: the phase detector and pump deliver 3.2 to 3.9 times their DC current per picosecond of skew near lock, so bench model gives 12.1, 15.0 and 12.9 MHz and 45.7, 35.2 and 47.5 degrees with the measured charge slope (tt, ss_hot, ff_cold), and bandwidth_high and phase_margin are listed as missed (doc/notes/model-detector-gain.rst). A reworked phase detector brings the ratio to 1.19 to 1.39 at every corner, but it exposes about 4 fC of the pump's own charge at code 0 and 0.30 V (pump_offset -34.9 ps), so it is not yet in the loop (doc/notes/pfd-reset-skew.rst). A third attempt joined that detector with a two-stage follower on the pump's dummy node and placed the code by the DC current times a charge gain of 1.33. The model met bandwidth and phase margin at every corner (3.49 to 5.17 MHz, at least 56.2 degrees), but the transistor loop then missed lock and lock_phase (53.8, 40.5 and 54.8 ppm, 17.1, 26.4 and 11.7 ps), because the placed loop leaves about 6 ps of a 30 ps step after 44 cycles and settles 16.9 ps late at ss_hot. The attempt was not kept (doc/notes/model-detector-gain.rst, section Third attempt).
   * - R8
     - The depletion-mode padding moved the oscillator about -5.8 MHz/K, so no band reached 8.0 GHz at 125 C at typical and fast process or at either crossing.
     - range at 125 C and at the crossings, relock, lock over temperature
     - nMOS padding held in strong inversion near Cox, from a fifth of vdd_vco by a resistor ratio, with the amplitude set point and the band switches referred to vdd_vco rather than to the bias current.
     - Row vco_drift (bench vco, tt): met at 0.003 MHz/K. range_low and range_high met at every corner: 7.526, 7.531 and 7.485 GHz and 8.445, 8.558 and 8.295 GHz (tt, ss_hot, ff_cold), and at both crossings (7.509 to 8.503 GHz and 7.561 to 8.354 GHz). The capacitance budget is in doc/notes/vco-tank-budget.rst. Pushing rose to about -650 MHz/V (see R2).
   * - R9
     - The transistor loop started only about 3 ps from its equilibrium, because the first fb edge after the divider reset comes 9 ps late and the static offset was not taken off the start, so 20% agreement could not be measured.
     - agreement
     - The reference is placed from settled fb edges of an open-loop run and from the skew of zero net charge of the phase detector and pump, for a step of about 27 ps; the static offset is fitted with the model's response.
     - Bench loop prints step_ps, offset_ps and model_error_pct: met. The steps seen were -28.8, -29.1 and -27.5 ps, the fitted offsets 8.47, 12.91 and 4.15 ps, and the model followed within 8.73, 13.48 and 6.36% of the step (tt, ss_hot, ff_cold, clean-clone CI run; doc/notes/loop-start-step.rst).
   * - R10
     - The CPU table was about 2.5 times low, with the loop bench just over 30 minutes a corner.
     - CI time
     - One open-loop characterisation instead of repeated probes and trims, relock as its own short bench, faults aimed at the shortest bench, and a CPU table of every bench in the README.
     - The loop bench took 1241, 1203 and 1268 s of CPU (tt, ss_hot, ff_cold), under 25 minutes a corner, and the whole clean-clone CI run 229 CPU-minutes and 35.6 minutes of wall time on 8 cores. The time of every bench at every corner is in the README's table.

Review after the drawn cell
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R11
     - The filter was placed for the pump's DC current, but near lock the drawn and extracted pfdcp delivers 2.5 to 2.7 times more charge per picosecond of skew, so the worst lock point ran at 8.0 to 11.1 MHz with 37.8 to 49.3 degrees, its C2 pole under twice the crossover.
     - bandwidth_high, phase_margin, filter_swap
     - The filter is placed from the loop-gain equation with the measured charge slope, with the drawn cell and the pump codes unchanged so that the static offset keeps its value: rppd of 4.4 kOhm, C1 of eleven cap_cmim units (38.5 pF, 25,560 um2) and C2 of 1.49 pF, about 2.0 pF in all with the pump output and varactor well, R C1 near 170 ns. The hold switch is three times as wide with the pMOS well on the resistor side, at most 4% of R over the window at every corner (doc/notes/lpf-hold-switch.rst).
     - Bench model, worst lock point over every calibration: 4.00 to 4.45 MHz and 61.60 degrees at tt, 4.82 to 5.21 MHz and 59.74 degrees at ss_hot, 3.42 to 3.92 MHz and 60.40 degrees at ff_cold (bench model, model, the same in runs tuned_tt, tuned_ss_hot and tuned_ff_cold and in the clean-clone runs ci5 and ci6), so bandwidth_low, bandwidth_high and phase_margin are met with at least 13% to each bandwidth limit. The filter_swap fault now takes phase_margin to -1.18, -1.12 and -1.26 degrees (tt, ss_hot, ff_cold, runs ci5 and ci6) and is caught. Jitter at tt is 0.452 ps (0.443 oscillator, 0.080 pump and bias, 0.041 filter resistor, estimate) and relock 0.79 to 0.88 us at 125 C (bench relock, model). The model's cold start from 16 phases settles in 0.82 to 1.53 us on the placed filter at every corner and at the fast, hot, low-supply crossing (pytest, model). The static phase error of the worst mismatch sample at ss_hot and 0.30 V rose from 10.49 ps (run ci4) to 14.24 ps (runs ci5 and ci6), 0.76 ps inside its row.
   * - R12
     - The clean-clone CI run took 86.5 minutes of wall time and 475 CPU-minutes, close to the 120 minutes past which nothing lands, before the flow and standby benches exist.
     - every row, since a refused submission lands nothing
     - A ceiling of 300 CPU-minutes and 60 minutes of wall time. Bench model measures only what the calibration can reach and runs the noise estimate at tt only (doc/notes/model-bench-cpu.rst). The deck benches step their points inside one transient and print their CPU (doc/notes/deck-bench-cpu.rst). Bench pfdcp settles from zero skew in one transient of five held and five free cycles, and cp_offset takes two runs a point (doc/notes/pfdcp-bench-cpu.rst, doc/notes/cp-offset-bench-cpu.rst). The pump_mirror fault is aimed at pump_offset. The loop is judged by two runs (R13). Both configurations run at once. signoff starts the runs in the order of the rows that read them, the locked rows first (vco and div, then the pfdcp samples, model, relock and loop, then the project's own rows), so the order of the benches is not the project's to set.
     - Met on the machine of the last run, at the ceiling on a slower one. The clean-clone run ci9 of commit 724fc64 took 26.8 minutes of wall time and 139.8 CPU-minutes (run ci10 of the same work on ad17bda, 27.3 minutes and 147.9 CPU-minutes) on a machine more than twice as fast as that of run ci7 (the benches that did not change took 2.2 times less CPU), and about 298 CPU-minutes are estimated for the machine of run ci7, with the flow's density fill and the longer div runs added. Run ci7 of commit 33734b1 took 47.9 minutes of wall time and 290.8 CPU-minutes, faults, signoff/pfdcp.toml and the new benches included: bench flow 2451 s of CPU and bench relock, which now runs the whole deck through standby and wake-up, 700 to 759 s a corner. A separate standby bench would have run the same decks again, so its runs sit in bench relock (doc/notes/standby-bench.rst). Run ci6 of commit 5c24e63, before the flow and standby, took 39 minutes and 246 CPU-minutes. In run ci7 the margin to the ceiling was 3%, above the aim of 240 CPU-minutes. The table of every bench is in the README. The clean-clone run ci14 of commit 3d73f4c, with the drawn oscillator core and signoff/vco.toml added, took 27.6 minutes of wall time and 153.8 CPU-minutes.
   * - R13
     - At the placed bandwidth a step's tail decays with R C1, so the whole transistor loop cannot show settling inside its CPU: 44 cycles left about 6 ps and 50 ppm in an earlier trial.
     - lock, lock_tt
     - The specification's two runs: a settling run of clkbuf, the drawn pfdcp, lpf and bias around a phase integrator of the calibrated band's fitted f(vctrl), for as many cycles as the model needs, then ten reference cycles of the whole transistor deck started in lock from its final state with a step of about 10 ps. The model is compared with both, and project rows hold the count and the sign of the correction (doc/notes/loop-two-runs.rst).
     - Met. Bench loop at the calibrated lock points (run ci9, extracted pfdcp, the feedback chain with two CML stages and two set TSPC stages): 12.34, 12.80 and 8.07 ppm and 1.57, 9.10 and 0.21 ps after 87, 64 and 100 cycles; 320 oscillator cycles in the ten fb periods at every corner, corrections of +6.76, +7.88 and +6.84 ps, 18.01 mW at tt, and the model within 10.46, 6.59 and 5.71% of the settling runs and 15.90, 16.38 and 12.76% of the transistor runs. With one CML stage the transistor runs agreed within 3.96, 4.16 and 2.84% (run ci6); the second stage's bias still settles in the first cycles and moves the chain's delay by a few picoseconds (doc/notes/div-ss-cold.rst). make loop-long ran the whole deck at tt with one CML stage for 87 cycles: 15.03 ppm and 2.06 ps, no slip, 16.43 mW, the model within 8.27%, 2550 s of CPU (run fumelo.sim.loop_long), and was not rerun. In run ci14, with the extracted oscillator core: 13.29, 17.99, 8.39 ppm and 2.97, 9.76, 1.81 ps, 320 cycles at every corner, corrections of 6.54, 6.73, 6.72 ps, 17.85 mW at tt, and the model within 16.30, 16.61, 13.15% of the transistor runs.
   * - R14
     - The measured supply pushing of -620 to -700 MHz/V breaks the drift margin: calibrated at 1.14 V at ss_hot, a move to 1.26 V needs 74 to 84 MHz where 50 MHz remain, and 1 mV of 250 MHz ripple on vdd_vco gives about -58 dBc.
     - lock over supply after calibration, spur from supply ripple
     - The pushing that is not the varactors' own must come down, and the datasheet gives the supply change after calibration that lock tolerates and the spur per millivolt of ripple.
     - Open, listed as review_drift with R2. The pushing is unchanged, -654, -624.5 and -692 MHz/V at tt, ss_hot and ff_cold (bench vco, schematic, runs blocks, drift_ss_hot and drift_ff_cold), so 1 mV of 250 MHz ripple on vdd_vco gives -57.7, -58.1 and -57.2 dBc and 4.06 mV reaches -45 dBc at ff_cold (calculated, make supply-spur). After calibration at any supply and temperature end, make drift kept lock over the whole supply range at every corner's process, and steps of up to 104 mV kept the lock voltage inside 0.30 to 0.85 V (model). The datasheet gives both in its section on supply sensitivity.
   * - R15
     - A noiseless transient never restarts a symmetric oscillator that has come to rest, so a standby bench that only drops and raises run measures numerical residue, and the controller's fixed start-up count goes unchecked.
     - standby rows, relock's restart term
     - The standby bench runs in two parts, through standby and droop, then from wake-up with the saved state and the tank started by a seeded noise source sized from the tank's .noise.
     - Bench relock runs the whole deck into standby, holds it, and wakes it from seeded noise sized from the tank's and both CML dividers' own .noise, at 125 C at every corner, and then runs its model on those figures (benches/standby.py, doc/notes/standby-bench.rst, runs ci8 and ci9, extracted pfdcp). Restart 14.74, 26.75 and 6.83 ns, so the 512 ns wait is 34.75, 19.14 and 74.92 times the restart (wake_margin, met). Standby power 2071.7, 1492.2 and 2554.5 uW (standby_power, met). The first comparison comes +247.6, +193.3 and -88.3 ps from its reference edge, since the feedback chain's last two stages are set in reset and its first fb edge falls near the reference edge after the release (wake_first_phase, met). Relock 0.980, 0.884 and 0.888 us (model, its first fb edge placed at the deck's within 1 ps). In run ci14, with the extracted oscillator core: relock 0.880, 1.040, 0.896 us, standby 1968.6, 1480.1, 2643.7 uW, wait over restart 34.52, 19.06, 76.06, first comparison +162.4, +426.1, +139.4 ps.
   * - R16
     - The pump current follows the bias block's corner, 39% up at ff, 125 C, 1.14 V and 43% down at ss, -40 C, 1.14 V, beyond the loop-gain window of -25% to +33%.
     - bandwidth rows at the crossings
     - A pump reference from a voltage across an rppd of the filter resistor's kind, so that Icp R holds, or the crossings' bandwidth reported and the case listed.
     - Done. The bias block's outputs come from a current-mode bandgap on the kit's vertical pnp across rppd (commit f34bc9a, doc/notes/bias-bandgap.rst), which holds Icp R within -0.97% and +0.74% of tt at the three corners and four crossings (bias block alone, direct ngspice runs), against -36% to +27% with the earlier core. The first version on npn13G2 (commit a80aa94) held it as well but left bench cp without operating points at ff_cold in every form tried, and so did the pnp until bench cp walked every code along one continuous sweep (doc/notes/bias-cold-operating-point.rst). The locked crossing rows read 4.14 to 4.59 MHz and 60.87 degrees at ss, -40 C, 1.14 V and 4.47 to 4.86 MHz and 60.76 degrees at ff, 125 C, 1.14 V (run ci16, model), and make crossings gives 4.142 to 4.854 MHz and 60.76 to 60.93 degrees at the four crossings (model). Bench cp still loses points of its code path at the two cold crossings with slow passives, listed as crossing_cp_points.

Review beyond the specification
-------------------------------

With every locked row met, the design was read again, netlists, plots and the crossings table among it, for the work beyond the specification (R17 to R21). A second reading of the plan's new section by hand calculation gave five more (R22 to R26), each checked with the project's own linear model or by reading the benches' runs. R22 to R26 belong to the 125 MHz reference mode and the duty-cycle monitor, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R17
     - The oscillator's range has the least margin after extraction and the oscillator is not drawn. range_high was 8.295 GHz at ff_cold on the schematic, and the top band's tank holds about 0.61 pF a side, so 14 to 17 fF per side beyond the 30 fF wiring estimate takes the margin.
     - range_high, and the calibration behind the loop rows
     - The oscillator's devices other than the coil are drawn as vco_core by layout/vco_core.py, extracted (capacitance only) into every bench, and the band plan is re-centred on the extracted tank.
     - Fixed. Extraction put 44.7 and 46.1 fF on the tank sides and 19 to 36 fF on each switched bank node, which took band 7's top to 8.093 GHz at ff_cold before re-centring. The bank capacitors were enlarged and the padding cut from 82 to 69 fingers a side (doc/notes/vco-extraction.rst). signoff/vco.toml ends SIGNOFF PASS with DRC and LVS clean and range_high_drawn met (run ci14, extracted; figures in the README). At the four crossings range_low reads 7.484, 7.589, 7.726 and 7.321 GHz and range_high 8.448, 8.388, 8.576 and 8.279 GHz, so at least 74 MHz remain to range_low and 79 MHz to range_high, and band_overlap, tuning_slope and oxide_stress are met there too (make crossings on 051170b, extracted core).
   * - R18
     - The controller is the largest block: 1,004 registers and 138,649 um2 of cells on a 603 um square, about 2.7 times the analog blocks with C1 and the coil's footprint. The search keeps both end counts of all eight bands and fits a cubic with a multiplier.
     - area and power of the IP
     - The search keeps only the candidate and the best so far, and the fit only the kept band's four counts, for at most half of the cell area.
     - Open. The controller is reworked with the 125 MHz mode. Bench flow prints the cell area and register count, and logic_setup, logic_hold and logic_route stay met on today's controller (run ci14).
   * - R19
     - The README was 31,739 characters and repeated the datasheet.
     - a new user finds neither the results nor the commands quickly
     - The README keeps what the IP is, the block diagram, the results with their runs, the commands, the run times and the folders, and its explanations moved to the datasheet and notes.
     - Fixed, by reading. The README holds about 20,000 characters, of which the results, crossings and run-time tables are about 14,000, so the 12,000 aimed at was not reached.
   * - R20
     - The tightest figure of the table, static_phase at ss_hot and 0.30 V, had 0.71 ps to its row, and the bias change moves every current in the clock path.
     - static_phase
     - Where a change of the bias currents moves it over, the input stages of clkbuf and the detector are sized up.
     - Met with the pnp bandgap in the bias block, with the clock buffers and the detector unchanged: the worst of ten samples at ss_hot reads 11.72 and 14.21 ps at 0.30 and 0.85 V against 15 (run ci16, extracted pfdcp). The samples are other draws than before, because the bias block holds more devices and every block after it in the netlist draws other values for the same sample number, so the figure shows that the row holds with the new currents, not that the spread fell.
   * - R21
     - benches/pll.py and benches/standby.py imported each other.
     - a change in one breaks the other at import
     - What both need (the printed figures and the wake-up wait) moved into fumelo/bench.py, below both.
     - Fixed. tests/test_bench.py, pytest, and bench relock at tt and 125 C, which read the same figures before and after the move (run relock_tt, extracted pfdcp).
   * - R22
     - At 125 MHz and N = 64 the same filter gives 48.9 to 56.1 degrees over the gain window at ff_cold (linear model, half-period delay), and a gain target raised by 20% still 51.5 degrees with a pump current above the top code.
     - phase_margin_ref125
     - A second rppd segment of about 0.4 R in series with C1, shorted by an nMOS to vss in the 250 MHz mode, and a gain target of 0.84 of placement.
     - Open, with the 125 MHz mode: bandwidth_ref125 and phase_margin_ref125 at every corner, lock_ref125 on the settling run. Listed in signoff/pending.
   * - R23
     - A duty reading that waited for its filters after every decision would take about 0.75 us of 8 GHz simulation a run, 600 to 1,250 CPU-minutes for the rows' 90 runs.
     - the CI ceiling, and every row with it
     - The trim acts inside the comparator, so a decision costs one clock, and the filters settle once.
     - Open, with the duty-cycle monitor: bench dcm's printed CPU and the README's run-time table.
   * - R24
     - The buffer switches fully, so an offset-sine scale reads 53% as 51.9 to 52.2%.
     - duty_monitor
     - The DAC step is derived from the buffer's own tail current through an rppd of its load's kind, the constant taken at tt, and the bench runs at tank amplitudes of 0.35 and 0.55 V.
     - Open, with the duty-cycle monitor: duty_monitor under ten samples at every corner.
   * - R25
     - A duty_cycle row read from the bench's injected 47 and 53% cases would fail by construction.
     - duty_cycle
     - duty_error_pct comes from the case with no offset only.
     - Open, with the duty-cycle monitor: duty_cycle under ten samples at every corner.
   * - R26
     - The first fb edge after a release at N = 64 is never simulated, and an edge 6 ns early would put 1.6 to 2.4 pC on C1.
     - relock_ref125
     - Bench relock runs the whole deck's standby and wake-up at 125 MHz too, with a project row for the first comparison there.
     - Open, with the 125 MHz mode: relock_ref125 and the project's first-comparison row at 125 MHz. Listed in signoff/pending.
   * - R27
     - The bench drove the fb buffer from 50 Ohm, and the last divider stage's slower edge delays it.
     - static_phase
     - Top-level drive in bench pfdcp, and q of tspc_div2_set follows c through three inverters.
     - static_phase_pins, bench pfdcp, run ci19: met.
