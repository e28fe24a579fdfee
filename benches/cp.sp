pfd, charge pump, loop filter and bias
.include $ROOT/analog/pfd.sp
.include $ROOT/analog/cp.sp

* supplies, one per block for idd
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddp vddp 0 {vdd}
vddc vddc 0 {vdd}
vddl vddl 0 {vdd}
vddc2 vddc2 0 {vdd}

* bias, receivers estimated as 50 uA diode-connected NMOS
xbias vdd t0 t1 vtap vclamp ib_cp ib_vco ib_div ib_buf vddb vddb 0 bias
vt0 t0 0 0
vt1 t1 0 0
vmcp ib_cp ibias 0
vmvco ib_vco dvco 0
vmdiv ib_div ddiv 0
vmbuf ib_buf dbuf 0
xdvco dvco dvco 0 0 sg13_lv_nmos w=4u l=2u m=7
xddiv ddiv ddiv 0 0 sg13_lv_nmos w=4u l=2u m=7
xdbuf dbuf dbuf 0 0 sg13_lv_nmos w=4u l=2u m=7

* pump under test, held levels, out forced, filter as load
* vlift raises the pump's clamp reference to read the same pump unclamped
xcp up upb dn dnb b0 b1 b2 b3 ibias vclamp_cp out vddc 0 cp
vlift vclamp_cp vclamp 0
vout out path_out 0.55
vup upset 0 0
vdn dnset 0 0
bup up 0 v = v(pen) > 0.5 ? {vdd}*path_up(v(path)) : v(upset)
bdn dn 0 v = v(pen) > 0.5 ? {vdd}*path_dn(v(path)) : v(dnset)
bupb upb 0 v = {vdd} - v(up)
bdnb dnb 0 v = {vdd} - v(dn)

* one sweep of vpath walks every code up and then down, out zigzagging over 0.25 to 0.85 V
* within each code and the code ramping between them, so that each point starts from the one
* before. blocks of 23 points per code, 13 on out and 10 to the next code
vpen pen 0 0
vpath path 0 0
.func path_block(p) {min(floor(p/23), 15)}
.func path_step(p) {p - 23*path_block(p)}
.func path_code(p) {path_block(p) + max(path_step(p) - 12, 0)/10}
.func path_index(p) {min(path_step(p), 12) + (path_block(p) - 2*floor(path_block(p)/2))*(12 - 2*min(path_step(p), 12))}
.func path_v(p) {0.25 + 0.05*path_index(p)}
.func path_up(p) {p <= 357 ? 1 : (p < 367 ? 1 - (p - 357)/10 : 0)}
.func path_dn(p) {1 - path_up(p)}
bpath path_out 0 v = v(pen) > 0.5 ? (v(path) <= 357 ? path_v(v(path)) : (v(path) < 367 ? 0.25 : path_v(v(path) - 367))) : 0

* pump code from one source
vcode codeset 0 8
bcode code 0 v = v(pen) > 0.5 ? (v(path) <= 357 ? path_code(v(path)) : (v(path) < 367 ? 15 : 15 - path_code(v(path) - 367))) : v(codeset)
* between two codes each bit moves linearly, so that the sweep of vpath is continuous
.func code_bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func ramp_bit(x, w) {code_bit(floor(x), w) + (code_bit(floor(x) + 1, w) - code_bit(floor(x), w))*(x - floor(x))}
bb0 b0 0 v = {vdd}*ramp_bit(v(code), 1)
bb1 b1 0 v = {vdd}*ramp_bit(v(code), 2)
bb2 b2 0 v = {vdd}*ramp_bit(v(code), 4)
bb3 b3 0 v = {vdd}*ramp_bit(v(code), 8)
xlpf out vtap 0 0 vddl 0 lpf

* pfd from 250 MHz clocks, 50 Ohm and 50 ps edges, loaded by a second pump
vref rs 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rref rs ref 50
vfb fs 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rfb fs fb 50
xpfd ref fb vddp pu pub pd pdb vddp 0 pfd
xcp2 pu pub pd pdb 0 0 vddc2 0 ib2 vclamp out2 vddc2 0 cp
ib2 vddc2 ib2 50u
vout2 out2 0 0.55

.csparam supply = {vdd}

