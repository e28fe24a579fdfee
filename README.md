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

Every figure below comes from the `signoff run` inside one `.ci/run` in a clean clone of commit 7def270 (run ci4), except static_phase_drawn, which comes from `signoff run signoff/pfdcp.toml` on the same circuits and layout (run v3.pfdcp). The phase detector and pump are the drawn and extracted pfdcp in every bench that holds them (benches pfdcp, cp_offset, model, relock and loop), and the other blocks are schematics. Bench cp holds the schematics of the detector and pump. Figures marked model come from the phase-domain model with parameters measured at the same corner, and relock is judged at 125 C at every corner. A row is met only where every corner shown meets it. Rows not met stand in signoff/pending with their best figure and each attempt.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Source | Status |
|---|---|---|---|---|---|---|---|
| range_low | at most 7.8 GHz | 7.526 | 7.531 | 7.485 | vco | schematic | met |
| range_high | at least 8.2 GHz | 8.445 | 8.558 | 8.295 | vco | schematic | met |
| band_overlap | at least 10 MHz | 84.2 | 60.2 | 108.7 | vco | schematic | met |
| tuning_slope | at least 20 MHz/V | 114.7 | 108.6 | 138.0 | vco | schematic | met |
| oxide_stress | at most 1.65 V | 1.463 | 1.382 | 1.558 | vco | schematic | met |
| vco_drift (project) | at most 0.5 MHz/K | 0.003 | | | vco | schematic | met |
| divider_speed | at least 9.0 GHz | 12 | 10 | 12 | div | schematic | met |
| lock_tt | at most 40 ppm | 10.72 | | | loop | extracted pfdcp | met |
| lock_tt_phase | at most 15 ps | 8.84 | | | loop | extracted pfdcp | met |
| lock | at most 40 ppm | 10.72 | 25.24 | 12.56 | loop | extracted pfdcp | met |
| lock_phase | at most 15 ps | 8.84 | 16.05 | 5.10 | loop | extracted pfdcp | missed at ss_hot in run ci4 |
| power | at most 36 mW | 16.66 | | | loop | extracted pfdcp | met |
| agreement | at most 20% | 8.79 | 18.49 | 6.09 | loop | model against extracted pfdcp | met |
| bandwidth_low | at least 3 MHz | 7.84 | 8.96 | 7.80 | model | model | met |
| bandwidth_high | at most 6 MHz | 8.49 | 9.61 | 8.44 | model | model | open |
| phase_margin | at least 55 deg | 47.64 | 42.19 | 49.96 | model | model | open |
| jitter | at most 1.5 ps | 0.38 | | | model | model, estimate | met (stretch 1.2 ps met) |
| relock (at 125 C) | at most 3 us | 0.764 | 0.728 | 0.800 | relock | model | met |
| logic_bench | 0 failures | 0 | | | logic | model stand-in | met |
| logic_reset | 0 unknown outputs | 0 | | | logic | Icarus | met |
| pump_offset (project) | at most 15 ps | 11.34 | 13.44 | 5.70 | cp_offset | extracted pfdcp | met |
| clamp_up_current (project) | -1000 to 1000 nA | 2.1 | 120.6 | -1.0 | cp | schematic | met |
| pump_up_085 (project) | at least 99.5% | 99.9999 | 99.9998 | 99.9998 | cp | schematic | met |
| clock_swing (project) | at least 0.5 V | 0.870 | 0.750 | 0.952 | outbuf | schematic | met |
| clock common mode (project) | 0.75 to 1.05 V | 0.89 to 0.91 | 0.85 to 0.86 | 0.93 to 0.95 | outbuf | schematic | met |
| spur (worst of 10 samples, 0.30 / 0.85 V) | at most -45 dBc | -74.76 / -85.93 | -71.57 / -75.65 | -77.56 / -89.83 | pfdcp | extracted | met (stretch -50 dBc met) |
| static_phase (worst of 10 samples, 0.30 / 0.85 V) | at most 15 ps | 9.07 / 8.17 | 10.49 / 12.53 | 9.07 / 9.09 | pfdcp | extracted | met |
| static_phase_drawn (no mismatch, 0.30 / 0.85 V) | at most 15 ps | -0.17 / +3.58 | +5.27 / +6.45 | -0.85 / -0.41 | pfdcp (pfdcp.toml) | extracted | met |
| ripple jitter dj_ps (largest of 10 samples, 0.30 / 0.85 V, no row) | | 0.027 / 0.013 | 0.034 / 0.028 | 0.021 / 0.007 | pfdcp | extracted | printed |
| logic_setup, logic_hold, logic_route | 0 ns, 0 ns, 0 | | | | flow | | flow not written |

