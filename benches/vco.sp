vco tuning curves, amplitude and oxide stress

.param vc=0.2 rail=0 b0=0 b1=0 b2=0 dvco=0

* oscillator
xdut outp outn vctrl band0 band1 band2 run ibias vdd_vco 0 vco
vvco vdd_vco 0 {vdd+dvco}
vsup vdd 0 {vdd}
vctl vctrl 0 {vc*(1-rail)+vdd*rail}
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
xbuf outp outn bufp bufn vdd ibbuf vdd 0 outbuf
cdivp divp 0 10f $ converter input estimate
cdivn divn 0 10f
cbufp bufp 0 150f
cbufn bufn 0 150f

* start from a small differential kick with the amplitude loop near its final state
.ic v(outp)={vdd+dvco+0.02} v(outn)={vdd+dvco-0.02} v(xdut.x)=0.5

.control
setplot new
set resplot = $curplot
let fres = vector(48)*0
let vres = vector(48)*0
let ares = vector(48)*0
let vox_max = 0
let nfail = 0
let vlist = vector(6)*0
let vlist[1] = 0.2
let vlist[2] = 0.43
let vlist[3] = 0.67
let vlist[4] = 0.9

* band and tuning sweep
let band = 0
while band < 8
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  let point = 0
  while point < 6
    let vset = vlist[point]
    let railset = floor(point/5)
    let index = band*6 + point
    let window_end = (point = 1) | (point = 4)
    alterparam vc = $&vset
    alterparam rail = $&railset
    reset
    tran 2.3p 11.4n 0 2.3p
    set tranplot = $curplot

    * frequency over 15 cycles after settling
    * every figure is read from 9 ns because the amplitude loop, vpad and the band switch nodes
    * take about 8 ns to recover from the start. a window from 2.6 ns read up to 53 MHz off the
    * settled frequency.
    let vdiff = v(outp) - v(outn)
    let t1 = -1
    let t2 = -1
    meas tran t1 when vdiff=0 rise=1 td=9n
    meas tran t2 when vdiff=0 rise=16 td=9n
    let freq = 0
    if (t1 > 0) & (t2 > t1)
      let freq = 15/(t2 - t1)/1e9
    end

    * amplitude and tuning voltage
    meas tran ptop max v(outp) from=9n to=11.4n
    meas tran pbot min v(outp) from=9n to=11.4n
    meas tran ntop max v(outn) from=9n to=11.4n
    meas tran nbot min v(outn) from=9n to=11.4n
    meas tran vact avg v(vctrl) from=9n to=11.4n
    let amp = (ptop - pbot + ntop - nbot)/4

    * oxide voltage of every device that sees the tank swing
    let stress = abs(v(xdut.g1) - v(outp))
    let next = abs(v(xdut.g1) - v(xdut.tail))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.g1))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.g2) - v(outn))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.g2) - v(xdut.tail))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.g2))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(outp) - v(vctrl))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(outn) - v(vctrl))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(outp) - v(xdut.vpad))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(outn) - v(xdut.vpad))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.en0) - v(xdut.a0))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.en0) - v(xdut.b0))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.en1) - v(xdut.a1))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.en1) - v(xdut.b1))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.en2) - v(xdut.a2))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.en2) - v(xdut.b2))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.d1) - v(xdut.x))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.d2) - v(xdut.x))
    let stress = (stress + next + abs(stress - next))/2
    let next = abs(v(xdut.x) - v(xdut.tail))
    let stress = (stress + next + abs(stress - next))/2
    meas tran vox max stress from=9n to=11.4n

    set freq_value = "$&freq"
    set amp_value = "$&amp"
    set vact_value = "$&vact"
    set vox_value = "$&vox"
    setplot $resplot
    destroy $tranplot
    let fres[index] = $freq_value
    let ares[index] = $amp_value
    let vres[index] = $vact_value
    if fres[index] = 0
      let nfail = nfail + 1
    end
    if window_end & ($vox_value > vox_max)
      let vox_max = $vox_value
    end
    let point = point + 1
  end
  let band = band + 1
end

