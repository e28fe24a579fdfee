import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from fumelo import measure, netlist
from fumelo.model.nonlinear import Loop

ROOT = Path(__file__).resolve().parents[1]
ANALOG = ROOT / "analog"
F_TARGET = 8.0e9
RUN_CPU_S = {}


class SimulationError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    header: str
    netlist: str
    folder: Path
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls, environ=os.environ):
        names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD",
                 "SIGNOFF_TEMP"]
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise SimulationError(f"{', '.join(missing)} not set; run through signoff")
        reference_mhz(environ)
        return cls(environ["SIGNOFF_CORNER"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"],
                   Path(environ["SIGNOFF_DIR"]), float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"]))


def reference_mhz(environ=os.environ):
    """The reference rate that a row asks for, 250 MHz where it is unset. Only the 250 MHz loop
    is built, so any other rate stops the bench rather than judge that loop as another mode."""
    text = environ.get("SIGNOFF_REF_MHZ", "250")
    try:
        rate = float(text)
    except ValueError:
        raise SimulationError(f"SIGNOFF_REF_MHZ={text!r} is not a number") from None
    if rate != 250:
        raise SimulationError(f"reference rate {text} MHz is not built; only the 250 MHz mode is")
    return rate


def merged(corner):
    """The corner with its netlist's parallel transistors of one size merged into m-devices. The
    drawn unit arrays extract as one transistor per unit, three times the devices of the schematic,
    and every deck that holds them runs about three times slower."""
    target = netlist.merge_file(corner.netlist, corner.folder / "merged.spice")
    return replace(corner, netlist=str(target))


def workers():
    return max(1, len(os.sched_getaffinity(0)))


# running ngspice

def simulate(corner, name, deck):
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    RUN_CPU_S[name] = usage.ru_utime + usage.ru_stime
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines()
           if line.lower().lstrip().startswith(("error", "fatal"))
           or "timestep too small" in line.lower() or "simulation interrupted" in line.lower()]
    if process.returncode or bad:
        raise SimulationError(f"ngspice failed in {folder}: {'; '.join(bad[:3]) or f'exit {process.returncode}'}")
    return folder


# A deck normally finds its operating point by Newton iteration with gmin and source stepping, and
# its figures move by some hundredths of a picosecond with the state that another start leaves in
# floating nodes, so that start is kept wherever it works. Where it fails (the pump's decks at the
# cold crossings) the deck runs once more from a transient operating point, 2 us in 10 ns steps with
# the supplies ramped over 1 us.
POWER_UP = "optran 0 0 0 10n 2u 1u"
OPERATING_POINT_FAILED = "operating point could not be simulated"


def powered_up_deck(text):
    """The deck with its operating point taken from a power-up transient."""
    lines = text.splitlines(keepends=True)
    runs = [index for index, line in enumerate(lines) if line.split()[:1] == ["tran"]]
    if len(runs) != 1:
        raise ValueError(f"deck has {len(runs)} tran lines, 1 expected")
    indent = lines[runs[0]][:len(lines[runs[0]]) - len(lines[runs[0]].lstrip())]
    lines.insert(runs[0], f"{indent}{POWER_UP}\n")
    return "".join(lines)


def simulate_with_fallback(corner, name, deck):
    """Run the deck, and once more from a power-up transient if its operating point failed."""
    try:
        return simulate(corner, name, deck)
    except SimulationError:
        log = corner.folder / name / "run.log"
        if OPERATING_POINT_FAILED not in log.read_text(errors="replace"):
            raise
        log.rename(log.with_name("run_source_stepping.log"))
    print(f"{name}: operating point failed with source stepping, run again from a power-up transient")
    return simulate(corner, name, powered_up_deck(deck))


def simulate_all(corner, decks):
    with ThreadPoolExecutor(max_workers=min(workers(), max(1, len(decks)))) as pool:
        futures = {name: pool.submit(simulate_with_fallback, corner, name, deck) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def printed_values(folder):
    values = {}
    for line in (Path(folder) / "run.log").read_text(errors="replace").splitlines():
        parts = line.split("=")
        if len(parts) != 2:
            continue
        name, value = parts[0].strip(), parts[1].split()
        if not name.isidentifier() or not value:
            continue
        try:
            values[name] = float(value[0])
        except ValueError:
            continue
    return values


def defined_cells(netlist):
    names = set()
    for line in Path(netlist).read_text(errors="replace").lower().splitlines():
        fields = line.split()
        if len(fields) > 1 and fields[0] == ".subckt":
            names.add(fields[1])
    return names


def deck_head(corner, title, cells=()):
    """Models and netlist, and the schematics of the named cells that the netlist lacks. The pump
    and detector alone come from their schematics once the drawn pfdcp stands in for them, and
    vco, never a cell, joins the netlist's vco_core and coil."""
    missing = [name for name in cells if name not in defined_cells(corner.netlist)]
    return f"{title}\n" + "".join(f".include {path}\n" for path in
                                  [corner.header, corner.netlist] + [ANALOG / f"{name}.sp" for name in missing])


def bits(code, count, vdd):
    return [vdd * (code >> bit & 1) for bit in range(count)]


# oscillator

def tank_wire_loads():
    """The top level's wire loads on the tank, so that a lone oscillator runs at the loop's frequency."""
    loads = {}
    for line in (ROOT / "analog" / "fumelo.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0] in ("cw_tankp", "cw_tankn"):
            loads[fields[1]] = fields[3]
    if set(loads) != {"tankp", "tankn"}:
        raise SimulationError("analog/fumelo.sp has no cw_tankp and cw_tankn wire loads")
    return loads


def tank_surroundings():
    """The bias block feeding the oscillator and the tank's loads, as in the chip."""
    loads = tank_wire_loads()
    return f"""* bias block and the pump's bias diode
xbias vdd 0 0 vtap vclamp ibcp ibias ibdiv ibbuf vdd vdd_vco 0 bias
xdcp ibcp ibcp 0 0 sg13_lv_nmos w=6u l=3u m=7

* tank loads
xdiv outp outn divp divn vdd ibdiv vdd 0 cml_div2
xdref2 ibdiv ibdiv 0 0 sg13_lv_nmos w=1.75u l=0.13u
xbuf outp outn bufp bufn vdd ibbuf vdd 0 outbuf
cdivp divp 0 10f
cdivn divn 0 10f
cbufp bufp 0 150f
cbufn bufn 0 150f
cw_tankp outp 0 {loads["tankp"]}
cw_tankn outn 0 {loads["tankn"]}
"""


def oscillator_deck(corner, band, vctrl, t_stop, step, kicks=(), kick_charge=0.0, save_nodes=False):
    """vctrl is a constant or a list of (time, voltage) points."""
    vdd = corner.vdd
    if np.isscalar(vctrl):
        source = f"dc {vctrl}"
    else:
        source = "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in vctrl) + ")"
    band_lines = "\n".join(f"vb{bit} band{bit}_drive 0 {level}\nrb{bit} band{bit}_drive band{bit} 1k"
                           for bit, level in enumerate(bits(band, 3, vdd)))
    kick_lines = ""
    if kicks:
        points = ["0 0"]
        for time in kicks:
            points.append(f"{time - 1e-12:.6g} 0 {time:.6g} {kick_charge / 1e-12:.6g} {time + 1e-12:.6g} 0")
        kick_lines = "* charge kicks into one tank node, 2 ps triangles\nikick 0 outp pwl(" + " ".join(points) + ")\n"
    saves = "v(outp) v(outn) v(vctrl)"
    if save_nodes:
        saves += " v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.tail) v(xdut.xcore.x) v(xdut.xcore.vb)"
    return deck_head(corner, f"* oscillator, band {band}", ["vco"]) + f"""
xdut outp outn vctrl band0 band1 band2 run ibias vdd_vco 0 vco
vvco vdd_vco 0 {vdd}
vsup vdd 0 {vdd}
vctl vctrl 0 {source}
{band_lines}
vrun run_drive 0 {vdd}
rrun run_drive run 1k

{tank_surroundings()}
{kick_lines}
.ic v(outp)={vdd + 0.02} v(outn)={vdd - 0.02} v(xdut.xcore.x)=0.5
.option method=trap
.tran {step:.4g} {t_stop:.6g} 0 {step:.4g}
.control
save {saves}
run
let vdiff = v(outp) - v(outn)
wrdata osc.txt vdiff v(vctrl)
{"wrdata nodes.txt v(outp) v(outn) v(xdut.xcore.g1) v(xdut.xcore.g2) v(xdut.xcore.tail) v(xdut.xcore.x) v(xdut.xcore.vb)" if save_nodes else ""}
.endc
.end
"""


def cycle_frequency(t, vdiff, start=0.0):
    """Frequency of every cycle from rising zero crossings, at the cycle's middle."""
    t = np.asarray(t, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    keep = t >= start
    edges = measure.crossings(t[keep], vdiff[keep], 0.0, "rise")
    if edges.size < 3:
        raise ValueError(f"{edges.size} rising crossings after {start * 1e9:.2f} ns")
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def ramp_curve(times, freq, t_vctrl, vctrl, start, stop, cycles=8):
    """Average the cycle frequencies of a slow ramp in groups of cycles; returns vctrl, frequency."""
    times = np.asarray(times, dtype=float)
    freq = np.asarray(freq, dtype=float)
    inside = (times >= start) & (times <= stop)
    times, freq = times[inside], freq[inside]
    groups = times.size // cycles
    if groups < 2:
        raise ValueError(f"{times.size} cycles between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    times = times[:groups * cycles].reshape(groups, cycles)
    periods = 1.0 / freq[:groups * cycles].reshape(groups, cycles)
    middle = times.mean(axis=1)
    return np.interp(middle, t_vctrl, vctrl), cycles / periods.sum(axis=1)


def settled_frequency(t, vdiff, start, stop=None):
    t = np.asarray(t, dtype=float)
    keep = (t >= start) if stop is None else (t >= start) & (t <= stop)
    edges = measure.crossings(t[keep], np.asarray(vdiff)[keep], 0.0, "rise")
    if edges.size < 12:
        raise ValueError(f"{edges.size} rising crossings from {start * 1e9:.2f} ns, 12 needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


# charge pump

def pump_deck(corner, codes, vclamp_tap=0, sweep_step=0.01):
    vdd = corner.vdd
    runs = []
    for code in codes:
        levels = bits(code, 4, vdd)
        alters = "\n".join(f"alter vc{bit} dc={level}" for bit, level in enumerate(levels))
        runs.append(f"""{alters}
alter vup dc={vdd}
alter vupb dc=0
alter vdn dc=0
alter vdnb dc={vdd}
dc vout 0 {vdd} {sweep_step:g}
let iup = i(vout)
wrdata up{code}.txt iup
alter vup dc=0
alter vupb dc={vdd}
alter vdn dc={vdd}
alter vdnb dc=0
dc vout 0 {vdd} {sweep_step:g}
let idn = -i(vout)
wrdata down{code}.txt idn
""")
    return deck_head(corner, "* charge pump currents over the output voltage", ["cp"]) + f"""
vdd vdd 0 {vdd}
xbias vdd 0 0 vtap vclamp ib_cp ib_vco ib_div ib_buf vdd vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u m=7
xddiv ib_div ib_div 0 0 sg13_lv_nmos w=4u l=2u m=7
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=2u m=7
xcp up upb dn dnb c0 c1 c2 c3 ib_cp vclamp out vdd 0 cp
vout out 0 0.5
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
.control
{"".join(runs)}
.endc
.end
"""


def read_sweep(path, name):
    sweep, value = measure.read_wrdata(path, [name])[name]
    return sweep, value


# filter seen from vctrl

def filter_deck(corner, band, code, vctrl):
    vdd = corner.vdd
    band_levels = bits(band, 3, vdd)
    code_levels = bits(code, 4, vdd)
    return deck_head(corner, "* loop filter, oscillator wells and pump output seen from vctrl", ["cp", "vco"]) + f"""
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd}
xbias vdd 0 0 vtap vclamp ib_cp ib_vco ib_div ib_buf vdd vdd_vco 0 bias
xdiv tankp tankn divp divn vdd ib_div vdd 0 cml_div2
xdref2 ib_div ib_div 0 0 sg13_lv_nmos w=1.75u l=0.13u
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=2u m=7
cdivp divp 0 10f
cdivn divn 0 10f
xlpf vctrl vtap 0 0 vdd 0 lpf
xvco tankp tankn vctrl b0 b1 b2 vdd ib_vco vdd_vco 0 vco
xcp 0 vdd 0 vdd c0 c1 c2 c3 ib_cp vclamp vctrl vdd 0 cp
vb0 b0 0 {band_levels[0]}
vb1 b1 0 {band_levels[1]}
vb2 b2 0 {band_levels[2]}
vc0 c0 0 {code_levels[0]}
vc1 c1 0 {code_levels[1]}
vc2 c2 0 {code_levels[2]}
vc3 c3 0 {code_levels[3]}
* bias through 100 kH, so that leakage at 125 C cannot move vctrl while the choke stays open
* at every frequency of the fit
vset vset 0 {vctrl}
lset vset vctrl 100k
iac 0 vctrl dc 0 ac 1
.ac dec 20 1k 10g
.control
run
let zr = real(v(vctrl))
let zi = imag(v(vctrl))
wrdata filter.txt zr zi
.endc
.end
"""


def filter_admittance(r_ohm, c1_f, c2_f, g_s, freq):
    s = 2j * np.pi * np.asarray(freq)
    return s * c2_f + g_s + 1.0 / (r_ohm + 1.0 / (s * c1_f))


def fit_filter(freq, impedance, band=(1e4, 1e9)):
    """R, C1, C2 and a shunt conductance from the impedance seen at vctrl."""
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.shape != impedance.shape or freq.size < 8:
        raise ValueError("impedance needs at least eight frequencies")
    if not np.all(np.isfinite(impedance)) or np.any(impedance == 0):
        raise ValueError("impedance holds zero, NaN or infinite values")
    keep = (freq >= band[0]) & (freq <= band[1])
    freq, admittance = freq[keep], 1.0 / impedance[keep]
    if freq.size < 8:
        raise ValueError("fewer than eight frequencies inside the fit band")

    # start from the asymptotes: C1 + C2 low, C2 high, R from the real part between
    omega = 2 * np.pi * freq
    c_low = admittance.imag[0] / omega[0]
    c_high = admittance.imag[-1] / omega[-1]
    peak = np.argmax(admittance.real)
    c1 = max(c_low - c_high, 1e-15)
    r = max(1.0 / max(admittance.real[peak], 1e-12), 1.0)
    lower = np.log([1.0, 1e-16, 1e-17, 1e-18])
    upper = np.log([1e9, 1e-9, 1e-9, 1e-2])
    start = np.clip(np.log([r, c1, max(c_high, 1e-16), 1e-12]), lower + 1e-6, upper - 1e-6)

    def residual(x):
        model = filter_admittance(*np.exp(x), freq)
        error = np.log(model / admittance)
        return np.concatenate([error.real, error.imag])

    result = least_squares(residual, start, bounds=(lower, upper), method="trf", max_nfev=4000)
    r_ohm, c1_f, c2_f, g_s = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x))))
    if not result.success or worst > 0.10:
        raise ValueError(f"filter fit misses the impedance by {worst * 100:.1f}%")
    return r_ohm, c1_f, c2_f, g_s


# phase detector and pump: reset overlap and charge against input skew

def detector_deck(corner, code, vctrl, skews):
    """Phase detector and pump behind the input buffers, out held at vctrl. For every skew of fb
    against ref (positive: fb later) it prints the net charge of the fourth reference cycle and
    the widths of its up and down pulses."""
    vdd = corner.vdd
    runs = []
    for index, skew in enumerate(skews):
        runs.append(f"""alter @vfb[pulse] = [ 0 {vdd} {1e-9 + skew:.6g} 50p 50p {2e-9 - 50e-12:.6g} 4n ]
tran 10p 17n
meas tran wup trig v(xdut.up) val={vdd / 2} rise=4 targ v(xdut.up) val={vdd / 2} fall=4
meas tran wdn trig v(xdut.dn) val={vdd / 2} rise=4 targ v(xdut.dn) val={vdd / 2} fall=4
meas tran qnet integ i(vout) from=12.5n to=16.5n
echo "skew_s{index} = {skew:.6g}"
echo "up_s{index} = $&wup"
echo "down_s{index} = $&wdn"
echo "charge_c{index} = $&qnet"
destroy all
""")
    return deck_head(corner, "* phase detector and pump charge against input skew", ["pfdcp"]) + \
        detector_circuit(vdd, code, vctrl, f"pulse(0 {vdd} 1n 50p 50p {2e-9 - 50e-12:.6g} 4n)") + f""".control
{"".join(runs)}
.endc
.end
"""


def detector_circuit(vdd, code, vctrl, fb_source):
    """The detector decks' circuit: bias, both input buffers from 50 Ohm, pfdcp at the code with
    out held at vctrl, and fb from the source given."""
    levels = bits(code, 4, vdd)
    return f"""
vdd vdd 0 {vdd}
xbias vdd 0 0 vtap vclamp ib_cp ib_vco ib_div ib_buf vdd vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u m=7
xddiv ib_div ib_div 0 0 sg13_lv_nmos w=4u l=2u m=7
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=2u m=7
vref rs 0 pulse(0 {vdd} 1n 50p 50p {2e-9 - 50e-12:.6g} 4n)
rref rs refin 50
vfb fs 0 {fb_source}
rfb fs fbin 50
xrefbuf refin ref vdd 0 clkbuf
xfbbuf fbin fb vdd 0 clkbuf
cw_ref ref 0 5f
cw_fb fb 0 5f
xdut ref fb vdd c0 c1 c2 c3 ib_cp vclamp out vdd 0 pfdcp
vout out 0 {vctrl}
vc0 c0 0 {levels[0]}
vc1 c1 0 {levels[1]}
vc2 c2 0 {levels[2]}
vc3 c3 0 {levels[3]}
"""


def detector_results(values, count):
    """Skews, charges and pulse widths of a detector deck's printout."""
    try:
        rows = [(values[f"skew_s{index}"], values[f"charge_c{index}"], values[f"up_s{index}"],
                 values[f"down_s{index}"]) for index in range(count)]
    except KeyError as missing:
        raise ValueError(f"detector deck printed no {missing}") from None
    return np.array(rows).T


def charge_balance(skews, charges):
    """Static offset (the skew of zero net charge) and the charge slope in A, from a straight line
    through the points; the slope must be positive."""
    skews = np.asarray(skews, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if skews.size < 2 or skews.shape != charges.shape:
        raise ValueError("charge balance needs two or more skews with one charge each")
    if not (np.all(np.isfinite(skews)) and np.all(np.isfinite(charges))):
        raise ValueError("charge balance got NaN or infinite values")
    slope, intercept = np.polyfit(skews, charges, 1)
    if not slope > 0:
        raise ValueError(f"net charge falls as fb comes later (slope {slope:.3g} A)")
    return -intercept / slope, slope


# model against the transistors

class ChargeCurve:
    """Net charge of a reference cycle against the skew of fb behind ref, from the detector
    decks, continued beyond the measured skews at the pump's DC current."""

    def __init__(self, skews, charges, current_a):
        self.skews = np.asarray(skews, dtype=float)
        self.charges = np.asarray(charges, dtype=float)
        self.current = current_a

    def __call__(self, skew):
        if skew < self.skews[0]:
            return self.charges[0] + self.current * (skew - self.skews[0])
        if skew > self.skews[-1]:
            return self.charges[-1] + self.current * (skew - self.skews[-1])
        return float(np.interp(skew, self.skews, self.charges))

    def balance(self):
        """Skew of zero net charge and the charge slope there."""
        return charge_balance(*self.near_zero())

    def near_zero(self):
        crossing = np.nonzero(np.diff(np.sign(self.charges)) > 0)[0]
        if crossing.size != 1:
            raise ValueError("the net charge does not cross zero once over the measured skews")
        index = int(crossing[0])
        return self.skews[index:index + 2], self.charges[index:index + 2]


class DetectorLoop(Loop):
    """The event-driven loop with its phase detector and pump given by the measured net charge
    against skew: after the later edge the pump delivers what the cycle still owes, spread over
    the reset overlap. The phase detector's outputs and the pump's switching transients both
    move that charge, which a fixed overlap and DC currents miss."""

    def __init__(self, params, band, code, charge, **options):
        super().__init__(params, band, code, **options)
        self.charge = charge
        self.first_edge = None
        self.extra_a = 0.0

    def _on_ref(self):
        before = self.up or self.down
        super()._on_ref()
        self._edge(before, "ref")

    def _on_fb(self):
        before = self.up or self.down
        super()._on_fb()
        self._edge(before, "fb")

    def _edge(self, before, which):
        if not self.pump_en:
            return
        if not before and (self.up or self.down):
            self.first_edge = (self.t, which)
        elif before and self.up and self.down and self.first_edge is not None:
            start, first = self.first_edge
            width = self.t - start
            if first == "ref":
                skew, delivered = width, self.params.pump.up(self.code, self.v2) * width
            else:
                skew, delivered = -width, -self.params.pump.down(self.code, self.v2) * width
            self.extra_a = (self.charge(skew) - delivered) / self.params.overlap_s
            self.first_edge = None

    def _currents(self):
        if self.up and self.down:
            return max(self.extra_a, 0.0), max(-self.extra_a, 0.0)
        return super()._currents()

    def _on_reset(self):
        super()._on_reset()
        self.first_edge = None
        self.extra_a = 0.0


def model_response(params, band, code, vctrl, offset_hz, start_error, cycles, charge, c1=None):
    """Phase errors of the model at the compared reference edges, the first one start_error, with
    C1 at vctrl unless given."""
    loop = DetectorLoop(params, band, code, charge, vctrl=vctrl, start_phase=1.0 + start_error / params.t_ref)
    loop.offset_hz = offset_hz
    if c1 is not None:
        loop.v1 = c1
    loop.pump_en = False
    loop.run_for(0.5 * params.t_ref)
    loop.pump_en = True
    loop.run_for((cycles + 0.5) * params.t_ref)
    errors = np.array(loop.phase_errors)
    if errors.size < cycles or not np.all(np.isfinite(errors[:cycles])):
        raise ValueError(f"the model gave {errors.size} phase errors, {cycles} needed")
    return errors[:cycles]


def agreement(errors, params, band, code, vctrl, offset_hz, charge, c1=None):
    """Largest difference of the phase responses in percent of the step, with a constant
    added to the model's own static offset as a free parameter. Returns the settled offset
    (the model's and the constant), the step from the start to it, the difference in percent
    and the residual of every cycle."""
    cycles = errors.size

    def residual(offset):
        model = model_response(params, band, code, vctrl, offset_hz, errors[0] - offset, cycles, charge, c1)
        return errors - model - offset

    def worst(offset):
        return float(np.max(np.abs(residual(offset))))

    bound = 40e-12
    result = minimize_scalar(worst, bounds=(-bound, bound), method="bounded", options={"xatol": 1e-15})
    offset = float(result.x)
    settled = model_response(params, band, code, vctrl, offset_hz, errors[0] - offset, cycles + 400, charge, c1)[-1]
    step = errors[0] - offset - settled
    if abs(step) < 1e-12:
        raise ValueError("the fitted offset leaves no step to compare")
    return offset + settled, step, worst(offset) / abs(step) * 100, residual(offset)


# whole loop on transistors

def top_deck(corner, band, code, vctrl, t_release, t_stop, step, t_ref=1e-9, t_pump=None, supply=False, c1=None):
    """The corner's whole deck with preset codes and C1 at vctrl unless given; the phase detector is
    enabled at t_pump, never if None."""
    vdd = corner.vdd
    c1 = vctrl if c1 is None else c1
    band_levels = bits(band, 3, vdd)
    code_levels = bits(code, 4, vdd)
    pump = "0" if t_pump is None else f"pwl(0 0 {t_pump:.6g} 0 {t_pump + 50e-12:.6g} {vdd})"
    saves = "v(x1.refp) v(x1.fb) v(vctrl) v(x1.tankp) v(x1.tankn)"
    if supply:
        saves += " i(vvdd) i(vvddvco)"
    return f"""* fumelo closed loop at {corner.name}
.include {corner.header}
.include {corner.netlist}
.include {ROOT}/analog/fumelo.sp
.include {ROOT}/analog/vco.sp

* supplies and controls
vvdd vdd 0 {vdd}
vvddvco vdd_vco 0 {vdd}
ven en 0 {vdd}
vrun run 0 {vdd}
vhold hold 0 0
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
vrst div_rst 0 pwl(0 {vdd} {t_release:.6g} {vdd} {t_release + 50e-12:.6g} 0)
vpump pump_en 0 {pump}

* reference, 50 ohm source with 50 ps edges
vrefsource refsource 0 pulse(0 {vdd} {t_ref:.6g} 50p 50p {2e-9 - 50e-12:.6g} 4n)
rrefsource refsource ref 50

x1 ref outp outn clk_ref4 clk_fb4 vctrl en run pump_en hold cal div_rst
+ band0 band1 band2 icp0 icp1 icp2 icp3 tap0 tap1 vdd vdd_vco 0 fumelo

* converter clock input
cloadp outp 0 150f
cloadn outn 0 150f

* preset control voltage, amplitude loop near its final state, small tank imbalance to start
.ic v(vctrl)={vctrl:.6f} v(x1.xlpf.nc)={c1:.6f} v(x1.xvco.xcore.x)=0.5
.ic v(x1.tankp)={vdd + 0.02} v(x1.tankn)={vdd - 0.02}
* the latch pairs do not start dividing in a noiseless run. They are kicked by current pulses,
* because an .ic on d4p and d4n charges the second divider's coupling capacitors unequally and
* its delay then drifts for about 10 ns.
ikick1 x1.xdiv.mp x1.xdiv.mn pulse(0 100u 0 10p 10p 100p)
ikick2 x1.xdiv2.mp x1.xdiv2.mn pulse(0 100u 0 10p 10p 300p)
.option method=trap
.tran {step:.4g} {t_stop:.6g} 0 {step:.4g}

.control
save {saves}
run
let tank = v(x1.tankp) - v(x1.tankn)
wrdata loop.txt v(x1.refp) v(x1.fb) v(vctrl)
wrdata tank.txt tank
{f"let supply = -(i(vvdd) + i(vvddvco)) * {vdd}" if supply else ""}
{"wrdata supply.txt supply" if supply else ""}
.endc
.end
"""


# noise

def pump_noise_deck(corner, code, vctrl):
    """Output current noise of the pump with both sources on, as during the reset overlap, bias block included."""
    vdd = corner.vdd
    levels = bits(code, 4, vdd)
    return deck_head(corner, "* pump and bias current noise at the lock bias", ["cp"]) + f"""
vdd vdd 0 dc {vdd} ac 1
xbias vdd 0 0 vtap vclamp ib_cp ib_vco ib_div ib_buf vdd vdd 0 bias
xdvco ib_vco ib_vco 0 0 sg13_lv_nmos w=4u l=2u m=7
xddiv ib_div ib_div 0 0 sg13_lv_nmos w=4u l=2u m=7
xdbuf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=2u m=7
xcp vdd 0 vdd 0 c0 c1 c2 c3 ib_cp vclamp out vdd 0 cp
vout out 0 {vctrl}
hsense sense 0 vout 1
vc0 c0 0 {levels[0]}
vc1 c1 0 {levels[1]}
vc2 c2 0 {levels[2]}
vc3 c3 0 {levels[3]}
.control
noise v(sense) vdd dec 10 1k 1g
setplot noise1
wrdata pump_noise.txt onoise_spectrum
.endc
.end
"""


def tank_noise_deck(corner, band, vctrl, points):
    """Current noise into outp with the tank and pair gates held at points of the cycle.

    points is a list of dicts with outp, outn, g1, g2 and x."""
    vdd = corner.vdd
    band_levels = bits(band, 3, vdd)
    runs = []
    for index, point in enumerate(points):
        runs.append(f"""alter vp dc={point['outp']:.6f}
alter vn dc={point['outn']:.6f}
alter vg1 dc={point['g1']:.6f}
alter vg2 dc={point['g2']:.6f}
alter vx dc={point['x']:.6f}
noise v(sense) vsup dec 10 1k 1g
setplot noise1
wrdata tank_noise{index}.txt onoise_spectrum
destroy all
""")
    return deck_head(corner, f"* oscillator tank current noise at points of the cycle, band {band}", ["vco"]) + f"""
xdut outp outn vctrl band0 band1 band2 vdd ibias vdd_vco 0 vco
vvco vdd_vco 0 {vdd}
vsup vdd 0 dc {vdd} ac 1
vctl vctrl 0 {vctrl}
vb0 band0 0 {band_levels[0]}
vb1 band1 0 {band_levels[1]}
vb2 band2 0 {band_levels[2]}
{tank_surroundings()}

* the cycle's state, held by sources
vp outp 0 {vdd}
vn outn 0 {vdd}
vg1 xdut.xcore.g1 0 {vdd}
vg2 xdut.xcore.g2 0 {vdd}
vx xdut.xcore.x 0 0.5
hsense sense 0 vp 1
.control
{"".join(runs)}
.endc
.end
"""


def read_noise(path):
    freq, density = measure.read_wrdata(path, ["onoise"])["onoise"]
    if np.any(density < 0):
        raise ValueError(f"{path}: negative noise density")
    return freq, density ** 2


def white_and_corner(freq, psd, white_band=(50e6, 500e6), corner_at=10e3):
    """White level of a noise spectrum and its flicker corner, from psd = white (1 + corner / f)."""
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    inside = (freq >= white_band[0]) & (freq <= white_band[1])
    if not inside.any() or freq[0] > corner_at:
        raise ValueError("noise spectrum does not cover the white band and the flicker point")
    white = float(np.median(psd[inside]))
    if not white > 0:
        raise ValueError("noise spectrum has no white level")
    low = float(np.exp(np.interp(np.log(corner_at), np.log(freq), np.log(psd))))
    return white, max(low / white - 1.0, 0.0) * corner_at


def mean_psd(freq, psd, low, high):
    """Mean of a spectrum over linear frequency from low to high."""
    grid = np.linspace(low, high, 2001)
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(psd)))
    return float(np.mean(values))


