"""Draws dubcol_core: the kit's device cells (layout/devices.tcl), placed from the tables below and wired by coordinates."""
import os
import subprocess
import sys

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/gds/dubcol_core.gds")
WORK = os.path.join(ROOT, "build/layout")

# DEVICE CELLS: key -> generator, then its parameters (um); botc 0 keeps the gate contacts on top
MOS = {"guard": 0, "botc": 0}
DEVICES = {
    "p13": ("pfet_01v8", dict(w=13, l=1, **MOS)),
    "p6u5": ("pfet_01v8", dict(w=6.5, l=1, **MOS)),
    "xmt": ("pfet_01v8", dict(w=13, l=1, nf=2, **MOS)),
    "xm6": ("pfet_01v8", dict(w=26, l=1, nf=38, **MOS)),    # 38 fingers of twice MB2's width
    "p2": ("pfet_01v8", dict(w=2, l=2, **MOS)),
    "pinv": ("pfet_01v8", dict(w=0.84, l=0.15, **MOS)),
    "psw": ("pfet_01v8", dict(w=8, l=0.15, **MOS)),
    "pl10": ("pfet_01v8_lvt", dict(w=10, l=1, **MOS)),       # pair unit, 4 a side
    "plc": ("pfet_01v8_lvt", dict(w=10, l=0.75, **MOS)),     # mirror cascode unit, 4 a side
    "plm": ("pfet_01v8_lvt", dict(w=2, l=2.5, **MOS)),       # mirror unit, 2 a side; MB6 is one
    "pr1": ("pfet_01v8_lvt", dict(w=2, l=1, **MOS)),
    "pr2": ("pfet_01v8_lvt", dict(w=10, l=0.5, nf=4, **MOS)),
    "p8": ("pfet_01v8", dict(w=8, l=2, **MOS)),
    "n20": ("nfet_01v8", dict(w=20, l=8, **MOS)),
    "n10": ("nfet_01v8", dict(w=10, l=8, **MOS)),
    "n4": ("nfet_01v8", dict(w=4, l=8, **MOS)),
    "n2l4": ("nfet_01v8", dict(w=2, l=4, **MOS)),
    "nl5": ("nfet_01v8_lvt", dict(w=5, l=1, **MOS)),
    "nl4": ("nfet_01v8_lvt", dict(w=4, l=1, **MOS)),
    "nl0u5": ("nfet_01v8_lvt", dict(w=0.5, l=2, **MOS)),
    "nl20": ("nfet_01v8_lvt", dict(w=20, l=2, **MOS)),
    "xm5": ("nfet_01v8", dict(w=10, l=0.5, nf=8, **MOS)),
    "ncal": ("nfet_01v8", dict(w=10, l=0.15, **MOS)),
    "nsw": ("nfet_01v8", dict(w=4, l=0.15, **MOS)),
    "nmin": ("nfet_01v8", dict(w=0.42, l=0.15, **MOS)),
    "dac": ("nfet_01v8", dict(w=0.6, l=14.8, guard=0)),      # gate strips on both sides: units abut
    "rarr": ("res_high_po_1p41", dict(l=9.65, nx=24, guard=0)),
    "rz": ("res_high_po_1p41", dict(l=11.5, nx=5, guard=0)),   # R_Z: three in series
    "rb": ("res_high_po_0p35", dict(l=9.75, nx=23, guard=0)),  # R_S (15) and R_B (6) in series strings
    "ccfa": ("cap_mim_m3_1", dict(w=16, l=16)),
    "ccfb": ("cap_mim_m3_1", dict(w=23, l=23)),
    "ccca": ("cap_mim_m3_1", dict(w=7, l=7)),
    "cccb": ("cap_mim_m3_1", dict(w=12.1, l=12.1)),
}

