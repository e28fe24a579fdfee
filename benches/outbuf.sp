output buffer at 8.2 ghz, smallest tank swing

xdut inp inn outp outn en ibias vdd 0 outbuf

vsupply vdd 0 {vdd}
ven en 0 {vdd}

* bias from the bias block on its own supply, as in the chip, with the other receivers' diodes
vbias_supply vdd_bias 0 {vdd}
xbias vdd_bias 0 0 vtap vclamp ibcp ibvco ibdiv ibias vdd_bias vdd_bias 0 bias
xdcp ibcp ibcp 0 0 sg13_lv_nmos w=6u l=3u m=16 $ the pump's reference at code 0
xdvco ibvco ibvco 0 0 sg13_lv_nmos w=2u l=0.5u $ the oscillator's tail diode
xddiv ibdiv ibdiv 0 0 sg13_lv_nmos w=1.75u l=0.13u $ the first divider's reference diode
xddiv2 ibdiv ibdiv 0 0 sg13_lv_nmos w=1.75u l=0.13u $ the second divider's reference diode

* tank stand-in, 100 ohm per side
vtank_p tank_p 0 sin({vdd} 0.35 8.2g 0 0 0)
vtank_n tank_n 0 sin({vdd} 0.35 8.2g 0 0 180)
rtank_p tank_p inp 100
rtank_n tank_n inn 100

* converter clock input
cload_p outp 0 150f
cload_n outn 0 150f

* 1 ps is 120 steps a cycle, which reads a swing peak to within 0.03 %
.tran 1p 2.2n 0 1p

.control
set num_threads=1
let period = 1/8.2e9
let start = 16*period
let middle = 17*period
let stop = 18*period

run
let diff = v(outp) - v(outn)
let common = (v(outp) + v(outn))/2
meas tran swing_first pp diff from=$&start to=$&middle
meas tran swing_second pp diff from=$&middle to=$&stop
meas tran common_low min common from=$&start to=$&stop
meas tran common_high max common from=$&start to=$&stop
meas tran supply_current avg i(vsupply) from=$&start to=$&stop

* duty from zero crossings
* the edge times are preset so that a failed measure leaves a duty of zero.
let edge_rise = 0
let edge_fall = 0
let edge_next = 0
meas tran edge_rise when diff=0 rise=1 from=$&start
meas tran edge_fall when diff=0 fall=1 from=$&edge_rise
meas tran edge_next when diff=0 rise=2 from=$&start
let duty_pct = 0
if edge_next > edge_fall
  if edge_fall > edge_rise
    let duty_pct = 100*(edge_fall - edge_rise)/(edge_next - edge_rise)
  end
end

let swing_vppd = min(swing_first, swing_second)
let cm_min_v = common_low
let cm_max_v = common_high
let ibuf_ma = -1000*supply_current
print swing_vppd cm_min_v cm_max_v duty_pct ibuf_ma

* disabled
* its supply current still falls by nearly 1 uA a nanosecond at 2 ns, so it is read over
* periods 20 to 22 as before
alter ven dc = 0
tran 1p 2.75n 0 1p
let start = 20*period
let middle = 21*period
let stop = 22*period
let diff = v(outp) - v(outn)
meas tran off_first pp diff from=$&start to=$&middle
meas tran off_second pp diff from=$&middle to=$&stop
meas tran off_current avg i(vsupply) from=$&start to=$&stop
let swing_off_vppd = max(off_first, off_second)
let ioff_ua = -1e6*off_current
print swing_off_vppd ioff_ua

* cpu time of this run
shell sh $ROOT/benches/cpu_time.sh $$
.endc

.end
