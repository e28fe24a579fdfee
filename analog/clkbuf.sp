.subckt clkbuf in out vdd vss

* tapered chain, light load on the divider output
* four stages regenerate the divider's 100 ps edge at ss_hot into an edge close to ref's
xmp1 n1 in vdd vdd sg13_lv_pmos w=1u l=0.13u $ under 3 fF on the divider's q
xmn1 n1 in vss vss sg13_lv_nmos w=0.5u l=0.13u
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ taper of 2
xmn2 n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xmp3 n3 n2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmn3 n3 n2 vss vss sg13_lv_nmos w=2u l=0.13u

* output stage
xmp4 out n3 vdd vdd sg13_lv_pmos w=8u l=0.13u $ about 40 ps edges into the pfd input and 5 fF of wire, as on ref
xmn4 out n3 vss vss sg13_lv_nmos w=4u l=0.13u
.ends clkbuf
