Oscillator core extracted
=========================

The oscillator is split into vco_core, drawn by layout/vco_core.py and simulated from its extracted netlist (capacitance only), and coil, the pi model, which stays a schematic. analog/vco.sp joins the two with the ports of the former vco and is included by the benches. The core is mirrored about the tank's axis. The tank lines run on 2 um of TopMetal1 from the coil's terminals at the top edge down through the cross-coupled pair (a common-centroid quad in two rows), the tail, the detectors, the coupling capacitors, the varactors and the padding to the bank, where they join the top plates of the bank capacitors. The slow nets cross under them on Metal3 tracks. The outline is 130.5 x 287.6 um (37,527 um2), and signoff's DRC and LVS pass (signoff run of signoff/vco.toml, build/signoff/vco).

Both configurations simulate Magic's netlist with its parallel fingers merged (see Bench vco on the extracted core), built by `make build/extracted/vco_core.merged.spice`.

Wiring capacitance
------------------

Figures from `scripts/net_capacitance.py` on Magic's netlist of the layout named (extracted).

============================  ===========  ===========  ========
layout                        outp (fF)    outn (fF)    all nets
============================  ===========  ===========  ========
schematic estimate (``cw_``)  30           30
first layout                  53.8         54.9         1157
before re-centring (927bbf6)  46.8         48.3         1006
after re-centring (ef66e67)   44.7         46.1         1033
============================  ===========  ===========  ========

Of outp's 44.7 fF, 23.5 fF is to vss (mostly the TopMetal1 line and its bar over the bank), 4.8 fF to vs and 4.6 fF to tail. The bank's switched nodes carry 19 to 36 fF each, of which 5 to 14 fF is between the two sides of one switch (its interleaved fingers).

Tank capacitance
----------------

The capacitance that extraction adds to each tank side follows from the frequency shift with the coil's 0.6 nH a side, as 1/(w_after^2 L) - 1/(w_before^2 L). Taken between the schematic with and without its ``cw_`` loads at tt, this gives 30.7 and 30.4 fF, the 30 fF of the estimate. Between the schematic without ``cw_`` loads (build/step1/nocw) and the extracted core before re-centring (build/vco_pre) at tt, each side gained 39.3 fF at band 0 and 0.20 V (bank switches closed) and 71.1 fF at band 7 and 0.90 V (all open). Against the schematic with its estimate, that is 8.6 and 40.7 fF. The top band lost most, because the drawn switch nodes load the open switches' capacitors, and the top of the range fell by 276 MHz at tt.

Band plan
---------

With the same frequency at the top of band 7, the ratio of the range's ends depends only on the capacitance that the bank and varactors switch, so the padding alone could move the range but not widen it. Before re-centring the range held 7.483 to 8.169 GHz at tt, a ratio of 1.092 against 1.122 on the schematic. The bank's capacitors were therefore resized so that each bit switches the capacitance of the schematic's bit against the drawn node, and the padding was cut for the rest.

=================================  =====================  =====================
device (a side)                    before                 after
=================================  =====================  =====================
padding xcfp, xcfn                 164 um, 82 fingers     138 um, 69 fingers
bank bit 0 xc0p, xc0n              4.28 um (27 fF)        4.9 um (36 fF)
bank bit 1 xc1p, xc1n              5.84 um (51 fF)        6.4 um (61 fF)
bank bit 2 xc2p, xc2n              8.14 um (99 fF)        8.9 um (119 fF)
detector divider xce1, xce2        3.16 um (15 fF)        1.83 um (5 fF)
=================================  =====================  =====================

The detector's divider was cut because the drawn d1 and d2 carry about 13 fF each, which took the detector's share of the swing from 65 % to about 55 % and the amplitude at ff_cold to 0.60 V (oxide 1.621 V). With 5 fF the amplitude is back at 0.46 to 0.47 V at tt and 0.52 to 0.53 V at ff_cold.

Ranges
------

fmin is band 0 at 0.20 V and fmax band 7 at 0.90 V, in GHz, from bench vco on signoff/fumelo.toml at the corners and on signoff/crossings/crossings.toml at the crossings, with the bandgap bias block of b35b065. The schematic's figures are those of run ci9 (corners) and of make crossings on 39c0427, with the ``cw_`` loads and the earlier bias block. Before and after re-centring, the extracted core ran in build/vco_pre2 and build/cross_pre2 (layout and schematic of 927bbf6) and in build/vco_post2 and build/cross_post2 (ef66e67).

=============  ==============  ==================  ==================
corner         schematic       extracted, before   extracted, after
=============  ==============  ==================  ==================
tt             7.527 / 8.445   7.483 / 8.169       7.530 / 8.438
ss_hot         7.532 / 8.559   7.453 / 8.206       7.469 / 8.465
ff_cold        7.486 / 8.295   7.478 / 8.093       7.561 / 8.381
ss_1v14_m40c   7.529 / 8.517   7.470 / 8.200       7.483 / 8.445
ff_1v14_125c   7.547 / 8.344   7.507 / 8.096       7.587 / 8.386
ss_hot_bcs     7.753 / 8.633   7.673 / 8.315       7.727 / 8.577
ff_cold_wcs    7.287 / 8.230   7.277 / 7.997       7.324 / 8.282
=============  ==============  ==================  ==================

Before re-centring, range_high was missed at tt, ff_cold and three crossings (7.997 GHz at ff_cold_wcs, 203 MHz short, and 8.19995 GHz at ss_1v14_m40c). After it, the worst margins are 73 MHz for range_low (ss_hot_bcs) and 82 MHz for range_high (ff_cold_wcs), against 47 and 30 MHz on the schematic. One padding finger a side moves the range by about 20 MHz, so the two cannot be brought closer. At the three corners the margins are 239 and 181 MHz (both at ff_cold). With the earlier bias block the same core gave the same figures within 3 MHz (build/vco_post1 and build/cross_post1).

The other rows after re-centring (extracted): band_overlap at least 52.0 MHz at the corners and 36.0 MHz at the crossings (ss_1v14_m40c), tuning_slope at least 97.5 MHz/V at the corners and 55.7 MHz/V at the crossings, oxide_stress at most 1.557 V (ff_cold), and vco_drift 0.132 MHz/K at tt, against 0.001 MHz/K on the schematic. The varactors' span is 153 to 182 MHz at the corners and the largest step between neighbouring bands 109 to 144 MHz, so the span still exceeds the step, as the band search needs. The supply pushing fell with the padding, to -497.5, -463 and -588 MHz/V at tt, ss_hot and ff_cold, against -654, -624.5 and -692 MHz/V on the schematic.

On these curves bench model at tt calibrates to band 5 and pump code 4 with the lock at 0.380 V and 357.1 MHz/V, and places the loop at 4.335 MHz and 61.48 degrees with 0.422 ps of jitter (model with the extracted core and pfdcp, build/model_tt).
