Supply pushing from the padding bias
====================================

The vco bench (schematic) gave a pushing on vdd_vco of -1139 MHz/V at tt, -1287 MHz/V at ss_hot and -1175 MHz/V at ff_cold for band 3 at 0.55 V. The pmos padding capacitors had their well at vpad, the bottom of a resistor string from vdd_vco into a 25 uA sink on gt, and vpad followed only 0.6 to 0.75 of a vdd_vco step.

The sink was the cause. The string dropped 0.87 V, which left the sink drain at 0.25 V at ss_hot and 0.33 V at tt, while gt gives it about 0.2 V of overdrive. The sink therefore sat at the edge of triode with an effective Early voltage of 1 to 2 V, and its output resistance was comparable with the 35 kOhm string. A longer sink of the same width only went deeper into triode. In a test copy with an ideal sink at the same vpad, the pushing at tt fell to -389 MHz/V, so the padding error alone was worth about -750 MHz/V.

The drop is now about 0.5 V, so vpad sits near 0.65 V, and the sink is a self-cascode on gt (a wide device over a long one in triode). vpad then tracks vdd_vco to better than 0.99 at every corner. What remains comes from the varactors, which see vdd_vco minus vctrl and so push by minus Kvco, and from the band switches, whose gates are driven from vdd_vco (about -60 MHz/V with all switches on). To offset the varactors, xrx (370 kOhm rppd) feeds current from vdd_vco into the middle node of the self-cascode. The sink then draws less from the string as vdd_vco rises, vpad moves about 1.2 times as far as vdd_vco, and the padding adds about +250 MHz/V. The offset follows the ratio of two rppd resistors, so it holds over the resistor corner.

Pushing after the change (schematic, 20 mV step on vdd_vco):

======================  ======  ======  =======
point                   tt      ss_hot  ff_cold
======================  ======  ======  =======
band 3, 0.55 V (bench)  -107    -158    -97
band 0, 0.20 V          -194    -239    -159
band 0, 0.90 V          +66     -46     +136
band 7, 0.20 V          -103    -48     -139
band 7, 0.90 V          +216    +249    +199
======================  ======  ======  =======

Because the offset is fixed while the varactor part follows Kvco, the pushing changes sign across the window. It is largest in magnitude at the window ends, where the loop should not settle.

The padding reference was later put behind a buffer (see the note "Slow drift of the padding bias"). xrx is now 83 kOhm against a 20 kOhm string, the tracking slope is about 1.17, and the bench point reads -136 MHz/V at tt, -229 MHz/V at ss_hot and -108 MHz/V at ff_cold. The other rows of the table were not repeated.

The depletion padding was later replaced by nMOS capacitors in inversion, which have no steep slope against their bias, so the offset is gone. The bench point now reads -654 MHz/V at tt, -622.5 MHz/V at ss_hot and -693 MHz/V at ff_cold (bench vco, schematic). The split of that figure and the margin it leaves are in doc/notes/vco-padding-temperature.rst and doc/notes/vco-tank-budget.rst.
