Isolated well for the padding left out
======================================

The inversion-mode padding (see the note "Temperature drift of the padding") was first drawn with its body in an isolated p-well, the kit's isolbox with the p-well at the channel bias vs, the n-ring at vdd_vco and the substrate at vss, so that no terminal of the padding would see more than the gate to channel voltage.

In the first transient (band 3 at 0.55 V, tt at 125 C, schematic, test copy of the oscillator with the vco bench's loads) the frequency crept upward by 90 MHz over 27 ns. The averaged vs was -4.9 V in the first nanosecond and -0.04 V after 27 ns, against 0.24 V set by its divider. A DC operating point of the divider and the isolbox alone gave vs = -8.6 V at 27 C, -7.1 V at -40 C and -8.0 V at 125 C with 0.4 to 1.2 mA from the supply. The isolbox model of the kit is marked as an initial model for reverse bias only, and it does not hold its well at a positive bias in ngspice.

The padding body is therefore tied to vss, as for any other nMOS of the block. Its channel is inverted at the tank peak, so the oxide carries the gate to channel voltage and the depletion layer under the channel carries the rest of the gate to substrate voltage. The vco bench counts the padding's oxide voltage from gate to channel, and prints the tank peak (gate to substrate) as tank_peak_max_v.
