import math
import os
import sys

import klayout.db as db

kit = os.path.join(os.environ["KLAYOUT_PATH"], "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# name, type, drain, gate, source, w and l in um, m, as in analog/pfd.sp and analog/cp.sp
PFD = """
xmri1p   p refb   ref     vdd       1 0.13   1
xmri1n   n refb   ref     vss       4 0.13   1
xmri2p   p cku    refb    vdd       4 0.18   1
xmri2n   n cku    refb    vss       1 0.13   1
xmfi1p   p fbb    fb      vdd       1 0.13   1
xmfi1n   n fbb    fb      vss       4 0.13   1
xmfi2p   p ckd    fbb     vdd       4 0.18   1
xmfi2n   n ckd    fbb     vss       1 0.13   1
xmenp    p enb    pump_en vdd       1 0.13   1
xmenn    n enb    pump_en vss     0.5 0.13   1
xmu1     p pu1    cku     vdd       2 0.13   1
xmu2     p pu2    rst     pu1       1 0.13   1
xmu3     p xu     enb     pu2       2 0.13   1
xmu4     n xu     rst     vss     4.5 0.13   1
xmu5     n xu     enb     vss     0.5 0.13   1
xmu6     p yu     cku     vdd       1 0.13   1
xmu7     p yu     xu      vdd       9 0.13   1
xmu8     n yu     xu      nu1       4 0.13   1
xmu9     n nu1    cku     vss       4 0.13   1
xmu10    p qu     yu      vdd       4 0.13   1
xmu11    n qu     yu      vss     1.5 0.13   1
xmd1     p pd1    ckd     vdd       2 0.13   1
xmd2     p pd2    rst     pd1       1 0.13   1
xmd3     p xd     enb     pd2       2 0.13   1
xmd4     n xd     rst     vss     4.5 0.13   1
xmd5     n xd     enb     vss     0.5 0.13   1
xmd6     p yd     ckd     vdd       1 0.13   1
xmd7     p yd     xd      vdd       9 0.13   1
xmd8     n yd     xd      nd1       4 0.13   1
xmd9     n nd1    ckd     vss       4 0.13   1
xmd10    p qd     yd      vdd       4 0.13   1
xmd11    n qd     yd      vss     1.5 0.13   1
xmsup    p au     yu      vdd       4 0.13   1
xmsun    n au     yu      vss     0.5 0.13   1
xmsdp    p ad     yd      vdd       4 0.13   1
xmsdn    n ad     yd      vss     0.5 0.13   1
xmnpu    p rb     au      vdd       1 0.13   1
xmnpd    p rb     ad      vdd       1 0.13   1
xmnn1    n rb     au      rm1       4 0.13   1
xmnn2    n rm1    ad      vss       4 0.13   1
xmnn3    n rb     ad      rm2       4 0.13   1
xmnn4    n rm2    au      vss       4 0.13   1
xmrip1   p rst    rb      vdd     4.5 0.13   1
xmrip2   p rst    rb      vdd     4.5 0.13   1
xmrin1   n rst    rb      vss     1.5 0.13   1
xmrin2   n rst    rb      vss     1.5 0.13   1
xmua1p   p qub    qu      vdd       3 0.13   1
xmua1n   n qub    qu      vss     1.5 0.13   1
xmua2p   p up     qub     vdd       8 0.13   1
xmua2n   n up     qub     vss       4 0.13   1
xmub1p   p qup    vss     qu        3 0.13   1
xmub1n   n qup    vdd     qu      1.5 0.13   1
xmub2p   p upb    qup     vdd       8 0.13   1
xmub2n   n upb    qup     vss       4 0.13   1
xmda1p   p qdb    qd      vdd     3.3 0.13   1
xmda1n   n qdb    qd      vss    1.65 0.13   1
xmda2p   p dn     qdb     vdd       8 0.13   1
xmda2n   n dn     qdb     vss       4 0.13   1
xmdb1p   p qdp    vss     qd        3 0.13   1
xmdb1n   n qdp    vdd     qd      1.5 0.13   1
xmdb2p   p dnb    qdp     vdd       8 0.13   1
xmdb2n   n dnb    qdp     vss       4 0.13   1
"""

CP = """
xmnref   n ibias  ibias   vss       6    3   9
xmnr0    n ibias  vgr0    vss       6    3   1
xmnr1    n ibias  vgr1    vss       6    3   2
xmnr2    n ibias  vgr2    vss       6    3   1
xmnr3    n ibias  vgr3    vss       6    3   3
xmnbp    n vbp    ibias   vss       6    3   2
xmpbp    p vbp    vbp     vdd       8    1   1
xmi0p    p bit0b  icp0    vdd       1 0.13   1
xmi0n    n bit0b  icp0    vss     0.5 0.13   1
xmi1p    p bit1b  icp1    vdd       1 0.13   1
xmi1n    n bit1b  icp1    vss     0.5 0.13   1
xmi2p    p bit2b  icp2    vdd       1 0.13   1
xmi2n    n bit2b  icp2    vss     0.5 0.13   1
xmi3p    p bit3b  icp3    vdd       1 0.13   1
xmi3n    n bit3b  icp3    vss     0.5 0.13   1
xmn23a   p bit23b icp2    vdd       1 0.13   1
xmn23b   p bit23b icp3    vdd       1 0.13   1
xmn23c   n bit23b icp2    n23       1 0.13   1
xmn23d   n n23    icp3    vss       1 0.13   1
xmi23p   p bit23  bit23b  vdd       1 0.13   1
xmi23n   n bit23  bit23b  vss     0.5 0.13   1
xmfn0    n vgr0   bit0b   ibias     1 0.13   1
xmfp0    p vgr0   icp0    ibias     1 0.13   1
xmfo0    n vgr0   icp0    vss     0.5 0.13   1
xmfn1    n vgr1   bit1b   ibias     1 0.13   1
xmfp1    p vgr1   icp1    ibias     1 0.13   1
xmfo1    n vgr1   icp1    vss     0.5 0.13   1
xmfn2    n vgr2   bit2b   ibias     1 0.13   1
xmfp2    p vgr2   icp2    ibias     1 0.13   1
xmfo2    n vgr2   icp2    vss     0.5 0.13   1
xmfn3    n vgr3   bit3b   ibias     1 0.13   1
xmfp3    p vgr3   icp3    ibias     1 0.13   1
xmfo3    n vgr3   icp3    vss     0.5 0.13   1
xmgn0    n vgn0   icp0    ibias     1 0.13   1
xmgp0    p vgn0   bit0b   ibias     1 0.13   1
xmoff0   n vgn0   bit0b   vss     0.5 0.13   1
xmgn1    n vgn1   icp1    ibias     1 0.13   1
xmgp1    p vgn1   bit1b   ibias     1 0.13   1
xmoff1   n vgn1   bit1b   vss     0.5 0.13   1
xmgn2    n vgn2   icp2    ibias     1 0.13   1
xmgp2    p vgn2   bit2b   ibias     1 0.13   1
xmoff2   n vgn2   bit2b   vss     0.5 0.13   1
xmgn3    n vgn3   icp3    ibias     1 0.13   1
xmgp3    p vgn3   bit3b   ibias     1 0.13   1
xmoff3   n vgn3   bit3b   vss     0.5 0.13   1
xmgn23   n vgn23  bit23   ibias     1 0.13   1
xmgp23   p vgn23  bit23b  ibias     1 0.13   1
xmoff23  n vgn23  bit23b  vss     0.5 0.13   1
xmhn0    n vgp0   icp0    vgp       1 0.13   1
xmhp0    p vgp0   bit0b   vgp       1 0.13   1
xmup0    p vgp0   icp0    vdd     0.5 0.13   1
xmhn1    n vgp1   icp1    vgp       1 0.13   1
xmhp1    p vgp1   bit1b   vgp       1 0.13   1
xmup1    p vgp1   icp1    vdd     0.5 0.13   1
xmhn2    n vgp2   icp2    vgp       1 0.13   1
xmhp2    p vgp2   bit2b   vgp       1 0.13   1
xmup2    p vgp2   icp2    vdd     0.5 0.13   1
xmhn3    n vgp3   icp3    vgp       1 0.13   1
xmhp3    p vgp3   bit3b   vgp       1 0.13   1
xmup3    p vgp3   icp3    vdd     0.5 0.13   1
xmhn23   n vgp23  bit23   vgp       1 0.13   1
xmhp23   p vgp23  bit23b  vgp       1 0.13   1
xmup23   p vgp23  bit23   vdd     0.5 0.13   1
xmsn     n ns     ibias   vss       6    3  44
xmsn0    n ns     vgn0    vss       6    3   2
xmsn1    n ns     vgn1    vss       6    3   4
xmsn2    n ns     vgn2    vss       6    3  20
xmsn3    n ns     vgn3    vss       6    3  42
xmsn23   n ns     vgn23   vss       6    3  18
xmsp     p ps     vgp     vdd       8    1  44
xmsp0    p ps     vgp0    vdd       8    1   2
xmsp1    p ps     vgp1    vdd       8    1   4
xmsp2    p ps     vgp2    vdd       8    1  20
xmsp3    p ps     vgp3    vdd       8    1  42
xmsp23   p ps     vgp23   vdd       8    1  18
xmswpo   p out    upb     ps       10 0.13   2
xmswpd   p dummy  up      ps       10 0.13   2
xmswno   n out    dn      ns        4 0.13   2
xmswnd   n dummy  dnb     ns        4 0.13   2
xmcpo    n out    up      ps        3 0.13   2
xmcpd    n dummy  upb     ps        3 0.13   2
xmldd    p vdd    dn      vdd      10 0.13   2
xmlddb   p vdd    dnb     vdd      10 0.13   2
xmrp     p rp     vgp     vdd       8    1  22
xmrp0    p rp     vgp0    vdd       8    1   1
xmrp1    p rp     vgp1    vdd       8    1   2
xmrp2    p rp     vgp2    vdd       8    1  10
xmrp3    p rp     vgp3    vdd       8    1  21
xmrp23   p rp     vgp23   vdd       8    1   9
xmrsp    p rep    vss     rp       10 0.13   1
xmrsn    n rep    vdd     rn        4 0.13   1
xmrcp    n rep    vdd     rp        3 0.13   1
xmrn     n rn     ibias   vss       6    3  22
xmrn0    n rn     vgn0    vss       6    3   1
xmrn1    n rn     vgn1    vss       6    3   2
xmrn2    n rn     vgn2    vss       6    3  10
xmrn3    n rn     vgn3    vss       6    3  21
xmrn23   n rn     vgn23   vss       6    3   9
xmta     n ta     ibias   vss       6    3   2
xmna1    n na     rep     ta        4    1   1
xmna2    n vgp    out     ta        4    1   1
xmla1    p na     na      vdd       4    1   1
xmla2    p vgp    na      vdd       4    1   1
xmtb     p tb     vbp     vdd       8    1   1
xmpa1    p pa     rep     tb        8    1   1
xmpa2    p pb     out     tb        8    1   1
xmlb1    n pa     pa      vss       2    2   1
xmlb2    n vgp    pa      vss       2    2   1
xmlb3    n pb     pb      vss       2    2   1
xmlb4    n pc     pb      vss       2    2   1
xmlb5    p pc     pc      vdd       4    1   1
xmlb6    p vgp    pc      vdd       4    1   1
xmbc1    p vcn    vbp     vdd       8    1   1
xmbc2    n vcn    vcn     vss       2    4   1
xmbc3    n vcp    ibias   vss       6    3   1
xmbc4    p vcp    vcp     vdd       2    2   1
xmtf     n tf     ibias   vss       6    3   2
xmfa     n sp     dummy   tf        4    2   1
xmfb     n fp     out     tf        4    2   1
xmtg     p tg     vbp     vdd       8    1   1
xmga     p sn     dummy   tg       32    2   1
xmgb     p fn     out     tg       32    2   1
xmdsp    p spa    sp      vdd       8    1   2
xmdspc   p sp     vcp     spa       4  0.5   2
xmdfp    p fpa    fp      vdd       8    1   2
xmdfpc   p fp     vcp     fpa       4  0.5   2
xmmfp    p fma    fp      vdd       8    1   2
xmmfpc   p sn     vcp     fma       4  0.5   2
xmhp     p hpa    sp      vdd       8    1   2
xmhpc    p h      vcp     hpa       4  0.5   2
xmdsn    n sna    sn      vss       4    2   2
xmdsnc   n sn     vcn     sna       2  0.5   2
xmdfn    n fna    fn      vss       4    2   2
xmdfnc   n fn     vcn     fna       2  0.5   2
xmmfn    n fnb    fn      vss       4    2   2
xmmfnc   n sp     vcn     fnb       2  0.5   2
xmhn     n hna    sn      vss       4    2   2
xmhnc    n h      vcn     hna       2  0.5   2
xmon     n dummy  h       vss       2    1   7
xmop     p dummy  vbp     vdd       8    1  14
xmtk     n tk     ibias   vss       6    3   2
xmka     n kb     out     tk        6    1   1
xmkb     n ka     vclamp  tk        4    1   1
xmkc     p ka     ka      vdd       4    1   1
xmkd     p kb     ka      vdd       4    1   1
xmke     p kc     kb      vdd       2  0.5   1
xmkf     n kc     ibias   vss       6    3   1
xmkg     p kd     kc      vdd       1 0.13   1
xmkh     n kd     kc      vss     0.5 0.13   1
xmkp     p vgp    kd      vdd       4 0.13   1
"""

PORTS = "ref fb pump_en icp0 icp1 icp2 icp3 ibias vclamp out vdd vss".split()
SUPPLY = {"n": "vss", "p": "vdd"}

# rows from the bottom up; @x moves on to x um along the row, and a trailing * mirrors the device
# The phase detector sits right under the pump, each half mirroring the other about the reset gate,
# so that its up and down nets are alike and its outputs reach the drivers without long columns.
# The reset gate stands in the middle, beside the devices on rst.
ROWS = [
    ("n", "code", "xmi0n xmi1n xmi2n xmi3n xmn23c xmn23d xmi23n xmfn0 xmfo0 xmgn0 xmoff0 xmhn0 "
                  "xmfn1 xmfo1 xmgn1 xmoff1 xmhn1 xmfn2 xmfo2 xmgn2 xmoff2 xmhn2 "
                  "xmfn3 xmfo3 xmgn3 xmoff3 xmhn3 xmgn23 xmoff23 xmhn23"),
    ("p", "code", "xmi0p xmi1p xmi2p xmi3p xmn23a xmn23b xmi23p xmfp0 xmgp0 xmhp0 xmup0 "
                  "xmfp1 xmgp1 xmhp1 xmup1 xmfp2 xmgp2 xmhp2 xmup2 "
                  "xmfp3 xmgp3 xmhp3 xmup3 xmgp23 xmhp23 xmup23"),
    ("n", "pfd", "xmenn xmri1n xmri2n xmu9 xmu8 xmu11 xmub1n xmua1n xmu5 xmu4 xmsun xmnn2 xmnn1 xmrin1 "
                 "xmrin2* xmnn3* xmnn4* xmsdn* xmd4* xmd5* xmda1n* xmdb1n* xmd11* xmd8* xmd9* xmfi2n* xmfi1n*"),
    ("p", "pfd", "xmenp xmri1p xmri2p xmu6 xmu7 xmu10 xmub1p xmua1p xmu1 xmu2 xmu3 xmsup xmnpu xmrip1 "
                 "xmrip2* xmnpd* xmsdp* xmd3* xmd2* xmd1* xmda1p* xmdb1p* xmd10* xmd7* xmd6* xmfi2p* xmfi1p*"),
    ("n", "pump", "@PUMP xmua2n xmcpo @+5.5 xmcpd* xmub2n* @+11 xmda2n xmswno @+16.5 xmswnd* xmdb2n* @+22 "
                  "xmna2 xmka xmkb xmna1 xmrsn xmrcp xmlb1 xmlb2 xmlb3 xmlb4 xmkh"),
    ("p", "pump", "@PUMP xmua2p xmswpd @+5.5 xmswpo* xmub2p* @+11 xmda2p xmldd @+16.5 xmlddb* xmdb2p* @+22 "
                  "xmpa2 xmpa1 xmtb xmpbp xmla1 xmla2 xmlb5 xmlb6 xmkc xmkd xmke xmkg xmkp xmrsp"),
    ("n", "pump", "xmfa xmbc2 xmdsn xmdsnc xmdfn xmdfnc @26 xmfb xmmfn xmmfnc xmhn xmhnc xmon"),
    ("p", "pump", "xmga xmgb xmtg xmbc1 xmbc4 xmdsp xmdspc xmdfp xmdfpc xmmfp xmmfpc xmhp xmhpc xmop"),
]

# start of the pump's drivers, so that the middle of their four groups faces the reset gate
PUMP = 9.0

# matched unit arrays, dealt out evenly and closed by a dummy at each end of a row
SINKS = "xmsn xmsn0 xmsn1 xmsn2 xmsn3 xmsn23 xmrn xmrn0 xmrn1 xmrn2 xmrn3 xmrn23 " \
        "xmnref xmnr0 xmnr1 xmnr2 xmnr3 xmnbp xmta xmtf xmtk xmkf xmbc3"
SOURCES = "xmsp xmsp0 xmsp1 xmsp2 xmsp3 xmsp23 xmrp xmrp0 xmrp1 xmrp2 xmrp3 xmrp23"
SINK_ROWS, SOURCE_ROWS = 8, 4

# widest finger in each row group, in um
FINGER = {"code": 2.0, "pump": 5.0, "pfd": 2.0}

PAD = 0.46
SPACE = 0.29
START = 0.14
TRACK = 0.46
RAIL = 1.0
RAIL_GAP = 0.8
COLUMN = 0.5
SUPPLY_X = {"vss": -3.0, "vdd": -1.6}
LEFT = -4.0

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "topmetal1": (126, 0), "m3pin": (30, 2), "m4pin": (50, 2),
}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("pfdcp")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def rect(name, x1, y1, x2, y2, cell=top):
    cell.shapes(layer[name]).insert(db.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def via(name, x, y, cell=top):
    rect(name, x - 0.095, y - 0.095, x + 0.095, y + 0.095, cell)


devices = {}
for block, table in (("pfd", PFD), ("cp", CP)):
    for line in table.strip().split("\n"):
        name, kind, drain, gate, source, w, l, m = line.split()
        devices[block, name] = dict(kind=kind, d=drain, g=gate, s=source, w=float(w), l=float(l), m=int(m))


used = []


def device(name, group):
    block = "pfd" if group == "pfd" or ("cp", name) not in devices else "cp"
    used.append((block, name))
    return devices[block, name]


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


def fingers(w, widest):
    count = math.ceil(w / widest - 1e-9)
    while round(w * 1000) % (10 * count):
        count += 1
    return count


class Row:
    def __init__(self, kind):
        self.kind = kind
        self.rail = SUPPLY.get(kind)
        self.pins = []
        self.cell = layout.create_cell(f"row{len(rows)}")
        self.x = START
        self.height = 0.0

    def mos(self, w, l, ng, drain, gate, source, mirror=False):
        shape = pcell(self.kind, w, l, ng)
        width, fw = shape["width"], shape["finger"]
        x0 = self.x if mirror else self.x + PAD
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
        if gate == self.rail:
            span("m1", -0.38, -RAIL_GAP - 0.3, -0.22, fw + 0.2)
        else:
            self.pin(gate, at(-0.30), fw + 0.27, from_m1=True)

        for index, (left, strip_right, bottom, _) in enumerate(shape["strips"]):
            net = source if index % 2 == 0 else drain
            centre = at((left + strip_right) / 2)
            if net == self.rail:
                span("m1", left, -RAIL_GAP - 0.3, strip_right, bottom + 0.1)
            else:
                rect("m1", centre - 0.105, fw - 0.345, centre + 0.105, fw - 0.055, self.cell)
                self.pin(net, centre, fw - 0.2, from_m1=True)

        self.x = x0 + width + (PAD if mirror else 0) + SPACE
        self.height = max(self.height, fw + 0.43)

    def pin(self, net, x, y, from_m1=False):
        if from_m1:
            via("via1", x, y, self.cell)
        self.pins.append((net, x, y))


def place(row, name, group):
    if name == "@PUMP":
        row.x = row.origin = START + PUMP
        return
    if name.startswith("@+"):
        row.x = row.origin + float(name[2:])
        return
    if name.startswith("@"):
        row.x = START + float(name[1:])
        return
    unit = device(name.rstrip("*"), group)
    w = unit["w"] * unit["m"]
    row.mos(w, unit["l"], fingers(w, FINGER[group]), unit["d"], unit["g"], unit["s"], name.endswith("*"))


def deal(names, slots):
    groups = [(name, devices["cp", name]["m"]) for name in names.split()]
    used.extend(("cp", name) for name, _ in groups)
    total = sum(count for _, count in groups)
    assert total <= slots, (names, total, slots)
    placed = {name: 0 for name, _ in groups}
    order = []
    for step in range(total):
        name = max(groups, key=lambda group: group[1] * (step + 1) / total - placed[group[0]])[0]
        placed[name] += 1
        order.append(name)
    return order + [None] * (slots - total)


def array(kind, names, count, per_row):
    order = deal(names, count * per_row)
    unit = devices["cp", names.split()[0]]
    rail = SUPPLY[kind]
    for index in range(count):
        row = Row(kind)
        rows.append(row)
        units = [None] + order[index * per_row:(index + 1) * per_row] + [None]

        # every second unit mirrored, so that drains face drains and gates face gates
        for position, name in enumerate(units):
            nets = (rail, rail, rail) if name is None else \
                (devices["cp", name]["d"], devices["cp", name]["g"], devices["cp", name]["s"])
            row.mos(unit["w"], unit["l"], 1, *nets, mirror=position % 2 == 1)


rows = []
array("n", SINKS, SINK_ROWS, 28)
for kind, group, names in ROWS:
    row = Row(kind)
    rows.append(row)
    for name in names.split():
        place(row, name, group)
array("p", SOURCES, SOURCE_ROWS, 49)
assert sorted(used) == sorted(devices), set(devices) ^ set(used)

def mim(row, size, top_net, bottom_net):
    x0 = row.x + 0.6
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{size}u", "l": f"{size}u"})
    row.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x0, 0.6)))

    # bottom plate by a Metal5 tab, top plate by a TopMetal1 tab onto a Metal5 island
    rect("m5", x0 + 2.0, size, x0 + 4.0, size + 2.2, row.cell)
    rect("topmetal1", x0 + 9.0, size - 1.0, x0 + 11.0, size + 5.0, row.cell)
    rect("m5", x0 + 9.2, size + 2.2, x0 + 10.8, size + 4.8, row.cell)
    rect("topvia1", x0 + 9.79, size + 2.6, x0 + 10.21, size + 3.02, row.cell)
    for net, x, y in ((bottom_net, x0 + 3.0, size + 1.7), (top_net, x0 + 10.0, size + 4.3)):
        via("via4", x, y, row.cell)
        rect("m4", x - 0.2, y - 0.2, x + 0.2, y + 0.2, row.cell)
        via("via3", x, y, row.cell)
        rect("m3", x - 0.2, y - 0.2, x + 0.2, y + 0.2, row.cell)
        via("via2", x, y, row.cell)
        row.pin(net, x, y)
    row.x = x0 + size + 0.6 + 2.0
    row.height = max(row.height, size + 5.3)


