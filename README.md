# Fumelo

Fumelo is an 8.0 GHz integer-N charge-pump PLL with an LC oscillator in IHP SG13G2 1.2 V CMOS. It multiplies a 250 MHz reference by 32 to clock an 8 GS/s data converter. The loop is type 2 and third order, with a passive filter placed for a bandwidth near 4 MHz. The oscillator's pMOS varactors have their gates on the tank and their source, drain and n-well on the tuning node, and a three-bit cap_cmim bank gives eight overlapping bands. The analog blocks are hand-written SPICE on the kit's devices, and the phase detector and pump are drawn as one cell (pfdcp). A SystemVerilog controller (rtl/) calibrates the band and pump code by counting, detects lock and runs standby. A phase-domain model (fumelo/model/) takes its parameters from block simulations at each corner. The reference manual is [doc/datasheet.md](doc/datasheet.md).

## Block diagram

```
 ref 250 MHz ► clkbuf ► pfd ─up/dn─► cp (icp[3:0]) ─► lpf ─vctrl─► vco (band[2:0]) ──► outbuf ──► converter clock 8 GHz
   │                      ▲              ▲ vclamp    │ hold, cal     │
   │      fb 250 MHz ► clkbuf            └─ bias (tap[1:0]) ► vtap    cml_div2 (4 GHz)
   │              └── tspc_div2 ×3 ◄── cml2cmos ◄── cml_div2_low ◄─┘
   │                    │
   └► tspc_div2 ×2 ─► clk_ref4 62.5 MHz          tspc_div2 ×2 ─► clk_fb4 62.5 MHz
                          │                                         │
                          └──────► ctrl (rtl/) ◄────────────────────┘
```

## Results

Every figure of the table comes from one `.ci/run` in a clean clone of commit 724fc64 with an empty HOME (run ci9), that is the `signoff run` of signoff/fumelo.toml and, for static_phase_drawn, of signoff/pfdcp.toml. The phase detector and pump are the extracted pfdcp in benches pfdcp, cp_offset, model, relock and loop, and schematics in bench cp. The other blocks are schematics, and model figures come from the phase-domain model with parameters measured at the same corner. A row is met only where every corner shown meets it. The final run ci10 (commit ad17bda) read the same figure in every row. Later commits add the locked rows of parts not yet built, stop the benches for any reference rate but 250 MHz and move the helpers that benches/pll.py and benches/standby.py share into fumelo/bench.py, after which bench relock at tt and 125 C gave the same figures (run relock_tt, extracted pfdcp).

