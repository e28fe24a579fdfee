Bandgap reference of the bias block
===================================

The bias block's current outputs (ib_cp, ib_vco, ib_div, ib_buf) come from a current-mode bandgap reference on the kit's vertical pnp (pnpMPA). Each of its two branches carries a current I = Veb/R1 + dVeb/R0 with both resistors of rppd, so I times any other rppd is a ratio of two rppd values times a bandgap voltage. The loop bandwidth goes with the pump current times the filter's zero resistor, also rppd, and the calibration takes the oscillator gain in through the pump code, so the loop gain no longer follows the bias block's corner. The CML loads, rppd driven by copies of the same current, keep their swings for the same reason.

The reference was first built on npn13G2 diodes (commit a80aa94) and taken out again, because bench cp could not find its operating points at ff_cold (note Operating point of the detector deck at ss, -40 C with the bandgap). The pnp version below (commit f34bc9a) went in once bench cp reached its points by continuation.

Core
----

=========================  ==================================  ===============================================
device                     size                                purpose
=========================  ==================================  ===============================================
xmpa, xmpb                 sg13_lv_pmos 20u/2u, 2 fingers      branch sources, 25.6 uA each at tt
xq1                        one pnpMPA, 20 um2                  diode of the Veb branch
xq2a to xq2h               eight pnpMPA in parallel            diode of the dVeb branch, ratio 8
xr0                        rppd 1u x 20.35u, about 5.4 kOhm    dVeb share, 1.3 uA in each diode at 27 C
xrb                        rppd 1u x 199.3u, about 52 kOhm     Veb share of the dVeb branch
xra                        rppd 1u x 215.56u, 8% above xrb     Veb share of the Veb branch
xmaa, xmab                 sg13_lv_nmos 8u/2u                  amplifier input pair, weak inversion
xmal, xmam                 sg13_lv_pmos 4u/2u                  amplifier load, at the density of xmpa
xmat, xmac, xmad           10 uA tail from a copy of the core  amplifier bias
xcc                        cap_cmim 10u x 10u, 0.15 pF         compensation on the gate node pb
xmocp, xmovco, xmobuf      sg13_lv_pmos 40u/2u, 4 fingers      outputs, twice a branch
xmodiv                     sg13_lv_pmos 74.4u/2u, 8 fingers    divider output, 95.3 uA at tt
=========================  ==================================  ===============================================

The amplifier holds the two branch nodes (va on xq1, vb on xr0 and xrb) at the same voltage. Its input pair is nMOS, because the diodes sit at 0.84 V at ss, -40 C and leave only 0.30 V under the 1.14 V supply, too little for a pMOS pair and its tail. The branch sources run at about 4 uA a square of l=2u, so that the gate node pb stays 0.5 V or more above ground there and the output device of the amplifier keeps its drain above its tail. The ratio R1/R0 of 9.8 was set so that the product of ib_cp and the filter's resistor reads the same at ss_hot and ff_cold as at tt, which cancels the falling Veb of about -1.7 mV/K against the rising dVeb share. The resistors were then scaled together to bring ib_cp to the earlier core's 51.3 uA at tt.

Start-up and power-down follow the earlier core. A pull-up below 0.1 uA lifts node bu while va is low, and xmbu3 then pulls pb down. Once the diodes conduct, xmbu2 holds bu at ground. With en low, xmboff lifts pb to vdd and xmbnoff grounds the amplifier's bias, so the block draws no current but the leakage of the output devices (19 nA on ib_cp at ff, 125 C, 1.14 V) and the fold divider it had before.

The pnp's model (Gummel-Poon, level 1) has no thermal node. The npn13G2 version ran with self-heating off, because with its thermal node in place the operating point at ss_hot failed with NaN on every node, and it left bench cp without operating points at ff_cold in every form tried (note Operating point of the detector deck at ss, -40 C with the bandgap). A 20 um2 pnpMPA at 12 uA reads 0.84 V at -40 C, 0.04 V above the npn, which the 0.30 V left for xmpa still covers.

Fold core
---------

The fold reference (tr, tr2), the clamp level vclamp and the top tap vtop take their currents from gate pg of the earlier core, a weak-inversion PTAT pair plus a VGS over rppd. Their temperature behaviour was fitted with that current (note Clamp reference over temperature and supply), so that core stays in the block, unchanged and loaded only by those branches. vclamp, tr and vtop read exactly as before at every corner and crossing.

Failures on the way
-------------------

The first core had equal resistors across both diodes (xra = xrb). At ff_cold it came to rest with both diodes off, va = vb = 0.27 V and 14 uA on the outputs. With the diodes off the two branches are two equal resistors, the amplifier sees no difference, and the start-up had already let go because xmbu2 conducts at 0.27 V at ff, -40 C. xra is now 8% longer than xrb. With the diodes off va then sits 8% above vb, and the amplifier itself raises the current until the diodes take over. In the normal state this moves about 0.8 uA from the dVbe branch's diode to xq1, which the ratio R1/R0 absorbs.

The same first core ran its sources at 10 uA a square. pb fell to 0.39 V at tt, the amplifier's output device left saturation and va and vb stood 20 mV apart. The sources are now four times wider.

The outputs were first drawn as single fingers of 40 um and gave a third of their current (note Wide single fingers in the MOS models).

Currents at the corners and crossings
-------------------------------------

Bench cp prints the outputs, each into its receiving diode, and bench model prints the filter's zero resistor at the same corner (r_kohm), so Icp R below is ib_cp times that resistance (commit a80aa94, schematic bias; runs build/h/cp_CORNER and build/h/x/CROSSING/cp, and build/h/model_CORNER and build/h/x/CROSSING/model). The earlier core's ib_cp is from the crossings run of 39c0427 and the note Bias currents at the crossings.

