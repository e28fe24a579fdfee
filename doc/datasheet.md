# Fumelo 8.0 GHz PLL

Fumelo is an integer-N charge-pump PLL in IHP SG13G2 1.2 V CMOS that multiplies a 250 MHz reference by 32 and delivers an 8.0 GHz differential clock to an 8 GS/s data converter. The loop is type 2 and third order. The oscillator is an NMOS cross-coupled LC tank tuned by pMOS varactors whose gates sit on the tank and whose source, drain and n-well form the tuning node vctrl. A three-bit cap_cmim bank selects one of eight overlapping bands. A passive filter (4.4 kOhm, 38.5 pF, 1.49 pF) sets a bandwidth near 4 MHz, and a four-bit pump code from 150 to 751 uA holds the loop gain as the oscillator gain changes across the band. A synthesisable controller calibrates the band and the pump code by counting, detects lock and loss of lock, and runs standby and wake-up.

The analog blocks are hand-written SPICE subcircuits on the PDK's devices. The phase detector and pump are drawn as one cell (pfdcp), and the oscillator's devices other than the coil as another (vco_core). Both are simulated from their extracted layouts in every bench that holds them. The coil is a pi model and the other blocks are schematics. The controller is SystemVerilog.

## Block diagram

```
                   fumelo (analog top)
 ref 250 MHz --+--> clkbuf --> pfd --up, dn--> cp --> lpf --vctrl--> vco --+--> outbuf --> outp, outn
               |                 ^                ^       ^                 |              8.0 GHz
               |       fb --> clkbuf              |       | vtap            v
               |        ^                  bias --+-------+              cml_div2
               |        |                  (ib_cp, vclamp)                  | 4 GHz
               |        |                                                   v
               |        |                                              cml_div2_low
               |        |                                                   | 2 GHz
               |        |                                                   v
               |        +--------- tspc_div2 x3 <------------------------ cml2cmos
               |        |
               |        +--> tspc_div2 x2 --> clk_fb4 62.5 MHz --+
               |                                                 |
               +-----------> tspc_div2 x2 --> clk_ref4 62.5 MHz -+--> ctrl --> band, icp, tap, en, run,
                                                                               pump_en, hold, cal, div_rst
```

The oscillator core has a separate supply pin, vdd_vco. The other blocks run from vdd, and vss is common. The feedback divider halves the tank in two CML stages, cml_div2 and then cml_div2_low (1.2 kOhm loads and a 10 um pass switch), before cml2cmos at 2 GHz. A single CML stage left the level converter with a gain near 1 at 4 GHz at ss, -40 C, 1.14 V, where the chain divided only 7 GHz (doc/notes/div-ss-cold.rst). Of the three feedback TSPC stages, the last two are tspc_div2_set, which div_rst sets high rather than low, so that the chain's first fb edge after the release comes six 2 GHz cycles (3 ns) later than from a cleared chain and the first comparison falls near its own reference edge. The reference path and its logic divider stay powered in standby, so the controller keeps its clock.

## Analog top (fumelo)

| Port | Direction | Function |
|---|---|---|
| ref | input | 250 MHz reference, CMOS levels, from 50 Ohm with 50 ps edges, for which the static phase error is given |
| outp, outn | output | 8.0 GHz differential clock for the converter's clock input (150 fF per side) |
| clk_ref4 | output | reference divided by 4, 62.5 MHz, clock of the controller |
| clk_fb4 | output | feedback clock divided by 4, 62.5 MHz, counted by the controller |
| vctrl | analog | oscillator control voltage, for observation only, since any load adds to C2 |
| en | input | bias block enable |
| run | input | oscillator, CML divider, level converter and output buffer enable |
| pump_en | input | phase detector enable |
| hold | input | opens the switch in series with C1 |
| cal | input | ties vctrl to the tap voltage vtap |
| div_rst | input | holds the feedback TSPC dividers in reset |
| band0 to band2 | input | band code, frequency rising with the code |
| icp0 to icp3 | input | pump code, about 150 uA x 5^(code/15) (154.0 to 744.3 uA at tt) |
| tap0, tap1 | input | tap voltage on vtap: 0.20, 0.43, 0.67 or 0.90 V for tap 0 to 3 |
| vdd | supply | 1.2 V for all blocks except the oscillator core |
| vdd_vco | supply | 1.2 V for the oscillator core |
| vss | ground | common ground |

Every control input is active high at CMOS levels. The pump currents are those of bench cp on the schematic (run ci16). The top tap is the lower of 0.90 V and 60 mV under the clamp reference vclamp, which follows the tuning fold, so that the top count is taken below the fold.

## Controller (ctrl)

The controller runs on clk_ref4. Its reset rst_n is asserted asynchronously and released synchronously in each clock domain. clk_fb4 is counted in the clk_fb4 domain, and the count crosses to clk_ref4 through request and acknowledge handshakes.

| Port | Direction | Width | Function |
|---|---|---|---|
| clk_ref4 | input | 1 | controller clock, 62.5 MHz |
| clk_fb4 | input | 1 | counted clock, 62.5 MHz in lock |
| rst_n | input | 1 | reset, active low |
| reg_address | input | 3 | register address |
| reg_write_data | input | 8 | write data |
| reg_write_enable | input | 1 | writes reg_write_data on the next clk_ref4 edge |
| reg_read_data | output | 8 | read data, registered, valid one clk_ref4 cycle after the address |
| band | output | 3 | to band0 to band2 |
| icp | output | 4 | to icp0 to icp3 |
| tap | output | 2 | to tap0, tap1 |
| en, run, pump_en, hold, cal, div_rst | output | 1 each | to the analog inputs of the same names |
| locked | output | 1 | lock indicator |

### Registers

| Address | Name | Bits | Field | Access | Reset | Description |
|---|---|---|---|---|---|---|
| 0 | CTRL | 0 | start | RW | 0 | 1 starts calibration and the loop, 0 stops everything |
| | | 1 | standby | RW | 0 | 1 enters standby from the locked loop, 0 wakes up |
| | | 2 | auto_recal | RW | 0 | 1 recalibrates after a loss of lock |
| | | 3 | force_codes | RW | 0 | 1 skips calibration and uses the BAND and ICP values |
| 1 | BAND | 2:0 | band | RW | 0 | writes the forced band, reads the band in use |
| 2 | ICP | 3:0 | icp | RW | 7 | writes the forced pump code, reads the code in use |
| 3 | STATUS | 0 | locked | RO | 0 | lock indicator |
| | | 1 | loss_of_lock | RW1C | 0 | set on every loss of lock, cleared by writing 1 |
| | | 2 | cal_done | RO | 0 | calibration has ended |
| | | 3 | cal_fail | RO | 0 | calibration ended without a valid result |
| | | 5:4 | cause | RO | 0 | 0 none, 1 no band, 2 no feedback, 3 no reference |
| | | 7:6 | phase | RO | 0 | 0 off, 1 calibrating, 2 loop closed, 3 C1 held (standby or wake-up) |
| 4 | COUNT_LOW | 7:0 | count | RO | 0 | low byte of the last clk_fb4 count, of calibration or of a lock window |
| 5 | COUNT_HIGH | 7:0 | count | RO | 0 | high byte of the last count, captured when COUNT_LOW is addressed |
| 6 | CAL_CFG | 2:0 | window_select | RW | 7 | calibration window of 32 x 2^window_select clk_ref4 cycles |
| | | 4:3 | tolerance | RW | 1 | lock tolerance in counts of a 256-cycle window |
| | | 7:5 | retry_limit | RW | 3 | recalibrations allowed after one start |

