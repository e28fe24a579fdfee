Varactor n-well junction left out of the schematic
==================================================

The n-well to substrate junction of the varactors is a ddnwpsub diode from the kit's diodes.lib on vctrl. With the diode in the oscillator, every run of the vco bench stopped before simulation with "the schematic of vco has no .subckt ddnwpsub, which vco uses" (tt, schematic). Adding diodes.lib to the configuration as a [spice] include, with $PDK_ROOT or the full path, gave the same error, because the check is made on the cell netlist before the model files are read.

The diode is therefore left out. In a direct ngspice run with diodes.lib, a 34 by 3 um well holding both varactors gives 43 fF at 0.20 V and 36 fF at 0.90 V. This must be added to C2 of the filter by hand, together with the varactor capacitance on vctrl (127 fF at 0.20 V to 51 fF at 0.90 V, small signal, tt).
