# Fumelo

Fumelo is an 8.0 GHz integer-N charge-pump PLL with an LC oscillator in IHP SG13G2 1.2 V CMOS. It multiplies a 250 MHz reference by a fixed 32 and clocks an 8 GS/s data converter. The loop is type 2 and third order, with a passive R, C1, C2 filter placed for a bandwidth near 4 MHz. The oscillator is an NMOS cross-coupled LC tank tuned by pMOS varactors whose gates sit on the tank and whose source, drain and n-well form the tuning node. A three-bit cap_cmim bank sets eight overlapping bands, and nMOS padding held in strong inversion keeps the tank stable with temperature. The pump has a four-bit code from 150 to 751 uA in steps of about 11%, and an active clamp whose reference follows the tuning fold. The reference and the divided clock reach the phase detector through two equal buffers (clkbuf). Every block is a hand-written SPICE subcircuit on the kit's devices.

A controller in SystemVerilog (rtl/) starts the loop, counts clk_fb4 against clk_ref4 at four forced control voltages to pick the band and the pump code, detects lock and loss of lock, and runs standby and wake-up. A phase-domain model in Python (fumelo/model/) takes its parameters from block simulations at each corner and gives the bandwidth, phase margin, jitter and relock time.

```
 ref 250 MHz ► clkbuf ► pfd ─up/dn─► cp (icp[3:0]) ─► lpf ─vctrl─► vco (band[2:0]) ──► outbuf ──► converter clock 8 GHz
   │                      ▲              ▲ vclamp    │ hold, cal     │
   │      fb 250 MHz ► clkbuf            └─ bias (tap[1:0]) ► vtap    cml_div2 (4 GHz)
   │              └── tspc_div2 ×4 ◄── cml2cmos ◄─────────────────┘
   │                    │
   └► tspc_div2 ×2 ─► clk_ref4 62.5 MHz          tspc_div2 ×2 ─► clk_fb4 62.5 MHz
                          │                                         │
                          └──────► ctrl (rtl/) ◄────────────────────┘
```

## Results

