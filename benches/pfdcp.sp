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
xdut refp fb vdd c0 c1 c2 c3 ib_cp vclamp pump vdd 0 pfdcp
vpump pump vctrl 0

* filter with hold and cal low, and the oscillator's varactors at rest as its load
xlpf vctrl vtap 0 0 vdd 0 lpf
cw_vctrl vctrl 0 10f
xv1 vctrl vdd vctrl vctrl sg13_lv_pmos w=13u l=0.5u ng=13 $ xv1 and xv2 of vco, tank at vdd
xv2 vctrl vdd vctrl vctrl sg13_lv_pmos w=13u l=0.5u ng=13

* reference from 50 Ohm with 50 ps edges, through the input buffer
vref rs 0 pulse(0 {vdd} {tref} 50p 50p {period/2-50p} {period})
rref rs refin 50
xrefbuf refin refp vdd 0 clkbuf
cw_refp refp 0 5f

* oscillator and divider as a phase integrator
* tau is the advance of fb in ps, held as a node voltage so that the tolerances act on
* picoseconds and not on a large running phase. While C1 is held it also takes kq ps for every
* fC that leaves vctrl through R and the damping below, so each cycle's net charge is corrected
* before the next edge.
btau 0 tau i=v(start)*({gain}*(v(vctrl)-{vlock})+{kq}*1e15*(v(xlpf.nc)-{vlock}+{damping}*(v(vctrl)-{vlock}+v(vd))*v(gate))*v(held))
ctau tau 0 1

* The integrator is off in the operating point. Its gain of some 1e10 A/V on vctrl would
* otherwise turn the small error of the .ic clamp into tens of picoseconds of tau.
vstart start 0 pwl(0 0 10p 1)

* damping of vctrl while C1 is held
* Without it the held loop rings with R and C2. The windows lie from 0.8 to 1.6 ns after every
* clock edge, rising or falling, clear of the pump pulses and of the buffers' switching, so the
* pump sees vctrl as it is in the free loop. vd shifts the target of the damping until vctrl
* averages vlock, as it must once C1 is free.
bgate gate 0 v=0.5*(1+tanh(8*(cos(4*pi*(time-1.2n-{tref})/{period})-0.309)))
bdamp vctrl 0 i={damping}*(v(vctrl)-{vlock}+v(vd))*v(gate)*v(held)*v(start)
bvd 0 vd i={settle_rate}*(v(vctrl)-{vlock})*v(held)*v(start)
cvd vd 0 1

* fb edges lead their ideal place by v(tau) ps, 30 ps from 20 to 80% as on ref
bfb fs 0 v={vdd}/2*(1+tanh({sharp}*sin(2*pi*(time-{tref}-25p+v(tau)*1e-12)/{period})))
rfb fs fbin 50
xfbbuf fbin fb vdd 0 clkbuf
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
* reltol 5e-4 takes a quarter fewer iterations than 2e-4. trtol 14 took a fifth fewer than 7,
* but sampled the fb edges at up to 13 ps and placed them up to 0.13 ps from their ideal
* times, which the bench rejects, so 10 is used. Leave out noopiter, because without the
* plain Newton attempt gmin stepping fails here and the operating point then costs several
* times as many iterations. Source stepping alone (gminsteps=0) finds it in fewer iterations
* than gmin stepping did.
.option reltol=5e-4 chgtol=1e-16 trtol=10 gminsteps=0

.control
set num_threads=1
save v(refin) v(fbin) v(fs) v(vctrl) v(xlpf.nc) v(tau)

* held cycles from zero skew, release, free cycles
tran $&step $&stop 0 $&step
wrdata loop.txt v(refin) v(fbin) v(fs) v(vctrl) v(xlpf.nc) v(tau)
.endc
.end
