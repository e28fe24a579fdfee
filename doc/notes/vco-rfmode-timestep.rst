RF model of the cross-coupled pair stops the transient
=======================================================

With rfmode=1 on the sg13_lv_nmos pair, the first transient of the oscillator (tt, schematic, 50 fF per side as the tank load) stopped after 0.73 ns with "timestep too small" at the tank node. The same deck ran to the end with rfmode=0.

The RF variant of the kit subcircuit adds an internal gate and substrate network that ngspice could not follow at the fast edges of the start-up kick. The pair now uses the standard model (rfmode=0). The gate resistance that the RF variant would add is small against the 10 kOhm bias resistors and the AC coupling, so the loss of detail is minor.