==============  =======  =======  =======  =======  ========  =======  ========  ========  ===========
corner          ib_cp    ib_vco   ib_div   ib_buf   idd bias  R        Icp R     earlier   earlier
                (uA)     (uA)     (uA)     (uA)     (mA)      (kOhm)   (mV)      ib_cp     Icp R
==============  =======  =======  =======  =======  ========  =======  ========  ========  ===========
tt              51.29    51.20    95.28    51.20    0.557     4.424    226.9     51.26     226.8
ss_hot          45.83    45.74    85.06    45.74    0.509     4.935    226.2     52.8      +14.9%
ff_cold         57.43    57.35    106.78   57.35    0.604     3.984    228.8     47.8      -16.0%
ss_1v14_m40c    47.52    47.42    88.22    47.42    0.460     4.818    228.9     30.14     -36.0%
ff_1v14_125c    55.54    55.44    103.14   55.44    0.644     4.062    225.6     70.88     +27.0%
ss_hot_bcs      55.16    55.05    102.35   55.05    0.596     4.052    223.5     57.75     +3.2%
ff_cold_wcs     47.46    47.40    88.27    47.40    0.494     4.828    229.1     37.30     -20.6%
==============  =======  =======  =======  =======  ========  =======  ========  ========  ===========

Icp R stays within -1.5% and +1.0% of tt at every corner and crossing, against -36% to +27% with the earlier core. The rest is the npn13G2 corner (hbt bcs against wcs moves Vbe by 11 to 19 mV at 2 uA) and the amplifier's finite gain at the cold, low-supply end, where va and vb stand 0.5 mV apart. At tt the bias block draws 73 uA more than before, the bandgap's two branches and its amplifier. In standby at ff_cold and 125 C the whole deck draws 2441.7 uW against 2554.5 uW in run ci9, since at ff and 125 C the bandgap gives less current than the earlier core did (bench relock, run build/h/relock_ff_cold, extracted pfdcp). The same run relocked in 0.740 us with the first comparison 34.9 ps from its reference edge.

The fold core keeps vclamp, the top tap and the fold reference exactly. The trip of the pump's clamp at code 15 moves a little where the pump current changes, because the clamp's own bias is a copy of ib_cp (bench cp, schematic):

=============  ======  ===========  ==========  ===============
corner         vclamp  trip, c15    top tap     trip before
=============  ======  ===========  ==========  ===============
tt             1.001   0.967        0.902       0.967
ss_hot         0.944   0.902        0.855       0.898
ff_cold        1.011   0.983        0.945       0.982
ss_1v14_m40c   1.005   0.992        0.857       0.982
ff_1v14_125c   0.877   0.832        0.815       0.832
=============  ======  ===========  ==========  ===============

The loop with the bandgap (bench model, worst lock point over the calibrations, model with parameters measured on the schematic and the extracted pfdcp, commit a80aa94):

===================================  ================  ==========  ===============  ========
corner                               lock point        charge/DC   bandwidth (MHz)  PM (deg)
===================================  ================  ==========  ===============  ========
tt                                   band 5, code 3    2.51        4.012 to 4.460   61.59
ss_hot                               band 4, code 5    2.80        4.319 to 4.677   61.03
ff_cold                              band 6, code 3    2.48        4.178 to 4.622   61.07
ff_cold, 125 C, 1.14 V, coil_q 10    band 5, code 5    2.70        4.770 to 5.182   60.94
ss_1v14_m40c                         band 4, code 6    2.99        4.995 to 5.445   59.42
ff_1v14_125c                         band 5, code 5    2.70        4.770 to 5.182   60.94
ss_hot_bcs                           band 2, code 6    2.67        4.210 to 4.591   61.47
ff_cold_wcs                          band 7, code 3    2.11        3.173 to 4.569   60.92
===================================  ================  ==========  ===============  ========

ff_cold_wcs, which read 2.874 MHz with the earlier core, now meets the 3 MHz of bandwidth_low with 5.8% to spare. Its lowest figure is set by the charge gain of 2.11 at code 3 there, the lowest of the table. The jitter estimate at tt is 0.459 ps (0.452 ps before). At ss_hot with temp = -40 and coil_q = 12 the bench did not run (note Operating point of the detector deck at ss, -40 C with the bandgap), and ss_1v14_m40c stands for that point.

Static phase error under mismatch
---------------------------------

Bench pfdcp with ten mismatch samples at each lock point (extracted pfdcp, schematic bias, clock buffers and filter, commit a80aa94, runs build/h/pfdcp_CORNER):

=======  ==========================  ==========================  ================
corner   worst of ten, 0.30 V (ps)   worst of ten, 0.85 V (ps)   worst spur (dBc)
=======  ==========================  ==========================  ================
tt       9.631 (sample 3)            8.473 (sample 3)            -81.87
ss_hot   8.962 (sample 8)            11.170 (sample 3)           -79.50
ff_cold  8.119 (sample 3)            8.465 (sample 3)            -84.11
=======  ==========================  ==========================  ================

The earlier design read 10.67 / 7.85, 14.29 / 10.37 and 8.98 / 7.57 ps. The samples are not the same draws as before. The kit's mismatch parameters are drawn in netlist order from each sample's seed, and the bias block, which comes first, now holds more devices, so every block after it draws other values for the same sample number. The figures therefore show that the rows hold with the new currents, not that the spread itself fell. The clock buffers and the detector were not resized.
