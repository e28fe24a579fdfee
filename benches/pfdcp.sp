pfd and charge pump locked at vlock, with a phase integrator for the oscillator and divider
.include setup.sp

.csparam vdd={vdd}
.csparam step={step}
.csparam stop={stop}

* supply and bias, other receivers estimated as 50 uA diode-connected NMOS
vdd vdd 0 {vdd}
xbias vdd 0 0 vtap vclamp ib_cp ib_vco ib_div ib_buf vdd vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u m=7
xddiv ib_div ib_div 0 0 sg13_lv_nmos w=4u l=2u m=7
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=2u m=7
cw_vclamp vclamp 0 12f

* phase detector and pump at the calibrated code
vc0 c0 0 {code0*vdd}
vc1 c1 0 {code1*vdd}
vc2 c2 0 {code2*vdd}
vc3 c3 0 {code3*vdd}
xdut refp fb pump_en c0 c1 c2 c3 ib_cp vclamp pump vdd 0 pfdcp
* The detector is held clear while the last divider stage leaves reset with q high and over the
* first pair of ref and fb edges, which only aligns the integrator (below). Its first comparison
* is the second pair.
vpump_en pump_en 0 pwl(0 0 {tref+1n} 0 {tref+1n+50p} {vdd})
vpump pump vctrl 0

* filter with hold and cal low, and the oscillator's varactors at rest as its load
xlpf vctrl vtap 0 0 vdd 0 lpf
cw_vctrl vctrl 0 10f
xv1 vctrl vdd vctrl vctrl sg13_lv_pmos w=13u l=0.5u ng=13 $ xv1 and xv2 of vco, tank at vdd
xv2 vctrl vdd vctrl vctrl sg13_lv_pmos w=13u l=0.5u ng=13

* reference from 50 Ohm with 50 ps edges, into its clock buffer and its logic divider, as on the
* ref pin of the top level
vref rs 0 pulse(0 {vdd} {tref} 50p 50p {period/2-50p} {period})
rref rs refin 50
xrefbuf refin refp vdd 0 clkbuf
xref1 refin 0 r125 r125b vdd 0 tspc_div2
xref2 r125 0 clk_ref4 clk_ref4b vdd 0 tspc_div2
cw_refp refp 0 5f

* oscillator and divider as a phase integrator
* tau is the advance of fb in ps, held as a node voltage so that the tolerances act on
* picoseconds and not on a large running phase. While C1 is held it also takes kq ps for every
* fC that leaves vctrl through R and the damping below, so each cycle's net charge is corrected
* before the next edge. tau and vd integrate on 1 nF, because on 1 F the matrix lost its
* conditioning once the step shrank at a clock edge, and the step then collapsed ("timestep too
* small") at ff_cold.
btau 0 tau i=1e-9*v(start)*({gain}*(v(vctrl)-{vlock})+{kq}*1e15*(v(xlpf.nc)-{vlock}+{damping}*(v(vctrl)-{vlock}+v(vd))*v(gate))*v(held))
ctau tau 0 1n

* The last stage's clock-to-q delay is not known ahead, so over the first pair of edges tau takes
* the time by which fb follows ref at the buffer inputs, the integral of their difference over
* the supply, and the held cycles start near lock at every corner.
balign 0 tau i=1e-9*v(align)*1e12*(v(refin)-v(fbin))/{vdd}
valign align 0 pwl(0 0 {tref-500p} 0 {tref-490p} 1 {tref+490p} 1 {tref+500p} 0)

* The integrator is off in the operating point. Its gain of some 1e10 ps/s a volt on vctrl would
* otherwise turn the small error of the .ic clamp into tens of picoseconds of tau.
vstart start 0 pwl(0 0 10p 1)

* damping of vctrl while C1 is held
* Without it the held loop rings with R and C2. The windows lie from 0.8 to 1.6 ns after every
* clock edge, rising or falling, clear of the pump pulses and of the buffers' switching, so the
* pump sees vctrl as it is in the free loop. vd shifts the target of the damping until vctrl
* averages vlock, as it must once C1 is free.
bgate gate 0 v=0.5*(1+tanh(8*(cos(4*pi*(time-1.2n-{tref})/{period})-0.309)))
bdamp vctrl 0 i={damping}*(v(vctrl)-{vlock}+v(vd))*v(gate)*v(held)*v(start)
bvd 0 vd i=1e-9*{settle_rate}*(v(vctrl)-{vlock})*v(held)*v(start)
cvd vd 0 1n

* the oscillator and the first divider stages clock the last stage at 500 MHz, with edges that lead
* their ideal place by v(tau) ps and take 50 ps from 20 to 80%
* The last stage drives the fb clock buffer from q and the fb logic divider from qb, as in the
* top level. Its reset sets q high until trst, so that q first rises on the second clock edge
* after the release, near the first reference edge.
bclk c500 0 v={vdd}/2*(1+tanh({clk_sharp}*sin(4*pi*(time-{tclk}+v(tau)*1e-12)/{period})))
vrst div_rst 0 pwl(0 {vdd} {trst} {vdd} {trst+50p} 0)
xfb3 c500 div_rst fbin fbb vdd 0 tspc_div2_set
xfbbuf fbin fb vdd 0 clkbuf
xlog1 fbb div_rst f125 f125b vdd 0 tspc_div2
xlog2 f125 div_rst clk_fb4 clk_fb4b vdd 0 tspc_div2
cw_fb fb 0 5f

* C1 held at vlock until the release, in the quiet half of a reference cycle
* The loop first settles as a type-1 loop on the pump's charge balance, with the ripple on vctrl
* and the pump's dummy node in their periodic state, so that C1 needs no slow settling after
* the release (note Pump charge balance in lock).
vheld held 0 pwl(0 1 {release} 1 {release+1n} 0)
bhold xlpf.nc 0 i=(v(xlpf.nc)-{vlock})*v(held)

* C1 and C2 preset at vlock, without uic so that the preset also reaches extracted nets
.ic v(vctrl)={vlock} v(xlpf.nc)={vlock} v(tau)=0 v(vd)=0

* The default charge tolerance (10 fC) exceeds a whole pump pulse, so the step would follow
* only its limit. With these the step shrinks around the edges and grows between them.
* reltol 5e-4 takes a quarter fewer iterations than 2e-4, and at 1e-3 clock edges were placed
* up to 1.9 ps from their ideal times. At trtol 10 the step passed whole edges of the 500 MHz
* clock and placed them up to 47 ps off, which the bench rejects. trtol 2 and 4 took more CPU
* than 1, for more iterations on fewer points. Leave out noopiter, because without the plain
* Newton attempt gmin stepping fails here and the operating point then costs several times as
* many iterations. Source stepping alone (gminsteps=0) finds it in fewer iterations than gmin
* stepping did.
.option reltol=5e-4 chgtol=1e-16 trtol=1 gminsteps=0

.control
set num_threads=1
save v(refin) v(fbin) v(c500) v(vctrl) v(xlpf.nc) v(tau) v(refp) v(fb)

* alignment, held cycles, release, free cycles
tran $&step $&stop 0 $&step
wrdata loop.txt v(refin) v(fbin) v(c500) v(vctrl) v(xlpf.nc) v(tau) v(refp) v(fb)
.endc
.end
