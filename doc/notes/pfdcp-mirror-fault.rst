Row of the pump_mirror fault
============================

The pump_mirror fault draws the up sources 1.2 times as wide as the down sinks, in the schematic and in the layout. It was aimed at static_phase, whose sixty runs of bench pfdcp (ten samples at two lock points and three corners) it repeated at about 81 CPU-minutes. It now fails pump_offset, whose nine points of bench cp_offset took 721 s of CPU over the three corners with the fault in place.

With the fault every point of bench cp_offset moves towards fb early, by 4.7 to 6.6 ps at tt, 6.8 to 9.5 ps at ss_hot and 3.8 to 5.0 ps at ff_cold. The largest offset then lies at code 0 and 0.85 V at every corner (extracted pfdcp, fault in a patched copy):

=======  ===============  ===============  =======  ===================================
corner   with the fault   on the design    row      runs
=======  ===============  ===============  =======  ===================================
tt       -11.77 ps        -5.88 ps         met      fault2.cpoff.tt, new2.cpoff.tt
ss_hot   -19.62 ps        -10.13 ps        missed   fault2.cpoff.ss_hot, new2.cpoff.ss_hot
ff_cold  -8.38 ps         -4.41 ps         met      fault2.cpoff.ff_cold, new2.cpoff.ff_cold
=======  ===============  ===============  =======  ===================================

The row therefore fails at ss_hot, by 4.6 ps. With the second run of each point placed by twice the DC current instead of 2.4 times, the fault read -21.14 ps there (run fault.cpoff.ss_hot).

The drawn cell's own row does not catch the fault. With the filter of 4.0 kOhm, 42.6 pF and 1.65 pF, the mirror moves the static phase of bench pfdcp without mismatch by only 4.4 to 8.1 ps, to -7.57 and -6.69 ps at tt, -5.83 and -8.27 ps at ss_hot and -7.12 and -7.53 ps at ff_cold (0.30 and 0.85 V, runs fault.pfdcp.* in a patched copy against runs new2.pfdcp.* on the design, both with trtol 14), all inside 15 ps. Whether static_phase, with its mismatch samples, still fails with this filter has not been run.
