Static phase offset of the PFD and pump
=======================================

The closed loop on transistors (bench loop, tt, schematic, icp code 0, vctrl 0.68 V) settled with fb leading ref by 23 ps at the PFD pins, although bench cp showed only 0.02% static mismatch between up and dn. The charge-balance testbench cp_offset gives -23.1 ps at the same point. Over codes 0, 4 and 7 and out from 0.30 to 0.85 V it gave between -3 and -43 ps, with the worst case at ss_hot.

Two effects add. The larger one is the extra delay of the slow fb edge in the PFD input stage (pfd input delay and the fb edge rate). The other is in the pump. With the same 50 ps edges on ref and fb at tt (code 0), the offset was +20 ps at out 0.30 V, +6 ps at 0.68 V and 0.4 ps at 0.85 V. At out 0.30 V the node ps sits near 0.54 V, so the PMOS switch conducts only near the bottom of the upb pulse and an up pulse delivers less charge than a dn pulse of the same width. The net charge also grows about three times faster with the offset than the pump current predicts, because the shorter pulse of each pair does not reach full swing at the switches, so small differences in switch thresholds turn into picoseconds.

The up switch and its dummy are now transmission gates, with NMOS complements gated by up and upb. They take the place of the two NMOS gate loads, so every control line still carries one PMOS and one NMOS gate, and the replica has one matching finger. With equal edges the offset is then -4, +6 and +0.6 ps at 0.30, 0.68 and 0.85 V. A PMOS complement on the dn side as well brought 0.68 V to +0.7 ps, but it lets ns follow out more closely, so the sinks deliver up to 7% more current at out 0.85 V and the code 7 mismatch at ss_hot rose from 0.23% to 0.67%. It was therefore left out.

Together with the lower input threshold of the PFD, the largest offset in cp_offset (schematic, codes 0, 4 and 7, out 0.30, 0.68 and 0.85 V) changed as follows. Every offset is now negative (fb leads), and the worst point moved to code 0 at out 0.30 V, where the pump error had partly cancelled the input delay before.

=======  ===========  ==========
corner   before (ps)  after (ps)
=======  ===========  ==========
tt       -28.9        -20.4
ss_hot   -43.4        -24.6
ff_cold  -18.0        -14.5
=======  ===========  ==========

The rest of the input delay could not be removed inside the PFD, because no fixed edge on ref matches the divider's edge at every corner (40 ps from the source against 25 to 77 ps from a buffered divider). Both inputs now pass through the same four-stage buffer (clkbuf), so the PFD sees equal edges whatever the source, and the logic divider on fb hangs on fbb so that it no longer loads the fb path. The largest offset in cp_offset is then +8.1 ps at tt (code 7, out 0.68 V) and +9.6 ps at ss_hot (code 4, out 0.68 V), with fb now lagging slightly. ff_cold was not run on this version.
