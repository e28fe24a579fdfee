Slow drift of the padding bias
==============================

An open-loop run of the oscillator with its bench loads (tt, schematic, band 4, vctrl 0.45 V, 70 ns from the vco bench's initial condition) fell from 8.0690 GHz at 10 to 16 ns to 8.0527 GHz at 64 to 70 ns, still 1.4 MHz lower with every further 6 ns. The amplitude loop, vb and vsw were steady. The padding bias vpad went from 0.7182 to 0.7099 V over the same time, and the frequency followed it at about 1.8 GHz/V.

vpad was the bottom of a resistor string and had 78 kOhm to ground with about 1.2 pF on it (small-signal, tt), so its time constant was 98 ns. Two things moved it. At start-up the growing swing on the nonlinear padding capacitors pumped charge into the node, so vpad rose from its DC value of 0.705 V to about 0.720 V within 5 ns. While the tank swings, the padding wells also draw a DC current of about 0.1 uA from vpad (measured with vpad held by an ideal source in a test copy, against 0.1 nA without oscillation). Through 78 kOhm this current alone sets vpad about 8 to 10 mV below its DC value, so vpad relaxed over several hundred nanoseconds from 15 mV high to about 8 mV low. With vpad held by the ideal source, the frequency stayed within 0.1 MHz from 10 ns.

The string now only sets a reference node padref, and a unity-gain amplifier (5-transistor, 150 uA from the gt mirror) drives vpad. Its output resistance at vpad is 0.74 kOhm at tt, 1.06 kOhm at ss_hot and 0.55 kOhm at ff_cold, so the DC current of the padding moves vpad by less than 0.1 mV, and vpad settles with a time constant of about 1.7 ns while the tank swings. Three further changes were needed to keep the reference quiet:

* The string runs at 25 uA through 20 kOhm instead of 6 uA through 80 kOhm, so a disturbance on padref dies within about 1 ns.
* The pair gate bias vb has its own 24 uA branch, because the gate current of the pair at start-up moved vb and padref with it.
* The tail device xm3 takes its gate from its own diode (gtail). On gt, the step of the tail node at start-up reached gt through the drain overlap, and the self-cascode sink moved padref about six times as far as gt.

The reference still tracks vdd_vco with a slope near 1.17, because xrx was shortened to 83 kOhm to suit the lower string resistance.

Open-loop runs after the change (schematic, band 4, vctrl 0.45 V, 76 ns, the frequency in 6 ns windows):

==========  ============  ==============  ==============  ================
corner      vpad          10 to 16 ns     70 to 76 ns     spread after 10 ns
==========  ============  ==============  ==============  ================
tt          0.7061 V      8.04597 GHz     8.04598 GHz     0.18 MHz
ss_hot      0.6496 V      7.86952 GHz     7.86943 GHz     0.26 MHz
ff_cold     0.7578 V      8.11897 GHz     8.11903 GHz     0.06 MHz
==========  ============  ==============  ==============  ================

In the same runs the tuning varactors draw 12 nA from vctrl at tt, 8 nA at ss_hot and 17 nA at ff_cold. The vco bench now reports a pushing of -136 MHz/V at tt, -229 MHz/V at ss_hot and -108 MHz/V at ff_cold, against -107, -158 and -97 MHz/V before, and the oscillator takes 0.16 to 0.29 mA more from vdd_vco.

The vco bench measures 15 cycles from 2.6 ns, before the amplitude loop has settled. At band 4 and 0.45 V this reads 30 MHz below the settled frequency at tt, 13 MHz above it at ss_hot and 41 MHz below it at ff_cold. The range rows therefore carry this much uncertainty. The smallest margin is fmax_ghz at ss_hot (33 MHz on the bench).

The depletion padding, its reference string and the padding buffer were later removed, because the padding followed the threshold voltage with temperature (doc/notes/vco-padding-temperature.rst). The inversion padding that replaced them takes its bias from a resistor ratio of vdd_vco and draws no DC current.