* fold above the window, bands 0, 3 and 7 only
let fbands = vector(3)*0
let fbands[1] = 3
let fbands[2] = 7
let ffold = vector(12)*0
let vfold = vector(4)*0
let vfold[0] = 0.95
let vfold[1] = 1.0
let vfold[2] = 1.05
let vfold[3] = 1.1
alterparam rail = 0
let side = 0
while side < 3
  let band = fbands[side]
  let bit0 = band - 2*floor(band/2)
  let bit1 = floor(band/2) - 2*floor(band/4)
  let bit2 = floor(band/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  let point = 0
  while point < 4
    let vset = vfold[point]
    alterparam vc = $&vset
    reset
    tran 2.3p 11.4n 0 2.3p
    set tranplot = $curplot
    let vdiff = v(outp) - v(outn)
    let t1 = -1
    let t2 = -1
    meas tran t1 when vdiff=0 rise=1 td=9n
    meas tran t2 when vdiff=0 rise=16 td=9n
    let freq = 0
    if (t1 > 0) & (t2 > t1)
      let freq = 15/(t2 - t1)/1e9
    end
    set freq_value = "$&freq"
    setplot $resplot
    destroy $tranplot
    let ffold[side*4 + point] = $freq_value
    if ffold[side*4 + point] = 0
      let nfail = nfail + 1
    end
    let point = point + 1
  end
  let side = side + 1
end

* supply pushing and current, band 3 at mid window
alterparam b0 = 1
alterparam b1 = 1
alterparam b2 = 0
alterparam vc = 0.55
alterparam rail = 0
let fpush = vector(2)*0
let ipush = vector(2)*0
let side = 0
while side < 2
  let dv = 0.02*side - 0.01
  alterparam dvco = $&dv
  reset
  tran 2.3p 11.4n 0 2.3p
  set tranplot = $curplot
  let vdiff = v(outp) - v(outn)
  let t1 = -1
  let t2 = -1
  meas tran t1 when vdiff=0 rise=1 td=9n
  meas tran t2 when vdiff=0 rise=16 td=9n
  let freq = 0
  if (t1 > 0) & (t2 > t1)
    let freq = 15/(t2 - t1)/1e9
  end
  meas tran isup avg i(vvco) from=9n to=11.4n
  set freq_value = "$&freq"
  set isup_value = "$&isup"
  setplot $resplot
  destroy $tranplot
  let fpush[side] = $freq_value
  let ipush[side] = -1000*$isup_value
  if fpush[side] = 0
    let nfail = nfail + 1
  end
  let side = side + 1
end

* figures over the tuning window
let fmin = fres[1]
let fmax = fres[46]
let kmin = 1e9
let kmax = -1e9
let krail = 1e9
let span_min = 1e9
let step_max = -1e9
let overlap_min = 1e9
let amp_min = 1e9
let amp_max = -1e9
let fold_peak = vector(3)*0
let band = 0
while band < 8
  let base = band*6
  let point = 0
  while point < 5
    let slope = 1000*(fres[base+point+1] - fres[base+point])/(vres[base+point+1] - vres[base+point])
    if slope < krail
      let krail = slope
    end
    if (point > 0) & (point < 4)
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
  while point < 5
    if ares[base+point] < amp_min
      let amp_min = ares[base+point]
    end
    if ares[base+point] > amp_max
      let amp_max = ares[base+point]
    end
    if band < 7
      let step = 1000*(fres[base+6+point] - fres[base+point])
      if step > step_max
        let step_max = step
      end
    end
    let point = point + 1
  end
  if (band = 0) | (band = 3) | (band = 7)
    let side = (band = 3) + 2*(band = 7)

    * fine points from 0.90 V to vdd, and the peak from a parabola through the highest three
    let vfine = vector(6)*0
    let ffine = vector(6)*0
    let vfine[0] = vres[base+4]
    let ffine[0] = fres[base+4]
    let point = 1
    while point < 5
      let vfine[point] = vfold[point-1]
      let ffine[point] = ffold[side*4 + point-1]
      let point = point + 1
    end
    let vfine[5] = vres[base+5]
    let ffine[5] = fres[base+5]
    let top = 0
    let point = 0
    while point < 5
      let slope = 1000*(ffine[point+1] - ffine[point])/(vfine[point+1] - vfine[point])
      if slope < krail
        let krail = slope
      end
      if ffine[point+1] > ffine[top]
        let top = point + 1
      end
      let point = point + 1
    end
    let vpeak = vfine[top]
    if (top > 0) & (top < 5)
      let x1 = vfine[top-1]
      let x2 = vfine[top]
      let x3 = vfine[top+1]
      let y1 = ffine[top-1]
      let y2 = ffine[top]
      let y3 = ffine[top+1]
      let curve = x3*(y2 - y1) + x2*(y1 - y3) + x1*(y3 - y2)
      let linear = x3*x3*(y1 - y2) + x2*x2*(y3 - y1) + x1*x1*(y2 - y3)
      if curve > 0
        let vpeak = -linear/(2*curve)
      end
    end
    let fold_peak[side] = vpeak
  end
  let span = 1000*(fres[base+4] - fres[base+1])
  if span < span_min
    let span_min = span
  end
  if band < 7
    let overlap = 1000*(fres[base+4] - fres[base+7])
    if overlap < overlap_min
      let overlap_min = overlap
    end
  end
  let band = band + 1
end
let pushing = 1000*(fpush[1] - fpush[0])/0.02
let ivco = (ipush[0] + ipush[1])/2

* a point that did not oscillate fails the range rows
if nfail > 0
  let fmin = 99
  let fmax = 0
end

echo "fmin_ghz = $&fmin"
echo "fmax_ghz = $&fmax"
echo "overlap_min_mhz = $&overlap_min"
echo "kvco_min_mhz_v = $&kmin"
echo "kvco_max_mhz_v = $&kmax"
echo "span_min_mhz = $&span_min"
echo "step_max_mhz = $&step_max"
echo "vox_max_v = $&vox_max"
echo "amplitude_min_v = $&amp_min"
echo "amplitude_max_v = $&amp_max"
echo "pushing_mhz_v = $&pushing"
echo "kvco_rail_min_mhz_v = $&krail"
echo "ivco_ma = $&ivco"
echo "failed_points = $&nfail"
let value = fold_peak[0]
echo "fold_b0_v = $&value"
let value = fold_peak[1]
echo "fold_b3_v = $&value"
let value = fold_peak[2]
echo "fold_b7_v = $&value"
let side = 0
while side < 3
  let band = fbands[side]
  let point = 0
  while point < 4
    let value = ffold[side*4 + point]
    set band_text = "$&band"
    set point_text = "$&point"
    echo "f_b{$band_text}_r{$point_text}_ghz = $&value"
    let point = point + 1
  end
  let side = side + 1
end
let band = 0
while band < 8
  let point = 0
  while point < 6
    let value = fres[band*6 + point]
    set band_text = "$&band"
    set point_text = "$&point"
    echo "f_b{$band_text}_v{$point_text}_ghz = $&value"
    let point = point + 1
  end
  let band = band + 1
end
.endc
.end
