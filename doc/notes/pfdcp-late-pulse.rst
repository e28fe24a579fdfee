Late pulse of the drawn detector at large skew
==============================================

The phase detector of pfdcp ends its pulses through a reset gate that follows the later of the two flip-flop nodes yu and yd. Each y node drives its own small sense inverter (au, ad), a NAND with mirrored NMOS stacks combines the two, and an inverter split into two halves drives rst. The reset then pulls x low and x pulls y back up, as before. Because the NAND sees the sharp edges of the sense inverters, its delay after the later y edge hardly depends on how long the earlier one has been low. The note PFD reset timing against input skew describes a fuller rework of this kind on the schematic.

Failure
-------

With the NOR reset of the previous revision (four 2.4 um PMOS in two mirrored stacks, chosen in the note Static phase error of the drawn pfdcp), the later pulse shrank much faster than the skew grew. The detector deck on the extracted layout gave these widths in ps (code 15, out 0.85 V, runs pulse.det_before_tt, pulse.det_before_ss_hot and pulse.det_before_ff_cold):

=========  ==============  ==============  ==============
skew (ps)  tt              ss_hot          ff_cold
=========  ==============  ==============  ==============
-60        53.9 / 192.9    84.5 / 239.3    none / 160.9
-20                                        40.7 / 101.2
0          103.4 / 90.4    149.8 / 132.1   71.1 / 61.4
20                                         105.9 / 15.9
60         197.2 / none    246.7 / 36.9    162.8 / none
=========  ==============  ==============  ==============

Each cell gives up / dn (positive skew: fb later), and none means that the pulse never crossed half the supply, which the width measurement of the loop bench cannot handle.

Cause
-----

A probe of the same deck (extracted, tt, code 15, out 0.85 V, run pulse.wave_before) timed the nodes of both flip-flops. Two effects add up.

The NOR fired sooner when one input had settled long before the other. From the later y edge to rst it took 65.9 ps at zero skew and 55.1 ps at 60 ps of skew, so the later y pulse (yd) was 150.6 ps wide against 162.2 ps. At zero skew both y nodes fall together and each PMOS stack conducts through two partly-on devices, while at large skew the earlier input has already turned its devices fully on. With 4 um pull-ups (hand run on a copy of the extracted netlist, tt) the later pulse at 60 ps vanished altogether, because rst then rose before the later y node had settled.

The output path turned these 12 ps into a lost pulse. Its first stage (1.5 um NMOS into the 12 um input of the driver) pulled qdb down to 0.28 V during the zero-skew pulse but only to 0.39 V during the later pulse at 60 ps, and dn peaked at 1.05 V and 0.61 V. The output path removed 60 to 70 ps of every pulse, so the detector worked close to the edge where pulses vanish, and a small loss at y became a large loss at dn.

Fix
---

The NOR was replaced by the reset gate described above, and the reset loop was made faster to keep the overlap in range. The pull-up of q was widened so that the leading edge of the pulse reaches the output path sooner.

==============================  ====================  ====================
device                          before (W / L, um)    after (W / L, um)
==============================  ====================  ====================
xmrp1 to xmrp4 (nor pull-up)    2.4 / 0.13            removed
xmrn1, xmrn2 (nor pull-down)    1 / 0.13              removed
xmsup, xmsdp (sense inverters)  none                  4 / 0.13
xmsun, xmsdn                    none                  0.5 / 0.13
xmnpu, xmnpd (nand pull-up)     none                  1 / 0.13
xmnn1 to xmnn4 (nand stacks)    none                  4 / 0.13
xmrip1, xmrip2 (rst driver)     none                  4.5 / 0.13
xmrin1, xmrin2                  none                  1.5 / 0.13
xmu4, xmd4 (x pull-down)        1.5 / 0.13            4.5 / 0.13
xmu7, xmd7 (y pull-up)          3 / 0.13              9 / 0.13
xmu10, xmd10 (q pull-up)        3 / 0.13              4 / 0.13
==============================  ====================  ====================

In the layout the reset gate sits between the two flip-flops, with the sense inverters and the NAND stacks mirrored about the middle and one half of the rst driver on each side. The devices that carry au and ad, and rm1 and rm2, use neighbouring tracks.

Results
-------

The detector deck on the extracted layout of run pulse.pfdcp2 gave these widths in ps (code 15, out 0.85 V, runs pulse.det_tt, pulse.det_ss_hot and pulse.det_ff_cold). Codes 0 and 8 (code 0 only at tt) and out 0.30 V were run at the same skews and moved no width by more than 3 ps. Every pulse crossed half the supply.

=========  ==============  ==============  ==============
skew (ps)  tt              ss_hot          ff_cold
=========  ==============  ==============  ==============
-60        113.5 / 199.3   159.0 / 248.0   84.0 / 166.2
-35        112.2 / 163.8   161.3 / 210.2   81.0 / 133.3
-20        114.6 / 141.3   165.8 / 188.6   81.7 / 111.3
-10        118.4 / 127.7   170.8 / 174.5   84.5 / 96.4
0          124.8 / 114.5   177.7 / 161.6   90.4 / 83.1
10         134.2 / 104.0   186.9 / 150.1   100.1 / 73.7
20         145.4 / 96.5    197.6 / 140.7   112.8 / 68.2
35         164.0 / 89.9    215.4 / 130.5   131.4 / 65.6
60         195.4 / 90.0    246.8 / 122.8   162.6 / 69.4
=========  ==============  ==============  ==============

