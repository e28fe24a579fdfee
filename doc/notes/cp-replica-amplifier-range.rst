Replica amplifier output range at ff_cold
=========================================

With the half-scale replica in place, the bench cp gave a worst up-to-down mismatch of 0.8% at tt but 3.2% at ff_cold (schematic), at out = 0.25 V for every code. The replica node sat 61 mV above out, so the replica balanced its currents at the wrong drain voltage.

At out = 0.25 V only the PMOS input pair of the replica amplifier conducts. At vdd 1.26 V and -40 C the PMOS sources need vgp near 0.79 V, while the pair's tail sat at 0.82 V, so the pair device whose drain was on vgp had 30 mV across it and its current no longer followed its gate.

Both drains of the PMOS pair now go to NMOS diodes, and the currents return to vgp through mirrors, so no input device has its drain on vgp. The worst mismatch over out 0.25 to 0.85 V and codes 0, 3, 4 and 7 is now 0.02% at tt, 0.28% at ss_hot and 0.01% at ff_cold.
