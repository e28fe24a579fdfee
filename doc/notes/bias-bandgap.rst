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

Start-up and power-down follow the earlier core. A pull-up below 0.1 uA lifts node bu while va is low, and xmbu3 then pulls pb down. Once the diodes conduct, xmbu2 holds bu at ground. With en low, xmboff lifts pb to vdd and xmbnoff grounds the amplifier's bias, so the block draws no current but the leakage of the output devices (19 nA on ib_cp at ff, 125 C, 1.14 V, measured on the npn version of commit a80aa94) and the fold divider it had before.

The pnp's model (Gummel-Poon, level 1) has no thermal node. The npn13G2 version ran with self-heating off, because with its thermal node in place the operating point at ss_hot failed with NaN on every node, and it left bench cp without operating points at ff_cold in every form tried (note Operating point of the detector deck at ss, -40 C with the bandgap). A 20 um2 pnpMPA at 12 uA reads 0.84 V at -40 C, about 0.04 V above the npn diodes of the first version (direct ngspice runs), which the 0.30 V left for xmpa still covers.

Fold core
---------

The fold reference (tr, tr2), the clamp level vclamp and the top tap vtop take their currents from gate pg of the earlier core, a weak-inversion PTAT pair plus a VGS over rppd. Their temperature behaviour was fitted with that current (note Clamp reference over temperature and supply), so that core stays in the block, unchanged and loaded only by those branches. vclamp reads as before within 1 mV at the three corners and at ff_1v14_125c (bench cp, run ci16 and make crossings); tr and vtop were not read again.

Failures on the way
-------------------

These were met on the npn version. The first core had equal resistors across both diodes (xra = xrb). At ff_cold it came to rest with both diodes off, va = vb = 0.27 V and 14 uA on the outputs. With the diodes off the two branches are two equal resistors, the amplifier sees no difference, and the start-up had already let go because xmbu2 conducts at 0.27 V at ff, -40 C. xra is now 8% longer than xrb. With the diodes off va then sits 8% above vb, and the amplifier itself raises the current until the diodes take over. In the normal state this moves about 0.8 uA from the dVbe branch's diode to xq1, which the ratio R1/R0 absorbs.

The same first core ran its sources at 10 uA a square. pb fell to 0.39 V at tt, the amplifier's output device left saturation and va and vb stood 20 mV apart. The sources are now four times wider.

The outputs were first drawn as single fingers of 40 um and gave a third of their current (note Wide single fingers in the MOS models).

Currents at the corners and crossings
-------------------------------------

Bench cp prints the outputs, each into its receiving diode (run ci16 at the corners, make crossings at the crossings, schematic bias). R is the filter's zero resistor, an rppd of 2 by 33.2 um, read in a deck of the bias block alone at the same corner (direct ngspice runs), and Icp R is ib_cp times R. The earlier core's column comes from the same deck.

==============  =======  =======  =======  =======  ========  =======  ========  ===========
corner          ib_cp    ib_vco   ib_div   ib_buf   idd bias  R        Icp R     earlier
                (uA)     (uA)     (uA)     (uA)     (mA)      (kOhm)   (mV)      Icp R
==============  =======  =======  =======  =======  ========  =======  ========  ===========
tt              51.36    51.28    95.42    51.28    0.556     4.325    222.2     221.4
ss_hot          45.80    45.71    85.01    45.71    0.509     4.848    222.0     +15.3%
ff_cold         57.54    57.46    106.99   57.46    0.609     3.861    222.2     -16.8%
ss_1v14_m40c    46.72    46.62    86.74    46.62    0.455     4.711    220.1     -36.0%
ff_1v14_125c    56.35    56.25    104.64   56.25    0.649     3.972    223.8     +26.8%
ss_hot_bcs      55.91    55.79    103.72   55.79    0.601     3.972    222.1     +3.3%
ff_cold_wcs     46.99    46.92    87.38    46.92    0.494     4.711    221.4     -20.7%
==============  =======  =======  =======  =======  ========  =======  ========  ===========

Icp R stays within -0.93% and +0.75% of tt at every corner and crossing. The largest departure is at the cold, low-supply end, where the amplifier's finite gain leaves va and vb 1.4 mV apart. At tt the bias block draws 0.072 mA more than with the earlier core alone, the bandgap's two branches and its amplifier.

The loop at the crossings (bench model, worst lock point over the calibrations, make crossings on commit bb232a6, extracted pfdcp and oscillator core):

=============  ===============  ========
crossing       bandwidth (MHz)  PM (deg)
=============  ===============  ========
ss_1v14_m40c   4.142 to 4.589   60.86
ff_1v14_125c   4.473 to 4.854   60.76
ss_hot_bcs     4.349 to 4.719   60.93
ff_cold_wcs    4.181 to 4.571   60.87
=============  ===============  ========

Before, with the earlier core on the extracted oscillator core, they read 2.775 to 3.081, 5.402 to 5.864, 4.464 to 4.843 and 3.376 to 3.697 MHz. The corners' figures are in the datasheet (run ci16).
