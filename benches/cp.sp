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
vout out 0 0.55
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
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

.control
set num_threads=1
op
let vv = v(vdd)
set vhigh = "$&vv"
let vm = vv/2
set vmid = "$&vm"

* bias and taps
let ib_cp_ua = i(vmcp)*1e6
let ib_vco_ua = i(vmvco)*1e6
let ib_div_ua = i(vmdiv)*1e6
let ib_buf_ua = i(vmbuf)*1e6
let idd_bias_ma = -i(vddb)*1e3
let vtap0_v = v(vtap)
print ib_cp_ua ib_vco_ua ib_div_ua ib_buf_ua idd_bias_ma vtap0_v
alter vt0 dc=$vhigh
op
let vtap1_v = v(vtap)
print vtap1_v
alter vt0 dc=0
alter vt1 dc=$vhigh
op
let vtap2_v = v(vtap)
print vtap2_v
alter vt0 dc=$vhigh
op
let vtap3_v = v(vtap)
print vtap3_v
alter vt0 dc=0
alter vt1 dc=0

* idle supply at code 11, the 489 uA point
alter vb0 dc=$vhigh
alter vb1 dc=$vhigh
op
let idd_cp_ma = -i(vddc)*1e3
let idd_lpf_ma = -i(vddl)*1e3
print idd_cp_ma idd_lpf_ma

* pump currents over out for every code
set worst = 0
set worst_code = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = $code
  let bit = level - 2*floor(level/2)
  let drive = bit*$vhigh
  alter vb0 dc=$&drive
  let bit = floor(level/2) - 2*floor(level/4)
  let drive = bit*$vhigh
  alter vb1 dc=$&drive
  let bit = floor(level/4) - 2*floor(level/8)
  let drive = bit*$vhigh
  alter vb2 dc=$&drive
  let bit = floor(level/8)
  let drive = bit*$vhigh
  alter vb3 dc=$&drive
  alter vup dc=$vhigh
  alter vupb dc=0
  dc vout 0.25 0.85 0.05
  let iup = i(vout)
  set upplot = $curplot
  alter vup dc=0
  alter vupb dc=$vhigh
  alter vdn dc=$vhigh
  alter vdnb dc=0
  dc vout 0.25 0.85 0.05
  let idn = -i(vout)
  let iup = {$upplot}.iup
  alter vdn dc=0
  alter vdnb dc=$vhigh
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
op
let level = v(vclamp)
set clamp_level = "$&level"
echo "vclamp_v = $clamp_level"
set clamp_worst = 0
set kept_worst = 200
foreach code 0 15
  let drive = $code/15*$vhigh
  alter vb0 dc=$&drive
  alter vb1 dc=$&drive
  alter vb2 dc=$&drive
  alter vb3 dc=$&drive
  alter vup dc=$vhigh
  alter vupb dc=0
  alter vlift dc=0.5
  alter vout dc=0.85
  op
  let free = i(vout)
  set free_085 = "$&free"
  alter vout dc=$clamp_level
  op
  let free = i(vout)
  set free_clamp = "$&free"
  alter vlift dc=0
  alter vout dc=0.85
  op
  let kept = i(vout)/$free_085*100
  let up085 = i(vout)*1e6
  echo "up_085_ua_c$code = $&up085"
  echo "up_kept_085_pct_c$code = $&kept"
  if kept < $kept_worst
    set kept_worst = "$&kept"
  end
  alter vout dc=$clamp_level
  op
  let stopped = i(vout)*1e6
  let stopped_pct = i(vout)/$free_clamp*100
  echo "clamp_up_ua_c$code = $&stopped"
  echo "clamp_up_pct_c$code = $&stopped_pct"
  if abs(stopped) > abs($clamp_worst)
    set clamp_worst = "$&stopped"
  end
  dc vout 0.6 1.2 0.005
  let iclamp = i(vout)
  let half = $free_clamp/2
  meas dc trip when iclamp=$&half fall=1
  echo "clamp_trip_v_c$code = $&trip"
  alter vup dc=0
  alter vupb dc=$vhigh
  alter vout dc=0.55
end
let stopped = $clamp_worst*1000
echo "clamp_up_na = $&stopped"
echo "up_kept_085_pct = $kept_worst"

* leakage into out at 0.85 V with the pump idle, code 15
alter vout dc=0.85
op
let leak = i(vout)*1e9
echo "idle_leak_085_na = $&leak"
alter vout dc=0.55

* pfd in lock, third cycle
tran 2p 13n
meas tran wup trig v(pu) val=$vmid rise=3 targ v(pu) val=$vmid fall=3
meas tran wdn trig v(pd) val=$vmid rise=3 targ v(pd) val=$vmid fall=3
meas tran tqu trig v(ref) val=$vmid rise=3 targ v(xpfd.qu) val=$vmid rise=3
meas tran tqd trig v(fb) val=$vmid rise=3 targ v(xpfd.qd) val=$vmid rise=3
meas tran tup trig v(ref) val=$vmid rise=3 targ v(pu) val=$vmid rise=3
meas tran tupb trig v(ref) val=$vmid rise=3 targ v(pub) val=$vmid fall=3
meas tran tdn trig v(fb) val=$vmid rise=3 targ v(pd) val=$vmid rise=3
meas tran tdnb trig v(fb) val=$vmid rise=3 targ v(pdb) val=$vmid fall=3
meas tran ipfd avg i(vddp) from=5n to=13n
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
.endc
.end
