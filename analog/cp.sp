.subckt cp up upb dn dnb icp0 icp1 icp2 icp3 ibias vclamp out vdd vss

* bias from ib_cp
* The code sets both ends of the mirror. icp[3:0] adds output units, and icp2 with icp3 adds
* a further group, while icp0 to icp3 also take 1, 2, 1 and 3 of the 16 reference units off
* ibias. Binary output units alone miss 150 uA x 5^(code/15) by 9%. The counts below were
* fitted to the currents read in bench cp, because at code 0 the reference sits at 0.28 V
* in weak inversion and the sinks near 0.48 V read 9% above the unit ratio.
xmnref ibias ibias vss vss sg13_lv_nmos w=6u l=3u m=9 $ 9 fixed of 16 units, 3.2 uA each at code 0
xmnr0 ibias vgr0 vss vss sg13_lv_nmos w=6u l=3u
xmnr1 ibias vgr1 vss vss sg13_lv_nmos w=6u l=3u m=2
xmnr2 ibias vgr2 vss vss sg13_lv_nmos w=6u l=3u
xmnr3 ibias vgr3 vss vss sg13_lv_nmos w=6u l=3u m=3
xmnbp vbp ibias vss vss sg13_lv_nmos w=6u l=3u m=2
xmpbp vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u

* code decode
xmi0p bit0b icp0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi0n bit0b icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi1p bit1b icp1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi1n bit1b icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi2p bit2b icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi2n bit2b icp2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmi3p bit3b icp3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi3n bit3b icp3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmn23a bit23b icp2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn23b bit23b icp3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmn23c bit23b icp2 n23 vss sg13_lv_nmos w=1u l=0.13u
xmn23d n23 icp3 vss vss sg13_lv_nmos w=1u l=0.13u
xmi23p bit23 bit23b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmi23n bit23 bit23b vss vss sg13_lv_nmos w=0.5u l=0.13u

* reference gates, on while their bit is low
xmfn0 vgr0 bit0b ibias vss sg13_lv_nmos w=1u l=0.13u
xmfp0 vgr0 icp0 ibias vdd sg13_lv_pmos w=1u l=0.13u
xmfo0 vgr0 icp0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmfn1 vgr1 bit1b ibias vss sg13_lv_nmos w=1u l=0.13u
xmfp1 vgr1 icp1 ibias vdd sg13_lv_pmos w=1u l=0.13u
xmfo1 vgr1 icp1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmfn2 vgr2 bit2b ibias vss sg13_lv_nmos w=1u l=0.13u
xmfp2 vgr2 icp2 ibias vdd sg13_lv_pmos w=1u l=0.13u
xmfo2 vgr2 icp2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmfn3 vgr3 bit3b ibias vss sg13_lv_nmos w=1u l=0.13u
xmfp3 vgr3 icp3 ibias vdd sg13_lv_pmos w=1u l=0.13u
xmfo3 vgr3 icp3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* sink gates
xmgn0 vgn0 icp0 ibias vss sg13_lv_nmos w=1u l=0.13u
xmgp0 vgn0 bit0b ibias vdd sg13_lv_pmos w=1u l=0.13u
xmoff0 vgn0 bit0b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmgn1 vgn1 icp1 ibias vss sg13_lv_nmos w=1u l=0.13u
xmgp1 vgn1 bit1b ibias vdd sg13_lv_pmos w=1u l=0.13u
xmoff1 vgn1 bit1b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmgn2 vgn2 icp2 ibias vss sg13_lv_nmos w=1u l=0.13u
xmgp2 vgn2 bit2b ibias vdd sg13_lv_pmos w=1u l=0.13u
xmoff2 vgn2 bit2b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmgn3 vgn3 icp3 ibias vss sg13_lv_nmos w=1u l=0.13u
xmgp3 vgn3 bit3b ibias vdd sg13_lv_pmos w=1u l=0.13u
xmoff3 vgn3 bit3b vss vss sg13_lv_nmos w=0.5u l=0.13u
xmgn23 vgn23 bit23 ibias vss sg13_lv_nmos w=1u l=0.13u
xmgp23 vgn23 bit23b ibias vdd sg13_lv_pmos w=1u l=0.13u
xmoff23 vgn23 bit23b vss vss sg13_lv_nmos w=0.5u l=0.13u

