#!/usr/bin/env python3
"""The two halves of every matched pair of the drawn OTA, compared on Magic's extracted netlist.

python3 layout/balance.py build/extracted/ota.spice

Prints the drain junction area and perimeter of each half of each matched pair, found by the nets
of its devices, and the wiring capacitance of each differential net (the sum of its capacitors to
every other net). Exits 1 when two halves differ by more than 2 % of the smaller, when a half has
no device or a net no capacitor, and when the netlist cannot be read.
"""
import re
import sys

LIMIT = 2.0     # percent of the smaller half
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")

# name, model, then (drain, source) of half A and of half B. The gates are not asked: a slip that
# moves a gate (the planted fault cmfb_open) is for LVS and the benches to find.
PAIRS = [
    ("input pair", "sg13_hv_nmos", ("fn", "tail"), ("fp", "tail")),
    ("fold sources", "sg13_hv_pmos", ("fn", "vdd"), ("fp", "vdd")),
    ("PMOS cascodes", "sg13_hv_pmos", ("outn", "fn"), ("outp", "fp")),
    ("NMOS cascodes", "sg13_hv_nmos", ("outn", "sn"), ("outp", "sp")),
    ("CMFB sinks", "sg13_hv_nmos", ("sn", "vss"), ("sp", "vss")),
]
# the outputs, the nodes between the pair and the cascodes, and the refresh capacitors' plates
NETS = [("inp", "inn"), ("fn", "fp"), ("sn", "sp"), ("outn", "outp"), ("ran_t", "rap_t"),
        ("ran_b", "rap_b"), ("rbn_t", "rbp_t"), ("rbn_b", "rbp_b")]


class BalanceError(Exception):
    pass


def value(text):
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)", text)
    if not m:
        raise BalanceError(f"cannot read the value '{text}'")
    return float(m.group(1)) * SCALE[m.group(2)]


def read(lines):
    """MOS devices as (model, d, g, s, {param: value}) and capacitance to all other nets by net."""
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise BalanceError("the netlist holds no subcircuit")
    devices, caps = [], {}
    for n, line in enumerate(lines, 1):
        t = line.split()
        if not t or t[0].startswith(("*", ".", "+")):
            continue
        if t[0][0] in "Xx" and len(t) > 5 and t[5] in MOS:
            params = {}
            for item in t[6:]:
                key, eq, val = item.partition("=")
                if not eq:
                    raise BalanceError(f"line {n}: cannot read '{item}'")
                params[key] = value(val)
            for key in ("ad", "as", "pd", "ps"):
                if key not in params:
                    raise BalanceError(f"line {n}: {t[0]} has no {key}")
            devices.append((t[5], t[1], t[2], t[3], params))
        elif t[0][0] in "Cc":
            if len(t) < 4:
                raise BalanceError(f"line {n}: capacitor with {len(t) - 1} fields")
            c = value(t[3])
            for net in t[1:3]:
                caps[net] = caps.get(net, 0.0) + c
    return devices, caps


def drain(devices, model, d, s):
    """Drain junction area and perimeter summed over the devices of one half, their count and gates."""
    area = perim = 0.0
    count, gates = 0, set()
    for m, dd, g, ss, p in devices:
        if m != model or {dd, ss} != {d, s} or d == s:
            continue
        on_d = "d" if dd == d else "s"
        area += p["a" + on_d]
        perim += p["p" + on_d]
        count += 1
        gates.add(g)
    return area, perim, count, ",".join(sorted(gates))


def diff(a, b):
    """Difference of two halves in percent of the smaller."""
    lo = min(a, b)
    if lo <= 0:
        return float("inf")
    return 100.0 * abs(a - b) / lo


def check(lines):
    """Returns (report lines, failures)."""
    devices, caps = read(lines)
    out, bad = [], []
    out.append(f"{'pair':14s} {'gate: drain A':15s} {'gate: drain B':15s} {'area A':>9s} {'area B':>9s}"
               f" {'diff':>7s} {'perim A':>9s} {'perim B':>9s} {'diff':>7s}")
    for name, model, a, b in PAIRS:
        aa, pa, na, ga = drain(devices, model, *a)
        ab, pb, nb, gb = drain(devices, model, *b)
        if na == 0 or nb == 0:
            d, s = a if na == 0 else b
            bad.append(f"{name}: no device between {d} and {s}")
            continue
        da, dp = diff(aa, ab), diff(pa, pb)
        ha, hb = f"{ga}: {a[0]}", f"{gb}: {b[0]}"
        out.append(f"{name:14s} {ha:15s} {hb:15s} {aa * 1e12:7.2f} p"
                   f" {ab * 1e12:7.2f} p {da:5.2f} % {pa * 1e6:6.1f} um {pb * 1e6:6.1f} um {dp:5.2f} %")
        if da > LIMIT:
            bad.append(f"{name}: drain area {aa * 1e12:.3f} p against {ab * 1e12:.3f} p, {da:.2f} %")
        if dp > LIMIT:
            bad.append(f"{name}: drain perimeter {pa * 1e6:.2f} um against {pb * 1e6:.2f} um, {dp:.2f} %")
    out.append("")
    out.append(f"{'nets':14s} {'C A':>9s} {'C B':>9s} {'diff':>7s}")
    for a, b in NETS:
        missing = [n for n in (a, b) if n not in caps]
        if missing:
            bad.append(f"no capacitor on {', '.join(missing)}")
            continue
        d = diff(caps[a], caps[b])
        out.append(f"{a + ' / ' + b:14s} {caps[a] * 1e15:6.2f} fF {caps[b] * 1e15:6.2f} fF {d:5.2f} %")
        if d > LIMIT:
            bad.append(f"{a} / {b}: {caps[a] * 1e15:.3f} fF against {caps[b] * 1e15:.3f} fF, {d:.2f} %")
    return out, bad


def main(path):
    try:
        lines = open(path).read().splitlines()
        out, bad = check(lines)
    except (OSError, BalanceError) as err:
        print(f"balance: FAIL: {path}: {err}")
        return 1
    print(f"balance of the halves in {path} (drain junctions of each half; wiring capacitance of each net)")
    print("\n".join(out))
    for b in bad:
        print(f"FAIL {b}")
    print(f"balance: {'FAIL' if bad else 'pass'} (limit {LIMIT:g} % of the smaller half)")
    return 1 if bad else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 layout/balance.py EXTRACTED.spice")
    sys.exit(main(sys.argv[1]))
