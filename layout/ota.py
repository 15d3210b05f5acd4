#!/usr/bin/env python3
"""Beglif OTA layout: the folded-cascode OTA of spice/ota.spice with its switched-capacitor CMFB.

Run with $PYTHON_EXE (it has the klayout module): python3 layout/ota.py [OUT.gds]
Writes build/layout/ota.gds by default. Every device is one of the kit's PCells, placed one at a
time; every wire is an explicit segment or via written here.

Floorplan, the OTA's axis at x = 0, from the bottom up: vss tap row, tail, tail cascode, vss tap row,
the input pair in two rows with its gate lines between them, vss tap row, CMFB sinks, NMOS cascodes,
vss tap row, then in one NWell the PMOS cascodes, a vdd tap row, the PMOS fold sources and the top
vdd tap row. Each pair of halves shares one row, interleaved A B B A A B B A A B; the input pair is
common-centroid over its two rows, the upper row the lower one turned through 180 degrees with the
halves exchanged. The CMFB of outp stands to the right of the core: a channel of Metal4 tracks, one
per net, running downward, with the sense and refresh capacitors over it and the switches in a line
on either side. The CMFB of outn, to the left, is its mirror image (one cell, placed twice). The
tracks the core takes leave both blocks at the top and cross the core beside the NMOS cascodes.

Layers: Metal1 in the devices, Metal2 the bars that join a row's strips and gates, Metal3 the
vertical wires between rows, Metal4 the channel tracks; Metal5 and TopMetal1 the capacitor plates.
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
STEP = 0.41     # cut pitch in an array: 0.22 between cuts
RIM = 0.065     # metal beyond a cut on every side: a pad 0.32 tall, as tall as a bar, so no notch
BAR = 0.32      # Metal2 bar and Metal3/Metal4 wire width
LEVEL = 0.55    # pitch of the bar levels beside a row
OFF = 0.85      # active edge to the first bar level: room for a gate head (0.6 of poly)
PITCH_SD = 0.38  # a strip between two gates of the kit's MOS PCell: finger pitch is l + 0.38


class Layout:
    def __init__(self):
        self.ly = db.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell("ota")
        self.cell = self.top    # the cell being drawn
        self.idx = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.nets = {}          # (cell, layer, net) -> Region of the wires drawn there, for the short check

    def rect(self, layer, x1, y1, x2, y2, net=None):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.idx[layer]).insert(box)
        if net is not None:
            key = (self.cell.name, layer, net)
            self.nets.setdefault(key, db.Region()).insert(box.to_itype(self.ly.dbu))

    def via(self, lower, x, y, net, cuts=2):
        """Cuts in a line along x from `lower` to the metal above it, with a pad on both metals.
        Two cuts wherever current flows: one missing cut then leaves the other."""
        upper = METALS[METALS.index(lower) + 1]
        span = VIA + STEP * (cuts - 1)
        for k in range(cuts):
            xc = x - span / 2 + VIA / 2 + STEP * k
            self.rect(CUTS[lower], xc - VIA / 2, y - VIA / 2, xc + VIA / 2, y + VIA / 2)
        hx, hy = span / 2 + RIM, VIA / 2 + RIM
        self.rect(lower, x - hx, y - hy, x + hx, y + hy, net)
        self.rect(upper, x - hx, y - hy, x + hx, y + hy, net)

    def stack(self, lower, upper, x, y, net, cuts=2):
        for m in METALS[METALS.index(lower):METALS.index(upper)]:
            self.via(m, x, y, net, cuts)

    def label(self, layer, net, x, y):
        self.top.shapes(self.ly.layer(*TEXT[layer])).insert(db.DText(net, db.DTrans(db.DVector(x, y))))
        self.top.shapes(self.ly.layer(*PIN[layer])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))

    def pcell(self, name, params, x, y):
        cell = self.ly.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))
        return cell

    def shorts(self):
        """Wires of two nets on one metal of one cell that touch or stand closer than the metal's spacing."""
        found = []
        for cell in {c for c, _, _ in self.nets}:
            for layer in SPACE:
                nets = [(n, r.merged()) for (c, lay, n), r in self.nets.items() if c == cell and lay == layer]
                grow = int(round(SPACE[layer] / 2 / self.ly.dbu)) - 1
                for i, (a, ra) in enumerate(nets):
                    for b, rb in nets[i + 1:]:
                        hit = ra.sized(grow) & rb.sized(grow)
                        if not hit.is_empty():
                            found.append((layer, f"{cell}: {a}", b, hit.bbox().to_dtype(self.ly.dbu)))
        return found


