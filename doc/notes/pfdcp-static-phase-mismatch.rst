Static phase error under mismatch
=================================

Bench pfdcp with ten mismatch samples misses the static_phase row at every corner (runs bench.pfdcp_tt_samples, bench.pfdcp_ss_hot_samples and bench.pfdcp_ff_cold_samples, schematic). The pump was the version with the two-stage dummy follower and the transmission gate on the down side. The phase error is fb minus ref at the clock buffer inputs, in ps.

=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========
corner   vlock   1      2      3      4      5      6      7      8      9      10     no mismatch
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========
tt       0.30 V  -3.5   -11.7  -13.2  -7.3   -16.0  -5.3   -2.9   -24.4  -14.4  -1.6   -6.6
tt       0.85 V  -5.4   -17.7  -11.1  -10.0  -14.5  -8.8   -6.7   -18.3  -12.9  -5.9   -9.8
ss_hot   0.30 V  +1.7   -9.7   -7.7   -3.6   -12.1  -4.0   +1.3   -20.1  -10.7  +5.1   -2.4
ss_hot   0.85 V  -5.1   -22.1  -14.6  -11.9  -17.7  -11.4  -8.1   -22.7  -15.5  -6.6   -12.1
ff_cold  0.30 V  -4.7   -10.8  -13.4  -7.4   -15.4  -4.4   -3.6   -23.6  -13.4  -3.8   -7.1
ff_cold  0.85 V  -3.4   -12.6  -7.3   -6.9   -10.3  -5.6   -4.2   -13.4  -8.8   -4.0   -6.7
=======  ======  =====  =====  =====  =====  =====  =====  =====  =====  =====  =====  ===========

Eleven of the sixty figures lie beyond 15 ps, and sample 8 is the worst at every corner. In those runs sample 8 at ss_hot and 0.85 V failed the bench's former settling check on C1, and samples 2 and 4 at ff_cold and 0.85 V started with tau off its preset. Their figures come from reruns of those samples alone with the revised bench, which draw the same mismatch. The spread is 7.2 ps (one sigma) at tt, 0.30 V and code 3, and 4.7 ps at tt, 0.85 V and code 13, where Fumelo architecture (Noise, spur and phase-error budgets) allows about 7 ps for the worst of ten samples, systematic part included. The no-mismatch figures also moved with that pump revision, from -4.4 and +0.7 ps at tt (run bench.pfdcp_tt) to -6.6 and -9.8 ps (the no-mismatch point of run bench.pfdcp_tt_samples), and at ss_hot and 0.85 V from +2.1 to -12.1 ps (runs bench.pfdcp_ss_hot and bench.pfdcp2_ss_hot). The pump offset bench holds out with a source and cannot show this, for the reason given in Pump charge balance in lock.

The next pump revision lowered the no-mismatch figures to between -0.4 and -4.1 ps at the three corners (runs bench.pfdcp4_tt, bench.pfdcp4_ss_hot and bench.pfdcp4_ff_cold) but left the spread much as it was. At tt with ten samples (run bench.pfdcp4_tt_samples) the figures are +5.0, -2.5, -5.6, -2.1, -11.1, -5.8, -3.2, -18.2, -6.8 and +1.5 ps at 0.30 V, and +6.4, -4.6, -4.1, -1.2, -8.1, -4.3, -1.8, -12.0, -5.9 and +1.3 ps at 0.85 V, so sample 8 still misses the row. The spread is 6.5 and 5.1 ps (one sigma).

The spur row holds with margin in the same runs: the worst sample gives -71.0 dBc at tt, -67.7 dBc at ss_hot and -73.0 dBc at ff_cold, and -80.1 dBc at tt with the next revision.

The spread was then traced, block by block, to the clock buffers and the phase detector's input inverters first and the dummy follower's fold mirrors second, and their resizing brought the worst of ten samples to 9.6 ps at every corner (note Static phase spread: timing mismatch of the clock buffers and detector).
