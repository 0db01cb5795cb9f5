"""Layout of tia_core, drawn with klayout.db from devices made by the kit's Magic generator."""

import os
import subprocess
import sys

import klayout.db as db

CACHE = "build/layout"
OUTPUT = "build/gds/tia_core.gds"

# device sizes (Magic's generator takes the width of one finger)
W_M2 = 2.0
W_M3 = 1.5
W_M1 = 0.8
L_SHORT = 0.15
W_M6 = 4.0
NF_M6 = 4
W_M5 = 7.0
NF_M5 = 5
L_M5 = 0.6
W_MI = 4.0            # per finger
NF_MI = 2
L_MIRROR = 1.0
W_MP = 2.0            # per finger, mp0 nf 4 and mp1 nf 20
NF_MP0 = 4
NF_MP1 = 20
W_SWITCH = 3.5        # per finger of xs0 and xs1
W_SWITCH2 = 1.75      # per finger of xs2
NF_SWITCH0 = 6
NF_SWITCH = 3
L_R2 = 17.0
L_R3 = 3.1
L_R2C = 34.08
L_RD = 11.36
L_RR = 8.26
L_TRIM_UNIT = 1.65
W_TRIM_FIXED = 3.6     # PMOS held on as the trim's fixed part, whose width centres the range
REPLICA_M1 = 8        # replica fingers in the middle of the M1 and M2 rows
REPLICA_M2 = 4
SIDE_CY = 22.0
SIDE_CF = 32.0

# long 0p35 resistors as straight segments in series
SEGMENTS_RY = (20, 21.5)       # 430 um
SEGMENTS_RFC = (20, 21.5)      # 430 um
SEGMENTS_RFX = (5, 20.0)       # 100 um
SEGMENTS_RFS = (15, 22.0)      # 330 um

# wiring
TRACK = 1.0           # pitch of the met2 tracks next to a signal track
TRACK_BIAS = 0.6      # pitch between two bias tracks
WELL_MARGIN = 1.3     # deep n-well of M5 beyond its guard ring

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")

LAYER = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44),
    "met4": (71, 20), "nwell": (64, 20), "dnwell": (64, 18), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20),
}
LABEL = {"li1": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5)}

# cut, cut size, pad below, pad above
VIA = {
    "li1": ("mcon", 0.17, 0.17, 0.29),
    "met1": ("via1", 0.15, 0.32, 0.32),
    "met2": ("via2", 0.2, 0.4, 0.5),
    "met3": ("via3", 0.2, 0.5, 0.5),
}
STACK = ["li1", "met1", "met2", "met3", "met4"]


def grid(value):
    # the kit's manufacturing grid is 5 nm
    return round(value / 0.005) * 0.005


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("tia_core")
        self.devices = {}
        self.cuts = {}

    def layer(self, name):
        return self.layout.layer(*LAYER[name])

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (grid(value) for value in (x1, y1, x2, y2))
        self.top.shapes(self.layer(layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, size):
        x, y = grid(x), grid(y)
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def wire(self, layer, points, width):
        points = [p if isinstance(p, db.DPoint) else db.DPoint(*p) for p in points]
        points = [db.DPoint(grid(p.x), grid(p.y)) for p in points]
        self.top.shapes(self.layer(layer)).insert(db.DPath(points, width, width / 2, width / 2))

    def via(self, x, y, low, high):
        for name in STACK[STACK.index(low):STACK.index(high)]:
            cut, size, below, above = VIA[name]
            upper = STACK[STACK.index(name) + 1]
            self.square(cut, x, y, size)
            self.square(name, x, y, below)
            self.square(upper, x, y, above)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABEL[layer])
        self.top.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))

    def device(self, name, **params):
        args = " ".join(f"{key} {value}" for key, value in params.items())
        key = (name + "_" + "_".join(f"{k}{v}" for k, v in params.items())).replace(".", "p")
        if key not in self.devices:
            gds = os.path.join(CACHE, key + ".gds")
            if not os.path.exists(gds):
                generate(name, key, args)
            source = db.Layout()
            source.read(gds)
            cell = self.layout.create_cell(key)
            cell.copy_tree(source.cell(key))
            self.devices[key] = Device(self, cell)
        return self.devices[key]


def generate(name, key, args):
    # Magic's generator fails on a second gencell in one run, so each device gets its own
    os.makedirs(CACHE, exist_ok=True)
    script = (f"load {key}\nbox 0um 0um 1um 1um\n"
              f"magic::gencell sky130::sky130_fd_pr__{name} dev {args}\n"
              f"save {key}\ngds write {key}.gds\nquit -noprompt\n")
    with open(os.path.join(CACHE, key + ".tcl"), "w") as handle:
        handle.write(script)
    run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, key + ".tcl"],
                         cwd=CACHE, capture_output=True, text=True)
    if run.returncode != 0 or not os.path.exists(os.path.join(CACHE, key + ".gds")):
        sys.exit(f"magic could not draw {key}:\n{run.stdout}{run.stderr}")


def boxes(cell, layer):
    region = db.Region(cell.begin_shapes_rec(cell.layout().layer(*LAYER[layer]))).merged()
    return [polygon.bbox().to_dtype(cell.layout().dbu) for polygon in region.each()]


