#!/usr/bin/env python3
"""Closed loop on transistors at one corner, run by signoff as bench loop."""

import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

root = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(root))

from fumelo import measure  # noqa: E402

f_ref = 250e6
divide = 32
f_target = f_ref * divide
period = 1 / f_ref
cycles = 48
lead = 20e-12
step = 1 / (f_target * 50)

# preset codes from the tt vco bench: band 4 holds 8.0 GHz near mid window
band_preset = 4
window = (0.20, 0.90)
loop_gain_target = 500e-6 * 150e6

t_release = 10.0e-9
t_settle = 8.0e-9
t_open = 16.0e-9
t_probe = 1.0e-9

deck_head = """\
* fumelo closed loop at {corner}
.include {header}
.include {netlist}
.include {root}/analog/fumelo.sp

* supplies and controls
vvdd vdd 0 {vdd}
vvddvco vdd_vco 0 {vdd}
ven en 0 {vdd}
vrun run 0 {vdd}
vhold hold 0 0
vcal cal 0 0
vtap0 tap0 0 0
vtap1 tap1 0 0
vband0 band0 0 {band0}
vband1 band1 0 {band1}
vband2 band2 0 {band2}
vicp0 icp0 0 {icp0}
vicp1 icp1 0 {icp1}
vicp2 icp2 0 {icp2}
vicp3 icp3 0 0
vrst div_rst 0 pwl(0 {vdd} {t_release} {vdd} {t_release_end} 0)
vpump pump_en 0 pwl(0 0 {t_pump} 0 {t_pump_end} {pump_level})

* reference, 50 ohm source with 50 ps edges
vrefsource refsource 0 pulse(0 {vdd} {t_ref} 50p 50p {ref_high} {period})
rrefsource refsource ref 50

x1 ref outp outn clk_ref4 clk_fb4 vctrl en run pump_en hold cal div_rst
+ band0 band1 band2 icp0 icp1 icp2 icp3 tap0 tap1 vdd vdd_vco 0 fumelo

* converter clock input
cloadp outp 0 150f
cloadn outn 0 150f

* preset control voltage, amplitude loop near its final state, small tank imbalance to start
.ic v(vctrl)={vctrl} v(x1.xlpf.nc)={vctrl} v(x1.xvco.x)=0.5
.ic v(x1.tankp)={kick_high} v(x1.tankn)={kick_low}
* a symmetric latch pair does not start dividing in a noiseless run
.ic v(x1.d4p)=1.1 v(x1.d4n)=0.9 v(x1.xdiv.mp)=1.1 v(x1.xdiv.mn)=0.9
.option method=trap
.tran {step} {t_stop} 0 {step}

.control
save v(x1.refp) v(x1.fb) v(vctrl) v(x1.tankp) v(x1.tankn) i(vvdd) i(vvddvco)
run
let tank = v(x1.tankp) - v(x1.tankn)
let supply = -(i(vvdd) + i(vvddvco)) * {vdd}
wrdata loop.txt v(x1.refp) v(x1.fb) v(vctrl)
wrdata tank.txt tank supply
.endc
.end
"""


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.exit(f"loop: {', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def icp_code(kvco):
    icp = loop_gain_target / kvco
    return int(np.clip(round((icp - 200e-6) / (500e-6 / 7)), 0, 7))


def simulate(env, name, band, vctrl, icp, t_stop, t_ref=None):
    vdd = float(env["SIGNOFF_VDD"])
    closed = t_ref is not None
    deck = deck_head.format(
        corner=env["SIGNOFF_CORNER"], header=env["SIGNOFF_HEADER"], netlist=env["SIGNOFF_NETLIST"], root=root,
        vdd=vdd, kick_high=vdd + 0.02, kick_low=vdd - 0.02, t_release=t_release, t_release_end=t_release + 50e-12,
        t_pump=1e-9, t_pump_end=1.05e-9, pump_level=vdd if closed else 0,
        t_ref=t_ref if closed else t_probe, ref_high=period / 2 - 50e-12, period=period,
        band0=vdd * (band & 1), band1=vdd * (band >> 1 & 1), band2=vdd * (band >> 2 & 1),
        icp0=vdd * (icp & 1), icp1=vdd * (icp >> 1 & 1), icp2=vdd * (icp >> 2 & 1),
        vctrl=vctrl, step=step, t_stop=t_stop)
    folder = Path(env["SIGNOFF_DIR"]) / name
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if result.returncode or bad:
        sys.exit(f"loop: ngspice failed in {folder}: {bad[:3] or result.returncode}")
    return folder


def tank_frequency(folder, start):
    tank = measure.read_wrdata(folder / "tank.txt", ["tank", "supply"])["tank"]
    t, v = tank
    keep = t >= start
    edges = measure.crossings(t[keep], v[keep], 0.0, "rise")
    if len(edges) < 20:
        sys.exit(f"loop: the oscillator gave {len(edges)} rising crossings after {start * 1e9:.1f} ns in {folder}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def open_loop(env, name, band, vctrl, icp, t_stop, start):
    folder = simulate(env, name, band, vctrl, icp, t_stop)
    return folder, tank_frequency(folder, start)


def preset(env):
    """Band, pump code and vctrl for 8.000 GHz, from short runs with the pump off.

    The probes read the tank before its amplitude loop has settled, which is close enough to pick
    the band. The trims read it from 8 ns, when it has settled, and the dividers start at 10 ns.
    """
    band, probes = band_preset, (0.45, 0.65)
    for attempt in range(4):
        low = open_loop(env, f"probe{attempt}a", band, probes[0], 4, 5e-9, 2.5e-9)[1]
        high = open_loop(env, f"probe{attempt}b", band, probes[1], 4, 5e-9, 2.5e-9)[1]
        kvco = (high - low) / (probes[1] - probes[0])
        if kvco <= 0:
            sys.exit(f"loop: tuning slope {kvco / 1e6:.1f} MHz/V in band {band}")
        vctrl = probes[0] + (f_target - low) / kvco
        print(f"band {band}: {low / 1e9:.4f} GHz at {probes[0]} V, {high / 1e9:.4f} GHz at {probes[1]} V, "
              f"kvco {kvco / 1e6:.1f} MHz/V, 8 GHz at {vctrl:.3f} V")
        if window[0] + 0.1 <= vctrl <= window[1] - 0.1:
            break
        move = 1 if vctrl > window[1] - 0.1 else -1
        if not 0 <= band + move <= 7:
            break
        band += move
    icp = icp_code(kvco)

    for attempt in range(3):
        folder, frequency = open_loop(env, f"trim{attempt}", band, vctrl, icp, t_open, t_settle)
        error = frequency - f_target
        print(f"trim {attempt}: {frequency / 1e9:.6f} GHz at {vctrl:.4f} V")
        if abs(error) < 0.2e6:
            break
        vctrl -= error / kvco
    return band, icp, kvco, vctrl, folder


def main():
    env = corner()
    band, icp, kvco, vctrl, folder = preset(env)

    # the open run gives the first fb edge and the delay of the reference buffer
    half = float(env["SIGNOFF_VDD"]) / 2
    waves = measure.read_wrdata(folder / "loop.txt", ["ref", "fb", "vctrl"])
    fb_edges = measure.crossings(*waves["fb"], half, "rise")
    ref_edges = measure.crossings(*waves["ref"], half, "rise")
    if not len(fb_edges) or not len(ref_edges):
        sys.exit(f"loop: no fb or ref edge at the phase detector in the open run {folder}")
    t_fb = fb_edges[0]
    ref_delay = ref_edges[0] - t_probe
    t_ref = t_fb - lead - ref_delay
    t_stop = t_ref + cycles * period + 0.5e-9
    print(f"first fb edge {t_fb * 1e9:.4f} ns, reference buffer {ref_delay * 1e12:.1f} ps; band {band}, icp code {icp}, vctrl {vctrl:.4f} V")

    closed = simulate(env, "closed", band, vctrl, icp, t_stop, t_ref)
    waves = measure.read_wrdata(closed / "loop.txt", ["ref", "fb", "vctrl"])
    ref_edges = measure.crossings(*waves["ref"], half, "rise")
    fb_edges = measure.crossings(*waves["fb"], half, "rise")
    ref_edges = ref_edges[ref_edges >= t_ref + ref_delay - period / 4]
    fb_edges = fb_edges[fb_edges >= t_ref + ref_delay - period / 2]
    errors = measure.phase_errors(ref_edges, fb_edges)
    for index, (edge, error) in enumerate(zip(ref_edges, errors)):
        print(f"cycle {index:2d} at {edge * 1e9:8.3f} ns: phase error {error * 1e12:8.2f} ps")

    supply = measure.read_wrdata(closed / "tank.txt", ["tank", "supply"])["supply"]
    t, power = supply
    keep = t >= t_stop - 10 * period
    power_mw = np.trapezoid(power[keep], t[keep]) / (t[keep][-1] - t[keep][0]) * 1e3

    print(f"start_phase_error_ps = {errors[0] * 1e12:.3f}")
    print(f"band = {band}")
    print(f"icp_code = {icp}")
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"vctrl_start_v = {vctrl:.4f}")
    print(f"vctrl_end_v = {waves['vctrl'][1][-1]:.4f}")
    print(f"freq_error_ppm = {abs(measure.freq_error_ppm(fb_edges, period, 10)):.3f}")
    print(f"phase_error_ps = {measure.phase_error_ps(ref_edges, fb_edges, 5):.3f}")
    print(f"power_mw = {power_mw:.3f}")
    print(f"cpu_s = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime:.0f}")


if __name__ == "__main__":
    main()
