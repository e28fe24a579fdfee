PFD reset timing against input skew
===================================

The net charge of one reference cycle must grow with the skew of fb behind ref at the pump's DC current. With the phase detector in analog/pfd.sp it grows 3.4 times faster near the static offset (detector deck, tt, code 0, out 0.495 V, schematic: 519 uA against 152 uA), which raises the loop gain by the same factor. Two causes were found on the schematic, and a reworked detector that removes both is described below. It is not yet in analog/pfd.sp, because with the true gain the pump's own charge offset no longer meets the pump_offset row.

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

=======  ====  ==========  =====  ===========  ===========  ===========  ===========
corner   code  slope (uA)  ratio  DC (uA)      overlap (ps) spread (ps)  offset (ps)
=======  ====  ==========  =====  ===========  ===========  ===========  ===========
tt       0     193.5       1.26   153.7        104.6        6.2          3.6
tt       7     422.2       1.34   314.9        104.4        6.2          7.7
tt       15    1032.6      1.39   742.9        104.0        6.1          10.6
ss_hot   0     193.5       1.24   156.5        144.1        4.3          9.4
ss_hot   7     405.7       1.28   316.9        143.8        4.3          11.9
ss_hot   15    990.7       1.34   740.6        143.2        4.2          11.6
ff_cold  0     193.3       1.31   147.3        77.0         5.6          -2.6
ff_cold  7     359.6       1.19   303.1        76.9         5.6          4.8
ff_cold  15    947.7       1.32   717.8        76.6         5.5          7.9
=======  ====  ==========  =====  ===========  ===========  ===========  ===========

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

Candidate netlist
-----------------

The reworked detector as run in the tables above (schematic), kept here until the pump's zero-skew charge allows it into analog/pfd.sp:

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