class Device:
    """Terminal geometry of one generated device, in its own coordinates."""

    def __init__(self, drawing, cell):
        self.drawing = drawing
        self.cell = cell
        self.bbox = cell.dbbox()
        taps = boxes(cell, "tap")
        self.ring = max(taps, key=lambda b: b.area()) if taps else None
        diff = boxes(cell, "diff")
        metal = sorted(boxes(cell, "met1"), key=lambda b: (b.left, b.bottom))
        local = sorted(boxes(cell, "li1"), key=lambda b: (b.left, b.bottom))
        if diff:
            d = diff[0]
            self.diff = d
            self.stripes = [b for b in metal if b.bottom >= d.bottom - 0.1 and b.top <= d.top + 0.1]
            self.bottom_pads = [b for b in metal if b.top < d.bottom]
            self.top_pads = [b for b in metal if b.bottom > d.top]
            self.li_stripes = [b for b in local if b.bottom >= d.bottom - 0.1 and b.top <= d.top + 0.1]
            self.li_gates = [b for b in local if (b.top < d.bottom or b.bottom > d.top)
                             and b.width() < 2]
            layout = cell.layout()
            poly = db.Region(cell.begin_shapes_rec(layout.layer(*LAYER["poly"])))
            active = db.Region(cell.begin_shapes_rec(layout.layer(*LAYER["diff"])))
            self.gates = sorted((p.bbox().to_dtype(layout.dbu) for p in (poly & active).merged().each()),
                                key=lambda b: b.left)
        else:
            middle = self.bbox.center().y
            self.bottom_pads = [b for b in metal if b.center().y < middle]
            self.top_pads = [b for b in metal if b.center().y > middle]
        plates = boxes(cell, "met4")
        if plates:
            self.plate = max(plates, key=lambda b: b.area())
            self.bottom = boxes(cell, "met3")[0]

    def place(self, x, y, flip=False, rotation=db.DTrans.R0):
        trans = db.DTrans(db.DTrans.M0 if flip else rotation, db.DVector(grid(x), grid(y)))
        self.drawing.top.insert(db.DCellInstArray(self.cell.cell_index(), trans))
        return Placed(self, trans)


class Placed:
    def __init__(self, device, trans):
        self.device = device
        self.trans = trans

    def __getattr__(self, name):
        value = getattr(self.device, name)
        if isinstance(value, list):
            return [self.trans * b for b in value]
        if isinstance(value, db.DBox):
            return self.trans * value
        return value


# wiring

def reach(d, box, y, width=0.23):
    """Runs met1 from a pad or stripe to a met2 track at y and drops a via there. A via already
    on the track within 0.5 um is joined on met1 instead of getting a second cut."""
    x, y = grid(box.center().x), grid(y)
    if y > box.top:
        d.box("met1", x - width / 2, box.top - 0.05, x + width / 2, y + 0.16)
    elif y < box.bottom:
        d.box("met1", x - width / 2, y - 0.16, x + width / 2, box.bottom + 0.05)
    near = [other for other in d.cuts.get(round(y, 3), []) if abs(other - x) < 0.5]
    if near:
        d.box("met1", near[0], y - 0.16, x, y + 0.16)
        d.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        return x
    d.cuts.setdefault(round(y, 3), []).append(x)
    d.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.square("via1", x, y, 0.15)
    d.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    return x


def track(d, y, x1, x2, layer="met2", width=0.3):
    d.wire(layer, [(x1, y), (x2, y)], width)


def tie_dummy(d, placed):
    """Ties a dummy's source, drain and gate to its own guard ring on li1."""
    ring = placed.ring
    stripes = placed.li_stripes
    middle = stripes[0].center().y
    d.box("li1", ring.left, middle - 0.1, stripes[0].right, middle + 0.1)
    d.box("li1", stripes[-1].left, middle - 0.1, ring.right, middle + 0.1)
    for gate in placed.li_gates:
        if gate.top < placed.diff.bottom:
            d.box("li1", gate.left, min(ring.bottom, ring.top), gate.right, gate.top)
        else:
            d.box("li1", gate.left, gate.bottom, gate.right, max(ring.bottom, ring.top))
    # the gate's met1 pad alone is under the minimum area
    for pad in placed.bottom_pads + placed.top_pads:
        if pad.center().y < placed.diff.center().y:
            d.box("met1", pad.left, pad.bottom - 0.1, pad.right, pad.top)
        else:
            d.box("met1", pad.left, pad.bottom, pad.right, pad.top + 0.1)


def mos_row(d, device, x0, y0, flip, members, sd_tracks, gate_tracks, pitch):
    """One row of single-finger devices with abutting rings. A member is (source, gate, drain)
    or None for a dummy; every terminal goes to the track of its net."""
    placed_all = []
    for index, nets in enumerate(members):
        placed = device.place(x0 + index * pitch, y0, flip)
        placed_all.append(placed)
        if nets is None:
            tie_dummy(d, placed)
            continue
        source, gate, drain = nets
        reach(d, placed.stripes[0], sd_tracks[source])
        reach(d, placed.stripes[1], sd_tracks[drain])
        pad = placed.bottom_pads[0]
        if gate is None:
            # diode: the gate pad meets the drain stripe on met1
            stripe = placed.stripes[1]
            if pad.center().y > stripe.center().y:
                d.box("met1", stripe.left, stripe.top - 0.05, stripe.right, pad.top)
            else:
                d.box("met1", stripe.left, pad.bottom, stripe.right, stripe.bottom + 0.05)
        else:
            reach(d, pad, gate_tracks[gate])
    return placed_all


def resistor_chain(d, placed, first_top=True, reverse=False):
    """Joins the segments of a resistor array in series with met1 straps, alternating top and
    bottom ends, and returns the free end pads (start, end)."""
    bottom = sorted(placed.device.bottom_pads, key=lambda b: b.left)
    top = sorted(placed.device.top_pads, key=lambda b: b.left)
    if reverse:
        bottom.reverse()
        top.reverse()
    for index in range(len(top) - 1):
        row = top if (index % 2 == 0) == first_top else bottom
        a, b = row[index], row[index + 1]
        strap = db.DBox(min(a.left, b.left), a.center().y - 0.15, max(a.right, b.right), a.center().y + 0.15)
        strap = placed.trans * strap
        d.box("met1", strap.left, strap.bottom, strap.right, strap.top)
    last = len(top) - 1
    start = bottom[0] if first_top else top[0]
    if last == 0:
        end = top[0] if first_top else bottom[0]
    else:
        joined_top = ((last - 1) % 2 == 0) == first_top
        end = bottom[last] if joined_top else top[last]
    return placed.trans * start, placed.trans * end