def rppd(row, length, bottom_net, top_net):
    cell = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": f"{length}u", "b": 0})
    row.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(row.x + 0.2, 1.0)))
    for net, x, y in ((bottom_net, row.x + 0.45, 0.72), (top_net, row.x + 0.95, length + 1.28)):
        rect("m1", x - 0.145, y - 0.105, x + 0.145, y + 0.105, row.cell)
        via("via1", x, y, row.cell)
        row.pin(net, x, y)
    row.x += 2.0
    row.height = max(row.height, length + 1.8)


# cap_cmim as name, side, top plate, bottom plate (xcd's m=4 as four units), rppd as name, l, ends
PASSIVES = [
    [("xcm", 26, "cz", "rep"), ("xcd", 26, "dummy", "vss"), ("xcd", 26, "dummy", "vss"), ("xrz", 6, "vgp", "cz")],
    [("xcd", 26, "dummy", "vss"), ("xcd", 26, "dummy", "vss"), ("xcf", 40, "hc", "dummy"), ("xrf", 20, "h", "hc")],
]
for parts in PASSIVES:
    passive = Row("mim")
    rows.append(passive)
    for name, *args in parts:
        (mim if name.startswith("xc") else rppd)(passive, *args)

# channel tracks, one per net of the row, in order of the net's first pin
# The four switch controls share the lowest track of a row, so that their stubs are equal,
# and out or rst takes the next.
SHARED = ["up", "upb", "dn", "dnb"]

