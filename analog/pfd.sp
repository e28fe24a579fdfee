.subckt pfd ref fb pump_en up upb dn dnb vdd vss

* input buffers, identical for ref and fb
xmri1p refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u
xmri1n refb ref vss vss sg13_lv_nmos w=4u l=0.13u $ threshold 0.5 V instead of 0.6 V halves the extra delay of a slow fb edge
xmri2p cku refb vdd vdd sg13_lv_pmos w=4u l=0.18u $ 0.18 um halves the drive spread from the length mismatch, which at 0.13 um set 1 ps sigma of skew
xmri2n cku refb vss vss sg13_lv_nmos w=1u l=0.13u $ fanout 3 into the clock gates
xmfi1p fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u
xmfi1n fbb fb vss vss sg13_lv_nmos w=4u l=0.13u
xmfi2p ckd fbb vdd vdd sg13_lv_pmos w=4u l=0.18u
xmfi2n ckd fbb vss vss sg13_lv_nmos w=1u l=0.13u

* enable inverter
xmenp enb pump_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmenn enb pump_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* up flip-flop
* xu holds its level dynamically while cku is high, for at most half a reference period.
xmu1 pu1 cku vdd vdd sg13_lv_pmos w=2u l=0.13u
xmu2 pu2 rst pu1 vdd sg13_lv_pmos w=1u l=0.13u
xmu3 xu enb pu2 vdd sg13_lv_pmos w=2u l=0.13u
xmu4 xu rst vss vss sg13_lv_nmos w=4.5u l=0.13u $ reset pull-down
xmu5 xu enb vss vss sg13_lv_nmos w=0.5u l=0.13u $ static hold, not timed
xmu6 yu cku vdd vdd sg13_lv_pmos w=1u l=0.13u
xmu7 yu xu vdd vdd sg13_lv_pmos w=9u l=0.13u $ ends the pulse, sized with the reset gate for the overlap
xmu8 yu xu nu1 vss sg13_lv_nmos w=4u l=0.13u $ sharp falling yu so the narrow pulse reaches full swing
xmu9 nu1 cku vss vss sg13_lv_nmos w=4u l=0.13u
xmu10 qu yu vdd vdd sg13_lv_pmos w=4u l=0.13u $ fanout 2 into both output paths
xmu11 qu yu vss vss sg13_lv_nmos w=1.5u l=0.13u

* down flip-flop
xmd1 pd1 ckd vdd vdd sg13_lv_pmos w=2u l=0.13u
xmd2 pd2 rst pd1 vdd sg13_lv_pmos w=1u l=0.13u
xmd3 xd enb pd2 vdd sg13_lv_pmos w=2u l=0.13u
xmd4 xd rst vss vss sg13_lv_nmos w=4.5u l=0.13u
xmd5 xd enb vss vss sg13_lv_nmos w=0.5u l=0.13u
xmd6 yd ckd vdd vdd sg13_lv_pmos w=1u l=0.13u
xmd7 yd xd vdd vdd sg13_lv_pmos w=9u l=0.13u
xmd8 yd xd nd1 vss sg13_lv_nmos w=4u l=0.13u
xmd9 nd1 ckd vss vss sg13_lv_nmos w=4u l=0.13u
xmd10 qd yd vdd vdd sg13_lv_pmos w=4u l=0.13u
xmd11 qd yd vss vss sg13_lv_nmos w=1.5u l=0.13u

* reset gate
* Each y node is sensed by its own small inverter, so that the nand sees sharp edges and the
* reset follows the later y edge by the same delay at any skew. A nor on the y nodes reset the
* later side 11 ps sooner at 60 ps of skew than at zero skew, and the later pulse was lost.
xmsup au yu vdd vdd sg13_lv_pmos w=4u l=0.13u $ skewed to switch early in the fall of y, which keeps the overlap short
xmsun au yu vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsdp ad yd vdd vdd sg13_lv_pmos w=4u l=0.13u
xmsdn ad yd vss vss sg13_lv_nmos w=0.5u l=0.13u
xmnpu rb au vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnpd rb ad vdd vdd sg13_lv_pmos w=1u l=0.13u
xmnn1 rb au rm1 vss sg13_lv_nmos w=4u l=0.13u $ stacks mirrored so au and ad see the same load
xmnn2 rm1 ad vss vss sg13_lv_nmos w=4u l=0.13u
xmnn3 rb ad rm2 vss sg13_lv_nmos w=4u l=0.13u
xmnn4 rm2 au vss vss sg13_lv_nmos w=4u l=0.13u
xmrip1 rst rb vdd vdd sg13_lv_pmos w=4.5u l=0.13u $ split in two halves, one beside each flip-flop
xmrip2 rst rb vdd vdd sg13_lv_pmos w=4.5u l=0.13u
xmrin1 rst rb vss vss sg13_lv_nmos w=1.5u l=0.13u
xmrin2 rst rb vss vss sg13_lv_nmos w=1.5u l=0.13u

* up outputs, the pass gate matches one inverter delay
xmua1p qub qu vdd vdd sg13_lv_pmos w=3u l=0.13u
xmua1n qub qu vss vss sg13_lv_nmos w=1.5u l=0.13u $ fanout 3 into the output inverter
xmua2p up qub vdd vdd sg13_lv_pmos w=8u l=0.13u $ drives about 60 fF of switch gates
xmua2n up qub vss vss sg13_lv_nmos w=4u l=0.13u
xmub1p qup vss qu vdd sg13_lv_pmos w=3u l=0.13u
xmub1n qup vdd qu vss sg13_lv_nmos w=1.5u l=0.13u
xmub2p upb qup vdd vdd sg13_lv_pmos w=8u l=0.13u
xmub2n upb qup vss vss sg13_lv_nmos w=4u l=0.13u

* down outputs
xmda1p qdb qd vdd vdd sg13_lv_pmos w=3.3u l=0.13u $ a tenth above xmua1p for the longer qdb wire of the drawn cell, which left dn 7 to 16 ps shorter than up
xmda1n qdb qd vss vss sg13_lv_nmos w=1.65u l=0.13u
xmda2p dn qdb vdd vdd sg13_lv_pmos w=8u l=0.13u
xmda2n dn qdb vss vss sg13_lv_nmos w=4u l=0.13u
xmdb1p qdp vss qd vdd sg13_lv_pmos w=3u l=0.13u
xmdb1n qdp vdd qd vss sg13_lv_nmos w=1.5u l=0.13u
xmdb2p dnb qdp vdd vdd sg13_lv_pmos w=8u l=0.13u
xmdb2n dnb qdp vss vss sg13_lv_nmos w=4u l=0.13u
.ends
