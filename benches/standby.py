#!/usr/bin/env python3
import math
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from fumelo import characterise as ch  # noqa: E402
from fumelo import measure, wake  # noqa: E402
from fumelo.bench import report, wake_cycles  # noqa: E402

F_REF = 250e6
PERIOD = 1 / F_REF
F_TARGET = F_REF * 32
T_REF = 1e-9
EDGE = 50e-12
STANDBY_S = 100e-6

# The transients of the whole deck take 25 steps an oscillator cycle, half the loop bench's, to
# keep the bench near 300 s of CPU. Trap then runs the tank slow by about (w h)^2 / 12, 0.5%,
# and the first fb edge, a few oscillator cycles after the release, moves by a few ps.
STEP = 1 / (F_TARGET * 25)
QUIET_STEP = 50e-12

# a clk_ref4 edge switches the controller's register, whose output follows by the clock-to-output
# delay of sg13g2_dfrbp_1 in the typical library (0.1 ns clock slope, 23 fF)
CONTROL_DELAY = 0.25e-9

# entry run: dividers released early, standby on the controller edge behind the second
# reference edge, with clk_ref4's lag taken as 0.2 ns (156 to 263 ps measured)
ENTRY_RELEASE = 0.5e-9
ENTRY_EDGE = T_REF + PERIOD
ENTRY_LAG = 0.2e-9
ENTRY_AFTER = 5e-9
QUIET_PCT = 5.0

# wake run: the divider reset is released on the first reference edge this long after run, far
# sooner than the controller's wait, and the first comparison follows. At ss_hot the clocked
# tails' bias of both CML dividers rises for some 20 ns after run, and the second divider began
# to divide only 27.6 ns after run, so 21 ns was too short.
T_RUN = 0.2e-9
RELEASE_AFTER = 40e-9
NOISE_STEP = 25e-12
NOISE_SEED = 1


@dataclass
class Controls:
    """The controller's outputs as lists of (time, level) with levels 0 or 1."""
    run: list
    div_rst: list
    pump_en: list
    hold: list


STANDBY = dict(run=0, div_rst=1, pump_en=0, hold=1)
WAKE = dict(run=1, div_rst=1, pump_en=0, hold=1)


def steady(state):
    return Controls(**{name: [(0.0, level)] for name, level in state.items()})


def control_source(name, changes, vdd):
    level = changes[0][1]
    points = [f"0 {level * vdd:g}"]
    for time, new in changes[1:]:
        if new != level:
            points.append(f"{time:.6g} {level * vdd:g} {time + EDGE:.6g} {new * vdd:g}")
            level = new
    if len(points) == 1:
        return f"v{name} {name} 0 {level * vdd:g}\n"
    return f"v{name} {name} 0 pwl({' '.join(points)})\n"


def whole_deck(corner, title, band, code, controls, c1, vctrl, held=False):
    """The corner's whole deck under the controller's outputs, with C1 and vctrl starting at the
    given voltages, or held there by sources."""
    vdd = corner.vdd
    band_levels = ch.bits(band, 3, vdd)
    code_levels = ch.bits(code, 4, vdd)
    sources = "".join(control_source(name, getattr(controls, name), vdd)
                      for name in ("run", "div_rst", "pump_en", "hold"))
    if held:
        state = f"vholdc1 x1.xlpf.nc 0 dc {c1:.6f}\nvholdvctrl vctrl 0 dc {vctrl:.6f}\n"
    else:
        state = f".ic v(vctrl)={vctrl:.6f} v(x1.xlpf.nc)={c1:.6f}\n"
    return f"""{title}
.include {corner.header}
.include {corner.netlist}
.include {root}/analog/fumelo.sp
.include {root}/analog/vco.sp

* supplies and codes
vvdd vdd 0 {vdd}
vvddvco vdd_vco 0 {vdd}
ven en 0 {vdd}
vcal cal 0 0
vtap0 tap0 0 0
vtap1 tap1 0 0
vband0 band0 0 {band_levels[0]}
vband1 band1 0 {band_levels[1]}
vband2 band2 0 {band_levels[2]}
vicp0 icp0 0 {code_levels[0]}
vicp1 icp1 0 {code_levels[1]}
vicp2 icp2 0 {code_levels[2]}
vicp3 icp3 0 {code_levels[3]}

* controller outputs
{sources}
* reference, 50 ohm source with 50 ps edges
vrefsource refsource 0 pulse(0 {vdd} {T_REF:.6g} 50p 50p {PERIOD / 2 - 50e-12:.6g} {PERIOD:.6g})
rrefsource refsource ref 50

x1 ref outp outn clk_ref4 clk_fb4 vctrl en run pump_en hold cal div_rst
+ band0 band1 band2 icp0 icp1 icp2 icp3 tap0 tap1 vdd vdd_vco 0 fumelo

* converter clock input
cloadp outp 0 150f
cloadn outn 0 150f

{state}"""