# up and down nets of the phase detector on neighbouring tracks, so that their stubs and columns are alike
TWINS = {}
for pair in ("ref fb", "refb fbb", "cku ckd", "xu xd", "yu yd", "qu qd", "qub qdb", "qup qdp", "pu1 pd1", "pu2 pd2",
             "nu1 nd1", "au ad", "rm1 rm2"):
    for net in pair.split():
        TWINS[net] = pair.split()


def first_pin(net, spans):
    return min(spans[name][0] for name in TWINS.get(net, [net]) if name in spans)


y = 0.0
tracks = {}
for row in rows:
    row.y = y + RAIL + RAIL_GAP
    spans = {}
    for net, x, _ in row.pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    shared = [net for net in SHARED if net in spans]
    others = sorted((net for net in spans if net not in SHARED),
                    key=lambda net: (net not in ("out", "rst"), first_pin(net, spans), net))
    order = ([shared] if shared else []) + [[net] for net in others]
    base = row.y + row.height + 0.45
    row.tracks = {net: base + index * TRACK for index, group in enumerate(order) for net in group}
    for net, track_y in row.tracks.items():
        tracks.setdefault(net, []).append((row, track_y))
    y = row.y + row.height + 0.45 + len(order) * TRACK + 0.45
    top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0, row.y)))