# impulse sensitivity

def kick_times(start, count, spacing, period):
    """Kick times that step through the cycle in count equal parts."""
    return [start + index * spacing + index * period / count for index in range(count)]


def phase_steps(edges, kicks, settle, guard=20e-12):
    """Phase step in radians at every kick, from straight lines through the rising crossings
    before the kick and after the kick has settled; positive for a phase advance."""
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.size < 10 or kicks.size < 1:
        raise ValueError("phase steps need crossings and kicks")
    ends = np.append(kicks[1:], edges[-1] + guard)
    starts = np.insert(kicks[:-1] + settle, 0, kicks[0] - (ends[0] - kicks[0] - settle))
    index = np.arange(edges.size)
    steps, periods = [], []
    for kick, before_start, after_end in zip(kicks, starts, ends):
        before = (edges >= before_start) & (edges <= kick - guard)
        after = (edges >= kick + settle) & (edges <= after_end - guard)
        if before.sum() < 3 or after.sum() < 3:
            raise ValueError(f"too few crossings around the kick at {kick * 1e9:.3f} ns")
        slope_b, start_b = np.polyfit(index[before], edges[before], 1)
        slope_a, start_a = np.polyfit(index[after], edges[after], 1)
        at = np.interp(kick, edges, index)
        shift = (start_a + slope_a * at) - (start_b + slope_b * at)
        period = 0.5 * (slope_a + slope_b)
        steps.append(-2 * np.pi * shift / period)
        periods.append(period)
    return np.array(steps), np.array(periods)


