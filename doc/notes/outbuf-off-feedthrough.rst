Output buffer passes 40 mV with en low
======================================

With en low and the 0.35 V tank signal still present, the outbuf bench
(schematic, all three corners) measured 40 mV peak-to-peak differential at the
load (57 mV with 24 um input devices).

The signal reaches the outputs through the gate-drain capacitance of the input
pair. Each input couples only into the opposite output, so the feedthrough is
differential and is not removed by the load.

A 7 fF cap_cmim (2.1 um square) was added from each input to the output on its
own side. This matches the coupling of the input device, so each output receives
the input common mode only. The disabled swing is now 0.5 to 6 mV. The enabled
swing drops by 1.3 % and the input capacitance rises by about 4 fF per side.
