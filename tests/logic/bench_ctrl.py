import os
import traceback
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from fumelo.model.calibration import NOMINAL_CODE, TAP_VOLTAGES, calibrate
from fumelo.model.curves import OscillatorCurves
from fumelo.model.parameters import LoopParameters
from harness import (AUTO_RECAL, BAND, CAL_CFG, COUNT_HIGH, COUNT_LOW, CTRL, FORCE_CODES, ICP,
                     REF4_NS, STANDBY, START, STATUS, Bench, corner_curves, ideal_count, now_ns)

LOCK_BOUND_US = 25
PINNED_PPM = 125
PINNED_BOUND_US = 400
PUSHING_HZ_V = 258e6
SUPPLY_STEP_V = 0.120
WATCHDOG_BOUND_NS = 1000
WAKE_CYCLES = 32


def window_select(window):
    return window.bit_length() - 1 - 5


def config_byte(window, tolerance=1, retries=3):
    return retries << 5 | tolerance << 3 | window_select(window)


def calibration_bound_ns(window):
    # three probes, two neighbours and three inner pairs at most, each with its handshakes
    return (16 * (window + 48) + 48 + 1200) * REF4_NS


class Mismatch(Exception):
    pass


def replay(counts):
    """count_at for calibrate() that serves the controller's own counts in its order."""
    queue = list(counts)

    def count_at(band, tap):
        if not queue:
            raise Mismatch(f"calibration.py asks for band {band} tap {tap} after the last count")
        got_band, got_tap, value = queue.pop(0)
        if (got_band, got_tap) != (band, tap):
            raise Mismatch(f"calibration.py asks for band {band} tap {tap}, "
                           f"the controller counted band {got_band} tap {got_tap}")
        return value
    return count_at, queue


