pfd and charge pump locked at vlock, with a phase integrator for the oscillator and divider
.include setup.sp

.csparam vdd={vdd}
.csparam icp={icp}
.csparam period={period}
.csparam tref={tref}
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
* picoseconds and not on a large running phase. Its gain is held_gain times the oscillator's
* while C1 is held, and the integrator stands still in the open-loop passes.
btau 0 tau i={gain}*(v(vctrl)-{vlock})*(1+({held_gain}-1)*v(held))*v(run)*v(start)
ctau tau 0 1
vrun run 0 0

* The integrator is off in the operating point. Its gain of some 1e10 A/V on vctrl would
* otherwise turn the small error of the .ic clamp into tens of picoseconds of tau.
vstart start 0 pwl(0 0 10p 1)

* fb edges lag the reference by v(lag) - v(tau) ps, 30 ps from 20 to 80% as on ref
vlag lag 0 0
bfb fs 0 v={vdd}/2*(1+tanh({sharp}*sin(2*pi*(time-{tref}-25p-(v(lag)-v(tau))*1e-12)/{period})))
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
.ic v(vctrl)={vlock} v(xlpf.nc)={vlock} v(tau)=0

* The default charge tolerance (10 fC) exceeds a whole pump pulse, so the step would follow
* only its 50 ps limit. With these the step shrinks around the edges and grows between them.
.option reltol=2e-4 chgtol=1e-16

.control
set num_threads=1
save v(refin) v(fbin) v(fs) v(vctrl) v(xlpf.nc) v(tau) i(vpump)
let vmid = vdd/2
let open_stop = tref + 0.5*period
set lag = 0
set dlast = 0
set qlast = 0

* three open-loop passes with C1 held, each taking the pump's net charge in its first
* reference cycle, the second and third stepping by secant towards zero charge
foreach pass 1 2 3
  alter vlag dc=$lag
  tran $&step $&open_stop 0 $&step
  meas tran tref1 when v(refin)=$&vmid rise=1
  meas tran tfb1 when v(fbin)=$&vmid rise=1
  meas tran qnet integ i(vpump) from=0 to=$&open_stop
  let delta = (tfb1 - tref1)*1e12
  let charge = qnet*1e15
  if $pass = 1
    let slope = 2*icp*1e3
  else
    let slope = (charge - ($qlast))/(delta - ($dlast))
  end
  let zero = delta - charge/slope
  echo "open_{$pass}_skew_ps = $&delta"
  echo "open_{$pass}_charge_fc = $&charge"
  let next = ($lag) + zero - delta
  set lag = "$&next"
  set dlast = "$&delta"
  set qlast = "$&charge"
  destroy all
end
echo "preset_lag_ps = $lag"

* locked run from that preset
alter vlag dc=$lag
alter vrun dc=1
tran $&step $&stop 0 $&step
wrdata loop.txt v(refin) v(fbin) v(fs) v(vctrl) v(xlpf.nc) v(tau)
.endc
.end