Unused bits and address 7 read 0. A loss of lock in the same cycle as a write of 1 to loss_of_lock leaves the bit set. COUNT_LOW must be read before COUNT_HIGH, because the high byte is captured when the low byte is addressed. The target count of a calibration window equals the window length, which corresponds to 8.000 GHz. At the reset value of window_select a window is 4096 clk_ref4 cycles (65.5 us) and one count is 1.95 MHz of oscillator frequency.

### Control outputs by state

The control outputs are registered and follow the state one clk_ref4 cycle later.

| State | en | run | div_rst | cal | pump_en | hold | phase |
|---|---|---|---|---|---|---|---|
| off (after reset or start = 0) | 0 | 0 | 1 | 0 | 0 | 0 | 0 |
| bias start-up | 1 | 0 | 1 | 1 | 0 | 0 | 1 |
| oscillator start-up and calibration | 1 | 1 | 0 | 1 | 0 | 0 | 1 |
| loop closed | 1 | 1 | 0 | 0 | 1 | 0 | 2 |
| standby | 1 | 0 | 1 | 0 | 0 | 1 | 3 |
| wake-up | 1 | 1 | 1 | 0 | 0 | 1 | 3 |

## Operation

The sequencer's waits and counts are fixed in the RTL, except the calibration window, the lock tolerance and the retry limit in CAL_CFG.

| Wait or count | Cycles | Time |
|---|---|---|
| bias start-up | 16 clk_ref4 | 256 ns |
| oscillator start-up | 32 clk_ref4 | 512 ns |
| settling before each calibration count | 4 clk_ref4 | 64 ns |
| calibration window | 32 x 2^window_select clk_ref4, 4096 at reset | 65.5 us at reset |
| lock window | 256 clk_ref4 | 4.1 us |
| wake-up wait | 32 clk_ref4 | 512 ns |
| handshake time-out of a count | 31 clk_ref4 | 496 ns |
| watchdog on clk_ref4 | 15 clk_fb4 | 240 ns |
| drain of a running count | at least 2 clk_ref4 | 32 ns |

Each output change comes one clk_ref4 cycle after its state change, so an output that follows a wait moves one cycle after the count ends.

### Start-up and calibration

Writing 1 to start turns on the bias block with cal asserted and tap 0 on vctrl, and waits for the bias start-up. The oscillator, CML divider and feedback dividers then start, and the controller waits for the oscillator start-up. With force_codes set the loop closes at once on the BAND and ICP values, from vctrl at tap 0, and auto_recal has no effect. Otherwise the band is found by a binary search over the band code. Each probe counts clk_fb4 over one window with vctrl forced to tap 0 and again to tap 3, and every count starts after the settling wait that follows a band or tap change. The search stops at the first band whose two counts bracket the target. Its neighbours are then counted too, and of the bands that bracket the target the one with the most margin at its nearer end is kept. Two more counts at taps 1 and 2 complete a cubic fit of f(vctrl). A band whose tap 3 count does not exceed its tap 2 count is folded inside the window, so it is struck off and the next best band is taken. The fit predicts the lock voltage, gives the local gain there and sets the pump code for a loop gain nearest 82 uA GHz/V. vctrl is preset to the tap nearest the predicted lock voltage for one settling wait, cal_done is set, cal is released and the phase detector is enabled.

A calibration takes 8 to 10 counts, and two more for each band struck off. At the reset window that is 0.53 to 0.66 ms.

### Lock

With the loop closed the controller counts clk_fb4 in back-to-back lock windows, in which 256 counts is 8.000 GHz. One count of a lock window is 31.25 MHz. locked is asserted after two windows in a row within the tolerance, so it follows release by at least 8.2 us. While locked, the differences of every window (each limited to 4 counts either way) are summed and never cleared, so a loop held a fraction of a count off frequency still shows a growing sum.

### Loss of lock and recalibration

Loss of lock is declared when the summed difference passes one count either way, when a count times out (no clk_fb4), or when the reference is lost while locked. locked falls and loss_of_lock is set. If auto_recal is set, cal_fail is clear, force_codes is clear and fewer than retry_limit recalibrations have run since start, the controller aborts the running count, waits at least two cycles and starts a new band search. Otherwise the loop stays closed on its codes and lock can be declared again.

A watchdog in the clk_fb4 domain watches a heartbeat from clk_ref4. After 15 clk_fb4 cycles without a heartbeat edge it drops pump_en and locked directly, since the clk_ref4 logic has then stopped, and holds its flag until clk_ref4 has seen it.

### Calibration failure

cal_fail is set with its cause, and the loop is closed anyway, when:

- no band brackets the target (cause 1), in which case the band nearest the target is kept,
- a count gets no answer from the clk_fb4 domain within the handshake time-out (cause 2),
- the reference is lost during calibration (cause 3).

In each case the pump code returns to 7 and cal_done is set. auto_recal never starts a recalibration after cal_fail.

### Standby and wake-up

Writing 1 to standby while the loop is closed aborts the running count and enters standby. A standby request during calibration takes effect once the loop has closed. hold isolates C1, the phase detector is disabled, run stops the oscillator, CML divider, level converter and output buffer, and div_rst holds the feedback dividers in reset. The bias block and the reference path stay on, and the band and pump code are kept. The pump's sources stay on and are steered into their dummy branch.

Writing 0 to standby restarts the oscillator with hold and div_rst still asserted and waits the fixed wake-up count, so that the release comes 33 clk_ref4 cycles (528 ns) after run rises. On the edge that ends the wait the divider reset is released, the phase detector is enabled and C1's switch closes, so the first comparison starts within one reference period. Lock is then declared again after two agreeing windows. Writing 0 to start from any state returns the controller to off.

### Logic bench results

The logic bench closes the controller's loops around the phase-domain model on each corner's oscillator curves (Verilator, run logic). Its curves are the curve files of the project's tests, so its bands and codes differ from those of bench model.