* source gates
xmhn0 vgp0 icp0 vgp vss sg13_lv_nmos w=1u l=0.13u
xmhp0 vgp0 bit0b vgp vdd sg13_lv_pmos w=1u l=0.13u
xmup0 vgp0 icp0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmhn1 vgp1 icp1 vgp vss sg13_lv_nmos w=1u l=0.13u
xmhp1 vgp1 bit1b vgp vdd sg13_lv_pmos w=1u l=0.13u
xmup1 vgp1 icp1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmhn2 vgp2 icp2 vgp vss sg13_lv_nmos w=1u l=0.13u
xmhp2 vgp2 bit2b vgp vdd sg13_lv_pmos w=1u l=0.13u
xmup2 vgp2 icp2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmhn3 vgp3 icp3 vgp vss sg13_lv_nmos w=1u l=0.13u
xmhp3 vgp3 bit3b vgp vdd sg13_lv_pmos w=1u l=0.13u
xmup3 vgp3 icp3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xmhn23 vgp23 bit23 vgp vss sg13_lv_nmos w=1u l=0.13u
xmhp23 vgp23 bit23b vgp vdd sg13_lv_pmos w=1u l=0.13u
xmup23 vgp23 bit23 vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* down sinks, base then code branches
xmsn ns ibias vss vss sg13_lv_nmos w=6u l=3u m=44 $ W/L 2 keeps vdsat near 0.1 V for out at 0.25 V
xmsn0 ns vgn0 vss vss sg13_lv_nmos w=6u l=3u m=2
xmsn1 ns vgn1 vss vss sg13_lv_nmos w=6u l=3u m=4
xmsn2 ns vgn2 vss vss sg13_lv_nmos w=6u l=3u m=20
xmsn3 ns vgn3 vss vss sg13_lv_nmos w=6u l=3u m=42
xmsn23 ns vgn23 vss vss sg13_lv_nmos w=6u l=3u m=18

* up sources, base then code branches
xmsp ps vgp vdd vdd sg13_lv_pmos w=8u l=1u m=44 $ 352 um2 at code 0, sized by hand for an up-to-down sigma under 1% with the replica
xmsp0 ps vgp0 vdd vdd sg13_lv_pmos w=8u l=1u m=2
xmsp1 ps vgp1 vdd vdd sg13_lv_pmos w=8u l=1u m=4
xmsp2 ps vgp2 vdd vdd sg13_lv_pmos w=8u l=1u m=20
xmsp3 ps vgp3 vdd vdd sg13_lv_pmos w=8u l=1u m=42
xmsp23 ps vgp23 vdd vdd sg13_lv_pmos w=8u l=1u m=18

* steering switches, two fingers each
xmswpo out upb ps vdd sg13_lv_pmos w=10u l=0.13u m=2 $ 0.24 V drop at 500 uA, wider would load the PFD more
xmswpd dummy up ps vdd sg13_lv_pmos w=10u l=0.13u m=2
xmswno out dn ns vss sg13_lv_nmos w=4u l=0.13u m=2 $ 0.17 V drop at 500 uA
xmswnd dummy dnb ns vss sg13_lv_nmos w=4u l=0.13u m=2

* complements of the up switches
* The up side is a transmission gate because at out 0.30 V the PMOS switch
* alone has little overdrive, and the shape of the upb pulse then sets the
* charge. Each control line still carries one PMOS and one NMOS gate.
xmcpo out up ps vss sg13_lv_nmos w=3u l=0.13u m=2 $ 3 um rather than 4 um lightens up and upb, which balances the up and down charge of a narrow pulse
xmcpd dummy upb ps vss sg13_lv_nmos w=3u l=0.13u m=2

* gate load on dn and dnb
* Source and drain sit on vdd, because on ps these loads coupled the dnb edge
* into the up source and made its charge follow the timing of dnb against dn.
xmldd vdd dn vdd vdd sg13_lv_pmos w=10u l=0.13u m=2
xmlddb vdd dnb vdd vdd sg13_lv_pmos w=10u l=0.13u m=2