def source_edge(index):
    """Mid-swing time of the reference source's rising edge."""
    return T_REF + index * PERIOD + 25e-12


# entry into standby

def entry_deck(corner, band, code, vctrl):
    """From the preset with the oscillator and dividers running into standby, all outputs on one
    controller edge, until the tank has decayed."""
    # The phase detector stays off. In lock it delivers only its reset overlap, and a preset
    # phase would cost an open run of its own.
    t_entry = ENTRY_EDGE + 25e-12 + ENTRY_LAG + CONTROL_DELAY
    controls = Controls(run=[(0.0, 1), (t_entry, 0)], div_rst=[(0.0, 1), (ENTRY_RELEASE, 0), (t_entry, 1)],
                        pump_en=[(0.0, 0)], hold=[(0.0, 0), (t_entry, 1)])
    vdd = corner.vdd
    deck = whole_deck(corner, f"* fumelo into standby at {corner.name}", band, code, controls, vctrl, vctrl) + f"""
* amplitude loop near its final state and a small tank imbalance to start from
.ic v(x1.xvco.xcore.x)=0.5 v(x1.tankp)={vdd + 0.02} v(x1.tankn)={vdd - 0.02}
.ic v(x1.d4p)=1.1 v(x1.d4n)=0.9 v(x1.xdiv.mp)=1.1 v(x1.xdiv.mn)=0.9
.ic v(x1.d2p)=1.1 v(x1.d2n)=0.9 v(x1.xdiv2.mp)=1.1 v(x1.xdiv2.mn)=0.9
.option method=trap
.tran {STEP:.4g} {t_entry + ENTRY_AFTER:.6g} 0 {STEP:.4g}
.control
save v(x1.fb) v(vctrl) v(x1.xlpf.nc) v(x1.tankp) v(x1.tankn)
run
let tank = v(x1.tankp) - v(x1.tankn)
wrdata entry.txt v(x1.fb) v(vctrl) v(x1.xlpf.nc) tank
.endc
.end
"""
    return deck, t_entry


def entry_figures(folder, vdd, t_entry):
    signals = measure.read_wrdata(folder / "entry.txt", ["fb", "vctrl", "c1", "tank"])
    t, tank = signals["tank"]
    times, peaks = ch.envelope(t, tank, 0.0)
    running = float(np.median(peaks[(times > t_entry - 2e-9) & (times < t_entry)]))
    left = float(np.max(np.abs(tank[t > t[-1] - 0.5e-9])))
    if left > QUIET_PCT / 100 * running:
        raise ValueError(f"the tank still swings {left * 1e3:.1f} mV of its {running * 1e3:.0f} mV "
                         f"{(t[-1] - t_entry) * 1e9:.1f} ns after standby")
    fb = measure.crossings(*signals["fb"], vdd / 2, "rise")
    if np.count_nonzero(fb < t_entry) < 1:
        raise ValueError("the feedback divider gave no edge before standby")
    late = fb[fb > t_entry + 1e-9]
    if late.size:
        raise ValueError(f"fb rises at {late[0] * 1e9:.3f} ns, after the divider reset")
    before = t_entry - 0.1e-9
    values = {}
    for name in ("c1", "vctrl"):
        t_node, v_node = signals[name]
        values[name] = (float(np.interp(before, t_node, v_node)), float(v_node[-1]))
    return running, left, values


# held state: leakage, capacitance, power and the tank's noise

