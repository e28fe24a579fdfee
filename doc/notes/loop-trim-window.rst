loop: preset taken before the oscillator settled
================================================

With the drift-free oscillator, the loop bench (tt, schematic) still missed lock_tt at 52.6 ppm after 48 cycles. vctrl fell from its preset 0.555 V to 0.493 V during the run. The open-loop trims read the tank from 2 to 8 ns, before the amplitude loop had settled, and there the frequency is about 30 MHz below its settled value at tt, so the preset was 60 mV too high and the loop spent the run pulling it back.

The dividers are now held in reset until 10 ns, and the trims read the tank from 8 to 16 ns. The short band probes still read it early, which is close enough to pick the band. The next tt run started at 0.496 V, ended at 0.500 V and gave 0.142 ppm and 8.85 ps, in a run of its own and in CI.

The shorter probe window has its own fault. A 5 ns probe read from 2.5 ns sees only 19 tank crossings at ss_hot, where the oscillator is slowest, and the bench requires 20, so the loop bench stops at ss_hot before its closed run (CI, schematic). The probe must run longer. This is listed with the lock rows in signoff/pending.
