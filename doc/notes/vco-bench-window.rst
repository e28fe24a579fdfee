Measurement window of the vco bench
===================================

The vco bench read every point over 15 cycles from 2.6 ns. Open-loop runs of 62 ns with the same loads and initial condition (schematic, three points at each corner) showed that this window fell before the oscillator had settled. At band 4 and 0.45 V the reading was 29.6 MHz below the settled frequency at tt, 12.8 MHz above it at ss_hot and 41.1 MHz below it at ff_cold. The fmax point (band 7 at 0.90 V) read 47.5 MHz low at tt and 53.0 MHz low at ff_cold, while the smallest margin on the range rows was 33 MHz.

The start kick lets the swing overshoot at tt and ff_cold and undershoot at ss_hot, because the amplitude loop node x starts at 0.5 V and settles between 0.34 and 0.54 V with corner and band. The overshoot also pumps vpad and the band switch nodes, which recover over several nanoseconds (at tt, band 4, the switch node a2 averaged 0.410 V from 1 to 2 ns and 0.419 V from 12 to 13 ns). A preset of x to 0.47 V shortened the settling at tt but lengthened it at ss_hot, so the initial condition was kept as it was.

Every frequency, amplitude, supply current and oxide figure is now taken from 9 ns, and each transient stops at 11.4 ns, so the 15 cycles still fit down to 6.7 GHz. The table compares the bench window with the settled frequency (the 15 cycles from 55 ns of each long run).

==========  ===============  ============  ===============  ===============
corner      point            settled       error at 2.6 ns  error at 9 ns
==========  ===============  ============  ===============  ===============
tt          band 4, 0.45 V   8.04600 GHz   -29.6 MHz        -0.9 MHz
tt          band 7, 0.90 V   8.42025 GHz   -47.5 MHz        -1.6 MHz
tt          band 0, 0.20 V   7.64397 GHz   -13.1 MHz        -0.4 MHz
ss_hot      band 4, 0.45 V   7.86943 GHz   +12.8 MHz        0.0 MHz
ss_hot      band 7, 0.90 V   8.24149 GHz   -8.6 MHz         -3.5 MHz
ss_hot      band 0, 0.20 V   7.46867 GHz   +20.8 MHz        +2.2 MHz
ff_cold     band 4, 0.45 V   8.11904 GHz   -41.1 MHz        -0.3 MHz
ff_cold     band 7, 0.90 V   8.48138 GHz   -53.0 MHz        -0.8 MHz
ff_cold     band 0, 0.20 V   7.73543 GHz   -26.4 MHz        0.0 MHz
==========  ===============  ============  ===============  ===============

The settling is slowest at ss_hot, where fmax_ghz still reads 3.5 MHz low and fmin_ghz 2.2 MHz high. Both errors are on the safe side of the range rows. Figures built from small frequency differences moved most with the later window. The supply pushing now reads -101 MHz/V at tt, -146 MHz/V at ss_hot and -137 MHz/V at ff_cold, against -136, -229 and -108 MHz/V before. The later window makes every run about 2.6 times as long, 12.6 CPU minutes at tt and ss_hot and 14.1 CPU minutes at ff_cold.

An earlier version of the bench counted 17 crossings after 2.8 ns in a transient that stopped at 5 ns, and near 7.5 GHz the last crossing fell after the end of the run. Its measure t2 failed at band 0, 0 V and band 2, 0.20 V. The window has spanned 15 cycles since then. A point that still fails keeps the sentinel value, is counted in failed_points, and forces fmin_ghz and fmax_ghz to failing values.

With the inversion padding and the replica amplitude loop, nothing in the oscillator settles slower than a few nanoseconds. Open-loop runs of 30 ns from the bench's initial condition (schematic, 8-cycle windows, compared with the window from 28 ns) gave the errors below, so the window now starts at 4.5 ns and each transient stops at 6.9 ns. A slow tail of about 2 MHz remains at ss and -40 C.

=====================  ===============  ==========  ==========  ==========
run                    point            from 4 ns   from 5 ns   from 6 ns
=====================  ===============  ==========  ==========  ==========
tt                     band 0, 0.20 V   +1.2 MHz    +0.9 MHz    +0.8 MHz
tt                     band 7, 0.90 V   +1.3 MHz    +1.0 MHz    +0.8 MHz
ss_hot                 band 7, 0.90 V   +1.0 MHz    +1.2 MHz    +1.2 MHz
ss, -40 C, 1.14 V      band 0, 0.20 V   +2.4 MHz    +2.4 MHz    +2.2 MHz
ff_cold                band 0, 0.20 V   +0.4 MHz    +0.3 MHz    +0.3 MHz
ff, 125 C, 1.14 V      band 7, 0.90 V   -0.2 MHz    -0.3 MHz    -0.3 MHz
=====================  ===============  ==========  ==========  ==========

The bench now runs nine points in every band (0 V, the four taps with 0.80 V, 1.00 V, 1.10 V and vdd), then two for the pushing and two for the drift, 76 transients of 6.9 ns against 62 of 11.4 ns before.

The nine points of a band now share one transient, and only the first of them starts from rest (Run time of the deck benches, doc/notes/deck-bench-cpu.rst).