* replica at half scale
* The replica follows the code so that its switches carry the same current
* density as the main ones and rp, rn track ps, ns at every setting.
xmrp rp vgp vdd vdd sg13_lv_pmos w=8u l=1u m=22
xmrp0 rp vgp0 vdd vdd sg13_lv_pmos w=8u l=1u
xmrp1 rp vgp1 vdd vdd sg13_lv_pmos w=8u l=1u m=2
xmrp2 rp vgp2 vdd vdd sg13_lv_pmos w=8u l=1u m=10
xmrp3 rp vgp3 vdd vdd sg13_lv_pmos w=8u l=1u m=21
xmrp23 rp vgp23 vdd vdd sg13_lv_pmos w=8u l=1u m=9
xmrsp rep vss rp vdd sg13_lv_pmos w=10u l=0.13u $ one finger of the two-finger main switch
xmrsn rep vdd rn vss sg13_lv_nmos w=4u l=0.13u
xmrcp rep vdd rp vss sg13_lv_nmos w=3u l=0.13u
xmrn rn ibias vss vss sg13_lv_nmos w=6u l=3u m=22
xmrn0 rn vgn0 vss vss sg13_lv_nmos w=6u l=3u
xmrn1 rn vgn1 vss vss sg13_lv_nmos w=6u l=3u m=2
xmrn2 rn vgn2 vss vss sg13_lv_nmos w=6u l=3u m=10
xmrn3 rn vgn3 vss vss sg13_lv_nmos w=6u l=3u m=21
xmrn23 rn vgn23 vss vss sg13_lv_nmos w=6u l=3u m=9

* replica amplifier, nmos pair
* Each amplifier has an NMOS and a PMOS pair because out spans 0.25 to 0.85 V
* at vdd 1.14 V, which neither pair covers alone.
xmta ta ibias vss vss sg13_lv_nmos w=6u l=3u m=2 $ 6 to 11 uA tail over the code
xmna1 na rep ta vss sg13_lv_nmos w=4u l=1u $ weak inversion, 2.7 mV sigma offset
xmna2 vgp out ta vss sg13_lv_nmos w=4u l=1u
xmla1 na na vdd vdd sg13_lv_pmos w=4u l=1u
xmla2 vgp na vdd vdd sg13_lv_pmos w=4u l=1u

* replica amplifier, pmos pair
* Both drains of this pair go to NMOS diodes and come back to vgp through
* mirrors, because at out 0.25 V and vdd 1.26 V the tail sits only 30 mV
* above vgp and a drain on vgp leaves the pair in triode.
xmtb tb vbp vdd vdd sg13_lv_pmos w=8u l=1u
xmpa1 pa rep tb vdd sg13_lv_pmos w=8u l=1u
xmpa2 pb out tb vdd sg13_lv_pmos w=8u l=1u
xmlb1 pa pa vss vss sg13_lv_nmos w=2u l=2u
xmlb2 vgp pa vss vss sg13_lv_nmos w=2u l=2u
xmlb3 pb pb vss vss sg13_lv_nmos w=2u l=2u
xmlb4 pc pb vss vss sg13_lv_nmos w=2u l=2u
xmlb5 pc pc vdd vdd sg13_lv_pmos w=4u l=1u
xmlb6 vgp pc vdd vdd sg13_lv_pmos w=4u l=1u

* replica loop compensation
xrz vgp cz vss rppd w=1u l=6u $ about 1.7 kOhm, near 1/gm of the replica source, cancels the right-half-plane zero
xcm cz rep cap_cmim w=26u l=26u $ 1 pF

* dummy follower
* Any offset of dummy from out scales the charge of every pulse, by a fixed amount per cycle
* that is largest at low out and low code. A two-stage amplifier therefore holds dummy at out.
* Both input pairs feed low-voltage cascode mirrors that sum into h, so every mirror device
* sits at the drain voltage of its diode.
xmbc1 vcn vbp vdd vdd sg13_lv_pmos w=8u l=1u
xmbc2 vcn vcn vss vss sg13_lv_nmos w=2u l=4u $ long diode puts vcn between what the mirrors and their cascodes each need
xmbc3 vcp ibias vss vss sg13_lv_nmos w=6u l=3u
xmbc4 vcp vcp vdd vdd sg13_lv_pmos w=2u l=2u $ weak diode, so vcp sits low enough to leave the pmos mirrors saturated

