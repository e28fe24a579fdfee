PFD reset timing against input skew
===================================

The net charge of one reference cycle must grow with the skew of fb behind ref at the pump's DC current. With the phase detector in analog/pfd.sp it grows 3.4 times faster near the static offset (detector deck, tt, code 0, out 0.495 V, schematic: 519 uA against 152 uA), which raises the loop gain by the same factor. Two causes were found on the schematic, and a reworked detector that removes both is described below. The reworked detector is not in analog/pfd.sp, because with its true gain the pump's charge at zero skew and the loop's static phase error need work first (see Pump offset below and the section Third attempt of the note Model: gain of the phase detector and pump). Its netlist is kept at the end of this note. A revision of its output chain, described under Pulse widths against skew, lowered the charge slope further, but with the dummy follower of the pump it moved the pump offset at ss_hot, code 0 and out 0.85 V to 16.7 ps against the 15 ps row (cp_offset, schematic).

Cause
-----

The flip-flop node y (yu, yd) falls at the clock edge and rises once the reset has pulled x low. A probe of the detector deck (tt, code 0, out 0.55 V, schematic) timed every node of the old detector against skew:

=========  ===================  ===============  ===============  ==============
skew (ps)  reset after later y  y widths (ps)    up, dn (ps)      later dn peak
=========  ===================  ===============  ===============  ==============
0          65.5                 141.2, 141.2     99.9, 99.9       1.18 V
10         61.3                 146.9, 136.9     111.3, 90.3      1.13 V
20         58.4                 153.9, 134.0     124.2, 83.3      1.08 V
80         56.0                 211.2, 131.6     203.9, 77.0      0.76 V
=========  ===================  ===============  ===============  ==============

At y the two pulses end together, so their widths differ by exactly the skew. The reset NOR of weak series PMOS stacks fires 9.5 ps sooner when one input has settled long before the other. At zero skew the middle nodes of both stacks are still at vdd from the previous reset, so the precharge does not speed up the reset. The delay grows at zero skew because both y inputs fall together with 45 ps edges, and then each stack conducts only through two partly-on devices.

The larger effect is in the output path. It took 155 ps from y to a rising up but 115 ps to a falling one, because qu drove qub, the pass gate and the upb driver (a fanout near 4) from a slow y edge. A y pulse of 141 ps came out as 100 ps, and the shorter pulse of a pair lost more width and height than the longer one. At 10 ps of skew the y widths differ by 10.0 ps but up and dn by 21.0 ps, and the pump then delivers the charge of the output widths. The later pulse at dn reached only 0.76 V at 80 ps of skew.

Reworked detector
-----------------

The reworked detector keeps the input buffers, the enable inverter, the dynamic flip-flops and the ports. Its changes are:

- Each y node drives a small detection inverter (tu, td), the first stage of its output chain and a pass gate, and its pull-down stack is 12 um wide.
- The reset is detected by a NAND of tu and td with mirrored 8 um NMOS stacks and 1 um PMOS restore devices. Its inputs are sharp, so its delay after the later edge hardly depends on when the earlier one arrived.
- The NAND output (rstb) pulls y high directly through an 8 um PMOS and opens a third device in the y pull-down stack, so that the two never fight. An inverter of rstb still pulls x low before rstb is released.
- The up and upb chains split at y (inverter, inverter and driver for up, pass gate, inverter and driver for upb), with 16 um and 8 um drivers for the 60 fF of switch gates. The first two stages of each chain are skewed to start the pulse late and end it promptly, which sets the overlap at 104.6 ps at tt (135.4 ps with balanced stages). For the later pulse at 60 ps of skew, dn peaks at 1.28 V and dnb falls to -0.03 V (probe of the detector deck, tt, code 0, out 0.55 V, schematic), so the switches see full swing. The skewed stage before the dnb driver reaches only 0.92 V there.

