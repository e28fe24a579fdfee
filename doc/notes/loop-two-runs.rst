loop: settling longer than the whole deck can run
=================================================

Once the filter was placed for the measured charge slope of pfdcp, a step's tail decays with R C1, near 170 ns. The whole transistor loop costs about 6 s of CPU for every nanosecond. Run to settling after a 29 ps step (make loop-long, tt, run fumelo.sim.loop_long), its frequency error over ten cycles still read 34 ppm after 44 cycles and 36 ppm after 50, close to the specification's 40 ppm, and fell to 13.8 ppm only after 80 cycles. That run took 2439 s of CPU, well over the 30 minutes a corner after which the specification allows two shorter runs in its place. Bench loop is now those two runs.

Settling run
------------

The deck benches/settle.sp holds the two clock buffers, the drawn and extracted pfdcp, lpf and bias as transistors, with the varactors of the oscillator as the load on vctrl. The oscillator and dividers are a phase integrator. Its rate is the preset band's f(vctrl), the cubic fitted to the window ramp of the oscillator at the corner, so the fit carries the curvature of the tuning law. The fb edges come from a tanh source through 50 Ohm with 30 ps edges, as on the reference. The band, pump code and vctrl are those of the preset, and C1 starts at vctrl. The first comparison lies 27 ps from the offset estimate, on the side of zero.

The number of cycles comes from the model, run first on the same start. It is the count after which the frequency error over ten cycles stays within 20 ppm and the phase error within 2 ps of its final value, and a quarter more. The time step grows to 50 ps between the clock edges and shrinks around them through the charge tolerance, which gives about 260 time points a cycle. The fb source stays within 25 fs of its ideal edges, and a limit of 100 ps saved nothing in hand runs of ten cycles. The frequency and phase errors are read between the buffered ref and fb at the phase detector.

Transistor run
--------------

A 17 ns open run of the whole deck at the preset vctrl gives the tank frequency and the fb edges. vctrl and C1 then start at their values at the end of the settling run, both moved by the oscillator's offset from its ramp (-1.2 to -2.0 mV). The first comparison lies 10 ps from the settling run's last phase error, towards zero, and ten reference cycles follow. The bench counts the tank's cycles in each fb period and the phase error taken back over the run. Power is read over the same ten cycles.

The phase detector stays off for about 12 ns while the oscillator starts, and in that time vctrl and C1 share their charge, so the model of this run starts from the shared state. The model is compared with each run with its static offset fitted, and model_error_pct is the larger of the two differences in percent of each run's own step.

Figures
-------

All runs are on the extracted pfdcp with the other blocks as schematics (runs fumelo.sim.loop at tt, loop_ss_hot and loop_ff_cold).

=======  =========================  ======  =========  ===========  ===========  ======  ======  =========
corner   preset (band, code, vctrl)  cycles  step (ps)  offset (ps)  lock (ppm)   phase   model   CPU (s)
=======  =========================  ======  =========  ===========  ===========  ======  ======  =========
tt       4, 7, 0.6733 V             80      -25.62     3.11         8.05         3.99    1.90%   205
ss_hot   4, 5, 0.4855 V             68      -24.90     7.33         11.85        8.89    6.01%   183
ff_cold  5, 7, 0.6857 V             94      -26.25     0.85         7.82         1.46    1.95%   255
=======  =========================  ======  =========  ===========  ===========  ======  ======  =========

The phase column is the largest phase error over the last five cycles in ps, and the model column the model's difference from the settling run.

=======  =========  ============  ===============  ======  ==========  ======  =========  =========
corner   step (ps)  offset (ps)   correction (ps)  count   power (mW)  model   run (s)    bench (s)
=======  =========  ============  ===============  ======  ==========  ======  =========  =========
tt       -10.11     4.02          +8.30            320     16.65       3.24%   430        845
ss_hot   -9.95      8.69          +8.94            320     13.89       3.63%   455        838
ff_cold  -9.83      1.04          +7.47            320     20.02       2.44%   433        972
=======  =========  ============  ===============  ======  ==========  ======  =========  =========

Every fb period of the transistor runs held 32 oscillator cycles. The transistor run settles about 1 ps further from zero than the settling run (4.02 against 3.11 ps at tt, 8.69 against 7.33 ps at ss_hot), because the divider's edge into the fb buffer is not the tanh source's. The whole deck run to settling agrees with this: it ended at 13.77 ppm and 4.60 ps after a step of -28.84 ps, settled at 4.33 ps, held 32 oscillator cycles in each of its 80 fb periods, drew 16.66 mW, and stayed within 4.59% of the model (tt, run fumelo.sim.loop_long, with nine detector skews and a 19 ns open run).

The bench took 838 to 972 s of CPU a corner against 1657 to 1680 s for the 44-cycle whole deck. ff_cold sits above the 15-minute aim because its band search ramps three bands and its settling run needs 94 cycles.
