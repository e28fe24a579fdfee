.subckt vco outp outn vctrl band0 band1 band2 run ibias vdd_vco vss

* coil, 1.2 nH differential with the center tap at vdd_vco
* series r sets the q at 8 ghz to coil_q, and the substrate branch lowers it by under 2 %
lcp outp outp_s 0.6n $ 0.74 pF per side at 7.6 GHz, 330 ohm parallel loss at q 11
rcp outp_s vdd_vco {2*3.14159265*8e9*0.6n/coil_q}
ccp outp outp_sub 25f $ oxide under one half of a 200 um octagon, estimate
rsp outp_sub vss 30 $ substrate under the patterned shield, estimate
lcn outn outn_s 0.6n
rcn outn_s vdd_vco {2*3.14159265*8e9*0.6n/coil_q}
ccn outn outn_sub 25f
rsn outn_sub vss 30

* cross-coupled pair
* the gates are ac-coupled and biased at vb, about 0.1 V below vdd_vco. a gate then peaks
* near 1.4 V instead of vdd_vco plus the swing, which keeps gate to body under 1.65 V.
xm1 outp g1 tail vss sg13_lv_nmos w=32u l=0.13u ng=16 $ starts band 0 at ss_hot with 42 uA
xm2 outn g2 tail vss sg13_lv_nmos w=32u l=0.13u ng=16
xcc1 outn g1 cap_cmim w=12u l=12u $ 216 fF: 80 % of the swing reaches the gate
xcc2 outp g2 cap_cmim w=12u l=12u
xrg1 g1 vb vss rppd w=0.5u l=20u $ 10 kohm: about 3 % of the tank loss
xrg2 g2 vb vss rppd w=0.5u l=20u

* pair gate bias
xrb1 vdd_vco vb vss rppd w=2u l=30u $ 0.1 V at 24 uA
xnb vb gt vss vss sg13_lv_nmos w=2u l=1.55u $ 24 uA, so vb settles in 5 ns
xcb vb vss cap_cmim w=20u l=20u $ 0.6 pF: holds vb against the gate current at 2f

* padding reference, referred to vdd_vco
* a plain sink has too little headroom below padref and would let it follow only about 0.7 of
* a vdd_vco step, so the sink is a self-cascode. xrx takes over part of the sink current as
* vdd_vco rises, so padref moves about 1.17 times as far and the padding offsets the varactor pushing.
xrp vdd_vco padref vss rppd w=2u l=155u $ 20 kohm: 0.5 V at 25 uA
xnp padref gt sink vss sg13_lv_nmos w=40u l=0.3u ng=20 $ wide top device, near weak inversion
xnq sink gt vss vss sg13_lv_nmos w=2.42u l=1u $ bottom device in triode sets about 36 uA
xrx vdd_vco sink vss rppd w=2u l=640u $ 83 kohm: 11 uA, sets the tracking slope

* padding buffer
* the padding wells draw about 0.1 uA from vpad while the tank swings, and the start-up pumps
* charge into them. a resistive feed made vpad a 100 ns node that pulled the frequency long after
* start-up, so vpad is driven by a unity-gain amplifier and padref carries no load current.
xbt tailb gt vss vss sg13_lv_nmos w=6u l=0.5u ng=3 $ three 2 um units, 150 uA
xb1 mirror padref tailb vss sg13_lv_nmos w=48u l=0.5u ng=24 $ near weak inversion: 0.7 kohm at vpad, settles in under 2 ns
xb2 vpad vpad tailb vss sg13_lv_nmos w=48u l=0.5u ng=24
xb3 mirror mirror vdd_vco vdd_vco sg13_lv_pmos w=42u l=0.5u ng=21 $ diode sits within 10 mV of vpad: small systematic offset
xb4 vpad mirror vdd_vco vdd_vco sg13_lv_pmos w=42u l=0.5u ng=21
xcs vpad vss cap_cmim w=20u l=20u $ 0.6 pF: return for the padding current at 2f

* tail mirror
* xm3 takes its gate from its own diode. on gt, the tail step at start-up kicked gt through the
* drain overlap, and the padding reference followed gt about six times over.
xm4 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u $ one 2 um unit at 50 uA
xm5 ibias run gt vss sg13_lv_nmos w=8u l=0.13u ng=4 $ pass gate, wide to keep gt quick
xm6 gt runb vss vss sg13_lv_nmos w=1u l=0.13u $ holds the tail off when run is low
xm7 runb run vdd_vco vdd_vco sg13_lv_pmos w=2u l=0.13u $ static, minimum
xm8 runb run vss vss sg13_lv_nmos w=1u l=0.13u $ static, minimum
xpt gtail pd vdd_vco vdd_vco sg13_lv_pmos w=10u l=0.5u ng=10 $ 10 units of 5 uA
xnt gtail gtail vss vss sg13_lv_nmos w=2u l=0.5u $ one 2 um unit at 50 uA
xm3 tail gtail vss vss sg13_lv_nmos w=48u l=0.5u ng=24 $ 24 units: 1.2 mA, about half the tail