height = y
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

# The switch controls keep other columns 2 um away and the phase detector's nets 0.5 um, because
# neighbouring columns of its opposite edges (qub and qup) coupled 14 fF in the first layout. The
# detector's timing nets choose their slots first.
FIRST = ["qub", "qdb", "qup", "qdp", "rst", "xu", "xd", "yu", "yd", "qu", "qd", "cku", "ckd"]
detector = {net for (block, _), unit in devices.items() if block == "pfd" for net in (unit["d"], unit["g"], unit["s"])}
columns = {}
order = SHARED + ["out"] + FIRST + sorted(detector - set(SHARED) - set(FIRST)) + sorted(set(tracks) - detector - {"out"})
for net in [net for net in order if net in tracks]:
    if len(tracks[net]) > 1 and net not in SUPPLY_X:
        xs = [x for row, _ in tracks[net] for n, x, _ in row.pins if n == net]
        ys = [track_y for _, track_y in tracks[net]]
        low, high = min(ys), max(ys)
        slot = round(sum(xs) / len(xs) / COLUMN)
        clearance = 4 if net in SHARED else 1 if net in detector else 0
        need = 0 if net in SHARED else clearance
        for shift in sorted(range(-400, 400), key=abs):
            if all(free(slot + shift + k, low, high) for k in range(-need, need + 1)) and (slot + shift) * COLUMN > 0.5:
                slot += shift
                break
        for k in range(-clearance, clearance + 1):
            taken.setdefault(slot + k, []).append((low, high))
        columns[net] = slot * COLUMN