| Row | Limit | tt | ss_hot | ff_cold | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 7.8 GHz | 7.527 | 7.532 | 7.486 | vco | schematic | met |
| range_high | at least 8.2 GHz | 8.445 | 8.559 | 8.295 | vco | schematic | met |
| band_overlap | at least 10 MHz | 83.8 | 59.4 | 108.4 | vco | schematic | met |
| tuning_slope | at least 20 MHz/V | 113.7 | 105.3 | 137.5 | vco | schematic | met |
| oxide_stress | at most 1.65 V | 1.457 | 1.379 | 1.558 | vco | schematic | met |
| vco_drift (project) | at most 0.5 MHz/K | 0.001 | | | vco | schematic | met |
| divider_speed | at least 9.0 GHz | 12 | 12 | 12 | div | schematic | met |
| lock_tt | at most 40 ppm | 12.34 | | | loop, settling run | extracted pfdcp, fitted oscillator | met |
| lock_tt_phase | at most 15 ps | 1.57 | | | loop, settling run | extracted pfdcp, fitted oscillator | met |
| lock | at most 40 ppm | 12.34 | 12.80 | 8.07 | loop, settling run | extracted pfdcp, fitted oscillator | met |
| lock_phase | at most 15 ps | 1.57 | 9.10 | 0.21 | loop, settling run | extracted pfdcp, fitted oscillator | met |
| power | at most 36 mW | 18.01 | | | loop, transistor run | extracted pfdcp | met |
| loop_count (project) | exactly 320 cycles | 320 | 320 | 320 | loop, transistor run | extracted pfdcp | met |
| loop_correction (project) | at least 1 ps | 6.76 | 7.88 | 6.84 | loop, transistor run | extracted pfdcp | met |
| agreement | at most 20% | 15.90 | 16.38 | 12.76 | loop, both runs | model against extracted pfdcp | met |
| bandwidth_low | at least 3 MHz | 4.01 | 4.85 | 3.41 | model | model | met |
| bandwidth_high | at most 6 MHz | 4.46 | 5.25 | 3.92 | model | model | met |
| phase_margin | at least 55 deg | 61.59 | 59.66 | 60.37 | model | model | met |
| jitter | at most 1.5 ps | 0.45 | | | model | model, estimate | met (stretch 1.2 ps met) |
| relock (at 125 C) | at most 3 us | 0.980 | 0.884 | 0.888 | relock | model on the whole deck's standby figures | met |
| standby_power (project, 125 C) | at most 3000 uW | 2071.7 | 1492.2 | 2554.5 | relock, standby runs | extracted pfdcp | met |
| wake_margin (project, 125 C) | at least 2 | 34.75 | 19.14 | 74.92 | relock, standby runs | extracted pfdcp | met |
| wake_first_phase (project, 125 C) | -1000 to 1000 ps | +247.6 | +193.3 | -88.3 | relock, standby runs | extracted pfdcp | met |
| logic_bench | 0 failures | 0 | | | logic | model stand-in | met |
| logic_reset | 0 unknown outputs | 0 | | | logic | Icarus | met |
| logic_setup | at least 0 ns | 4.242 | | | flow | extracted (OpenRCX) | met |
| logic_hold | at least 0 ns | 0.068 | | | flow | extracted (OpenRCX) | met |
| logic_route | 0 violations | 0 | | | flow | routed and filled layout | met |
| pump_offset (project) | at most 15 ps | 8.63 | 10.25 | 5.35 | cp_offset | extracted pfdcp | met |
| clamp_up_current (project) | -1000 to 1000 nA | 0.5 | 118.3 | -4.7 | cp | schematic | met |
| pump_up_085 (project) | at least 99.5% | 100 | 99.9998 | 100 | cp | schematic | met |
| clock_swing (project) | at least 0.5 V | 0.870 | 0.750 | 0.953 | outbuf | schematic | met |
| clock common mode (project) | 0.75 to 1.05 V | 0.89 to 0.91 | 0.85 to 0.86 | 0.93 to 0.95 | outbuf | schematic | met |
| spur (worst of 10 samples, 0.30 / 0.85 V) | at most -45 dBc | -82.38 / -83.26 | -79.47 / -77.80 | -84.90 / -87.19 | pfdcp | extracted | met (stretch -50 dBc met) |
| static_phase (worst of 10 samples, 0.30 / 0.85 V) | at most 15 ps | 10.67 / 7.85 | 14.29 / 10.37 | 8.98 / 7.57 | pfdcp | extracted | met |
| static_phase_drawn (no mismatch, signed, 0.30 / 0.85 V) | at most 15 ps | -1.77 / -0.81 | +1.80 / -0.27 | -1.89 / -3.19 | pfdcp (pfdcp.toml) | extracted | met |
| ripple jitter dj_ps (largest of 10 samples, 0.30 / 0.85 V, no row) | | 0.013 / 0.008 | 0.015 / 0.016 | 0.010 / 0.006 | pfdcp | extracted | printed |

In run ci9 signoff ended SIGNOFF PASS for fumelo.toml and pfdcp.toml, and signoff/pending held only the open review cases R1, R2 with R14 and R16 and one tool entry. It now also lists the rows of the 125 MHz reference mode and the duty-cycle monitor, which are not built. Every fault was caught: filter_swap took phase_margin to -1.18, -1.12 and -1.26 degrees (tt, ss_hot, ff_cold), pump_mirror took pump_offset to 11.78, 19.64 and 8.79 ps, band_search_inverted failed the logic bench and pump_open failed LVS. The datasheet gives the detail behind the table in these sections:

