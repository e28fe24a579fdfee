loop: settling run started away from its preset
===============================================

The first settling run of the loop bench (tt, extracted pfdcp, run loop_tt1) started with vctrl and C1 at 0.382 V, where the preset asked for 0.673 V. The deck carried the options of bench pfdcp, including gminsteps=0. Here the plain Newton attempt at the operating point failed, source stepping failed after it, and ngspice fell back to its transient operating point, which does not hold the .ic values. The run was stopped before its first figure.

Hand runs of the same deck on that run's header and merged netlist showed the cause. With dynamic gmin stepping left on, the operating point converged and held vctrl and C1 at 0.673282 V. Dropping the clamp of vctrl to the ramp's range in the integrator changed nothing, so the clamp was not the cause.

The settling deck now keeps gmin stepping. The bench also checks that vctrl and C1 start within 0.1 mV of their preset and that tau starts at zero, and stops with an error otherwise, so that a fallback of this kind can no longer pass unseen.