| Case | Result |
|---|---|
| cold start, tt curves, reset window | band 4, code 4, 8 counts, calibration 544.1 us, locked 8.3 us after release |
| cold start, ss_hot curves, 1024-cycle window | band 4, code 3, 8 counts, calibration 150.9 us, locked 8.3 us after release |
| cold start, ff_cold curves, 1024-cycle window | band 5, code 3, 10 counts, calibration 184.2 us, locked 8.3 us after release |
| oscillator moved 31 MHz up and down while locked | lock kept, no recalibration, at each corner's curves |
| folded band | band 4 struck off, band 3 kept |
| standby and wake-up | codes kept in standby, release 33 clk_ref4 cycles after run rises, locked again 7.4 us later |
| clk_ref4 stopped | locked and pump_en low 312 ns later |
| clk_fb4 stopped during a count (512-cycle window) | cal_fail with cause 2 after 4.8 us |
| vctrl held at 0.95 V, 125 ppm off | loss of lock 160 us after the step |
| no band reaches 8.0 GHz | cal_fail with cause 1 after 68.8 us, band 7 and code 7 kept, no recalibration with auto_recal set |

The bench passed all cases (failures = 0), and the reset test in Icarus Verilog left no output unknown. Its CPU was 96.8 s.

## Corners

| Corner | Process | vdd, vdd_vco | Temperature | Resistors, capacitors | Coil Q at 8 GHz |
|---|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical | 11 |
| ss_hot | ss | 1.14 V | 125 C | worst case | 10 |
| ff_cold | ff | 1.26 V | -40 C | best case | 12 |

The coil is a pi model (1.2 nH differential, center tap at vdd_vco), because the PDK has no inductor device. Its Q folds in the TopMetal2 temperature coefficient.

## Electrical characteristics

Figures marked run ci19 come from the sign-off of the design in a clean clone. Source says whether a figure comes from the phase-domain model, from schematics, or from the extracted pfdcp and oscillator core with the other blocks as schematics.

| Parameter | Specification | tt | ss_hot | ff_cold | Unit | Bench | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at the window bottom | at most 7.8 | 7.530 | 7.469 | 7.561 | GHz | vco | extracted core | ci19 |
| Highest frequency, band 7 at the window top | at least 8.2 | 8.438 | 8.465 | 8.381 | GHz | vco | extracted core | ci19 |
| Smallest overlap of adjacent bands | at least 10 | 78.1 | 52.0 | 105.4 | MHz | vco | extracted core | ci19 |
| Smallest oscillator gain in the window | at least 20 | 107.7 | 98.6 | 137.7 | MHz/V | vco | extracted core | ci19 |
| Largest gate-oxide voltage | at most 1.65 | 1.436 | 1.360 | 1.557 | V | vco | extracted core | ci19 |
| Temperature drift, band 3 at 0.55 V | at most 0.5 | 0.132 | | | MHz/K | vco | extracted core | ci19 |
| Divider maximum frequency, top of the grid | at least 9.0 | 12 | 12 | 12 | GHz | div | schematic | ci19 |
| Calibrated lock point (band, code, vctrl) | | 5, 4, 0.380 V | 5, 5, 0.386 V | 5, 4, 0.472 V | | model | model | ci19 |
| Loop bandwidth, worst lock point | 3 to 6 | 4.34 | 4.33 to 4.72 | 4.39 to 4.81 | MHz | model | model | ci19 |
| Phase margin, worst lock point | at least 55 | 61.48 | 60.45 | 60.77 | deg | model | model | ci19 |
| Charge gain of pfdcp near lock | | 2.58 | 2.80 | 2.52 | times Icp | model | extracted | ci19 |
| Reset overlap of pfdcp | | 120.8 | 170.8 | 87.5 | ps | model | extracted | ci19 |
| Frequency error after settling | at most 40 | 11.52 | 14.06 | 9.47 | ppm | loop, settling run | extracted | ci19 |
| Phase error after settling | at most 15 | 2.98 | 8.41 | 2.61 | ps | loop, settling run | extracted | ci19 |
| Oscillator cycles in ten fb periods | exactly 320 | 320 | 320 | 320 | | loop, transistor run | extracted | ci19 |
| Model against loop, phase step | at most 20 | 16.40 | 16.93 | 11.67 | % | loop | model against extracted | ci19 |
| Relock after 100 us of standby at 125 C | at most 3 | 0.956 | 0.968 | 0.952 | us | relock | model on the whole deck's figures | ci19 |
| Integrated random jitter, 10 kHz to 100 MHz | at most 1.5 | 0.42 | | | ps rms | model | model, estimate | ci19 |
| Power of the analog blocks in lock | at most 36 | 17.97 | 14.76 | 22.34 | mW | loop, transistor run | extracted | ci19 |
| Clock swing at the converter input | at least 0.5 | 0.870 | 0.751 | 0.951 | V ppd | outbuf | schematic | ci19 |
| Clock common mode | 0.75 to 1.05 | 0.89 to 0.91 | 0.85 to 0.86 | 0.94 to 0.95 | V | outbuf | schematic | ci19 |
| Pump offset, three codes and three lock points | at most 15 | 8.60 | 10.84 | 5.17 | ps | cp_offset | extracted | ci19 |
| Pump up current kept at 0.85 V | at least 99.5 | 100 | 100 | 100 | % | cp | schematic | ci19 |
| Net up current at the clamp | -1000 to 1000 | 0.5 | 113.6 | -4.7 | nA | cp | schematic | ci19 |
| Bandwidth and phase margin at ss, -40 C, 1.14 V | 3 to 6, at least 55 | | 4.14 to 4.59, 60.87 | | MHz, deg | model | model | ci19 |
| Bandwidth and phase margin at ff, 125 C, 1.14 V | 3 to 6, at least 55 | | | 4.47 to 4.86, 60.76 | MHz, deg | model | model | ci19 |

The specification gives jitter and power at tt only, and the loop bench prints power at every corner. The limits on the cycle count, the clamp current, the up current at 0.85 V and the pump offset are the project's own, and the others are the specification's.

### Loop filter and lock point

The loop is placed for the charge that the drawn detector and pump deliver near lock, which is 2.58, 2.80 and 2.52 times the pump's DC current for the same skew at tt, ss_hot and ff_cold. The filter is measured from vctrl by bench model, and its C2 includes the pump output and the varactor well. C1 is eleven cap_cmim units.

| Figure | tt | ss_hot | ff_cold | Unit |
|---|---|---|---|---|
| R | 4.42 | 4.93 | 3.98 | kOhm |
| C1 | 38.9 | 42.8 | 35.1 | pF |
| C2 | 2.08 | 2.21 | 1.93 | pF |
| Static offset of the model at the calibrated lock point | 2.27 | 7.11 | 1.91 | ps |