The rows of the locked phase detector and pump (bench pfdcp) come from runs on the drawn and extracted pfdcp of this commit's circuits: coord.samples (`signoff sim signoff/fumelo.toml pfdcp --samples 10` at the three corners) and coord.pfdcp2 (`signoff run signoff/pfdcp.toml`, no mismatch). Every other figure comes from the `signoff run` inside one `.ci/run` in a clean clone of commit 4beaa56, on the schematic, before the pump's dummy follower, the resized clock buffers and the drawn cell. Since then the model, relock and loop benches simulate the extracted pfdcp, and their rows are judged on it by every `.ci/run`, but no figure of theirs from the drawn cell is in this table yet. Figures marked model come from the phase-domain model with parameters measured at the same corner; relock is judged at 125 C at every corner. A row is met only where every corner shown meets it. Rows not met stand in signoff/pending with their best figure and each attempt.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 7.8 GHz | 7.526 | 7.531 | 7.485 | vco | schematic | met |
| range_high | at least 8.2 GHz | 8.445 | 8.558 | 8.295 | vco | schematic | met |
| band_overlap | at least 10 MHz | 84.2 | 60.2 | 108.7 | vco | schematic | met |
| tuning_slope | at least 20 MHz/V | 114.7 | 108.6 | 138.0 | vco | schematic | met |
| oxide_stress | at most 1.65 V | 1.463 | 1.382 | 1.558 | vco | schematic | met |
| vco_drift (project) | at most 0.5 MHz/K | 0.003 | | | vco | schematic | met |
| divider_speed | at least 9.0 GHz | 12 | 10 | 12 | div | schematic | met |
| lock_tt | at most 40 ppm | 4.22 | | | loop | schematic | met |
| lock_tt_phase | at most 15 ps | 8.67 | | | loop | schematic | met |
| lock | at most 40 ppm | 4.22 | 20.39 | 7.78 | loop | schematic | met |
| lock_phase | at most 15 ps | 8.67 | 13.04 | 5.27 | loop | schematic | met |
| power | at most 36 mW | 16.36 | | | loop | schematic | met |
| agreement | at most 20% | 8.73 | 13.48 | 6.36 | loop | model against schematic | met |
| bandwidth_low | at least 3 MHz | 11.08 | 13.96 | 11.88 | model | model | met |
| bandwidth_high | at most 6 MHz | 12.11 | 14.99 | 12.91 | model | model | open |
| phase_margin | at least 55 deg | 45.67 | 35.17 | 47.52 | model | model | open |
| jitter | at most 1.5 ps | 0.32 | | | model | model, estimate | met (stretch 1.2 ps met) |
| relock (at 125 C) | at most 3 us | 0.708 | 0.668 | 0.764 | relock | model | met |
| logic_bench | 0 failures | 0 | | | logic | model stand-in | met |
| logic_reset | 0 unknown outputs | 0 | | | logic | Icarus | met |
| pump_offset (project) | at most 15 ps | 8.74 | 8.88 | 9.66 | cp_offset | schematic | met |
| clamp_up_current (project) | -1000 to 1000 nA | 1.7 | 120.4 | -1.4 | cp | schematic | met |
| pump_up_085 (project) | at least 99.5% | 100 | 100 | 99.9999 | cp | schematic | met |
| clock_swing (project) | at least 0.5 V | 0.870 | 0.750 | 0.952 | outbuf | schematic | met |
| clock common mode (project) | 0.75 to 1.05 V | 0.89 to 0.91 | 0.85 to 0.86 | 0.93 to 0.95 | outbuf | schematic | met |
| spur (worst of 10 samples, 0.30 / 0.85 V) | at most -45 dBc | -76.95 / -86.40 | -73.34 / -77.04 | -79.40 / -88.78 | pfdcp | extracted | met (stretch -50 dBc met) |
| static_phase (worst of 10 samples, 0.30 / 0.85 V) | at most 15 ps | 9.87 / 10.93 | 13.53 / 16.34 | 6.31 / 8.18 | pfdcp | extracted | open |
| static_phase_drawn (no mismatch, 0.30 / 0.85 V) | at most 15 ps | 4.38 / 3.91 | 4.62 / 5.46 | 3.24 / 4.00 | pfdcp (pfdcp.toml) | extracted | met |
| ripple jitter dj_ps (largest of 10 samples, 0.30 / 0.85 V, no row) | | 0.020 / 0.011 | 0.026 / 0.022 | 0.016 / 0.008 | pfdcp | extracted | printed |
| logic_setup, logic_hold, logic_route | 0 ns, 0 ns, 0 | | | | flow | | flow not written |

Other figures of the same run: the worst lock point is band 5 at 0.347 V (tt), band 4 at 0.484 V (ss_hot) and band 6 at 0.424 V (ff_cold) with codes 3 to 6. The measured filter is 10.79 kOhm, 15.13 pF and 0.769 pF at tt. The charge of the phase detector and pump rises 3.24, 3.71 and 3.88 times faster with skew than their DC current (model bench, tt, ss_hot, ff_cold). The loop saw steps of -28.8, -29.1 and -27.5 ps and settled at fitted offsets of 8.47, 12.91 and 4.15 ps. The jitter estimate at tt is 0.30 ps from the oscillator, 0.10 ps from the pump and 0.04 ps from the filter resistor, with the dividers and phase detector left out, and the phase noise is -123.1 dBc/Hz at 10 kHz, -116.5 at 1 MHz and -111.9 at 10 MHz offset. In standby at 125 C, 2.1 to 3.8 nA leave C1 and 3.4 to 6.3 nA leave vctrl, and the oscillator restarts in 24 to 31 ns. The oscillator's amplitude is 0.47 to 0.48, 0.42 to 0.44 and 0.53 to 0.54 V single-ended and its pushing -654, -623 and -693 MHz/V. The pump mismatch is at most 1.15% over 0.25 to 0.85 V (ss_hot, code 15), the clamp reference sits at 1.001, 0.944 and 1.011 V and the top tap at 0.902, 0.855 and 0.945 V.

