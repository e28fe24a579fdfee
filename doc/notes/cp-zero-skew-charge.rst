Pump charge at zero skew
========================

With ref and fb aligned, the phase detector gives the pump one up and one down pulse of about 100 ps at half supply. These pulses are triangles rather than plateaus: up and dn peak near 1.18 V and upb and dnb bottom near 0.17 V (tt). Between pulses each source and sink runs into dummy through its dummy switch, and ps and ns sit one switch drop from dummy. The charge that a pulse moves onto out is therefore set by how far the out switch takes over from the dummy switch near the peak, and any difference between the up and down sides shows up as a net charge at zero skew. The loop then settles at the skew whose charge slope cancels it, and this is the static offset of the row pump_offset.

Before this change the pump offset bench read, in ps (cp_offset, schematic, the CI run of the previous netlists):

=======  =======  =======  =======  =======  =======  =======  =======  =======  =======
corner   0.30 V   0.68 V   0.85 V   0.30 V   0.68 V   0.85 V   0.30 V   0.68 V   0.85 V
         code 0   code 0   code 0   code 8   code 8   code 8   code 15  code 15  code 15
=======  =======  =======  =======  =======  =======  =======  =======  =======  =======
tt       -8.74    +5.54    -0.42    -0.32    +6.71    +1.57    +6.15    +7.70    +4.04
ss_hot   -4.37    +6.05    +0.51    +5.25    +7.99    +2.15    +8.56    +8.88    +5.29
ff_cold  -9.66    +3.06    -1.76    -2.59    +4.22    -0.18    +1.64    +5.09    +1.46
=======  =======  =======  =======  =======  =======  =======  =======  =======  =======

Single-point copies of the bench gave the same figures to the hundredth of a picosecond at tt (code 0, 0.30 V and code 15, 0.68 V) and at ff_cold (code 0, 0.30 V).

Cause
-----

A probe of the detector deck's circuit (ref and fb from equal sources through clkbuf, zero skew, schematic) with the output switches moved onto their own nodes gave the charge that each side passes to out in one cycle. At tt, with about 14 to 16 fC (code 0) and 74 fC (code 15) of DC current times 100 ps:

====  ======  =========  ===========  =========
code  out V   up (fC)    down (fC)    net (fC)
====  ======  =========  ===========  =========
0     0.30    13.01      9.50         +3.51
0     0.68    2.04       5.32         -3.27
0     0.85    4.91       4.82         +0.09
15    0.30    40.70      55.57        -14.84
15    0.68    21.11      44.92        -23.75
15    0.85    30.79      43.29        -12.48
====  ======  =========  ===========  =========

The pulses move between 13% and 92% of the DC current times their width. ps and ns carry the drains of the source and sink arrays, and after a pulse they return to rest with a time constant of 300 to 400 ps (tt, code 0, out 0.68 V: ps from 23 mV above rest to 2 mV in 950 ps). Within a pulse of 100 ps the current that the out switch does not take stays on ps or ns and leaves later through the dummy switch. The charge of a pulse therefore follows the out switch's conductance during the pulse against the dummy switch's at rest, times the voltage across it, and not the pulse width. The detector's charge slope, 3.2 to 3.9 times the DC current (Model: gain of the phase detector and pump), hides most of the resulting net charge.

Two effects were found in the net charge.

The first is the offset of dummy from out. Between pulses ps sits at dummy plus the switch drop, so an offset of dummy adds the offset times the integral of the out switch's conductance to every up pulse and takes as much from every down pulse. This is a fixed charge per cycle, largest where the drops are small. At code 0 and out 0.30 V the drops are 26 mV (ps) and 17 mV (ns), and the two five-transistor buffers held dummy 6.3 mV above out (DC, tt), which accounts for most of the +3.5 fC. With dummy held at out by an ideal source, the same pump read -2.42 ps instead of -8.74 ps at tt, code 0 and 0.30 V, and 7.81 ps instead of 7.70 ps at code 15 and 0.68 V (single points of cp_offset, schematic). The buffers' error ran from +6.3 mV at 0.30 V to -9.4 mV at 0.85 V at tt, and to -17.0 mV at 0.85 V at ss_hot, at code 0.

The second follows the pump current. At code 15 the down side passed twice the charge of the up side at 0.68 V. The charge of each side depends on the shape and timing of its pulse pair, and the dn and dnb loads xmldd and xmlddb, whose source and drain sat on ps, coupled the dnb edge into the up source (section Pump switching of PFD reset timing against input skew). Every change that made up and upb lighter or took that coupling away lowered the code 15 figures.

Changes
-------

============================  =======================  =======================
device                        before                   after
============================  =======================  =======================
xmcpo, xmcpd (up complement)  w=4u, two fingers        w=3u, two fingers
xmrcp (replica)               w=4u                     w=3u
xmldd, xmlddb                 source and drain on ps   source and drain on vdd
dummy buffers and xcd         two five-transistor      two-stage follower of
                              buffers, 1 pF            Dummy follower of the
                                                       charge pump, 4 pF
============================  =======================  =======================

The devices removed are xmtc, xmnc1, xmnc2, xmlc1, xmlc2, xmtd, xmpd1, xmpd2, xmld1 and xmld2. The follower keeps dummy within 0.3 mV of out at tt (codes 0 and 15), 0.7 mV at ss_hot and 0.2 mV at ff_cold (code 0) over 0.30 to 0.85 V (DC, pump alone, schematic). The phase detector is unchanged.

Results
-------