All figures are from bench model in run ci16 (extracted pfdcp and oscillator core, model). The calibrated codes (4, 5 and 4) give 224.4, 221.7 and 261.8 uA. The bandwidth and phase margin of the characteristics table are the worst lock point over every calibration that the count errors allow. Beyond about 60 ps of skew the charge falls back to the DC current, and there the loop runs at 1.72 to 2.14 MHz with at least 53.5 degrees of phase margin. The model's cold start from 16 phases settles within 40 ppm in 0.82 to 1.53 us at every corner and at the fast, hot, low-supply crossing (pytest, model). The reset overlap at ss_hot, 170.8 ps, lies above the 150 ps budgeted for it. The placements tried before this one are in doc/notes/model-detector-gain.rst.

### Closed-loop runs

Bench loop makes the two runs that the specification allows in place of a whole-deck settling run. The settling run holds the two clock buffers, the drawn pfdcp, the filter and the bias block as transistors. The oscillator and dividers are replaced by a phase integrator of the calibrated band's f(vctrl), a cubic fitted to the oscillator's ramp at the corner, which drives the feedback buffer through 50 Ohm with 30 ps edges. Band, code and vctrl are the controller's own choice from its four tap counts. The run starts 27 ps from the offset estimate and lasts as many cycles as the model needs on the same start, and the frequency and phase errors are read over its last ten and five cycles. The transistor run starts the whole deck from the settling run's final vctrl, C1 and phase with a step of about 10 ps and runs ten reference cycles. The deck releases the divider reset at 2 ns, so the chain, which wraps about 3.5 ns after its release, gives its first fb edges near 5.8, 9.8 and 13.8 ns.

| Figure | tt | ss_hot | ff_cold | Unit |
|---|---|---|---|---|
| Cycles of the settling run | 82 | 77 | 83 | |
| Step taken back by the transistor run | 6.55 | 6.40 | 7.52 | ps |
| Model against the settling run | 9.73 | 11.07 | 4.67 | % of the step |
| Model against the transistor run | 16.40 | 16.93 | 11.67 | % of the step |

The figures are from run ci19 (extracted pfdcp and oscillator core, with a fitted oscillator in the settling run). With one CML divider stage the transistor runs agreed with the model within 3.96, 4.16 and 2.84% (run ci6). The second stage's tail bias still settles during the first cycles after the release, which moves the chain's delay by a few picoseconds (doc/notes/loop-two-runs.rst). doc/lock_tt.png shows both runs at tt.

`make loop-long` runs the whole transistor deck at tt from the same calibrated preset for as many cycles as the model needs. After a step of -29.15 ps it ended at 15.03 ppm and 2.06 ps after 87 cycles, with 32 oscillator cycles in every fb period, 16.43 mW and the model within 8.27%, in 2550 s of CPU (run fumelo.sim.loop_long, extracted pfdcp, one CML divider stage). It has not been rerun on the present chain, bias block or extracted oscillator core.

### Reference spur, static phase error and deterministic jitter

Bench pfdcp locks the extracted pfdcp with the bias block and the filter, and drives both clock buffers as the top level does. The reference comes from 50 Ohm with 50 ps edges into its clock buffer and its logic divider. The last feedback divider stage drives the fb clock buffer from q and the fb logic divider from qb, and a phase integrator, which stands for the oscillator and the first divider stages at the oscillator gain of the band that holds 8.0 GHz, clocks it at 500 MHz with 50 ps edges. The spur is the 250 MHz tone of vctrl through that gain as narrowband FM. The deterministic jitter (dj_ps) is the peak-to-peak time deviation of the output that the vctrl ripple causes within one reference period, the largest over the samples. The static phase error is fb minus ref at the inputs of the two clock buffers, that is at the ref pin and at the output of the last feedback divider stage. The figures hold for a reference driven from 50 Ohm with 50 ps edges. The reference buffer's delay grows with the reference's edge time, so with slower edges fb lags the ref pin by more. In one transient the first pair of ref and fb edges aligns the integrator with the detector disabled, four cycles settle with C1 held and vctrl damped between the pump pulses, and five free cycles follow the release of C1. A run is accepted only once the phase error and C1 move by less than 0.05 ps and 50 uV a cycle (doc/notes/pfdcp-bench-cpu.rst).

| Figure (0.30 / 0.85 V) | Specification | tt | ss_hot | ff_cold | Unit |
|---|---|---|---|---|---|
| Reference spur, worst of ten samples | at most -45 (stretch -50) | -81.31 / -84.41 | -78.28 / -80.19 | -84.83 / -87.56 | dBc |
| Static phase error, worst of ten samples | at most 15 | 9.22 / 12.60 | 11.73 / 12.23 | 8.90 / 10.13 | ps |
| Static phase error, worst of ten samples, signed | -15 to 15 (project) | -9.22 / +12.60 | -11.73 / +12.23 | +8.90 / +10.13 | ps |
| Static phase error, mean of ten samples | | +1.60 / +2.76 | +0.36 / -1.35 | +4.12 / +3.36 | ps |
| Static phase error, no mismatch, signed | at most 15 | -1.07 / +0.29 | -2.83 / -4.50 | +2.03 / +1.51 | ps |
| fb edge at the buffer input, 20 to 80%, no mismatch | | 22.3 | 30.7 | 16.2 | ps |
| Deterministic jitter, largest of ten samples | | 0.014 / 0.007 | 0.018 / 0.013 | 0.010 / 0.006 | ps pp |

All figures are from the extracted pfdcp in run ci19, and figures under mismatch come from ten fixed-seed samples of the PDK's mismatch models. The row without mismatch is bench pfdcp of the drawn cell's own configuration. The ref pin rises in 30 ps at every corner, and the last divider stage's three-inverter output keeps fb's edge near it, so the two clock buffers are delayed alike (doc/notes/pfdcp-feedback-edge.rst). The spread over the samples (a standard deviation of 4.2 to 7.7 ps) is set mostly by the clock buffers and the detector's own flip-flops, not by the pump's current sources (doc/notes/pfdcp-mismatch-contributors.rst).

## Supply sensitivity

### Supply pushing and ripple spur

The tank rests at vdd_vco, so the varactors push the frequency by about minus the oscillator gain, and the padding capacitors and the amplitude loop, which are referred to vdd_vco, add about as much again. A tone of amplitude A at frequency fm on vdd_vco then gives sidebands at fm of 20 log10(Kpush A / (2 fm)) relative to the carrier, which holds within 0.5% in amplitude up to a modulation index Kpush A / fm of 0.2. The table gives the spur from ripple at 250 MHz, which falls on the reference spur.

