.subckt clkbuf in out vdd vss

* tapered chain, light load on the divider output
* four stages give the pfd the same sharp edge on both inputs
* Only the rising edge reaches the pfd, so the devices that drive it (xmn1, xmp2, xmn3, xmp4) are
* twice the plain taper. Their mismatch adds directly to the static phase error, and the falling
* edge, which nothing times, is slower.
xmp1 n1 in vdd vdd sg13_lv_pmos w=1u l=0.13u $ with xmn1 about 4 fF on the divider's q
xmn1 n1 in vss vss sg13_lv_nmos w=1.5u l=0.13u $ at 0.5 um its 15 mV sigma threshold was the largest single mismatch term
xmp2 n2 n1 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmn2 n2 n1 vss vss sg13_lv_nmos w=1u l=0.13u
xmp3 n3 n2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xmn3 n3 n2 vss vss sg13_lv_nmos w=4u l=0.13u

* output stage
xmp4 out n3 vdd vdd sg13_lv_pmos w=16u l=0.13u $ sharp rising edge into the pfd input and 5 fF of wire
xmn4 out n3 vss vss sg13_lv_nmos w=4u l=0.13u
.ends clkbuf
