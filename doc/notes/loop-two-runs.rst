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

Band, code and vctrl are the controller's own choice: the calibration of bench model runs on the ramps of the bands that it can probe, and the integrator's cubic is fitted to the chosen band between 0.15 and 0.95 V. All runs are on the extracted pfdcp with the other blocks as schematics, and the filter of commit 7590b5c (runs cal_loop_tt, cal_loop_ss_hot and cal_loop_ff_cold).

=======  ==========================  ======  =========  ===========  ==========  ======  ======  =========
corner   preset (band, code, vctrl)  cycles  step (ps)  offset (ps)  lock (ppm)  phase   model   CPU (s)
=======  ==========================  ======  =========  ===========  ==========  ======  ======  =========
tt       5, 3, 0.3447 V              87      -24.34     0.09         9.44        1.59    10.54%  220
ss_hot   4, 5, 0.4830 V              64      -24.97     7.40         14.67       9.05    6.37%   190
ff_cold  6, 3, 0.4234 V              100     -25.22     -0.67        7.83        0.23    5.82%   253
=======  ==========================  ======  =========  ===========  ==========  ======  ======  =========

The phase column is the largest phase error over the last five cycles in ps, and the model column the model's difference from the settling run.

=======  =========  ============  ===============  ======  ==========  ======  =========  =========
corner   step (ps)  offset (ps)   correction (ps)  count   power (mW)  model   run (s)    bench (s)
=======  =========  ============  ===============  ======  ==========  ======  =========  =========
tt       -10.02     1.53          +7.56            320     16.42       3.96%   404        844
ss_hot   -9.53      8.59          +9.03            320     13.89       4.14%   441        899
ff_cold  -10.79     0.79          +7.15            320     19.81       2.84%   402        896
=======  =========  ============  ===============  ======  ==========  ======  =========  =========

Every fb period of the transistor runs held 32 oscillator cycles. The transistor run settles about 1 ps further from zero than the settling run (1.53 against 0.09 ps at tt, 8.59 against 7.40 ps at ss_hot), because the divider's edge into the fb buffer is not the tanh source's. The first version of the bench took the band nearest to 0.55 V from window ramps and the code from the DC current (band 4, code 7 at 0.6733 V at tt, band 5, code 7 at 0.6857 V at ff_cold), and gave the same picture: 8.05, 11.85 and 7.82 ppm, 3.99, 8.89 and 1.46 ps, and a model within 1.90 to 6.01% (runs fumelo.sim.loop, loop_ss_hot and loop_ff_cold). At the calibrated lock point at tt the first fb edge of the settling run, before any pump pulse, was sampled at 19 ps and missed its ideal place by 0.23 ps, which the bench rejects. A capacitor on the ideal source now makes the step control resolve it (0.05 ps on the same deck).

The whole deck run to settling agrees with this (make loop-long, tt, same calibrated preset, run fumelo.sim.loop_long). After a step of -29.15 ps it ended at 15.03 ppm and 2.06 ps after 87 cycles, settled at 2.94 ps, held 32 oscillator cycles in each of its 87 fb periods, drew 16.43 mW and stayed within 8.27% of the model, in 2550 s of CPU. From the first version's preset (band 4, code 7 at 0.6733 V) it had ended at 13.77 ppm and 4.60 ps after 80 cycles in 2439 s.

The bench took 844 to 899 s of CPU a corner against 1657 to 1680 s for the 44-cycle whole deck, within the 15-minute aim.