- [Loop filter and lock point](doc/datasheet.md#loop-filter-and-lock-point) and [Closed-loop runs](doc/datasheet.md#closed-loop-runs)
- [Reference spur, static phase error and deterministic jitter](doc/datasheet.md#reference-spur-static-phase-error-and-deterministic-jitter)
- [Noise](doc/datasheet.md#noise), [Standby](doc/datasheet.md#standby) and [Supply sensitivity](doc/datasheet.md#supply-sensitivity)
- [Phase detector and pump layout](doc/datasheet.md#phase-detector-and-pump-layout) and [Controller implementation](doc/datasheet.md#controller-implementation)

The design notes in [doc/notes/](doc/notes/) record every failure met, and [doc/design_review.rst](doc/design_review.rst) lists the review cases with their status.

### Crossings

The two open cases at the crossings, the clamp below the 0.85 V lock point at ff, 125 C, 1.14 V and the bandwidth of 2.874 MHz at ff, -40 C, 1.26 V, are explained in the datasheet's [Crossings](doc/datasheet.md#crossings) section and in [doc/notes/crossings.rst](doc/notes/crossings.rst).

<!-- crossings table: written by make crossings -->

The table was written by `make crossings` from the runs of commit 39c0427. Every figure comes from `signoff sim` on the schematic, except that the phase detector and pump are the drawn and extracted pfdcp in benches cp_offset, model and pfdcp. The configuration of the crossings puts a 1 TOhm shunt on every node, which the cold crossings need. Bench pfdcp runs without mismatch, so its spur and static phase error are the nominal figures of rows that are otherwise held over ten samples. A run that ended without its figures shows as failed.

| Crossing | Corner |
|---|---|
| ss_1v14_m40c | ss, 1.14 V, -40 C, passives wcs, coil Q 12 |
| ff_1v14_125c | ff, 1.14 V, 125 C, passives bcs, coil Q 10 |
| ss_hot_bcs | ss, 1.14 V, 125 C, passives bcs, coil Q 10 |
| ff_cold_wcs | ff, 1.26 V, -40 C, passives wcs, coil Q 12 |

| Bench | Figure | Row | Limit | ss_1v14_m40c | ff_1v14_125c | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| cp | clamp_up_na | clamp_up_current | -1000 to 1000 nA | -0.4855 met | 897.7 met | 122.9 met | -4.549 met |
| cp | up_kept_085_pct | pump_up_085 | at least 99.5 % | 100 met | 0.08708 missed | 100 met | 100 met |
| cp | ib_cp_ua |  |  | 30.14 | 70.88 | 57.75 | 37.3 |
| cp | ib_vco_ua |  |  | 30.1 | 70.67 | 57.57 | 37.26 |
| cp | ib_div_ua |  |  | 54.96 | 132.8 | 108 | 68.44 |
| cp | ib_buf_ua |  |  | 30.1 | 70.67 | 57.57 | 37.26 |
| cp | vclamp_v |  |  | 1.005 | 0.8767 | 0.9332 | 1 |
| cp | cpu_s |  |  | 227.4 | 179 | 151.2 | 164.3 |
| cp_offset | offset_max_ps | pump_offset | at most 15 ps | 10.45 met | 439.8 missed | 9.778 met | 5.151 met |
| cp_offset | cpu_s |  |  | 234 | 188 | 206 | 236 |
| vco | fmin_ghz | range_low | at most 7.8 GHz | 7.529 met | 7.547 met | 7.753 met | 7.287 met |
| vco | fmax_ghz | range_high | at least 8.2 GHz | 8.517 met | 8.344 met | 8.633 met | 8.23 met |
| vco | overlap_min_mhz | band_overlap | at least 10 MHz | 44.55 met | 80.24 met | 91.73 met | 78.55 met |
| vco | kvco_min_mhz_v | tuning_slope | at least 20 MHz/V | 56.52 met | 59.36 met | 115.6 met | 123.3 met |
| vco | vox_max_v | oxide_stress | at most 1.65 V | 1.346 met | 1.437 met | 1.381 met | 1.559 met |
| vco | kvco_max_mhz_v |  |  | 471.2 | 373.3 | 417.5 | 404.3 |
| vco | fold_min_v |  |  | 1.14 | 0.901 | 0.9912 | 1.053 |
| vco | amplitude_min_v |  |  | 0.367 | 0.5196 | 0.4342 | 0.5177 |
| vco | amplitude_max_v |  |  | 0.3785 | 0.5373 | 0.4523 | 0.5262 |
| vco | cpu_s |  |  | 143.2 | 141.8 | 141.4 | 142.2 |
| model | bw_mhz | bandwidth_low | at least 3 MHz | 3.479 / 3.803 met | 5.404 / 5.853 met | 4.361 / 4.756 met | 2.874 / 2.874 missed |
| model | bw_mhz | bandwidth_high | at most 6 MHz | 3.479 / 3.803 met | 5.404 / 5.853 met | 4.361 / 4.756 met | 2.874 / 2.874 met |
| model | pm_deg | phase_margin | at least 55 deg | 62.69 met | 60.07 met | 61.39 met | 62.61 met |
| model | lock_band |  |  | 4 | 5 | 2 | 7 |
| model | lock_code |  |  | 6 | 5 | 6 | 3 |
| model | lock_v |  |  | 0.4755 | 0.4846 | 0.5982 | 0.3379 |
| model | icp_ua |  |  | 161.8 | 358.4 | 312.4 | 147.4 |
| model | charge_gain |  |  | 3.063 | 2.696 | 2.666 | 2.096 |
| model | cpu_s |  |  | 75 | 90 | 75 | 71 |
| div | fmax_ghz | divider_speed | at least 9 GHz | 10 met | 12 met | 10 met | 12 met |
| div | cpu_s |  |  | 77.9 | 78.2 | 75.8 | 76.8 |
| pfdcp | spur_dbc | spur | at most -45 dBc | -78.51 / -92.09 met | failed | -80.15 / -76.49 met | -86.42 / -91.52 met |
| pfdcp | phase_error_ps | static_phase | at most 15 ps | 3.434 / 2.314 met | failed | 2.614 / 1.186 met | 2.371 / 4.127 met |
| pfdcp | kvco_mhz_v |  |  | 443.2 / 64.3 | failed | 367.4 / 125.7 | 415.5 / 160.9 |
| pfdcp | code |  |  | 2 / 15 | failed | 4 / 14 | 3 / 11 |
| pfdcp | cpu_s |  |  | 38 | failed | 32 | 29 |
| outbuf | swing_vppd | clock_swing | at least 0.5 V | 0.8795 met | 0.7779 met | 0.7577 met | 0.9125 met |
| outbuf | cm_min_v | clock_common_mode_low | at least 0.75 V | 0.8368 met | 0.839 met | 0.8438 met | 0.9361 met |
| outbuf | cm_max_v | clock_common_mode_high | at most 1.05 V | 0.8618 met | 0.8468 met | 0.8535 met | 0.9561 met |
| outbuf | cpu_s |  |  | 5.9 | 7.2 | 5.8 | 5.5 |

<!-- end of crossings table -->

## Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in the interpreter named by `$PYTHON_EXE`, the OpenROAD flow scripts under `$FLOW_HOME` with their ihp-sg13g2 platform (OpenROAD, Yosys and KLayout), Verilator 5.036 or later, Icarus Verilog, a C++ compiler, Python 3.11 with the venv module, GNU make, and `signoff`, the sign-off command installed on the project's machines. `signoff run` judges every row of the specification at every corner and ends with one verdict line. Only SIGNOFF PASS, that last line, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

On a fresh machine two commands do all the set-up.

| Command | What it does |
|---|---|
| `make lock` | the main job: bench loop at tt (the settling run and the ten transistor cycles started in lock), its lock figures and doc/lock_tt.png |
| `make test` | the layout of pfdcp (build/layout/pfdcp.gds), pytest, then `signoff run` on every configuration in signoff/ at once, then the pending list; fails on SIGNOFF FAIL or ERROR or on a run with no verdict |

Both create a project-local virtual environment (.venv) with NumPy, SciPy, Matplotlib, pytest and cocotb on first use. CI runs `.ci/run`, which installs what it needs and calls `make test`.

| Other target | What it does |
|---|---|
| `make curves` | bench vco at the three corners and at ff, 1.14 V, 125 C, then the curve files in tests/cases/ and the tuning plots |
| `make logic` | the controller's cocotb bench on Verilator and its Icarus reset test, in build/logic |
| `make drift` | the model calibrated at each supply and temperature end and moved to the others, in build/drift (`DRIFT_CORNER=ss_hot` or `ff_cold` for that corner's process and passives, in build/drift_CORNER) |
| `make loop-long` | the whole transistor loop at tt from the calibrated preset until the model settles (about 40 CPU-minutes), in build/signoff/fumelo.sim.loop_long |
| `make crossings` | every block's shortest bench at the four crossings of signoff/crossings/crossings.toml, in build/crossings, then the crossings table of this README (about 100 CPU-minutes) |
| `make crossings-model` | bench model alone at ss, -40 C, 1.14 V and at ff, 125 C, 1.14 V |
| `make relock-plot` | bench relock at tt and 125 C, then doc/relock_tt.png |
| `make phase-noise` | bench model at tt, then doc/phase_noise_tt.png |
| `make supply-spur` | the spur from 250 MHz ripple on vdd_vco, from the pushing of `make curves` |
| `make area` | device area of every block and the outline of the drawn pfdcp, in build/area.txt |
| `make flow` | the controller through the stock OpenROAD flow into build/flow, checked as bench flow does |
| `make flow-plot` | doc/ctrl_routed.png from the routed controller of `make flow` |
| `make plots` | the tuning curves and the lock transient at tt |
| `make layout-plot` | doc/layout_pfdcp.png from the layout of pfdcp |
| `make clean` | removes the venv and the build folders |

## Run times

Each bench's CPU time in run ci9 is given in seconds as the bench printed it (cpu_s, all its ngspice runs at one thread each, or every process of the flow), with signoff running up to eight jobs at once on 8 cores and both configurations at the same time. The Python of the command benches is not counted. The machine was more than twice as fast as in run ci7, whose figures are given beside them.

| Bench | tt | ss_hot | ff_cold | ci7, tt / ss_hot / ff_cold |
|---|---|---|---|---|
| vco | 147 | 156 | 146 | 349 / 364 / 340 |
| div | 84 | 80 | 81 | 99 / 161 / 162 |
| cp | 170 | 149 | 133 | 379 / 321 / 292 |
| outbuf | 5 | 5 | 6 | 12 / 11 / 13 |
| cp_offset (nine points) | 165 | 153 | 179 | 400 / 320 / 371 |
| pfdcp (ten samples at two lock points) | 369 | 317 | 346 | 773 / 747 / 817 |
| model | 138 | 67 | 87 | 325 / 163 / 190 |
| relock (125 C, standby runs and model) | 319 | 311 | 343 | 700 / 700 / 759 |
| loop | 559 | 510 | 598 | 1221 / 1123 / 1288 |
| logic (no corner) | 34 | | | 80 |
| flow (no corner, two threads) | 1486 | | | 2451 |

The whole `.ci/run` took 26.8 minutes of wall time and 139.8 CPU-minutes in run ci9 (user and system time of every process, from `/usr/bin/time`), and 27.3 minutes and 147.9 CPU-minutes in run ci10. The ceiling is 60 minutes and 300 CPU-minutes and the aim 240 CPU-minutes. On the machine of run ci7 the same work would take about 298 CPU-minutes (estimate), at the ceiling, so the margin on a machine of that speed is not established. The datasheet's [Bench run times](doc/datasheet.md#bench-run-times) section gives the faults' CPU and the basis of the estimate.

## Folders

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a block, pfdcp.sp (the drawn phase detector and pump), and fumelo.sp, which joins them |
| layout/ | pfdcp.py, the klayout.db script that draws pfdcp on the kit's PCells into build/layout/ |
| rtl/ | the controller, one module a file (top ctrl) |
| flow/ | the controller's flow configuration (config.mk), constraints (ctrl.sdc), fill script and hooks |
| benches/ | the block benches' decks, pfdcp.py, cp_offset.py, pll.py (benches model and relock), standby.py (the standby and wake-up runs of bench relock), loop.py with settle.sp, logic.py and flow.py |
| fumelo/ | measurement code, block characterisation (characterise.py), the benches' shared helpers (bench.py) and the phase-domain model (model/) |
| scripts/ | plot, curve-file, drift, crossings-table, area and supply-spur scripts |
| signoff/ | the sign-off configurations (fumelo.toml for the whole PLL, pfdcp.toml for the drawn cell), the locked limits and the pending list |
| tests/ | pytest cases, the cocotb bench (logic/), fault patches (faults/) and inputs in cases/ |
| doc/ | the datasheet, the design review, design notes and plots |