The pump offset bench (cp_offset, schematic, runs phase.cp_offset2_tt, phase.cp_offset2_ss_hot and phase.cp_offset2_ff_cold) now reads, in ps:

=======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
corner   0.30 V   0.68 V   0.85 V   0.30 V   0.68 V   0.85 V   0.30 V   0.68 V   0.85 V   worst
         code 0   code 0   code 0   code 8   code 8   code 8   code 15  code 15  code 15
=======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
tt       -2.26    +1.85    -3.92    +1.05    +3.42    -1.23    +5.55    +4.95    +1.68    5.55
ss_hot   -0.08    +1.03    -6.59    +5.06    +3.65    -2.05    +5.33    +5.16    +2.83    6.59
ff_cold  -2.32    +0.59    -4.29    -0.57    +1.70    -2.28    +1.79    +2.72    -0.36    4.29
=======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

The worst figure fell from 8.74, 8.88 and 9.66 ps to 5.55, 6.59 and 4.29 ps. At the points nearest to those of the static error in lock, 0.30 V with code 0 and 0.85 V with codes 8 and 15, every figure now lies within 3 ps. The largest remaining figures are code 0 at 0.85 V and codes 8 and 15 at 0.30 and 0.68 V.

Bench cp (schematic, runs phase.cp_tt, phase.cp_ss_hot and phase.cp_ff_cold) meets its rows, with the clamp current at 2.1, 120.6 and -1.0 nA and the up current kept at 0.85 V at 99.9998% or more. The code currents moved by less than 0.01% and the largest up-to-down mismatch is 0.069%, 1.153% and 0.066% at tt, ss_hot and ff_cold, as before. The pump's supply current at code 11 rose from 0.820 to 1.000 mA at tt, from 0.813 to 0.992 mA at ss_hot and from 0.796 to 0.974 mA at ff_cold. The reset overlap is 96.6, 135.5 and 67.6 ps, inside its window of 60 to 150 ps.

The transistor loop at ss_hot (loop, schematic, code 5 at 0.484 V) now settles at a fitted offset of 8.37 ps against 12.87 ps before, with a phase error of 8.88 ps against 13.02 ps over the last five cycles and a frequency error of 4.9 ppm against 21.5 ppm. The model still agrees within 13.59% (runs phase.loop_ss_hot and final.loop_ss_hot).

The charge slope near the offset rose with the change. Per reference cycle, from the last secant step of the same bench (before: single points of its deck), it went from 470 to 516 uA at tt (code 0, 0.30 V), from 2600 to 2864 uA at tt (code 15, 0.68 V) and from 411 to 524 uA at ff_cold (code 0, 0.30 V).

Load on out
-----------

The follower's input pairs put more gate on out than the buffers did. The loop bench's fit of the filter seen from vctrl gave C2 = 1.043 pF against 0.796 pF before (loop, ss_hot, schematic, runs phase.loop_ss_hot and final.loop_ss_hot), while R and C1 stayed within 2%. Together with the higher charge slope (1077 uA against 955 uA at the loop's lock point, code 5 and 0.484 V) this lowered the phase margin of the model at ss_hot from 35.17 to 27.78 deg, and from 60.94 to 56.60 deg with the DC current in place of the charge slope. The highest bandwidth went from 14.99 to 14.85 MHz (model, runs final.model_ss_hot and phase.model_ss_hot). The rows bandwidth_high and phase_margin were already missed. Lowering the ripple capacitor of the filter by the added 0.25 pF would restore C2.

Variants that failed
--------------------

All figures below come from cp_offset, either whole (runs phase.cp_offset_tt, phase.cp_offset_ss_hot and phase.cp_offset_ff_cold) or as single points of its deck (schematic).

- A transmission gate on the down side, with xmldd and xmlddb reconnected as its PMOS halves and a matching finger in the replica, together with the follower, gave worst figures of 6.20, 8.80 and 3.96 ps. It balanced 0.68 V but overshot at 0.85 V (-2.5 to -6.9 ps at codes 8 and 15). Its PMOS halves see dnb only down to about 0.17 V during a pulse but dn at 0 V between pulses, so the out path of the down side is weaker than its rest path at high out. Halving their width moved 0.85 V back but left dn and dnb lighter than up and upb, and code 15 at 0.68 V rose to +10.5 ps (tt). Half the strength at about the same gate area (7 um by 0.18 um) left code 15 at 0.30 V at +10.8 ps (ss_hot).
- A stronger pull-down at dnb (xmdb2n 6 um) shifted every point by about -7 ps at ss_hot. It brought code 15 to +1.7 ps at 0.30 V but code 0 at 0.85 V to -11.2 ps. At 5 um with the changes above, code 0 at 0.85 V read -10.8 ps (ss_hot). The same pull-down at upb alone moved the other way, to +13.8 ps at code 15 and 0.30 V.
- The PMOS switches with their wells on ps instead of vdd changed the zero-skew charge by at most 1.2 fC (probe above, tt).

Open points
-----------

The pump still moves only a part of its current in a pulse of 100 ps, because ps and ns settle about three times slower than the pulse. Code 0 at 0.85 V at ss_hot (-6.6 ps, about 3.4 fC per cycle toward up at zero skew) moved further negative under every variant above that lowered codes 8 and 15 at 0.30 and 0.68 V.

The fixed charge from an offset of dummy also means that any input offset of the follower becomes phase offset, about 1 ps per mV at tt, code 0 and 0.30 V, from the ideal-source run above. The follower's input pairs and mirrors were sized for a systematic error and not yet for mismatch.
