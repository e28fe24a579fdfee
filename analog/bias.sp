.subckt bias en tap0 tap1 vtap vclamp ib_cp ib_vco ib_div ib_buf vdd vdd_vco vss

* control inverters
xmenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmt0p tap0b tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmt0n tap0b tap0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xmt1p tap1b tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xmt1n tap1b tap1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* bandgap core
* Each branch carries vbe/xrb + dvbe/xr0, a bandgap voltage over rppd, so ib_cp times the
* filter's rppd holds over process, supply and temperature. The diodes are the kit's vertical
* pnp, base and collector at vss. With npn13G2 diodes the pump's decks lost their operating
* point at ff_cold and ss_hot (doc/notes/bias-cold-operating-point.rst).
xmpa va pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2 $ half an output unit, 25.6 uA
xmpb vb pb vdd vdd sg13_lv_pmos w=20u l=2u ng=2
xq1 vss vss va pnpMPA a=20p p=18u $ 20 um2, 0.84 V at 12 uA and -40 C leaves 0.3 V for xmpa at 1.14 V
xra va vss vss rppd w=1u l=215.56u $ 8% above xrb, so the amplifier raises the current while the diodes are off
xrb vb vss vss rppd w=1u l=199.30u $ about 52 kOhm, sets the vbe share
xr0 vb vq vss rppd w=1u l=20.35u $ about 5.4 kOhm, sets the dvbe share; the two lengths flatten Icp R over the corners and crossings
xq2a vss vss vq pnpMPA a=20p p=18u $ eight of xq1, 1.3 uA each at 27 C
xq2b vss vss vq pnpMPA a=20p p=18u
xq2c vss vss vq pnpMPA a=20p p=18u
xq2d vss vss vq pnpMPA a=20p p=18u
xq2e vss vss vq pnpMPA a=20p p=18u
xq2f vss vss vq pnpMPA a=20p p=18u
xq2g vss vss vq pnpMPA a=20p p=18u
xq2h vss vss vq pnpMPA a=20p p=18u

* amplifier
* nmos pair, because the diodes leave too little room above them for a pmos pair at 1.14 V
xmaa ad vb at vss sg13_lv_nmos w=8u l=2u
xmab pb va at vss sg13_lv_nmos w=8u l=2u
xmal ad ad vdd vdd sg13_lv_pmos w=4u l=2u $ same density as xmpa, so pb and ad sit level
xmam pb ad vdd vdd sg13_lv_pmos w=4u l=2u
xmat at nb vss vss sg13_lv_nmos w=2u l=2u $ 10 uA tail
xmac nb pb vdd vdd sg13_lv_pmos w=8u l=2u
xmad nb nb vss vss sg13_lv_nmos w=2u l=2u
xcc pb vdd cap_cmim w=10u l=10u $ 0.15 pF on the dominant node

* bandgap start-up and power down
xmbu1 bu enb vdd vdd sg13_lv_pmos w=0.3u l=20u $ below 0.1 uA pull-up
xmbu2 bu va vss vss sg13_lv_nmos w=2u l=0.5u
xmbu3 pb bu vss vss sg13_lv_nmos w=1u l=1u
xmbu4 bu enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmboff pb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmbnoff nb enb vss vss sg13_lv_nmos w=1u l=0.13u

* current outputs
* fingers of 10 um at most, because a wider single finger gave a third of its current
xmocp ib_cp pb vdd vdd sg13_lv_pmos w=40u l=2u ng=4 $ L 2u for 0.4 to 0.8 V at the receiving diode
xmovco ib_vco pb vdd vdd sg13_lv_pmos w=40u l=2u ng=4
xmodiv ib_div pb vdd vdd sg13_lv_pmos w=74.4u l=2u ng=8 $ 95 uA, the earlier 20 um single finger's current, shared by cml_div2 and cml_div2_low
xmobuf ib_buf pb vdd vdd sg13_lv_pmos w=40u l=2u ng=4

* fold core
* The fold reference, clamp and top tap were tuned on the current of the earlier core, whose
* temperature and corner behaviour they need, so that core stays for them alone.
xmn1 ng ng vss vss sg13_lv_nmos w=10u l=1u
xmn2 pg ng ns vss sg13_lv_nmos w=10u l=1u m=8
xrs ns vss vss rppd w=1u l=8u $ 2.1 kOhm, about 0.11 V of PTAT drop
xrc ng vss vss rppd w=1u l=193u $ 50 kOhm, VGS over this adds the falling share
xmp1 ng pg vdd vdd sg13_lv_pmos w=10u l=2u
xmp2 pg pg vdd vdd sg13_lv_pmos w=10u l=2u