Run ci4 held the stage that drives qdb at 1.25 times its up twin. Because the loop at ss_hot missed lock_phase there, that stage is now 1.1 times its twin, and the following were rerun on the final circuits (extracted pfdcp, runs q.*): DRC and LVS pass, pump_offset is 8.32, 10.02 and 5.40 ps (tt, ss_hot, ff_cold), static_phase is at most 8.72 ps at tt and 0.30 V, 8.38 and 6.80 ps at ff_cold and 0.30 and 0.85 V, and 8.32 ps at ss_hot and 0.85 V, and the loop bench's own estimate of the offset at ss_hot fell from 12.9 to 6.74 ps. The pump_mirror fault takes static_phase to 16.89 ps at ss_hot and 0.85 V (run qm.sss, in a patched copy). The loop, model and relock benches, static_phase at tt and 0.85 V and at ss_hot and 0.30 V, and signoff/pfdcp.toml's bench have not been rerun on it.

Over the ten samples the static phase error has a mean of -2.30 / +2.39 ps at tt, +3.08 / +5.33 ps at ss_hot and -2.94 / -1.64 ps at ff_cold (0.30 / 0.85 V) and a standard deviation of 3.4 to 4.7 ps. Each lock point of bench pfdcp took 50 to 93 s of CPU in run ci4. The calibrated lock point is band 5 at 0.347 V (tt), band 4 at 0.485 V (ss_hot) and band 6 at 0.424 V (ff_cold), with codes 3 to 5, and the measured filter is 11.10 kOhm, 15.03 pF and 1.035 pF at tt. The reset overlap of the drawn detector is 125.5, 177.5 and 90.9 ps (model bench), so ss_hot lies above the 150 ps that the plan allows. The charge of the phase detector and pump rises 2.24, 2.23 and 2.46 times faster with skew than their DC current (model bench, tt, ss_hot, ff_cold). The jitter estimate at tt is 0.36 ps from the oscillator, 0.13 ps from the pump and 0.05 ps from the filter resistor, with the dividers and phase detector left out, and the phase noise is -119.1 dBc/Hz at 10 kHz, -112.9 at 1 MHz and -109.3 at 10 MHz offset. In standby at 125 C the oscillator restarts in 24 to 31 ns (relock bench). The transistor loop settled at fitted offsets of 8.48, 15.02 and 4.44 ps after steps of -28.8, -29.3 and -28.0 ps (tt, ss_hot, ff_cold), and each corner's loop bench took 1929 to 2150 s of CPU.

The loop bench presets band, pump code and vctrl from one open-loop characterisation at the corner and places the reference so that the first comparison sees a phase step of about 27 ps against settled feedback edges and the static offset (doc/notes/loop-start-step.rst). It compares 45 reference cycles with trap integration at 50 steps an oscillator cycle. The frequency error is taken over the last ten reference cycles of the divided clock and the phase error over the last five, between the buffered ref and fb at the phase detector. The model is run on the same step with the measured charge of the phase detector and pump against skew, and model_error_pct is the largest difference of the two phase responses in percent of the step, with the static offset fitted. doc/lock_tt.png shows the tt run.

The loop is faster than it was placed. Near lock the phase detector and pump deliver 2.2 to 2.5 times more charge per picosecond of skew than their DC current, so the worst lock point gives 7.8 to 9.6 MHz and 42 to 50 degrees, where the DC current gives 3.5 to 5.0 MHz and at least 56.5 degrees (doc/notes/model-detector-gain.rst). About half of the excess comes from the detector, whose later pulse still shortens by about 1 ps for every picosecond of skew near zero, and the rest from the pump's switching. The detector whose reset follows the later edge brought the ratio down from 3.2 to 3.9 (and 7.4 with the wide NOR pull-ups of the first drawn cell), but it also exposes the pump's own charge at zero skew: bench cp_offset spreads over 18 ps across its nine points at ss_hot, with 13.44 ps at code 8 and 0.30 V against the 15 ps of pump_offset. Earlier attempts at the loop gain are described in the same note and in doc/notes/pfd-reset-skew.rst. bandwidth_high and phase_margin stay open.

The phase detector and pump are drawn as one cell, pfdcp, by layout/pfdcp.py on the kit's PCells (doc/layout_pfdcp.png). The up sources with the replica's, and the down sinks with the replica's, the reference mirror and the tails, sit in interdigitated unit arrays closed by dummies, and the four switch controls carry 5.3 to 5.7 fF of wiring each. The cell passes the kit's DRC and LVS (217 devices, 12 ports) and extracts with 4.0 pF of wiring in all. The detector ends its pulses through a sense inverter on each flip-flop node and a NAND, so that the reset follows the later edge by the same delay at any skew and the later pulse stays at least 65 ps wide at ff_cold (doc/notes/pfdcp-late-pulse.rst). The stage that drives dn is a quarter wider than its up twin, because its wire in the drawn cell is longer.