def hold_deck(corner, band, code, c1, vctrl):
    """Standby with C1 and vctrl held by sources: their currents and the supplies at the operating
    point, their capacitance at 1 MHz, and the supplies over one whole clk_ref4 cycle."""
    vdd = corner.vdd
    t_stop = source_edge(4) + 0.5e-9
    return whole_deck(corner, f"* fumelo held in standby at {corner.name}", band, code, steady(STANDBY), c1, vctrl,
                      held=True) + f"""
.control
op
let leak_c1 = -i(vholdc1)
let leak_vctrl = -i(vholdvctrl)
let static_vdd = -i(vvdd) * {vdd}
let static_vddvco = -i(vvddvco) * {vdd}
echo "leak_c1_a = $&leak_c1"
echo "leak_vctrl_a = $&leak_vctrl"
echo "static_vdd_w = $&static_vdd"
echo "static_vddvco_w = $&static_vddvco"
alter @vholdc1[acmag] = 1
ac lin 1 1meg 1meg
let cap_c1 = -imag(i(vholdc1)) / (2 * pi * 1e6)
echo "cap_c1_f = $&cap_c1"
alter @vholdc1[acmag] = 0
alter @vholdvctrl[acmag] = 1
ac lin 1 1meg 1meg
let cap_vctrl = -imag(i(vholdvctrl)) / (2 * pi * 1e6)
echo "cap_vctrl_f = $&cap_vctrl"
alter @vholdvctrl[acmag] = 0
save v(clk_ref4) v(x1.fb) v(x1.tankp) v(x1.tankn) i(vvdd) i(vvddvco)
option method=trap
tran {QUIET_STEP:.4g} {t_stop:.6g} 0 {QUIET_STEP:.4g}
let tank = v(x1.tankp) - v(x1.tankn)
let power_vdd = -i(vvdd) * {vdd}
let power_vddvco = -i(vvddvco) * {vdd}
wrdata hold.txt v(clk_ref4) v(x1.fb) tank power_vdd power_vddvco
.endc
.end
"""


def noise_deck(corner, band, code, c1, vctrl):
    """Current noise into tankp, and into the CML dividers' outputs d4p and d2p, at the wake-up bias,
    with both nodes of each pair shorted to ground above a few kHz, so that neither the oscillator
    nor the dividers' latches can regenerate and each short carries the node's own noise."""
    return whole_deck(corner, f"* fumelo tank and divider noise at the wake-up bias at {corner.name}", band, code,
                      steady(WAKE), c1, vctrl, held=True) + f"""
vsensep x1.tankp shortp 0
cshortp shortp 0 1u
vsensen x1.tankn shortn 0
cshortn shortn 0 1u
vsensedp x1.d4p shortdp 0
cshortdp shortdp 0 1u
vsensedn x1.d4n shortdn 0
cshortdn shortdn 0 1u
vsensehp x1.d2p shorthp 0
cshorthp shorthp 0 1u
vsensehn x1.d2n shorthn 0
cshorthn shorthn 0 1u
htank sensetank 0 vsensep 1
hdivider sensedivider 0 vsensedp 1
hhalf sensehalf 0 vsensehp 1
vnoisein noisein 0 dc 0 ac 1
rnoisein noisein 0 1k
.control
noise v(sensetank) vnoisein lin 5 {0.95 * F_TARGET:.6g} {1.05 * F_TARGET:.6g}
setplot noise1
wrdata tank_noise.txt onoise_spectrum
destroy all
noise v(sensedivider) vnoisein lin 5 {0.475 * F_TARGET:.6g} {0.525 * F_TARGET:.6g}
setplot noise1
wrdata divider_noise.txt onoise_spectrum
destroy all
noise v(sensehalf) vnoisein lin 5 {0.2375 * F_TARGET:.6g} {0.2625 * F_TARGET:.6g}
setplot noise1
wrdata half_noise.txt onoise_spectrum
.endc
.end
"""


@dataclass
class Held:
    leak_c1: float
    leak_vctrl: float
    cap_c1: float
    cap_vctrl: float
    static_vdd: float
    static_vddvco: float
    power_vdd: float
    power_vddvco: float
    clock_lag: float
    tank_psd: float
    divider_psd: float
    half_psd: float


