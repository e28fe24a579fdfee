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

Second CML stage
----------------

The chain now halves the clock twice in CML before the converter, so cml2cmos works at 2 GHz, and three tspc_div2 follow it to keep the ratio of 32. The second stage is cml_div2_low, which is cml_div2 with 1.2 kOhm loads in place of 600 ohm. Both mirror references hang on ib_div, and xmodiv in the bias block is twice the unit width, so that the 8 GHz stage keeps its current.

A second cml_div2 with its own 600 ohm loads did not divide. The first stage's outputs swing about 0.34 V single-ended, half the swing of the tank stand-in, and the second stage's latches settled into a linear ring whose differential output decayed to zero. Bench div gave fmax_ghz 8 at ss_hot and 0 at ss, -40 C, 1.14 V (runs div_ss_hot and div_ss_cold before they were rerun on the present chain). Hand runs of the bench deck failed at 9 GHz at ss_hot with an ideal 20 or 35 uA reference into the second stage, and at 7 and 9 GHz at the cold crossing with xmodiv at three and four times the unit or with a 12 or 20 uA reference. With 900 ohm loads the cold run at 9 GHz still gave only two fb edges, and with 1.2 kOhm loads both corners divided at 9 GHz.

The bench now kicks the two latch pairs with short current pulses instead of an .ic. An .ic on the first stage's outputs charges the second stage's coupling capacitors unequally, and as they recovered over about 4 ns the fb period moved by more than 1% (hand run, ss_hot, 7 GHz). The transistor deck of bench loop is kicked the same way.

Bench div on the schematic with xmpass of cml_div2_low at 1 um, runs div_tt, div_ss_hot, div_ff_cold and div_ss_cold:

============  ========  ======  ===========  ========  ======
corner        fmax_ghz  before  idiv_ma      delay_ps  cpu_s
============  ========  ======  ===========  ========  ======
tt            10        12      4.48         535.4     130.2
ss_hot        10        10      3.71         730.0     130.1
ff_cold       10        12      5.09         409.0     133.4
ss_1v14_m40c  10        7       2.84         767.2     127.1
============  ========  ======  ===========  ========  ======

The current and delay are read at 8 GHz. The bench's grid has no point between 10 and 12 GHz, so the loss at tt and ff_cold is less than 2 GHz and may be none. The divider row now holds at the slow, cold crossing with 1 GHz to spare.

Whole deck
----------

The standby runs (then bench standby, now part of bench relock) met their rows at 125 C on this chain (whole deck, extracted pfdcp, runs standby_tt, standby_ss_hot and standby_ff_cold). The figures before the change come from the same bench on the chain with one CML stage.

=========  ==================  ============  ====================  ============  ======
corner     standby power (uW)  before        wake margin (x)       before        cpu_s
=========  ==================  ============  ====================  ============  ======
tt         1969.4              1899.9        34.54                 43.7          452
ss_hot     1492.0              1440.5        19.88                 30.5          419
ff_cold    2906.2              2813.9        74.92                 110.5         441
=========  ==================  ============  ====================  ============  ======

The standby power rises by 52 to 92 uW because the doubled ib_div leg stays on in standby and flows through both mirror references. At ff_cold this leaves 94 uW below the specification's 3000 uW. The wake margin falls because the restart time is read against the tank's state in the 2 ns before the release, which now comes later. The first comparison reads -2741.4, -2787.1 and -3081.1 ps, and wake_first_phase stays unmet.

At ss_hot the bench first stopped with no figures, because the second divider had not begun to divide by the release 21 ns after run. The bias of both dividers' clocked tails is pulled to ground in standby and rises for some 20 ns after run. In a hand run of that wake deck the first divider began to divide at 18.5 ns, and the second one fell back to its balance point once the noise sources ended at the release. With the release at 30 ns the second divider divided from 27.6 ns, and the bench now releases at 40 ns (standby_ss_hot, dividing from 27.64 ns). At tt and ff_cold the release at 21 ns had been enough (standby power 1969.4 and 2906.2 uW, wake margin 40.29 and 76.3).

Bench loop at tt failed with xmpass of cml_div2_low at 1 um (run loop_tt, 986 s of CPU). The transistor run's fitted step was -2.83 ps, outside the 5 to 15 ps that the bench accepts. The delay from a tank edge to the fb edge that it causes fell by 15.5 ps between the fb edges at 5.6 and 53.6 ns, so the chain drifted while the loop settled. A 60 ns hand run of the bench div deck at tt showed the same drift with a time constant near 13 ns, as the bias node of the second stage's clocked tails rose from 0.600 to 0.626 V through the pass switch, which the body effect leaves nearly off. With the tails' bias resistors cut from 21 kOhm to 5 kOhm the drift over the last ten cycles fell only from 4.2 to 2.8 ps, and with xmpass at 10 um it fell to 1.5 ps, so xmpass is now 10 um.

With xmpass at 10 um bench div gives 9 GHz at tt and 10 GHz at ss_hot, ff_cold and ss_1v14_m40c (runs div2_tt, div2_ss_hot, div2_ff_cold and div2_ss_cold, 94.7, 146.7, 149.5 and 145.9 s of CPU). The standby figures are those of the table above except the first comparison (-2993.8, -2805.6 and -3081.5 ps) and the wake margin at ss_hot (19.14), with 488, 461 and 485 s of CPU (runs standby_p10_tt, standby_p10_ss_hot and standby_p10_ff_cold). Bench loop at tt meets its rows (run loop_p10_tt, extracted pfdcp, 1157 s of CPU).

=======================  ======  ======
figure                   now     before
=======================  ======  ======
lock_tt (ppm)            12.34   9.44
lock_tt_phase (ps)       1.566   1.59
power (mW)               18.007  16.42
loop_count (cycles)      320     320
loop_correction (ps)     6.91    7.56
agreement (%)            15.82   10.54
=======================  ======  ======

The agreement is now set by the transistor run (15.82 %, against 3.96 % before), so it is 4.2 points inside its row. The loop was run at tt only, and relock and the other corners of the loop were not run on this chain.
