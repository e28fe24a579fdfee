.subckt vco_core outp outn vctrl band0 band1 band2 run ibias vdd_vco vss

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

* tail mirror
* xm3 takes its gate from its own diode, so the tail step at start-up does not reach gt
* through the drain overlap
xm4 ibias ibias vss vss sg13_lv_nmos w=2u l=0.5u $ one 2 um unit at 50 uA
xm5 ibias run gt vss sg13_lv_nmos w=8u l=0.13u ng=4 $ pass gate, wide to keep gt quick
xm6 gt runb vss vss sg13_lv_nmos w=1u l=0.13u $ holds the tail off when run is low
xm7 runb run vdd_vco vdd_vco sg13_lv_pmos w=2u l=0.13u $ static, minimum
xm8 runb run vss vss sg13_lv_nmos w=1u l=0.13u $ static, minimum
xna pd gt vss vss sg13_lv_nmos w=1u l=0.5u $ 25 uA into the pmos mirror
xpa pd pd vdd_vco vdd_vco sg13_lv_pmos w=5u l=0.5u ng=5 $ 5 units of 5 uA
xpt gtail pd vdd_vco vdd_vco sg13_lv_pmos w=10u l=0.5u ng=10 $ 10 units of 5 uA
xnt gtail gtail vss vss sg13_lv_nmos w=2u l=0.5u $ one 2 um unit at 50 uA
xm3 tail gtail vss vss sg13_lv_nmos w=48u l=0.5u ng=24 $ 24 units: 1.2 mA, about half the tail

* amplitude loop
* two detectors pull from x and a replica pair biased delta above them pushes into x through
* xqm and xqx. the pair's current follows its own k, so the two balance at a detector swing
* near 2 delta whatever the mobility. delta comes from rppd across vdd_vco less one vgs,
* because a drop from the bias block's current rose 70 % from -40 to 125 C.
xm9 tail x vss vss sg13_lv_nmos w=128u l=0.5u ng=64 $ 64 units: holds band 0 above 0.35 V at ss_hot
xm10 x runb vss vss sg13_lv_nmos w=1u l=0.13u $ holds x low when run is low
xcx x vss cap_cmim w=10u l=10u $ 150 fF: settles in about 2 ns without ringing
xra1 vdd_vco vrp vss rppd w=0.5u l=120u $ 62 kohm: about 10 uA
xra2 vrp vdb vss rppd w=0.5u l=28.5u $ 15 kohm: delta near 0.16 V, which centres the amplitude in 0.35 to 0.55 V
xd3 vdb vdb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ same as a detector: sets their idle current
xq1 m vrp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ replica pair, one for each detector
xq2 m vrp vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xqm m m vdd_vco vdd_vco sg13_lv_pmos w=8u l=0.5u ng=8 $ 1:1 mirror into x
xqx x m vdd_vco vdd_vco sg13_lv_pmos w=8u l=0.5u ng=8
xd1 x d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 $ short, so they follow the 8 GHz swing
xd2 x d2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2
xcd1 outp d1 cap_cmim w=5.23u l=5.23u $ 41 fF against 15 fF and the gate: 65 % of the tank swing on the detector
xcd2 outn d2 cap_cmim w=5.23u l=5.23u
xce1 d1 vss cap_cmim w=1.83u l=1.83u $ 5 fF, the least with room for its top via: the drawn d1 wiring adds about 12 fF
xce2 d2 vss cap_cmim w=1.83u l=1.83u
xrd4 d1 vdb vss rppd w=0.5u l=40u $ 21 kohm: corner near 120 MHz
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

* band bank
* a band bit high opens its switch, so the frequency rises with the code. the switch nodes
* sit at vs, a fifth of vdd_vco, in both states, with no dc current. from a diode near 0.45 V
* the on switches had only 0.1 to 0.2 V of overdrive at ss and -40 C, and the band plan there
* moved about -2 GHz per volt of vdd_vco.
xc0p outp a0 cap_cmim w=4.9u l=4.9u $ 36 fF: the drawn switch node adds about 22 fF to its off state
xc0n outn b0 cap_cmim w=4.9u l=4.9u
xs0 a0 en0 b0 vss sg13_lv_nmos w=20u l=0.13u ng=10 $ scaled with its cap, so every bit has the same q
xr0a a0 vs vss rppd w=0.5u l=100u $ 52 kohm: negligible loss
xr0b b0 vs vss rppd w=0.5u l=100u
xc1p outp a1 cap_cmim w=6.4u l=6.4u $ twice bit 0's step
xc1n outn b1 cap_cmim w=6.4u l=6.4u
xs1 a1 en1 b1 vss sg13_lv_nmos w=38u l=0.13u ng=19
xr1a a1 vs vss rppd w=0.5u l=100u
xr1b b1 vs vss rppd w=0.5u l=100u
xc2p outp a2 cap_cmim w=8.9u l=8.9u $ four times bit 0's step
xc2n outn b2 cap_cmim w=8.9u l=8.9u
xs2 a2 en2 b2 vss sg13_lv_nmos w=76u l=0.13u ng=38
xr2a a2 vs vss rppd w=0.5u l=100u
xr2b b2 vs vss rppd w=0.5u l=100u

* padding
* nmos capacitors in strong inversion, gate on the tank and channel at vs, with the body at
* vss. near cox they follow only the oxide corner (4 %) and lose about 3 % from -40 to 125 C,
* where a pmos held in depletion had followed its threshold. vs at a fifth of vdd_vco keeps
* gate to channel under 1.6 V at 1.26 V and the trough above threshold at 1.14 V. 0.15 um
* keeps the channel resistance under 1 ohm a side.
xcfp vs outp vs vss sg13_lv_nmos w=138u l=0.15u ng=69 $ 0.24 pF: sets band 0 at 0.20 V near 7.55 GHz at tt
xcfn vs outn vs vss sg13_lv_nmos w=138u l=0.15u ng=69
xrv1 vdd_vco vs1 vss rppd w=1u l=23u $ five equal 6 kohm units, so vs is a ratio of vdd_vco
xrv2 vs1 vs2 vss rppd w=1u l=23u
xrv3 vs2 vs3 vss rppd w=1u l=23u
xrv4 vs3 vs vss rppd w=1u l=23u
xrv5 vs vss vss rppd w=1u l=23u
xcvs vs vss cap_cmim w=20u l=20u $ 0.6 pF: return for the 2f channel current

.ends