# PLACEMENT: groups of rows, each row a list of units (device, gate, source, drain) from left to right;
# a dummy has all three on one net. Each row has a bank of gate tracks above, one of source/drain
# tracks below; a net's tracks in several banks meet on its met3 riser.
def unit(g, s, d, key="pl10"):
    return (key, g, s, d)


DP, DN = "VDD", "VSS"
A1, B1 = unit("BL", "TS", "F1"), unit("REF", "TS", "F2")
C3, C4 = unit("VBPC", "P3", "N1", "plc"), unit("VBPC", "P4", "N2", "plc")
M3, M4 = unit("N1", "VDD", "P3", "plm"), unit("N1", "VDD", "P4", "plm")
NA, NB = unit("IBIAS", "VSS", "F1", "n20"), unit("IBIAS", "VSS", "F2", "n20")
K1, K2 = unit("VBNC", "F1", "N1", "nl5"), unit("VBNC", "F2", "N2", "nl5")


def dummy(key, net):
    return (key, net, net, net)


GAP = ("gap", 2.0)


def string(first, stem, count, last):
    """Stripes of a series string from first to last: each pair of neighbours shares a pad."""
    nets = [first] + [f"{stem}{k}" for k in range(1, count)] + [last]
    return [(nets[k], nets[k + 1]) if k % 2 == 0 else (nets[k + 1], nets[k]) for k in range(count)]
TRIMS = [f"TRIM{k}" for k in range(6, -1, -1)]
GROUPS = {
    # left column, top to bottom
    "A": dict(col="L", well="n", rows=[[
        dummy("p13", DP), ("p6u5", "VBP", DP, "VBNC"), ("p13", "VBP", DP, "VBP"), ("xmt", "VBP", DP, "TS"),
        ("xm6", "VBP", DP, "OUT"), dummy("p13", DP)]]),
    # the input pair in a well of its own, tied to the tail
    "P": dict(col="L", well="n", body="TS", rows=[
        [dummy("pl10", "TS"), A1, B1, B1, A1, dummy("pl10", "TS")],
        [dummy("pl10", "TS"), B1, A1, A1, B1, dummy("pl10", "TS")]]),
    "B": dict(col="L", well="n", rows=[
        [dummy("plc", DP), C3, C4, C4, C3, C3, C4, C4, C3, dummy("plc", DP)],
        [dummy("plm", DP), M3, M4, M4, M3, dummy("plm", DP), GAP,
         ("plm", "VBPR", DP, "VBPR"), ("p2", "BIASP", DP, "BIASP"), ("p2", "BIASP", DP, "BIASN"), GAP,
         ("pr1", "SR", DP, "DR"), ("p8", "RP", DP, "RP"), ("p8", "RP", DP, "VBPR")]]),
    # the cascode bias's pass device, in a well of its own on its source
    "Q": dict(col="L", well="n", body="SR", rows=[[("pr2", "DR", "SR", "RN")]]),
    "F": dict(col="L", well="p", rows=[
        [dummy("nl5", DN), K1, K2, K2, K1, dummy("nl5", DN), GAP, ("nl4", "VBNC", "SUM", "SUMC"),
         ("nmin", "TRIM6", "SUMC", "N1"), ("nmin", "TRIM6B", "SUMC", "N2"), GAP, ("xm5", "N2", DN, "OUT"), GAP,
         ("rz", [(DN, DN), ("N2", "ZA"), ("ZB", "ZA"), ("ZB", "XZ"), (DN, DN)])],
        [dummy("n20", DN), NA, NB, NB, NA, dummy("n20", DN), GAP] + [("ncal", "CAL", "REF", "XC")] * 4 +
        [GAP, ("ncal", "RATE", "REF", "XFL"), ("ncal", "RATE", "REF", "XFL"), ("ncal", "RATEB", "BL", "YF"), ("nsw", "RATEB", "OUT", "YC")]]),
    "E": dict(col="L", well="p", rows=[
        [dummy("n20", DN), ("n20", "IBIAS", DN, "IBIAS"), ("n20", "IBIAS", DN, "VBP"), ("n10", "IBIAS", DN, "VBPR"),
         ("n10", "IBIAS", DN, "DR"), ("n4", "IBIAS", DN, "BIASP"), dummy("n20", DN), GAP, ("n2l4", "BIASN", DN, "BIASN"),
         ("nl0u5", "VBNC", DN, "VBNC")],
        [dummy("nl20", DN), ("nl20", "RN", DN, "RN"), ("nl20", "RN", DN, "VBPC"), ("nl20", "RN", DN, "RP"),
         dummy("nl20", DN), GAP,
         ("rb", [(DN, DN)] + string("VDD", "RS", 15, "SR") + string("VBPR", "RB", 6, "VBPC") + [(DN, DN)])]]),
    # right column, below the capacitors
    "R": dict(col="R", well="p", rows=[[
        ("rarr", [(DN, DN)] + [p for k in range(1, 5) for p in (("BL", f"RC{k}"), ("XC", f"RC{k}"))] +
         [("BL", "XFL"), ("FB", "RFM"), ("BL", "RFM"), ("BL", "XFL")] +
         [p for k in range(5, 10) for p in (("BL", f"RC{k}"), ("XC", f"RC{k}"))] + [(DN, DN)])]]),
    "D": dict(col="R", well="p", rows=[[("dac",)]]),
    "H": dict(col="R", well="p", rows=[
        [("nmin", t, DN, t + "B") for t in TRIMS] + [("nmin", "RATE", DN, "RATEB"), GAP] +
        [u for k in range(5, -1, -1) for u in (("nmin", f"TRIM{k}", f"D{k}", "SUM"), ("nmin", f"TRIM{k}B", f"D{k}", DP))]]),
    "HP": dict(col="R", well="n", rows=[[("pinv", t, DP, t + "B") for t in TRIMS] + [("pinv", "RATE", DP, "RATEB"), GAP, ("psw", "RATE", "OUT", "YC")]]),
}
ORDER = {"L": ["A", "P", "F", "B", "Q", "E"], "R": ["R", "D", "H", "HP"]}

