from fumelo.model.nonlinear import Loop


class AnalogStandIn:
    """The analog part around the controller, for the logic bench: bias taps, cal switch,
    pump and filter, oscillator and dividers, on the event-driven loop model. Reference
    edges fall at k x 4 ns and clk_ref4 at k x 16 ns from the stand-in's time zero."""

    def __init__(self, params, band=0, code=0, vctrl=0.0):
        self.params = params
        self.loop = Loop(params, band, code, vctrl=vctrl)
        self.loop.record = False
        self.loop.pump_en = False
        self.loop.run = False
        self.loop.div_rst = True
        self.fb4_edges = []

    @property
    def ref4_period(self):
        return 4 * self.params.t_ref

    @property
    def time(self):
        return self.loop.t

    @property
    def vctrl(self):
        return self.loop.v2

    @property
    def frequency_hz(self):
        return self.loop.frequency_hz

    @property
    def offset_hz(self):
        return self.loop.offset_hz

    @offset_hz.setter
    def offset_hz(self, value):
        self.loop.offset_hz = float(value)

    @property
    def reference_on(self):
        return self.loop.reference_on

    @reference_on.setter
    def reference_on(self, value):
        self.loop.reference_on = bool(value)

    def set_curves(self, curves):
        self.loop.set_curves(curves)

    def force_vctrl(self, vctrl):
        """Puts vctrl and C1 at a voltage at once (a loop stuck at a rail)."""
        self.loop.v1 = self.loop.v2 = min(max(float(vctrl), 0.0), self.params.vdd)

    def step(self, duration_s, *, band, code, tap, cal, pump_en, hold, run, div_rst):
        loop = self.loop
        taps = self.params.taps
        if not 0 <= int(tap) < len(taps):
            raise ValueError(f"tap {tap} outside 0 to {len(taps) - 1}")
        loop.band = int(band)
        loop.code = int(code)
        loop.vtap = float(taps[int(tap)])
        loop.cal = bool(cal)
        loop.hold = bool(hold)

        if bool(run) and not loop.run:
            loop.osc_start = loop.t + self.params.restart_s
        loop.run = bool(run)
        if bool(div_rst):
            loop.div_rst = True
        elif loop.div_rst:
            loop.release_dividers()
        loop.enable_pump(pump_en)

        start = len(loop.fb4_times)
        loop.advance(loop.t + duration_s)
        self.fb4_edges = loop.fb4_times[start:]
        del loop.fb4_times[:]
        return self.fb4_edges
