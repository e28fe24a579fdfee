import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["KLAYOUT_PATH"], "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# name, type, drain, gate, source, w and l in um, fingers, as in analog/vco_core.sp
# Type v is a pMOS in its own well at vctrl.
MOS = """
xm1    n outp   g1     tail      32  0.13  16
xm2    n outn   g2     tail      32  0.13  16
xnb    n vb     gt     vss        2  1.55   1
xm4    n ibias  ibias  vss        2  0.5    1
xm5    n ibias  run    gt         8  0.13   4
xm6    n gt     runb   vss        1  0.13   1
xm7    p runb   run    vdd_vco    2  0.13   1
xm8    n runb   run    vss        1  0.13   1
xna    n pd     gt     vss        1  0.5    1
xpa    p pd     pd     vdd_vco    5  0.5    5
xpt    p gtail  pd     vdd_vco   10  0.5   10
xnt    n gtail  gtail  vss        2  0.5    1
xm3    n tail   gtail  vss       48  0.5   24
xm9    n tail   x      vss      128  0.5   64
xm10   n x      runb   vss        1  0.13   1
xd3    n vdb    vdb    vss        4  0.13   2
xq1    n m      vrp    vss        4  0.13   2
xq2    n m      vrp    vss        4  0.13   2
xqm    p m      m      vdd_vco    8  0.5    8
xqx    p x      m      vdd_vco    8  0.5    8
xd1    n x      d1     vss        4  0.13   2
xd2    n x      d2     vss        4  0.13   2
xv1    v vctrl  outp   vctrl     13  0.5   13
xv2    v vctrl  outn   vctrl     13  0.5   13
xi0p   p en0    band0  vdd_vco    2  0.13   1
xi0n   n en0    band0  vss        1  0.13   1
xi1p   p en1    band1  vdd_vco    2  0.13   1
xi1n   n en1    band1  vss        1  0.13   1
xi2p   p en2    band2  vdd_vco    2  0.13   1
xi2n   n en2    band2  vss        1  0.13   1
xs0    n a0     en0    b0        20  0.13  10
xs1    n a1     en1    b1        38  0.13  19
xs2    n a2     en2    b2        76  0.13  38
xcfp   n vs     outp   vs       138  0.15  69
xcfn   n vs     outn   vs       138  0.15  69
"""

# cap_cmim: name, side in um, top plate, bottom plate
MIM = """
xcc1   12    outn  g1
xcc2   12    outp  g2
xcb    20    vb    vss
xcx    10    x     vss
xcd1   5.23  outp  d1
xcd2   5.23  outn  d2
xce1   1.83  d1    vss
xce2   1.83  d2    vss
xc0p   4.9   outp  a0
xc0n   4.9   outn  b0
xc1p   6.4   outp  a1
xc1n   6.4   outn  b1
xc2p   8.9   outp  a2
xc2n   8.9   outn  b2
xcvs   20    vs    vss
"""

# rppd: name, w and l in um, lower end, upper end
RES = """
xrg1   0.5   20     g1       vb
xrg2   0.5   20     g2       vb
xrb1   2     30     vb       vdd_vco
xra1   0.5   120    vrp      vdd_vco
xra2   0.5   28.5   vdb      vrp
xrd4   0.5   40     vdb      d1
xrd5   0.5   40     vdb      d2
xr0a   0.5   100    vs       a0
xr0b   0.5   100    vs       b0
xr1a   0.5   100    vs       a1
xr1b   0.5   100    vs       b1
xr2a   0.5   100    vs       a2
xr2b   0.5   100    vs       b2
xrv1   1     23     vs1      vdd_vco
xrv2   1     23     vs2      vs1
xrv3   1     23     vs3      vs2
xrv4   1     23     vs       vs3
xrv5   1     23     vss      vs
"""

PORTS = "outp outn vctrl band0 band1 band2 run ibias vdd_vco vss".split()
TANK = ("outp", "outn")
SUPPLY = {"n": "vss", "p": "vdd_vco", "v": "vctrl"}