.control
set num_threads=1
let vv = supply
set vhigh = "$&vv"
let vm = vv/2
set vmid = "$&vm"

* an operating point from scratch needs about 1600 newton iterations of gmin stepping. a
* sweep continues from its last point, but a nested sweep starts from scratch at every step
* of its outer source. code steps in a sweep fell back to gmin stepping at every code and
* failed at ff_cold, so the codes are walked by the path below with their bits ramping

* every analysis starts from a reloaded circuit with the held levels set again. where gmin
* and source stepping fail, ngspice falls back to a transient operating point, and after it
* the analyses that follow in the same circuit converged to wrong points (356 uA on ib_cp
* at ff_cold with a bandgap bias block). a reset clears that
set code = 8
set up = 0

* bias and taps, the four tap codes in one sweep
* with the pump under test sourcing, which does not change the bias or the taps
alter vup dc=$vhigh
dc vt0 0 $vhigh $vhigh vt1 0 $vhigh $vhigh
let ib_cp_ua = i(vmcp)[0]*1e6
let ib_vco_ua = i(vmvco)[0]*1e6
let ib_div_ua = i(vmdiv)[0]*1e6
let ib_buf_ua = i(vmbuf)[0]*1e6
let idd_bias_ma = -i(vddb)[0]*1e3
let vtap0_v = v(vtap)[0]
let vtap1_v = v(vtap)[1]
let vtap2_v = v(vtap)[2]
let vtap3_v = v(vtap)[3]
print ib_cp_ua ib_vco_ua ib_div_ua ib_buf_ua idd_bias_ma vtap0_v vtap1_v vtap2_v vtap3_v

* idle supply at code 11, the 489 uA point
* the idle point is reached from a sourcing one by a sweep of vup. from scratch it failed
* gmin stepping, source stepping and the transient operating point at ff_cold with the
* bandgap, since the switches leave several of the pump's nodes to off devices
let fall = -vv/10
set fall = "$&fall"
set code = 11
set up = $vhigh
reset
alter vcode dc=$code
alter vup dc=$up
dc vup $vhigh 0 $fall
let idd_cp_ma = -i(vddc)[10]*1e3
let idd_lpf_ma = -i(vddl)[10]*1e3
let level = v(vclamp)[10]
set up = 0
set clamp_level = "$&level"
print idd_cp_ma idd_lpf_ma

* pump currents over out for every code, from the one sweep of vpath
reset
alter vout dc=0
alter vpen dc=1
dc vpath 0 724 1
let ipath = i(vout)
set worst = 0
set worst_code = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let iup = vector(13)
  let idn = vector(13)
  let down = 15 - $code
  let upbase = 23*$code
  let dnbase = 367 + 23*down
  let upodd = $code - 2*floor($code/2)
  let dnodd = down - 2*floor(down/2)
  foreach j 0 1 2 3 4 5 6 7 8 9 10 11 12
    let k = upbase + $j + upodd*(12 - 2*$j)
    set kk = "$&k"
    let iup[$j] = ipath[$kk]
    let k = dnbase + $j + dnodd*(12 - 2*$j)
    set kk = "$&k"
    let idn[$j] = -ipath[$kk]
  end
  let err = vecmax(abs(iup - idn)/(iup + idn)*200)
  if err > $worst
    set worst = "$&err"
    set worst_code = $code
  end
  let iu = iup[6]*1e6
  let id = idn[6]*1e6
  let target = 150*5^($code/15)
  let dev = (iu + id)/2/target*100 - 100
  echo "icp_up_ua_c$code = $&iu"
  echo "icp_dn_ua_c$code = $&id"
  echo "icp_error_pct_c$code = $&dev"
  echo "mismatch_pct_c$code = $&err"
end
echo "mismatch_pct = $worst"
echo "mismatch_worst_code = $worst_code"

