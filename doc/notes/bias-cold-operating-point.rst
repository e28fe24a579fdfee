Operating point of the detector deck at ss, -40 C with the bandgap
===================================================================

With the bandgap reference in the bias block, bench model fails at ss_hot with temp = -40 and coil_q = 12, the point of the rows bandwidth_ss_cold_low_supply and phase_margin_ss_cold_low_supply (run build/h/model_ss_hot of commit a80aa94, schematic bias, extracted pfdcp). Its detector deck for code 6 (the bias block, both clock buffers and pfdcp at 1.14 V) finds no operating point. Direct Newton iteration, both kinds of gmin stepping and source stepping fail, and the transient operating point stops with "timestep too small" at xq1. The same detector deck with the earlier bias block converges at once, and so does the new bias block in a deck of its own with diode loads (direct ngspice runs of the saved deck at the same corner).

Cutting the deck down located the cause in the bandgap's amplifier but not in any one device:

==========================================================  ===============
deck, ss, -40 C, 1.14 V, wcs                                operating point
==========================================================  ===============
bias block alone, diode loads                               converges
bias block with clock buffers, no pfdcp                     converges
bias block and pfdcp, no clock buffers                      transient only
whole detector deck                                         fails
whole deck, 1e-12 S shunt on every node (rshunt)            source stepping
whole deck, itl1 = 1000                                     fails
whole deck, outputs and core on the earlier core's gate     fails
whole deck, amplifier and start-up removed                  converges
whole deck, start-up removed                                fails
whole deck, amplifier tail from the earlier core            fails
whole deck, input pair four times wider                     fails
whole deck, resistor tail, amplifier self-bias removed      fails
whole deck, amplifier through an nMOS into a pMOS diode,     converges
tail from the earlier core
==========================================================  ===============

The amplifier breaks the convergence even when its loop is open and the core and outputs hang on the earlier core's gate, and the pump's nodes then fail as they do at the cold crossings, where only off devices drive some nodes (note Blocks at the crossings). The crossings' configuration adds the 1 TOhm node shunt for that reason, and with it bench model meets both rows at ss_1v14_m40c, which is the same process, supply, temperature, passives and coil Q: 4.995 to 5.445 MHz and 59.42 degrees (run build/h/x/ss_1v14_m40c/model, model).

The last variant drives a diode-connected pMOS at pb through an nMOS whose gate is the amplifier's output, and takes the amplifier's tail from the earlier core, so that no node of the bandgap is left to off devices alone. It converged at once in the same deck, but its output then sits at the nMOS's gate voltage and not level with the load's diode, and va and vb stood 7 mV apart at tt and up to 19 mV at the crossings, which spread Icp R by -14% to +8% (direct ngspice runs of the bias block with diode loads). It was not kept.

This is not fixed. The locked configuration has no node shunt, so the two rows are not measured there until either the deck or the bias block converges without it.