The table lists the reworked detector in the detector deck (schematic, out 0.55 V). The slope is a straight line through the points within about 20 ps of the zero crossing. The DC current is the mean of up and down at the same code and out voltage. The overlap is the later pulse's width at 150 ps of skew, and the spread is its largest difference from that value over every skew run.

=======  ====  ==========  =====  ===========  ============  ===========  ===========
corner   code  slope (uA)  ratio  DC (uA)      overlap (ps)  spread (ps)  offset (ps)
=======  ====  ==========  =====  ===========  ============  ===========  ===========
tt       0     193.5       1.26   153.7        104.6         6.2          3.6
tt       7     422.2       1.34   314.9        104.4         6.2          7.7
tt       15    1032.6      1.39   742.9        104.0         6.1          10.6
ss_hot   0     193.5       1.24   156.5        144.1         4.3          9.4
ss_hot   7     405.7       1.28   316.9        143.8         4.3          11.9
ss_hot   15    990.7       1.34   740.6        143.2         4.2          11.6
ff_cold  0     193.3       1.31   147.3        77.0          5.6          -2.6
ff_cold  7     359.6       1.19   303.1        76.9          5.6          4.8
ff_cold  15    947.7       1.32   717.8        76.6          5.5          7.9
=======  ====  ==========  =====  ===========  ============  ===========  ===========

At tt and code 0 with out at 0.30 and 0.85 V the slope was 101 and 139 uA against 141 and 157 uA (ratios 0.72 and 0.88), with overlaps of 99 and 98 ps and a spread of 7.1 ps. The same runs with the old detector at tt gave ratios of 3.43 (code 0, out 0.495 V), 3.50 (code 7) and 3.68 (code 15, both at 0.55 V), with overlaps of 75 to 78 ps and spreads of 23 to 24 ps. The code 0 charge of the reworked detector at tt and out 0.55 V:

=========  ===========  ========  ========
skew (ps)  charge (fC)  up (ps)   dn (ps)
=========  ===========  ========  ========
-150       -21.97       104.6     258.8
-20        -4.76        98.3      120.8
-10        -3.01        101.1     112.4
0          -0.61        105.7     105.7
10         1.08         112.4     101.2
20         2.88         120.8     98.4
150        18.61        258.9     104.6
=========  ===========  ========  ========

Up and dn now differ by close to the skew (11.2 ps at 10 ps). The remaining excess of the slope over the DC current comes from the pump's switching near zero skew, since beyond 20 ps the charge grows at 121 uA, below the DC current.

