# Fumelo

Fumelo is an 8.0 GHz integer-N charge-pump PLL with an LC oscillator in IHP SG13G2 1.2 V CMOS. It multiplies a 250 MHz reference by 32 to clock an 8 GS/s data converter. The loop is type 2 and third order, with a passive filter placed for a bandwidth near 4 MHz. The oscillator's pMOS varactors have their gates on the tank and their source, drain and n-well on the tuning node, and a three-bit cap_cmim bank gives eight overlapping bands. The analog blocks are hand-written SPICE on the kit's devices. The phase detector and pump are drawn as one cell (pfdcp) and the oscillator's devices other than the coil as another (vco_core), and both are simulated from their extracted layouts. A SystemVerilog controller (rtl/) calibrates the band and pump code by counting, detects lock and runs standby. A phase-domain model (fumelo/model/) takes its parameters from block simulations at each corner. The reference manual is [doc/datasheet.md](doc/datasheet.md).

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

Every figure of the table comes from one `.ci/run` in a clean clone of commit 3d73f4c with an empty HOME (run ci14), that is the `signoff run` of signoff/fumelo.toml and, for static_phase_drawn, of signoff/pfdcp.toml and, for range_high_drawn, of signoff/vco.toml. The phase detector and pump (pfdcp) and the oscillator core (vco_core) are simulated from their extracted layouts in every bench that holds them, with pfdcp as a schematic in bench cp. The other blocks are schematics, the coil is a pi model, and model figures come from the phase-domain model with parameters measured at the same corner. A row is met only where every corner shown meets it.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 7.8 GHz | 7.530 | 7.469 | 7.559 | vco | extracted core | met |
| range_high | at least 8.2 GHz | 8.438 | 8.464 | 8.378 | vco | extracted core | met |
| range_high_drawn (vco.toml) | at least 8.2 GHz | 8.438 | 8.464 | 8.378 | vco | extracted core | met |
| band_overlap | at least 10 MHz | 78.1 | 51.8 | 105.5 | vco | extracted core | met |
| tuning_slope | at least 20 MHz/V | 108.8 | 97.5 | 136.4 | vco | extracted core | met |
| oxide_stress | at most 1.65 V | 1.436 | 1.352 | 1.555 | vco | extracted core | met |
| vco_drift (project) | at most 0.5 MHz/K | 0.117 | | | vco | extracted core | met |
| divider_speed | at least 9.0 GHz | 12 | 12 | 12 | div | schematic | met |
| lock_tt | at most 40 ppm | 13.29 | | | loop, settling run | extracted pfdcp, fitted oscillator | met |
| lock_tt_phase | at most 15 ps | 2.97 | | | loop, settling run | extracted pfdcp, fitted oscillator | met |
| lock | at most 40 ppm | 13.29 | 17.99 | 8.39 | loop, settling run | extracted pfdcp, fitted oscillator | met |
| lock_phase | at most 15 ps | 2.97 | 9.76 | 1.81 | loop, settling run | extracted pfdcp, fitted oscillator | met |
| power | at most 36 mW | 17.85 | | | loop, transistor run | extracted pfdcp and core | met |
| loop_count (project) | exactly 320 cycles | 320 | 320 | 320 | loop, transistor run | extracted pfdcp and core | met |
| loop_correction (project) | at least 1 ps | 6.54 | 6.73 | 6.72 | loop, transistor run | extracted pfdcp and core | met |
| agreement | at most 20% | 16.30 | 16.61 | 13.15 | loop, both runs | model against extracted pfdcp and core | met |
| bandwidth_low | at least 3 MHz | 4.33 | 4.89 | 3.73 | model | model | met |
| bandwidth_high | at most 6 MHz | 4.33 | 5.32 | 4.08 | model | model | met |
| phase_margin | at least 55 deg | 61.49 | 58.94 | 60.64 | model | model | met |
| bandwidth, ss, -40 C, 1.14 V (from ss_hot) | 3 to 6 MHz | | 2.77 to 3.08 | | model | model | missed, listed |
| phase_margin, ss, -40 C, 1.14 V (from ss_hot) | at least 55 deg | | 62.47 | | model | model | met |
| bandwidth, ff, 125 C, 1.14 V (from ff_cold) | 3 to 6 MHz | | | 5.40 to 5.86 | model | model | met |
| phase_margin, ff, 125 C, 1.14 V (from ff_cold) | at least 55 deg | | | 59.55 | model | model | met |
| jitter | at most 1.5 ps | 0.42 | | | model | model, estimate | met (stretch 1.2 ps met) |
| relock (at 125 C) | at most 3 us | 0.880 | 1.040 | 0.896 | relock | model on the whole deck's standby figures | met |
| standby_power (project, 125 C) | at most 3000 uW | 1968.6 | 1480.1 | 2643.7 | relock, standby runs | extracted pfdcp and core | met |
| wake_margin (project, 125 C) | at least 2 | 34.52 | 19.06 | 76.06 | relock, standby runs | extracted pfdcp and core | met |
| wake_first_phase (project, 125 C) | -1000 to 1000 ps | +162.4 | +426.1 | +139.4 | relock, standby runs | extracted pfdcp and core | met |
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
| spur (worst of 10 samples, 0.30 / 0.85 V) | at most -45 dBc | -82.72 / -82.44 | -79.76 / -77.16 | -85.75 / -86.75 | pfdcp | extracted | met (stretch -50 dBc met) |
| static_phase (worst of 10 samples, 0.30 / 0.85 V) | at most 15 ps | 10.62 / 8.46 | 14.27 / 11.35 | 9.06 / 7.15 | pfdcp | extracted | met |
| static_phase_drawn (no mismatch, signed, 0.30 / 0.85 V) | at most 15 ps | -1.75 / -0.27 | +1.74 / +0.69 | -2.00 / -2.73 | pfdcp (pfdcp.toml) | extracted | met |
| ripple jitter dj_ps (largest of 10 samples, 0.30 / 0.85 V, no row) | | 0.012 / 0.009 | 0.015 / 0.017 | 0.010 / 0.007 | pfdcp | extracted | printed |
| rows of the 125 MHz reference and the duty-cycle monitor | | | | | loop, model, pfdcp, relock, dcm | | not built, listed in signoff/pending |

