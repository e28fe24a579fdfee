Temperature drift of the padding
================================

The tank was padded with two pMOS capacitors, gate on the tank and well at vpad, held about 0.5 V into depletion. Short runs of the oscillator with the vco bench's loads and the bias block feeding it (schematic, typical process) gave 8.319, 7.993 and 7.369 GHz at -40, 27 and 125 C for band 3 at 0.55 V, about -5.8 MHz/K. No band reached 8.0 GHz at 125 C (7.100 to 7.699 GHz over the window), and the slow, cold and fast, hot, low-supply crossings missed the range by 299 MHz (8.099 GHz lowest) and 480 MHz (7.720 GHz highest). With ideal 0.3 pF capacitors in place of the two padding devices the same point moved only -0.38 MHz/K.

A capacitor held in depletion follows the threshold voltage and the flat band, which move by about 1 mV/K, and the padding changed the frequency by about 1.8 GHz per volt of its bias, so the threshold drift alone accounts for the slope. The bias also followed the bias block's current (doc/notes/vco-bench-bias.rst).

Fix
---

The padding is now an nMOS capacitor on each side (164 um by 0.15 um in 82 fingers), gate on the tank, source and drain at vs and body at vss. vs is a fifth of vdd_vco from five equal rppd units, so the channel is in strong inversion over the whole swing and the capacitance sits near Cox. Averaged over a 0.45 V swing, the kit's C-V of one device gives 294 fF at tt and 27 C, 3 % less at 125 C than at -40 C, and -4 % (ss) to +5 % (ff) over the process corners, which is the oxide corner. The padding reference string, its self-cascode sink and the unity-gain padding buffer are gone.

The amplitude loop was changed at the same time, because its set point followed the bias block's current (see the note "Tank amplitude over temperature"), and the frequency follows the amplitude through the pair and the varactors.

Results of bench vco (schematic), band 3 at 0.55 V, runs at -40 and 125 C inside the deck:

=========  =============  ============  ============
process    -40 C          125 C         drift
=========  =============  ============  ============
tt         7.9167 GHz     7.9173 GHz    +0.003 MHz/K
ss         7.9517 GHz     7.9686 GHz    +0.103 MHz/K
ff         7.8432 GHz     7.8340 GHz    -0.056 MHz/K
=========  =============  ============  ============

The project row vco_drift holds the magnitude at tt to 0.5 MHz/K. The ss and ff rows come from the same two runs in the ss_hot and ff_cold decks, whose supply and passives are those of the corner. Before the band switches got their present bias (doc/notes/vco-switch-overdrive.rst) the ss figure was -0.55 MHz/K, because the on switches weakened at low temperature.

Side effects
------------

The inversion padding has no steep slope against its bias, so it no longer offsets the varactor's supply pushing. pushing_mhz_v is -654 at tt, -622.5 at ss_hot and -693 at ff_cold (bench vco, schematic), against -101, -146 and -137 before. Test copies with ideal references split the tt figure of an earlier version (-698 MHz/V, with the band switches still biased from a diode) into about -306 MHz/V from the varactors (minus Kvco at 0.55 V), -250 from the padding, whose gate to channel voltage moves by 0.8 of vdd_vco, -196 from the band switches and the buffer's input pair, whose gates sit on the tank, and +54 from the amplitude loop. The calibrated margin against the supply is checked in doc/notes/vco-tank-budget.rst.

The padding's channel resistance is not in the kit's quasi-static model. At 0.15 um and 0.6 V of overdrive it is about 0.6 ohm a side, a Q near 150 at 8 GHz, which the simulation does not show.
