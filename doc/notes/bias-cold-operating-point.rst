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

Attempts
--------

The block decks of the command benches now run once more from a power-up transient where their operating point fails, as bench pfdcp already did at the cold crossings: 2 us in 10 ns steps with the supplies ramped over the first 1 us (fumelo/characterise.py, simulate_with_fallback). The deck that starts from the power-up keeps the normal start wherever that works, so the figures elsewhere do not move. Bench model then meets both rows at ss_hot with temp = -40 and coil_q = 12: 4.906 to 5.349 MHz and 59.44 degrees on commit 5ed5623 (run build/me/model_sscold, model), and the power-up also shows that the bandgap starts from zero supply there.

Bench cp is a deck, not a command, and every one of its sweeps starts from scratch. In the clean-clone run of commit a3abf1d it failed at ff_cold on the pump's down sweep at code 15 and on the clamp sweeps, with "trouble with xbias.xq1" (clamp_up_current and pump_up_085 not measured, 776 s of CPU), where it had passed on the first version of the bandgap, whose npn13G2 still ran with self-heating. Bench cp at ff_cold was then run once in each of these ways (commit 48e800b and copies of it, runs build/x/cp_CORNER in scratch copies of the tree):

- A 1 TOhm shunt on every node (rshunt): seven operating points failed, from the first pump code on.
- A nodeset of the bandgap's nodes at their ff_cold values: the second analysis failed.
- A power-up transient operating point (optran with a 1 us supply ramp): it converged, but the pump read no current, because the ramp stays on for the sweeps that follow.
- A transient operating point without a ramp, in steps of 1 or 10 ns: it converged, but code 0 read 378 or 202 uA against 178 uA, so the transient had not settled.
- The KLU solver: one operating point failed at tt before the run was stopped.
- A gmin of 1e-10 S: one operating point failed at ff_cold before the run was stopped.
- Self-heating at 1e-3 of its thermal resistance (selft=1e-3): ss_hot failed at its first operating point with NaN in the npn's temperature limiting, as with full self-heating, while ff_cold had no failure when the run was stopped.

None of them serves, so the design keeps the earlier core and the case stays open (design review R16). The command benches keep the power-up fallback, which the pump's decks at the cold crossings also use. The bandgap needs a form whose operating point every deck finds, and the last two cases point at the npn's thermal node, left with only the model's 1 GOhm to ground when rth is zero, and at its temperature limiting at 125 C.
