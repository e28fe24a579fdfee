Bias currents at the crossings
==============================

The bias core adds a PTAT current from the 8:1 pair to a VGS current through xrc, and the sum follows the rppd corner. Along the three corners of the specification the two trends cancel, and ib_cp reads 51.3, 52.8 and 47.8 uA at tt, ss_hot and ff_cold (bench cp, schematic). At the crossings they add instead. Bench cp read 70.9 uA at ff, 125 C, 1.14 V with the fast resistors, 38% above tt, and 30.1 uA at ss, -40 C, 1.14 V with the slow resistors, 41% below (schematic, --corner ff_cold and ss_hot with --at). Every block fed from the bias block sees the same shift.

For the pump this moves the code table by the same ratio: 222 to 1012 uA at the fast, hot crossing and 88 to 426 uA at the slow, cold one, against 154 to 743 uA at tt. The calibration chooses the code from the oscillator's gain on the assumption of the nominal table, so the loop gain at those crossings lands 38% above or 41% below the placement value, outside its window of -25% to +33%. The clamp still trips at both crossings, at 0.832 V against a vclamp of 0.877 V at the fast, hot one and at 0.982 V against 1.005 V at the slow, cold one (code 15).

The core cancels temperature against the resistor corner only where the two move together, so the current outputs now come from a bandgap reference instead (below), and this core feeds only the fold reference, the clamp level and the top tap.

Bandgap reference
-----------------

A current-mode bandgap on the kit's vertical pnp (note Bandgap reference of the bias block, commit f34bc9a) now drives the current outputs. It holds ib_cp times the filter's resistor within -0.93% and +0.75% of tt at the three corners and four crossings (bench cp, and the resistor from a deck of the bias block alone), and bench model gives 4.142 to 4.854 MHz and 60.76 to 60.93 degrees at the four crossings (make crossings), where this core gave 2.775 MHz at ss, -40 C, 1.14 V. A first version on npn13G2 (commit a80aa94) held the current as well, but bench cp could not find its operating points (note Operating point of the detector deck at ss, -40 C with the bandgap).