The shortest later pulse is 65.6 ps at ff_cold (dn, fb 35 ps late). From zero skew to its shortest, the later pulse at ff_cold loses 17.5 ps (dn) and 9.4 ps (up), where before it was lost altogether. The dn side is 7 to 16 ps shorter than the up side at zero skew, because its output path (qd, qdb, dn) is slower in the drawn cell.

Bench pfdcp on the same layout (run pulse.pfdcp2, ``signoff run signoff/pfdcp.toml``, extracted, no mismatch) gave the figures below, and DRC, LVS and the fault pump_open passed in the same run.

=======  ======  ================  ==========  ========
corner   vlock   phase error (ps)  spur (dBc)  dj (ps)
=======  ======  ================  ==========  ========
tt       0.30 V  +4.00             -77.99      0.0230
tt       0.85 V  +4.44             -78.47      0.0146
ss_hot   0.30 V  +3.03             -77.02      0.0273
ss_hot   0.85 V  +5.06             -72.84      0.0273
ff_cold  0.30 V  +3.09             -79.28      0.0189
ff_cold  0.85 V  +6.01             -81.87      0.0111
=======  ======  ================  ==========  ========

The testbench cp_offset (schematic, runs pulse.cpoff, pulse.cpoff_ss_hot and pulse.cpoff_ff_cold) gave these offsets in ps against 15 ps. The ss_hot and ff_cold runs were stopped before their last points.

=======  ====  ========  ========  ========
corner   code  0.30 V    0.68 V    0.85 V
=======  ====  ========  ========  ========
tt       0     -2.88     -2.51     -8.42
tt       8     -0.99     -1.18     -5.93
tt       15    +1.75     +0.04     -3.50
ss_hot   0     -2.24     -5.34     -12.36
ss_hot   8     +1.16     -2.64     -8.47
ss_hot   15    +2.85
ff_cold  0     -2.33     -1.00     -7.89
ff_cold  8     -1.32     -0.69     -5.86
=======  ====  ========  ========  ========

The largest offset grew in every corner, from 5.63, 6.87 and 4.14 ps (tt, ss_hot and ff_cold, run spread.checks) to 8.42, 12.36 and 7.89 ps, always at code 0 and 0.85 V. The sharper reset exposes more of the pump's own charge at zero skew, as the note PFD reset timing against input skew found for its reworked detector.

Up and down widths of the drawn cell
------------------------------------

With this detector the testbench cp_offset on the extracted layout gave -15.97 ps at ss_hot, code 0 and 0.85 V (run v2.cpoff_ss_hot), against the 15 ps of pump_offset. The dn pulse of the drawn cell was 16 ps shorter than up at zero skew at ss_hot, and the wiring of the two output paths showed why: qdb carries 14.8 fF and qub 9.9 fF (extracted). Every offset of the drawn cell therefore sat about 11 ps more negative than the schematic's. On copies of the extracted netlist (detector deck, ss_hot, code 0, out 0.85 V, hand runs m_base, m_dn12 and m_dn15), the skew of zero net charge moved from about -14 ps to -3.2 and +2.9 ps with the devices that drive qdb (xmda1p, xmda1n) 1.25 and 1.5 times wider, and dn grew from 161 to 179 and 185 ps against 178 ps for up.

The qdb stage is now 1.25 times wider than its up twin (3.75 and 1.9 um). With it, DRC and LVS of pfdcp pass and static_phase_drawn gave the figures below (run v3.pfdcp, extracted, no mismatch).

=======  ================  ================
corner   0.30 V (ps)       0.85 V (ps)
=======  ================  ================
tt       -0.17             +3.58
ss_hot   +5.27             +6.45
ff_cold  -0.85             -0.41
=======  ================  ================

The testbench cp_offset at ss_hot (run v3.cpoff_ss_hot, extracted) gave -4.53 ps at code 0 and 0.85 V, but the other points moved by about the same 11 ps towards positive values, and the largest is now +13.44 ps at code 8 and 0.30 V. The offsets of the nine points spread over 18 ps, which is the pump's own charge at zero skew, so a width balance alone can only centre that spread.

In the clean-clone run ci4 on this stage (1.25 times), every row of the drawn cell was met, but the transistor loop at ss_hot settled at a fitted offset of 15.02 ps and missed lock_phase with 16.05 ps (bench loop, extracted pfdcp). Its lock point, band 4 at 0.485 V with code 5, lies between the points of cp_offset, where that bench gives 8.7 to 13.4 ps. The stage was therefore narrowed to 1.1 times its up twin (3.3 and 1.65 um), which centres the nine points of cp_offset at ss_hot between -10.02 and +8.65 ps (run q.cpoff_ss_hot, extracted), and the loop bench's own estimate of the offset at ss_hot fell from 12.9 to 6.74 ps (run q.loop_ss_hot).

Open points
-----------

The shorter pulse of each pair at ss_hot is 161.6 ps at zero skew and 170.8 ps at -10 ps, above the 150 ps that the plan allows. A faster reset loop shortens it, but every faster variant tried on the extracted netlist also shortened the later pulse at ff_cold, because the later y node then has not settled when the reset pulls it up. With the sizes above, the widest of these shorter pulses at ss_hot is 2.6 times the shortest later pulse at ff_cold, while the window of 60 to 150 ps allows 2.5. Meeting both ends needs a faster falling edge of y (its pull-down stack and the droop of x while y falls) or an output path that passes shorter pulses without loss, as in the reworked detector of the note PFD reset timing against input skew.