def row_width(pieces, l, gap):
    """Width of the actives of a row: pieces of ng fingers each, gap apart."""
    return sum(len(g) * (l + PITCH_SD) + 0.3 for _, g in pieces) + gap * (len(pieces) - 1)


class Row:
    """A row of the kit's MOS PCells centred on xc, actives from y to y + w, with its wires.

    pieces: (strip nets from the left, gate nets) for each PCell: one piece is one diffusion with
    its strips shared, several are separate diffusions `gap` apart. w is the finger width.
    sides: net -> (side, level) of the Metal2 bar each strip of that net is led to, "above" or
    "below" the row; a gate net as "g:" + net, on gate_side. taps: net -> y of a tap row's Metal1,
    reached straight in Metal1 with no bar. A gate on a strip net (a dummy) is led to that net.
    lead_dx shifts each gate's contact off the gate's centre (the input pair's two rows share their
    gate lines, and their leads pass each other). twin: key -> level of a second bar of that key on
    its side, joined to the first past both ends: the bars of the two halves between them then have
    the same neighbours, and so the same capacitance."""

    def __init__(self, L, kind, w, l, pieces, xc, y, sides, gate_side, taps=None, gap=0.42,
                 lead_dx=0.0, extend=None, twin=None):
        taps = taps or {}
        self.y0, self.y1 = y, y + w
        x = xc - row_width(pieces, l, gap) / 2
        self.x1 = x
        strips, gates = [], []
        for sd, gs in pieces:
            assert len(sd) == len(gs) + 1, (sd, gs)
            cell = L.pcell("nmosHV" if kind == "n" else "pmosHV",
                           {"w": f"{w * len(gs):.4g}u", "l": f"{l}u", "ng": len(gs)}, x, y)
            m1 = db.Region(cell.begin_shapes_rec(L.idx["Metal1"])).merged()
            assert m1.count() == len(sd), (m1.count(), len(sd))
            pitch = l + PITCH_SD
            strips += [(x + 0.15 + k * pitch, n) for k, n in enumerate(sd)]
            gates += [(x + 0.34 + l / 2 + k * pitch, n) for k, n in enumerate(gs)]
            x += len(gs) * pitch + 0.3 + gap
        self.x2 = x - gap
        if kind == "p" and len(pieces) > 1:
            # one pSD over the row: the PCells' own stand closer than pSD.b across the gaps
            L.rect("pSD", self.x1 - 0.18, y - 0.4, self.x2 + 0.18, y + w + 0.4)
        self.strips, self.gates = strips, gates
        xs = {}                 # bar key -> x of every lead on it

        def edge(side):
            return self.y0 if side == "below" else self.y1

        def sign(side):
            return -1 if side == "below" else 1

        def bar_y(side, k):
            return edge(side) + sign(side) * (OFF + LEVEL * k)

        for xs_, net in strips:
            if net in taps:
                yt = taps[net]
                ye = self.y0 + 0.1 if yt < self.y0 else self.y1 - 0.1
                L.rect("Metal1", xs_ - 0.08, yt, xs_ + 0.08, ye, net)
                continue
            side, k = sides[net]
            yb = bar_y(side, k)
            L.rect("Metal1", xs_ - 0.08, yb, xs_ + 0.08, edge(side) - sign(side) * 0.1, net)
            L.via("Metal1", xs_, yb, net)
            xs.setdefault(net, []).append(xs_)
        sd_nets = {n for _, n in strips}
        for xg, net in gates:
            if net in taps:
                side = "below" if taps[net] < self.y0 else "above"
                target, key = taps[net], None
            elif net in sd_nets:
                # a dummy: its lead ends on a Metal1 bridge between the strips beside it, which carry
                # its net to the bar; a via of its own would stand too close to theirs
                side, k = sides[net]
                target, key = bar_y(side, k), None
                near = [x_ for x_, n in strips if abs(x_ - xg) < l and n == net]
                assert len(near) == 2, (net, xg)
                L.rect("Metal1", min(near), target - BAR / 2, max(near), target + BAR / 2, net)
            else:
                side, k = sides["g:" + net]
                assert side == gate_side, (net, side)
                target, key = bar_y(side, k), "g:" + net
            e, s = edge(side), sign(side)
            xl = xg + lead_dx
            L.rect("GatPoly", xg - l / 2, e, xg + l / 2, e + s * 0.6)
            L.rect("Cont", xl - 0.08, e + s * 0.27, xl + 0.08, e + s * 0.43)
            L.rect("Metal1", xl - 0.13, e + s * 0.22, xl + 0.13, target, net)
            if key is not None:
                L.via("Metal1", xl, target, net, cuts=1)
                xs.setdefault(key, []).append(xl)
        self.bars = {}
        twin = twin or {}
        for key, lst in xs.items():
            x1, x2 = min(lst) - 0.4, max(lst) + 0.4
            if extend and key in extend:
                x1, x2 = min(x1, extend[key][0]), max(x2, extend[key][1])
            self.bars[key] = (x1, x2, bar_y(*sides[key]))
        for key, k in twin.items():
            side = sides[key][0]
            others = [b for o, b in self.bars.items() if o != key and sides[o][0] == side]
            x1 = min(b[0] for b in others) - 0.6 - BAR
            x2 = max(b[1] for b in others) + 0.6 + BAR
            ya, yb = self.bars[key][2], bar_y(side, k)
            net = key[2:] if key.startswith("g:") else key
            for xe in (x1, x2 - BAR):
                L.rect("Metal2", xe, ya, xe + BAR, yb, net)
            self.bars[key] = (x1, x2, ya)
            self.bars[key + "'"] = (x1, x2, yb)
        for key, (x1, x2, yb) in self.bars.items():
            net = key[2:].rstrip("'") if key.startswith("g:") else key
            L.rect("Metal2", x1, yb - BAR / 2, x2, yb + BAR / 2, net)
        levels = [b[2] for b in self.bars.values()]
        self.bottom = min(levels + [self.y0]) - BAR / 2
        self.top = max(levels + [self.y1]) + BAR / 2

    def bar(self, key):
        return self.bars[key]


