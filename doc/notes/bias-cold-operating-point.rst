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

Second round
------------

The bandgap was taken up again with the bias block alone in a deck of its own, its outputs into the diodes of bench cp and an rppd of the filter resistor's size beside it, at the three corners and four crossings (direct ngspice runs, schematic bias), and with bench cp's own deck at ff_cold. That deck was also cut down to an operating-point test, 15 operating points from scratch at codes 0, 5, 8, 11 and 15 with the pump idle, sourcing and sinking. The earlier core needs gmin stepping for 14 of them and the transient operating point for one. Every bandgap below needs the transient operating point for three to five:

- npn13G2 diodes with the thermal terminal tied to vss (npn13G2_5t), so that the thermal node is defined with self-heating on: bench cp met both rows at ss_hot in 133 s of CPU, and at ff_cold the down sweep at code 15 and the clamp sweeps failed again with "trouble with xbias.xq1".
- A two-stage amplifier, whose second stage drives a diode-connected pMOS at pb, so that the only high-impedance node is the first stage's output: Icp R held within -1.5% and +0.9% of tt, and the operating-point test still took five transient operating points.
- The kit's vertical pnp (pnpMPA, 20 um2, base and collector at vss) in place of the npn diodes, with xrb at 199.3 um and xr0 at 20.35 um for its steeper Vbe: Icp R within -0.97% and +0.74% of tt at the corners and crossings, 51.28 uA on ib_cp at tt (commit f34bc9a).
- The same pnp bandgap with the bias block fed to every output but ib_cp, which came from the earlier core: one transient operating point, as with the earlier core. The difficulty lies in the pump solved together with the bandgap's output, not in the bandgap alone.
- Bench cp with a 1 TOhm or 10 GOhm shunt on every node: the first operating point failed with 1 TOhm, and with 10 GOhm the run ended with a mismatch of 20%.
- Bench cp with longer transient operating points (10 us in 10 ns steps, 200 us in 100 ns steps) and with the transient operating point as the only fallback: the wrong currents below remained, and without gmin stepping the first operating point failed at every corner.

Wrong points after a transient operating point
----------------------------------------------

The runs of the pnp bandgap in bench cp read pump currents that were plainly wrong, while every analysis reported convergence. At ff_cold code 0 read 964 uA and code 9 read 2383 uA, against 175 and 450 uA expected from ib_cp, and at tt code 0 read 198 uA against 154 uA. The first analyses of the run (the tap sweep and the idle point) had fallen back to the transient operating point. Every analysis after that converged by gmin stepping to a point with ib_cp at 356 uA, va at 0.25 V and vq at 0.03 V, which no state of the bias block allows (136 uA through xr0 into diodes at 0.03 V). The same sweep run alone, or after a reset, read 450 uA. So after a transient operating point ngspice carries something into the analyses that follow in the same circuit, and they converge to wrong points.

Bench cp now reloads the circuit before every analysis and sets its held levels again (commit bb232a6). With that, the pnp bandgap read 154.0, 393.5 and 744.3 uA at codes 0, 9 and 15 at tt and 137.6, 346.2 and 650.8 uA at ss_hot, in line with ib_cp (runs build/bg/cpr_tt and cpr_ss_hot of that commit), and both rows were met there. At ff_cold the idle operating points still fail outright: the idle point at code 11 and the pfd transient, whose initial point is the idle state, stop with "timestep too small" after gmin stepping, source stepping and the transient operating point have all failed, so vclamp and the clamp rows are not measured. With both switches off, several of the pump's nodes are held only by off devices, and the bandgap's output tips that solve over.

A last form of the bench reached the idle points by continuation instead: upb and dnb followed up and dn through B sources, the idle point at code 11 and the leakage point at 0.85 V came from a sweep of vup down from a sourcing point, and the tap sweep and the pfd transient ran with the pump under test sourcing, which has its own supply and does not load the pfd (commit 3f50d25, runs build/cpc_CORNER). At tt and ss_hot every operating point then converged, with the same currents as above. At ff_cold the sourcing sweep at code 5 failed from its first point at 0.25 V with "trouble with xbias.xq1", after gmin stepping, source stepping and the transient operating point, so the failures move with the bandgap rather than stay with the idle state.

With the reload in place, make crossings on the pnp bandgap (commit bb232a6) ran every bench at the four crossings. Bench model met the bandwidth and phase margin rows at all four, 4.142 to 4.854 MHz and 60.76 to 60.93 degrees, where the earlier core gives 2.775 MHz at ss, -40 C, 1.14 V. Benches cp_offset, vco, div, outbuf and pfdcp gave the same picture as with the earlier core, with the known clamp case at ff, 125 C, 1.14 V. Bench cp alone lost operating points again, at ss, -40 C, 1.14 V, with the clamp rows not measured. Bench cp is therefore the one deck that stands between this reference and the design.

Retuning the earlier core's two resistors instead was also tried, in the bias block alone at the same seven points (direct ngspice runs). Lengths of xrs and xrc exist that keep Icp R within -22% and +20% of tt, inside what the bandwidth window allows, but only in a narrow region where the point at ff, 125 C, 1.14 V moves by tens of percent for a few microns of resistor, so that core was not changed.

Continuous sweep in bench cp
----------------------------

What remained were the from-scratch starts of the pump's sweeps, sixteen codes each way, any of which could fail. Bench cp now reads every code's up and down currents from one sweep of a path source (commit efade7f). Along the path out zigzags over 0.25 to 0.85 V within each code, the code ramps to the next one in ten steps at the end of each zigzag, the bits moving linearly between their values at the two codes, and after code 15 the up switch hands over to the down switch in ten steps before the codes are walked back. The 725 points start from one operating point (code 0, sourcing, 0.25 V), and each later point starts from the one before. The idle points are reached by continuation as above, and the circuit is reloaded before every other analysis.

With the pnp bandgap this form read the same currents as the reloaded form where both worked (codes 0, 9 and 15 at 153.99, 393.51 and 744.25 uA at tt, mismatch 0.069%), and it found every point at tt, ss_hot and ff_cold, with one transient operating point inside the path sweep at ff_cold (runs build/cpq_CORNER). Both rows of bench cp are met at the three corners, and at ss_hot_bcs and ff_1v14_125c among the crossings. The bias block therefore takes the pnp bandgap.

At the two cold crossings with slow passives the path still breaks. At ss_1v14_m40c the point at vpath = 615 fails (dn, between codes 5 and 4, "trouble with node xbias.ng"), and at ff_cold_wcs the point at 454 (dn, between codes 12 and 11), after gmin stepping, source stepping and the transient operating point, so the rest of the path and the clamp rows are lost there (make crossings, bench cp of commit e6b48a5). Half steps and 500 newton iterations a point moved the failures only to 522 and 453.5. The case is listed as crossing_cp_points.