Bench pfdcp locks the cell, behind the two clock buffers and with the bias block and filter, at vctrl 0.30 and 0.85 V under a phase integrator that stands for the oscillator and dividers, with the oscillator gain of the band that holds 8 GHz there (the corner's curve file) and the controller's pump code for it. It presets the charge balance in two open-loop passes, settles in six cycles with C1 held and vctrl damped between the pump pulses, releases C1 and runs eight free cycles, and accepts the run only once the phase error and C1 move by less than 0.05 ps and 50 uV a cycle (doc/notes/pfdcp-bench-cpu.rst). The spur comes from the 250 MHz tone of vctrl and the oscillator gain, and dj_ps from the running integral of the ripple. The clock buffers and the detector's own flip-flops set most of the spread of the static phase error (doc/notes/pfdcp-mismatch-contributors.rst).

The oscillator drifts 0.003 MHz/K at typical process (vco_drift), and its supply pushing is -620 to -700 MHz/V. `make drift` calibrates the model at each end of 1.14 to 1.26 V and -40 to 125 C (bench vco curves at typical process, nominal pump and filter) and moves it to each other end. Lock was kept in all 12 moves, with at least 60 MHz left to the window ends and 3.5 to 5.0 MHz and at least 60.8 degrees after the move with the DC pump current (one `make drift` run on the oscillator of this table). The crossings were run for the oscillator (range met at ss, 1.14 V, -40 C and at ff, 1.14 V, 125 C, bench vco) and the pump clamp (bench cp). The divider missed at ss, 1.14 V, -40 C (7.5 GHz against 9.0, bench div before it was fed by the bias block) and was not run there again, and the other blocks have not been run at the crossings.

Design notes for every failure met are in doc/notes/, and the plan's review cases with their status are in doc/design_review.rst.

## Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout's Python module in the interpreter named by `$PYTHON_EXE` (for the layout script and its plot), Verilator 5.036 or later, Icarus Verilog, a C++ compiler, Python 3.11 with the venv module, GNU make, and `signoff`, the sign-off command installed on the project's machines. `signoff run` judges every row of the specification at every corner and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | the main job: bench loop at tt (the settling run and the ten transistor cycles started in lock), its lock figures and doc/lock_tt.png |
| `make test` | the layout of pfdcp (build/layout/pfdcp.gds), pytest, then `signoff run` on every configuration in signoff/ at once, then the pending list; fails on SIGNOFF FAIL or ERROR or on a run with no verdict |

Both create a project-local virtual environment (.venv) with NumPy, SciPy, Matplotlib, pytest and cocotb on first use. CI runs `.ci/run`, which installs what it needs and calls `make test`.

| Other target | What it does |
|---|---|
| `make curves` | bench vco at the three corners and at ff, 1.14 V, 125 C, then the curve files in tests/cases/ and the tuning plots |
| `make logic` | the controller's cocotb bench on Verilator and its Icarus reset test, in build/logic |
| `make drift` | the model calibrated at each supply and temperature end and moved to the others, in build/drift |
| `make loop-long` | the whole transistor loop at tt from the calibrated preset for as many cycles as the model needs to settle (about 40 CPU-minutes), in build/signoff/fumelo.sim.loop_long |
| `make crossings-model` | bench model at ff, 125 C, 1.14 V and at ss, -40 C, 1.14 V |
| `make plots` | the tuning curves and the lock transient at tt |
| `make layout-plot` | doc/layout_pfdcp.png from the layout of pfdcp |
| `make clean` | removes the venv and the build folders |


## Run times

The table gives each bench's time in run ci4, one thread an ngspice run, with signoff running up to eight jobs at once on the machine's 8 cores. The command benches print their own CPU time (cpu_s, all their ngspice runs). The deck benches print none, so their figure is the wall time from the deck's start to its log, which overstates the CPU time on the loaded machine.

| Bench | tt | ss_hot | ff_cold | Measure |
|---|---|---|---|---|
| vco | 1026 | 1056 | 1115 | wall s |
| div | 259 | 269 | 271 | wall s |
| cp | 778 | 661 | 429 | wall s |
| cp_offset (nine decks) | 981 | 929 | 1000 | CPU s |
| outbuf | 17 | 45 | 31 | wall s |
| model | 1007 | 965 | 984 | CPU s |
| relock (125 C) | 400 | 391 | 457 | CPU s |
| loop | 2006 | 1929 | 2150 | CPU s |
| logic (no corner) | 86.7 | | | CPU s |
| pfdcp (one lock point and sample) | 52 to 89 | 50 to 78 | 54 to 93 | CPU s |

The benches of fumelo.toml ran from 16:35 to 17:46 of wall time, about 71 minutes against the 30-minute aim, most of it in the loop bench, which the queue reached only after bench pfdcp. Run ci4 was stopped before its faults and before signoff/pfdcp.toml, once its lock_phase miss at ss_hot was known, so it gave no verdict and no total time. The CPU time of the drawn cell before its netlists were merged, and the cause of the earlier time-out, are in doc/notes/ci-extracted-cpu.rst.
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
