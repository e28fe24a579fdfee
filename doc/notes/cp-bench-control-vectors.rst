Control vectors lost between analyses
=====================================

The first version of the bench cp (tt, schematic) stopped with "no such variable" and "no assignment found" on every alter. A vector made with let belongs to the plot that is current when it is made, so the supply level saved after the first op was gone once the next op made a new plot.

The supply level and the running worst mismatch are now kept as shell variables (set), and the up-current vector is read back from its own plot by name before the down currents are compared with it.
