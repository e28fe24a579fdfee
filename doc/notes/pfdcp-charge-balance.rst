Pump charge balance in lock
===========================

The first version of bench pfdcp found the charge balance of the phase detector and pump with vctrl held at vlock through 1 Ohm, as the pump offset bench holds out with a source, and then closed the loop from that skew. At tt, 0.30 V and code 3 (trial run of bench pfdcp, schematic, no mismatch) the balance lay at fb 7.53 ps ahead of ref. The closed loop did not stay there. Over ten reference cycles the phase error moved to -3.77 ps and was still moving by 0.24 ps a cycle, and C1 fell by 410 uV, so the bench could never show a periodic ripple within its run.

Cause
-----

The pump's net charge in a cycle depends on what its output does during the pulse. Held stiffly, out takes every charge that the switches and the dummy node push onto it. On C2 alone (about 0.7 pF with the pump output and the varactors), vctrl swings by about +5 and -3 mV during the pulse, and the same skew delivers a different net charge. With C1 held at vlock and vctrl free behind R and C2, the same point balances at -4.16 ps, and a closed loop of 32 cycles settles at -4.38 ps. The pump offset bench therefore does not give the static phase error of the locked loop. At this point the two differ by 3.2 ps.

A second, slower effect comes from the pump's own state. At a fixed skew, with C1 held, the net charge rose from 0.01 to 0.15 fC a cycle over 13 cycles (tt, 0.30 V), while the dummy node (1 pF behind its follower, in the pump of that time) moved from 6.2 to 6.6 mV above vctrl. A balance found from the first cycles after the operating point is therefore off by a few tenths of a picosecond at tt and by 0.7 ps at ss_hot and 0.30 V, and a loop closed on it settles with the time constant of R and C1 (about 40 reference cycles).

Fix
---

The bench now holds C1 and leaves vctrl free in every step before the release:

1. Three open-loop passes of one reference cycle each, with the integrator off, find the skew of zero net charge by secant.
2. From that skew the loop runs for 14 cycles with C1 still held. It is then a type-1 loop on the pump's charge balance, run at twice the oscillator gain, and the ripple, the dummy node and the replica loop reach their periodic state.
3. C1 is released in the quiet half of a cycle, and ten free cycles follow. The figures are taken over the last four. A straight line through their phase errors must rise or fall by less than 0.05 ps a cycle, and one through C1 by less than 50 uV a cycle.

In the trial runs of this version the phase error at tt came within 0.02 ps of a run of 32 cycles (bench pfdcp, schematic, no mismatch). C1 still drifts by 1 to 4 uV a cycle after the release at ss_hot (run bench.pfdcp_ss_hot_samples). Its own node leaks at 125 C, and with C1 held the hold source supplied that current, so C1 must settle about R times the leakage away from vlock through the slow R C1 path. The drift moves the 250 MHz tone of vctrl by no more than a microvolt, and the phase error by a few hundredths of a picosecond.

With six free cycles, one of the sixty runs of the first sampled run on the drawn cell (ss_hot, 0.30 V, sample 2, run coord.samples, extracted) still moved by 0.055 ps a cycle over the last four and failed the check. The loop now runs ten free cycles before the figures are taken.

The settling described above has since been replaced to save CPU time. The bench now runs two open-loop passes, six held cycles in which vctrl is damped between the pump pulses and the integrator corrects each cycle's net charge, and eight free cycles, with the same acceptance limits (note Run time of bench pfdcp).