def column(L, net, x, ends, y_from=None, y_to=None, cuts=2):
    """A vertical Metal3 wire at x through the Metal2 bars `ends` (each (x1, x2, y)), with a via on
    each; y_from/y_to stretch it to a track, a rail or past a bar it must cross as its twin does."""
    ys = [e[2] for e in ends]
    for x1, x2, yb in ends:
        assert x1 + 0.15 <= x <= x2 - 0.15, (net, x, x1, x2)
        L.via("Metal2", x, yb, net, cuts)
    extra = [v for v in (y_from, y_to) if v is not None]
    L.rect("Metal3", x - BAR / 2, min(ys + extra) - BAR / 2, x + BAR / 2, max(ys + extra) + BAR / 2, net)


def tap_row(L, kind, net, x1, x2, y):
    """A substrate (p) or well (n) tap 1 um tall from x1 to x2 at y, with a Metal2 rail over it."""
    w = round(x2 - x1, 2)
    L.pcell("ptap1" if kind == "p" else "ntap1", {"w": f"{w}u", "l": "1u"}, x1, y)
    L.rect("Metal1", x1 + 0.08, y + 0.1, x2 - 0.08, y + 0.9, net)
    for i in range(int(w - 0.6)):
        L.via("Metal1", x1 + 0.5 + i, y + 0.5, net, cuts=1)
    L.rect("Metal2", x1 + 0.2, y + 0.2, x2 - 0.2, y + 0.8, net)
    return (x1 + 0.2, x2 - 0.2, y + 0.5)


