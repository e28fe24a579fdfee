.subckt lpf vctrl vtap hold cal vdd vss

* control inverters
xmhip holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhin holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcip calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcin calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u

* zero resistor
xrz vctrl nr vss rppd w=2u l=31u $ 4.0 kOhm, placed for the measured charge slope of pfdcp near lock, not its DC current

* hold switch
xmhn nr holdb nc vss sg13_lv_nmos w=40u l=0.13u $ 25 to 175 Ohm over vctrl 0.25 to 0.85 V at tt, under 5% of R
xmhp nr hold nc vdd sg13_lv_pmos w=80u l=0.13u

* integrating capacitor, eleven units
* 28,400 um2 of cap_cmim in all, R C1 near 170 ns
xc1a nc vss cap_cmim w=50.8u l=50.8u $ 3.9 pF each, 42.6 pF in all
xc1b nc vss cap_cmim w=50.8u l=50.8u
xc1c nc vss cap_cmim w=50.8u l=50.8u
xc1d nc vss cap_cmim w=50.8u l=50.8u
xc1e nc vss cap_cmim w=50.8u l=50.8u
xc1f nc vss cap_cmim w=50.8u l=50.8u
xc1g nc vss cap_cmim w=50.8u l=50.8u
xc1h nc vss cap_cmim w=50.8u l=50.8u
xc1i nc vss cap_cmim w=50.8u l=50.8u
xc1j nc vss cap_cmim w=50.8u l=50.8u
xc1k nc vss cap_cmim w=50.8u l=50.8u

* ripple capacitor
xc2 vctrl vss cap_cmim w=33.2u l=33.2u $ 1.65 pF, the pump output and varactor well bring it near 2.1 pF

* calibration switch
xmcn vctrl cal vtap vss sg13_lv_nmos w=2u l=0.13u
xmcp vctrl calb vtap vdd sg13_lv_pmos w=4u l=0.13u
.ends
