cml2cmos: too little gain above 4 GHz at ss_hot
================================================

In the div bench at ss_hot (schematic), the chain divided by 32 at 6.5 and 7 GHz and failed
from 7.5 GHz on. The converter output carried runt pulses, so the first tspc_div2 missed
edges and the fb period came out 35 input periods at 8 GHz instead of 32.

At 1.14 V and 125 C the self-biased inverters sit only just above both thresholds, so the
first stage has a gain near 1 at 4 to 5 GHz. Any rise and fall asymmetry then shifts the
average level of the next stages until one path no longer crosses the trip point. Cross-coupled
keepers between the two paths made this worse, because they latched whenever the input was weak.
The keepers were removed, every stage uses the same finger widths so that the trip points
match, and stage 2 has its own run-gated footer scaled to its width. This raised the
converter alone to 9 GHz input, but the chain stayed at fmax_ghz 7.

Long runs at a fixed frequency then showed that the converter was not the stage that dropped
edges in steady state. Its output held 2.00 input periods per cycle up to 10 GHz at ss_hot, and
the first tspc_div2 was marginal at 9 GHz and failed at 10 GHz ("tspc_div2: short output pulse at ss_hot"). The
runt pulses came from start-up. The bench starts cml_div2 from an .ic with its outputs at
1.1 and 0.9 V, while they settle to a common mode near 0.83 V at ss_hot. Both coupling
capacitors carried this step and the offset it left at the inputs decayed with the 31 kohm
self-bias resistor, so the converter gave clean edges only about 2 ns after the start. The
bench checks the third fb edge after the reset release within a fixed window, and at ss_hot
the late start alone moved that edge out of the window from 7 GHz on. The same step occurs
on the chip when run rises and the divider tails turn on.

The converter now has an NMOS differential pair (rppd loads, 16:1 mirrored tail fed from a
reference resistor on run) ahead of the self-biased inverters, which are ac-coupled from the
pair through 24 fF. The pair rejects the common-mode step, and a 10 kohm self-bias resistor
settles the remaining differential offset in about 1 ns. The coupling capacitors on the
cml_div2 outputs are replaced by about 5 fF of gate. The chain now gives fmax_ghz 10 at
ss_hot and 12 at tt and ff_cold. The converter takes 0.96 mA at tt (0.56 mA before).

At ss with 1.14 V and -40 C the chain still fails from 8 GHz (fmax_ghz 7.5). There the
stages behind the self-biased stage have a gain near 1 at 4 GHz and the converter output
does not reach the rails. Moving stage 3 onto the stage 2 footer fixed 8 GHz at that corner
but broke 10 GHz at ss_hot, so the DC-coupled stages remain sensitive to small trip point
differences. A further attempt should give every inverter stage its own self-bias, or add
a second differential stage so that the inverters are driven from rail to rail.
