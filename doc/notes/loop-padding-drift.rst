loop: oscillator drift after start-up
=====================================

The first closed loop on transistors (bench loop, tt, schematic) did not lock. Over 48 reference cycles the phase error grew from 20 ps to 169 ps, with fb lagging, while vctrl rose from 0.556 to 0.788 V. The run ended with freq_error_ppm = 230.6 and phase_error_ps = 169.4. The loop kept pulling the frequency up, but the oscillator's free-running frequency kept falling under it.

An open-loop copy of the same deck, run for 60 ns with the pump off, showed the oscillator falling from 8.004 GHz (2 to 6 ns) to 7.955 GHz (56 to 60 ns) at a constant amplitude of 0.43 V. The drift followed the padding-varactor bias vpad, which sagged from 0.35 V to 0.326 V. vpad is fed through about 36 kOhm of rppd into the wells of the padding pMOS capacitors, a time constant near 40 ns. The padding capacitors change with vpad at about 1.9 GHz/V. The short open-loop runs that preset vctrl (2 to 8 ns) therefore measured a frequency that the oscillator did not keep. The same node explains most of the supply pushing of the oscillator, because vpad follows only part of a vdd_vco step.

With vpad held by an ideal source in a copy of the cells (a diagnostic only, never in the IP), the loop run gave the result recorded in the README's table. The fix belongs in the oscillator: the padding bias must settle within a few nanoseconds and follow vdd_vco.

The padding bias was then referred to vdd_vco through a self-cascode sink for the supply pushing, which left vpad on a high-impedance node. At tt the open-loop drift shrank to 20 MHz over 66 ns (8.009 to 7.989 GHz, vpad 0.720 to 0.701 V), still falling at the end of the run. At ss_hot the loop bench (schematic) ran away: vctrl rose from 0.52 to 0.86 V over 48 cycles while the tank stayed near 7.99 GHz, so the drift cancelled about 80 MHz of tuning, and the run ended at 1811 ppm and 231 ps. The divider counted exactly 32 tank cycles for every fb period throughout, so the fault is in the oscillator alone.