* fold core start-up
xmsu1 su enb vdd vdd sg13_lv_pmos w=0.3u l=20u $ below 0.1 uA pull-up
xmsu2 su ng vss vss sg13_lv_nmos w=2u l=0.5u
xmsu3 pg su ng vss sg13_lv_nmos w=1u l=0.13u
xmsu4 su enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* fold core power down
xmoffp pg en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmoffn ng enb vss vss sg13_lv_nmos w=1u l=0.13u

* fold reference
* The varactors invert once the tank trough, vdd_vco less the amplitude, falls about a pMOS
* threshold below vctrl, and the tuning folds there. The amplitude loop lets the amplitude
* grow with the supply, so the trough moves only a little with vdd_vco, and tr, the trough
* less a margin, takes 0.45 of vdd_vco from the divider plus a share of core current that
* rises with temperature as the followers' threshold falls.
xmfi fd pg vdd vdd sg13_lv_pmos w=2u l=2u $ 10 uA
xmfd fd fd vss vss sg13_lv_nmos w=2u l=1u
xmfj tr pg vdd vdd sg13_lv_pmos w=2u l=2u $ 10 uA into tr
xrfa vdd_vco tr vss rppd w=1u l=103u $ 26.5 kOhm
xrfb tr tr2 vss rppd w=1u l=7.8u $ 2 kOhm, 60 mV more for the top tap
xrfg tr2 vss vss rppd w=1u l=76u $ 19.5 kOhm

* clamp level and top tap, followers of the varactor's type
* at 0.1 uA/um their |vgs| falls with temperature and process as the fold does
xmfc vclamp pg vdd vdd sg13_lv_pmos w=1u l=2u $ 5 uA
xmfv vss tr vclamp vclamp sg13_lv_pmos w=50u l=0.5u ng=10 $ the varactor's length
xmft vtop pg vdd vdd sg13_lv_pmos w=4u l=2u $ 20 uA, so the top tap settles C1 like the ladder
xmfw vss tr2 vtop vtop sg13_lv_pmos w=200u l=0.5u ng=40

* top tap select
* The top tap takes the lower of l3 and vtop, so that calibration never holds vctrl above
* the fold. sel rises once l3 passes vtop.
xmst st fd vss vss sg13_lv_nmos w=2u l=2u $ 5 uA tail
xmsa sa l3 st vss sg13_lv_nmos w=4u l=1u
xmsb sd vtop st vss sg13_lv_nmos w=4u l=1u
xmsc sd sd vdd vdd sg13_lv_pmos w=4u l=1u
xmsd sa sd vdd vdd sg13_lv_pmos w=4u l=1u
xmse sel sa vdd vdd sg13_lv_pmos w=2u l=0.5u
xmsf sel fd vss vss sg13_lv_nmos w=1u l=2u $ 2.5 uA load
xmsg selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xmsh selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xmtln t3 selb l3 vss sg13_lv_nmos w=2u l=0.13u
xmtlp t3 sel l3 vdd sg13_lv_pmos w=4u l=0.13u
xmtvn t3 sel vtop vss sg13_lv_nmos w=2u l=0.13u
xmtvp t3 selb vtop vdd sg13_lv_pmos w=4u l=0.13u

* tap ladder
xmlad vdd enb lt vdd sg13_lv_pmos w=8u l=0.13u
xrl4 lt l3 vss rppd w=1u l=17.4u
xrl3 l3 l2 vss rppd w=1u l=14.2u
xrl2 l2 l1 vss rppd w=1u l=14.8u
xrl1 l1 l0 vss rppd w=1u l=14.2u
xrl0 l0 vss vss rppd w=1u l=12.3u

* tap mux, tap0 then tap1
xmm0an m0 tap0b l0 vss sg13_lv_nmos w=1u l=0.13u
xmm0ap m0 tap0 l0 vdd sg13_lv_pmos w=2u l=0.13u
xmm0bn m0 tap0 l1 vss sg13_lv_nmos w=1u l=0.13u
xmm0bp m0 tap0b l1 vdd sg13_lv_pmos w=2u l=0.13u
xmm1an m1 tap0b l2 vss sg13_lv_nmos w=1u l=0.13u
xmm1ap m1 tap0 l2 vdd sg13_lv_pmos w=2u l=0.13u
xmm1bn m1 tap0 t3 vss sg13_lv_nmos w=1u l=0.13u
xmm1bp m1 tap0b t3 vdd sg13_lv_pmos w=2u l=0.13u
xmm2an vtap tap1b m0 vss sg13_lv_nmos w=1u l=0.13u
xmm2ap vtap tap1 m0 vdd sg13_lv_pmos w=2u l=0.13u
xmm2bn vtap tap1 m1 vss sg13_lv_nmos w=1u l=0.13u
xmm2bp vtap tap1b m1 vdd sg13_lv_pmos w=2u l=0.13u
.ends
