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

Every figure of the table comes from one `.ci/run` in a clean clone of commit 59fbd84 (run ci19; run ci18 of 0fed760, with an empty HOME, gave the same figures), that is the `signoff run` of signoff/fumelo.toml and, for static_phase_drawn, of signoff/pfdcp.toml and, for range_high_drawn, of signoff/vco.toml. The phase detector and pump (pfdcp) and the oscillator core (vco_core) are simulated from their extracted layouts in every bench that holds them, with pfdcp as a schematic in bench cp. The other blocks are schematics, the coil is a pi model, and model figures come from the phase-domain model with parameters measured at the same corner. A row is met only where every corner shown meets it.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 7.8 GHz | 7.530 | 7.469 | 7.561 | vco | extracted core | met |
| range_high | at least 8.2 GHz | 8.438 | 8.465 | 8.381 | vco | extracted core | met |
| range_high_drawn (vco.toml) | at least 8.2 GHz | 8.438 | 8.465 | 8.381 | vco | extracted core | met |
| band_overlap | at least 10 MHz | 78.1 | 52.0 | 105.4 | vco | extracted core | met |
| tuning_slope | at least 20 MHz/V | 107.7 | 98.6 | 137.7 | vco | extracted core | met |
| oxide_stress | at most 1.65 V | 1.436 | 1.360 | 1.557 | vco | extracted core | met |
| vco_drift (project) | at most 0.5 MHz/K | 0.132 | | | vco | extracted core | met |
| divider_speed | at least 9.0 GHz | 12 | 12 | 12 | div | schematic | met |
| lock_tt | at most 40 ppm | 11.52 | | | loop, settling run | extracted pfdcp, fitted oscillator | met |
| lock_tt_phase | at most 15 ps | 2.98 | | | loop, settling run | extracted pfdcp, fitted oscillator | met |
| lock | at most 40 ppm | 11.52 | 14.06 | 9.47 | loop, settling run | extracted pfdcp, fitted oscillator | met |
| lock_phase | at most 15 ps | 2.98 | 8.41 | 2.61 | loop, settling run | extracted pfdcp, fitted oscillator | met |
| power | at most 36 mW | 17.97 | | | loop, transistor run | extracted pfdcp and core | met |
| loop_count (project) | exactly 320 cycles | 320 | 320 | 320 | loop, transistor run | extracted pfdcp and core | met |
| loop_correction (project) | at least 1 ps | 6.55 | 6.40 | 7.52 | loop, transistor run | extracted pfdcp and core | met |
| agreement | at most 20% | 16.40 | 16.93 | 11.67 | loop, both runs | model against extracted pfdcp and core | met |
| bandwidth_low | at least 3 MHz | 4.34 | 4.33 | 4.39 | model | model | met |
| bandwidth_high | at most 6 MHz | 4.34 | 4.72 | 4.81 | model | model | met |
| phase_margin | at least 55 deg | 61.48 | 60.45 | 60.77 | model | model | met |
| bandwidth, ss, -40 C, 1.14 V (from ss_hot) | 3 to 6 MHz | | 4.14 to 4.59 | | model | model | met |
| phase_margin, ss, -40 C, 1.14 V (from ss_hot) | at least 55 deg | | 60.87 | | model | model | met |
| bandwidth, ff, 125 C, 1.14 V (from ff_cold) | 3 to 6 MHz | | | 4.47 to 4.86 | model | model | met |
| phase_margin, ff, 125 C, 1.14 V (from ff_cold) | at least 55 deg | | | 60.76 | model | model | met |
| jitter | at most 1.5 ps | 0.42 | | | model | model, estimate | met (stretch 1.2 ps met) |
| relock (at 125 C) | at most 3 us | 0.956 | 0.968 | 0.952 | relock | model on the whole deck's standby figures | met |
| standby_power (project, 125 C) | at most 3000 uW | 1862.1 | 1496.1 | 2475.5 | relock, standby runs | extracted pfdcp and core | met |
| wake_margin (project, 125 C) | at least 2 | 32.36 | 19.06 | 58.72 | relock, standby runs | extracted pfdcp and core | met |
| wake_first_phase (project, 125 C) | -1000 to 1000 ps | +233.1 | +280.4 | +195.8 | relock, standby runs | extracted pfdcp and core | met |
| logic_bench | 0 failures | 0 | | | logic | model stand-in | met |
| logic_reset | 0 unknown outputs | 0 | | | logic | Icarus | met |
| logic_setup | at least 0 ns | 4.242 | | | flow | extracted (OpenRCX) | met |
| logic_hold | at least 0 ns | 0.068 | | | flow | extracted (OpenRCX) | met |
| logic_route | 0 violations | 0 | | | flow | routed and filled layout | met |
| pump_offset (project) | at most 15 ps | 8.60 | 10.84 | 5.17 | cp_offset | extracted pfdcp | met |
| clamp_up_current (project) | -1000 to 1000 nA | 0.5 | 113.6 | -4.7 | cp | schematic | met |
| pump_up_085 (project) | at least 99.5% | 100 | 100 | 100 | cp | schematic | met |
| clock_swing (project) | at least 0.5 V | 0.870 | 0.751 | 0.951 | outbuf | schematic | met |
| clock common mode (project) | 0.75 to 1.05 V | 0.89 to 0.91 | 0.85 to 0.86 | 0.94 to 0.95 | outbuf | schematic | met |
| spur (worst of 10 samples, 0.30 / 0.85 V) | at most -45 dBc | -81.31 / -84.41 | -78.28 / -80.19 | -84.83 / -87.56 | pfdcp | extracted | met (stretch -50 dBc met) |
| static_phase (worst of 10 samples, 0.30 / 0.85 V) | at most 15 ps | 9.22 / 12.60 | 11.73 / 12.23 | 8.90 / 10.13 | pfdcp | extracted | met |
| static_phase_pins (project, worst of 10 samples, signed, 0.30 / 0.85 V) | -15 to 15 ps | -9.22 / +12.60 | -11.73 / +12.23 | +8.90 / +10.13 | pfdcp | extracted | met |
| static_phase_drawn (no mismatch, signed, 0.30 / 0.85 V) | at most 15 ps | -1.07 / +0.29 | -2.83 / -4.50 | +2.03 / +1.51 | pfdcp (pfdcp.toml) | extracted | met |
| ripple jitter dj_ps (largest of 10 samples, 0.30 / 0.85 V, no row) | | 0.014 / 0.007 | 0.018 / 0.013 | 0.010 / 0.006 | pfdcp | extracted | printed |
| rows of the 125 MHz reference and the duty-cycle monitor | | | | | loop, model, pfdcp, relock, dcm | | not built, listed in signoff/pending |

