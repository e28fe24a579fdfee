.subckt lpf vctrl vtap hold cal vdd vss

* control inverters
xmhip holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhin holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcip calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcin calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u

* zero resistor
xrz vctrl nr vss rppd w=2u l=33.2u $ 4.4 kOhm, placed for the measured charge slope of pfdcp near lock, not its DC current

* hold switch
xmhn nr holdb nc vss sg13_lv_nmos w=120u l=0.13u $ with xmhp 7 to 110 Ohm over vctrl 0.25 to 0.85 V at tt, at most 195 Ohm at ss_hot, under 5% of R
xmhp nr hold nc nr sg13_lv_pmos w=240u l=0.13u $ well on the resistor side against the body effect; vctrl rises above C1 in standby, so it stays reverse biased

* integrating capacitor, eleven units
* 25,560 um2 of cap_cmim in all, R C1 near 170 ns
xc1a nc vss cap_cmim w=48.2u l=48.2u $ 3.5 pF each, 38.5 pF in all
xc1b nc vss cap_cmim w=48.2u l=48.2u
xc1c nc vss cap_cmim w=48.2u l=48.2u
xc1d nc vss cap_cmim w=48.2u l=48.2u
xc1e nc vss cap_cmim w=48.2u l=48.2u
xc1f nc vss cap_cmim w=48.2u l=48.2u
xc1g nc vss cap_cmim w=48.2u l=48.2u
xc1h nc vss cap_cmim w=48.2u l=48.2u
xc1i nc vss cap_cmim w=48.2u l=48.2u
xc1j nc vss cap_cmim w=48.2u l=48.2u
xc1k nc vss cap_cmim w=48.2u l=48.2u

* ripple capacitor
xc2 vctrl vss cap_cmim w=31.5u l=31.5u $ 1.49 pF, the pump output and varactor well bring it near 2.0 pF

* calibration switch
xmcn vctrl cal vtap vss sg13_lv_nmos w=2u l=0.13u
xmcp vctrl calb vtap vdd sg13_lv_pmos w=4u l=0.13u
.ends
