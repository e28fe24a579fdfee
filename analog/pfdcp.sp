.subckt pfdcp ref fb pump_en icp0 icp1 icp2 icp3 ibias vclamp out vdd vss

* drawn as one cell so that the up and down wires are in its extracted netlist
xpfd ref fb pump_en up upb dn dnb vdd vss pfd
xcp up upb dn dnb icp0 icp1 icp2 icp3 ibias vclamp out vdd vss cp
.ends pfdcp
