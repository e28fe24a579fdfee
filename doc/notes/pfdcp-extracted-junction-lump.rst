Junction area lumped on a device with source and drain on one net
=================================================================

In the first extraction of the drawn pfdcp (``signoff extract signoff/pfdcp.toml pfdcp``, extracted layout), the pump's gate loads on dn and dnb had both source and drain on ps (xmldd and xmlddb, ps dn ps). One finger of xmldd came out with as=183.93p and ps=2335u, while every other device on ps carried only its own junction, 378.8 um2 in all. The ps node of the extracted netlist therefore simulated with about 50% more junction area and about twice the junction perimeter of the drawn layout. The same happens on the supplies, where one shorted dummy of each array takes the area of the taps (as of about 1.75n on vss and 1.25n on vdd in that run). This is harmless, because all four terminals of that device are on the same supply.

Magic hands the diffusion of a net that no terminal claims to a device whose source and drain are both on that net. A trial extraction with the sources of xmldd and xmlddb moved to vdd in a scratch copy of analog/cp.sp showed no such lump on ps.

In the present analog/cp.sp the gate loads xmldd and xmlddb have source and drain on vdd, and the extraction of this layout shows the lump only on the two supplies (as=1.88n on vss and 1.41n on vdd). A device of that kind added later on a signal net (a gate load or a MOS capacitor) must have its as and ps checked in the extracted netlist.
