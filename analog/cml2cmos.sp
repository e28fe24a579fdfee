.subckt cml2cmos inp inn out run vdd vss

* tail reference
* the reference resistor hangs from run rather than vdd, so run low removes the tail current
* without a switch in the pair's stack
xrref run vref vss rppd w=0.5u l=44u $ 23 kohm: 25 uA into the diode
xmref vref vref vss vss sg13_lv_nmos w=1u l=0.26u
cw_vref vref vss 1f $ 10 um of Metal1 to the tail gate

* input amplifier
* a differential stage rejects the common-mode step at the divider output when run rises, which
* the self-biased inverters alone took over 2 ns to recover from at ss_hot
xmtail tail vref vss vss sg13_lv_nmos w=16u l=0.26u ng=8 $ 16:1 mirror, 0.3 to 0.5 mA over corners
xmd1 pan inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 $ about 5 fF on each divider output
xmd2 pap inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xrl1 vdd pan vss rppd w=1u l=9u $ 2.3 kohm: 0.6 V single-ended swing at ss_hot
xrl2 vdd pap vss rppd w=1u l=9u

* coupling to the inverters
xccp pap ap cap_cmim w=4u l=4u $ 24 fF against about 8 fF of gate
xccn pan an cap_cmim w=4u l=4u

* self-biased inverters
* run gates the shared footer, so the crowbar current stops and the inverter outputs go high
xmp1 bp ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ 2 um pmos and 1 um nmos fingers in every stage, so the trip points match
xmn1 bp ap foot vss sg13_lv_nmos w=2u l=0.13u ng=2
xrf1 bp ap vss rppd w=0.5u l=20u $ 10 kohm: settles the bias within about 1 ns of run
xmp2 bn an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn2 bn an foot vss sg13_lv_nmos w=2u l=0.13u ng=2
xrf2 bn an vss rppd w=0.5u l=20u
xmfoot foot run vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ under 10 mV drop at the trip current
xmfoot2 foot2 run vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ same drop for stage 2, which keeps its trip point on the stage 1 output level

* gain stages
xmp3 cp bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn3 cp bp foot2 vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp4 cn bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn4 cn bn foot2 vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp5 dp cp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ fan-out of 1 into the output driver
xmn5 dp cp vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp6 dn cn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn6 dn cn vss vss sg13_lv_nmos w=2u l=0.13u ng=2

* output driver
xmp7 out dn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ drives the first divider clock and wiring
xmn7 out dn vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp8 spare dp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ matches the load on dn for duty cycle
xmn8 spare dp vss vss sg13_lv_nmos w=2u l=0.13u ng=2

cw_out out vss 3f $ 30 um of Metal2 to the first divider
.ends cml2cmos
