.subckt tspc_div2_set clk rst q qb vdd vss

* the same divider as tspc_div2, but reset sets q high, so a chain of set stages
* wraps later and its first output edge comes after a whole count
xmi1 rstb rst vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xmi2 rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u

* input stage
xm1 x1 c vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ two-high stack, wide to settle in half a 4.5 GHz cycle
xm2 a clk x1 vdd sg13_lv_pmos w=1.5u l=0.13u
xm3 a c vss vss sg13_lv_nmos w=0.3u l=0.13u $ weak: a has a whole cycle to fall, and a fast fall cuts the discharge of b short
* a is pulled low in reset only while clk is high, when the input stage is off, so the
* two never fight and a clock that is high at release does not discharge b
xms4 a rst x6 vss sg13_lv_nmos w=0.3u l=0.13u
xms5 x6 clk vss vss sg13_lv_nmos w=0.3u l=0.13u

* evaluate stage
* rst pulls b high and opens the evaluate path, so c is held low by xms3 and q high
xmr1 x2 rst vdd vdd sg13_lv_pmos w=2u l=0.13u $ kept so the precharge matches tspc_div2
xm4 b clk x2 vdd sg13_lv_pmos w=2u l=0.13u $ precharge through two in series
xm5 b a x3 vss sg13_lv_nmos w=1u l=0.13u $ b must fall before c does
xm6 x3 clk x5 vss sg13_lv_nmos w=1u l=0.13u
xms2 x5 rstb vss vss sg13_lv_nmos w=2u l=0.13u $ twice xm6, to add little to the discharge of b
xms1 b rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output stage
* c rises two gate delays after the clock edge and falls one after it. The pull-down is kept
* narrow to delay the fall and hold c high for close to half a cycle, because a short c pulse
* gives q a low pulse too short for the next stage to precharge at ss_hot.
xm7 c b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm8 c clk x4 vss sg13_lv_nmos w=0.8u l=0.13u $ 0.55 to 0.8 um all divide a 5.5 GHz clock at ss_hot
xm9 x4 b vss vss sg13_lv_nmos w=0.8u l=0.13u
xms3 c rst vss vss sg13_lv_nmos w=0.3u l=0.13u

* buffers
* q follows the slow fall of c through three inverters, so that its rising edge is about as sharp
* as ref's at its pin. The fb clock buffer's delay grows with its input's edge time, and the two
* clock buffers must match for the static phase error at the pins.
xm10 qa c vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ c keeps the load it was timed with
xm11 qa c vss vss sg13_lv_nmos w=0.75u l=0.13u
xm14 qn qa vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xm15 qn qa vss vss sg13_lv_nmos w=1.5u l=0.13u
xm16 q qn vdd vdd sg13_lv_pmos w=2.5u l=0.13u $ 16, 22 and 31 ps from 20 to 80% at ff_cold, tt and ss_hot
xm17 q qn vss vss sg13_lv_nmos w=1.25u l=0.13u
xm12 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xm13 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u

cw_q q vss 2f $ 20 um of Metal2 to the next stage
.ends tspc_div2_set