def kick_phases(edges, kicks):
    """Phase of each kick in radians after the last rising crossing before it."""
    edges = np.asarray(edges, dtype=float)
    phases = []
    for kick in kicks:
        position = np.searchsorted(edges, kick)
        if position < 1 or position >= edges.size:
            raise ValueError(f"kick at {kick * 1e9:.3f} ns lies outside the crossings")
        phases.append(2 * np.pi * (kick - edges[position - 1]) / (edges[position] - edges[position - 1]))
    return np.array(phases)


def effective_isf(phases, gamma, noise_phases, noise_psd, grid=64):
    """Impulse sensitivity weighted by the noise of each point of the cycle, on a uniform grid;
    returns gamma rms, gamma dc and the mean noise."""
    def periodic(x, xp, fp):
        order = np.argsort(np.mod(xp, 2 * np.pi))
        xp = np.mod(np.asarray(xp), 2 * np.pi)[order]
        fp = np.asarray(fp)[order]
        return np.interp(x, np.concatenate([xp - 2 * np.pi, xp, xp + 2 * np.pi]), np.tile(fp, 3))

    theta = np.arange(grid) * 2 * np.pi / grid
    gamma_grid = periodic(theta, phases, gamma)
    noise_grid = periodic(theta, noise_phases, noise_psd)
    mean_noise = float(np.mean(noise_grid))
    weighted = gamma_grid * np.sqrt(noise_grid / mean_noise)
    return float(np.sqrt(np.mean(weighted ** 2))), float(np.mean(weighted)), mean_noise


# restart

def envelope(t, vdiff, start):
    """Peak of |vdiff| in every half cycle after start, with its time."""
    t = np.asarray(t, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    keep = t >= start
    t, vdiff = t[keep], vdiff[keep]
    sign = np.signbit(vdiff)
    cuts = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    if cuts.size < 4:
        raise ValueError("fewer than four zero crossings for an envelope")
    times, peaks = [], []
    for low, high in zip(cuts[:-1], cuts[1:]):
        piece = np.abs(vdiff[low:high])
        if piece.size:
            peak = int(np.argmax(piece))
            times.append(t[low + peak])
            peaks.append(piece[peak])
    return np.array(times), np.array(peaks)