* follower nmos pair
xmtf tf ibias vss vss sg13_lv_nmos w=6u l=3u m=2
xmfa sp dummy tf vss sg13_lv_nmos w=4u l=2u $ narrow, so that the tail keeps its headroom at out 0.85 V and ss_hot
xmfb fp out tf vss sg13_lv_nmos w=4u l=2u

* follower pmos pair
xmtg tg vbp vdd vdd sg13_lv_pmos w=8u l=1u
xmga sn dummy tg vdd sg13_lv_pmos w=32u l=2u
xmgb fn out tg vdd sg13_lv_pmos w=32u l=2u

* follower pmos mirrors
xmdsp spa sp vdd vdd sg13_lv_pmos w=8u l=1u m=2
xmdspc sp vcp spa vdd sg13_lv_pmos w=4u l=0.5u m=2
xmdfp fpa fp vdd vdd sg13_lv_pmos w=8u l=1u m=2
xmdfpc fp vcp fpa vdd sg13_lv_pmos w=4u l=0.5u m=2
xmmfp fma fp vdd vdd sg13_lv_pmos w=8u l=1u m=2
xmmfpc sn vcp fma vdd sg13_lv_pmos w=4u l=0.5u m=2
xmhp hpa sp vdd vdd sg13_lv_pmos w=8u l=1u m=2
xmhpc h vcp hpa vdd sg13_lv_pmos w=4u l=0.5u m=2

* follower nmos mirrors
xmdsn sna sn vss vss sg13_lv_nmos w=4u l=2u m=2 $ 16 um2 each, because at 2 um by 1 um these four set 3.2 mV sigma of dummy against out
xmdsnc sn vcn sna vss sg13_lv_nmos w=2u l=0.5u m=2
xmdfn fna fn vss vss sg13_lv_nmos w=4u l=2u m=2
xmdfnc fn vcn fna vss sg13_lv_nmos w=2u l=0.5u m=2
xmmfn fnb fn vss vss sg13_lv_nmos w=4u l=2u m=2
xmmfnc sp vcn fnb vss sg13_lv_nmos w=2u l=0.5u m=2
xmhn hna sn vss vss sg13_lv_nmos w=4u l=2u m=2
xmhnc h vcn hna vss sg13_lv_nmos w=2u l=0.5u m=2

* follower output stage
xmon dummy h vss vss sg13_lv_nmos w=2u l=1u m=7
xmop dummy vbp vdd vdd sg13_lv_pmos w=8u l=1u m=14 $ sized to the supply budget of the pump
xrf h hc vss rppd w=1u l=20u $ about 5 kOhm, damps the peak of the output impedance
xcf hc dummy cap_cmim w=40u l=40u $ 2.4 pF

xcd dummy vss cap_cmim w=26u l=26u m=4 $ 4 pF, holds one cycle's skew charge at code 15 to a few mV

* clamp
* Once out passes the trip, the comparator pulls vgp to vdd and every up source stops, the
* replica's too. The out device is 1.5 times as wide, so the trip sits 25 to 45 mV under
* vclamp and the up current is gone by vclamp itself. Two gain stages after the pair make
* the trip sharp. Below it the pull-up gate rests at vdd and leaks only nanoamperes into vgp,
* which the replica amplifier absorbs.
xmtk tk ibias vss vss sg13_lv_nmos w=6u l=3u m=2 $ 6 to 11 uA over the code
xmka kb out tk vss sg13_lv_nmos w=6u l=1u
xmkb ka vclamp tk vss sg13_lv_nmos w=4u l=1u
xmkc ka ka vdd vdd sg13_lv_pmos w=4u l=1u
xmkd kb ka vdd vdd sg13_lv_pmos w=4u l=1u
xmke kc kb vdd vdd sg13_lv_pmos w=2u l=0.5u
xmkf kc ibias vss vss sg13_lv_nmos w=6u l=3u $ 3 to 6 uA load
xmkg kd kc vdd vdd sg13_lv_pmos w=1u l=0.13u
xmkh kd kc vss vss sg13_lv_nmos w=0.5u l=0.13u
xmkp vgp kd vdd vdd sg13_lv_pmos w=4u l=0.13u $ about 1 mA fully on, outruns both replica amplifiers
.ends
