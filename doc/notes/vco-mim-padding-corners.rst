MIM padding makes the band range follow the capacitor corner
=============================================================

The first complete tank used a fixed cap_cmim of about 0.35 pF per side to bring the frequency down to 8 GHz. With the real band bank, transients of band 0 at 0.20 V and band 7 at 0.90 V gave 7.57 to 8.39 GHz at tt, 7.31 to 8.12 GHz at ss_hot and 7.83 to 8.63 GHz at ff_cold (schematic, 50 uA bias, 50 fF load per side). The range rows therefore failed at both extreme corners.

Runs with the MOS corner alone (cap_typ) moved the frequency by less than 0.4 %, so the shift came from the 10 % spread of cap_cmim, which then made up about three quarters of the tank capacitance.

The padding is now a pair of sg13_lv_pmos accumulation capacitors with the gate on the tank and the well at vpad, which sits about 0.5 V below vdd_vco. Only the band bank and the coupling capacitors remain MIM. Over the three corners the band range now spans 7.53 to 7.71 GHz at the bottom and 8.31 to 8.44 GHz at the top, with the real divider and buffer as loads.

The pMOS padding in depletion was later found to follow its threshold with temperature, about -5.8 MHz/K, and was replaced by nMOS capacitors in strong inversion, which follow only the oxide corner of 4 % (doc/notes/vco-padding-temperature.rst).