The loop bench presets band, pump code and vctrl from one open-loop characterisation at the corner and places the reference so that the first comparison sees a phase step of about 27 ps against settled feedback edges and the static offset (doc/notes/loop-start-step.rst). It compares 45 reference cycles with trap integration at 50 steps an oscillator cycle. The frequency error is taken over the last ten reference cycles of the divided clock and the phase error over the last five, between the buffered ref and fb at the phase detector. The model is run on the same step with the measured charge of the phase detector and pump against skew, and model_error_pct is the largest difference of the two phase responses in percent of the step, with the static offset fitted. doc/lock_tt.png shows the tt run.

The loop is faster than it was placed. Near lock the phase detector and pump deliver 3.2 to 3.9 times more charge per picosecond of skew than their DC current, so the worst lock point gives 11 to 15 MHz and 35 to 48 degrees, where the DC current gives 3.5 to 5.2 MHz and at least 60 degrees (doc/notes/model-detector-gain.rst). The transistor loop shows the same gain: its error peaks about 9 reference cycles after the step, and the model with the measured charge follows it. A reworked phase detector brings the ratio to 1.19 to 1.39, but it exposes about 4 fC of the pump's own charge at code 0 and 0.30 V, which breaks pump_offset, so it is not yet in the loop (doc/notes/pfd-reset-skew.rst). A third attempt added a two-stage follower on the pump's dummy node and placed the code by the charge gain. The model then met bandwidth and phase margin at every corner, but the transistor loop missed lock and lock_phase, so that design was not kept either (doc/notes/model-detector-gain.rst). bandwidth_high and phase_margin stay open after these three attempts.

