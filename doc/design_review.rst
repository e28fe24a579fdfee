Design review
=============

Before any design work the plan was checked by reading and hand calculation, with concrete failing cases worked through it. Eleven faults were shown and the plan was fixed for each. A second reading of the fixed plan gave five more cases (R1 to R5 below). The tables give each case, its severity, the fix and the run that covers it. The status column says what has been run so far and what it showed. Figures name their bench and corner and come from the schematic unless said otherwise.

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
     - Model calibration at every corner and a make target that sweeps the target across one band step (not built). C-V shape: run. A C-V run of one varactor (16 um, tt, schematic) gave 78 fF at 0.20 V, 42 fF at 0.55 V and 31 fF at 0.90 V. The curve is concave from 0.20 to about 0.37 V and convex above, with its inflection near 0.83 V gate to well, close to the expected flat band. It is therefore not convex over the whole window, but the spread behind the finding is confirmed: Kvco falls by 2.5 to 2.8 times across the window in every band (bench vco, all three corners).
   * - 2
     - No margin for temperature drift after calibration. The coil's Q alone moves the oscillator 12 MHz over temperature, which can push vctrl out of the window, and auto_recal then hops bands under the converter.
     - function over temperature
     - Drift margin of at least 25 MHz each side of the lock point (span 150 MHz, step 100 MHz).
     - Model run calibrated at one temperature end and ramped to the other (not built). See also R2.
   * - 3
     - A 40-cycle transistor loop started 100 ps off cannot settle to 15 ps and 40 ppm (loop time constant about 160 ns).
     - lock rows
     - Start 20 ps off and run 48 cycles.
     - Behavioural loop (make behav) and the loop bench at tt. run. The behavioural loop settles to 3.1 ps and 7.9 ppm after 48 cycles from a 20 ps start. At half the gain (Kvco 75 MHz/V) it leaves 48 ppm, and from a 100 ps start 15.6 ps and 54 ppm, so both would fail. The transistor loop (bench loop, tt) locks to 0.14 ppm and 8.9 ps after 48 cycles, the phase error being the pump's static offset.
   * - 4
     - Static phase error over budget at ss_hot: 250 ps overlap with 5% mismatch is 12.5 ps before random mismatch.
     - static_phase
     - Overlap between 60 ps (ff_cold) and 150 ps (ss_hot), systematic mismatch within 1.5% by the replica loop, sigma(dI/I) at most 1%, input skew at most 2 ps.
     - Rows static_phase and spur in bench pfdcp (not built). Bench cp gives a reset overlap of 100, 140 and 70 ps (tt, ss_hot, ff_cold), up-to-down mismatch of at most 0.28% over 0.25 to 0.85 V, and 0.003 ps of input skew. The first closed loop showed a dynamic offset of -23 ps that bench cp did not see. Equal buffers on both inputs and a transmission-gate up switch bring it to at most 8.1, 9.6 and 6.3 ps with no mismatch (row pump_offset, bench cp_offset, doc/notes/cp-switch-offset.rst).
   * - 5
     - With ss_hot passives and 1.58 times the placement gain the phase margin is 54.6 degrees.
     - phase_margin at ss_hot
     - C2 near 0.8 pF in total (pole near 20 MHz) and the loop gain within 15% by the pump code.
     - Model rows bandwidth and phase_margin (not built).
   * - 6
     - Tank amplitude squeezed between oxide stress (vdd_vco + A - vctrl over 1.65 V) and varactor inversion at the window top.
     - reliability and function
     - Amplitude held within 0.35 to 0.55 V single-ended peak at every corner.
     - Rows oxide_stress and tuning_slope, amplitude printed by bench vco. run. Bench vco gives 0.42 to 0.44 V (tt), 0.42 to 0.45 V (ss_hot) and 0.41 to 0.42 V (ff_cold) of settled single-ended amplitude, and vox_max of 1.41, 1.35 and 1.46 V. An amplitude loop in the oscillator holds the window, because a plain mirror could not over corners.
   * - 7
     - Supply pushing equals Kvco because the tank rests at the supply, and no bench saw it.
     - reference spur
     - Oscillator core on its own pin vdd_vco. The vco bench prints the pushing.
     - Bench vco figure pushing_mhz_v: -98, -123 and -258 MHz/V (tt, ss_hot, ff_cold) after the padding bias was referred to vdd_vco (doc/notes/vco-pushing.rst). By the plan's spur formula (not a run) 1 mV of 250 MHz ripple on vdd_vco then gives about -66 dBc at ff_cold. The spur for a 1 mV ripple at 250 MHz goes into the datasheet (not written).
   * - 8
     - Logic states that cannot be left: reference stopped while locked, clk_fb4 missing during a count, cal_fail with auto_recal.
     - function
     - Watchdog in the clk_fb4 domain, count time-out setting cal_fail, retry limit on auto_recal.
     - Logic bench cases (logic not built).
   * - 9
     - The first TSPC stage is at its speed limit at ss_hot (up to 4.2 GHz).
     - lock at ss_hot
     - Divider chain sized for margin and judged at every corner.
     - Row divider_speed (bench div): met. fmax_ghz is 12, 10 and 12 (tt, ss_hot, ff_cold). The crossing ss at 1.14 V and -40 C gives 7.5 and is listed as open.
   * - 10
     - CI time over its aim at about 250 CPU-minutes.
     - CI time
     - The loop bench measures only what the comparison needs, 48-cycle loop, a CPU table for every bench.
     - The loop's CPU time and CI's wall time are recorded in the README. The loop bench took 1834 s of CPU at tt, just over 30 minutes, and is listed as open.
   * - 11
     - Eight bands of 110 MHz span and 93.5 MHz step cover 764 MHz, not 800 MHz.
     - range_low, range_high
     - Span at least 150 MHz, step at most 100 MHz, 850 MHz in all.
     - Bench vco at every corner: not met. With the bias block feeding the oscillator, fmin_ghz is 7.64, 7.31 and 7.87 and fmax_ghz 8.41, 8.02 and 8.68 (tt, ss_hot, ff_cold), so range_high misses at ss_hot and range_low at ff_cold. Overlap is at least 75 MHz and step at most 92 MHz, but the span falls to 146 MHz at ss_hot. The padding reference follows the bias current, which widens the corner spread (doc/notes/vco-bench-bias.rst).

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
     - Frequency is measured from 0 V to vdd, and the fold voltage is found in bands 0, 3 and 7. vctrl must be held below the fold by an active clamp that stops the up current above a reference.
     - Bench vco figures kvco_rail_min_mhz_v and fold_b*_v. The case holds. Tuning peaks at 1.05 V at tt, 0.96 to 0.98 V at ss_hot and 1.10 V at ff_cold (bands 0, 3 and 7), with slopes down to -186 MHz/V above the peak. The pump still sources 643 uA at 0.94 V at ss_hot (bench cp), so a passive clamp cannot stop it by 0.93 V and leak under 20 nA at 0.85 V. The active clamp is not built and the case is listed as open.
   * - R2
     - A 25 MHz drift margin does not cover a calibration at one supply and temperature extreme followed by operation at the other (pushing alone moves the oscillator 26 MHz over 120 mV).
     - function over supply and temperature
     - The band plan must leave more calibrated margin than the summed supply and temperature drift, and the logic bench must fail when lock is lost between the extremes without a recalibration.
     - Model drift run and logic bench (not built). Measured pushing is -98 to -258 MHz/V, so 120 mV of supply moves the oscillator 12 to 31 MHz, and the case still holds once temperature is added.
   * - R3
     - The lock detector compares counts only, so a loop pinned at a rail 125 ppm off frequency still reads as locked.
     - function
     - Lock detection also watches cycle slips, and the count difference is accumulated across windows while locked.
     - Logic bench case (logic not built).
   * - R4
     - Two pump-code bits cannot hold Icp Kvco within 15% when Kvco varies three times across the window.
     - bandwidth rows
     - The pump code is three bits, 200 to 700 uA in steps of 500/7 uA. The model will report bandwidth and phase margin as the worst over every lock point that calibration allows.
     - Bench cp prints the pump current by code: 213, 504 and 716 uA at codes 0, 4 and 7 (tt). Kvco runs from 138 to 433 MHz/V across the window at tt and up to 530 MHz/V at ff_cold, so the lowest code leaves the loop gain up to 50% high at the steepest point. The band plan must keep lock points away from the bottom of the window, or the pump range must reach lower.. Model rows (not built).
   * - R5
     - No bench checked the clock delivered to the converter, so a dead output buffer passed every row.
     - purpose of the IP
     - The converter's clock input is taken to need at least 0.5 V peak-to-peak differential and a common mode of 0.75 to 1.05 V. The buffer bench measures both at the 150 fF load.
     - Rows clock_swing, clock_common_mode_low and clock_common_mode_high (bench outbuf): met. 0.87, 0.75 and 0.95 V peak-to-peak differential and a common mode of 0.85 to 0.95 V (tt, ss_hot, ff_cold).