# TRUNKS: met3 risers. Channel nets in order from the left column; wide ones carry the supplies and OUT.
CHANNEL = ["VDD", "OUT", "VBP", "XZ", "VBNC", "BL", "REF", "FB", "VBPC", "VBPR", "XC", "IBIAS", "SUM", "BIASP",
           "TRIM6", "BIASN", "TRIM6B", "CAL", "RATE", "RATEB", "XFL", "YF", "YC", "SR", "DR", "RN", "RP", "VSS"]
WIDE = {"VDD": 1.0, "VSS": 1.0, "OUT": 1.0}
# local risers inside a column: net -> (group, x from the group's inner edge); the first stage's
# high-impedance nodes stay off the channel
LOCAL = {"TS": ("A", 9.8), "F1": ("P", 11.5), "F2": ("P", 14.0), "N1": ("F", 16.5), "N2": ("F", 21.5),
         "P3": ("B", 18.5), "P4": ("B", 19.5)}
LOCAL |= {t: ("H", 1.0 + 1.6 * i) for i, t in enumerate(TRIMS[1:])}
LOCAL |= {t + "B": ("H", 1.8 + 1.6 * i) for i, t in enumerate(TRIMS[1:])}
LOCAL |= {f"D{k}": ("H", 13.0 + 0.8 * (5 - k)) for k in range(6)}
PORTS = ["VDD", "VSS", "BL", "REF", "OUT", "FB", "IBIAS", "CAL", *TRIMS, "BIASP", "BIASN", "RATE"]
# MIMs: top plate net, bottom plate net (the top plate comes first in the schematic)
MIMS = [("ccfa", "FB", "BL"), ("ccfb", "FB", "YF"), ("ccca", "XZ", "OUT"), ("cccb", "XZ", "YC")]

