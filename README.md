# Fumelo

Fumelo is an 8.0 GHz integer-N charge-pump PLL with an LC oscillator in IHP SG13G2 1.2 V CMOS. It multiplies a 250 MHz reference by a fixed 32 and clocks an 8 GS/s data converter. The loop is type 2 and third order, with a passive R, C1, C2 filter placed for a bandwidth near 4 MHz. The oscillator is an NMOS cross-coupled LC tank tuned by pMOS varactors whose gates sit on the tank and whose source, drain and n-well form the tuning node, with a three-bit cap_cmim bank for eight overlapping bands. The reference and the divided clock reach the phase detector through two equal buffers (clkbuf), so that its static offset does not depend on the edge of either source. Every block is a hand-written SPICE subcircuit on the kit's devices.

```
 ref 250 MHz ──► pfd ──up/dn──► cp (icp[2:0]) ──► lpf ──vctrl──► vco (band[2:0]) ──► outbuf ──► converter clock 8 GHz
   │              ▲                             │ hold, cal        │
   │              │ fb 250 MHz         vtap ◄── bias (tap[1:0])    cml_div2 (4 GHz)
   │              └── tspc_div2 ×4 ◄── cml2cmos ◄──────────────────┘
   │                    │
   └► tspc_div2 ×2 ─► clk_ref4 62.5 MHz          tspc_div2 ×2 ─► clk_fb4 62.5 MHz
```

## Results

Every figure below comes from a `signoff sim` run of the named bench on the schematic (no layout is drawn yet) at the corners given, with the kit's typical, slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C) models. A row is met only where every corner shown meets it. Rows not met stand in signoff/pending with their reason.

| Row | Limit | tt | ss_hot | ff_cold | Bench | Status |
|---|---|---|---|---|---|---|
| range_low | at most 7.8 GHz | 7.639 | 7.311 | 7.874 | vco | open at ff_cold |
| range_high | at least 8.2 GHz | 8.412 | 8.022 | 8.675 | vco | open at ss_hot |
| band_overlap | at least 10 MHz | 110.1 | 74.8 | 156.8 | vco | met |
| tuning_slope | at least 20 MHz/V | 138.5 | 116.8 | 168.2 | vco | met |
| oxide_stress | at most 1.65 V | 1.41 | 1.35 | 1.46 | vco | met |
| divider_speed | at least 9.0 GHz | 12 | 10 | 12 | div | met |
| lock_tt | at most 40 ppm | 0.14 | | | loop | met |
| lock_tt_phase | at most 15 ps | 8.9 | | | loop | met |
| lock | at most 40 ppm | 0.14 | not measured | 3.05 | loop | open at ss_hot |
| lock_phase | at most 15 ps | 8.9 | not measured | 0.95 | loop | open at ss_hot |
| power | at most 36 mW | 15.8 | | | loop | met |
| pump_offset (project) | at most 15 ps | 8.1 | 9.6 | 6.3 | cp_offset | met |
| clock_swing (project) | at least 0.5 V | 0.87 | 0.75 | 0.95 | outbuf | met |
| clock common mode (project) | 0.75 to 1.05 V | 0.89 to 0.91 | 0.85 to 0.86 | 0.94 to 0.95 | outbuf | met |
| spur, static_phase | -45 dBc, 15 ps | | | | pfdcp | bench not written |
| bandwidth, phase_margin, jitter | 3 to 6 MHz, 55 deg, 1.5 ps | | | | model | model not written |
| relock, agreement | 3 us, 20% | | | | relock, loop | model not written |
| logic rows | | | | | logic, flow | logic not written |

The loop bench starts near lock with the band and pump code that its own short open-loop runs find at the corner, vctrl preset, the oscillator started by an initial condition, and the reference 20 ps early at the phase detector. It runs 48 reference cycles with trap integration at 50 steps an oscillator cycle. The frequency error is taken over the last ten reference cycles of the divided clock and the phase error over the last five, between the buffered ref and fb at the phase detector. doc/lock_tt.png shows the tt run. At ss_hot the bench stops in its first short probe, which sees 19 tank crossings where it requires 20, so that corner is not measured. Behind that fault, the oscillator cannot reach 8.0 GHz at ss_hot with the bias block's current (doc/notes/vco-bench-bias.rst).

The behavioural loop (`make behav`, ideal stand-ins for every block, no corner) settles to 3.1 ps and 7.9 ppm from the same start, and is kept as the fallback settling run.

Design notes for every failure met are in doc/notes/, and the plan's review cases with their status are in doc/design_review.rst.

## Use

The project needs ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the venv module, GNU make, and `signoff`, the sign-off command installed on the project's machines. `signoff run` judges every row of the specification at every corner and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (signoff/pending), which CI prints.

On a fresh machine two commands do all the set-up:

| Command | What it does |
|---|---|
| `make lock` | the main job: the typical closed-loop transient on transistors, its lock figures and doc/lock_tt.png |
| `make test` | pytest, then `signoff run` on every configuration in signoff/, then the pending list; fails on SIGNOFF FAIL or ERROR |

Both create a project-local virtual environment (.venv) with NumPy, SciPy, Matplotlib and pytest on first use. CI runs `.ci/run`, which installs what it needs and calls `make test`. Other targets are `make behav` (the behavioural loop), `make plots` (tuning curves and lock transient) and `make clean`.

## Run times

The loop bench's CPU time at tt was 1920 s in the CI run below and 1834 s in a run on its own (all its ngspice runs, from `cpu_s` in its output), just over the 30 minutes a corner that the transistor loop may take. The vco bench takes about 20 minutes of CPU a corner and the pump offset bench about 7. A whole `.ci/run` on 8 cores took 2381 s (40 minutes) of wall time in a clean clone with an empty HOME, over the 30-minute aim, because the three loop corners and the three vco corners each take 20 to 37 minutes of CPU. It ended SIGNOFF OPEN with 33 pytest cases passed.

## Layout

| Folder | Contents |
|---|---|
| analog/ | one subcircuit a block, and fumelo.sp, which joins them |
| benches/ | ngspice decks for the block benches, the loop bench script and the behavioural loop |
| fumelo/ | the project's measurement code |
| scripts/ | plot and behavioural-loop scripts |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest cases, with their inputs in tests/cases/ |
| doc/ | design review, design notes and plots |