| Figure | tt | ss_hot | ff_cold | Unit |
|---|---|---|---|---|
| Supply pushing, band 3 at 0.55 V | -498.5 | -462.0 | -588.0 | MHz/V |
| Spur for 1 mV of 250 MHz on vdd_vco | -60.03 | -60.69 | -58.59 | dBc |
| Ripple that reaches -45 dBc | 5.64 | 6.09 | 4.78 | mV |
| Ripple that reaches -50 dBc | 3.17 | 3.42 | 2.69 | mV |

The pushing comes from bench vco on the extracted oscillator core in run ci16, and the spur and ripple are calculated from it (scripts/supply_spur.py, as `make supply-spur` does), not simulated. The smaller padding of the re-centred band plan brought the pushing down from -654, -624.5 and -692 MHz/V on the schematic (run ci9). At the four crossings it lies between -337 and -610.5 MHz/V (bench vco on the same core, make crossings on commit bb232a6). At the supply and temperature ends of `make drift` it lies between -335.5 and -626.5 MHz/V (bench vco, extracted core, runs drift, drift_ss_hot and drift_ff_cold below). The 250 MHz ripple on vdd_vco must stay under 4.78 mV for the specification's -45 dBc and under 2.69 mV for the stretch -50 dBc at every corner. At 1 mV the supply's spur lies about 20 dB above the pump's own (-77.2 to -86.8 dBc), so the oscillator supply sets the reference spur.

### Supply change after calibration

The calibration fixes the band. Afterwards the loop holds 8.0 GHz only while the lock voltage stays on the band's rising branch below the clamp, and a supply change moves the lock voltage by the pushing over the local gain. `make drift` runs bench vco at each end of 1.14 to 1.26 V and -40 to 125 C, calibrates the model at each end and moves the curves to every other end while the event-driven loop runs. It uses the nominal pump current and the filter at tt. Lock counts as kept when a lock voltage exists on the rising branch below the 0.95 V clamp at every point of the move, and the loop ends within 40 ppm after a 20 us ramp.

With the curves of each corner's process and passives, lock was kept in all 12 moves between the four ends. A calibration anywhere in the supply range therefore tolerates any later supply inside it, at either temperature end. The table gives the largest supply step at one temperature, beyond the 120 mV range by extrapolation along the straight line through the two measured ends, up to 360 mV. The second figure of each pair also keeps the lock voltage inside 0.30 to 0.85 V, the lock points at which the spur and static phase error are judged.

| Curves | Temperature | Rise after calibration at 1.14 V | Fall after calibration at 1.26 V |
|---|---|---|---|
| tt | -40 C | beyond +360 mV / beyond +360 mV | beyond -360 mV / -219 mV |
| tt | 125 C | +260 mV / +196 mV | -244 mV / -36 mV |
| ss_hot | -40 C | +324 mV / +212 mV | beyond -360 mV / -55 mV |
| ss_hot | 125 C | +216 mV / +150 mV | -328 mV / -58 mV |
| ff_cold | -40 C | beyond +360 mV / +337 mV | beyond -360 mV / -163 mV |
| ff_cold | 125 C | +222 mV / +176 mV | -242 mV / -61 mV |

The figures are from the model on bench vco curves (extracted oscillator core), runs drift, drift_ss_hot and drift_ff_cold (`make drift` with DRIFT_CORNER set to each corner, on commit 61ce0b2 with the bandgap bias). The lock voltage stays between 0.141 and 0.800 V in every move, and the nearest approach to a band end is 22.6 MHz, at ss_hot process after a calibration at 1.14 V and -40 C and a rise to 1.26 V. A fall of the supply takes the lock voltage under 0.30 V sooner than it did on the schematic oscillator, where steps of up to 104 mV kept it inside 0.30 to 0.85 V at every end. At tt process and 125 C a fall of 36 mV after a calibration at 1.26 V already does, and the lock voltage then settles at 0.166 V at 1.14 V. The loop stays locked there, but the spur and static phase error are judged at 0.30 and 0.85 V only. The bandwidth and phase margin that the drift runs print are at the pump's DC current, which applies only to large phase errors, and are not the loop's figures.

Design review R14 stays open, because the pushing that is not the varactors' own has not come down. Its drift margin rule, taken as 0.12 V of supply in either direction after calibration, still fails at ss_hot (79 MHz needed against 43 MHz to the 0.20 V tap), but a supply inside the range can only rise from 1.14 V, and that moves the lock point away from the 0.20 V tap.

## Noise

Random jitter and phase noise are estimates. The pump and bias noise comes from .noise runs at the lock point, the oscillator from an impulse-sensitivity transient of charge kicks on the tank and .noise of the tank at eight points of the cycle, and the filter resistor from its thermal noise. They are combined in the linear loop at the calibrated lock point at tt. The dividers and phase detector are left out.

| Source | Jitter, 10 kHz to 100 MHz | L at 10 kHz | L at 100 kHz | L at 1 MHz | L at 10 MHz | L at 100 MHz |
|---|---|---|---|---|---|---|
| Oscillator | 0.413 ps | -144.0 | -125.5 | -108.0 | -111.7 | -133.6 |
| Pump and bias | 0.077 ps | -120.9 | -120.9 | -119.9 | -127.3 | -163.0 |
| Filter resistor | 0.037 ps | -165.8 | -145.8 | -128.1 | -132.9 | -168.6 |
| Total | 0.422 ps | -120.9 | -119.6 | -107.7 | -111.5 | -133.6 |

Phase noise L is in dBc/Hz at 8.0 GHz and jitter is rms. The figures are from bench model at tt in run ci16 (extracted pfdcp and oscillator core, schematics, model estimate) at the calibrated lock point (band 5, code 4, 0.380 V), and doc/phase_noise_tt.png is drawn from the same run. The pump sets the phase noise in band and the oscillator above about 200 kHz. The tank's device noise has a flicker corner of 3.1 MHz, but the impulse sensitivity has a dc part of only -0.0146 against 0.365 rms, which puts the oscillator's 1/f^3 corner near 5 kHz. The pump and bias current noise reaches the filter only during the 120.8 ps reset overlap of each reference period.

![Phase noise by source at tt](phase_noise_tt.png)

## Power and area

The whole analog top draws 17.97 mW in lock at tt, and 14.76 and 22.34 mW at ss_hot and ff_cold (bench loop, transistor run, extracted pfdcp and oscillator core, run ci19). The split by block below comes from the block benches at tt on schematics in run ci9, before the oscillator core was drawn, each with its own load and drive, so it is an estimate of the shares.

