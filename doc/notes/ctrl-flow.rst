The controller in the stock flow
================================

Hold repair against a setup margin
----------------------------------

A trial of the flow at 40% utilisation (make in build/flow) found 982 endpoints with hold violations after the clock tree and inserted 1,082 buffers to clear them, which added 11.8% to the cell area. Most of these were short paths inside one domain that already met hold at the fast corner.

The constraints applied their 0.2 ns clock uncertainty to hold as well as to setup, and the flow added a hold margin of 0.15 ns on top. The uncertainty is now 0.2 ns for setup and 0.05 ns for hold, with a hold margin of 0.05 ns in the flow. The first run of bench flow had 13 endpoints to repair at the same stage.

Detailed routing time
---------------------

In that run, at 50% utilisation with abutted cells, pin access took 148 s of wall time (293 s of CPU on two threads) in global routing. The first detailed-routing iteration then took 21 minutes of CPU and left 3,624 violations, almost all of them spacing and shorts on Metal2, and the second took 16 minutes and left 1,710. That run was stopped there.

The cells' Metal1 pins are reached only through Via1. A Via1 landing pad on Metal2 is 0.29 um wide, so two pads on neighbouring 0.48 um tracks are 0.19 um apart against a spacing of 0.21 um, and Metal2 must also meet its minimum area of 0.144 um2 at every pad. Where cells abut, the router has to move one of every such pair, and it converges slowly.

Every cell is now placed with one free site on each side (CELL_PAD_IN_SITES_GLOBAL_PLACEMENT and CELL_PAD_IN_SITES_DETAIL_PLACEMENT of 1) at 40% utilisation. Pin access then took 15 s. Detailed routing still left 3,044 violations after its first iteration, again mostly on Metal2, and took 2,501 s of CPU to reach none, 78% of the 3,216 s of the whole bench (run fumelo.sim.flow.prev).

The global router now also derates Metal2 by 0.5 instead of 0.3, so that fewer of its wires are planned on the layer that the pin pads crowd. The first iteration then left 2,538 violations and the second 592, and detailed routing took 1,731 s of CPU. The bench took 2,467 s, with the slacks within 30 ps of the run before (run flow_m2). Under signoff the same configuration gave the same figures in 2,063 s of CPU and 23 minutes on two cores (run fumelo.sim.flow). This is still well above the aim of about 15 CPU-minutes for the bench.

Global density of the block
---------------------------

The flow's DRC deck (sg13g2_minimal.lydrc, run by `make drc` on the final GDS) reports 8 violations on the routed block, all of them global density rules: Activ, Metal1 to Metal4, and the filler coverage of Metal1 to Metal3. A KLayout area count on the GDS of run flow_m2 over the 605 um square block gives the following densities, fill included, against a lower bound of 35%.

======== ========
Layer    Density
======== ========
Activ    29.7%
Metal1   22.0%
Metal2   15.7%
Metal3   17.4%
Metal4   28.3%
Metal5   36.1%
======== ========

The platform's metal fill places 2 um by 5 um shapes 1 um from any other metal, so none fit between the Metal1 rails of a 3.78 um row and few fit among the short Metal2 and Metal3 wires. Activ filler must keep 1 um from NWell, which covers half of every row. Inside the core the cells and fill cells give 33.7% Activ and 24.4% Metal1 (run fumelo.sim.flow.prev), and the empty 17.5 um ring outside the core lowers the block's figure further. The kit's own filler script (scripts/filler.py of the KLayout technology) was run on the final GDS in batch mode and left it unchanged.

A finer fill was tried by hand on the routed block of run fumelo.sim.flow.prev (density_fill on 5_route.odb, shapes of 2 to 5 um kept 0.6 um from other fill and 0.5 um from other metal, the kit's limits being 0.6 and 0.42 um). Fill and drawn metal then covered 37.4% of Metal1, 25.5% of Metal2, 28.6% of Metal3, 55.5% of Metal4 and 60.2% of Metal5, just over the upper bound of 60%. Metal2 and Metal3 hold almost all of the routing, and the gaps between their wires are mostly narrower than a 2 um fill shape and its clearances, so fill alone cannot bring them to 35%. Activ is not filled by the flow at all.

The rule is not met, and row logic_route stays open with its figure.

Status register crossing
------------------------

The flow's constraints bound every path between clk_ref4 and clk_fb4 by one period, which also covered a path that had no synchroniser: the STATUS register loaded the locked output, which the watchdog clears directly from the clk_fb4 domain, into its clk_ref4 read register. The register now reads loop_locked gated by the watchdog flag after its two-flop synchroniser (rtl/ctrl.sv), while the locked output keeps the direct path that must act when clk_ref4 has stopped. The logic bench still passed (run logic_cdc, 0 failures), and bench flow on the changed RTL gave 4.242 ns of setup slack (slow) and 0.068 ns of hold slack (fast) with 10,492 cells and the same 8 density violations (runs flow_cdc and ci7).
