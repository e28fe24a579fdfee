import math
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from fumelo.model.analog import AnalogStandIn
from fumelo.model.curves import OscillatorCurves
from fumelo.model.parameters import LoopParameters

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases"

REF4_NS = 16
STEP_NS = 64
FB4_HIGH_PS = 4000
F_TARGET = 8.0e9

CTRL, BAND, ICP, STATUS, COUNT_LOW, COUNT_HIGH, CAL_CFG = range(7)
START, STANDBY, AUTO_RECAL, FORCE_CODES = 1, 2, 4, 8
CAUSES = {0: None, 1: "no band", 2: "no feedback", 3: "no reference"}
OUTPUTS = ("band", "icp", "tap", "en", "run", "pump_en", "hold", "cal", "div_rst", "locked")


def corner_curves(corner):
    """The oscillator curves of a corner, as written from the vco bench."""
    path = CASES / f"vco_curves_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path.relative_to(ROOT)} is missing")
    return OscillatorCurves.from_csv(path), str(path.relative_to(ROOT))


def ideal_count(curves, band, volts, window, offset_hz=0.0):
    return math.floor((curves.frequency(band, volts) + offset_hz) * window / F_TARGET)


def now_ns():
    return get_sim_time("ns")


class AnalogLoop:
    """Steps the stand-in every 64 ns with the controller's outputs and plays its clk_fb4
    edges into the controller. Stand-in time zero lies on a clk_ref4 rising edge."""

    def __init__(self, dut, curves, start_ns):
        self.dut = dut
        self.curves = curves
        self.params = LoopParameters.nominal(curves)
        self.standin = AnalogStandIn(self.params)
        self.start_ns = start_ns
        self.feedback = True
        self.running = True
        self.outputs = {}
        self.history = []
        self.cal_rises = 0
        self.edges = 0

    def read_outputs(self):
        return {name: int(getattr(self.dut, name).value) for name in OUTPUTS}

    async def run(self):
        dut = self.dut
        await Timer(self.start_ns * 1000 + 8000 - get_sim_time("ps"), unit="ps")
        self.standin.step(8e-9, **self._analog(self.read_outputs()))
        while self.running:
            outputs = self.read_outputs()
            for name, value in outputs.items():
                if self.outputs.get(name) != value:
                    if name == "cal" and value == 1 and self.outputs:
                        self.cal_rises += 1
                    self.history.append((now_ns(), name, value))
            self.outputs = outputs
            step_start = get_sim_time("ps")
            edges = self.standin.step(STEP_NS * 1e-9, **self._analog(outputs))
            for edge in edges:
                at = round(self.start_ns * 1000 + edge * 1e12)
                wait = at - get_sim_time("ps")
                if wait > 0:
                    await Timer(wait, unit="ps")
                if self.feedback:
                    dut.clk_fb4.value = 1
                    self.edges += 1
                await Timer(FB4_HIGH_PS, unit="ps")
                dut.clk_fb4.value = 0
            rest = step_start + STEP_NS * 1000 - get_sim_time("ps")
            if rest > 0:
                await Timer(rest, unit="ps")

    def _analog(self, outputs):
        return {"band": outputs["band"], "code": outputs["icp"], "tap": outputs["tap"],
                "cal": bool(outputs["cal"] and outputs["en"]),
                "pump_en": bool(outputs["pump_en"]), "hold": bool(outputs["hold"]),
                "run": bool(outputs["run"] and outputs["en"]), "div_rst": bool(outputs["div_rst"])}


class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.clock = Clock(dut.clk_ref4, REF4_NS, unit="ns")
        self.loop = None
        self.loop_task = None
        self.counts = []
        self.lines = []
        self.failures = 0

    # results

    def check(self, ok, what):
        if not ok:
            self.failures += 1
            self.dut._log.error(f"check failed: {what}")
        return ok

    def report(self, name, ok, figure):
        line = f"case {name}: {'pass' if ok else 'FAIL'}, {figure}"
        self.lines.append(line)
        self.dut._log.info(line)

    # clocks, reset, stand-in

    async def power_up(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.clk_fb4.value = 0
        dut.reg_address.value = 0
        dut.reg_write_data.value = 0
        dut.reg_write_enable.value = 0
        self.clock.start()
        await self.cycles(4)

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk_ref4)

    async def reset(self):
        await FallingEdge(self.dut.clk_ref4)
        self.dut.rst_n.value = 0
        await self.cycles(4)
        await FallingEdge(self.dut.clk_ref4)
        self.dut.rst_n.value = 1
        await self.cycles(2)

    async def attach(self, curves):
        await self.detach()
        start_ns = (int(now_ns()) // REF4_NS + 2) * REF4_NS
        self.loop = AnalogLoop(self.dut, curves, start_ns)
        self.counts = []
        self.loop_task = cocotb.start_soon(self.loop.run())
        await Timer(start_ns + 16 - now_ns(), unit="ns")
        return self.loop

    async def detach(self):
        if self.loop is not None:
            self.loop.running = False
            await Timer(2 * STEP_NS, unit="ns")
            self.loop_task.cancel()
            self.dut.clk_fb4.value = 0
            self.loop = None

    async def watch_counts(self):
        """Records every finished count with the band and tap it was taken at."""
        dut = self.dut
        while True:
            await RisingEdge(dut.u_count_window.done)
            await ReadOnly()
            self.counts.append((int(dut.band.value), int(dut.tap.value), int(dut.cal.value),
                                int(dut.u_count_window.count.value), now_ns()))

    async def wait_for(self, condition, limit_ns, poll_ns=STEP_NS):
        """Polls until condition() holds; returns the time waited in ns, or None."""
        begin = now_ns()
        while now_ns() - begin < limit_ns:
            if condition():
                return now_ns() - begin
            await Timer(poll_ns, unit="ns")
        return now_ns() - begin if condition() else None

    # register port

    async def write(self, address, value):
        dut = self.dut
        await FallingEdge(dut.clk_ref4)
        dut.reg_address.value = address
        dut.reg_write_data.value = value
        dut.reg_write_enable.value = 1
        await FallingEdge(dut.clk_ref4)
        dut.reg_write_enable.value = 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.clk_ref4)
        dut.reg_address.value = address
        await RisingEdge(dut.clk_ref4)
        await FallingEdge(dut.clk_ref4)
        return int(dut.reg_read_data.value)

    async def status(self):
        value = await self.read(STATUS)
        return {"locked": value & 1, "loss_of_lock": value >> 1 & 1, "cal_done": value >> 2 & 1,
                "cal_fail": value >> 3 & 1, "cause": CAUSES[value >> 4 & 3], "phase": value >> 6}

    def signal(self, name):
        handle = self.dut
        for part in name.split("."):
            handle = getattr(handle, part)
        return int(handle.value)
