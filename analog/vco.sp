.subckt vco outp outn vctrl band0 band1 band2 run ibias vdd_vco vss

* drawn core and the coil's pi model
xcore outp outn vctrl band0 band1 band2 run ibias vdd_vco vss vco_core
xcoil outp outn vdd_vco vss coil

.ends