def held_state(corner, band, code, c1, vctrl):
    """Leakage, capacitance and power of the held state, the lag of clk_ref4 behind the reference
    source, and the tank's current noise at the wake-up bias."""
    folders = ch.simulate_all(corner, {"hold": hold_deck(corner, band, code, c1, vctrl),
                                       "tank_noise": noise_deck(corner, band, code, c1, vctrl)})
    values = ch.printed_values(folders["hold"])
    names = ["leak_c1_a", "leak_vctrl_a", "cap_c1_f", "cap_vctrl_f", "static_vdd_w", "static_vddvco_w"]
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"the hold deck printed no {', '.join(missing)}")

    vdd = corner.vdd
    signals = measure.read_wrdata(folders["hold"] / "hold.txt", ["clk", "fb", "tank", "vdd", "vddvco"])
    clock = measure.crossings(*signals["clk"], vdd / 2, "rise")
    if clock.size < 2:
        raise ValueError(f"clk_ref4 rose {clock.size} times in standby, two or more expected")
    if measure.crossings(*signals["fb"], vdd / 2, "rise").size:
        raise ValueError("fb rises in standby")
    swing = float(np.max(np.abs(signals["tank"][1])))
    if swing > 1e-3:
        raise ValueError(f"the tank swings {swing * 1e3:.2f} mV in standby")
    # the first edge comes 9 ps early from the operating point, so the lag is taken on the last
    index = np.round((clock - T_REF - 25e-12) / PERIOD)
    lag = clock[-1] - source_edge(index[-1])
    if not 0 < lag < PERIOD / 2:
        raise ValueError(f"clk_ref4 follows the reference source by {lag * 1e12:.1f} ps")
    power = {name: wake.mean_power(*signals[name], clock, 1) for name in ("vdd", "vddvco")}

    _, tank_psd = ch.read_noise(folders["tank_noise"] / "tank_noise.txt")
    _, divider_psd = ch.read_noise(folders["tank_noise"] / "divider_noise.txt")
    _, half_psd = ch.read_noise(folders["tank_noise"] / "half_noise.txt")
    return Held(values["leak_c1_a"], values["leak_vctrl_a"], values["cap_c1_f"], values["cap_vctrl_f"],
                values["static_vdd_w"], values["static_vddvco_w"], power["vdd"], power["vddvco"], float(lag),
                float(np.min(tank_psd)), float(np.min(divider_psd)), float(np.min(half_psd)))


# wake-up

def noise_source(name, node, psd, seed, t_stop):
    """Seeded current into node, independent samples joined by straight lines, whose density
    stays at or under the node's own."""
    sigma = wake.seed_sigma(psd, NOISE_STEP)
    times, values = wake.seeded_noise(seed, sigma, NOISE_STEP, t_stop)
    values[-1] = 0.0
    points = " ".join(f"{time:.6g} {value:.5g}" for time, value in zip(times, values))
    return sigma, f"{name} 0 {node} pwl(" + "\n+ ".join(textwrap.wrap(points, 100)) + ")\n"


def release_time(clock_lag):
    """The first controller edge, behind a reference edge, at least RELEASE_AFTER after run."""
    index = math.ceil((T_RUN + RELEASE_AFTER - T_REF - 25e-12 - clock_lag - CONTROL_DELAY) / PERIOD)
    return source_edge(index) + clock_lag + CONTROL_DELAY


def wake_deck(corner, band, code, c1, vctrl, held):
    t_release = release_time(held.clock_lag)
    controls = Controls(run=[(0.0, 0), (T_RUN, 1)], div_rst=[(0.0, 1), (t_release, 0)],
                        pump_en=[(0.0, 0), (t_release, 1)], hold=[(0.0, 1), (t_release, 0)])
    sigma, tank_source = noise_source("itanknoise", "x1.tankp", held.tank_psd, NOISE_SEED, t_release)
    _, divider_source = noise_source("idividernoise", "x1.d4p", held.divider_psd, NOISE_SEED + 1, t_release)
    _, half_source = noise_source("ihalfnoise", "x1.d2p", held.half_psd, NOISE_SEED + 2, t_release)
    t_stop = t_release + PERIOD + 0.6e-9
    deck = whole_deck(corner, f"* fumelo wake-up at {corner.name}", band, code, controls, c1, vctrl) + f"""
* seeded noise into the tank and the dividers' latches up to the release
{tank_source}{divider_source}{half_source}
.option method=trap
.tran {STEP:.4g} {t_stop:.6g} 0 {STEP:.4g}
.control
save v(x1.refp) v(x1.fb) v(pump_en) v(vctrl) v(x1.xlpf.nc) v(x1.tankp) v(x1.tankn) v(x1.c2g)
run
let tank = v(x1.tankp) - v(x1.tankn)
wrdata wake.txt v(x1.refp) v(x1.fb) v(pump_en) v(vctrl) v(x1.xlpf.nc) tank v(x1.c2g)
.endc
.end
"""
    return deck, t_release, sigma