# GEOMETRY (um)
PITCH = 0.7          # track pitch in a bank
UGAP = 0.7           # diffusion to diffusion between units
RING = 0.6           # clearance inside a guard ring
GROUP_GAP = 2.5
DAC_PITCH, DAC_DUMMY = 1.15, 1.9

L = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "li": (67, 20),
     "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
     "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20)}

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("dubcol_core")
canvas = [top]      # where box() and place() draw; a scratch cell while a row is sized
LI = {k: ly.layer(*v) for k, v in L.items()}


def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    canvas[0].shapes(LI[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via1(x, y):
    box("via1", x - .075, y - .075, x + .075, y + .075)
    box("m1", x - .13, y - .16, x + .13, y + .16)
    box("m2", x - .16, y - .16, x + .16, y + .16)


def via2(x, y):
    box("via2", x - .1, y - .1, x + .1, y + .1)
    box("m2", x - .185, y - .16, x + .185, y + .16)
    box("m3", x - .2, y - .2, x + .2, y + .2)


def via3(x, y):
    box("via3", x - .1, y - .1, x + .1, y + .1)
    box("m3", x - .2, y - .2, x + .2, y + .2)
    box("m4", x - .2, y - .2, x + .2, y + .2)


def stub(x, y0, y1):
    """met1 from a device terminal at y0 to a track at y1, with its via."""
    box("m1", x - .13, y0, x + .13, y1)
    via1(x, y1)


# DEVICE GENERATION
def generate():
    os.makedirs(os.path.join(WORK, "devices"), exist_ok=True)
    listing = os.path.join(WORK, "devices", "devices.txt")
    with open(listing, "w") as f:
        for key, (gen, par) in DEVICES.items():
            f.write(f"dubcol_gen_{key} {gen} " + " ".join(f"{k} {v}" for k, v in par.items()) + "\n")
    for key in DEVICES:
        if os.path.exists(os.path.join(WORK, "devices", f"dubcol_gen_{key}.gds")):
            os.remove(os.path.join(WORK, "devices", f"dubcol_gen_{key}.gds"))
    rc = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.magicrc")
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, os.path.join(ROOT, "layout/devices.tcl")],
                         env=dict(os.environ, DEVICE_LIST=listing), cwd=os.path.join(WORK, "devices"),
                         capture_output=True, text=True, timeout=300)
    with open(os.path.join(WORK, "devices", "magic.log"), "w") as f:
        f.write(run.stdout + run.stderr)
    cells = {}
    for key in DEVICES:
        path = os.path.join(WORK, "devices", f"dubcol_gen_{key}.gds")
        if not os.path.exists(path):
            sys.exit(f"dubcol_core.py: Magic wrote no {path}; see {WORK}/devices/magic.log")
        ly.read(path)
        wrapper = ly.cell(f"dubcol_gen_{key}")
        kids = list(wrapper.each_child_cell())
        if len(kids) != 1:
            sys.exit(f"dubcol_core.py: {path} holds {len(kids)} device cells")
        cells[key] = ly.cell(kids[0])
        cells[key].name = f"dubcol_core_{key}"
        ly.delete_cell(wrapper.cell_index())
    return cells


CELLS = generate()


def shapes(key, layer):
    return [s.dbox for s in CELLS[key].shapes(LI[layer]).each() if s.is_box()]


def bbox(key, layer):
    return CELLS[key].dbbox_per_layer(LI[layer])


def mos_pins(key):
    """Source/drain strips (left to right) and gate pads of a generated MOS cell."""
    d = bbox(key, "diff")
    m1 = shapes(key, "m1")
    strips = sorted((b for b in m1 if b.top <= d.top + 1e-6), key=lambda b: b.center().x)
    pads = sorted((b for b in m1 if b.bottom > d.top), key=lambda b: b.center().x)
    nf = DEVICES[key][1].get("nf", 1)
    if len(strips) != nf + 1 or len(pads) != nf:
        sys.exit(f"dubcol_core.py: {key}: {len(strips)} strips and {len(pads)} gate pads for {nf} fingers")
    return strips, pads


