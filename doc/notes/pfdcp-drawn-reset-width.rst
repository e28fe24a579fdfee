Static phase error of the drawn pfdcp
=====================================

The first layout of pfdcp locked far from its schematic. In run coord.pfdcp (``signoff run signoff/pfdcp.toml``, extracted layout, capacitance only, no mismatch) bench pfdcp gave a static phase error (fb minus ref) of +26.5 and +58.8 ps at tt, +50.0 ps at ss_hot and 0.30 V, and +17.3 and +31.0 ps at ff_cold, for vlock 0.30 and 0.85 V. At ss_hot and 0.85 V the run failed the bench's periodicity check. The schematic gave -0.4 to -4.1 ps (runs bench.pfdcp4_tt, bench.pfdcp4_ss_hot and bench.pfdcp4_ff_cold), the spur rose from -85 to -99 dBc to -53 to -67 dBc, and each run took 240 to 285 s of CPU against about 75 s (145 to 168 s for both lock points in those runs).

Cause
-----

The pump's switching nodes were the first suspect, because ps and ns carry about 350 fF of wiring each and couple up to 100 fF into ibias and the gates of the sources and sinks. They are not the cause. The skew of zero net charge was found by the three open-loop passes of the deck of bench pfdcp (tt, vlock 0.85 V, code 13), run by hand on copies of the extracted netlist of run coord.pfdcp from which groups of wiring capacitors had been removed:

=====================================================  ================
capacitors removed                                     zero-charge skew
=====================================================  ================
none                                                   +52.9 ps
all wiring                                             -2.3 ps
every one on ps or ns                                  +46.0 ps
ps and ns to ibias and the gate nets                   +59.0 ps
every one on a net of the pump (xcp\_*)                +46.0 ps
every one on a net inside the detector (xpfd\_*)       -1.3 ps
inputs, clocks, enb, x, y, q and rst of the detector   -1.7 ps
=====================================================  ================

The schematic gives -1.9 ps at this point. The offset therefore comes from the wiring of the phase detector. Its devices are 0.5 to 4 um wide, and in the first layout its main nets carried 12 to 55 fF each, mostly on Metal4 columns 86 um long that ran side by side at 0.3 um spacing (qub, qup, qdb and qdp, which switch in opposite directions). Every stage of the detector was about twice as slow as in the schematic, and the up and dn pulses were 247 ps wide instead of about 100 ps (tt, 0.85 V, zero skew).

The pump's net charge depends on the width of that overlap. Both pulses are on together, and the up and down currents do not cancel while they are. With 20 fF added from rst to vss in the schematic alone, the zero-charge skew moved from -0.7 to +22.8 ps at tt and 0.85 V, and 5 fF moved it to +4.6 ps. The reset nor, whose weak pull-up sets the overlap (note PFD reset overlap and runt pulses), is the most sensitive point, and the loop through x, y and q adds to it. Any wiring on these nets raises the static phase error, most of all at vlock 0.85 V and ss_hot.

Fix in the layout
-----------------

The detector rows now sit directly under the pump rows. Each row is mirrored about the reset nor, with the up half on the left and the down half on the right, and the devices on rst stand beside the nor. The pump's drivers start 9 um further right, so that their four groups face the middle of the detector. A Metal4 slot is taken only over the height of the column in it, the detector's nets keep 0.5 um between their columns, and the up and down twin of each net lie on neighbouring tracks. The fb pin moved to the right end of its track, beside its buffer. The wiring summed over the detector's nets fell from 477 to 217 fF, that of rst from 25.8 to 8.0 fF, and the twins now differ by about 2 fF at most.

Run drawn.full (``signoff run signoff/pfdcp.toml -j 3``, extracted layout, no mismatch) gave these figures, with the schematic of the same netlists run by hand through the deck of bench pfdcp:

=======  ======  ================  ===============  ==========  ===========  ========
corner   vlock   schematic (ps)    drawn (ps)       spur (dBc)  dj (ps)      CPU (s)
=======  ======  ================  ===============  ==========  ===========  ========
tt       0.30 V  -1.49             +2.03            -75.70      0.0264       72
tt       0.85 V  -0.78             +18.67           -74.21      0.0282       77
ss_hot   0.30 V  +0.50             +11.64           -72.09      0.0326       69
ss_hot   0.85 V  -0.18             +30.90           -66.99      0.0576       101
ff_cold  0.30 V  -1.27             +0.54            -79.77      0.0190       83
ff_cold  0.85 V  -2.58             +7.21            -86.37      0.0106       122
=======  ======  ================  ===============  ==========  ===========  ========

Every run met the periodicity check, ss_hot at 0.30 V with 0.048 ps a cycle against 0.05. The overlap is 187 ps at tt and 0.85 V, so static_phase_drawn still misses its 15 ps at tt and ss_hot for vlock 0.85 V.

Reset nor against the wiring
----------------------------

The remaining error is the detector's sensitivity to the wiring of its reset loop, which no layout can bring to zero. With the four PMOS devices of the nor (xmrp1 to xmrp4) at 2.4 um instead of 1.2 um in a copy of the extracted netlist of run drawn.full, the overlap came to 109 and 100 ps at tt and 0.85 V, and bench pfdcp's deck gave -1.94, -1.13, -0.87, -1.47, -1.54 and -2.12 ps in the order of the table above, within 1.4 ps of the schematic at every point. The spur was -79.1, -97.2, -74.8, -85.2, -81.7 and -92.9 dBc. The same change in analog/pfd.sp would shorten the schematic's own overlap, so the 60 ps minimum at ff_cold must then be checked on the extracted cell.

Run time
--------

The drawn unit arrays extract as one transistor per unit, 726 transistors against the schematic's 209, and each Newton iteration took 7 ms against 2.4 ms (same number of time points and iterations). Bench pfdcp now merges parallel kit transistors of one size into one device with m equal to their count and junctions equal to their mean, and leaves out transistors whose terminals are all on one net. The merged netlist is written to merged.spice in the run folder. The kit scales the mismatch of delvto and factuo with m, as it does for the schematic's m. On the extracted netlist of this layout the run at tt and 0.85 V took 87 s of CPU instead of 213 s. Against runs of the same deck with a 5 ps maximum step (hand runs, extracted layout), the figures were:

=======  ======  ====================  ====================  =================
corner   vlock   phase error (ps)      spur (dBc)            dj (ps)
=======  ======  ====================  ====================  =================
tt       0.85 V  +18.668 (+18.641)     -74.21 (-74.25)       0.02817 (0.02811)
ss_hot   0.85 V  +30.903 (+30.810)     -66.99 (-67.03)       0.05759 (0.05746)
=======  ======  ====================  ====================  =================

Unmerged, the same points gave +18.589 and +30.816 ps, and +18.609 ps with the 5 ps step at tt. Most of the 0.09 ps at ss_hot comes from the preset of the open-loop passes, which differs by 0.12 ps and has not fully settled out by the release. A relative tolerance of 1e-4 or a 25 ps step limit left the merged figures within 0.03 ps of the runs with the default settings. A charge tolerance of 1e-15 instead of the bench's 1e-16 saved only a quarter of the time and moved the figure at tt by 0.37 ps.