* amplitude loop
* the detectors pull more than the 40 uA source once the tank swing passes about 0.45 V at tt,
* and node x then turns the second tail device down
xm9 tail x vss vss sg13_lv_nmos w=128u l=0.5u ng=64 $ 64 units: holds band 0 above 0.35 V at ss_hot
xm10 x runb vss vss sg13_lv_nmos w=1u l=0.13u $ holds x low when run is low
xcx x vss cap_cmim w=10u l=10u $ 150 fF: settles in about 2 ns without ringing
xna pd gt vss vss sg13_lv_nmos w=1u l=0.5u $ 25 uA into the pmos mirror
xpa pd pd vdd_vco vdd_vco sg13_lv_pmos w=5u l=0.5u ng=5 $ 5 units of 5 uA
xpb x pd vdd_vco vdd_vco sg13_lv_pmos w=8u l=0.5u ng=8 $ 40 uA reference into x
xpc vdb pd vdd_vco vdd_vco sg13_lv_pmos w=1u l=0.5u $ 5 uA into the replica
xd3 vdb vdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ replica: detectors idle at 5 uA each
xd1 x d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ same as the replica
xd2 x d2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcd1 outp d1 cap_cmim w=3.7u l=3.7u $ with xce1, 42 % of the tank swing on the detector gate
xcd2 outn d2 cap_cmim w=3.7u l=3.7u
xce1 d1 vss cap_cmim w=3.83u l=3.83u $ 22 fF, sets the regulated amplitude
xce2 d2 vss cap_cmim w=3.83u l=3.83u
xrd4 d1 vdb vss rppd w=0.5u l=40u $ 21 kohm: corner near 160 MHz
xrd5 d2 vdb vss rppd w=0.5u l=40u

* varactors
* accumulation-mode pmos, the well is the control node
xv1 vctrl outp vctrl vctrl sg13_lv_pmos w=13u l=0.5u ng=13 $ span near 165 MHz at ss_hot, kvco up to 420 MHz/V
xv2 vctrl outn vctrl vctrl sg13_lv_pmos w=13u l=0.5u ng=13

* band inverters
xi0p en0 band0 vdd_vco vdd_vco sg13_lv_pmos w=2u l=0.13u $ static, minimum
xi0n en0 band0 vss vss sg13_lv_nmos w=1u l=0.13u
xi1p en1 band1 vdd_vco vdd_vco sg13_lv_pmos w=2u l=0.13u
xi1n en1 band1 vss vss sg13_lv_nmos w=1u l=0.13u
xi2p en2 band2 vdd_vco vdd_vco sg13_lv_pmos w=2u l=0.13u
xi2n en2 band2 vss vss sg13_lv_nmos w=1u l=0.13u

* switch node bias
* the switch nodes sit at vsw in both states, which keeps the off junctions reverse biased
* without dc current. vsw is referred to vss, so the off junctions do not move with vdd_vco.
xpe vsw pd vdd_vco vdd_vco sg13_lv_pmos w=1u l=0.5u $ 5 uA, as the replica
xne vsw vsw vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ about 0.4 V

* band bank
* a band bit high opens its switch, so the frequency rises with the code
xc0p outp a0 cap_cmim w=3.83u l=3.83u $ 22 fF: steps of 75 to 95 MHz
xc0n outn b0 cap_cmim w=3.83u l=3.83u
xs0 a0 en0 b0 vss sg13_lv_nmos w=16u l=0.13u ng=8 $ scaled with its cap, so every bit has the same q
xr0a a0 vsw vss rppd w=0.5u l=100u $ 52 kohm: negligible loss
xr0b b0 vsw vss rppd w=0.5u l=100u
xc1p outp a1 cap_cmim w=5.22u l=5.22u $ slightly under twice bit 0, whose off state loses more
xc1n outn b1 cap_cmim w=5.22u l=5.22u
xs1 a1 en1 b1 vss sg13_lv_nmos w=30u l=0.13u ng=15
xr1a a1 vsw vss rppd w=0.5u l=100u
xr1b b1 vsw vss rppd w=0.5u l=100u
xc2p outp a2 cap_cmim w=7.28u l=7.28u $ 3.5 times bit 0 for equal steps across bit 2
xc2n outn b2 cap_cmim w=7.28u l=7.28u
xs2 a2 en2 b2 vss sg13_lv_nmos w=60u l=0.13u ng=30
xr2a a2 vsw vss rppd w=0.5u l=100u
xr2b b2 vsw vss rppd w=0.5u l=100u

* padding
* pmos capacitors in place of mim, so the band range does not follow the 10 % mim corner.
* with the well at vpad they sit about 0.5 V into depletion and add about 1.5 GHz per volt
* of vdd_vco - vpad, which the bias string turns into the pushing offset.
xcfp vpad outp vpad vpad sg13_lv_pmos w=132u l=0.5u ng=66 $ sets band 0 at 0.20 V near 7.6 GHz
xcfn vpad outn vpad vpad sg13_lv_pmos w=132u l=0.5u ng=66

* wiring
cw_p outp vss 30f $ 300 um of 3 um TopMetal1 from the coil to the pair and bank, 0.1 fF/um
cw_n outn vss 30f

.ends
