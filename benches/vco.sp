vco tuning curves, fold, amplitude, oxide stress, pushing and drift

.param vc=0.2 b0=0 b1=0 b2=0 dvco=0

* oscillator
* signoff supplies the listed cells in place of these copies, and signoff/vco.toml lists the core alone
.include $ROOT/analog/vco.sp
.include $ROOT/analog/coil.sp
.include $ROOT/analog/bias.sp
.include $ROOT/analog/cml_div2.sp
.include $ROOT/analog/outbuf.sp
xdut outp outn vctrl band0 band1 band2 run ibias vdd_vco 0 vco
vvco vdd_vco 0 {vdd+dvco}
vsup vdd 0 {vdd}
vctl vctrl 0 {vc}
vb0 band0_drive 0 {b0*vdd}
vb1 band1_drive 0 {b1*vdd}
vb2 band2_drive 0 {b2*vdd}
vrun run_drive 0 {vdd}
rb0 band0_drive band0 1k
rb1 band1_drive band1 1k
rb2 band2_drive band2 1k
rrun run_drive run 1k

* bias from the bias block, as in the chip
xbias vdd 0 0 vtap vclamp ibcp ibias ibdiv ibbuf vdd vdd_vco 0 bias
xdcp ibcp ibcp 0 0 sg13_lv_nmos w=6u l=3u m=7 $ the pump's bias diode

* tank loads
xdiv outp outn divp divn vdd ibdiv vdd 0 cml_div2
xdref2 ibdiv ibdiv 0 0 sg13_lv_nmos w=1.75u l=0.13u $ the second divider's reference diode
xbuf outp outn bufp bufn vdd ibbuf vdd 0 outbuf
cdivp divp 0 10f $ converter input estimate
cdivn divn 0 10f
cbufp bufp 0 150f
cbufn bufn 0 150f

.csparam supply = {vdd}

* start from a small differential kick with the amplitude loop near its final state
.ic v(outp)={vdd+dvco+0.02} v(outn)={vdd+dvco-0.02} v(xdut.xcore.x)=0.5

.control
set resplot = $curplot

* tuning points of every band: 0 V, the four taps with 0.80 V, then the fold up to vdd
let npoint = 9
let vlist = vector(9)*0
let vlist[1] = 0.2
let vlist[2] = 0.43
let vlist[3] = 0.67
let vlist[4] = 0.8
let vlist[5] = 0.9
let vlist[6] = 1.0
let vlist[7] = 1.1
let vlist[8] = supply
let fres = vector(72)*0
let vres = vector(72)*0
let ares = vector(72)*0
let voxres = vector(72)*0
let peakres = vector(72)*0

* each band starts from rest at 0 V and steps up through its points in one run, since 0.7 ns
* after a vctrl step the frequency is as close to settled (about 2 MHz) as 4 ns after a start
* from rest. the bands get a run each, because a band switch that opens pulls its bank nodes
* down by 0.2 V, and they recover through 52 kohm for more than 10 ns
let tfirst = 4n
let ramp = 50p
let settle = 0.65n
let dwell = 1.6n
let ncycle = 6
let window = vector(npoint)*0
let wave = vector(2 + 4*(npoint - 1))*0
let window[0] = tfirst
let wave[1] = vlist[0]
let point = 1
while point < npoint
  let tstep = tfirst + 0.85n + (point - 1)*dwell
  let window[point] = tstep + ramp + settle
  let slot = 4*point - 2
  let wave[slot] = tstep
  let wave[slot+1] = vlist[point-1]
  let wave[slot+2] = tstep + ramp
  let wave[slot+3] = vlist[point]
  let point = point + 1
end
let tstop = tstep + dwell

let band = 0
while band < 8
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  alter @vctl[pwl] = wave
  tran 2.3p $&tstop 0 2.3p
  set tranplot = $curplot

  * oxide voltage of every device that sees the tank swing
  * the padding is counted gate to channel: its channel is inverted at the tank peak, so
  * the depletion layer under it carries the rest of the gate to substrate voltage
  let vdiff = v(outp) - v(outn)
  let stress = abs(v(xdut.xcore.g1) - v(outp))
  let next = abs(v(xdut.xcore.g1) - v(xdut.xcore.tail))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.g1))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.g2) - v(outn))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.g2) - v(xdut.xcore.tail))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.g2))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(outp) - v(vctrl))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(outn) - v(vctrl))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(outp) - v(xdut.xcore.vs))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(outn) - v(xdut.xcore.vs))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.en0) - v(xdut.xcore.a0))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.en0) - v(xdut.xcore.b0))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.en1) - v(xdut.xcore.a1))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.en1) - v(xdut.xcore.b1))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.en2) - v(xdut.xcore.a2))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.en2) - v(xdut.xcore.b2))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.d1) - v(xdut.xcore.x))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.d2) - v(xdut.xcore.x))
  let stress = (stress + next + abs(stress - next))/2
  let next = abs(v(xdut.xcore.x) - v(xdut.xcore.tail))
  let stress = (stress + next + abs(stress - next))/2

  * each point over five whole cycles, ended before the next step. at 2.3 ps, 50 steps a cycle,
  * the crossings are good to well under 0.1 MHz, and the settling sets the resolution
  let point = 0
  while point < npoint
    let index = band*npoint + point
    let start = window[point]
    let limit = tstop
    if point < npoint - 1
      let limit = window[point+1] - ramp - settle
    end
    let t1 = -1
    let t2 = -1
    meas tran t1 when vdiff=0 rise=1 td=$&start
    meas tran t2 when vdiff=0 rise=$&ncycle td=$&start
    let vres[index] = vlist[point]
    if (t1 > 0) & (t2 > t1) & (t2 < limit)
      let fres[index] = (ncycle - 1)/(t2 - t1)/1e9
      meas tran ptop max v(outp) from=$&t1 to=$&t2
      meas tran pbot min v(outp) from=$&t1 to=$&t2
      meas tran ntop max v(outn) from=$&t1 to=$&t2
      meas tran nbot min v(outn) from=$&t1 to=$&t2
      meas tran vact avg v(vctrl) from=$&t1 to=$&t2
      meas tran vox max stress from=$&t1 to=$&t2
      let ares[index] = (ptop - pbot + ntop - nbot)/4
      let vres[index] = vact
      let voxres[index] = vox
      let peakres[index] = ptop
    end
    let point = point + 1
  end
  setplot $resplot
  destroy $tranplot
  let band = band + 1