The phase detector and pump are drawn as one cell, pfdcp, by layout/pfdcp.py on the kit's PCells (doc/layout_pfdcp.png). The up sources with the replica's, and the down sinks with the replica's, the reference mirror and the tails, sit in interdigitated unit arrays closed by dummies, and the four switch controls carry 5.3 to 5.7 fF of wiring each. The cell passes the kit's DRC and LVS (209 devices, 12 ports) and extracts with 4.1 pF of wiring in all. Bench pfdcp locks the cell, behind the two clock buffers and with the bias block and filter, at vctrl 0.30 and 0.85 V under a phase integrator that stands for the oscillator and dividers, with the oscillator gain of the band that holds 8 GHz there (the corner's curve file) and the controller's pump code for it. It presets the charge balance, settles with C1 held, releases C1 and accepts the run only once the phase error and C1 move by less than 0.05 ps and 50 uV a cycle. The spur comes from the 250 MHz tone of vctrl and the oscillator gain, and dj_ps from the running integral of the ripple. On the drawn cell the static phase error spreads by 2.8 to 5.7 ps (one sigma over ten samples) about a systematic -2.6 to -5.5 ps, and its worst sample misses the row at ss_hot and 0.85 V (16.34 ps). The timing mismatch of the clock buffers and the detector's own flip-flops is the largest part (doc/notes/pfdcp-mismatch-contributors.rst). One of the sixty runs of coord.samples (ss_hot, 0.30 V, sample 2) failed the bench's periodicity check, and the bench now runs ten free cycles instead of six, so the ss_hot 0.30 V figures above cover nine samples. A rerun of samples 1 and 2 there with ten free cycles gave -8.35 and -3.43 ps and -77.1 and -75.2 dBc (run coord.s2), at 106 to 109 s of CPU a run.

The oscillator drifts 0.003 MHz/K at typical process (vco_drift), and its supply pushing is -620 to -700 MHz/V. `make drift` calibrates the model at each end of 1.14 to 1.26 V and -40 to 125 C (bench vco curves at typical process, nominal pump and filter) and moves it to each other end. Lock was kept in all 12 moves, with at least 60 MHz left to the window ends and 3.5 to 5.0 MHz and at least 60.8 degrees after the move with the DC pump current (one `make drift` run on the oscillator of this table). The crossings were run for the oscillator (range met at ss, 1.14 V, -40 C and at ff, 1.14 V, 125 C, bench vco) and the pump clamp (bench cp). The divider missed at ss, 1.14 V, -40 C (7.5 GHz against 9.0, bench div before it was fed by the bias block) and was not run there again, and the other blocks have not been run at the crossings.

Design notes for every failure met are in doc/notes/, and the plan's review cases with their status are in doc/design_review.rst.

## Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in the interpreter named by `$PYTHON_EXE` (for the layout script and its plot), Verilator 5.036 or later, Icarus Verilog, a C++ compiler, Python 3.11 with the venv module, GNU make, and `signoff`, the sign-off command installed on the project's machines. `signoff run` judges every row of the specification at every corner and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | the main job: the typical closed-loop transient on transistors, its lock figures and doc/lock_tt.png |
| `make test` | the layout of pfdcp (build/layout/pfdcp.gds), pytest, then `signoff run` on every configuration in signoff/, then the pending list; fails on SIGNOFF FAIL or ERROR |

Both create a project-local virtual environment (.venv) with NumPy, SciPy, Matplotlib, pytest and cocotb on first use. CI runs `.ci/run`, which installs what it needs and calls `make test`.

| Other target | What it does |
|---|---|
| `make curves` | bench vco at the three corners and at ff, 1.14 V, 125 C, then the curve files in tests/cases/ and the tuning plots |
| `make logic` | the controller's cocotb bench on Verilator and its Icarus reset test, in build/logic |
| `make drift` | the model calibrated at each supply and temperature end and moved to the others, in build/drift |
| `make plots` | the tuning curves and the lock transient at tt |
| `make layout-plot` | doc/layout_pfdcp.png from the layout of pfdcp |
| `make clean` | removes the venv and the build folders |


## Run times

The table gives each bench's time in the same `.ci/run`, one thread an ngspice run. The command benches print their own CPU time (cpu_s, all their ngspice runs). The deck benches print none, so their figure is the wall time of the run from the deck's start to its log, on a machine loaded above its 8 cores for most of the run, which overstates the CPU time (bench vco took 640 to 654 s of CPU a corner in earlier runs on a quieter machine).

| Bench | tt | ss_hot | ff_cold | Measure |
|---|---|---|---|---|
| vco | 1035 | 1047 | 1060 | wall s |
| div | 294 | 294 | 307 | wall s |
| cp | 199 | 204 | 235 | wall s |
| cp_offset | 718 | 698 | 664 | wall s |
| outbuf | 20 | 27 | 30 | wall s |
| model | 647 | 660 | 676 | CPU s |
| relock (125 C) | 209 | 205 | 282 | CPU s |
| loop | 1488 | 1486 | 1543 | CPU s |
| logic (no corner) | 58.1 | | | CPU s |
| pfdcp (one lock point and sample, run coord.samples) | 70 to 122 | 61 to 107 | 67 to 118 | CPU s |

The two faults took 342 s of wall time (the model bench at three corners for filter_swap, the logic bench for band_search_inverted). The whole `.ci/run` took 2396 s (39.9 minutes) of wall time on 8 cores with an empty HOME, against the 30-minute aim, and ended SIGNOFF OPEN with 238 pytest cases passed. Its total CPU time was not measured. On the loaded machine the loop bench passed the 25 minutes a corner of its aim by 43 s at ff_cold, where the run of 108b5c8 on a quieter machine took 1203 to 1268 s of CPU a corner for the same decks, and about 229 CPU-minutes for the whole run. The clean-clone run of 9ce81a7, which changes no circuit, bench or figure, took 2218 s of wall time, and its loop bench took 1333, 1291 and 1380 s of CPU (tt, ss_hot, ff_cold).

## Layout

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a block, pfdcp.sp (the drawn phase detector and pump), and fumelo.sp, which joins them |
| layout/ | pfdcp.py, the klayout.db script that draws pfdcp on the kit's PCells into build/layout/ |
| rtl/ | the controller, one module a file (top ctrl) |
| benches/ | ngspice decks for the block benches, benches/pfdcp.py with its deck for the locked phase detector and pump, benches/pll.py for the model, relock and loop benches, and benches/logic.py |
| fumelo/ | measurement code, block characterisation (characterise.py) and the phase-domain model (model/) |
| scripts/ | plot, curve-file and drift scripts |
| signoff/ | the sign-off configurations (fumelo.toml for the whole PLL, pfdcp.toml for the drawn cell alone), the locked limits and the pending list |
| tests/ | pytest cases, the cocotb bench (logic/), fault patches (faults/) and inputs in cases/ |
| doc/ | design review, design notes and plots |