# rows from the bottom up, each as the devices left of the tank's axis (outer first), those on
# it, and the mirrored ones right of it (inner first); a device named x:a or x:b is half of x
# The bank's resistors stand upright right under the switches. The detector and gate resistors
# lie flat between the detectors and the tail, so that d1, d2, g1 and g2 stay short: their
# wiring divides the swing that the detectors and the pair's gates see.
ROWS = [
    ("n", "xq1", "xi0n xi1n xi2n xm8 xm6 xm5 xm4 xnb xna xnt xd3 xm10", "xq2"),
    ("p", "xqm", "xi0p xi1p xi2p xm7 xpa xpt", "xqx"),
    ("mim", "", "xcx xcb xcvs", ""),
    ("res", "xr2a xr1a xr0a", "xrv5 xrv4 xrv3 xrv2 xrv1 xra2 xra1 xrb1", "xr0b xr1b xr2b"),
    ("n", "xs2:a xs0:a", "xs1", "xs0:b xs2:b"),
    ("mim", "xc2p xc1p xc0p", "", "xc0n xc1n xc2n"),
    ("n", "xcfp", "", "xcfn"),
    ("v", "xv1", "", "xv2"),
    ("mim", "xcc2 xcd1 xce1", "", "xce2 xcd2 xcc1"),
    ("n", "xd1", "", "xd2"),
    ("flat", "xrd4 xrg2", "", "xrg1 xrd5"),
    ("n", "xm9:a xm3:a", "", "xm3:b xm9:b"),
    ("n", "xm2:b", "", "xm1:b"),
    ("n", "xm1:a", "", "xm2:a"),
]

# nets joined under a device (first) or over its gate (second) by one Metal1 comb with a single
# pin, so that the tank and the bank's switched nodes get no stubs between those of another net
COMBS = {
    "xm1": ("tail", "outp"), "xm2": ("tail", "outn"),
    "xs0": ("b0", "a0"), "xs1": ("b1", "a1"), "xs2": ("b2", "a2"),
    "xcfp": ("vs", None), "xcfn": ("vs", None),
}

# the bank's switched nodes keep their columns apart
CLEAR = {"a0", "a1", "a2", "b0", "b1", "b2"}

AXIS = 60.0
TANK_X = 20.0
TANK_WIDTH = 2.0

PAD = 0.46
SPACE = 0.29
TRACK = 0.46
RAIL = 1.0
RAIL_GAP = 0.8
COLUMN = 0.5
SUPPLY_X = {"vss": -3.0, "vdd_vco": -1.6, "vctrl": -4.4}
LEFT = -5.4

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "m3pin": (30, 2), "m4pin": (50, 2), "topmetal1pin": (126, 2),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vco_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, cell=top):
    x1, x2 = sorted((snap(x1), snap(x2)))
    y1, y2 = sorted((snap(y1), snap(y2)))
    cell.shapes(layer[name]).insert(db.DBox(x1, y1, x2, y2))


def via(name, x, y, cell=top):
    rect(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)


def table(text):
    return {line.split()[0]: line.split()[1:] for line in text.strip().split("\n")}


mos = {name: dict(kind=kind, d=d, g=g, s=s, w=float(w), l=float(l), ng=int(ng))
       for name, (kind, d, g, s, w, l, ng) in table(MOS).items()}
mims = {name: (float(side), top_net, bottom_net) for name, (side, top_net, bottom_net) in table(MIM).items()}
resistors = {name: (float(w), float(l), low, high) for name, (w, l, low, high) in table(RES).items()}
used = {}

pcells = {}