class Cases:
    def __init__(self, dut):
        self.bench = Bench(dut)
        self.dut = dut
        self.monitor = None

    async def start(self):
        await self.bench.power_up()
        await self.bench.reset()
        self.monitor = cocotb.start_soon(self.bench.watch_counts())

    def cal_counts(self):
        return [(band, tap, value) for band, tap, cal, value, _ in self.bench.counts if cal]

    async def calibrate(self, curves, window, flags=0, offset_hz=0.0):
        """Runs one calibration from reset and compares it with calibration.py. Returns the
        check results, the figures and the mirror's result."""
        bench = self.bench
        await bench.reset()
        loop = await bench.attach(curves)
        loop.standin.offset_hz = offset_hz
        await bench.write(CAL_CFG, config_byte(window))
        begin = now_ns()
        await bench.write(CTRL, START | flags)
        waited = await bench.wait_for(lambda: bench.signal("u_sequencer.cal_done"),
                                      calibration_bound_ns(window))
        ok = bench.check(waited is not None, f"calibration done within {calibration_bound_ns(window)} ns")
        figures = {"cal_ns": now_ns() - begin}
        await Timer(4 * REF4_NS, unit="ns")

        counts = self.cal_counts()
        count_at, left = replay(counts)
        try:
            mirror = calibrate(count_at, window)
        except Mismatch as error:
            bench.check(False, str(error))
            return False, figures, None
        ok &= bench.check(not left, f"{len(left)} counts that calibration.py does not ask for")

        band, code = bench.signal("band"), bench.signal("icp")
        status = await bench.status()
        ok &= bench.check((band, code) == (mirror.band, mirror.code),
                          f"band {band} code {code}, calibration.py gives {mirror.band} {mirror.code}")
        ok &= bench.check(status["cause"] == mirror.cause,
                          f"cause {status['cause']}, calibration.py gives {mirror.cause}")
        ok &= bench.check(bool(status["cal_fail"]) == (mirror.cause is not None), "cal_fail flag")
        if mirror.cause is None:
            ok &= bench.check(bench.signal("tap") == mirror.tap,
                              f"preset tap {bench.signal('tap')}, calibration.py gives {mirror.tap}")

        errors = [value - ideal_count(curves, b, TAP_VOLTAGES[t], window, offset_hz)
                  for b, t, value in counts]
        figures["count_error"] = max((abs(error) for error in errors), default=0)
        ok &= bench.check(figures["count_error"] <= 1,
                          f"count error {figures['count_error']} against the curves")
        # exact counts show what one count of error moved; the controller is held to its own
        ideal = calibrate(lambda b, t: ideal_count(curves, b, TAP_VOLTAGES[t], window, offset_hz),
                          window)
        figures["ideal"] = (ideal.band, ideal.code)
        figures["counts"] = len(counts)
        return ok, figures, mirror

    async def into_fourth_count(self, curves, window):
        """Starts a calibration and returns half-way through its fourth count."""
        bench = self.bench
        await bench.reset()
        loop = await bench.attach(curves)
        await bench.write(CAL_CFG, config_byte(window))
        await bench.write(CTRL, START)
        await bench.wait_for(lambda: len(self.cal_counts()) >= 3, calibration_bound_ns(window))
        await Timer(window * REF4_NS // 2, unit="ns")
        return loop

    async def wait_lock(self, bound_us=LOCK_BOUND_US, release_ns=2000):
        bench = self.bench
        released = await bench.wait_for(lambda: not bench.signal("cal"), release_ns, poll_ns=REF4_NS)
        if released is None:
            return None
        return await bench.wait_for(lambda: bench.signal("locked"), bound_us * 1000)

    # cases

    async def cold_start(self, corner, window):
        name = f"cold_start_{corner}"
        try:
            curves, source = corner_curves(corner)
        except FileNotFoundError as error:
            self.bench.check(False, str(error))
            self.bench.report(name, False, f"not run: {error}")
            return None
        ok, figures, mirror = await self.calibrate(curves, window)
        if mirror is None:
            self.bench.report(name, False, "counts out of step with calibration.py")
            return None
        lock_ns = await self.wait_lock()
        ok &= self.bench.check(lock_ns is not None, f"{name}: lock within {LOCK_BOUND_US} us")
        ok &= self.bench.check(mirror.cause is None, f"{name}: calibration failed ({mirror.cause})")
        lock_text = f"{lock_ns / 1000:.1f} us" if lock_ns is not None else "not"
        self.bench.report(
            name, ok,
            f"band {mirror.band} code {mirror.code} tap {mirror.tap} as calibration.py "
            f"(exact counts give band {figures['ideal'][0]} code {figures['ideal'][1]}), "
            f"lock_v {mirror.lock_v:.3f} V, gain {mirror.gain_hz_v / 1e6:.0f} MHz/V, "
            f"{figures['counts']} counts of {window} cycles, largest count error "
            f"{figures['count_error']}, calibration {figures['cal_ns'] / 1000:.1f} us, locked "
            f"{lock_text} after release (bound {LOCK_BOUND_US} us), curves {source}")
        return mirror if ok else None

    async def count_register(self):
        bench = self.bench
        low = await bench.read(COUNT_LOW)
        high = await bench.read(COUNT_HIGH)
        value = high << 8 | low
        recorded = [count[3] for count in bench.counts]
        ok = bench.check(value in recorded[-3:], f"COUNT reads {value}, last counts {recorded[-3:]}")
        return ok, value

    async def drift(self, corner):
        """Supply drift after calibration as a shift of the whole curve by the measured
        pushing times the supply range, up and then down, with auto_recal set."""
        bench = self.bench
        loop = bench.loop
        await bench.write(CTRL, START | AUTO_RECAL)
        shift = PUSHING_HZ_V * SUPPLY_STEP_V
        rises = loop.cal_rises
        vctrl = []
        dropped = False
        plan = [(0.0, shift, 20e-6), (shift, shift, 10e-6), (shift, -shift, 40e-6),
                (-shift, -shift, 10e-6), (-shift, 0.0, 20e-6)]
        for first, last, duration in plan:
            steps = int(duration / 256e-9)
            for index in range(steps):
                loop.standin.offset_hz = first + (last - first) * (index + 1) / steps
                await Timer(256, unit="ns")
                vctrl.append(loop.standin.vctrl)
                dropped |= not bench.signal("locked")
        status = await bench.status()
        ok = bench.check(not dropped, f"drift {corner}: lock dropped")
        ok &= bench.check(not status["loss_of_lock"], f"drift {corner}: loss_of_lock set")
        ok &= bench.check(loop.cal_rises == rises, f"drift {corner}: recalibrated")
        bench.report(f"drift_{corner}", ok,
                     f"curve shifted {shift / 1e6:.0f} MHz up and down ({PUSHING_HZ_V / 1e6:.0f} MHz/V "
                     f"over {SUPPLY_STEP_V * 1000:.0f} mV), vctrl {min(vctrl):.3f} to {max(vctrl):.3f} V, "
                     f"{'locked throughout' if not dropped else 'lock dropped'}, "
                     f"{loop.cal_rises - rises} recalibrations")

    async def standby(self):
        bench = self.bench
        dut = self.dut
        band, code = bench.signal("band"), bench.signal("icp")
        await bench.write(CTRL, START | STANDBY)
        entered = await bench.wait_for(lambda: bench.signal("hold"), 1000, poll_ns=REF4_NS)
        ok = bench.check(entered is not None, "standby: hold asserted")
        state = {name: bench.signal(name) for name in ("run", "div_rst", "pump_en", "en", "locked")}
        ok &= bench.check(state == {"run": 0, "div_rst": 1, "pump_en": 0, "en": 1, "locked": 0},
                          f"standby outputs {state}")
        ok &= bench.check((bench.signal("band"), bench.signal("icp")) == (band, code),
                          "standby keeps the codes")
        await Timer(5, unit="us")
        v_held = bench.loop.standin.vctrl

        await bench.write(CTRL, START)
        changes = {}
        last = {name: int(getattr(dut, name).value) for name in ("run", "div_rst", "pump_en", "hold")}
        for cycle in range(3 * WAKE_CYCLES):
            await RisingEdge(dut.clk_ref4)
            await ReadOnly()
            for name in last:
                value = int(getattr(dut, name).value)
                if value != last[name]:
                    changes.setdefault(name, cycle)
                    last[name] = value
        await Timer(1, unit="ns")
        order_ok = ("run" in changes and changes.get("div_rst") == changes.get("pump_en")
                    == changes.get("hold") and changes.get("div_rst", -1) >= changes["run"] + WAKE_CYCLES)
        ok &= bench.check(order_ok, f"wake-up edges {changes}")
        relock = await bench.wait_for(lambda: bench.signal("locked"), LOCK_BOUND_US * 1000)
        ok &= bench.check(relock is not None, "relock after wake-up")
        gap = changes.get("div_rst", -1) - changes.get("run", 0)
        bench.report("standby_wake", ok,
                     f"hold, pump off, oscillator stopped and dividers reset with codes kept, vctrl "
                     f"{v_held:.3f} V held; on wake run rose, then div_rst, pump_en and hold changed on "
                     f"one clk_ref4 edge {gap} cycles later; relocked "
                     f"{'in %.1f us' % (relock / 1000) if relock is not None else 'not'}")

    async def reference_stop(self):
        bench = self.bench
        loop = bench.loop
        ok = bench.check(bench.signal("locked") == 1, "reference stop: locked before")
        bench.clock.stop()
        loop.standin.reference_on = False
        stopped_at = now_ns()
        waited = await bench.wait_for(lambda: not bench.signal("locked") and not bench.signal("pump_en"),
                                      WATCHDOG_BOUND_NS, poll_ns=8)
        ok &= bench.check(waited is not None,
                          f"watchdog: locked and pump_en low within {WATCHDOG_BOUND_NS} ns")
        await Timer(2, unit="us")
        ok &= bench.check(not bench.signal("pump_en") and not bench.signal("locked"),
                          "watchdog holds pump_en and locked low")
        restart = (int(now_ns()) // REF4_NS + 1) * REF4_NS
        await Timer(restart - now_ns(), unit="ns")
        loop.standin.reference_on = True
        bench.clock.start()
        await bench.cycles(8)
        status = await bench.status()
        ok &= bench.check(status["loss_of_lock"] == 1 and status["locked"] == 0,
                          f"status after the reference returns {status}")
        await bench.write(STATUS, 0x02)
        cleared = await bench.status()
        ok &= bench.check(cleared["loss_of_lock"] == 0, "loss_of_lock clears on a write of 1")
        relock = await bench.wait_for(lambda: bench.signal("locked"), LOCK_BOUND_US * 1000)
        ok &= bench.check(relock is not None, "relock after the reference returns")
        bench.report("reference_stop", ok,
                     f"locked cleared and pump_en low {f'{waited:.0f} ns' if waited is not None else 'never'} "
                     f"after clk_ref4 stopped (bound {WATCHDOG_BOUND_NS} ns), loss_of_lock set "
                     f"and cleared by a write of 1, relocked "
                     f"{'in %.1f us' % (relock / 1000) if relock is not None else 'not'} after the "
                     f"reference returned (stopped {stopped_at / 1000:.1f} us)")

    async def pinned(self, curves, band, code):
        bench = self.bench
        await bench.reset()
        loop = await bench.attach(curves)
        await bench.write(BAND, band)
        await bench.write(ICP, code)
        await bench.write(CTRL, START | FORCE_CODES)
        lock = await self.wait_lock()
        ok = bench.check(lock is not None, "pinned: lock before the step")
        clamp = loop.params.clamp_v
        grid = np.linspace(0.0, clamp, 400)
        peak = float(np.max(curves.frequency(band, grid)))
        target = 8.0e9 * (1 - PINNED_PPM * 1e-6)
        loop.standin.offset_hz = target - peak
        loop.standin.force_vctrl(clamp)
        begin = now_ns()
        await Timer(2, unit="us")
        ppm = (loop.standin.frequency_hz / 8.0e9 - 1) * 1e6
        vrail = loop.standin.vctrl
        lost = await bench.wait_for(lambda: not bench.signal("locked"), PINNED_BOUND_US * 1000,
                                    poll_ns=256)
        ok &= bench.check(lost is not None, f"pinned: loss of lock within {PINNED_BOUND_US} us")
        status = await bench.status()
        ok &= bench.check(status["loss_of_lock"] == 1, "pinned: loss_of_lock set")
        elapsed = now_ns() - begin
        bench.report("rail_pinned", ok,
                     f"vctrl held at {vrail:.3f} V, {ppm:.0f} ppm off, loss of lock "
                     f"{elapsed / 1000:.0f} us after the step (bound {PINNED_BOUND_US} us)")

    async def no_band(self, curves):
        """Every band short of the target, the top band 1000 ppm short at the clamp, so the
        loop closed at the rail locks on short windows and loses lock over and over."""
        bench = self.bench
        clamp = LoopParameters.nominal(curves).clamp_v
        grid = np.linspace(0.0, clamp, 400)
        top = max(curves.bands)
        offset = 8.0e9 * (1 - 1e-3) - float(np.max(curves.frequency(top, grid)))
        ok, figures, mirror = await self.calibrate(curves, 512, AUTO_RECAL, offset_hz=offset)
        if mirror is None:
            bench.report("no_band", False, "counts out of step with calibration.py")
            return
        ok &= bench.check(mirror.cause == "no band", "no band: calibration.py finds no band")
        rises = bench.loop.cal_rises
        await Timer(150, unit="us")
        locks = sum(1 for _, name, value in bench.loop.history if name == "locked" and value)
        status = await bench.status()
        ok &= bench.check(bench.signal("pump_en") == 1 and bench.signal("cal") == 0,
                          "no band: loop closed")
        ok &= bench.check(bench.loop.cal_rises == rises, "no band: recalibrated")
        ok &= bench.check(status["loss_of_lock"] == 1 and locks >= 2,
                          f"no band: {locks} locks and loss_of_lock {status['loss_of_lock']}")
        ok &= bench.check(bench.signal("band") == top and bench.signal("icp") == NOMINAL_CODE,
                          "no band: nearest end band and nominal code")
        bench.report("no_band", ok,
                     f"every band {-offset / 1e6:.0f} MHz down, band {top} 1000 ppm short at the clamp: cal_fail "
                     f"(no band) after {figures['cal_ns'] / 1000:.1f} us, band {bench.signal('band')} "
                     f"code {bench.signal('icp')}, loop closed with vctrl {bench.loop.standin.vctrl:.2f} V, "
                     f"{locks} locks each lost again in 150 us with auto_recal set and "
                     f"{bench.loop.cal_rises - rises} recalibrations")

    async def retry_limit(self, curves):
        """auto_recal with a retry limit of one: the locked band is pulled 1000 ppm short at the
        clamp twice, and only the first loss of lock may start a calibration."""
        bench = self.bench
        window = 256
        await bench.reset()
        loop = await bench.attach(curves)
        await bench.write(CAL_CFG, config_byte(window, retries=1))
        await bench.write(CTRL, START | AUTO_RECAL)
        await bench.wait_for(lambda: bench.signal("u_sequencer.cal_done"), calibration_bound_ns(window))
        ok = bench.check(await self.wait_lock() is not None, "retry limit: first lock")
        clamp = loop.params.clamp_v
        grid = np.linspace(0.0, clamp, 400)
        bands = [bench.signal("band")]
        rises = loop.cal_rises
        for attempt in range(2):
            band = bench.signal("band")
            loop.standin.offset_hz = 8.0e9 * (1 - 1e-3) - float(np.max(curves.frequency(band, grid)))
            loop.standin.force_vctrl(clamp)
            if attempt == 0:
                again = await bench.wait_for(lambda: loop.cal_rises > rises, 100_000, poll_ns=256)
                ok &= bench.check(again is not None, "retry limit: first loss starts a calibration")
                relock = await self.wait_lock(release_ns=calibration_bound_ns(window))
                ok &= bench.check(relock is not None, "retry limit: lock after the retry")
                bands.append(bench.signal("band"))
            else:
                await Timer(100, unit="us")
        status = await bench.status()
        ok &= bench.check(loop.cal_rises - rises == 1,
                          f"retry limit: {loop.cal_rises - rises} calibrations after the first")
        ok &= bench.check(status["loss_of_lock"] == 1 and bench.signal("pump_en") == 1,
                          "retry limit: loss of lock with the loop closed")
        bench.report("retry_limit", ok,
                     f"retry limit 1: band {bands[0]} pulled short, one calibration moved to band "
                     f"{bands[-1]}, which was pulled short too; calibrations after the first: "
                     f"{loop.cal_rises - rises}, loss_of_lock {status['loss_of_lock']}")

    async def no_feedback(self, curves):
        bench = self.bench
        window = 512
        loop = await self.into_fourth_count(curves, window)
        loop.feedback = False
        lost_at = now_ns()
        bound = (window + 80) * REF4_NS
        waited = await bench.wait_for(lambda: bench.signal("u_sequencer.cal_fail"), bound,
                                      poll_ns=REF4_NS)
        ok = bench.check(waited is not None, f"no feedback: cal_fail within {bound} ns")
        await Timer(1, unit="us")
        status = await bench.status()
        ok &= bench.check(status["cause"] == "no feedback", f"no feedback: cause {status['cause']}")
        ok &= bench.check(bench.signal("icp") == NOMINAL_CODE, "no feedback: nominal code")
        ok &= bench.check(bench.signal("pump_en") == 1 and bench.signal("cal") == 0,
                          "no feedback: loop closed")
        loop.feedback = True
        bench.report("no_feedback", ok,
                     f"clk_fb4 stopped during count {len(self.cal_counts()) + 1}: cal_fail (no feedback) "
                     f"{f'{waited:.0f} ns' if waited is not None else 'never'} later (bound {bound} ns, "
                     f"window {window} cycles), started {lost_at / 1000:.1f} us")

    async def folded(self, curves):
        bench = self.bench
        window = 1024
        # prefer a fold that moves the choice to another band over one that leaves none
        chosen = None
        for band in curves.bands:
            trial = fold_band(curves, band, window)
            result = calibrate(lambda b, t: ideal_count(trial, b, TAP_VOLTAGES[t], window), window)
            if (band, 2) not in [key for key, _ in result.measured]:
                continue
            if result.band != band and result.cause is None:
                chosen = (band, trial)
                break
            if result.cause == "no band" and chosen is None:
                chosen = (band, trial)
        if chosen is None:
            bench.check(False, "folded: no band of the tt curves can be folded so that the search meets it")
            bench.report("folded_band", False, "no folded case found")
            return
        band, trial = chosen
        ok, figures, mirror = await self.calibrate(trial, window)
        if mirror is None:
            bench.report("folded_band", False, "counts out of step with calibration.py")
            return
        keys = [(b, t) for b, t, _ in self.cal_counts()]
        ok &= bench.check((band, 2) in keys, "folded band counted at its inner taps")
        ok &= bench.check(mirror.band != band or mirror.cause == "no band", "folded band kept")
        outcome = (f"band {mirror.band} code {mirror.code} kept" if mirror.cause is None
                   else f"no band left, cal_fail ({mirror.cause}) with band {mirror.band}")
        bench.report("folded_band", ok,
                     f"band {band} of the tt curves bent between the inner taps (tap-3 count "
                     f"{ideal_count(trial, band, 0.90, window)} under tap-2 count "
                     f"{ideal_count(trial, band, 0.67, window)}) was rejected; {outcome} as "
                     f"calibration.py")

    async def reset_in_search(self, curves):
        bench = self.bench
        window = 256
        loop = await self.into_fourth_count(curves, window)
        dut = self.dut
        dut.rst_n.value = 0
        await Timer(3 * REF4_NS, unit="ns")
        outputs = {name: bench.signal(name) for name in
                   ("en", "run", "div_rst", "cal", "pump_en", "hold", "locked", "band", "icp", "tap")}
        expected = {"en": 0, "run": 0, "div_rst": 1, "cal": 0, "pump_en": 0, "hold": 0,
                    "locked": 0, "band": 0, "icp": NOMINAL_CODE, "tap": 0}
        ok = bench.check(outputs == expected, f"outputs in reset {outputs}")
        await Timer(2 * REF4_NS, unit="ns")
        dut.rst_n.value = 1
        await bench.cycles(4)
        registers = [await bench.read(address) for address in range(8)]
        ok &= bench.check(registers == [0, 0, NOMINAL_CODE, 0, 0, 0, 0x6F, 0],
                          f"registers after reset {registers}")
        await bench.detach()
        result_ok, figures, mirror = await self.calibrate(curves, window)
        ok &= result_ok
        bench.report("reset_in_search", ok,
                     f"reset during count 4: every output and register back to its reset value, "
                     f"then a new calibration gave band {mirror.band if mirror else '-'} code "
                     f"{mirror.code if mirror else '-'} as calibration.py")

    async def registers(self, curves):
        bench = self.bench
        await bench.reset()
        loop = await bench.attach(curves)
        values = [await bench.read(address) for address in range(8)]
        ok = bench.check(values == [0, 0, NOMINAL_CODE, 0, 0, 0, 0x6F, 0], f"reset values {values}")
        await bench.write(CAL_CFG, 0xA5)
        ok &= bench.check(await bench.read(CAL_CFG) == 0xA5, "CAL_CFG reads back")
        await bench.write(BAND, 5)
        await bench.write(ICP, 11)
        ok &= bench.check(await bench.read(BAND) == 0 and await bench.read(ICP) == NOMINAL_CODE,
                          "BAND and ICP read the current codes while not forced")
        await bench.write(CTRL, FORCE_CODES | AUTO_RECAL | STANDBY)
        ok &= bench.check(await bench.read(CTRL) == 0x0E, "CTRL reads back")
        ok &= bench.check(await bench.read(BAND) == 5 and await bench.read(ICP) == 11,
                          "forced BAND and ICP read back")
        ok &= bench.check(bench.signal("band") == 5 and bench.signal("icp") == 11,
                          "forced codes drive the outputs")
        await bench.write(CTRL, 0)
        await bench.write(CAL_CFG, config_byte(256))
        await bench.write(CTRL, START | FORCE_CODES)
        closed = await bench.wait_for(lambda: bench.signal("pump_en"), 5000)
        ok &= bench.check(closed is not None and not self.cal_counts(),
                          "force_codes closes the loop without a search")
        status = await bench.status()
        ok &= bench.check(status["phase"] == 2 and not status["cal_done"], f"status {status}")
        await Timer(10, unit="us")
        count_ok, count = await self.count_register()
        ok &= count_ok
        ok &= bench.check(await bench.read(7) == 0, "address 7 reads 0")
        bench.report("registers", ok,
                     f"reset values, CTRL, BAND, ICP and CAL_CFG written and read back, forced codes "
                     f"on the outputs without a search, STATUS phase {status['phase']}, COUNT {count}")


def fold_band(curves, band, window):
    """The same curves with a bump on one band between the inner taps, so that its tap-2
    count passes its tap-3 count by two while the end counts stay as they were."""
    vctrl = np.linspace(0.0, curves.vdd, 121)
    excess = curves.frequency(band, 0.90) - curves.frequency(band, 0.67) + 2.5 * 8.0e9 / window
    bump = np.where((vctrl > 0.45) & (vctrl < 0.90),
                    excess * np.sin(np.pi * (vctrl - 0.45) / 0.45) / np.sin(np.pi * 0.22 / 0.45), 0.0)
    points = {each: curves.points(each) for each in curves.bands}
    points[band] = (vctrl, curves.frequency(band, vctrl) + bump)
    return OscillatorCurves.from_points(points, curves.vdd)


@cocotb.test()
async def logic_bench(dut):
    cases = Cases(dut)
    bench = cases.bench
    await cases.start()
    results = Path(os.environ.get("LOGIC_RESULTS", "logic_cases.txt"))

    async def guarded(name, coroutine):
        try:
            await coroutine
        except Exception:
            bench.check(False, f"{name} raised")
            bench.report(name, False, "raised " + traceback.format_exc().strip().splitlines()[-1])
            await bench.detach()

    try:
        curves, _ = corner_curves("tt")
    except FileNotFoundError as error:
        curves = None
        missing = str(error)

    async def with_curves(name, make):
        if curves is None:
            bench.check(False, f"{name}: {missing}")
            bench.report(name, False, f"not run: {missing}")
        else:
            await guarded(name, make())

    await with_curves("registers", lambda: cases.registers(curves))
    tt = None
    for corner, window in (("tt", 4096), ("ss_hot", 1024), ("ff_cold", 1024)):
        mirror = None

        async def run_corner():
            nonlocal mirror
            mirror = await cases.cold_start(corner, window)
            if mirror is not None:
                await cases.drift(corner)
            else:
                bench.check(False, f"drift_{corner} needs the {corner} calibration")
                bench.report(f"drift_{corner}", False, f"not run: the {corner} cold start failed")
        await guarded(f"cold_start_{corner}", run_corner())
        if corner == "tt":
            tt = mirror
            for name, case in (("standby_wake", cases.standby), ("reference_stop", cases.reference_stop)):
                if tt is not None:
                    await guarded(name, case())
                else:
                    bench.check(False, f"{name} needs the tt calibration")
                    bench.report(name, False, "not run: the tt cold start failed")
        await bench.detach()

    await with_curves("folded_band", lambda: cases.folded(curves))
    await with_curves("no_band", lambda: cases.no_band(curves))
    await with_curves("retry_limit", lambda: cases.retry_limit(curves))
    await with_curves("no_feedback", lambda: cases.no_feedback(curves))
    await with_curves("reset_in_search", lambda: cases.reset_in_search(curves))
    if tt is not None:
        await guarded("rail_pinned", cases.pinned(curves, tt.band, tt.code))
    else:
        bench.check(False, "rail_pinned needs the tt calibration")
        bench.report("rail_pinned", False, "not run: the tt cold start failed")
    await bench.detach()

    bench.lines.append(f"failures = {bench.failures}")
    results.write_text("# written by tests/logic/bench_ctrl.py under benches/logic.py\n"
                       + "\n".join(bench.lines) + "\n")
    for line in bench.lines:
        dut._log.info(line)
