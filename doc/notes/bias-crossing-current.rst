Bias currents at the crossings
==============================

The bias core adds a PTAT current from the 8:1 pair to a VGS current through xrc, and the sum follows the rppd corner. Along the three corners of the specification the two trends cancel, and ib_cp reads 51.3, 52.8 and 47.8 uA at tt, ss_hot and ff_cold (bench cp, schematic). At the crossings they add instead. Bench cp read 70.9 uA at ff, 125 C, 1.14 V with the fast resistors, 38% above tt, and 30.1 uA at ss, -40 C, 1.14 V with the slow resistors, 41% below (schematic, --corner ff_cold and ss_hot with --at). Every block fed from the bias block sees the same shift.

For the pump this moves the code table by the same ratio: 222 to 1012 uA at the fast, hot crossing and 88 to 426 uA at the slow, cold one, against 154 to 743 uA at tt. The calibration chooses the code from the oscillator's gain on the assumption of the nominal table, so the loop gain at those crossings lands 38% above or 41% below the placement value, outside its window of -25% to +33%. The clamp still trips at both crossings, at 0.832 V against a vclamp of 0.877 V at the fast, hot one and at 0.982 V against 1.005 V at the slow, cold one (code 15).

This is not fixed. The core cancels temperature against the resistor corner only where the two move together, and a core that holds over both would change the bias of every block fed from it. The case is listed as open.

Bandgap reference tried
-----------------------

A current-mode bandgap on npn13G2 (note Bandgap reference of the bias block) read 47.5 uA on ib_cp at ss, -40 C, 1.14 V, 55.5 uA at ff, 125 C, 1.14 V and 47.5 uA at ff, -40 C, 1.26 V with the slow passives, and held ib_cp times the filter's resistor within -1.5% and +1.0% of tt at the three corners and four crossings (benches cp and model, commit a80aa94, schematic bias). Bench model then gave 3.173 to 4.569 MHz and 60.92 degrees at the third point, where this core gave 2.874 MHz. Its operating point could not be found in bench cp at ff_cold (note Operating point of the detector deck at ss, -40 C with the bandgap), so the design keeps this core and the case stays open.