| Block | Supply | Current | Power | Bench and condition |
|---|---|---|---|---|
| outbuf | vdd | 5.63 mA | 6.75 mW | outbuf, 150 fF per side |
| vco | vdd_vco | 3.06 mA | 3.67 mW | vco, band 3 at 0.55 V |
| cml_div2 | vdd | 2.20 mA | 2.65 mW | div, 8 GHz input |
| cml_div2_low | vdd | 1.56 mA | 1.87 mW | div, 8 GHz input |
| cml2cmos | vdd | 0.70 mA | 0.84 mW | div, 8 GHz input |
| tspc_div2 and tspc_div2_set, feedback chain (three) | vdd | 0.11 mA | 0.13 mW | div, 8 GHz input (run ci19) |
| pump of pfdcp | vdd | 1.00 mA | 1.20 mW | cp, code 11, idle |
| phase detector of pfdcp | vdd | 0.18 mA | 0.21 mW | cp, in lock |
| bias | vdd | 0.56 mA | 0.67 mW | cp, bandgap reference (run ci16) |
| lpf | vdd | under 1 nA | | cp |
| Sum | | | 17.99 mW | |

The two clock buffers and the four TSPC stages of the logic clocks are not measured alone. The pump is measured at code 11, while the loop locks at code 3 at tt.

Area is given as device area, the sum of gate, resistor body, MIM plate and pnp emitter areas with no wiring, wells or spacing, from the schematics by `make area` (scripts/block_area.py). pfdcp and the oscillator core are drawn. pfdcp's outline is 138.1 by 384.3 um (53,083 um2), 4.8 times its device area, and vco_core's is 130.5 by 287.6 um (37,527 um2), 16 times its device area, most of its height being the upright rppd row of the bank and the amplitude loop.

| Block | Instances | Device area, each | Of which cap_cmim | Source |
|---|---|---|---|---|
| pfdcp | 1 | 11,134 um2 (outline 53,083 um2) | 4,980 um2 | drawn layout, device area from the schematic |
| lpf | 1 | 26,662 um2 | 26,548 um2 | schematic, estimate |
| vco (vco_core and coil) | 1 | 2,342 um2 (core outline 37,527 um2) | 1,538 um2 | drawn core, device area from the schematic; coil not counted |
| bias | 1 | 2,036 um2, of which 180 um2 of pnp emitter | 100 um2 | schematic, estimate |
| outbuf | 1 | 531 um2 | 409 um2 | schematic, estimate |
| cml_div2 | 1 | 392 um2 | 300 um2 | schematic, estimate |
| cml_div2_low | 1 | 429 um2 | 300 um2 | schematic, estimate |
| cml2cmos | 1 | 106 um2 | 32 um2 | schematic, estimate |
| clkbuf | 2 | 5 um2 | 0 | schematic, estimate |
| tspc_div2 | 5 | 2 um2 | 0 | schematic, estimate |
| tspc_div2_set | 2 | 3 um2 | 0 | schematic, estimate |
| fumelo, all blocks | | 43,657 um2 | 34,206 um2 | |

C1 is eleven cap_cmim units of 48.2 by 48.2 um, 25,560 um2 in all, and sets the area of the filter. The coil is not a PDK device and is not counted. Its model assumes an octagon of 200 um across, whose square footprint alone is 40,000 um2.

## Phase detector and pump layout

The phase detector and pump are drawn as one cell, pfdcp, by layout/pfdcp.py on the PDK's PCells (doc/layout_pfdcp.png). The up sources with the replica's, and the down sinks with the replica's, the reference mirror and the tails, are placed in interdigitated unit arrays closed by dummies. Each of the four switch controls carries 5.3 to 5.7 fF of wiring. The cell passes the PDK's DRC and LVS (217 devices, 12 ports) and extracts with 4.0 pF of wiring in all (signoff/pfdcp.toml, run ci9).

The detector ends its pulses through a sense inverter on each flip-flop node and a NAND, so the reset follows the later edge by the same delay at any skew, and the later pulse stays at least 65 ps wide at ff_cold (doc/notes/pfdcp-late-pulse.rst). The stage that drives qdb is 1.1 times its up twin, because its wire in the drawn cell is longer.

## Bias reference

The bias block's current outputs (ib_cp, ib_vco, ib_div, ib_buf) are copies of a current-mode bandgap reference on the kit's vertical pnp (pnpMPA). Each branch carries Veb over rppd plus dVeb over rppd, an nMOS amplifier holds both branches level, and a start-up and a power-down follow the earlier core (doc/notes/bias-bandgap.rst). The product of pump current and filter resistor, which sets the bandwidth once the calibration has taken the oscillator gain in, is then a ratio of rppd values times a bandgap voltage. The fold reference, the clamp level and the top tap stay on the earlier core, a weak-inversion PTAT pair plus a VGS over rppd, whose temperature behaviour they were fitted to.

| Corner | ib_cp (uA) | Filter R (kOhm) | Icp R (mV) | Against tt | Earlier core, against tt |
|---|---|---|---|---|---|
| tt | 51.36 | 4.325 | 222.2 | +0.00% | +0.0% |
| ss_hot | 45.80 | 4.848 | 222.0 | -0.06% | +15.3% |
| ff_cold | 57.54 | 3.861 | 222.2 | +0.02% | -16.8% |
| ss_1v14_m40c | 46.72 | 4.711 | 220.1 | -0.93% | -36.0% |
| ff_1v14_125c | 56.35 | 3.972 | 223.8 | +0.75% | +26.8% |
| ss_hot_bcs | 55.91 | 3.972 | 222.1 | -0.03% | +3.3% |
| ff_cold_wcs | 46.99 | 4.711 | 221.4 | -0.36% | -20.7% |

ib_cp is bench cp's figure (run ci16 at the three corners, make crossings at the crossings, schematic bias). R is the filter resistor's rppd at the same corner, read in a deck of the bias block alone with the bench's diode loads (direct ngspice runs), which also gives the earlier core's column. Icp R stays within -0.93% and +0.75% of tt over the three corners and four crossings, where the earlier core spread by -36% to +27%, and the loop's bandwidth follows it (Crossings below). The bias block draws 0.556 mA at tt against 0.484 mA with the earlier core alone (bench cp, runs ci16 and ci14), the bandgap's two branches and amplifier.

An earlier version on npn13G2 (commit a80aa94) held Icp R as well, but bench cp could not find its operating points at ff_cold. With the pnp the same happened until bench cp reached every code along one continuous sweep instead of sixteen sweeps from scratch. Its two cold crossings with slow passives still lose points of that sweep and stand in signoff/pending (doc/notes/bias-cold-operating-point.rst).

## Oscillator core layout

The oscillator's devices other than the coil form the cell vco_core, drawn by layout/vco_core.py on the PDK's PCells (doc/layout_vco_core.png). The cell is mirrored about the tank's axis. The tank lines run on TopMetal1 from the coil's terminals at the top edge down through the cross-coupled pair, a common-centroid quad, and past the tail, the amplitude detectors, the coupling capacitors, the varactors and the padding to the bank, whose units stand in mirrored pairs. The slow nets cross under them on Metal3. The outline is 130.5 by 287.6 um (37,527 um2). The cell passes the PDK's DRC and LVS, and its extracted netlist (capacitance only, parallel fingers merged) is simulated in every bench that holds the oscillator. The coil stays a pi model (analog/coil.sp), and analog/vco.sp joins the two.