def interleave(units, a, b):
    """A B B A A B B A A B over `units` places: each half's centre a tenth of a place off the row's."""
    order = "ABBAABBAAB" * (units // 10 + 1)
    return [a if c == "A" else b for c in order[:units]]


def core(L):
    """The amplifier: rows centred on x = 0, built from the bottom up. Returns the rows and rails."""
    r = {}
    # Rows and their widths first: the tap rows span the widest
    tail_pc = [(["vss"] + ["vss", "tc"] * 5 + ["vss", "vss"], ["vss"] + ["vbn"] * 10 + ["vss"])]
    # the cascode's strips start and end on tc: its end dummies sit on tc, gate, source and drain
    tcas_pc = [(["tc"] + ["tc", "tail"] * 5 + ["tc", "tc"], ["tc"] + ["vbnc"] * 10 + ["tc"])]

    def pair_row(a, b, da, db_):
        # strips da da tail db tail da tail db tail da da: gates A B B A A B B A with a dummy at
        # each end whose gate, source and drain are the end strip's net (the drain of A)
        sd = [da, da, "tail", db_, "tail", da, "tail", db_, "tail", da, da]
        return [(sd, [da, a, b, b, a, a, b, b, a, da])]

    pair1 = pair_row("inp", "inn", "fn", "fp")
    pair2 = pair_row("inn", "inp", "fp", "fn")
    # sinks in one diffusion, drains on every other strip: sn vss sp vss sn vss sp vss sn vss sp gives
    # gates A B B A A B B A A B; with five fingers a half one drain of each ends the row, under a dummy
    sink_sd = ["sn", "vss", "sp", "vss", "sn", "vss", "sp", "vss", "sn", "vss", "sp"]
    sink_pc = [(["sn"] + sink_sd + ["sp"], ["sn"] + ["cmc"] * 10 + ["sp"])]

    def islands(rail, gate, a, b):
        # cascodes: the halves share no net, so each finger is a diffusion of its own, A B B A A B B A A B,
        # B the mirror image of A; a dummy diffusion on the rail at each end
        units = [(a if h == "A" else b, [gate]) for h in interleave(10, "A", "B")]
        return [([rail, rail], [rail])] + units + [([rail, rail], [rail])]

    ncas_pc = islands("vss", "vbnc", ["outn", "sn"], ["sp", "outp"])
    pcas_pc = islands("vdd", "vbpc", ["outn", "fn"], ["fp", "outp"])
    fold_sd = ["vdd"]
    for h in interleave(10, "A", "B"):
        fold_sd += ["fn" if h == "A" else "fp", "vdd"]
    fold_pc = [(["vdd"] + fold_sd + ["vdd"], ["vdd"] + ["vbp"] * 20 + ["vdd"])]

    widths = [row_width(tail_pc, 1.0, 0), row_width(pair1, 1.4, 0), row_width(sink_pc, 1.0, 0),
              row_width(ncas_pc, 1.0, 0.42), row_width(pcas_pc, 0.5, 0.42), row_width(fold_pc, 1.0, 0)]
    half = round(max(widths) / 2 + 2.0, 1)
    r["half"] = half

    def ptap(name, y):
        r[name] = tap_row(L, "p", "vss", -half, half, y)
        return y

    y = ptap("rail0", 0.0)
    # tail, 100 uA: strips alternate vss/tc, the sources led straight into the tap row below
    r["mt"] = Row(L, "n", 5, 1.0, tail_pc, 0.0, y + 2.5, {"g:vbn": ("above", 0), "tc": ("above", 1)},
                  "above", taps={"vss": y + 0.5})
    # its cascode shares the tc bar with it: the bar one level above the tail is one below the cascode
    y = r["mt"].y1 + 2 * OFF + LEVEL
    r["mtc"] = Row(L, "n", 10, 1.0, tcas_pc, 0.0, y, {"tc": ("below", 0), "g:vbnc": ("above", 0),
                                                      "tail": ("above", 1)}, "above",
                   extend={"g:vbnc": (-6.5, 6.5)})
    y = ptap("rail1", r["mtc"].top + 0.5)
    # input pair, two rows: the upper row is the lower one turned through 180 degrees with inp and inn
    # exchanged, so each half has one row's ends and the same drain area; the gate lines between the
    # rows serve both
    y0 = y + 1.0 + 0.5 + OFF + 2 * LEVEL + BAR / 2
    r["pair1"] = Row(L, "n", 15, 1.4, pair1, 0.0, y0,
                     {"fn": ("below", 0), "tail": ("below", 1), "fp": ("below", 2),
                      "g:inp": ("above", 0), "g:inn": ("above", 1)}, "above", lead_dx=0.35)
    y0 = r["pair1"].y1 + 2 * OFF + LEVEL
    r["pair2"] = Row(L, "n", 15, 1.4, pair2, 0.0, y0,
                     {"fp": ("above", 0), "tail": ("above", 1), "fn": ("above", 2),
                      "g:inn": ("below", 0), "g:inp": ("below", 1)}, "below", lead_dx=-0.35)
    y = ptap("rail2", r["pair2"].top + 0.5)
    # sinks: sources straight into the tap row below; sn and sp between two cmc bars, on the levels
    # the cascodes take the other way round, so each half's leads add up to the same length. The same
    # for each pair of halves' bars below.
    r["ms"] = Row(L, "n", 5, 1.0, sink_pc, 0.0, y + 2.5,
                  {"g:cmc": ("above", 0), "sn": ("above", 1), "sp": ("above", 2)}, "above",
                  taps={"vss": y + 0.5}, twin={"g:cmc": 3})
    y0 = r["ms"].top + 0.3 + OFF + 3 * LEVEL + BAR / 2
    rail3_y = y0 + 10 + OFF + LEVEL + BAR / 2 + 0.5
    r["mnc"] = Row(L, "n", 10, 1.0, ncas_pc, 0.0, y0,
                   {"g:vbnc": ("below", 0), "sp": ("below", 1), "sn": ("below", 2),
                    "outn": ("above", 0), "outp": ("above", 1)}, "below",
                   taps={"vss": rail3_y + 0.5}, twin={"g:vbnc": 3})
    y = ptap("rail3", rail3_y)
    nwell_y0 = y + 2.0
    # PMOS cascodes, then a well tap row, fold sources and the top well tap row, in one NWell
    y0 = nwell_y0 + 1.0
    ntap1_y = y0 + 10 + OFF + 3 * LEVEL + BAR / 2 + 0.5
    r["mpc"] = Row(L, "p", 10, 0.5, pcas_pc, 0.0, y0,
                   {"outp": ("below", 0), "outn": ("below", 1),
                    "g:vbpc": ("above", 0), "fp": ("above", 1), "fn": ("above", 2)}, "above",
                   taps={"vdd": ntap1_y + 0.5}, twin={"g:vbpc": 3})
    r["rail4"] = tap_row(L, "n", "vdd", -half, half, ntap1_y)
    # fold sources: gates below, sources straight up into the top tap row
    y0 = ntap1_y + 1.0 + 0.5 + OFF + 3 * LEVEL + BAR / 2
    ntap2_y = y0 + 12 + 1.3
    r["mps"] = Row(L, "p", 12, 1.0, fold_pc, 0.0, y0,
                   {"g:vbp": ("below", 0), "fn": ("below", 1), "fp": ("below", 2)}, "below",
                   taps={"vdd": ntap2_y + 0.5}, twin={"g:vbp": 3})
    r["rail5"] = tap_row(L, "n", "vdd", -half, half, ntap2_y)
    top = ntap2_y + 1.0
    L.rect("NWell", -half - 1.5, nwell_y0, half + 1.5, top + 1.5)
    # one thick-oxide marker over every device: separate markers would stand closer than TGO.e
    L.rect("ThickGateOx", -half + 1.0, 1.5, half - 1.0, top - 1.0)
    return r


def core_wires(L, r):
    """Metal3 columns between the rows; each differential net at -x and its twin at +x."""
    p1, p2 = r["pair1"], r["pair2"]
    low, high = p1.bar("fp")[2], p2.bar("fn")[2]      # the pair's outermost bar levels
    for s, side in ((-1, "n"), (1, "p")):
        fold, out, sink = "f" + side, "out" + side, "s" + side
        # fold node: the pair's drains, the fold sources' drains, the cascodes' sources. Both columns
        # run from the lowest to the highest bar of the pair, so the turned rows see the same wires
        column(L, fold, s * 2.0, [p1.bar(fold), p2.bar(fold), r["mpc"].bar(fold), r["mps"].bar(fold)],
               y_from=low)
        column(L, out, s * 3.0, [r["mnc"].bar(out), r["mpc"].bar(out)])
        column(L, sink, s * 4.0, [r["ms"].bar(sink), r["mnc"].bar(sink)])
        column(L, "vbnc", s * 6.0, [r["mtc"].bar("g:vbnc"), r["mnc"].bar("g:vbnc'")], cuts=1)
    column(L, "tail", 0.0, [r["mtc"].bar("tail"), p1.bar("tail"), p2.bar("tail")], y_to=high)


# ------------------------------------------------------------------------------------------------
# The CMFB of one output, drawn once as a cell of its own: a channel of tracks along u, switches on
# one side (NMOS) and the other (PMOS), capacitors over it. Track order from v = 0: the clocks
# together, vdd and vss between them and cmc, then the output and the refresh capacitors' plates.
# The cell stands turned beside the core, u downward, for outp; for outn its mirror image.
SHARED = ["p1b", "p2b", "p1", "p2", "vdd", "vcm", "vcmfb", "vss", "cmc"]
OWN = ["out", "rb_b", "ra_b", "rb_t", "ra_t"]
TRACK = 0.9     # channel track pitch


def channel_y(y0):
    return {net: y0 + TRACK * k for k, net in enumerate(SHARED + OWN)}


def cmfb(L):
    """The CMFB block in its own frame: x is u, the distance from the end its tracks leave by, y is v.
    Returns the cell and the tracks' v."""
    L.cell = L.ly.create_cell("cmfb")
    ty = channel_y(0.0)
    top_track = max(ty.values())

    # switches: (strip nets, gate); NMOS above the channel, PMOS below
    nmos = [(["ra_b", "vcm"], "p1"), (["ra_t", "vcmfb"], "p1"), (["ra_b", "out"], "p2"),
            (["ra_t", "cmc"], "p2"), (["rb_b", "vcm"], "p2"), (["rb_t", "vcmfb"], "p2"),
            (["rb_b", "out"], "p1"), (["rb_t", "cmc"], "p1")]
    pmos = [(["ra_b", "vcm"], "p1b"), (["ra_b", "out"], "p2b"), (["rb_b", "vcm"], "p2b"),
            (["rb_b", "out"], "p1b")]
    width = {"n": 0.45 + 0.68, "p": 0.4 + 0.68}
    yn = top_track + 2.4          # NMOS actives' bottom: two bar levels below it
    yp = ty["vdd"] - 2.4 - 1.2    # PMOS actives' bottom: gate bar above, 1.2 um active
    nrow_end = 1.5 + 2.8 * len(nmos)
    # the PMOS row starts past the NMOS row: their stubs cross the channel from opposite sides
    p0 = nrow_end + 3.0
    prow_end = p0 + 2.8 * len(pmos)
    for kind, row, yr, w, l, u0 in (("n", nmos, yn, 0.6, 0.45, 1.5), ("p", pmos, yp, 1.2, 0.4, p0)):
        for i, (sd, gate) in enumerate(row):
            u = u0 + 2.8 * i
            m = Row(L, kind, w, l, [(sd, [gate])], u + width[kind] / 2, yr,
                    {sd[0]: ("below", 0), sd[1]: ("below", 1), "g:" + gate: ("above", 0)}, "above")
            # stubs at distinct u: each strip's bar pulled 0.45 um out to its own side
            for (xs_, n), xo in zip(m.strips, (m.strips[0][0] - 0.45, m.strips[1][0] + 0.45)):
                bx1, bx2, yb = m.bar(n)
                L.rect("Metal2", min(xo - 0.4, bx1), yb - BAR / 2, max(xo + 0.4, bx2), yb + BAR / 2, n)
                column(L, n, xo, [(xo - 0.4, xo + 0.4, yb)], y_to=ty[n])
                L.via("Metal3", xo, ty[n], n)
            xg = m.gates[0][0]
            column(L, gate, xg, [m.bar("g:" + gate)], y_to=ty[gate], cuts=1)
            L.via("Metal3", xg, ty[gate], gate, cuts=1)
    # substrate taps beyond the NMOS switches, well taps beyond the PMOS switches, each to its track
    tap = tap_row(L, "p", "vss", 0.5, nrow_end + 1.5, yn + 2.4)
    column(L, "vss", nrow_end + 0.8, [tap], y_to=ty["vss"])
    L.via("Metal3", nrow_end + 0.8, ty["vss"], "vss")
    ntap_y = yp - 2.9
    wtap = tap_row(L, "n", "vdd", p0 - 1.0, prow_end + 1.5, ntap_y)
    column(L, "vdd", prow_end + 0.8, [wtap], y_to=ty["vdd"])
    L.via("Metal3", prow_end + 0.8, ty["vdd"], "vdd")
    L.rect("NWell", p0 - 2.0, ntap_y - 1.0, prow_end + 2.5, yp + 1.2 + 1.5)
    L.rect("ThickGateOx", p0 - 1.0, yp - 1.0, prow_end + 0.5, yp + 2.2)
    L.rect("ThickGateOx", 0.5, yn - 0.9, nrow_end + 0.5, yn + 1.8)

    # capacitors over the channel, the sense capacitor nearest the core; bottom plate (Metal5) tab on
    # the near side, top plate (TopMetal1) tab on the far side down to its track
    u = 1.0
    mid = (min(ty.values()) + top_track) / 2
    for w, top, bot in ((12.8, "cmc", "out"), (10.0, "ra_t", "ra_b"), (10.0, "rb_t", "rb_b")):
        u_mim = u + 2.0 + 0.6                     # MIM's near edge
        L.pcell("cmim", {"w": f"{w}u", "l": f"{w}u"}, u_mim, mid - w / 2)
        L.rect("Metal5", u + 0.3, ty[bot] - 0.6, u_mim - 0.6, ty[bot] + 0.6, bot)
        L.stack("Metal4", "Metal5", u + 1.1, ty[bot], bot)
        u_edge = u_mim + w + 0.6                  # far edge of the bottom plate
        L.rect("TopMetal1", u_mim + w - 2.5, ty[top] - 1.0, u_edge + 3.4, ty[top] + 1.0)
        xi = u_edge + 2.3
        L.rect("Metal5", xi - 0.8, ty[top] - 0.7, xi + 0.8, ty[top] + 0.7, top)
        for dx in (-0.42, 0.42):
            L.rect("TopVia1", xi + dx - 0.21, ty[top] - 0.21, xi + dx + 0.21, ty[top] + 0.21)
        L.stack("Metal4", "Metal5", xi, ty[top], top)
        u = u_edge + 3.4 + 1.0
    u_end = max(u, prow_end + 2.0)
    for n in SHARED + OWN:
        L.rect("Metal4", 0.0, ty[n] - BAR / 2, u_end, ty[n] + BAR / 2, n)
    cell, L.cell = L.cell, L.top
    return cell, ty


def main(out):
    L = Layout()
    r = core(L)
    core_wires(L, r)
    half = r["half"]
    block, tv = cmfb(L)
    box = block.dbbox()
    # The blocks stand beside the core with their tracks' ends upward; each track the core takes leaves
    # its block there and turns inward, the one farther out the higher, so none crosses another, into
    # a band of horizontal tracks across the core beside the NMOS cascodes.
    leave = SHARED + ["out"]
    xr = half + 1.5 + 2.5 - box.bottom          # 2.5 um between the core's NWell and the block
    yr = max(r["mnc"].y0 - 5.0, box.right + 1.0)
    ty = {n: yr + 1.0 + TRACK * k for k, n in enumerate(leave)}
    for s in (-1, 1):
        # v becomes x (outward), u becomes -y; outn's block is outp's mirror image
        L.top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(3, s < 0, db.DVector(s * xr, yr))))
        for n in leave:
            x = s * (xr + tv[n])
            L.rect("Metal4", x - BAR / 2, yr - BAR / 2, x + BAR / 2, ty[n] + BAR / 2,
                   n if n != "out" else "outn" if s < 0 else "outp")
    out_x = 3.0
    for n in leave:
        x = xr + tv[n] + BAR / 2
        if n == "out":
            for s, side in ((-1, "n"), (1, "p")):
                L.rect("Metal4", s * (out_x - BAR / 2), ty[n] - BAR / 2, s * x, ty[n] + BAR / 2, "out" + side)
        else:
            L.rect("Metal4", -x, ty[n] - BAR / 2, x, ty[n] + BAR / 2, n)
    # core ends: outputs on their columns, cmc from the sinks' gate bar, rails to vdd and vss
    for s, side in ((-1, "n"), (1, "p")):
        column(L, "out" + side, s * out_x, [], y_to=ty["out"], y_from=r["mnc"].bar("out" + side)[2])
        L.via("Metal3", s * out_x, ty["out"], "out" + side)
        column(L, "cmc", s * 5.0, [r["ms"].bar("g:cmc'")], y_to=ty["cmc"], cuts=1)
        L.via("Metal3", s * 5.0, ty["cmc"], "cmc", cuts=1)
        # the tap rows of each supply joined in metal, not only through the substrate or well
        column(L, "vdd", s * (half - 1.6), [r["rail4"], r["rail5"]], y_to=ty["vdd"])
        L.via("Metal3", s * (half - 1.6), ty["vdd"], "vdd")
        column(L, "vss", s * (half - 0.6), [r["rail0"], r["rail1"], r["rail2"], r["rail3"]], y_to=ty["vss"])
        L.via("Metal3", s * (half - 0.6), ty["vss"], "vss")
    for n in ("p1", "p1b", "p2", "p2b", "vcm", "vcmfb"):
        L.label("Metal4", n, 0.0, ty[n])
    for s, side in ((-1, "n"), (1, "p")):
        L.label("Metal4", "out" + side, s * (half + 1.5), ty["out"])
    L.label("Metal2", "vss", 0.0, r["rail0"][2])
    L.label("Metal2", "vdd", 0.0, r["rail5"][2])
    for key, n in (("pair1", "g:inp"), ("pair1", "g:inn"), ("mt", "g:vbn"), ("mtc", "g:vbnc"),
                   ("mpc", "g:vbpc"), ("mps", "g:vbp")):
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