end

* supply pushing and current, band 3 at mid window, each from rest
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 0
alterparam vc = 0.55
let fpush = vector(2)*0
let ipush = vector(2)*0
let side = 0
while side < 2
  let dv = 0.02*side - 0.01
  alterparam dvco = $&dv
  reset
  tran 2.3p 5.4n 0 2.3p
  set tranplot = $curplot
  let vdiff = v(outp) - v(outn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vdiff=0 rise=1 td=4.5n
  meas tran t2 when vdiff=0 rise=$&ncycle td=4.5n
  let freq = 0
  let isup = 0
  if (t1 > 0) & (t2 > t1)
    let freq = (ncycle - 1)/(t2 - t1)/1e9
    meas tran isup avg i(vvco) from=$&t1 to=$&t2
  end
  set freq_value = "$&freq"
  set isup_value = "$&isup"
  setplot $resplot
  destroy $tranplot
  let fpush[side] = $freq_value
  let ipush[side] = -1000*$isup_value
  let side = side + 1
end
alterparam dvco = 0

* temperature drift, band 3 at 0.55 V, -40 and 125 C
* these two runs alone set their own temperature, after the reset that reloads the corner's,
* because the drift is a slope at one process and must come from one deck. every other
* figure above is at the corner's temperature, and the next reset restores it.
let tdrift = vector(2)*0
let tdrift[0] = -40
let tdrift[1] = 125
let fdrift = vector(2)*0
let side = 0
while side < 2
  let tset = tdrift[side]
  reset
  option temp = $&tset
  tran 2.3p 5.4n 0 2.3p
  set tranplot = $curplot
  let vdiff = v(outp) - v(outn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vdiff=0 rise=1 td=4.5n
  meas tran t2 when vdiff=0 rise=$&ncycle td=4.5n
  let freq = 0
  if (t1 > 0) & (t2 > t1)
    let freq = (ncycle - 1)/(t2 - t1)/1e9
  end
  set freq_value = "$&freq"
  setplot $resplot
  destroy $tranplot
  let fdrift[side] = $freq_value
  let side = side + 1
end
reset

* oxide stress and tank peak at the window ends, and every run that did not oscillate
let vox_max = 0
let vbody_max = 0
let nfail = 0
let index = 0
while index < 72
  let point = index - npoint*floor(index/npoint)
  if (point = 1) | (point = 5)
    let vox_max = (vox_max + voxres[index] + abs(vox_max - voxres[index]))/2
    let vbody_max = (vbody_max + peakres[index] + abs(vbody_max - peakres[index]))/2
  end
  if fres[index] = 0
    let nfail = nfail + 1
  end
  let index = index + 1
end
let side = 0
while side < 2
  if fpush[side] = 0
    let nfail = nfail + 1
  end
  if fdrift[side] = 0
    let nfail = nfail + 1
  end
  let side = side + 1
end

* figures over the tuning window
let fmin = fres[1]
let fmax = fres[7*npoint + 5]
let kmin = 1e9
let kmax = -1e9
let krail = 1e9
let span_min = 1e9
let span_max = -1e9
let step_min = 1e9
let step_max = -1e9
let overlap_min = 1e9
let amp_min = 1e9
let amp_max = -1e9
let fold = vector(8)*0
let span = vector(8)*0
let band = 0
while band < 8
  let base = band*npoint
  let point = 0
  while point < npoint - 1
    let slope = 1000*(fres[base+point+1] - fres[base+point])/(vres[base+point+1] - vres[base+point])
    if slope < krail
      let krail = slope
    end
    if (point > 0) & (point < 5)
      if slope < kmin
        let kmin = slope
      end
      if slope > kmax
        let kmax = slope
      end
    end
    let point = point + 1
  end
  let point = 1
  while point < 6
    if ares[base+point] < amp_min
      let amp_min = ares[base+point]
    end
    if ares[base+point] > amp_max
      let amp_max = ares[base+point]
    end
    let point = point + 1
  end
  if band < 7
    let step = 1000*(fres[base+npoint+1] - fres[base+1])
    let step_min = (step_min + step - abs(step_min - step))/2
    let step_max = (step_max + step + abs(step_max - step))/2
    let step = 1000*(fres[base+npoint+5] - fres[base+5])
    let step_min = (step_min + step - abs(step_min - step))/2
    let step_max = (step_max + step + abs(step_max - step))/2
    let overlap = 1000*(fres[base+5] - fres[base+npoint+1])
    if overlap < overlap_min
      let overlap_min = overlap
    end
  end
  let span[band] = 1000*(fres[base+5] - fres[base+1])
  let span_min = (span_min + span[band] - abs(span_min - span[band]))/2
  let span_max = (span_max + span[band] + abs(span_max - span[band]))/2

  * fold: the highest point, refined by a parabola through it and its neighbours
  let top = 0
  let point = 1
  while point < npoint
    if fres[base+point] > fres[base+top]
      let top = point
    end
    let point = point + 1
  end
  let vpeak = vres[base+top]
  if (top > 0) & (top < npoint - 1)
    let x1 = vres[base+top-1]
    let x2 = vres[base+top]
    let x3 = vres[base+top+1]
    let y1 = fres[base+top-1]
    let y2 = fres[base+top]
    let y3 = fres[base+top+1]
    let curve = x3*(y2 - y1) + x2*(y1 - y3) + x1*(y3 - y2)
    let linear = x3*x3*(y1 - y2) + x2*x2*(y3 - y1) + x1*x1*(y2 - y3)
    if curve > 0
      let vpeak = -linear/(2*curve)
    end
  end
  let fold[band] = vpeak
  let band = band + 1
end
let fold_min = 1e9
let band = 0
while band < 8
  let fold_min = (fold_min + fold[band] - abs(fold_min - fold[band]))/2
  let band = band + 1
end
let pushing = 1000*(fpush[1] - fpush[0])/0.02
let ivco = (ipush[0] + ipush[1])/2
let drift_signed = 1000*(fdrift[1] - fdrift[0])/165
let drift = abs(drift_signed)

* a point that did not oscillate fails the range rows
if nfail > 0
  let fmin = 99
  let fmax = 0
end

* points for the curve files, one line a point
echo "band vctrl_v freq_hz amplitude_v" > vco_points.txt
let band = 0
while band < 8
  let point = 0
  while point < npoint
    let index = band*npoint + point
    let value_v = vres[index]
    let value_f = fres[index]*1e9
    let value_a = ares[index]
    set band_text = "$&band"
    echo "$band_text $&value_v $&value_f $&value_a" >> vco_points.txt
    let point = point + 1
  end
  let band = band + 1
end

echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_mhz = $&overlap_min"
echo "kvco_min_mhz_v = $&kmin"
echo "kvco_max_mhz_v = $&kmax"
echo "span_min_mhz = $&span_min"
echo "span_max_mhz = $&span_max"
echo "step_min_mhz = $&step_min"
echo "step_max_mhz = $&step_max"
echo "vox_max_v = $&vox_max"
echo "tank_peak_max_v = $&vbody_max"
echo "amplitude_min_v = $&amp_min"
echo "amplitude_max_v = $&amp_max"
echo "pushing_mhz_v = $&pushing"
echo "drift_mhz_k = $&drift"
echo "drift_signed_mhz_k = $&drift_signed"
echo "kvco_rail_min_mhz_v = $&krail"
echo "fold_min_v = $&fold_min"
echo "ivco_ma = $&ivco"
echo "failed_points = $&nfail"
let value = fdrift[0]
echo "f_drift_m40_ghz = $&value"
let value = fdrift[1]
echo "f_drift_125_ghz = $&value"
let band = 0
while band < 8
  set band_text = "$&band"
  let value = fold[band]
  echo "fold_b{$band_text}_v = $&value"
  let value = span[band]
  echo "span_b{$band_text}_mhz = $&value"
  let band = band + 1
end
let band = 0
while band < 7
  set band_text = "$&band"
  let value = 1000*(fres[band*npoint + npoint + 1] - fres[band*npoint + 1])
  echo "step_b{$band_text}_low_mhz = $&value"
  let value = 1000*(fres[band*npoint + npoint + 5] - fres[band*npoint + 5])
  echo "step_b{$band_text}_high_mhz = $&value"
  let band = band + 1
end
let band = 0
while band < 8
  let point = 0
  while point < npoint
    let value = fres[band*npoint + point]
    set band_text = "$&band"
    set point_text = "$&point"
    echo "f_b{$band_text}_v{$point_text}_ghz = $&value"
    let point = point + 1
  end
  let band = band + 1
end

* cpu time of this run
shell sh $ROOT/benches/cpu_time.sh $$
.endc
.end