def pcell(kind, w, l, ng):
    key = (kind, round(w * 1000), round(l * 1000), ng)
    if key not in pcells:
        name = "nmos" if kind == "n" else "pmos"
        cell = layout.create_cell(name, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        boxes = {name: [shape.dbbox() for shape in cell.each_shape(layer[name])] for name in ("m1", "activ", "poly")}
        strips = sorted({(b.left, b.right, b.bottom, b.top) for b in boxes["m1"]})
        active = max(boxes["activ"], key=lambda b: b.area())
        gates = sorted({(b.left, b.right) for b in boxes["poly"]})
        pcells[key] = dict(cell=cell, strips=strips, width=active.right, finger=active.top, gates=gates)
    return pcells[key]


def unit(name):
    """Device or half device: kind and its sizes."""
    base, _, half = name.partition(":")
    if base in mos:
        device = dict(mos[base], name=base)
        if half:
            device["w"] /= 2
            device["ng"] //= 2
        return "mos", device
    if base in mims:
        return "mim", mims[base]
    return "res", resistors[base]


def footprint(name, flat=False):
    kind, device = unit(name)
    if flat:
        return device[1] + 2.0
    if kind == "mos":
        shape = pcell("n" if device["kind"] == "n" else "p", device["w"], device["l"], device["ng"])
        return PAD + shape["width"] + SPACE
    if kind == "mim":
        return device[0] + 2.2
    return device[0] + 1.4


class Row:
    def __init__(self, kind):
        self.kind = kind
        self.rail = SUPPLY.get(kind)
        self.pins = []
        self.cell = layout.create_cell(f"row{len(rows)}")
        self.height = 0.0
        self.bars = []

    def pin(self, net, x, y, from_m1=False):
        if from_m1:
            via("via1", x, y, self.cell)
        self.pins.append((net, x, y))

    def place(self, name, x, mirror):
        base, _, half = name.partition(":")
        used[base] = used.get(base, 0) + (0.5 if half else 1)
        kind, device = unit(name)
        getattr(self, "flat" if self.kind == "flat" else kind)(device, x, mirror)

    def mos(self, device, x, mirror):
        shape = pcell("n" if device["kind"] == "n" else "p", device["w"], device["l"], device["ng"])
        width, fw = shape["width"], shape["finger"]
        drain, gate, source = device["d"], device["g"], device["s"]
        x0 = x + SPACE if mirror else x + PAD
        if mirror:
            self.cell.insert(db.DCellInstArray(shape["cell"].cell_index(), db.DTrans(db.DTrans.M90, x0 + width, 0)))
        else:
            self.cell.insert(db.DCellInstArray(shape["cell"].cell_index(), db.DTrans(x0, 0)))

        def span(name, left, bottom, end, top_y):
            if mirror:
                left, end = width - end, width - left
            rect(name, x0 + left, bottom, x0 + end, top_y, self.cell)

        def at(u):
            return x0 + (width - u if mirror else u)

        if drain == self.rail and source != self.rail:
            drain, source = source, drain

        # gate bar over the finger ends, contact beside the device
        span("poly", -PAD, fw + 0.12, shape["gates"][-1][1], fw + 0.42)
        span("cont", -0.38, fw + 0.19, -0.22, fw + 0.35)
        span("m1", -PAD, fw + 0.11, -0.14, fw + 0.43)
        self.pin(gate, at(-0.30), fw + 0.27, from_m1=True)

        below, above = COMBS.get(device["name"], (None, None))
        combed = {}
        for index, (left, strip_right, bottom, _) in enumerate(shape["strips"]):
            net = source if index % 2 == 0 else drain
            centre = at((left + strip_right) / 2)
            if net == self.rail:
                span("m1", left, -RAIL_GAP - 0.3, strip_right, bottom + 0.1)
            elif net == below:
                span("m1", left, -0.5, strip_right, bottom + 0.1)
                combed.setdefault(net, []).append(centre)
            elif net == above:
                span("m1", left, fw - 0.1, strip_right, fw + 0.9)
                combed.setdefault(net, []).append(centre)
            else:
                rect("m1", centre - 0.105, fw - 0.345, centre + 0.105, fw - 0.055, self.cell)
                self.pin(net, centre, fw - 0.2, from_m1=True)
        for net, centres in combed.items():
            centres.sort()
            middle = centres[len(centres) // 2]
            if net == below:
                rect("m1", centres[0] - 0.08, -0.5, centres[-1] + 0.08, -0.2, self.cell)
                rect("m1", middle - 0.105, fw - 0.345, middle + 0.105, fw - 0.055, self.cell)
                self.pin(net, middle, fw - 0.2, from_m1=True)
            else:
                rect("m1", centres[0] - 0.08, fw + 0.6, centres[-1] + 0.08, fw + 0.9, self.cell)
                self.pin(net, middle, fw + 0.75, from_m1=True)
        self.height = max(self.height, fw + (0.95 if above else 0.43))

    def mim(self, device, x, mirror):
        side, top_net, bottom_net = device
        x0 = x + (1.6 if mirror else 0.6)
        cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{side:g}u", "l": f"{side:g}u"})
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, 0.6)))
        plate = next(cell.each_shape(layer["topmetal1"])).dbbox()

        def at(u):
            return x0 + (side - u if mirror else u)

        # bottom plate by a Metal5 tab at the outer edge
        stacks = [(bottom_net, at(0.0), side + 2.0)]
        rect("m5", at(-0.6), side + 1.0, at(0.6), side + 2.4, self.cell)

        # top plate on the tank straight up to the tank's bar, any other by a TopMetal1 tab onto
        # a Metal5 island at the inner edge
        if top_net in TANK:
            rect("topmetal1", x0 + plate.left, side, x0 + plate.right, BAR + 0.5, self.cell)
            self.bars.append((top_net, x0 + plate.left, x0 + plate.right))
        else:
            # a plate narrower than the least TopMetal1 width is covered whole by its tab
            inner = side - plate.left
            if plate.width() < 1.7:
                inner = side / 2 + 0.85
                rect("topmetal1", at(inner - 1.7), 0.6 + plate.bottom, at(inner), side, self.cell)
            rect("topmetal1", at(inner - 1.7), side - 0.5, at(inner), side + 5.4, self.cell)
            rect("m5", at(inner - 1.5), side + 2.8, at(inner - 0.2), side + 5.2, self.cell)
            centre = at(inner - 0.85)
            rect("topvia1", centre - 0.21, side + 2.99, centre + 0.21, side + 3.41, self.cell)
            stacks.append((top_net, centre, side + 4.6))
        for net, px, py in stacks:
            via("via4", px, py, self.cell)
            rect("m4", px - 0.2, py - 0.2, px + 0.2, py + 0.2, self.cell)
            via("via3", px, py, self.cell)
            rect("m3", px - 0.2, py - 0.2, px + 0.2, py + 0.2, self.cell)
            via("via2", px, py, self.cell)
            self.pin(net, px, py)
        self.height = max(self.height, side + 5.6)

    def res(self, device, x, mirror):
        w, length, low, high = device
        body = x + (1.2 if mirror else 0.2)
        cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{w:g}u", "l": f"{length:g}u", "b": 0})
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(body, 1.0)))

        # the lower end steps aside, so that its stub passes the upper end's
        centre = body + w / 2
        side = body - 0.45 if mirror else body + w + 0.45
        rect("m1", min(side, centre) - 0.145, 0.615, max(side, centre) + 0.145, 0.825, self.cell)
        rect("m1", centre - 0.145, length + 1.175, centre + 0.145, length + 1.385, self.cell)
        via("via1", side, 0.72, self.cell)
        via("via1", centre, length + 1.28, self.cell)
        self.pins += [(low, side, 0.72), (high, centre, length + 1.28)]
        self.height = max(self.height, length + 1.8)

    def flat(self, device, x, mirror):
        w, length, low, high = device
        cell = layout.create_cell("rppd", "SG13_dev", {"w": f"{w:g}u", "l": f"{length:g}u", "b": 0})
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DTrans.R90, x + length + 0.81, 1.0)))
        ends = (x + 0.53, x + length + 1.09)
        if mirror:
            low, high = high, low
        for net, end in zip((low, high), ends):
            rect("m1", end - 0.145, 1.0 + w / 2 - 0.105, end + 0.145, 1.0 + w / 2 + 0.105, self.cell)
            via("via1", end, 1.0 + w / 2, self.cell)
            self.pins.append((net, end, 1.0 + w / 2))
        self.height = max(self.height, w + 1.6)


