loop settling on the detector, pump, filter and bias, with a fitted oscillator and divider
.include setup.sp

.csparam step={step}
.csparam stop={stop}

* supply and bias, other receivers estimated as 50 uA diode-connected NMOS
vdd vdd 0 {vdd}
xbias vdd 0 0 vtap vclamp ib_cp ib_vco ib_div ib_buf vdd vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u m=7
xddiv ib_div ib_div 0 0 sg13_lv_nmos w=4u l=2u m=7
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=2u m=7
cw_vclamp vclamp 0 12f

* phase detector and pump at the preset code
vc0 c0 0 {code0*vdd}
vc1 c1 0 {code1*vdd}
vc2 c2 0 {code2*vdd}
vc3 c3 0 {code3*vdd}
xpfdcp refp fb vdd c0 c1 c2 c3 ib_cp vclamp vctrl vdd 0 pfdcp

* filter with hold and cal low, and the oscillator's varactors as its load
xlpf vctrl vtap 0 0 vdd 0 lpf
cw_vctrl vctrl 0 10f
xv1 vctrl vdd vctrl vctrl sg13_lv_pmos w=13u l=0.5u ng=13 $ xv1 and xv2 of vco, tank at vdd
xv2 vctrl vdd vctrl vctrl sg13_lv_pmos w=13u l=0.5u ng=13

* reference from 50 Ohm with 50 ps edges, through its buffer
vref rs 0 pulse(0 {vdd} {tref} 50p 50p {period/2-50p} {period})
rref rs ref 50
xrefbuf ref refp vdd 0 clkbuf
cw_refp refp 0 5f

* oscillator and divider as a phase integrator
* tau is the advance of fb in ps, held as a node voltage so that the tolerances act on
* picoseconds and not on a large running phase. Its rate is the fitted f(vctrl) of the preset
* band less 8 GHz, with vctrl kept inside the ramp that the fit came from.
bx x 0 v=min(max(v(vctrl),{vlow}),{vhigh})-{vlock}
btau 0 tau i=v(start)*{ps_hz}*({f0}+{f1}*v(x)+{f2}*v(x)*v(x)+{f3}*v(x)*v(x)*v(x))
ctau tau 0 1

* The integrator is off in the operating point, where the small error of the .ic clamp on
* vctrl would otherwise become picoseconds of tau.
vstart start 0 pwl(0 0 10p 1)

* fb edges lag the reference by lag - v(tau) ps, 30 ps from 20 to 80% as on ref
bfb fs 0 v={vdd}/2*(1+tanh({sharp}*sin(2*pi*(time-{tref}-25p-({lag}-v(tau))*1e-12)/{period})))
rfb fs fbin 50

* A capacitor on the ideal source loads nothing, but its charge makes the step control resolve
* the fb edges. Without it the first edge, before any pump pulse, was sampled at 19 ps and
* missed its place by 0.23 ps (tt, calibrated preset band 5 at 0.345 V).
cfs fs 0 20f
xfbbuf fbin fb vdd 0 clkbuf
cw_fb fb 0 5f

* preset C1 and vctrl, without uic so that the preset also reaches extracted nets
.ic v(vctrl)={vstart} v(xlpf.nc)={c1start} v(tau)=0

* The default charge tolerance (10 fC) exceeds a whole pump pulse, so the step would follow only
* its limit. With these the step shrinks around the edges and grows to the limit between them.
* Keep gmin stepping: without it the operating point here fails over to a transient operating
* point that ignores the .ic preset and starts vctrl near 0.38 V.
.option reltol=5e-4 chgtol=1e-16

.control
set num_threads=1
save v(refp) v(fb) v(fs) v(vctrl) v(xlpf.nc) v(tau)
tran $&step $&stop 0 $&step
wrdata loop.txt v(refp) v(fb) v(fs) v(vctrl) v(xlpf.nc) v(tau)
.endc
.end