* clamp at codes 0 and 15, up on, against the same pump with its reference lifted
* For each reference, out is swept in steps of vclamp - 0.85 V from the lowest such point
* above 0.25 V, so that 0.85 V and vclamp are reached by continuation. Operating points from
* scratch at 0.85 V failed at ss_1v14_m40c, and the transient operating point that took over
* read the up current 2.8 nA low.
echo "vclamp_v = $clamp_level"
let step = $clamp_level - 0.85
set clamp_step = "$&step"
let lead = floor(0.6/step)
let start = 0.85 - lead*step
set clamp_start = "$&start"
set near = "$&lead"
let index = lead + 1
set far = "$&index"
let index = lead + 2 + lead
set near_lifted = "$&index"
let index = lead + 2 + lead + 1
set far_lifted = "$&index"
set clamp_worst = 0
set kept_worst = 200
set up = $vhigh
foreach code 0 15
  reset
  alter vcode dc=$code
  alter vup dc=$up
  dc vout $clamp_start $clamp_level $clamp_step vlift 0 0.5 0.5
  let kept = i(vout)[$near]/i(vout)[$near_lifted]*100
  let up085 = i(vout)[$near]*1e6
  let stopped = i(vout)[$far]*1e6
  let stopped_pct = i(vout)[$far]/i(vout)[$far_lifted]*100
  let half = i(vout)[$far_lifted]/2
  set half_level = "$&half"
  echo "up_085_ua_c$code = $&up085"
  echo "up_kept_085_pct_c$code = $&kept"
  echo "clamp_up_ua_c$code = $&stopped"
  echo "clamp_up_pct_c$code = $&stopped_pct"
  if kept < $kept_worst
    set kept_worst = "$&kept"
  end
  if abs(stopped) > abs($clamp_worst)
    set clamp_worst = "$&stopped"
  end
  reset
  alter vcode dc=$code
  alter vup dc=$up
  dc vout 0.6 1.2 0.005
  let iclamp = i(vout)
  meas dc trip when iclamp=$half_level fall=1
  echo "clamp_trip_v_c$code = $&trip"
end
set up = 0
let stopped = $clamp_worst*1000
echo "clamp_up_na = $&stopped"
echo "up_kept_085_pct = $kept_worst"

* pfd in lock, third cycle, and its supply over the second
* the pump under test sources meanwhile, because its idle point failed from scratch at
* ff_cold. it has its own supply and does not load the pfd
reset
alter vup dc=$vhigh
tran 2p 10n
meas tran wup trig v(pu) val=$vmid rise=3 targ v(pu) val=$vmid fall=3
meas tran wdn trig v(pd) val=$vmid rise=3 targ v(pd) val=$vmid fall=3
meas tran tqu trig v(ref) val=$vmid rise=3 targ v(xpfd.qu) val=$vmid rise=3
meas tran tqd trig v(fb) val=$vmid rise=3 targ v(xpfd.qd) val=$vmid rise=3
meas tran tup trig v(ref) val=$vmid rise=3 targ v(pu) val=$vmid rise=3
meas tran tupb trig v(ref) val=$vmid rise=3 targ v(pub) val=$vmid fall=3
meas tran tdn trig v(fb) val=$vmid rise=3 targ v(pd) val=$vmid rise=3
meas tran tdnb trig v(fb) val=$vmid rise=3 targ v(pdb) val=$vmid fall=3
meas tran ipfd avg i(vddp) from=5n to=9n
let overlap_up_ps = wup*1e12
let overlap_dn_ps = wdn*1e12
let overlap_ps = overlap_up_ps
if overlap_dn_ps < overlap_ps
  let overlap_ps = overlap_dn_ps
end
let skew_ps = (tqu - tqd)*1e12
let delay_up_ps = tup*1e12
let delay_dn_ps = tdn*1e12
let cross_up_ps = (tup - tupb)*1e12
let cross_dn_ps = (tdn - tdnb)*1e12
let idd_pfd_ma = -ipfd*1e3
print overlap_ps overlap_up_ps overlap_dn_ps skew_ps delay_up_ps delay_dn_ps cross_up_ps cross_dn_ps idd_pfd_ma

* leakage into out at 0.85 V with the pump idle, code 15
* the idle point is reached from the sourcing one at 0.85 V by a sweep of vup. idle from
* scratch at 0.85 V failed gmin and source stepping at tt and ff_cold, and the transient
* operating point that then took over left up to 1.8 uA in i(vout) where a sweep reads a
* few nA
set code = 15
set up = $vhigh
reset
alter vcode dc=$code
alter vup dc=$up
alter vout dc=0.85
dc vup $vhigh 0 $fall
let leak = i(vout)[10]*1e9
echo "idle_leak_085_na = $&leak"

* cpu time of this run
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