In run ci19 signoff ended SIGNOFF OPEN for fumelo.toml and SIGNOFF PASS for pfdcp.toml and vco.toml. The only rows that failed are those of the 125 MHz reference mode and the duty-cycle monitor, which are not built and stand in signoff/pending. Every other locked row is met at every corner it names, the four crossing rows included. The pending list also holds the open review cases R1 and R2 with R14, one on single wide fingers in the MOS models, bench cp's two cold crossings with slow passives, and one tool entry. Every fault was caught: filter_swap took phase_margin to -1.17, -1.07 and -1.41 degrees (tt, ss_hot, ff_cold), pump_mirror took pump_offset to 11.76, 19.89 and 9.10 ps, band_search_inverted failed the logic bench and pump_open failed LVS. The bias block's current outputs now come from a bandgap reference on the kit's vertical pnp, which holds the product of pump current and filter resistor within -0.93% and +0.75% of tt at the corners and crossings, so the bandwidth reads 4.33 to 4.81 MHz at the three corners and 4.14 to 4.85 MHz at the crossings (datasheet, [Bias reference](doc/datasheet.md#bias-reference)). The datasheet gives the detail behind the table in these sections:

- [Loop filter and lock point](doc/datasheet.md#loop-filter-and-lock-point) and [Closed-loop runs](doc/datasheet.md#closed-loop-runs)
- [Reference spur, static phase error and deterministic jitter](doc/datasheet.md#reference-spur-static-phase-error-and-deterministic-jitter)
- [Noise](doc/datasheet.md#noise), [Standby](doc/datasheet.md#standby) and [Supply sensitivity](doc/datasheet.md#supply-sensitivity)
- [Phase detector and pump layout](doc/datasheet.md#phase-detector-and-pump-layout), [Oscillator core layout](doc/datasheet.md#oscillator-core-layout) and [Controller implementation](doc/datasheet.md#controller-implementation)

The design notes in [doc/notes/](doc/notes/) record every failure met, and [doc/design_review.rst](doc/design_review.rst) lists the review cases with their status.

### Crossings

The open cases at the crossings, the clamp below the 0.85 V lock point at ff, 125 C, 1.14 V and bench cp's lost operating points at the two cold crossings with slow passives, are explained in the datasheet's [Crossings](doc/datasheet.md#crossings) section and in [doc/notes/crossings.rst](doc/notes/crossings.rst).

In the runs of the table below, bench pfdcp still drove its fb clock buffer from 50 Ohm with 30 ps edges, and the last divider stage still had a single output inverter, so its pfdcp rows are not those of the present bench and divider. `make crossings` has not been run since.

<!-- crossings table: written by make crossings -->

The table was written by `make crossings` from the runs of commit bb232a6, and e6b48a5 for bench cp. Every figure comes from `signoff sim` on the schematic, except that the phase detector and pump are the drawn and extracted pfdcp in benches cp_offset, model and pfdcp, and the oscillator core is the drawn and extracted vco_core in benches vco and model. The configuration of the crossings puts a 1 TOhm shunt on every node, which the cold crossings need. Bench pfdcp runs without mismatch, so its spur and static phase error are the nominal figures of rows that are otherwise held over ten samples. A run that ended without its figures shows as failed.

| Crossing | Corner |
|---|---|
| ss_1v14_m40c | ss, 1.14 V, -40 C, passives wcs, coil Q 12 |
| ff_1v14_125c | ff, 1.14 V, 125 C, passives bcs, coil Q 10 |
| ss_hot_bcs | ss, 1.14 V, 125 C, passives bcs, coil Q 10 |
| ff_cold_wcs | ff, 1.26 V, -40 C, passives wcs, coil Q 12 |

| Bench | Figure | Row | Limit | ss_1v14_m40c | ff_1v14_125c | ss_hot_bcs | ff_cold_wcs |
|---|---|---|---|---|---|---|---|
| cp | clamp_up_na | clamp_up_current | -1000 to 1000 nA | failed | 834.6 met | 121.6 met | failed |
| cp | up_kept_085_pct | pump_up_085 | at least 99.5 % | failed | 0.1006 missed | 100 met | failed |
| cp | ib_cp_ua |  |  | failed | 56.35 | 55.91 | failed |
| cp | ib_vco_ua |  |  | failed | 56.25 | 55.79 | failed |
| cp | ib_div_ua |  |  | failed | 104.6 | 103.7 | failed |
| cp | ib_buf_ua |  |  | failed | 56.25 | 55.79 | failed |
| cp | vclamp_v |  |  | failed | 0.8767 | 0.9332 | failed |
| cp | cpu_s |  |  | failed | 311.9 | 208.4 | failed |
| cp_offset | offset_max_ps | pump_offset | at most 15 ps | 11.11 met | 321.1 missed | 10.02 met | 5.099 met |
| cp_offset | cpu_s |  |  | 252 | 193 | 195 | 222 |
| vco | fmin_ghz | range_low | at most 7.8 GHz | 7.482 met | 7.587 met | 7.726 met | 7.324 met |
| vco | fmax_ghz | range_high | at least 8.2 GHz | 8.445 met | 8.386 met | 8.577 met | 8.282 met |
| vco | overlap_min_mhz | band_overlap | at least 10 MHz | 35.99 met | 78.98 met | 85.85 met | 72.91 met |
| vco | kvco_min_mhz_v | tuning_slope | at least 20 MHz/V | 55.73 met | 69.51 met | 112 met | 115.4 met |
| vco | vox_max_v | oxide_stress | at most 1.65 V | 1.295 met | 1.431 met | 1.36 met | 1.534 met |
| vco | kvco_max_mhz_v |  |  | 430.6 | 360.6 | 388.2 | 394.9 |
| vco | fold_min_v |  |  | 1.14 | 0.9098 | 1 | 1.067 |
| vco | amplitude_min_v |  |  | 0.3529 | 0.5077 | 0.4249 | 0.5001 |
| vco | amplitude_max_v |  |  | 0.37 | 0.526 | 0.4461 | 0.5111 |
| vco | cpu_s |  |  | 183.3 | 187 | 181.1 | 184.4 |
| model | bw_mhz | bandwidth_low | at least 3 MHz | 4.142 / 4.589 met | 4.473 / 4.854 met | 4.349 / 4.719 met | 4.181 / 4.571 met |
| model | bw_mhz | bandwidth_high | at most 6 MHz | 4.142 / 4.589 met | 4.473 / 4.854 met | 4.349 / 4.719 met | 4.181 / 4.571 met |
| model | pm_deg | phase_margin | at least 55 deg | 60.86 met | 60.76 met | 60.93 met | 60.87 met |
| model | lock_band |  |  | 5 | 5 | 3 | 6 |
| model | lock_code |  |  | 3 | 5 | 5 | 4 |
| model | lock_v |  |  | 0.338 | 0.4008 | 0.4144 | 0.5201 |
| model | icp_ua |  |  | 174.2 | 285.2 | 268.8 | 220.5 |
| model | charge_gain |  |  | 2.74 | 2.727 | 2.802 | 2.476 |
| model | cpu_s |  |  | 133 | 131 | 117 | 156 |
| div | fmax_ghz | divider_speed | at least 9 GHz | 12 met | 12 met | 10 met | 12 met |
| div | cpu_s |  |  | 115.7 | 105.3 | 103.2 | 110.5 |
| pfdcp | spur_dbc | spur | at most -45 dBc | -79.15 / -86.37 met | failed | -80.36 / -76.79 met | -87.05 / -90.96 met |
| pfdcp | phase_error_ps | static_phase | at most 15 ps | 0.714 / 4.822 met | failed | 2.322 / 1.2 met | 1.931 / 2.767 met |
| pfdcp | kvco_mhz_v |  |  | 426.3 / 63.2 | failed | 354.4 / 126.3 | 389.4 / 144.8 |
| pfdcp | code |  |  | 2 / 15 | failed | 4 / 14 | 3 / 12 |
| pfdcp | cpu_s |  |  | 61 | failed | 38 | 37 |
| outbuf | swing_vppd | clock_swing | at least 0.5 V | 0.8738 met | 0.7793 met | 0.7572 met | 0.9099 met |
| outbuf | cm_min_v | clock_common_mode_low | at least 0.75 V | 0.8393 met | 0.8377 met | 0.8442 met | 0.9374 met |
| outbuf | cm_max_v | clock_common_mode_high | at most 1.05 V | 0.8645 met | 0.8454 met | 0.854 met | 0.9576 met |
| outbuf | cpu_s |  |  | 9.7 | 8.6 | 8.1 | 8.3 |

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

The table gives each bench's CPU time in seconds in run ci19, as the bench printed it (cpu_s, all its ngspice runs at one thread each, or every process of the flow), with signoff running up to eight jobs at once on 8 cores and the three configurations at the same time. The Python of the command benches is not counted. The rows of the 125 MHz mode, which stop at once, are left out.

| Bench | tt | ss_hot | ff_cold |
|---|---|---|---|
| vco (extracted core) | 228 | 219 | 224 |
| div | 123 | 130 | 124 |
| cp | 208 | 181 | 283 |
| outbuf | 8 | 7 | 7 |
| cp_offset (nine points) | 201 | 173 | 193 |
| pfdcp (ten samples and the no-mismatch run, at two lock points) | 1737 | 1443 | 1636 |
| model | 172 | 108 | 116 |
| relock (125 C, standby runs and model) | 433 | 425 | 418 |
| loop | 657 | 628 | 705 |
| model at ss, -40 C, 1.14 V and at ff, 125 C, 1.14 V (crossing rows) | | 103 | 98 |
| vco in vco.toml (extracted core) | 229 | 223 | 233 |
| pfdcp in pfdcp.toml (no mismatch, two lock points) | 187 | 174 | 195 |
| logic (no corner) | 41 | | |
| flow (no corner, two threads) | 1506 | | |

The whole `.ci/run` took 39.0 minutes of wall time and 248.5 CPU-minutes in run ci19 (user and system time of the run and all its children, as .ci/run prints it), within the ceiling of 60 minutes and 300 CPU-minutes. Bench pfdcp is the largest part. It simulates the last divider stage and both logic dividers at trtol 1, and took about four times its CPU of run ci17, where every other bench took 1.7 to 2.1 times its CPU of run ci19 on a slower machine. Run ci18 of 0fed760 took 43.3 minutes and 275.5 CPU-minutes. Run ci17 took 61.4 minutes and 362.2 CPU-minutes, and run ci16 32.9 minutes and 192.1 CPU-minutes, with the former bench pfdcp. On a machine as slow as that of run ci17 this run would miss both ceilings. The datasheet's [Bench run times](doc/datasheet.md#bench-run-times) section gives the faults' CPU.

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