Extraction put 44.7 and 46.1 fF of wiring on outp and outn against the 30 fF per side of the schematic's estimate, and 19 to 36 fF on each switched node of the bank. Those loads sit behind the open switches and narrowed the range, which took the top of band 7 to 8.093 GHz at ff_cold before the band plan was re-centred. The bank capacitors were enlarged so that each bit switches what the schematic's bit did, and the padding was cut from 82 to 69 fingers a side (doc/notes/vco-extraction.rst). The amplitude detectors' divider capacitors were cut to 5 fF, because the drawn detector nodes carry about 13 fF each and had raised the amplitude at ff_cold to 0.60 V.

## Standby

Bench relock takes the whole deck (extracted pfdcp, the other blocks as schematics) from lock into standby on a controller edge, holds it, and wakes it, at 125 C at every corner, and then runs the relock model on what it measured. The held run gives the leakage of C1 and vctrl with the hold switch open and the supply power over a whole clk_ref4 cycle. The wake run starts the tank and both CML dividers from seeded current noise sized from their own .noise at the wake-up bias, because a noiseless transient never restarts a symmetric oscillator. It releases the divider reset 40 ns after run, not after the controller's 512 ns, to keep the run short. The restart is the time from run until the tank's amplitude stays within 5% and its frequency within 1000 ppm of their values before the release.

| Figure | Limit | tt | ss_hot | ff_cold | Unit |
|---|---|---|---|---|---|
| Supply power in standby, vdd and vdd_vco | at most 3000 | 1862.1 | 1496.1 | 2475.5 | uW |
| of which vdd_vco | | 459.8 | 297.1 | 809.0 | uW |
| Current leaving C1 through the open hold switch | | 1113 | 925 | 1581 | pA |
| Current leaving vctrl | | -3372 | -2758 | -4219 | pA |
| C1 droop over 100 us, linear | | 2.87 | 2.17 | 4.53 | mV |
| vctrl droop over 100 us, linear | | -144.7 | -111.0 | -196.2 | mV |
| Oscillator restart from a seeded noise start | | 15.82 | 26.87 | 8.72 | ns |
| Controller's wake-up wait over the restart | at least 2 | 32.36 | 19.06 | 58.72 | |
| Phase error at the first comparison, fb less ref | -1000 to 1000 | +233.1 | +280.4 | +195.8 | ps |
| Relock after 100 us of standby | at most 3 | 0.956 | 0.968 | 0.952 | us |

All figures are at 125 C from bench relock in run ci19 (extracted pfdcp and oscillator core, the other blocks as schematics). The limits on standby power, the wait and the first comparison are the project's own. A negative current flows into the node, so vctrl rises in standby. Opening the hold switch leaves vctrl 24 to 40 mV under C1, which raises the leakage from C1 to about 1 nA, so its droop is an upper bound. The sequencer releases the feedback chain about 0.45 ns after a reference edge, and the chain's two set stages make its first fb edge come about 3.5 ns after the release, so the phase detector, enabled on the same edge, first compares the next reference edge with an fb edge close to it. With every stage cleared in reset the first fb edge came 0.8 ns after the release, and the detector compared it with the next reference edge 2757.5 to 3082.1 ps early (run ci7), which took relock to 1.328 to 1.640 us. The relock model releases its dividers at the deck's first fb edge, and the bench fails unless the model's first comparison agrees with the deck's within 1 ps. doc/relock_tt.png shows the relock transient at tt.

## Controller implementation

The controller goes through the PDK's stock OpenROAD flow (bench flow, benches/flow.py, configured by flow/config.mk and constrained by flow/ctrl.sdc). clk_ref4 and clk_fb4 are two 62.5 MHz clocks, and every path between them passes a two-flop synchroniser or a request and acknowledge handshake whose data is held while its flag crosses, so those paths are bounded by one period without clock latency and hold is not checked across them. The flow repairs at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty together, and the bench times the routed block from the flow's extracted SPEF one Liberty at a time with a 5% derate.

Yosys reads the SystemVerilog with read_slang and maps for area against the 16 ns period of both clocks. Repair uses margins of 0.2 ns for setup and 0.05 ns for hold. The clock trees are built with clusters of 8 and a buffer every 100 um, and timing is repaired again after the tree with the constraints read anew. Cells fill 43% of the core with a free site on each side, on tracks of 0.48 by 0.42 um on Metal1 to Metal5, and the global router's capacity is derated by 0.3 (0.5 on Metal2). The bench also counts detailed-routing and antenna violations and runs the flow's own KLayout DRC on the final GDS.

| Figure | Specification | Value |
|---|---|---|
| Worst setup slack, slow and fast corners with 5% derate | at least 0 ns | 4.242 ns |
| Worst hold slack, slow and fast corners with 5% derate | at least 0 ns | 0.068 ns |
| Detailed-routing and antenna violations | 0 | 0 |
| Design-rule violations of the flow's DRC deck | 0 | 0 |
| Cell area | | 138,649 um2 |
| Cell count | | 10,492 (1,004 registers) |
| Block | | 603 um square |
| Density, fill included (Activ, Metal1 to Metal5) | at least 35% | 42.7%, 41.6 to 44.9% |

The figures come from run ci16 (bench flow, extracted), the densities from run dens_fill2 of the same configuration. Gaps of four sites or more between cells hold the kit's decaps, and flow/fill.py draws density fill on Activ outside the core, on Metal1 to Metal5 and on both top metals at the kit's filler rules, in KLayout on the merged cells, so that it sees every shape inside them. The stock merge places that fill into the block. The platform's own fill sees only the cells' abstracts and places no Activ, and with it the block missed eight global density rules (doc/notes/ctrl-flow.rst). The flow's own `make lvs` fails as installed and is not run. doc/ctrl_routed.png shows the routed block. The controller's function is checked by the logic bench and the reset test (section Operation), with 0 failures and 0 unknown outputs.

## Crossings

The crossings are the corners of the specification's ranges that the sign-off corners leave out: slow transistors, cold, at 1.14 V (ss_1v14_m40c), fast transistors, hot, at 1.14 V (ff_1v14_125c), and slow and fast transistors with the other extreme of the passives (ss_hot_bcs, ff_cold_wcs). `make crossings` runs every block's shortest bench at each, outside sign-off, and writes the README's crossings table. The runs of that table and of the figures below are of commit bb232a6, the bandgap bias with bench cp reloading before every analysis, and of commit e6b48a5 for bench cp (schematics, with the drawn and extracted pfdcp and oscillator core where noted). Bench pfdcp runs there without mismatch.

