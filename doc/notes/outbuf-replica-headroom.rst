Output buffer bias loop out of regulation
=========================================

In the first replica-biased draft the outbuf bench (schematic) drew 3.5 mA at
ss_hot and 8.9 mA at ff_cold, and the output common mode at tt was 0.82 V
against 0.90 V intended. The operating point showed the sense node 50 mV above
vref at tt, so the loop was not closing.

Two devices had no headroom. The replica input device (0.5 um wide) carried the
full replica current at the density of a fully switched input device, which
pushed the replica tail into triode at 0.11 V. The error amplifier compared at
0.9 V, and its PMOS diode dropped 0.74 V, so the sense device had 0.1 V across
it and the amplifier gained an offset large enough to stall the loop.

The sense tap was moved to 2/3 of the replica load, so the amplifier works at
0.8 V, and the PMOS mirror was widened to 8 um. The replica input device is now
2/40 of one input device, which matches the stage at a zero crossing, where both
sides conduct and the tail voltage is lowest. The stage still draws slightly
more than 40 times the replica while switching, so the target drop was lowered
from vdd/2 to 0.45*vdd. The common mode now lies between 0.85 and 0.95 V at the
three corners.