# tank caps reach their bar, which is drawn once the row's height is known
BAR = 0.0
rows = []
for kind, left, centre, right in ROWS:
    row = Row(kind)
    rows.append(row)
    left, centre, right = left.split(), centre.split(), right.split()
    flat = kind == "flat"
    centre_width = sum(footprint(name, flat) for name in centre)
    if kind == "mim":
        BAR = max(mims[name.partition(":")[0]][0] for name in left + centre + right) + 2.6
    x = AXIS - centre_width / 2 - sum(footprint(name, flat) for name in left)
    for name in left + centre:
        row.place(name, x, False)
        x += footprint(name, flat)
    for name in right:
        row.place(name, x, True)
        x += footprint(name, flat)
    row.x = x
    if row.bars:
        row.height = max(row.height, BAR + 2.5)
        for net in TANK:
            spans = [(low, high) for bar_net, low, high in row.bars if bar_net == net]
            line = AXIS - TANK_X if net == "outp" else AXIS + TANK_X
            low = min([low for low, _ in spans] + [line - TANK_WIDTH / 2])
            high = max([high for _, high in spans] + [line + TANK_WIDTH / 2])
            rect("topmetal1", low, BAR + 0.5, high, BAR + 2.5, row.cell)
        row.tank_y = BAR + 0.5
