Divider chain at the slow, cold crossing
========================================

At ss, -40 C and 1.14 V the divider bench divides 7 GHz correctly and fails from 8 GHz, so fmax_ghz reads 7 against the 9.0 GHz of divider_speed (make crossings on b25d29a and an earlier run div_ss_cold, schematic, with the bias block feeding cml_div2 at 30 uA). The chain cannot follow the oscillator at that crossing, and the loop cannot lock there. Before the bias block fed the divider the same crossing gave 7.5 GHz on a finer grid (cml2cmos: too little gain above 4 GHz at ss_hot).

cml_div2 is not the stage that fails. A hand run of the same deck at 8 GHz, read from 6 to 10 ns, gave the swings below.

================================  ===================  =================
node                              swing                time above 0.57 V
================================  ===================  =================
cml_div2 output, differential     1.04 V peak to peak
converter pair output (pan)       0.41 to 1.07 V       62 %
first inverter (ap)               0.35 to 0.82 V       52 %
second inverter (bp)              0.34 to 0.85 V       51 %
third inverter (cp)               0.19 to 0.89 V       49 %
pre-driver (dn)                   0.22 to 1.18 V       60 %
converter output (clk4g)          -0.06 to 0.99 V      33 %
================================  ===================  =================

The self-biased inverters have a gain near 1 at 4 GHz at this crossing, so the swing only reaches 1.05 V at the output, and the last two stages turn the remaining unbalance into a clock that is high for a third of its period and never reaches vdd. The first tspc_div2 then gets about 80 ps of a weak high phase. Its node b falls only to 0.375 V before the precharge, c stays below 0.13 V, and q1 stops after three edges.

Three kinds of change to the last stages of cml2cmos were tried in hand runs of the deck of run div_ss_cold with its cells edited. None raised fmax_ghz.

=============================================================  ========  ====
change                                                         fmax_ghz  CPU
=============================================================  ========  ====
pull-ups xmp5 to xmp8 at 6 um (from 4 um)                      7         41 s
pull-ups xmp5 to xmp8 at 8 um                                  0         20 s
pull-ups of the output driver and its twin (xmp7, xmp8), 6 um  7         54 s
pull-ups of the output driver and its twin (xmp7, xmp8), 8 um  7         49 s
pull-downs xmn7 and xmn8 at 1.5 um (from 2 um)                 7         52 s
=============================================================  ========  ====

At 8 um in all four stages the pre-driver was loaded so much that 7 GHz failed too. The duty of the output is therefore not set by the driver alone but by the gain of the whole inverter chain. A chain that holds at this crossing needs more gain per stage at 4 GHz, for example a second differential stage ahead of the inverters so that they are driven from rail to rail, and that change must be checked at all three corners. It is not made here, and the case is listed in signoff/pending.