columns.update(SUPPLY_X)


drawn = {}


def extent(net, row):
    xs = [x for n, x, _ in row.pins if n == net]
    if net in columns:
        xs.append(columns[net])
    left, end = min(xs) - 0.145, max(xs) + 0.145
    return left, max(end, left + 0.8)


def wire(net):
    shapes = []
    column = columns.get(net)
    for row, track_y in tracks[net]:
        left, end = extent(net, row)
        shapes.append(("m3", left, track_y - 0.1, end, track_y + 0.1))
        for other, other_left, other_end in drawn.setdefault(round(track_y, 3), []):
            assert end + 0.25 < other_left or other_end + 0.25 < left, f"{net} meets {other} on a shared track"
        drawn[round(track_y, 3)].append((net, left, end))
        if column is not None:
            shapes.append(("via3", column - 0.095, track_y - 0.095, column + 0.095, track_y + 0.095))
    if column is not None and net not in SUPPLY_X:
        ys = [track_y for _, track_y in tracks[net]]
        shapes.append(("m4", column - 0.1, min(ys) - 0.145, column + 0.1, max(ys) + 0.145))
    for shape in shapes:
        rect(*shape)
    return shapes


# port pins at the left end of each port's first track, fb's at the right end beside its buffer
for net in PORTS:
    if net not in SUPPLY_X:
        row, track_y = tracks[net][0]
        left, end = extent(net, row)
        if net == "fb":
            left = end + 0.8
        for name in ("m3", "m3pin"):
            rect(name, left - 0.8, track_y - 0.1, left, track_y + 0.1)
        top.shapes(layer["m3pin"]).insert(db.DText(net, db.DTrans(snap(left - 0.4), snap(track_y))))

for net in sorted(tracks):
    if net != "out":
        wire(net)

# pump output wire, from the switches to the out port
out_wire = wire("out")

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
    if row.kind == "p":
        rect("nwell", LEFT - 0.3, rail_y - 0.3, right + 0.3, row.y + row.height + 0.1)
        rect("psd", 0.0, row.y - 0.35, row.x, row.y + row.height + 0.07)
for net, x in SUPPLY_X.items():
    rect("m4", x - 0.5, 0.0, x + 0.5, height)
    rect("m4pin", x - 0.5, 0.0, x + 0.5, height)
    top.shapes(layer["m4pin"]).insert(db.DText(net, db.DTrans(snap(x), snap(height / 2))))

out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pfdcp.gds"
os.makedirs(os.path.dirname(out), exist_ok=True)
layout.write(out)
box = top.dbbox()
print(f"pfdcp {box.width():.1f} x {box.height():.1f} um, {sum(len(row.pins) for row in rows)} pins, {len(columns)} columns")