# PLACEMENT OF ROWS
class Row:
    def __init__(self):
        self.up, self.down = [], []   # terminals: (net, x, y)
        self.m1 = db.DBox()           # extent of the row's metal
        self.xmax = 0.0
        self.bars = []                # (net, x0, x1, y): local links on met1


def place(key, trans):
    d = trans.disp
    trans = db.DTrans(trans.rot, trans.is_mirror(), snap(d.x), snap(d.y))
    return canvas[0].insert(db.DCellInstArray(CELLS[key].cell_index(), trans))


def mos_unit(row, key, g, s, d, x, ytop):
    """A MOS unit with its diffusion's left edge at x and its gate pads' top at ytop."""
    strips, pads = mos_pins(key)
    dx = x - bbox(key, "diff").left
    dy = ytop - max(p.top for p in pads)
    place(key, db.DTrans(dx, dy))
    strips = [b.moved(dx, dy) for b in strips]
    pads = [b.moved(dx, dy) for b in pads]
    if g == s == d:
        box("m1", strips[0].left, min(b.top for b in strips) - .25, strips[-1].right, max(p.top for p in pads))
    else:
        box("m1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
        mid = pads[len(pads) // 2].center()
        row.up.append((g, mid.x, mid.y))
    for i, b in enumerate(strips):
        row.down.append((s if i % 2 == 0 else d, b.center().x, b.bottom + .2))
    row.m1 += db.DBox(strips[0].left, min(b.bottom for b in strips), strips[-1].right, ytop)
    return x + bbox(key, "diff").width()


def linked(nets):
    """Nets of exactly two neighbouring stripes that no riser takes: joined by a met1 link at their pads."""
    return {n for n in nets if nets.count(n) == 2 and n not in CHANNEL and n not in LOCAL and n != DN
            and abs(nets.index(n) - (len(nets) - 1 - nets[::-1].index(n))) == 1}


def res_unit(row, key, nets, x, ytop):
    """A generated resistor array: per stripe (top net, bottom net)."""
    m1 = shapes(key, "m1")
    tops = sorted((b for b in m1 if b.center().y > 0), key=lambda b: b.center().x)
    bots = sorted((b for b in m1 if b.center().y < 0), key=lambda b: b.center().x)
    assert len(tops) == len(nets), key
    dx = x - bbox(key, "poly").left
    dy = ytop - tops[0].top
    place(key, db.DTrans(dx, dy))
    for side, pads, terms in ((0, tops, row.up), (1, bots, row.down)):
        names = [n[side] for n in nets]
        pads = [p.moved(dx, dy) for p in pads]
        links = linked(names)
        for net in links:
            a, b = (pads[i] for i, n in enumerate(names) if n == net)
            row.bars.append((net, a.right, b.left, a.center().y))
        terms.extend((n, p.center().x, p.center().y) for n, p in zip(names, pads) if n not in links)
    row.m1 += db.DBox(tops[0].left + dx, min(b.bottom for b in bots) + dy, tops[-1].right + dx, ytop)
    return x + bbox(key, "poly").width()


def dac_order():
    """33 units: bit of pair k (outermost k = 0) and the centre; the half unit's two devices sit either side of it."""
    seq = [None] * 33
    for k in range(16):
        bit = 5 if k % 2 == 0 else 4 if k % 4 == 1 else 3 if k % 8 == 3 else 2 if k == 7 else 0
        seq[k] = seq[32 - k] = bit
    seq[16] = 1
    return seq


def dac_unit(row, x, ytop):
    """The trim DAC's unit sinks in one stack: abutted gates (IBIAS), a tied dummy at each end."""
    key = "dac"
    m1 = shapes(key, "m1")
    left = min(m1, key=lambda b: b.left)      # source/drain pads of the unrotated cell
    half = left.top                           # their half height
    ext = bbox(key, "m1").right               # turned by 90 deg: the pads' outer edge
    units = []
    for i, bit in enumerate(dac_order()):
        if bit == 0:
            units.append(("R270", "D0", "D0M") if i < 16 else ("R90", "D0M", DN))
        else:
            units.append(("R90", f"D{bit}", DN))
    xs = [x + DAC_DUMMY + i * DAC_PITCH for i in range(len(units))]
    y0 = ytop - ext
    for (rot, dnet, snet), ux in zip(units, xs):
        place(key, db.DTrans(getattr(db.DTrans, rot), ux, y0))
        top_net, bot_net = (dnet, snet) if rot == "R90" else (snet, dnet)
        row.up.append((top_net, ux, y0 + ext - .12))
        row.down.append((bot_net, ux, y0 - ext + .12))
    # gate: the centre unit's right strip, extended up
    gx = xs[16] + 0.575
    row.up.append(("IBIAS", gx, y0 + ext - .6))
    for ux, side in ((x, -1), (xs[-1] + DAC_DUMMY, 1)):
        place(key, db.DTrans(db.DTrans.R90, ux, y0))
        xo, xi = ux + side * .69, ux - side * half
        box("m1", xo, y0 + ext - .46, xi, y0 + ext)
        box("m1", xo, y0 - ext + .46, xi, y0 - ext)
        row.down.append((DN, ux, y0 - ext + .12))
    nsd = bbox(key, "nsdm")
    box("nsdm", x - nsd.top, y0 - nsd.right, xs[-1] + DAC_DUMMY + nsd.top, y0 + nsd.right)
    row.m1 += db.DBox(x - .7, y0 - ext, xs[-1] + DAC_DUMMY + .7, y0 + ext)
    return xs[-1] + DAC_DUMMY + .3


def build_row(units, x0, ytop):
    row = Row()
    x = x0
    for u in units:
        if u[0] == "gap":
            x += u[1]
        elif u[0] == "dac":
            x = dac_unit(row, x, ytop) + UGAP
        elif DEVICES[u[0]][0].startswith("res"):
            x = res_unit(row, u[0], u[1], x, ytop) + UGAP
        else:
            x = mos_unit(row, *u, x, ytop) + UGAP
    row.xmax = x - UGAP
    return row


def track_nets(terms):
    seen = []
    for net, _, _ in terms:
        if net not in seen:
            seen.append(net)
    return seen


# GROUPS: rows with their banks, inside a guard ring
class Group:
    pass


def build_group(name, spec, x0, ytop):
    g = Group()
    g.name, g.col, g.well = name, spec["col"], spec["well"]
    g.body = spec.get("body", DP if g.well == "n" else DN)
    inner = x0 + RING + 0.6
    y = ytop - RING - 0.6
    g.banks, g.strips, g.taps, g.xmax = [], [], [], 0.0
    for units in spec["rows"]:
        # the row is drawn once in a scratch cell to count the nets of its gate bank
        canvas[0] = ly.create_cell("scratch")
        nup = len(track_nets(build_row(units, inner, 0.0).up))
        ly.delete_cell(canvas[0].cell_index())
        canvas[0] = top
        y -= .3 + (nup - 1) * PITCH + .45
        row = build_row(units, inner, y)
        up_nets = track_nets(row.up)
        ups_y = {n: row.m1.top + .45 + i * PITCH for i, n in enumerate(reversed(up_nets))}
        for net, x, yy in row.up:
            stub(x, yy, ups_y[net])
        down_nets = track_nets(row.down)
        # a tap strip in li under the row, then its source/drain bank
        g.taps.append(row.m1.bottom - .9)
        downs_y = {n: row.m1.bottom - 1.55 - i * PITCH for i, n in enumerate(down_nets)}
        for net, x, yy in row.down:
            stub(x, yy, downs_y[net])
        for net, xa, xb, yy in row.bars:
            box("m1", xa - .1, yy - .2, xb + .1, yy + .2)
        for ys, terms in ((ups_y, row.up), (downs_y, row.down)):
            for net, yy in ys.items():
                xs = [t[1] for t in terms if t[0] == net]
                g.banks.append((net, yy, min(xs), max(xs)))
        y = (min(downs_y.values()) if downs_y else row.m1.bottom) - .6
        g.xmax = max(g.xmax, row.xmax)
        # a tap strip between rows keeps every diffusion within the latch-up distance of a tap
        g.strips.append(y - .15)
        y -= .8
    g.strips.pop()
    y += .8
    g.box = db.DBox(x0, y - RING, g.xmax + RING + .6, ytop)
    return g


def ring(b, well, strips=(), taps=()):
    """Guard ring on the box's edge and strips across it (tap, implant, li, met1, contacted every 0.51 um),
    and tap strips in li alone under the rows, which the met1 stubs cross."""
    w = .41
    imp = "nsdm" if well == "n" else "psdm"
    x1, y1, x2, y2 = b.left, b.bottom, b.right, b.top
    for lay, half in (("tap", w / 2), (imp, w / 2 + .125), ("li", .165), ("m1", .205)):
        for yy in (y1, y2, *strips) + (tuple(taps) if lay != "m1" else ()):
            box(lay, x1 - half, yy - half, x2 + half, yy + half)
        box(lay, x1 - half, y1 - half, x1 + half, y2 + half)
        box(lay, x2 - half, y1 - half, x2 + half, y2 + half)
    pts = []
    n = int((x2 - x1 - .6) / .51)
    pts += [(x1 + .3 + i * .51, yy, m) for i in range(n + 1) for yy, m in
            [(y1, 1), (y2, 1)] + [(yy, 1) for yy in strips] + [(yy, 0) for yy in taps]]
    n = int((y2 - y1 - 1.0) / .51)
    pts += [(xx, y1 + .5 + i * .51, 1) for i in range(n + 1) for xx in (x1, x2)
            if all(abs(y1 + .5 + i * .51 - yy) > .45 for yy in (*strips, *taps))]
    for px, py, metal in pts:
        box("licon", px - .085, py - .085, px + .085, py + .085)
        if metal:
            box("mcon", px - .085, py - .085, px + .085, py + .085)
    if well == "n":
        box("nwell", x1 - w / 2 - .3, y1 - w / 2 - .3, x2 + w / 2 + .3, y2 + w / 2 + .3)


# FLOORPLAN
groups = {}
ycur = {"L": 0.0, "R": 0.0}
for name in ORDER["L"]:
    g = build_group(name, GROUPS[name], 0.0, ycur["L"])
    groups[name] = g
    ycur["L"] = g.box.bottom - GROUP_GAP
left_right = max(g.box.right for g in groups.values()) + 1.5
chan_x, x = {}, left_right + 1.0
for net in CHANNEL:
    w = WIDE.get(net, .4)
    chan_x[net] = x + w / 2
    x += w + .4
right_x0 = snap(x + 2.0)
# capacitors at the top of the right column, bottom plate strip towards the channel
mim_links = []   # (net, x_from, y)
ymim = 0.0
for key, tnet, bnet in MIMS:
    b0 = CELLS[key].dbbox().transformed(db.DTrans(db.DTrans.R180))
    t = db.DTrans(db.DTrans.R180, right_x0 + 1.5 - b0.left, ymim - 1.5 - b0.top)
    place(key, t)
    cell = CELLS[key].dbbox().transformed(t)
    m4 = [b.transformed(t) for b in shapes(key, "m4")]
    plate = max(m4, key=lambda b: b.area())
    strip = min(m4, key=lambda b: b.width())
    mim_links.append((bnet, strip.left + .3, strip.center().y))
    # the top plate leaves upwards, clear of the bottom plate's strip
    yw = cell.top + 1.0
    box("m4", plate.center().x - .3, plate.top - .3, plate.center().x + .3, yw + .3)
    mim_links.append((tnet, plate.center().x + .3, yw))
    ymim = cell.bottom - 1.5
ycur["R"] = ymim - GROUP_GAP
for name in ORDER["R"]:
    g = build_group(name, GROUPS[name], right_x0, ycur["R"])
    groups[name] = g
    ycur["R"] = g.box.bottom - GROUP_GAP

# RISERS
riser_x = dict(chan_x)
for net, (gname, off) in LOCAL.items():
    riser_x[net] = groups[gname].box.left + RING + .6 + off
spans = {}


def reach(net, y):
    lo, hi = spans.get(net, (y, y))
    spans[net] = (min(lo, y), max(hi, y))


nets_banks = {}
for g in groups.values():
    for net, yy, xa, xb in g.banks:
        nets_banks.setdefault(net, []).append((g, yy, xa, xb))
for net, banks in nets_banks.items():
    multi = len(banks) > 1 or net in PORTS or net in riser_x
    if multi and net not in riser_x:
        sys.exit(f"dubcol_core.py: net {net} is in {len(banks)} banks and has no riser")
    for g, yy, xa, xb in banks:
        if not multi:
            box("m2", xa - .16, yy - .16, xb + .16, yy + .16)
            continue
        rx = riser_x[net]
        inside = g.box.left <= rx <= g.box.right
        if g.col == "L" or inside:
            box("m2", min(xa, rx) - .2, yy - .16, max(xb, rx) + .2, yy + .16)
            via2(rx, yy)
        else:
            xt = right_x0 - 1.0
            box("m2", xt - .2, yy - .16, xb + .16, yy + .16)
            via2(xt, yy)
            via3(xt, yy)
            box("m3", xt - .31, yy - .2, xt + .31, yy + .2)   # met3 area
            box("m4", rx - .2, yy - .2, xt + .2, yy + .2)
            via3(rx, yy)
        reach(net, yy)
    for g, yy, xa, xb in banks:
        if net == g.body:
            # the well's or substrate's net crosses the group and meets the guard ring on both sides
            box("m2", g.box.left - .16, yy - .16, g.box.right + .16, yy + .16)
            via1(g.box.left, yy)
            via1(g.box.right, yy)
for net, xf, yy in mim_links:
    rx = riser_x[net]
    box("m4", rx - .3, yy - .3, xf, yy + .3)
    via3(rx, yy)
    reach(net, yy)
for net, (lo, hi) in spans.items():
    w = WIDE.get(net, .4)
    box("m3", riser_x[net] - w / 2, lo - .2, riser_x[net] + w / 2, max(hi + .2, lo + .6))

# GUARD RINGS
for g in groups.values():
    ring(g.box, g.well, g.strips, g.taps)

# LABELS
for net in PORTS:
    lo, hi = spans[net]
    x = riser_x[net]
    top.shapes(ly.layer(70, 5)).insert(db.DText(net, x, hi))
    box_pin = db.DBox(x - .15, hi - .15, x + .15, hi + .15)
    top.shapes(ly.layer(70, 16)).insert(box_pin)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
opt = db.SaveLayoutOptions()
opt.select_cell(top.cell_index())
ly.write(GDS, opt)
b = top.dbbox()
print(f"dubcol_core.py: {GDS}: {b.width():.1f} x {b.height():.1f} um")

if "--png" in sys.argv:
    import klayout.lay as lay
    png = sys.argv[sys.argv.index("--png") + 1]
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 900, int(900 * b.height() / b.width()))
    print(f"dubcol_core.py: {png}")