whole = {name: 1 for name in list(mos) + list(mims) + list(resistors)}
assert used == whole, {name for name in whole if used.get(name) != 1}

# channel tracks, one per net of the row, in order of the net's first pin
y = 0.0
tracks = {}
for row in rows:
    row.y = y + RAIL + RAIL_GAP
    spans = {}
    for net, x, _ in row.pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    order = sorted(spans, key=lambda net: (spans[net][0], net))
    base = row.y + row.height + 0.45
    row.tracks = {net: base + index * TRACK for index, net in enumerate(order)}
    for net, track_y in row.tracks.items():
        tracks.setdefault(net, []).append((row, track_y))
    y = row.y + row.height + 0.45 + len(order) * TRACK + 0.45
    top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0, row.y)))
height = y + 2.0
right = max(row.x for row in rows) + 0.5

# stubs from each pin up to its track
for row in rows:
    for net, x, pin_y in row.pins:
        track_y = row.tracks[net]
        rect("m2", x - 0.1, row.y + pin_y - 0.145, x + 0.1, track_y + 0.145)
        via("via2", x, track_y)

# one Metal4 column for each net that spans rows, at the free slot nearest the middle of its pins
# A slot is taken only over the height of the column in it, so short columns can share one.
taken = {}


def free(slot, low, high):
    return all(high + 1.0 < other_low or other_high + 1.0 < low for other_low, other_high in taken.get(slot, []))


for row in rows:
    if row.kind == "mim":
        for _, x, _ in row.pins:
            for shift in (-1, 0, 1):
                taken.setdefault(round(x / COLUMN) + shift, []).append((row.y, row.y + row.height))

# the tank lines take their own slots from the bank up, for the via stacks onto them
columns = {"outp": AXIS - TANK_X, "outn": AXIS + TANK_X}
bank = next(row for row in rows if row.bars)
assert all(row.kind in "nv" or row.bars or row.kind == "flat" for row in rows[rows.index(bank):]), \
    "only tank caps, flat resistors and transistors under the tank lines"
for x in columns.values():
    for shift in range(-3, 4):
        taken.setdefault(round(x / COLUMN) + shift, []).append((bank.y, height))

for net in sorted(tracks, key=lambda net: (-len(tracks[net]), net)):
    if len(tracks[net]) > 1 and net not in SUPPLY_X and net not in TANK:
        xs = [x for row, _ in tracks[net] for n, x, _ in row.pins if n == net]
        ys = [track_y for _, track_y in tracks[net]]
        low, high = min(ys), max(ys)
        slot = round(sum(xs) / len(xs) / COLUMN)
        need = (-1, 0, 1) if net in CLEAR else (0,)
        for shift in sorted(range(-400, 400), key=abs):
            if all(free(slot + shift + k, low, high) for k in need) and (slot + shift) * COLUMN > 0.5:
                slot += shift
                break
        for k in (-1, 0, 1) if net in CLEAR else (0,):
            taken.setdefault(slot + k, []).append((low, high))
        columns[net] = slot * COLUMN