@dataclass
class Wake:
    restart: float
    amplitude: float
    frequency: float
    slope: float
    first_phase: float
    release_lead: float
    t_release: float
    sigma: float
    start: float
    dividing: float
    folder: Path


def wake_up(corner, band, code, c1, vctrl, held, name="wake"):
    """Restart time, and the phase error of the first comparison after the divider reset is
    released, from the held state."""
    deck, t_release, sigma = wake_deck(corner, band, code, c1, vctrl, held)
    folder = ch.simulate(corner, name, deck)
    vdd = corner.vdd
    signals = measure.read_wrdata(folder / "wake.txt", ["refp", "fb", "pump_en", "vctrl", "c1", "tank", "c2g"])
    t, tank = signals["tank"]

    # the CML dividers must be dividing when the reset is released
    divided = measure.crossings(*signals["c2g"], vdd / 2, "rise")
    divided = divided[divided < t_release]
    if np.count_nonzero(divided > t_release - 2e-9) < 3:
        raise ValueError(f"c2g rose {np.count_nonzero(divided > t_release - 2e-9)} times in the 2 ns before the "
                         "release, about 4 expected")
    gaps = np.nonzero(np.diff(divided) > 0.75e-9)[0]
    dividing = float(divided[gaps[-1] + 1] if gaps.size else divided[0])

    times, peaks = ch.envelope(t, tank, T_RUN)
    start = float(np.max(peaks[times < T_RUN + 0.5e-9]))

    restart, amplitude, frequency, slope = wake.restart_time(t, tank, T_RUN, t_release)
    enable = measure.crossings(*signals["pump_en"], vdd / 2, "rise")
    if enable.size != 1:
        raise ValueError(f"pump_en rose {enable.size} times")
    ref = measure.crossings(*signals["refp"], vdd / 2, "rise")
    fb = measure.crossings(*signals["fb"], vdd / 2, "rise")
    if np.any(fb < enable[0]):
        raise ValueError(f"fb rose at {fb[0] * 1e9:.3f} ns, before the divider reset was released")
    first = wake.first_comparison(ref, fb, enable[0], PERIOD)
    lead = float(ref[ref > enable[0]][0] - enable[0])
    return Wake(restart, amplitude, frequency, slope, first, lead, t_release, sigma, start, dividing - T_RUN,
                folder)


# bench

