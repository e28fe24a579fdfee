PFD input delay and the fb edge rate
====================================

In the testbench cp_offset (schematic), fb comes from a tspc_div2 stage that drives the pfd, a second tspc_div2 and 5 fF of wire, as in the loop. Its rising edge takes 97 ps from 0.12 to 1.0 V at tt and 148 ps at ss_hot, while ref has 40 ps edges from 50 Ohm. With fb and ref crossing vdd/2 at the same instant on the pins, the internal clock ckd rose 31 ps (tt) and 44 ps (ss_hot) after cku. The loop has to move fb ahead of ref by about this amount, which is the larger part of the static phase offset.

An inverter driven by a slow ramp passes its threshold later and then pulls its output with less current than under a sharp edge, so its delay grows with the input transition time. The PFD reacts only to rising edges, so only the falling output of the first inverter matters.

The first inverter of each input now has a 4 um NMOS against a 1 um PMOS, which lowers its threshold from 0.62 V to 0.50 V at tt, so a slow rising edge is seen earlier. The extra delay of fb fell to 16 ps at tt and 21 ps at ss_hot. Note that the wider NMOS loads the divider output, so the fb edge itself slows to 132 ps at tt. Wider first stages (up to 10 um NMOS) gave no less than 14 ps at tt and slowed fb further. The remainder must be removed at the source of fb. A trial with a 4 um and 2 um q buffer in the last divider stage (instead of 1.5 um and 0.75 um) gave 8 ps at tt and 13 ps at ss_hot.