def tie_source(d, placed, stripes):
    """Straps the given li1 stripes to the device's own ring (body to source)."""
    ring = placed.ring
    for index in stripes:
        stripe = placed.li_stripes[index]
        middle = stripe.center().y
        if stripe.center().x < ring.center().x:
            d.box("li1", ring.left, middle - 0.1, stripe.right, middle + 0.1)
        else:
            d.box("li1", stripe.left, middle - 0.1, ring.right, middle + 0.1)


def stripe_via(d, stripe, y):
    # snap first: a centre between grid points would round the cut and its pads apart
    x, y = grid(stripe.center().x), grid(y)
    d.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    d.square("via1", x, y, 0.15)
    d.box("met2", x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    return x


def fingers(d, placed, source_y, drain_y):
    """Even stripes to a met2 track at source_y, odd ones to drain_y, both across the device
    (None leaves them unwired); the gates are strapped on met1. Returns the via positions of
    the two tracks and the bottom gate strap."""
    xs = {0: [], 1: []}
    for index, stripe in enumerate(placed.stripes):
        y = source_y if index % 2 == 0 else drain_y
        if y is not None:
            xs[index % 2].append(stripe_via(d, stripe, y))
    for parity, y in ((0, source_y), (1, drain_y)):
        if len(xs[parity]) > 1:
            track(d, y, xs[parity][0], xs[parity][-1])
    bottom = placed.bottom_pads
    strap = db.DBox(bottom[0].left, bottom[0].bottom, bottom[-1].right, bottom[0].top)
    d.box("met1", strap.left, strap.bottom, strap.right, strap.top)
    top = placed.top_pads
    if len(bottom) + len(top) == len(placed.stripes) - 1:
        # fingers contacted at alternate ends: join both straps round the left side
        loop = placed.stripes[0].left - 0.34
        d.box("met1", top[0].left, top[0].bottom, top[-1].right, top[0].top)
        d.box("met1", loop, strap.bottom, strap.left, strap.top)
        d.box("met1", loop, top[0].bottom, top[0].left, top[0].top)
        d.box("met1", loop, strap.bottom, loop + 0.17, top[0].top)
        strap = db.DBox(loop, strap.bottom, strap.right, strap.top)
    return xs[0], xs[1], strap


def strap_gates(d, placed, offsets):
    """Joins every gate of a device at both ends: a poly bar under a row of licons (one at each
    offset from a gate's centre), li1 and met1 bars with an mcon over each gate, and a met1 link
    round the left side. Returns the bottom and top met1 bars."""
    bars = []
    for pads in (placed.bottom_pads, placed.top_pads):
        y = pads[0].center().y
        xs = [gate.center().x + offset for gate in placed.gates for offset in offsets]
        left = min(min(xs) - 0.165, placed.gates[0].left)
        right = max(max(xs) + 0.165, placed.gates[-1].right)
        d.box("poly", left, y - 0.165, right, y + 0.165)
        d.box("npc", min(xs) - 0.185, y - 0.185, max(xs) + 0.185, y + 0.185)
        d.box("li1", min(xs) - 0.165, y - 0.085, max(xs) + 0.165, y + 0.085)
        for x in xs:
            d.square("licon", x, y, 0.17)
        for gate in placed.gates:
            d.square("mcon", gate.center().x, y, 0.17)
        bar = db.DBox(min(min(b.left for b in pads), placed.gates[0].center().x - 0.145), y - 0.115,
                      max(max(b.right for b in pads), placed.gates[-1].center().x + 0.145), y + 0.115)
        d.box("met1", bar.left, bar.bottom, bar.right, bar.top)
        bars.append(bar)
    bottom, top = bars
    loop = placed.stripes[0].left - 0.34
    d.box("met1", loop, bottom.bottom, bottom.left, bottom.top)
    d.box("met1", loop, top.bottom, top.left, top.top)
    d.box("met1", loop, bottom.bottom, loop + 0.17, top.top)
    return bottom, top


def tap_ring(d, inner, width):
    """An n-tap ring on li1 around the box inner, with licons at a 0.51 um pitch."""
    outer = inner.enlarged(width, width)
    for layer, grow in (("tap", 0), ("li1", 0), ("nsdm", 0.125)):
        ring = db.Region(outer.enlarged(grow, grow).to_itype(0.001)) - \
            db.Region(inner.enlarged(-grow, -grow).to_itype(0.001))
        d.top.shapes(d.layer(layer)).insert(ring)
    middle = inner.enlarged(width / 2, width / 2)
    for x1, y1, x2, y2 in ((middle.left, middle.bottom, middle.right, middle.bottom),
                           (middle.left, middle.top, middle.right, middle.top),
                           (middle.left, middle.bottom, middle.left, middle.top),
                           (middle.right, middle.bottom, middle.right, middle.top)):
        length = max(x2 - x1, y2 - y1)
        count = int((length - 0.6) / 0.51)
        offset = (length - (count - 1) * 0.51) / 2
        for index in range(count):
            step = offset + index * 0.51
            x = x1 + step if y1 == y2 else x1
            y = y1 if y1 == y2 else y1 + step
            d.square("licon", x, y, 0.17)
    return middle


def stack(d, x, y, low, high):
    d.via(x, y, low, high)
    return x, y


def main():
    d = Drawing()
    pitch = 1.58          # single-finger cells abut their guard rings at this pitch

    def gate_x(placed):
        return placed.bottom_pads[0].center().x

    def source_x(placed):
        return placed.stripes[0].center().x

    def drain_x(placed):
        return placed.stripes[1].center().x

    def channel(start, steps):
        # steps: (name, pitch from the track before)
        tracks, y = {}, start
        for name, step in steps:
            y += step
            tracks[name] = y
        return tracks

    def span(y, *xs):
        points = d.cuts.get(round(y, 3), []) + list(xs)
        track(d, y, min(points), max(points))

    def vertical(layer, x, y1, y2, width=0.4):
        d.wire(layer, [(x, y1), (x, y2)], width)

    m2 = d.device("nfet_01v8_lvt", w=W_M2, l=L_SHORT, nf=1, topc=0)
    m3 = d.device("nfet_01v8", w=W_M3, l=L_SHORT, nf=1, topc=0)
    m1 = d.device("nfet_01v8_lvt", w=W_M1, l=L_SHORT, nf=1, topc=0)

    # M2 row, replica in the middle. In each of the three rows, in runs on a met2 track across
    # the middle of the diffusion with a via on each of its stripes, because tracks in the
    # channels and the reaches to them put in 3 fF over its wiring budget.
    below1 = {"vcg_f": m2.ring.bottom - 0.5, "vcg": m2.ring.bottom - 0.5 - TRACK_BIAS}
    above1 = channel(m2.ring.top + 0.5, [("x", 0), ("inr", TRACK),
                                         ("d2d", TRACK_BIAS), ("sinkg", TRACK_BIAS)])
    above1["in"] = m2.diff.center().y
    finger = ("in", "vcg_f", "x")
    members = [None] + [finger] * 5 + [("inr", "vcg", "d2d")] * REPLICA_M2 + [finger] * 5 + [None]
    row1 = mos_row(d, m2, pitch, 0, False, members, above1, below1, pitch)

    # M3 and M4 row, common centroid. It shares its columns with the M1 row above, so in
    # every column the track reached from below must lie under the one reached from above.
    # Only M4 gates (sinkg, the top track) may sit over the M2 replica, because a gate
    # dropping to x there crosses the replica's reach to inr and d2d.
    y2 = above1["sinkg"] + 0.5 - m3.ring.bottom
    above2 = channel(y2 + m3.ring.top + 0.5, [("vss", 0), ("y", TRACK), ("inr", TRACK),
                                              ("vg1", TRACK_BIAS), ("o", TRACK)])
    above2["in"] = y2 + m3.diff.center().y
    cs = ("vss", "x", "y")
    sink = ("vss", "sinkg", "in")
    half = [sink, cs, sink, cs, sink, cs, sink, sink]
    members = [None] + half + half[::-1] + [None]
    row2 = mos_row(d, m3, 0, y2, False, members, above2, above1, pitch)

    # M1 row, drains down, replica fingers in the middle and diode-connected
    y3 = above2["o"] + 0.5 + m1.ring.top
    above3 = {"yg": y3 - m1.ring.bottom + 0.5}
    below3 = dict(above2, **{"in": y3 - m1.diff.center().y})
    finger = ("in", "yg", "o")
    members = [None] + [finger] * 5 + [("inr", None, "vg1")] * REPLICA_M1 + [finger] * 5 + [None]
    row3 = mos_row(d, m1, -pitch, y3, True, members, below3, above3, pitch)

    # ring of row 2 to vss at both dummies
    for dummy in (row2[0], row2[-1]):
        x = dummy.ring.center().x
        y = dummy.ring.top - 0.085
        stack(d, x, y, "li1", "met2")
        vertical("met2", x, y, above2["vss"], 0.3)

    # left end: inr joins on met3, vg1 and vss leave upwards, d2d downwards
    x_inr, x_vg1, x_vss, x_d2d = -0.6, -1.4, -2.2, -3.0
    for y in (above1["inr"], above2["inr"]):
        stack(d, x_inr, y, "met2", "met3")
    vertical("met3", x_inr, above1["inr"], above2["inr"])
    stack(d, x_vg1, above2["vg1"], "met2", "met3")
    stack(d, x_vss, above2["vss"], "met2", "met3")
    stack(d, x_d2d, above1["d2d"], "met2", "met3")

    # in joins the rows on met3 over the M4 drains of columns 1 and 14. The M1 track stops at
    # each side of the replica, because crossing its 16 stripes cost 1.3 fF more than a link.
    x_in = drain_x(row2[1])
    x_in_right = drain_x(row2[14])
    for y in (above1["in"], above2["in"], below3["in"]):
        stack(d, x_in, y, "met2", "met3")
    vertical("met3", x_in, above1["in"], below3["in"])
    for y in (above2["in"], below3["in"]):
        stack(d, x_in_right, y, "met2", "met3")
    vertical("met3", x_in_right, above2["in"], below3["in"])

    # R2 and the first segment of M4's gate filter at the left end of x
    r2 = d.device("res_high_po_2p85", l=L_R2, nx=1)
    r2 = r2.place(-3.4 - r2.ring.right, above1["x"] - r2.bottom_pads[0].center().y)
    x_r2 = r2.bottom_pads[0].center().x
    stripe_via(d, db.DBox(x_r2 - 0.1, r2.bottom_pads[0].bottom, x_r2 + 0.1, r2.bottom_pads[0].top), above1["x"])
    top_r2 = r2.top_pads[0].center()
    stack(d, x_r2, top_r2.y, "met1", "met4")

    count, length = SEGMENTS_RFX
    rfx = d.device("res_high_po_0p35", l=length, nx=count)
    rfx = rfx.place(r2.ring.left - 0.7 - rfx.ring.right, above1["x"] - rfx.bottom_pads[0].center().y)
    count, length = SEGMENTS_RFS
    rfs = d.device("res_high_po_0p35", l=length, nx=count)
    rfs = rfs.place(rfx.ring.left - 1.0 - rfs.ring.right, rfx.trans.disp.y - 0.5)
    x_start, xf_a = resistor_chain(d, rfx, first_top=True, reverse=True)
    xf_b, sink_end = resistor_chain(d, rfs, first_top=False, reverse=True)
    y_xf = (max(xf_a.bottom, xf_b.bottom) + min(xf_a.top, xf_b.top)) / 2
    d.box("met1", xf_b.left, y_xf - 0.15, xf_a.right, y_xf + 0.15)
    stripe_via(d, x_start, above1["x"])
    span(above1["x"], x_start.center().x)

    cf = d.device("cap_mim_m3_1", w=SIDE_CF, l=SIDE_CF, nx=1, ny=1, lmax=40, wmax=40)
    cfs = cf.place(r2.ring.left - 0.3 - cf.bottom.right, rfs.ring.bottom - 1.5)
    x_sink = cfs.bottom.left - 1.6
    y_sink = sink_end.center().y
    stripe_via(d, sink_end, y_sink)
    d.wire("met2", [(sink_end.center().x, y_sink), (x_sink, y_sink)], 0.3)
    stack(d, x_sink, y_sink, "met2", "met4")
    d.wire("met4", [(x_sink, y_sink), (cfs.plate.left + 0.6, y_sink)], 0.6)
    d.label("met4", "sink", cfs.plate.center().x, cfs.plate.center().y)

    # replica chain of R2 below the left end: rd from vcg to d2d, r2c from vdd to vcg
    rd = d.device("res_high_po_2p85", l=L_RD, nx=1)
    rd = rd.place(x_d2d - 0.2 - rd.ring.right, below1["vcg"] - rd.top_pads[0].center().y)
    x_rd = rd.top_pads[0].center().x
    stripe_via(d, rd.top_pads[0], below1["vcg"])
    y_rd = rd.bottom_pads[0].center().y
    d.wire("met3", [(x_d2d, above1["d2d"]), (x_d2d, y_rd), (x_rd, y_rd)], 0.4)
    stack(d, x_rd, y_rd, "met1", "met3")
    r2c = d.device("res_high_po_2p85", l=L_R2C, nx=1)
    r2c = r2c.place(rd.ring.left - 0.8 - r2c.ring.right, below1["vcg"] - r2c.top_pads[0].center().y)
    x_r2c = r2c.top_pads[0].center().x
    stripe_via(d, r2c.top_pads[0], below1["vcg"])
    y_r2c = r2c.bottom_pads[0].center().y
    stack(d, x_r2c, y_r2c, "met1", "met4")
    y_inr = below1["vcg"] - TRACK_BIAS
    rr = d.device("res_high_po_2p85", l=L_RR, nx=1)
    rr = rr.place(r2c.ring.left - 0.8 - rr.ring.right, y_inr - rr.top_pads[0].center().y)
    x_rr = rr.top_pads[0].center().x
    stripe_via(d, rr.top_pads[0], y_inr)
    stack(d, x_inr, y_inr, "met2", "met3")
    vertical("met3", x_inr, y_inr, above1["inr"])
    track(d, y_inr, x_rr, x_inr)
    y_rr = rr.bottom_pads[0].center().y
    stripe_via(d, rr.bottom_pads[0], y_rr)
    d.wire("met2", [(x_rr, y_rr), (x_vss, y_rr)], 0.3)
    stack(d, x_vss, y_rr, "met2", "met3")

    # vcg filter under its capacitor below the rows
    cfc = cf.place(0.0, below1["vcg"] - 3.4 - cf.bottom.top)
    count, length = SEGMENTS_RFC
    rfc = d.device("res_high_po_0p35", l=length, nx=count)
    rfc = rfc.place(5.0, cfc.bottom.bottom + 3.0)
    vcg_end, vcg_f_end = resistor_chain(d, rfc, first_top=False)
    for end, y in ((vcg_end, below1["vcg"]), (vcg_f_end, below1["vcg_f"])):
        stripe_via(d, end, end.center().y)
        vertical("met2", end.center().x, end.center().y, y, 0.3)
    x_f = vcg_f_end.center().x
    y_f = cfc.bottom.top + 2.4
    stack(d, x_f, y_f, "met2", "met4")
    d.wire("met4", [(x_f, y_f), (x_f, cfc.plate.top - 0.3)], 0.6)

    # row tracks, each across every via on it and out to the given points
    span(below1["vcg_f"], x_f)
    span(below1["vcg"], x_r2c, vcg_end.center().x)
    span(above1["in"], x_in)
    span(above1["inr"], x_inr)
    span(above1["d2d"], x_d2d)
    span(above1["sinkg"], row2[1].ring.left)
    span(above2["vss"], x_vss, row2[0].ring.center().x, row2[-1].ring.center().x)
    span(above2["in"], x_in)
    sources = d.cuts[round(below3["in"], 3)]
    middle = (gate_x(row3[6]) + gate_x(row3[5 + REPLICA_M1])) / 2
    track(d, below3["in"], min(sources + [x_in]), max(x for x in sources if x < middle))
    track(d, below3["in"], min(x for x in sources if x > middle), max(sources))
    span(above2["vg1"], x_vg1)
    span(above2["inr"], x_inr)

    # M6 and R3 beside the drains of M3
    # The y track crosses M6 low in its diffusion and vdd high. Its drains take the outer
    # stripes, so y sees only the two inner ones.
    m6 = d.device("nfet_01v8_lvt", w=W_M6 / NF_M6, l=L_SHORT, nf=NF_M6)
    m6 = m6.place(row2[-1].ring.right + 1.0 - m6.ring.left, above2["y"] - 0.25 - m6.diff.bottom)
    y_drain6 = above2["y"] + 0.5
    drains6, sources6, _ = fingers(d, m6, y_drain6, above2["y"])
    gate6, _ = strap_gates(d, m6, (0.0,))
    span(above2["y"], sources6[0])

    # R3 lies under M6, g6 at its left end, since M5's well leaves no room beside M6
    r3 = d.device("res_high_po_1p41", l=L_R3, nx=1)
    y_gate6 = m6.ring.bottom - 0.4
    turned = db.DTrans(db.DTrans.R90) * r3.ring
    r3 = r3.place(m6.ring.left - turned.left, y_gate6 - 0.6 - turned.top, rotation=db.DTrans.R90)
    end6, end_supply = r3.top_pads[0], r3.bottom_pads[0]
    x_gate6 = reach(d, gate6, y_gate6)
    d.wire("met2", [(x_gate6, y_gate6), (end6.center().x, y_gate6), (end6.center().x, end6.center().y)], 0.3)
    stripe_via(d, end6, end6.center().y)
    x_r3, y_r3 = end_supply.center().x, end_supply.center().y
    stack(d, x_r3, y_r3, "met1", "met4")
    x_supply6 = m6.ring.right + 0.6
    d.wire("met2", [(drains6[-1], y_drain6), (x_supply6, y_drain6), (x_supply6, y_r3), (x_r3, y_r3)], 0.3)

    # M5 in its own p-well on o, beside M1's drains
    m5 = d.device("nfet_01v8_lvt", w=W_M5 / NF_M5, l=L_M5, nf=NF_M5)
    well_left = row3[-1].ring.right + 1.4
    well_bottom = above2["o"] + 1.2
    m5 = m5.place(well_left + WELL_MARGIN - m5.ring.left, well_bottom + WELL_MARGIN - m5.ring.bottom)
    tie_source(d, m5, [0])
    well = m5.ring.enlarged(WELL_MARGIN, WELL_MARGIN)
    d.box("dnwell", well.left, well.bottom, well.right, well.top)
    nwell = db.Region(well.enlarged(0.4, 0.4).to_itype(0.001)) - \
        db.Region(well.enlarged(-1.03, -1.03).to_itype(0.001))
    d.top.shapes(d.layer("nwell")).insert(nwell)
    tap = tap_ring(d, well.enlarged(-0.565, -0.565), 0.5)
    y_o = m5.diff.bottom + 0.25 * m5.diff.height()
    y_drain5 = m5.diff.bottom + 0.75 * m5.diff.height()
    sources5, drains5, _ = fingers(d, m5, y_o, y_drain5)
    # Two licons at each gate end, because one licon is 145 ohm at tt against a trim step
    # of about 220 ohm.
    _, gate5 = strap_gates(d, m5, (-0.17, 0.17))
    x_o = sources5[0]
    span(above2["o"], x_o)
    vertical("met2", x_o, above2["o"], y_o, 0.3)
    x_drain5 = drains5[-1]
    stack(d, x_drain5, y_drain5, "met2", "met4")
    stack(d, tap.center().x, tap.top, "li1", "met4")

    # trim units beside M5, side by side up to hi
    units = d.device("res_high_po_2p85", l=L_TRIM_UNIT, nx=7)
    # The 4.85 um gap leaves room in the switch row for the fixed part beyond the deep n-well's
    # 4.5 um keep-out, and g5's track runs under the units from M5 to it.
    units = units.place(max(well.right + 0.6, r3.ring.right + 0.6) + 4.85 - units.ring.left,
                        well.top + 0.5 - units.bbox.bottom)
    hi, n3 = resistor_chain(d, units, first_top=True, reverse=True)
    tops = sorted(units.top_pads, key=lambda b: b.left)
    node_n2 = (tops[3].center().x, tops[3].center().y)
    node_n1 = (tops[5].center().x, tops[5].center().y)
    y_g5 = gate5.top + 0.5
    x_g5 = reach(d, gate5, y_g5)
    x_hi = hi.right + 0.9
    stripe_via(d, hi, hi.center().y)
    d.wire("met2", [(hi.center().x, hi.center().y), (x_hi, hi.center().y)], 0.3)
    stack(d, x_hi, hi.center().y, "met2", "met4")

    # switches above their segments
    switch_y = units.ring.top + 2.0
    join_y = units.ring.top + 1.0
    small = d.device("pfet_01v8", w=W_SWITCH2, l=L_SHORT, nf=NF_SWITCH)
    middle = d.device("pfet_01v8", w=W_SWITCH, l=L_SHORT, nf=NF_SWITCH)
    large = d.device("pfet_01v8", w=W_SWITCH, l=L_SHORT, nf=NF_SWITCH0)
    x_small = max(well.right + 4.5 + 0.4, n3.right + 1.2) - small.bbox.left
    switches = [
        (small, x_small, "trim2", (n3.right - 0.6, n3.center().y), node_n2),
        (middle, tops[3].left - 1.2 - middle.ring.left, "trim1", node_n2, node_n1),
        (large, tops[5].left - 0.6 - large.ring.left, "trim0", node_n1, None),
    ]
    comb_drops = []
    for device, x, pin, source_to, drain_to in switches:
        switch = device.place(x, switch_y)
        diff = switch.diff
        ys = diff.bottom + 0.25 * diff.height()
        yd = diff.bottom + 0.75 * diff.height()
        sources, drains, strap = fingers(d, switch, ys, yd)
        xs = switch.ring.left - 1.1
        xd = switch.ring.right + 0.6
        d.wire("met2", [(sources[-1], ys), (xs, ys), (xs, join_y), (source_to[0], join_y), source_to], 0.3)
        if drain_to is None:
            d.wire("met2", [(drains[0], yd), (x_hi, yd)], 0.3)
            stack(d, x_hi, yd, "met2", "met4")
        else:
            d.wire("met2", [(drains[0], yd), (xd, yd), (xd, join_y), (drain_to[0], join_y), drain_to], 0.3)
        if source_to is not node_n1 and source_to is not node_n2:
            stripe_via(d, db.DBox(source_to[0] - 0.1, n3.bottom, source_to[0] + 0.1, n3.top), source_to[1])
        gx = strap.left - 0.3
        d.box("met1", gx - 0.16, strap.bottom, strap.left, strap.top)
        stripe_via(d, db.DBox(gx - 0.1, strap.bottom, gx + 0.1, strap.top), strap.center().y)
        d.label("met2", pin, gx, strap.center().y)
        ring = switch.ring
        stack(d, ring.center().x, ring.top - 0.085, "li1", "met4")
        comb_drops.append((ring.center().x, ring.top - 0.085))
    for node in (node_n1, node_n2):
        stripe_via(d, db.DBox(node[0] - 0.1, node[1] - 0.5, node[0] + 0.1, node[1] + 0.5), node[1])

    # Fixed part left of the smallest switch, 4.5 um clear of M5's deep n-well. Its gate goes
    # to the units' substrate ring and its n-well to vtrim with the switches.
    fixed = d.device("pfet_01v8", w=W_TRIM_FIXED, l=L_SHORT, nf=1)
    x_small_left = x_small + small.bbox.left
    fixed = fixed.place(x_small_left - 1.5 - fixed.bbox.right, switch_y)
    lo_stripe, n3_stripe = fixed.stripes
    y_n3 = fixed.diff.bottom + 0.3
    y_lo = fixed.diff.top - 0.3
    stripe_via(d, n3_stripe, y_n3)
    d.wire("met2", [(n3_stripe.center().x, y_n3), (x_small + small.ring.left - 1.1, y_n3)], 0.3)
    x_lo = fixed.bbox.left - 0.6
    stripe_via(d, lo_stripe, y_lo)
    d.wire("met2", [(x_g5, y_g5), (x_lo, y_g5), (x_lo, y_lo), (lo_stripe.center().x, y_lo)], 0.3)
    gate_pad, top_pad = fixed.bottom_pads[0], fixed.top_pads[0]
    d.box("met1", top_pad.left - 0.3, top_pad.bottom, top_pad.right, top_pad.top)
    x_tie, y_tie = gate_pad.center().x, units.ring.top - 0.085
    d.box("met1", x_tie - 0.145, y_tie - 0.145, x_tie + 0.145, gate_pad.top)
    d.square("mcon", x_tie, y_tie, 0.17)
    stack(d, fixed.ring.center().x, fixed.ring.top - 0.085, "li1", "met4")
    comb_drops.append((fixed.ring.center().x, fixed.ring.top - 0.085))

    # reference current and the mirrors that feed M1's gate replica, above the sink filter
    nfet = d.device("nfet_01v8", w=W_MI, l=L_MIRROR, nf=NF_MI)
    y_mirror = cfs.bottom.top + 1.7 - nfet.ring.bottom
    mi = nfet.place(x_vss - 1.5 - nfet.ring.right, y_mirror)
    mn1 = nfet.place(mi.ring.left - 0.8 - nfet.ring.right, y_mirror)
    for mirror in (mi, mn1):
        tie_source(d, mirror, [0, 2])
    _, _, strap_mi = fingers(d, mi, None, None)
    drain = mi.stripes[1]
    d.box("met1", drain.left, strap_mi.bottom, drain.right, drain.bottom + 0.05)
    _, drains, strap_mn1 = fingers(d, mn1, None, mn1.diff.center().y)
    d.box("met1", strap_mn1.left, strap_mn1.bottom, strap_mi.right, strap_mi.top)
    d.label("met1", "icore", (strap_mn1.right + strap_mi.left) / 2, strap_mi.center().y)
    y_ties = mi.ring.bottom + 0.085
    for mirror in (mi, mn1):
        stack(d, mirror.ring.center().x, y_ties, "li1", "met3")
    d.wire("met3", [(x_vss, y_rr), (x_vss, y_ties), (mn1.ring.center().x, y_ties)], 0.4)
    y_cfs_tie = cfs.bottom.center().y
    d.wire("met3", [(x_vss, y_cfs_tie), (cfs.bottom.right - 0.3, y_cfs_tie)], 0.4)
    # MIM spacing to other met3 is 1.34 um, so the tie reaches cfc's bottom plate on met4
    y_cfc_tie = cfc.bottom.top + 1.6
    x_cfc_tie = cfc.bottom.right - 0.26
    d.wire("met3", [(x_vss, y_rr), (x_vss, y_cfc_tie), (x_cfc_tie, y_cfc_tie)], 0.4)
    stack(d, x_cfc_tie, y_cfc_tie, "met3", "met4")
    vertical("met4", x_cfc_tie, y_cfc_tie, cfc.bottom.top - 1.0, 0.46)

    pfet = d.device("pfet_01v8_lvt", w=W_MP, l=L_MIRROR, nf=NF_MP1)
    pfet0 = d.device("pfet_01v8_lvt", w=W_MP, l=L_MIRROR, nf=NF_MP0)
    y_p = mi.ring.top + 0.8 - pfet.bbox.bottom
    mp1 = pfet.place(x_vg1 - 1.9 - pfet.bbox.right, y_p)
    mp0 = pfet0.place(mp1.bbox.left - 1.5 - pfet0.bbox.right, y_p)
    supply_y = mp1.diff.bottom + 1.5
    drain_y = mp1.diff.bottom + 0.5
    rail_drops = [(x_r2, top_r2.y)]
    for mirror, x_supply in ((mp0, mp0.bbox.right + 0.5), (mp1, mp1.bbox.right + 0.4)):
        tie_source(d, mirror, [0])
        sources, drains_p, strap = fingers(d, mirror, supply_y, drain_y)
        d.wire("met2", [(sources[-1], supply_y), (x_supply, supply_y)], 0.3)
        stack(d, x_supply, supply_y, "met2", "met4")
        rail_drops.append((x_supply, supply_y))
        if mirror is mp0:
            drain = mirror.stripes[1]
            d.box("met1", drain.left, strap.bottom, drain.right, drain.bottom + 0.05)
            pb_drain = drains_p[0]
        else:
            d.wire("met2", [(drains_p[-1], drain_y), (x_vg1, drain_y)], 0.3)
            stack(d, x_vg1, drain_y, "met2", "met3")
            gate_mp1 = strap
    x_pb = drains[0]
    y_pb = mi.ring.top + 0.4
    x_gate = gate_mp1.left + 0.5
    d.wire("met2", [(pb_drain, drain_y), (pb_drain, y_pb), (x_pb, y_pb), (x_pb, mn1.diff.center().y)], 0.3)
    stripe_via(d, db.DBox(x_gate - 0.1, gate_mp1.bottom, x_gate + 0.1, gate_mp1.top), gate_mp1.center().y)
    d.wire("met2", [(x_pb, y_pb), (x_gate, y_pb), (x_gate, gate_mp1.center().y)], 0.3)

    # Cy over M1's gates, its bias resistor above the supply rail
    cy = d.device("cap_mim_m3_1", w=SIDE_CY, l=SIDE_CY, nx=1, ny=1)
    # the yg track stops short of the replica's gates (vg1), and Cy's bottom plate joins its halves
    y_yg = above3["yg"]
    cy = cy.place(2.0, y_yg + 0.45)
    replica = (gate_x(row3[6]) + gate_x(row3[5 + REPLICA_M1])) / 2
    gates = sorted(d.cuts[round(y_yg, 3)])
    for half in ([x for x in gates if x < replica], [x for x in gates if x > replica]):
        track(d, y_yg, half[0], half[-1])
        x_stub = (half[len(half) // 2 - 1] + half[len(half) // 2]) / 2
        stack(d, x_stub, y_yg, "met2", "met3")
        d.box("met3", x_stub - 0.25, y_yg, x_stub + 0.25, cy.bottom.bottom + 0.3)
    d.label("met4", "yc", cy.plate.center().x, cy.plate.center().y)
    y_rail = max(cy.bottom.top, mp1.bbox.top) + 1.5
    count, length = SEGMENTS_RY
    ry = d.device("res_high_po_0p35", l=length, nx=count)
    ry = ry.place(2.0 - ry.bbox.bottom, y_rail + 1.5 + ry.bbox.right, rotation=db.DTrans.R270)
    vg1_end, yg_end = resistor_chain(d, ry, first_top=True)
    for end in (vg1_end, yg_end):
        d.box("met1", end.left, end.center().y - 0.16, end.left + 0.5, end.center().y + 0.16)
    x_ry = yg_end.left + 0.25
    stack(d, x_ry, yg_end.center().y, "met1", "met3")
    d.wire("met3", [(x_ry, yg_end.center().y), (x_ry, cy.bottom.top - 0.3)], 0.5)
    stack(d, x_ry, vg1_end.center().y, "met1", "met3")
    d.wire("met3", [(x_ry, vg1_end.center().y), (x_vg1, vg1_end.center().y), (x_vg1, above2["vg1"])], 0.4)

    # vdd on met4: a comb over M5 and a ring round the cell
    y_comb = switch_y + large.bbox.top + 1.0
    x_left = cfs.bottom.left - 3.5
    y_bottom = min(cfc.bottom.bottom, y_r2c) - 2.0
    # R3's end would stand too close beside the well tap's drop, so it joins that drop
    d.wire("met4", [(x_r3, y_r3), (x_r3, tap.top), (tap.center().x, tap.top)], 0.6)
    supply_drops = [(x_drain5, y_drain5), (tap.center().x, tap.top)]
    x_up = max(x for x, _ in supply_drops)
    d.wire("met4", [(min(x for x, _ in supply_drops), y_comb), (x_up, y_comb), (x_up, y_rail), (x_left, y_rail),
                    (x_left, y_bottom), (x_r2c, y_bottom)], 1.0)
    for x, y in supply_drops:
        vertical("met4", x, y, y_comb, 0.6)

    # vtrim on its own met4 comb: the top of the trim string and the switches' n-wells
    trim_drops = [(x_hi, hi.center().y)] + comb_drops
    d.wire("met4", [(min(x for x, _ in trim_drops), y_comb), (max(x for x, _ in trim_drops), y_comb)], 1.0)
    for x, y in trim_drops:
        vertical("met4", x, y, y_comb, 0.6)
    for x, y in rail_drops:
        vertical("met4", x, y, y_rail, 0.6)
    vertical("met4", x_r2c, y_r2c, y_bottom, 0.6)

    # ports
    d.label("met4", "vdd", 0.0, y_rail)
    d.label("met4", "vtrim", x_hi, y_comb)
    d.label("met2", "vss", row2[0].ring.center().x, above2["vss"])
    d.label("met3", "in", x_in, (above1["in"] + above2["in"]) / 2)
    d.label("met2", "o", x_o, above2["o"])
    d.label("met2", "y", row2[-1].ring.right, above2["y"])
    d.label("met2", "sinkg", row2[1].ring.left, above1["sinkg"])
    d.label("met2", "x", x_r2, above1["x"])

    d.layout.write(OUTPUT)


if __name__ == "__main__":
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    main()
