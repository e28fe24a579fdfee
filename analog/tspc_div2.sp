.subckt tspc_div2 clk rst q qb vdd vss

* input stage
xm1 x1 c vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ two-high stack, wide to settle in half a 4.5 GHz cycle
xm2 a clk x1 vdd sg13_lv_pmos w=1.5u l=0.13u
xm3 a c vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak: a has a whole cycle to fall, and a fast fall cuts the discharge of b short

* evaluate stage
* rst blocks the precharge and pulls b low, so c is held high by xm7 and q low
xmr1 x2 rst vdd vdd sg13_lv_pmos w=2u l=0.13u
xm4 b clk x2 vdd sg13_lv_pmos w=2u l=0.13u $ precharge through two in series
xm5 b a x3 vss sg13_lv_nmos w=1u l=0.13u $ b must fall before c does
xm6 x3 clk vss vss sg13_lv_nmos w=1u l=0.13u
xmr2 b rst vss vss sg13_lv_nmos w=0.3u l=0.13u

* output stage
* c rises two gate delays after the clock edge and falls one after it. The pull-down is kept
* narrow to delay the fall and hold c high for close to half a cycle, because a short c pulse
* gives q a low pulse too short for the next stage to precharge at ss_hot.
xm7 c b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm8 c clk x4 vss sg13_lv_nmos w=0.8u l=0.13u $ 0.55 to 0.8 um all divide a 5.5 GHz clock at ss_hot
xm9 x4 b vss vss sg13_lv_nmos w=0.8u l=0.13u

* buffers
xm10 q c vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm11 q c vss vss sg13_lv_nmos w=0.75u l=0.13u
xm12 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm13 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

cw_q q vss 2f $ 20 um of Metal2 to the next stage
.ends tspc_div2