columns.update(SUPPLY_X)


def extent(net, row):
    xs = [x for n, x, _ in row.pins if n == net]
    if net in columns:
        xs.append(columns[net])
    left, end = min(xs) - 0.145, max(xs) + 0.145
    return left, max(end, left + 0.8)


# port pins at the left end of each port's first track
for net in PORTS:
    if net not in SUPPLY_X and net not in TANK:
        row, track_y = tracks[net][0]
        left, _ = extent(net, row)
        for name in ("m3", "m3pin"):
            rect(name, left - 0.8, track_y - 0.1, left, track_y + 0.1)
        top.shapes(layer["m3pin"]).insert(db.DText(net, db.DTrans(snap(left - 0.4), snap(track_y))))

for net in sorted(tracks):
    column = columns.get(net)
    for row, track_y in tracks[net]:
        left, end = extent(net, row)
        rect("m3", left, track_y - 0.1, end, track_y + 0.1)
        if column is None:
            continue
        via("via3", column, track_y)
        if net in TANK:
            # up onto the tank line, the top via beside the lower ones
            rect("m4", column - 0.3, track_y - 0.3, column + 0.3, track_y + 0.3)
            via("via4", column, track_y)
            rect("m5", column - 0.45, track_y - 0.45, column + 0.45, track_y + 1.35)
            rect("topvia1", column - 0.21, track_y + 0.69, column + 0.21, track_y + 1.11)
    if column is not None and net not in SUPPLY_X and net not in TANK:
        ys = [track_y for _, track_y in tracks[net]]
        rect("m4", column - 0.1, min(ys) - 0.145, column + 0.1, max(ys) + 0.145)

# tank lines on TopMetal1 from the bank's bar to the coil's terminals at the top edge
for net, x in columns.items():
    if net in TANK:
        rect("topmetal1", x - TANK_WIDTH / 2, bank.y + bank.tank_y, x + TANK_WIDTH / 2, height)
        rect("topmetal1pin", x - TANK_WIDTH / 2, height - 2.0, x + TANK_WIDTH / 2, height)
        top.shapes(layer["topmetal1pin"]).insert(db.DText(net, db.DTrans(snap(x), snap(height - 1.0))))

# supply rails on the taps, Metal4 straps on the left
for row in rows:
    if row.rail is None:
        continue
    rail_y = row.y - RAIL_GAP - RAIL
    tap = layout.create_cell("ptap1" if row.kind == "n" else "ntap1", "SG13_dev",
                             {"w": f"{snap(right - LEFT):g}u", "l": f"{RAIL:g}u"})
    top.insert(db.DCellInstArray(tap.cell_index(), db.DTrans(LEFT, rail_y)))
    rect("m1", LEFT, rail_y + 0.08, right, rail_y + RAIL - 0.08)
    x = SUPPLY_X[row.rail]
    centre = rail_y + RAIL / 2
    for name in ("m2", "m3"):
        rect(name, x - 0.45, centre - 0.2, x + 0.45, centre + 0.2)
    for offset in (-0.25, 0.25):
        for name in ("via1", "via2", "via3"):
            via(name, x + offset, centre)
    if row.kind != "n":
        rect("nwell", LEFT - 0.3, rail_y - 0.3, right + 0.3, row.y + row.height + 0.1)
        rect("psd", 0.0, row.y - 0.35, row.x, row.y + row.height + 0.07)
for net, x in SUPPLY_X.items():
    rect("m4", x - 0.5, 0.0, x + 0.5, height)
    rect("m4pin", x - 0.5, 0.0, x + 0.5, height)
    top.shapes(layer["m4pin"]).insert(db.DText(net, db.DTrans(snap(x), snap(height / 2))))

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/vco_core.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
box = top.dbbox()
print(f"vco_core {box.width():.1f} x {box.height():.1f} um, {sum(len(row.pins) for row in rows)} pins, {len(columns)} columns")
