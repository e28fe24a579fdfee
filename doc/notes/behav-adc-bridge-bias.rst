Sampling bias of adc_bridge in the behavioural loop
===================================================

With a maximum step of 1 ps, the behavioural loop (benches/loop_behav.sp, no corner) gave phase_error_ps = 3.67 over the last five cycles, while a continuous linear model of the same loop gives 3.14 ps. With 0.5 ps steps the run gave 2.99 ps and with 0.25 ps steps 3.14 ps, which matches the linear model.

The adc_bridge switches at the first accepted time point past its threshold and does not search for the crossing. The ref and fb edges therefore reach the PFD late by up to one time step, by different amounts, and the loop settles on that skew.

The deck runs with 0.25 ps steps. This costs about 9 s of CPU and a 75 MB waveform file, which is acceptable for a run of 48 reference cycles.
