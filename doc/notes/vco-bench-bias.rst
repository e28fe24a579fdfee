vco: band plan follows the bias current
=======================================

The loop bench's open-loop probes at ss_hot (schematic) found band 7 topping out at 7.968 GHz near vctrl 0.9 V, while the vco bench gave fmax_ghz = 8.233 at the same corner. At tt the loop read about 90 MHz below the vco bench, and at ff_cold about 76 MHz above it.

The vco bench fed ibias from an ideal mirror of 0.2635 V over an rppd, which follows the resistor corner. The bias block holds its outputs within about 7% over the corners instead (52.7 uA at ss_hot, 47.7 uA at ff_cold). The padding reference padref sits 20 kOhm times a sink current mirrored from ibias below vdd_vco, and the padding capacitors move the oscillator by about 1.8 GHz per volt of vpad, so the whole band plan shifts with the bias current. With the bias block in the vco bench (a copy run at ss_hot) the bench gave fmin_ghz = 7.311, fmax_ghz = 8.022, span_min_mhz = 145.8 and overlap_min_mhz = 74.8, so range_high is missed at ss_hot.

The vco bench now takes ibias, and the divider and buffer loads their bias, from the bias block, as in the chip. The fix belongs in the oscillator: the padding reference must depend on vdd_vco and a resistor ratio alone, not on the absolute bias current, so that the corner spread of the band plan shrinks back to that of the tank itself.

The padding reference was later removed with the depletion padding. The inversion padding takes vs as a fifth of vdd_vco from five equal rppd units, and the amplitude loop's set point no longer comes from the bias block either (doc/notes/vco-amplitude-temperature.rst).
