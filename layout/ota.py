#!/usr/bin/env python3
"""Beglif OTA layout: the folded-cascode OTA of spice/ota.spice with its switched-capacitor CMFB.

Run with $PYTHON_EXE (it has the klayout module): python3 layout/ota.py [OUT.gds]
Writes build/layout/ota.gds by default. Every device is one of the kit's PCells, placed one at a
time; every wire is an explicit segment or via written here.

Floorplan, the OTA's axis at x = 0, from the bottom up: vss tap row, tail, input pair, vss tap row,
CMFB sinks, NMOS cascodes, vss tap row, then in one NWell the PMOS cascodes, a vdd tap row, the
PMOS fold sources and the top vdd tap row. The CMFB of outn sits to the left, that of outp its mirror
image to the right: a channel of horizontal Metal4 tracks, one per net, with the sense and refresh
capacitors over it and the switches in a row above and below it.

Layers: Metal1 in the devices, Metal2 the bars that join a device's fingers, Metal3 the vertical
wires between rows, Metal4 the channel tracks; Metal5 and TopMetal1 are the capacitor plates.
"""
import atexit
import os
import shutil
import sys
import tempfile

import klayout.db as db

sys.modules.setdefault("pya", db)  # the kit's PCell code imports pya
# The kit's library writes and deletes fixed-name files in the temp folder as it loads: two builds at once
# (planted faults build side by side) delete each other's. Each run gets a temp folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="beglif-pcells-")
atexit.register(shutil.rmtree, tempfile.tempdir, ignore_errors=True)
KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [KIT, KIT + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the library SG13_dev

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0), "ThickGateOx": (44, 0), "pSD": (14, 0),
}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25)}
PIN = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUTS = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4"}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64}

VIA = 0.19      # Via1 to Via4 cut
PAD = 0.32      # metal around a single cut, 0.065 on every side; as wide as a bar, so no notch
BAR = 0.32      # Metal2 bar and Metal3/Metal4 wire width
LEVEL = 0.55    # pitch of the bar levels below (source/drain) and above (gate) a device


