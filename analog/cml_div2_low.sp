.subckt cml_div2_low inp inn outp outn run ibias vdd vss

* clock coupling
* a tail source under the clock pair leaves no headroom at 1.14 V, so the clock devices are
* the tails, ac-coupled from the first divider and biased from the mirror reference
xccp inp clkp cap_cmim w=10u l=10u $ 150 fF against about 50 fF of gate
xccn inn clkn cap_cmim w=10u l=10u $ 150 fF
xrcp gtail clkp vss rppd w=0.5u l=40u $ 21 kohm: high-pass corner near 40 MHz
xrcn gtail clkn vss rppd w=0.5u l=40u $ 21 kohm

* mirror reference
xmref ibias ibias vss vss sg13_lv_nmos w=1.75u l=0.13u $ 1:9 to each clocked tail at dc, as in cml_div2
xcgate gtail vss cap_cmim w=10u l=10u $ 150 fF: return path for clock current on the bias line

* run switch
xminvp runb run vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ minimum, static
xminvn runb run vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, static
xmpass ibias run gtail vss sg13_lv_nmos w=10u l=0.13u $ 10 um: at 1 um the body effect left it nearly off and the chain delay settled over 50 ns
xmoff gtail runb vss vss sg13_lv_nmos w=1u l=0.13u $ discharges xcgate in about 1 ns

* clocked tails
* the average current rises with clock swing because the tails conduct in class ab
xmcm1 trackm clkp vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xmcm2 holdm clkn vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xmcs1 tracks clkn vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xmcs2 holds clkp vss vss sg13_lv_nmos w=16u l=0.13u ng=8

* master latch
xmm1 mn outn trackm vss sg13_lv_nmos w=8u l=0.13u ng=4 $ low vgs: sources sit 0.15 V above vss
xmm2 mp outp trackm vss sg13_lv_nmos w=8u l=0.13u ng=4
xmm3 mn mp holdm vss sg13_lv_nmos w=8u l=0.13u ng=4
xmm4 mp mn holdm vss sg13_lv_nmos w=8u l=0.13u ng=4
* The clock from cml_div2 swings about half as far as the tank. With the 600 ohm loads of
* cml_div2 this stage settled into a linear ring and stopped dividing at 9 GHz at ss, so the
* loads are doubled.
xrm1 vdd mp vss rppd w=2u l=8.8u $ 1.2 kohm
xrm2 vdd mn vss rppd w=2u l=8.8u

* slave latch
xms1 outn mp tracks vss sg13_lv_nmos w=8u l=0.13u ng=4
xms2 outp mn tracks vss sg13_lv_nmos w=8u l=0.13u ng=4
xms3 outn outp holds vss sg13_lv_nmos w=8u l=0.13u ng=4
xms4 outp outn holds vss sg13_lv_nmos w=8u l=0.13u ng=4
xrs1 vdd outp vss rppd w=2u l=8.8u $ 1.2 kohm
xrs2 vdd outn vss rppd w=2u l=8.8u

* wiring
cw_mp mp vss 2f $ 20 um of Metal2 between the latches, 0.1 fF/um
cw_mn mn vss 2f $ 20 um of Metal2
cw_outp outp vss 3f $ 30 um of Metal2 to the converter
cw_outn outn vss 3f $ 30 um of Metal2
cw_clkp clkp vss 2f $ 20 um of Metal2 to both clocked tails
cw_clkn clkn vss 2f $ 20 um of Metal2
.ends cml_div2_low
