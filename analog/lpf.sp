.subckt lpf vctrl vtap hold cal vdd vss

* control inverters
xmhip holdb hold vdd vdd sg13_lv_pmos w=1u l=0.13u
xmhin holdb hold vss vss sg13_lv_nmos w=0.5u l=0.13u
xmcip calb cal vdd vdd sg13_lv_pmos w=1u l=0.13u
xmcin calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u

* zero resistor
xrz vctrl nr vss rppd w=2u l=81u $ 10.5 kOhm, near 10.7 kOhm with the hold switch

* hold switch
xmhn nr holdb nc vss sg13_lv_nmos w=20u l=0.13u $ 45 to 350 Ohm over vctrl 0.25 to 0.85 V at tt
xmhp nr hold nc vdd sg13_lv_pmos w=40u l=0.13u

* integrating capacitor, four units
xc1a nc vss cap_cmim w=50u l=50u $ 3.8 pF each, 15.1 pF in all
xc1b nc vss cap_cmim w=50u l=50u
xc1c nc vss cap_cmim w=50u l=50u
xc1d nc vss cap_cmim w=50u l=50u

* ripple capacitor
xc2 vctrl vss cap_cmim w=18u l=18u $ 0.5 pF, the pump output adds 0.15 pF

* calibration switch
xmcn vctrl cal vtap vss sg13_lv_nmos w=2u l=0.13u
xmcp vctrl calb vtap vdd sg13_lv_pmos w=4u l=0.13u
.ends
