.subckt outbuf inp inn outp outn en ibias vdd vss

* output stage
xload_p vdd outp vss rppd w=4u l=1.43u $ 110 ohm: pole near 8 ghz on the 150 ff load
xload_n vdd outn vss rppd w=4u l=1.43u $ 110 ohm: pole near 8 ghz on the 150 ff load
xin_p outn inp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 $ 8 fingers: switches fully at 0.35 v peak, 30 ff input per side
xin_n outp inn tail vss sg13_lv_nmos w=16u l=0.13u ng=8 $ 8 fingers: switches fully at 0.35 v peak, 30 ff input per side
xtail tail vbn vss vss sg13_lv_nmos w=4u l=0.26u ng=2 m=40 $ 40 replica units: 5.4 ma at tt
xcancel_p inp outp cap_cmim w=2.1u l=2.1u $ 7 ff, equal to the input device cgd: nulls feedthrough with en low
xcancel_n inn outn cap_cmim w=2.1u l=2.1u $ 7 ff, equal to the input device cgd: nulls feedthrough with en low
cw_outp outp vss 8f $ 80 um of 2 um metal4 to the pins, 0.1 ff/um
cw_outn outn vss 8f $ 80 um of 2 um metal4 to the pins, 0.1 ff/um

* replica half stage at 1/40
* the loop holds the replica drop at 0.45*vdd, so the output common mode tracks
* vdd and does not depend on ibias or the rppd corner.
xrep_top1 vdd rep_mid vss rppd w=1u l=5.4u $ 1.47 kohm: a third of 40 times the load
xrep_top2 rep_mid sense vss rppd w=1u l=5.4u $ 1.47 kohm: sense tap at 2/3 keeps the amplifier input near 0.8 v
xrep_bottom sense rep_drain vss rppd w=1u l=5.4u $ 1.47 kohm
xrep_in rep_drain vdd rep_tail vss sg13_lv_nmos w=0.8u l=0.13u $ 2/40 of one input device: both sides on at a crossing
xrep_tail rep_tail vbn vss vss sg13_lv_nmos w=4u l=0.26u ng=2 $ unit of the tail

* reference at 0.7*vdd
* the switch is on top so vref falls with en low and the amplifier pair cannot
* conduct from its mirror into the grounded vbn.
xdiv_switch div_head enb vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ 0.1 kohm on, taken off the top resistor
xdiv_top div_head vref vss rppd w=0.5u l=17.8u $ 9.3 kohm: 3/10 of the divider with the switch
xdiv_bottom vref vss vss rppd w=0.5u l=42.4u $ 21.9 kohm: 39 ua in the divider

* error amplifier
xamp_sense amp_mirror sense amp_tail vss sg13_lv_nmos w=4u l=0.5u $ long pair: offset under 15 mv
xamp_ref vbn vref amp_tail vss sg13_lv_nmos w=4u l=0.5u $ long pair: offset under 15 mv
xamp_diode amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ wide: 0.55 v drop leaves the pair saturated at 1.14 v
xamp_load vbn amp_mirror vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 $ matches the diode
xamp_source amp_tail ibias amp_foot vss sg13_lv_nmos w=2u l=1u $ 1:1 with the diode: 50 ua
xamp_switch amp_foot en vss vss sg13_lv_nmos w=2u l=0.13u $ same as the diode switch to keep the ratio
xamp_off amp_mirror en vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum: only holds the mirror off
xcomp vbn vss cap_cmim w=20u l=20u $ 0.6 pf: dominant pole of the bias loop

* bias input
xdiode ibias ibias diode_foot vss sg13_lv_nmos w=2u l=1u $ 0.6 v at 50 ua, within the bias output range
xdiode_switch diode_foot en vss vss sg13_lv_nmos w=2u l=0.13u $ 20 mv at 50 ua, matched by xamp_switch

* enable
xinv_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter, static control
xinv_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter, static control
xoff vbn enb vss vss sg13_lv_nmos w=1u l=0.13u $ pulls vbn under 50 mv within 5 ns

.ends