In run ci14 signoff ended SIGNOFF OPEN for fumelo.toml and SIGNOFF PASS for pfdcp.toml and vco.toml. The rows that failed are all in signoff/pending: those of the 125 MHz reference mode and the duty-cycle monitor, which are not built, and the locked crossing row bandwidth_ss_cold_low_supply, which reads 2.774 to 3.080 MHz at ss, -40 C, 1.14 V on the extracted oscillator core against its 3 MHz. The pending list also holds the open review cases R1, R2 with R14 and R16, one on single wide fingers in the MOS models, and one tool entry. Every fault was caught: filter_swap took phase_margin to -1.17, -1.14 and -1.29 degrees (tt, ss_hot, ff_cold), pump_mirror took pump_offset to 11.78, 19.64 and 8.79 ps, band_search_inverted failed the logic bench with 12 failures and pump_open failed LVS. The bias block keeps its PTAT-plus-VGS core: a bandgap reference on npn13G2 held Icp R within -1.5% and +1.0% of tt at the corners and crossings, but its operating point failed in bench cp at ff_cold, so it is not in the design (datasheet, [Bias reference](doc/datasheet.md#bias-reference)). The datasheet gives the detail behind the table in these sections:

- [Loop filter and lock point](doc/datasheet.md#loop-filter-and-lock-point) and [Closed-loop runs](doc/datasheet.md#closed-loop-runs)
- [Reference spur, static phase error and deterministic jitter](doc/datasheet.md#reference-spur-static-phase-error-and-deterministic-jitter)
- [Noise](doc/datasheet.md#noise), [Standby](doc/datasheet.md#standby) and [Supply sensitivity](doc/datasheet.md#supply-sensitivity)
- [Phase detector and pump layout](doc/datasheet.md#phase-detector-and-pump-layout), [Oscillator core layout](doc/datasheet.md#oscillator-core-layout) and [Controller implementation](doc/datasheet.md#controller-implementation)

The design notes in [doc/notes/](doc/notes/) record every failure met, and [doc/design_review.rst](doc/design_review.rst) lists the review cases with their status.

### Crossings

The open cases at the crossings, the clamp below the 0.85 V lock point at ff, 125 C, 1.14 V and the bandwidth of 2.775 MHz at ss, -40 C, 1.14 V, are explained in the datasheet's [Crossings](doc/datasheet.md#crossings) section and in [doc/notes/crossings.rst](doc/notes/crossings.rst).

<!-- crossings table: written by make crossings -->

The table was written by `make crossings` from the runs of commit 051170b-dirty. Every figure comes from `signoff sim` on the schematic, except that the phase detector and pump are the drawn and extracted pfdcp in benches cp_offset, model and pfdcp, and the oscillator core is the drawn and extracted vco_core in benches vco and model. The configuration of the crossings puts a 1 TOhm shunt on every node, which the cold crossings need. Bench pfdcp runs without mismatch, so its spur and static phase error are the nominal figures of rows that are otherwise held over ten samples. A run that ended without its figures shows as failed.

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
| cp | cpu_s |  |  | 226.8 | 175.3 | 139.5 | 170.9 |
| cp_offset | offset_max_ps | pump_offset | at most 15 ps | 10.45 met | 439.8 missed | 9.778 met | 5.151 met |
| cp_offset | cpu_s |  |  | 184 | 170 | 186 | 192 |
| vco | fmin_ghz | range_low | at most 7.8 GHz | 7.484 met | 7.589 met | 7.726 met | 7.321 met |
| vco | fmax_ghz | range_high | at least 8.2 GHz | 8.448 met | 8.388 met | 8.576 met | 8.279 met |
| vco | overlap_min_mhz | band_overlap | at least 10 MHz | 36.67 met | 78.46 met | 85.9 met | 73.12 met |
| vco | kvco_min_mhz_v | tuning_slope | at least 20 MHz/V | 54.59 met | 68.34 met | 112 met | 115.3 met |
| vco | vox_max_v | oxide_stress | at most 1.65 V | 1.324 met | 1.436 met | 1.36 met | 1.531 met |
| vco | kvco_max_mhz_v |  |  | 435.7 | 359.3 | 388.2 | 395.8 |
| vco | fold_min_v |  |  | 1.14 | 0.909 | 1 | 1.069 |
| vco | amplitude_min_v |  |  | 0.3507 | 0.5116 | 0.425 | 0.4979 |
| vco | amplitude_max_v |  |  | 0.3648 | 0.5319 | 0.4463 | 0.5077 |
| vco | cpu_s |  |  | 149.2 | 148.9 | 149.4 | 149.2 |
| model | bw_mhz | bandwidth_low | at least 3 MHz | 2.775 / 3.081 missed | 5.402 / 5.864 met | 4.464 / 4.843 met | 3.376 / 3.697 met |
| model | bw_mhz | bandwidth_high | at most 6 MHz | 2.775 / 3.081 met | 5.402 / 5.864 met | 4.464 / 4.843 met | 3.376 / 3.697 met |
| model | pm_deg | phase_margin | at least 55 deg | 62.47 met | 59.55 met | 60.85 met | 62.34 met |
| model | lock_band |  |  | 5 | 5 | 3 | 6 |
| model | lock_code |  |  | 3 | 5 | 5 | 4 |
| model | lock_v |  |  | 0.3332 | 0.3943 | 0.4149 | 0.5288 |
| model | icp_ua |  |  | 114 | 351.1 | 277.1 | 178.4 |
| model | charge_gain |  |  | 2.675 | 2.727 | 2.798 | 2.44 |
| model | cpu_s |  |  | 104 | 96 | 83 | 97 |
| div | fmax_ghz | divider_speed | at least 9 GHz | 10 met | 12 met | 10 met | 12 met |
| div | cpu_s |  |  | 75.8 | 79.3 | 78.7 | 87.1 |
| pfdcp | spur_dbc | spur | at most -45 dBc | -78.82 / -91.75 met | failed | -80.37 / -76.48 met | -86.84 / -91.69 met |
| pfdcp | phase_error_ps | static_phase | at most 15 ps | 3.337 / 2.476 met | failed | 2.609 / 1.276 met | 2.417 / 3.57 met |
| pfdcp | kvco_mhz_v |  |  | 428.5 / 63.1 | failed | 354.5 / 124 | 390 / 143.1 |
| pfdcp | code |  |  | 2 / 15 | failed | 4 / 14 | 3 / 12 |
| pfdcp | cpu_s |  |  | 43 | failed | 31 | 30 |
| outbuf | swing_vppd | clock_swing | at least 0.5 V | 0.8795 met | 0.7779 met | 0.7577 met | 0.9125 met |
| outbuf | cm_min_v | clock_common_mode_low | at least 0.75 V | 0.8368 met | 0.839 met | 0.8438 met | 0.9361 met |
| outbuf | cm_max_v | clock_common_mode_high | at most 1.05 V | 0.8618 met | 0.8468 met | 0.8535 met | 0.9561 met |
| outbuf | cpu_s |  |  | 6.2 | 6 | 5.9 | 6.1 |

<!-- end of crossings table -->

## Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in the interpreter named by `$PYTHON_EXE`, the OpenROAD flow scripts under `$FLOW_HOME` with their ihp-sg13g2 platform (OpenROAD, Yosys and KLayout), Verilator 5.036 or later, Icarus Verilog, a C++ compiler, Python 3.11 with the venv module, GNU make, and `signoff`, the sign-off command installed on the project's machines. `signoff run` judges every row of the specification at every corner and ends with one verdict line. Only SIGNOFF PASS, that last line, is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

On a fresh machine two commands do all the set-up.

| Command | What it does |
|---|---|
| `make lock` | the main job: bench loop at tt (the settling run and the ten transistor cycles started in lock), its lock figures and doc/lock_tt.png |
| `make test` | the layouts of pfdcp and vco_core (build/layout/), the extracted core's netlist with its parallel fingers merged (build/extracted/), pytest, then `signoff run` on every configuration in signoff/ at once, then the pending list; fails on SIGNOFF FAIL or ERROR or on a run with no verdict |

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
| `make area` | device area of every block and the outlines of the drawn pfdcp and vco_core, in build/area.txt |
| `make flow` | the controller through the stock OpenROAD flow into build/flow, checked as bench flow does |
| `make flow-plot` | doc/ctrl_routed.png from the routed controller of `make flow` |
| `make plots` | the tuning curves and the lock transient at tt |
| `make layout-plot` | doc/layout_pfdcp.png and doc/layout_vco_core.png from the two layouts |
| `make clean` | removes the venv and the build folders |

## Run times

The table gives each bench's CPU time in seconds in run ci14, as the bench printed it (cpu_s, all its ngspice runs at one thread each, or every process of the flow), with signoff running up to eight jobs at once on 8 cores and the three configurations at the same time. The Python of the command benches is not counted. The runs of the 125 MHz mode's rows, which stop at once, are left out.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco (extracted core) | 153 | 154 | 156 |
| div | 77 | 76 | 78 |
| cp | 185 | 164 | 142 |
| outbuf | 5 | 5 | 5 |
| cp_offset (nine points) | 163 | 142 | 171 |
| pfdcp (ten samples at two lock points) | 322 | 314 | 388 |
| model | 148 | 96 | 96 |
| relock (125 C, standby runs and model) | 362 | 369 | 347 |
| loop | 591 | 555 | 616 |
| model at ss, -40 C, 1.14 V and at ff, 125 C, 1.14 V (crossing rows) | | 95 | 84 |
| vco in vco.toml (extracted core) | 153 | 150 | 154 |
| logic (no corner) | 41 | | |
| flow (no corner, two threads) | 1427 | | |

The whole `.ci/run` took 27.6 minutes of wall time and 153.8 CPU-minutes in run ci14 (user and system time of every process, from `/usr/bin/time`), against the ceiling of 60 minutes and 300 CPU-minutes and the aim of 240 CPU-minutes. signoff/vco.toml, new in this run, adds its DRC, LVS, extraction and three runs of bench vco. The machine of run ci7 ran the same benches 2.2 times slower than that of run ci9, and scaled by that ratio this run would take about 340 CPU-minutes there (estimate), over the ceiling, so on a machine of that speed the longest benches (the flow, the loop and the pfdcp samples) must shorten first. The datasheet's [Bench run times](doc/datasheet.md#bench-run-times) section gives the faults' CPU.

## Folders

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a block, pfdcp.sp (the drawn phase detector and pump), vco_core.sp (the drawn oscillator core) and coil.sp, vco.sp, which joins those two, and fumelo.sp, which joins every block |
| layout/ | pfdcp.py and vco_core.py, the klayout.db scripts that draw pfdcp and vco_core on the kit's PCells into build/layout/ |
| rtl/ | the controller, one module a file (top ctrl) |
| flow/ | the controller's flow configuration (config.mk), constraints (ctrl.sdc), fill script and hooks |
| benches/ | the block benches' decks, pfdcp.py, cp_offset.py, pll.py (benches model and relock), standby.py (the standby and wake-up runs of bench relock), loop.py with settle.sp, logic.py and flow.py |
| fumelo/ | measurement code, block characterisation (characterise.py), the benches' shared helpers (bench.py) and the phase-domain model (model/) |
| scripts/ | plot, curve-file, drift, crossings-table, area and supply-spur scripts |
| signoff/ | the sign-off configurations (fumelo.toml for the whole PLL, pfdcp.toml and vco.toml for the drawn cells), the locked limits, the pending list and crossings/, the crossings' configuration |
| tests/ | pytest cases, the cocotb bench (logic/), fault patches (faults/) and inputs in cases/ |
| doc/ | the datasheet, the design review, design notes and plots |
