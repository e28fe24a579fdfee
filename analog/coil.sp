.subckt coil outp outn vdd_vco vss

* 1.2 nH differential with the center tap at vdd_vco
* series r sets the q at 8 ghz to coil_q, and the substrate branch lowers it by under 2 %
lcp outp outp_s 0.6n $ 0.74 pF per side at 7.6 GHz, 330 ohm parallel loss at q 11
rcp outp_s vdd_vco {2*3.14159265*8e9*0.6n/coil_q}
ccp outp outp_sub 25f $ oxide under one half of a 200 um octagon, estimate
rsp outp_sub vss 30 $ substrate under the patterned shield, estimate
lcn outn outn_s 0.6n
rcn outn_s vdd_vco {2*3.14159265*8e9*0.6n/coil_q}
ccn outn outn_sub 25f
rsn outn_sub vss 30

.ends