def standby_sequence(corner, band, code, lock):
    """Whole deck from lock into standby, held, and woken after STANDBY_S; prints its figures."""
    vdd = corner.vdd
    print(f"preset band {band}, code {code}, vctrl {lock:.4f} V (calibration at {corner.temp:g} C)")

    # into standby
    deck, t_entry = entry_deck(corner, band, code, lock)
    running, left, entry = entry_figures(ch.simulate(corner, "entry", deck), vdd, t_entry)
    c1_held, vctrl_held = entry["c1"][1], entry["vctrl"][1]
    print(f"standby at {t_entry * 1e9:.3f} ns: tank {running * 1e3:.0f} mV before, {left * 1e3:.2f} mV "
          f"{ENTRY_AFTER * 1e9:.1f} ns after; C1 {entry['c1'][0]:.5f} to {c1_held:.5f} V, vctrl "
          f"{entry['vctrl'][0]:.5f} to {vctrl_held:.5f} V")

    # held state
    held = held_state(corner, band, code, c1_held, vctrl_held)
    droop_c1 = wake.droop(held.leak_c1, held.cap_c1, STANDBY_S)
    droop_vctrl = wake.droop(held.leak_vctrl, held.cap_vctrl, STANDBY_S)
    power = held.power_vdd + held.power_vddvco
    print(f"held: C1 {held.cap_c1 * 1e12:.2f} pF and vctrl {held.cap_vctrl * 1e12:.3f} pF at 1 MHz; leakage "
          f"{held.leak_c1 * 1e12:.2f} pA from C1 and {held.leak_vctrl * 1e12:.2f} pA from vctrl at {corner.temp:g} C")
    print(f"standby supplies over a whole clk_ref4 cycle: vdd {held.power_vdd * 1e6:.1f} uW, vdd_vco "
          f"{held.power_vddvco * 1e6:.2f} uW (operating point {held.static_vdd * 1e6:.1f} and "
          f"{held.static_vddvco * 1e6:.2f} uW); clk_ref4 {held.clock_lag * 1e12:.0f} ps behind the reference source")

    # wake-up from the held voltages after the standby time
    c1_wake = c1_held - droop_c1
    vctrl_wake = vctrl_held - droop_vctrl
    woken = wake_up(corner, band, code, c1_wake, vctrl_wake, held)
    wait = wake_cycles() * 4 * PERIOD
    print(f"current noise at the wake-up bias {held.tank_psd * 1e24:.1f} pA^2/Hz into tankp and "
          f"{held.divider_psd * 1e24:.1f} and {held.half_psd * 1e24:.1f} pA^2/Hz into d4p and d2p; tank seed "
          f"{woken.sigma * 1e6:.2f} uA rms every {NOISE_STEP * 1e12:.0f} ps (seeds {NOISE_SEED} to {NOISE_SEED + 2}), which leaves the tank at "
          f"{woken.start * 1e6:.0f} uV in the first 0.5 ns after run")
    print(f"wake-up from C1 {c1_wake:.5f} V and vctrl {vctrl_wake:.5f} V: restart {woken.restart * 1e9:.2f} ns to "
          f"{woken.amplitude * 1e3:.0f} mV and {woken.frequency / 1e9:.5f} GHz, the frequency moving "
          f"{woken.slope * 1e-9:+.0f} ppm/ns at the release")
    print(f"the CML dividers divide steadily from {woken.dividing * 1e9:.2f} ns after run")
    print(f"the divider reset is released {(woken.t_release - T_RUN) * 1e9:.2f} ns after run, in place of the "
          f"controller's {wake_cycles()} clk_ref4 cycles ({wait * 1e9:.0f} ns), to keep the run short; the first "
          f"ref edge follows the release by {woken.release_lead * 1e9:.3f} ns")
    print(f"first comparison: fb {'after' if woken.first_phase > 0 else 'before'} ref by "
          f"{abs(woken.first_phase) * 1e12:.0f} ps")

    print(f"band = {band}")
    print(f"icp_code = {code}")
    report("vctrl_preset_v", lock, 4)
    report("entry_c1_mv", (c1_held - entry["c1"][0]) * 1e3)
    report("entry_vctrl_mv", (vctrl_held - entry["vctrl"][0]) * 1e3)
    report("leak_c1_pa", held.leak_c1 * 1e12, 2)
    report("leak_vctrl_pa", held.leak_vctrl * 1e12, 2)
    report("c1_pf", held.cap_c1 * 1e12)
    report("cvctrl_pf", held.cap_vctrl * 1e12)
    report("droop_c1_mv", droop_c1 * 1e3)
    report("droop_vctrl_mv", droop_vctrl * 1e3)
    report("power_vdd_uw", held.power_vdd * 1e6, 1)
    report("power_vddvco_uw", held.power_vddvco * 1e6, 2)
    report("power_uw", power * 1e6, 1)
    report("tank_noise_pa2_hz", held.tank_psd * 1e24, 2)
    report("divider_noise_pa2_hz", held.divider_psd * 1e24, 2)
    report("half_noise_pa2_hz", held.half_psd * 1e24, 2)
    report("restart_ns", woken.restart * 1e9, 2)
    report("dividing_ns", woken.dividing * 1e9, 2)
    report("release_ns", (woken.t_release - T_RUN) * 1e9, 2)
    report("wait_ns", wait * 1e9, 0)
    report("wake_margin", wait / woken.restart, 2)
    report("first_phase_ps", woken.first_phase * 1e12, 1)
    return held, woken