| Figure | ss_1v14_m40c | ff_1v14_125c | ss_hot_bcs | ff_cold_wcs | Bench | Source |
|---|---|---|---|---|---|---|
| Frequency range over all bands | 7.482 to 8.445 GHz | 7.587 to 8.386 GHz | 7.726 to 8.577 GHz | 7.324 to 8.282 GHz | vco | extracted core |
| Smallest oscillator gain in the window | 55.7 MHz/V | 69.5 MHz/V | 112.0 MHz/V | 115.4 MHz/V | vco | extracted core |
| Lowest tuning fold | 1.14 V | 0.910 V | 1.000 V | 1.067 V | vco | extracted core |
| Divider maximum frequency | 12 GHz | 12 GHz | 10 GHz | 12 GHz | div | schematic |
| Bias block output current (51.36 uA at tt) | 46.72 uA | 56.35 uA | 55.91 uA | 46.99 uA | cp | schematic |
| Pump up current kept at 0.85 V | not measured | 0.10% | 100% | not measured | cp | schematic |
| Net up current at the clamp | not measured | 834.6 nA | 121.6 nA | not measured | cp | schematic |
| Pump offset, worst of nine points | 11.11 ps | 321.1 ps at 0.85 V | 10.02 ps | 5.10 ps | cp_offset | extracted |
| Loop bandwidth, worst lock point | 4.14 to 4.59 MHz | 4.47 to 4.85 MHz | 4.35 to 4.72 MHz | 4.18 to 4.57 MHz | model | model |
| Phase margin, worst lock point | 60.9 deg | 60.8 deg | 60.9 deg | 60.9 deg | model | model |
| Reference spur, 0.30 / 0.85 V | -79.2 / -86.4 dBc | failed | -80.4 / -76.8 dBc | -87.1 / -91.0 dBc | pfdcp | extracted |
| Static phase error, 0.30 / 0.85 V | 0.71 / 4.82 ps | failed | 2.32 / 1.20 ps | 1.93 / 2.77 ps | pfdcp | extracted |
| Output buffer rows | met | met | met | met | outbuf | schematic |

At ff_1v14_125c the clamp trips under the 0.910 V fold, so the lock point of 0.85 V at which cp, cp_offset and pfdcp read the pump does not exist there, and the calibration keeps the loop under its 0.815 V top tap. Bench pfdcp rejected its 0.85 V run there and so gave no figure at that crossing. With the bandgap reference in the bias block the loop stays between 4.14 and 4.85 MHz at every crossing, where the earlier core gave 2.78 MHz at ss_1v14_m40c on the extracted oscillator core. At ss_1v14_m40c and ff_cold_wcs bench cp prints the bias currents and then loses an operating point along its code path, so its clamp rows are not measured there (doc/notes/bias-cold-operating-point.rst). The loop and relock were not run at the crossings. Each open case stands in signoff/pending.

## Plots

| Plot | Contents | Made by | Run |
|---|---|---|---|
| doc/tuning_tt.png, doc/tuning_ss_hot.png, doc/tuning_ff_cold.png | frequency against vctrl of each band | scripts/plot_tuning.py, as in `make curves` | bench vco at each corner, `make curves` on commit f34bc9a with the bandgap bias, extracted core |
| doc/lock_tt.png | phase error of the settling run and the transistor run at tt | `make lock` (scripts/plot_lock.py) | bench loop at tt in run ci16 |
| doc/phase_noise_tt.png | phase noise by source at tt | `make phase-noise` (scripts/plot_phase_noise.py) | bench model at tt in run ci16 |
| doc/layout_pfdcp.png | drawn pfdcp | `make layout-plot` (scripts/plot_layout.py) | build/layout/pfdcp.gds of this commit |
| doc/layout_vco_core.png | drawn oscillator core | `make layout-plot` (scripts/plot_layout.py) | build/layout/vco_core.gds of this commit |
| doc/relock_tt.png | relock transient at tt: the model's frequency error after wake-up and the whole deck's restart | `make relock-plot` (scripts/plot_relock.py) | bench relock at tt and 125 C in run ci16 |
| doc/ctrl_routed.png | routing layers of the routed controller | `make flow-plot` (scripts/plot_layout.py) | bench flow, run flow_cdc of the final RTL, before the decaps and the density fill, with the same routing |

## Bench run times

The CPU time of each bench in run ci19 is given in the README's run-time table, as the bench printed it (cpu_s, all ngspice runs of the bench, or every process of the flow, one thread an ngspice run). The faults reran bench model (filter_swap, 88 to 141 s a corner), bench cp_offset (pump_mirror, 161 to 180 s) and the logic bench, and signoff/pfdcp.toml ran its DRC, LVS, extraction, six runs of bench pfdcp and the pump_open fault. signoff/vco.toml ran its DRC, LVS, extraction and bench vco at the three corners. signoff starts its runs in the order of the rows that read them, the locked rows first, so the flow and the faults ran last.

The whole sign-off, faults and the configurations of both drawn cells included, took 248.5 CPU-minutes and 39.0 minutes of wall time on 8 cores in run ci19. The README's run-time section compares it with runs ci16 and ci17. Bench vco on the extracted core takes about as much CPU as on the schematic, because the extracted netlist's parallel fingers are merged before it is simulated (doc/notes/vco-extracted-cpu.rst). The runs before this work took 139.8 CPU-minutes and 26.8 minutes in run ci9 and 290.8 CPU-minutes and 47.9 minutes in run ci7, on machines that differed by more than two times in speed.

The runs made for this manual are listed below with their CPU. They ran on the decks and model of run ci6, with one CML divider stage, on one core each.

| Run | Folder | Benches | CPU (cpu_s) |
|---|---|---|---|
| blocks | build/blocks | vco, cp, div and outbuf at tt | 294, 424, 160 and 13 s |
| phase_noise | build/phase_noise | model at tt (`make phase-noise`) | 296 s |
| logic | build/logic | logic bench and reset test (`make logic`) | 96.8 s |
| drift | build/drift | vco at tt process at the four supply and temperature ends (`make drift`, commit 61ce0b2, extracted core) | 198.2, 194.1, 209.2 and 204.6 s |
| drift_ss_hot | build/drift_ss_hot | the same at ss_hot process and passives | 205.4, 197.5, 213.0 and 196.7 s |
| drift_ff_cold | build/drift_ff_cold | the same at ff_cold process and passives | 231.7, 224.6, 236.9 and 233.5 s |

The drift CPU is given for the ends 1.14 V and -40 C, 1.14 V and 125 C, 1.26 V and -40 C, and 1.26 V and 125 C, in that order.