At large skews and frequency offsets (the detector deck's circuit run for 37 ns and 82 ns, tt, code 0, out 0.55 V, schematic) every reference cycle gave one up and one dn pulse at skews of ±1, ±2, ±3 and ±3.9 ns. The flip-flops release y when their clock falls, so the detector wraps at half a reference period, as before. With fb 10% slower than ref the net charge over 20 reference cycles was +449 fC, and with fb 10% faster it was -477 fC.

Pump offset
-----------

The testbench cp_offset with the reworked detector (schematic) gave the offsets below, in ps, against 15 ps. The ss_hot run was stopped after code 0.

=======  ====  =========  =========  =========
corner   code  0.30 V     0.68 V     0.85 V
=======  ====  =========  =========  =========
tt       0     -34.9      10.2       15.9
tt       8     -7.2       9.3        8.7
tt       15    7.7        10.4       8.8
ss_hot   0     -25.7      15.4       33.0
ff_cold  0     -44.7      5.7        11.4
ff_cold  8     -13.2      6.3        6.2
ff_cold  15    -1.5       7.6        6.2
=======  ====  =========  =========  =========

The cause is mainly the pump's charge at zero skew. At code 0 and out 0.30 V the detector deck (tt, schematic) gave +4.17 fC at zero skew with the reworked detector and +3.38 fC with the old one. The old detector's slope of 410 uA turned this into -8.3 ps, while the true slope of 101 uA turns it into -37.9 ps. At out 0.85 V the charges were -2.62 fC and +0.12 fC, so there the sharper edges of the reworked detector add to it. The excess gain of the old detector therefore hid a pump offset of about 4 fC at code 0. At 0.30 V this charge hardly depends on the overlap or the drive strength of the detector. A variant with 88 ps of overlap gave +4.08 fC (0.30 V) and -2.67 fC (0.85 V), and one with 10 um and 5 um output drivers gave +3.87 fC and -1.35 fC (same deck and corner). A detector whose slope is close to the DC current meets the 15 ps row at code 0 only if the pump's zero-skew charge stays within about 2 fC (15 ps at 141 uA) at every out voltage. The reworked detector can go into analog/pfd.sp once the pump meets that.

Pulse widths against skew
-------------------------

Up minus dn must grow exactly with the skew, and upb and dnb must follow up and dn, because the pump steers its current by both. In the reworked detector the difference still grew 1.09 to 1.12 times the skew, and that of the complements 1.27 to 1.34 times. Each stage that shortens the pulse does so with a slow leading edge, and in a pulse of about 100 ps that edge has not settled when the trailing edge arrives. The later and shorter pulse of a pair therefore loses more width than the earlier one. A probe of the detector deck (tt, code 0, out 0.30 V, schematic, pump with an ideal dummy) gave the widths at half supply below, where each node's width at zero skew is followed by the difference of the up and down pulses.

=========================  ============  ===============  ===============
node (up, down)            width (ps)    diff at 10 ps    diff at 20 ps
=========================  ============  ===============  ===============
yu, yd                     154.6         10.5             21.2
qu, qd                     127.9         10.8             21.8
qub, qdb                   111.0         11.5             22.8
up, dn                     106.4         11.2             22.4
yup, ydp (pass gate)       146.9         10.1             20.7
qupb, qdpb                 112.6         13.5             27.1
upb, dnb                   105.9         13.6             26.8
=========================  ============  ===============  ===============

The stage before the complement drivers (4.5 um and 3.7 um) peaked at only 0.91 to 0.98 V in the later pulse and caused most of the error of the complements. The y nodes add about 5%, because the later y has not quite reached ground when the reset pulls it up. The same detector with 30 fF or 60 fF capacitors in place of the pump gave 1.10 and 1.14 for up and dn and 1.26 and 1.28 for the complements, so the error lies in the detector and not in the pump's gate load.

The revision had the sizes below. The faster pull-down of qu ends the pulse sooner without touching its slow leading edge, which leaves room in the overlap for the stronger leading edges of qu and qub.

===============  ==========  ==========  ===========================================
device           before      revision    purpose
===============  ==========  ==========  ===========================================
xmu14, xmd14     none        0.3 um      holds y at ground once tu or td has risen
xmua1p, xmda1p   3.2 um      3.6 um      leading edge of qu, qd
xmua1n, xmda1n   2.35 um     5 um        trailing edge of qu, qd
xmua2n, xmda2n   3.2 um      4.5 um      leading edge of qub, qdb
xmub3p, xmdb3p   4.5 um      5.5 um      leading edge of qupb, qdpb
xmub3n, xmdb3n   3.7 um      4.2 um      trailing edge of qupb, qdpb
===============  ==========  ==========  ===========================================

The same probe gave the following (code 0, out 0.30 V, schematic, ideal dummy). The factors are straight-line fits of the width differences over skews of -40 to 40 ps. The lead is the time by which upb falls before up rises and rises before up falls, at zero skew.

=========================  ==============  ==============  ==============  ==============
figure                     before, tt      revision, tt    rev., ss_hot    rev., ff_cold
=========================  ==============  ==============  ==============  ==============
up - dn at 10, 20, 40 ps   11.2 22.4 43.4  10.7 21.5 42.3  10.7 21.5 42.5  10.5 21.5 41.8
up - dn against skew       1.094           1.062           1.066           1.051
upb - dnb against skew     1.266           1.184           1.203           1.150
upb lead (ps)              11.8, 12.4      10.6, -5.2      15.9, -7.4      6.2, -2.7
upb width - up width (ps)  -0.5            15.8            23.4            9.0
=========================  ==============  ==============  ==============  ==============

The error of up minus dn fell from 9% to 6% at tt, and that of the complements from 27% to 18%. Neither meets 3%. The complements are now 9 to 23 ps wider than up and dn and enclose them. A variant that ended the complements as promptly as up and dn (qupb pull-down 6.5 um) gave a steeper charge slope (last row of the table under Variants that failed).

Charge slope
------------

The detector decks of the sweep (pump with an ideal dummy, schematic, skews of -150, -40, -20, -10, 0, 10, 20, 40 and 150 ps) gave the ratios of charge slope to DC current below. The offset is the skew of zero net charge. The figures before the change come from the same decks, at tt and code 0 with skews of -20 to 20 ps only, and the overlap is the later pulse's width at 150 ps of skew.

=======  ====  =======  ======  ========  ==========  =====  ======  ========  ========
corner   code  out (V)  ratio   offset    slope (uA)  DC     ratio   offset    overlap
                        before  before                (uA)           (ps)      (ps)
=======  ====  =======  ======  ========  ==========  =====  ======  ========  ========
tt       0     0.30     1.291   -9.55     149.7       141.0  1.062   0.36      103.7
tt       0     0.45     1.352   1.14      178.2       149.5  1.192   3.67      103.4
tt       0     0.55     1.450   4.07      183.5       153.7  1.194   -0.99     102.9
tt       0     0.85     1.389   1.48      206.2       157.2  1.312   -7.80     101.8
ss_hot   0     0.30     1.355   0.38      180.8       146.7  1.233   5.83      142.4
ss_hot   0     0.45     1.402   9.39      187.2       153.7  1.218   5.89      141.8
ss_hot   0     0.55     1.440   8.49      205.9       156.5  1.316   -5.12     141.2
ss_hot   0     0.85     1.384   0.77      199.4       158.8  1.256   -16.37    139.7
ff_cold  0     0.30     1.115   -8.17     158.1       132.3  1.195   2.69      76.9
ff_cold  0     0.45     1.692   -6.86     140.0       142.0  0.986   -1.38     76.6
ff_cold  0     0.55     1.432   -0.55     158.0       147.3  1.073   -1.81     76.1
ff_cold  0     0.85     1.322   -2.60     177.8       153.6  1.157   -0.09     75.5
tt       7     0.30     1.318   0.72      345.0       293.5  1.176   4.99      103.7
tt       7     0.45     1.398   8.19      384.8       308.5  1.247   7.05      103.2
tt       7     0.55     1.487   8.03      397.6       314.9  1.263   -0.74     102.7
tt       7     0.85     1.410   3.22      424.7       320.3  1.326   -7.38     101.8
=======  ====  =======  ======  ========  ==========  =====  ======  ========  ========

Offsets are in ps. The ratio fell at every corner and code except ff_cold at 0.30 V, but it stays 6 to 33% above one. The charge of neighbouring skews steps unevenly by up to 0.4 fC in 10 ps, so a single ratio is uncertain by about 0.05. The offset at ss_hot and out 0.85 V is now -16.4 ps.

The spread of the later pulse's width over skew is 6.8 to 7.5 ps at tt and ss_hot and 5.1 to 5.8 ps at ff_cold. The testbench cp with the pump of analog/cp.sp read an overlap of 102.5 ps (tt, schematic). For the later pulse at 60 ps of skew, dn peaked at 1.215 to 1.321 V and dnb fell to -0.027 to -0.036 V at the three corners (out 0.55 V), and up and upb did the same with the sides exchanged. The supply charge of the detector per reference cycle (out 0.55 V, zero skew) rose from 1411 to 1480 fC at tt, 1314 to 1377 fC at ss_hot and 1531 to 1607 fC at ff_cold. With pump_en low, up and dn stayed at 0.000 V and upb and dnb at the supply (tt and ff_cold, skews of 0 and ±40 ps). At tt the checks of large skews and frequency offset (out 0.55 V) gave one up and one dn pulse in every reference cycle at skews of ±1, ±2, ±3 and ±3.9 ns, with the wrap at half a reference period as before. The net charge over 20 reference cycles was +2791 fC with fb 10% slower and -2433 fC with fb 10% faster.

Pump switching
--------------

The pump alone was driven by ideal trapezoids whose widths follow the skew exactly (105 ps overlap, tt, code 0, schematic, ideal dummy). Even then the charge grows faster than the DC current. When a switch pair crosses over, the source or sink node (ps, ns) is briefly left without a path and moves by about 3.6 mV. It then settles through the output switch with a time constant of 100 to 150 ps, so a longer pulse delivers more of that charge. The up current 100 ps after turn-on was 1.09 times its DC value, 1.04 times after 200 ps and 1.02 times after 300 ps (single 430 ps pulses, out 0.30 V). The excess grows with the edge time of the drive and depends strongly on the timing of dnb against dn, because the gate loads xmldd and xmlddb of dn and dnb sit on ps.

===================================  ========  ========  ========
drive (edge 0 to 100%, leads)        0.30 V    0.55 V    0.85 V
===================================  ========  ========  ========
15 ps edges, aligned                 1.033     1.022     1.085
30 ps edges, aligned                 1.106     1.072     1.151
50 ps edges, aligned                 1.169     1.128     1.198
30 ps, upb 12 ps ahead               1.119     1.104     1.123
30 ps, upb 12 ps behind              1.098     1.092     1.154
30 ps, dnb 12 ps ahead               0.874     1.012     0.876
30 ps, dnb 12 ps behind              1.370     1.155     1.410
30 ps, aligned, loads on dummy       1.079     1.057     1.066
30 ps, dnb 12 ps ahead, on dummy     1.119     1.079     1.069
30 ps, dnb 12 ps behind, on dummy    1.056     1.036     1.042
===================================  ========  ========  ========

With the gate loads of dn and dnb moved from ps to the dummy node, the dependence on the dnb timing drops from about 2% per ps to under 0.5% per ps. With the present detector, whose output edges take 29 to 39 ps from 10 to 90%, the same change raised the ratio at tt and code 0 to 1.193, 1.240, 1.234 and 1.396 at out 0.30, 0.45, 0.55 and 0.85 V, because the coupling through ps had partly cancelled the excess. With edges like those of the detector the pump alone delivers 7 to 15% more than its DC current. That is about half of the remaining excess at 0.45 to 0.85 V and all of it at 0.30 V at tt, where the detector's own error happens to offset part of it. The rest lies in the detector's pulse widths.

Variants that failed
--------------------

All of the variants below were run in the same probe (tt, code 0, out 0.30 V, schematic, ideal dummy). The error of up minus dn fell with a wider overlap in every variant that kept the structure, so the overlap limit of 150 ps at ss_hot bounds what sizing alone can do.

======================================================================  ============  =======  =======  ==========
variant                                                                 overlap (ps)  up-dn    upb-dnb  slope (uA)
======================================================================  ============  =======  =======  ==========
y held at ground by 1 um (no other change)                              115.5         1.069    1.216    174.7
y held by 0.6 um, qupb 5.5 um and 4.2 um                                111.1         1.088    1.160    170.7
qu pull-up 4.5 um, qupb 6 um and 4.5 um, y held by 1 um                 134.3         1.057    1.125    150.0
faster reset (tu 6 um, nand 12 um, y pull-up 12 um), y held by 1 um     91.3          1.228    1.428    247.2
qu pull-up 2.4 um, qub pull-down 6 um, qupb 7 um and 5 um               95.6          1.386    1.139    252.6
1 um devices completing the slow edges of qu, qub, qupb                 122.7         1.100    1.246    195.3
24 um and 12 um drivers with larger stages before them                  78.6          1.512    1.309    343.9
final sizes with qupb pull-down 6.5 um                                  103.5         1.067    1.234    184.9
======================================================================  ============  =======  =======  ==========

The variants with y held by 1 um and 0.6 um gave overlaps of 158.9 and 153.0 ps at ss_hot. Three other structures were tried and dropped. They started each pulse from a delayed copy of y or of the clock through a NOR or NAND gate, so that the pulse would shrink by a fixed delay. In each of them the delay path and the gate with series devices were too slow, and the pulses vanished below 40 ps of skew or came out 1.5 to 3.4 times the skew apart. A single gate that shares its leading edge between up and upb (a NAND of qu and tu) loaded tu, delayed the reset, and gave 1.26 to 1.48 with complements that lagged by 18 to 35 ps.

Candidate netlist
-----------------

The reworked detector as run in the section Reworked detector and in the third attempt of the loop gain (schematic), before the revision of its output chain, kept here until the pump's zero-skew charge and the loop's static phase error allow it into analog/pfd.sp:

.. code-block:: none

   .subckt pfd ref fb pump_en up upb dn dnb vdd vss
   
   * input buffers, identical for ref and fb
   xmri1p refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u
   xmri1n refb ref vss vss sg13_lv_nmos w=4u l=0.13u $ threshold 0.5 V instead of 0.6 V halves the extra delay of a slow fb edge
   xmri2p cku refb vdd vdd sg13_lv_pmos w=8u l=0.13u
   xmri2n cku refb vss vss sg13_lv_nmos w=4u l=0.13u
   xmfi1p fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u
   xmfi1n fbb fb vss vss sg13_lv_nmos w=4u l=0.13u
   xmfi2p ckd fbb vdd vdd sg13_lv_pmos w=8u l=0.13u
   xmfi2n ckd fbb vss vss sg13_lv_nmos w=4u l=0.13u
   
   * enable inverter
   xmenp enb pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u
   xmenn enb pump_en vss vss sg13_lv_nmos w=0.5u l=0.13u
   
   * up flip-flop
   * xu holds its level dynamically while cku is high, for at most half a reference period.
   xmu1 pu1 cku vdd vdd sg13_lv_pmos w=2u l=0.13u
   xmu2 pu2 rst pu1 vdd sg13_lv_pmos w=1u l=0.13u
   xmu3 xu enb pu2 vdd sg13_lv_pmos w=2u l=0.13u
   xmu4 xu rst vss vss sg13_lv_nmos w=6u l=0.13u
   xmu5 xu enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ static hold, not timed
   xmu6 yu cku vdd vdd sg13_lv_pmos w=1u l=0.13u
   xmu7 yu xu vdd vdd sg13_lv_pmos w=8u l=0.13u
   xmu8 yu xu nu1 vss sg13_lv_nmos w=12u l=0.13u
   xmu9 nu1 cku nu2 vss sg13_lv_nmos w=12u l=0.13u
   xmu12 nu2 rstb vss vss sg13_lv_nmos w=16u l=0.13u
   xmu13 yu rstb vdd vdd sg13_lv_pmos w=8u l=0.13u
   
   * down flip-flop
   xmd1 pd1 ckd vdd vdd sg13_lv_pmos w=2u l=0.13u
   xmd2 pd2 rst pd1 vdd sg13_lv_pmos w=1u l=0.13u
   xmd3 xd enb pd2 vdd sg13_lv_pmos w=2u l=0.13u
   xmd4 xd rst vss vss sg13_lv_nmos w=6u l=0.13u
   xmd5 xd enb vss vss sg13_lv_nmos w=0.5u l=0.13u
   xmd6 yd ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
   xmd7 yd xd vdd vdd sg13_lv_pmos w=8u l=0.13u
   xmd8 yd xd nd1 vss sg13_lv_nmos w=12u l=0.13u
   xmd9 nd1 ckd nd2 vss sg13_lv_nmos w=12u l=0.13u
   xmd12 nd2 rstb vss vss sg13_lv_nmos w=16u l=0.13u
   xmd13 yd rstb vdd vdd sg13_lv_pmos w=8u l=0.13u
   
   * reset detection
   xmtup tu yu vdd vdd sg13_lv_pmos w=4u l=0.13u
   xmtun tu yu vss vss sg13_lv_nmos w=2u l=0.13u
   xmtdp td yd vdd vdd sg13_lv_pmos w=4u l=0.13u
   xmtdn td yd vss vss sg13_lv_nmos w=2u l=0.13u
   xmrn1 rstb tu rn1 vss sg13_lv_nmos w=8u l=0.13u
   xmrn2 rn1 td vss vss sg13_lv_nmos w=8u l=0.13u
   xmrn3 rstb td rn2 vss sg13_lv_nmos w=8u l=0.13u
   xmrn4 rn2 tu vss vss sg13_lv_nmos w=8u l=0.13u
   xmrp1 rstb tu vdd vdd sg13_lv_pmos w=1u l=0.13u
   xmrp2 rstb td vdd vdd sg13_lv_pmos w=1u l=0.13u
   xmrip rst rstb vdd vdd sg13_lv_pmos w=8u l=0.13u
   xmrin rst rstb vss vss sg13_lv_nmos w=4u l=0.13u
   
   * up outputs, the pass gate matches one inverter delay
   xmua1p qu yu vdd vdd sg13_lv_pmos w=3.2u l=0.13u
   xmua1n qu yu vss vss sg13_lv_nmos w=2.35u l=0.13u
   xmua2p qub qu vdd vdd sg13_lv_pmos w=8.7u l=0.13u
   xmua2n qub qu vss vss sg13_lv_nmos w=3.2u l=0.13u
   xmua3p up qub vdd vdd sg13_lv_pmos w=16u l=0.13u $ drives about 60 fF of switch gates
   xmua3n up qub vss vss sg13_lv_nmos w=8u l=0.13u
   xmub1p yup vss yu vdd sg13_lv_pmos w=4u l=0.13u
   xmub1n yup vdd yu vss sg13_lv_nmos w=2u l=0.13u
   xmub3p qupb yup vdd vdd sg13_lv_pmos w=4.5u l=0.13u
   xmub3n qupb yup vss vss sg13_lv_nmos w=3.7u l=0.13u
   xmub4p upb qupb vdd vdd sg13_lv_pmos w=16u l=0.13u
   xmub4n upb qupb vss vss sg13_lv_nmos w=8u l=0.13u
   
   * down outputs
   xmda1p qd yd vdd vdd sg13_lv_pmos w=3.2u l=0.13u
   xmda1n qd yd vss vss sg13_lv_nmos w=2.35u l=0.13u
   xmda2p qdb qd vdd vdd sg13_lv_pmos w=8.7u l=0.13u
   xmda2n qdb qd vss vss sg13_lv_nmos w=3.2u l=0.13u
   xmda3p dn qdb vdd vdd sg13_lv_pmos w=16u l=0.13u $ drives about 60 fF of switch gates
   xmda3n dn qdb vss vss sg13_lv_nmos w=8u l=0.13u
   xmdb1p ydp vss yd vdd sg13_lv_pmos w=4u l=0.13u
   xmdb1n ydp vdd yd vss sg13_lv_nmos w=2u l=0.13u
   xmdb3p qdpb ydp vdd vdd sg13_lv_pmos w=4.5u l=0.13u
   xmdb3n qdpb ydp vss vss sg13_lv_nmos w=3.7u l=0.13u
   xmdb4p dnb qdpb vdd vdd sg13_lv_pmos w=16u l=0.13u
   xmdb4n dnb qdpb vss vss sg13_lv_nmos w=8u l=0.13u
   .ends