class Layout:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("ota")
        self.idx = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.nets = {}          # (layer, net) -> Region of the wires drawn here, for the short check

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.idx[layer]).insert(box)
        if net is not None:
            self.nets.setdefault((layer, net), db.Region()).insert(box.to_itype(self.ly.dbu))

    def via(self, lower, x, y, net):
        """One cut from `lower` to the metal above it, with a pad on both metals."""
        upper = METALS[METALS.index(lower) + 1]
        h = PAD / 2
        self.rect(CUTS[lower], x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.rect(lower, x - h, y - h, x + h, y + h, net)
        self.rect(upper, x - h, y - h, x + h, y + h, net)

    def stack(self, lower, upper, x, y, net):
        for m in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(m, x, y, net)

    def label(self, layer, net, x, y):
        self.top.shapes(self.ly.layer(*TEXT[layer])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        self.top.shapes(self.ly.layer(*PIN[layer])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def pcell(self, name, params, x, y):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def boxes(self, cell, layer, x, y):
        region = db.Region(cell.begin_shapes_rec(self.idx[layer])).merged()
        return sorted((b.to_dtype(self.ly.dbu).moved(x, y) for b in (p.bbox() for p in region.each())),
                      key=lambda b: b.left)

    def shorts(self):
        """Wires of two nets on one metal that touch or stand closer than the metal's spacing."""
        found = []
        for layer in SPACE:
            nets = [(n, r.merged()) for (lay, n), r in self.nets.items() if lay == layer]
            grow = int(round(SPACE[layer] / 2 / self.ly.dbu)) - 1
            for i, (a, ra) in enumerate(nets):
                for b, rb in nets[i + 1:]:
                    hit = ra.sized(grow) & rb.sized(grow)
                    if not hit.is_empty():
                        found.append((layer, a, b, hit.bbox().to_dtype(self.ly.dbu)))
        return found


class Mos:
    """One kit MOS PCell with its fingers joined: source/drain strips of one net by a Metal2 bar
    below the device (one level a net), gates by a contact head above each finger and a Metal2 bar
    above the device (one level a net). sd lists the net of each strip from the left, gates the net
    of each gate."""

    def __init__(self, L, kind, w, l, sd, gates, x, y):
        ng = len(gates)
        assert len(sd) == ng + 1
        self.cell = L.pcell("nmosHV" if kind == "n" else "pmosHV",
                            {"w": f"{w}u", "l": f"{l}u", "ng": ng}, x, y)
        self.strips = L.boxes(self.cell, "Metal1", x, y)
        self.polys = L.boxes(self.cell, "GatPoly", x, y)
        act = L.boxes(self.cell, "Activ", x, y)
        self.x1, self.x2 = act[0].left, act[-1].right
        self.y0, self.y1 = y, y + w / ng
        assert len(self.strips) == ng + 1 and len(self.polys) == ng, (len(self.strips), len(self.polys))
        self.bars = {}
        sd_nets = list(dict.fromkeys(sd))
        gate_nets = list(dict.fromkeys(gates))
        self.bottom = self.y0 - 0.6 - LEVEL * (len(sd_nets) - 1) - BAR / 2
        self.top = self.y1 + 0.85 + LEVEL * (len(gate_nets) - 1) + BAR / 2
        for k, net in enumerate(sd_nets):
            yb = self.y0 - 0.6 - LEVEL * k
            xs = [(s.left + s.right) / 2 for s, n in zip(self.strips, sd) if n == net]
            for xc in xs:
                L.rect("Metal1", xc - 0.08, yb, xc + 0.08, self.y0 + 0.1, net)
                L.via("Metal1", xc, yb, net)
            L.rect("Metal2", min(xs) - 0.25, yb - BAR / 2, max(xs) + 0.25, yb + BAR / 2, net)
            self.bars[net] = (min(xs) - 0.25, max(xs) + 0.25, yb)
        for k, net in enumerate(gate_nets):
            yb = self.y1 + 0.85 + LEVEL * k
            xs = [(p.left + p.right) / 2 for p, n in zip(self.polys, gates) if n == net]
            for xc in xs:
                L.rect("GatPoly", xc - l / 2, self.y1, xc + l / 2, self.y1 + 0.6)
                L.rect("Cont", xc - 0.08, self.y1 + 0.27, xc + 0.08, self.y1 + 0.43)
                L.rect("Metal1", xc - 0.13, self.y1 + 0.22, xc + 0.13, yb, net)
                L.via("Metal1", xc, yb, net)
            L.rect("Metal2", min(xs) - 0.25, yb - BAR / 2, max(xs) + 0.25, yb + BAR / 2, net)
            self.bars["g:" + net] = (min(xs) - 0.25, max(xs) + 0.25, yb)

    def bar(self, key):
        return self.bars[key]


def column(L, net, x, ends, y_from=None, y_to=None):
    """A vertical Metal3 wire at x through the Metal2 bars `ends` (each (x1, x2, y)), with a via on
    each; y_from/y_to stretch it to a track or rail."""
    ys = [e[2] for e in ends]
    for x1, x2, yb in ends:
        assert x1 + 0.15 <= x <= x2 - 0.15, (net, x, x1, x2)
        L.via("Metal2", x, yb, net)
    lo = min(ys + ([y_from] if y_from is not None else []) + ([y_to] if y_to is not None else []))
    hi = max(ys + ([y_from] if y_from is not None else []) + ([y_to] if y_to is not None else []))
    L.rect("Metal3", x - BAR / 2, lo - BAR / 2, x + BAR / 2, hi + BAR / 2, net)


def tap_row(L, kind, net, x1, x2, y):
    """A substrate (p) or well (n) tap 1 um tall from x1 to x2 at y, with a Metal2 rail over it."""
    w = round(x2 - x1, 2)
    L.pcell("ptap1" if kind == "p" else "ntap1", {"w": f"{w}u", "l": "1u"}, x1, y)
    L.rect("Metal1", x1 + 0.08, y + 0.1, x2 - 0.08, y + 0.9, net)
    xs = [x1 + 0.5 + i for i in range(int(w - 0.6))]
    for xc in xs:
        L.via("Metal1", xc, y + 0.5, net)
    L.rect("Metal2", x1 + 0.2, y + 0.2, x2 - 0.2, y + 0.8, net)
    return (x1 + 0.2, x2 - 0.2, y + 0.5)


def dummy(L, kind, w, l, x, y, net):
    """A dummy finger with gate, source and drain on one rail net, at the end of a row."""
    d = Mos(L, kind, w, l, [net, net], [net], x, y)
    d.xc = (d.polys[0].left + d.polys[0].right) / 2
    d.net = net
    return d


def row_ends(L, kind, w, l, inner_x1, inner_x2, y, net, g):
    """The two dummies of a row whose devices span inner_x1..inner_x2."""
    width = l + 0.68            # one finger's active: two 0.34 um contact strips beside the gate
    return [dummy(L, kind, w, l, inner_x1 - g - width, y, net), dummy(L, kind, w, l, inner_x2 + g, y, net)]


def core(L):
    """The amplifier: rows centred on x = 0, built from the bottom up. Returns the rows and rails."""
    g = 1.2                     # gap between devices in a row
    half = 19.0                 # half width of the tap rows
    r = {}
    ends = []                   # (dummies, rail) pairs, joined once the rails exist
    y = 0.0
    r["rail0"] = tap_row(L, "p", "vss", -half, half, y)

    # tail, 100 uA: one device of ten 5 um fingers, strips alternate vss/tail
    y += 3.0
    mt_w = 10 * 1.38 + 0.3
    r["mt"] = Mos(L, "n", 50, 1.0, ["vss", "tail"] * 5 + ["vss"], ["vbn"] * 10, -mt_w / 2, y)
    ends.append((row_ends(L, "n", 5, 1.0, -mt_w / 2, mt_w / 2, y, "vss", g), "rail0"))
    y = r["mt"].top + 1.5

    # input pair ABBA ABBA in one device: strips fn tail fp tail fn tail fp tail fn, gates A = inp
    pw = 8 * 1.08 + 0.3
    sd = ["fn", "tail", "fp", "tail"] * 2 + ["fn"]
    gates = ["inp", "inn", "inn", "inp"] * 2
    y += 2.0
    r["pair"] = Mos(L, "n", 120, 0.7, sd, gates, -pw / 2, y)
    ends.append((row_ends(L, "n", 15, 0.7, -pw / 2, pw / 2, y, "vss", g), "rail1"))
    y = r["pair"].top + 1.0
    r["rail1"] = tap_row(L, "p", "vss", -half, half, y)
    y += 1.0

    # CMFB sinks and NMOS cascodes: mirrored pairs side by side, dummies at the row ends
    nw = 5 * 1.38 + 0.3
    for row, w, sdn, gate, rail in (("ms", 25, ["sn", "vss"] * 3, "cmc", "rail1"),
                                    ("mnc", 50, ["outn", "sn"] * 3, "vbnc", "rail2")):
        sdp = [{"sn": "sp", "outn": "outp"}.get(n, n) for n in sdn[::-1]]
        y += 2.6
        r[row + "n"] = Mos(L, "n", w, 1.0, sdn, [gate] * 5, -g / 2 - nw, y)
        r[row + "p"] = Mos(L, "n", w, 1.0, sdp, [gate] * 5, g / 2, y)
        ends.append((row_ends(L, "n", w / 5, 1.0, -g / 2 - nw, g / 2 + nw, y, "vss", g), rail))
        a, b = r[row + "n"].bar("g:" + gate), r[row + "p"].bar("g:" + gate)
        L.rect("Metal2", a[0], a[2] - BAR / 2, b[1], b[2] + BAR / 2, gate)
        y = r[row + "n"].top
    y += 1.0
    r["rail2"] = tap_row(L, "p", "vss", -half, half, y)
    y += 1.0 + 3.0

    # PMOS cascodes and fold sources in one NWell, with a tap row between and above them
    nwell_y0 = y
    pc = 5 * 0.88 + 0.3
    y += 2.6
    r["mpcn"] = Mos(L, "p", 50, 0.5, ["fn", "outn"] * 3, ["vbpc"] * 5, -g / 2 - pc, y)
    r["mpcp"] = Mos(L, "p", 50, 0.5, ["outp", "fp"] * 3, ["vbpc"] * 5, g / 2, y)
    ends.append((row_ends(L, "p", 10, 0.5, -g / 2 - pc, g / 2 + pc, y, "vdd", g), "rail3"))
    a, b = r["mpcn"].bar("g:vbpc"), r["mpcp"].bar("g:vbpc")
    L.rect("Metal2", a[0], a[2] - BAR / 2, b[1], b[2] + BAR / 2, "vbpc")
    y = r["mpcn"].top + 1.0
    r["rail3"] = tap_row(L, "n", "vdd", -half, half, y)
    y += 1.0
    ps = 10 * 1.38 + 0.3
    y += 2.6
    r["mpsn"] = Mos(L, "p", 120, 1.0, ["vdd", "fn"] * 5 + ["vdd"], ["vbp"] * 10, -g / 2 - ps, y)
    r["mpsp"] = Mos(L, "p", 120, 1.0, ["vdd", "fp"] * 5 + ["vdd"], ["vbp"] * 10, g / 2, y)
    ends.append((row_ends(L, "p", 12, 1.0, -g / 2 - ps, g / 2 + ps, y, "vdd", g), "rail4"))
    a, b = r["mpsn"].bar("g:vbp"), r["mpsp"].bar("g:vbp")
    L.rect("Metal2", a[0], a[2] - BAR / 2, b[1], b[2] + BAR / 2, "vbp")
    y = r["mpsn"].top + 1.0
    r["rail4"] = tap_row(L, "n", "vdd", -half, half, y)
    L.rect("NWell", -half - 1.5, nwell_y0, half + 1.5, y + 2.0)
    # one thick-oxide marker over every device: separate markers would stand closer than TGO.e
    L.rect("ThickGateOx", -half + 1.0, 2.0, half - 1.0, y - 1.0)
    r["top"] = y + 2.0
    for pair, rail in ends:
        for d in pair:
            column(L, d.net, d.xc, [d.bar(d.net), d.bar("g:" + d.net), r[rail]])
    return r


def core_wires(L, r):
    """Metal3 columns between the rows; each mirrored net at -x and +x."""
    for s, side, fold, out, sink in ((-1, "n", "fn", "outn", "sn"), (1, "p", "fp", "outp", "sp")):
        # fold node: source's drains, cascode's source, pair's drains
        column(L, fold, s * 2.15, [r["mps" + side].bar(fold), r["mpc" + side].bar(fold),
                                  r["pair"].bar(fold)])
        column(L, out, s * 3.3, [r["mpc" + side].bar(out), r["mnc" + side].bar(out)])
        column(L, sink, s * 4.3, [r["mnc" + side].bar(sink), r["ms" + side].bar(sink)])
        # sinks' sources to the tap row below the sinks
        for x in (s * 1.0, s * 5.6):
            column(L, "vss", x, [r["ms" + side].bar("vss"), r["rail1"]])
        # fold sources' sources to the top rail
        for x in (s * 5.0, s * 9.0, s * 13.0):
            column(L, "vdd", x, [r["mps" + side].bar("vdd"), r["rail4"]])
    column(L, "tail", 0.0, [r["pair"].bar("tail"), r["mt"].bar("tail")])
    for x in (-5.5, -3.0, 3.0, 5.5):
        column(L, "vss", x, [r["mt"].bar("vss"), r["rail0"]])


# ------------------------------------------------------------------------------------------------
# The CMFB of one output: channel tracks, switches above (NMOS) and below (PMOS), capacitors over it.
# Track order from the bottom: the clocks together, vdd and vss between them and cmc; the shared nets
# run across the core to the other side's block.
SHARED = ["p1b", "p2b", "p1", "p2", "vdd", "vcm", "vcmfb", "vss", "cmc"]
OWN = ["out", "rb_b", "ra_b", "rb_t", "ra_t"]
PITCH = 0.9     # channel track pitch


def channel_y(y0):
    return {net: y0 + PITCH * k for k, net in enumerate(SHARED + OWN)}


def cmfb(L, side, xb, y0):
    """The CMFB of outn (side 'n', left, x < -xb) or outp (side 'p', right, x > xb).

    u is the distance outward from the block's inner edge; x = s * (xb + u)."""
    s = -1 if side == "n" else 1
    name = {"out": "out" + side, "ra_t": "ra%s_t" % side, "ra_b": "ra%s_b" % side,
            "rb_t": "rb%s_t" % side, "rb_b": "rb%s_b" % side}
    net = lambda n: name.get(n, n)  # noqa: E731
    X = lambda u: s * (xb + u)  # noqa: E731
    ty = channel_y(y0)
    top_track = max(ty.values())

    def track(n, u1, u2):
        L.rect("Metal4", X(u1), ty[n] - BAR / 2, X(u2), ty[n] + BAR / 2, net(n))

    # switches: (strip nets, gate); NMOS above the channel, PMOS below
    nmos = [(["ra_b", "vcm"], "p1"), (["ra_t", "vcmfb"], "p1"), (["ra_b", "out"], "p2"),
            (["ra_t", "cmc"], "p2"), (["rb_b", "vcm"], "p2"), (["rb_t", "vcmfb"], "p2"),
            (["rb_b", "out"], "p1"), (["rb_t", "cmc"], "p1")]
    pmos = [(["ra_b", "vcm"], "p1b"), (["ra_b", "out"], "p2b"), (["rb_b", "vcm"], "p2b"),
            (["rb_b", "out"], "p1b")]
    width = {"n": 0.45 + 0.68, "p": 0.4 + 0.68}
    yn = top_track + 2.2          # NMOS actives' bottom: two bar levels below it
    yp = ty["vdd"] - 2.4 - 1.2    # PMOS actives' bottom: gate bar above, 1.2 um active
    nrow_end = 1.5 + 2.8 * len(nmos)
    # the PMOS row starts past the NMOS row: their stubs cross the channel from opposite sides
    p0 = nrow_end + 3.0
    prow_end = p0 + 2.8 * len(pmos)
    for kind, row, yr, w, l, u0 in (("n", nmos, yn, 0.6, 0.45, 1.5), ("p", pmos, yp, 1.2, 0.4, p0)):
        for i, (sd, gate) in enumerate(row):
            u = u0 + 2.8 * i
            x = X(u) if s > 0 else X(u) - width[kind]
            m = Mos(L, kind, w, l, [net(n) for n in sd], [net(gate)], x, yr)
            # stubs at distinct x: each strip's bar pulled 0.45 um out to its own side
            for strip, n in zip((m.strips[0], m.strips[-1]), sd):
                xc = (strip.left + strip.right) / 2
                xo = xc - 0.45 if strip is m.strips[0] else xc + 0.45
                bx1, bx2, yb = m.bar(net(n))
                L.rect("Metal2", min(xo - 0.25, bx1), yb - BAR / 2, max(xo + 0.25, bx2), yb + BAR / 2, net(n))
                column(L, net(n), xo, [(xo - 0.3, xo + 0.3, yb)], y_to=ty[n])
                L.via("Metal3", xo, ty[n], net(n))
            xg = (m.polys[0].left + m.polys[0].right) / 2
            column(L, net(gate), xg, [m.bar("g:" + net(gate))], y_to=ty[gate])
            L.via("Metal3", xg, ty[gate], net(gate))
    # substrate taps above the NMOS switches, well taps below the PMOS switches, each to its track
    tap = tap_row(L, "p", "vss", min(X(0.5), X(nrow_end + 1.5)), max(X(0.5), X(nrow_end + 1.5)), yn + 2.2)
    column(L, "vss", X(nrow_end + 0.8), [tap], y_to=ty["vss"])
    L.via("Metal3", X(nrow_end + 0.8), ty["vss"], "vss")
    ntap_y = yp - 2.6
    wtap = tap_row(L, "n", "vdd", min(X(p0 - 1.0), X(prow_end + 1.5)), max(X(p0 - 1.0), X(prow_end + 1.5)), ntap_y)
    column(L, "vdd", X(prow_end + 0.8), [wtap], y_to=ty["vdd"])
    L.via("Metal3", X(prow_end + 0.8), ty["vdd"], "vdd")
    L.rect("NWell", X(p0 - 2.0), ntap_y - 1.0, X(prow_end + 2.5), yp + 1.2 + 1.5)
    L.rect("ThickGateOx", X(p0 - 1.0), yp - 1.0, X(prow_end + 0.5), yp + 2.2)
    L.rect("ThickGateOx", X(0.5), yn - 0.9, X(nrow_end + 0.5), yn + 1.6)

    # capacitors over the channel, the sense capacitor nearest the core; bottom plate (Metal5) tab on
    # the inner side, top plate (TopMetal1) tab on the outer side down to its track
    u = 1.0
    mid = (min(ty.values()) + top_track) / 2
    for w, top, bot in ((12.8, "cmc", "out"), (10.0, "ra_t", "ra_b"), (10.0, "rb_t", "rb_b")):
        u_mim = u + 2.0 + 0.6                     # MIM's inner edge
        x = X(u_mim) if s > 0 else X(u_mim) - w
        L.pcell("cmim", {"w": f"{w}u", "l": f"{w}u"}, x, mid - w / 2)
        xin, xout = X(u + 0.3), X(u_mim - 0.6)    # bottom-plate tab
        L.rect("Metal5", xin, ty[bot] - 0.6, xout, ty[bot] + 0.6, net(bot))
        for dx in (0.5, 1.1):
            L.stack("Metal4", "Metal5", X(u + 0.3 + dx), ty[bot], net(bot))
        u_edge = u_mim + w + 0.6                  # outer edge of the bottom plate
        L.rect("TopMetal1", X(u_mim + w - 2.5), ty[top] - 1.0, X(u_edge + 3.2), ty[top] + 1.0)
        xi = X(u_edge + 2.3)
        L.rect("Metal5", xi - 0.7, ty[top] - 0.7, xi + 0.7, ty[top] + 0.7, net(top))
        L.rect("TopVia1", xi - 0.21, ty[top] - 0.21, xi + 0.21, ty[top] + 0.21)
        for dx in (-0.35, 0.35):
            L.stack("Metal4", "Metal5", xi + dx, ty[top], net(top))
        u = u_edge + 3.2 + 1.0
    u_end = max(u, prow_end + 2.0)
    for n in OWN:   # the output's track runs on into the core, to its column 3.3 um off the axis
        track(n, 0.0 if n != "out" else 3.3 - 0.16 - xb, u_end)
    return u_end


def channel(L, y0, xb, u_end):
    """The shared tracks, across the whole OTA from one CMFB block's outer end to the other's."""
    ty = channel_y(y0)
    for n in SHARED:
        L.rect("Metal4", -(xb + u_end), ty[n] - BAR / 2, xb + u_end, ty[n] + BAR / 2, n)
    return ty


def main(out):
    L = Layout()
    r = core(L)
    core_wires(L, r)
    y0 = r["mncn"].y0 - 5.0    # the channel beside the NMOS cascodes: short output and cmc columns
    xb = 23.0                   # the CMFB blocks' inner edge, 2 um outside the core's NWell
    u_end = max(cmfb(L, "n", xb, y0), cmfb(L, "p", xb, y0))
    ty = channel(L, y0, xb, u_end)
    # core ends: outputs on their columns, cmc from the sinks' gate bar, rails to vdd and vss
    for s, side in ((-1, "n"), (1, "p")):
        column(L, "out" + side, s * 3.3, [], y_to=ty["out"], y_from=r["mnc" + side].bar("out" + side)[2])
        L.via("Metal3", s * 3.3, ty["out"], "out" + side)
        column(L, "cmc", s * 6.2, [r["ms" + side].bar("g:cmc")], y_to=ty["cmc"])
        L.via("Metal3", s * 6.2, ty["cmc"], "cmc")
        # the tap rows of each supply joined in metal, not only through the substrate or well
        column(L, "vdd", s * 17.5, [r["rail3"], r["rail4"]], y_to=ty["vdd"])
        L.via("Metal3", s * 17.5, ty["vdd"], "vdd")
        column(L, "vss", s * 18.3, [r["rail0"], r["rail1"], r["rail2"]], y_to=ty["vss"])
        L.via("Metal3", s * 18.3, ty["vss"], "vss")
    for n in ("p1", "p1b", "p2", "p2b", "vcm", "vcmfb"):
        L.label("Metal4", n, 0.0, ty[n])
    for s, side in ((-1, "n"), (1, "p")):
        L.label("Metal4", "out" + side, s * 10.0, ty["out"])
    L.label("Metal2", "vss", 0.0, r["rail0"][2])
    L.label("Metal2", "vdd", 0.0, r["rail4"][2])
    for key, n in (("pair", "g:inp"), ("pair", "g:inn"), ("mt", "g:vbn"), ("mncn", "g:vbnc"),
                   ("mpcn", "g:vbpc"), ("mpsn", "g:vbp")):
        x1, x2, yb = r[key].bar(n)
        L.label("Metal2", n[2:], (x1 + x2) / 2, yb)
    bad = L.shorts()
    for layer, a, b, box in bad:
        print(f"short or spacing: {layer} {a} / {b} at {box}")
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    L.ly.write(out)
    print(f"wrote {out}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota.gds"))
