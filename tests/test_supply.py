"""Known answers for the frozen-phase supply measurement (beglif.supply): the OTAs' errors from linear runs
whose answer is set by hand, the draws printed and compared, the cut gates, the plates' halves and the
ripple's phasor."""
from pathlib import Path

import numpy as np
import pytest

from beglif import model, supply
from beglif.netlist import flatten

ROOT = Path(__file__).resolve().parents[1]
SPICE = ROOT / "spice"
CELLS = [SPICE / f for f in ("tgate.spice", "clkgen.spice", "ota.spice", "bias.spice", "prefilter.spice",
                             "biquad.spice", "beglif.spice")]


@pytest.fixture(scope="module")
def flat():
    return flatten(CELLS, "beglif")


# ---- the OTAs' errors

GAIN = {1: 4000 * np.exp(-1.2j), 2: 2800 * np.exp(-1.3j)}
E0 = {1: 12e-6 * np.exp(0.1j), 2: -32e-6}            # the supply's own share, inputs and outputs still
G_IN = {1: 33e-6, 2: -55e-6 * np.exp(0.05j)}          # per volt of the inputs' common mode
H_OUT = {1: -30e-6, 2: 48e-6}                         # per volt of the outputs' common mode
BETA = {1: 0.96, 2: 0.85}


def linear_runs(e0=E0):
    """Runs of a linear filter whose OTA k has v_od = A (v_id + e) with e = e0 (supply run only) + g icm + h
    ocm, in a loop v_id = -beta v_od + drive; each run sets the pins' common modes as a frozen phase would."""
    cms = {   # run: {k: (icm, ocm, sink gate)}
        "s": {1: (0.04, 0.0025, 0.001), 2: (0.004, 0.0025, 0.001)},
        "c1": {1: (1.0, 0.001, 0.0), 2: (0.02, 0.0, 0.0)},
        "c2": {1: (0.0, 0.0, 0.0), 2: (0.99, 0.002, 0.0)},
        "o1": {1: (0.03, 1.006, 1.0), 2: (0.05, 0.0, 0.0)},
        "o2": {1: (0.0, 0.0, 0.0), 2: (0.02, 1.006, 1.0)},
        "d1": {1: (0.0, 0.0, 0.0), 2: (0.0, 0.0, 0.0)},
        "d2": {1: (0.0, 0.0, 0.0), 2: (0.0, 0.0, 0.0)},
    }
    runs = {}
    for name, pins in cms.items():
        run = {supply.VCM: 0.5}
        for k, (icm, ocm, sink) in pins.items():
            e = (e0[k] if name == "s" else 0) + G_IN[k] * icm + H_OUT[k] * ocm
            drive = 1.0 if name == f"d{k}" else 0.0
            vod = GAIN[k] * (e + drive) / (1 + GAIN[k] * BETA[k])
            vid = -BETA[k] * vod + drive
            ota = supply.OTAS[k]
            run.update({supply.brk(k, "p"): icm + vid / 2, supply.brk(k, "n"): icm - vid / 2,
                        ota.outp: ocm + vod / 2, ota.outn: ocm - vod / 2, supply.brk(k, "c"): sink})
        runs[name] = run
    return runs


TARGET = {"x1": 0.63 * np.exp(-0.2j), "x2": 0.43 * np.exp(-0.14j), "o1": 0.437 * np.exp(-0.13j),
          "o2": 0.436 * np.exp(-0.13j)}


def test_each_otas_error_with_its_pins_moved_to_the_target():
    got = supply.ota_errors(linear_runs(), TARGET)
    for k in (1, 2):
        want = E0[k] + G_IN[k] * TARGET[f"x{k}"] + H_OUT[k] * TARGET[f"o{k}"]
        assert got[k] == pytest.approx(want, rel=1e-9, abs=1e-15)
    # the pins as frozen (no common mode moved) would have read another error
    frozen = supply.ota_errors(linear_runs(), {"x1": 0.04, "x2": 0.004, "o1": 0.0025, "o2": 0.0025})
    assert frozen[1] == pytest.approx(E0[1] + G_IN[1] * 0.04 + H_OUT[1] * 0.0025, rel=1e-9)
    assert abs(frozen[1] - got[1]) > 5e-6


def test_the_supplys_own_error_counts_once_and_with_its_sign():
    flipped = supply.ota_errors(linear_runs({1: -E0[1], 2: -E0[2]}), TARGET)
    base = supply.ota_errors(linear_runs(), TARGET)
    for k in (1, 2):
        assert base[k] - flipped[k] == pytest.approx(2 * E0[k], rel=1e-9)


def test_missing_or_garbled_runs_fail():
    with pytest.raises(supply.SupplyError):
        supply.ota_errors(linear_runs(), {k: v for k, v in TARGET.items() if k != "o2"})
    with pytest.raises(supply.SupplyError):
        supply.ota_errors(linear_runs(), dict(TARGET, x1=float("nan")))
    runs = linear_runs()
    runs["c1"] = runs["s"]                       # a drive that moved nothing of its own
    runs["o1"] = runs["s"]
    with pytest.raises(supply.SupplyError):
        supply.ota_errors(runs, TARGET)
    runs = linear_runs()
    del runs["d2"]
    with pytest.raises(KeyError):
        supply.ota_errors(runs, TARGET)


def raw_text(values: dict[str, complex], f=10e3) -> str:
    names = ["frequency"] + list(values)
    lines = ["Title: test", "Date: today", "Plotname: AC Analysis", "Flags: complex",
             f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{k}\t{n}\t{'frequency' if k == 0 else 'voltage'}" for k, n in enumerate(names)]
    lines.append("Values:")
    vals = [complex(f, 0)] + list(values.values())
    lines.append(f" 0\t{vals[0].real:.12e},{vals[0].imag:.12e}")
    lines += [f"\t{v.real:.12e},{v.imag:.12e}" for v in vals[1:]]
    return "\n".join(lines) + "\n"


def test_runs_are_read_from_their_raw_files(tmp_path):
    runs = linear_runs()
    for name, run in runs.items():
        (tmp_path / f"ac_{name}.raw").write_text(raw_text({f"v({n})": complex(v) for n, v in run.items()}))
    got = supply.read_runs(tmp_path)
    assert got["d1"][supply.OTAS[1].outp] == pytest.approx(complex(runs["d1"][supply.OTAS[1].outp]), rel=1e-11)
    (tmp_path / "ac_o2.raw").unlink()
    with pytest.raises(supply.SupplyError):
        supply.read_runs(tmp_path)
    run = {f"v({n})": complex(v) for n, v in runs["o2"].items() if n != supply.VCM}
    (tmp_path / "ac_o2.raw").write_text(raw_text(run))
    with pytest.raises(supply.SupplyError, match="not saved"):
        supply.read_runs(tmp_path)
    (tmp_path / "ac_o2.raw").write_text(raw_text({f"v({n})": complex(v) for n, v in runs["o2"].items()}, f=1e3))
    with pytest.raises(supply.SupplyError, match="10000"):
        supply.read_runs(tmp_path)


# ---- the frozen deck

def test_the_cut_finds_each_otas_pair_and_sinks(flat):
    for k, ota in supply.OTAS.items():
        found = supply.cut_gates(flat, ota)
        assert found["p"] == [f"{ota.inst}.xmip"] and found["n"] == [f"{ota.inst}.xmin"]
        assert sorted(found["c"]) == [f"{ota.inst}.xmsn", f"{ota.inst}.xmsp"]
    cut, sources = supply.cut(flat)
    gates = {m.name: m.g for m in flat.mos}
    moved = {leaf.name: leaf.nets[1] for leaf in cut.leaves if leaf.name in gates and leaf.nets[1] != gates[leaf.name]}
    assert moved == {"xdut.xbq.xota1.xmip": "xdut.bk1p", "xdut.xbq.xota1.xmin": "xdut.bk1n",
                     "xdut.xbq.xota1.xmsn": "xdut.bk1c", "xdut.xbq.xota1.xmsp": "xdut.bk1c",
                     "xdut.xbq.xota2.xmip": "xdut.bk2p", "xdut.xbq.xota2.xmin": "xdut.bk2n",
                     "xdut.xbq.xota2.xmsn": "xdut.bk2c", "xdut.xbq.xota2.xmsp": "xdut.bk2c"}
    assert "VK1P xdut.xbq.s1p xdut.bk1p dc 0 ac 0" in sources and "VK2C xdut.xbq.xota2.cmc xdut.bk2c dc 0 ac 0" in sources
    # the cut moves gates only: every kit device keeps its place, so a seed draws the same values
    assert [leaf.name for leaf in cut.leaves] == [leaf.name for leaf in flat.leaves]
    assert flat.leaves[0].nets[1] != "xdut.bk1p"            # the original stays as it was


def test_a_pair_off_its_summing_node_is_refused(flat):
    import copy
    bad = copy.deepcopy(flat)
    for m in bad.mos:
        if m.name == "xdut.xbq.xota2.xmin":
            m.g = "xdut.xbq.s1n"
    with pytest.raises(supply.SupplyError, match="xota2"):
        supply.cut_gates(bad, supply.OTAS[2])


def test_the_deck_ripples_the_ips_supply_alone(flat):
    cut, sources = supply.cut(flat)
    held = {"xdut.xbq.s1p": 1.65, "xdut.vcm": 1.65}
    deck = supply.supply_deck(".include h\n.include c", cut, sources, held, 3.3, "echo draws")
    assert deck.count(supply.RIPPLE_LINE + " + v(rip)\nVRIP rip 0 dc 0 ac 0") == 1
    assert deck.count("v(rip)") == 1 and deck.count(" rip ") == 1       # the ADC and logic supplies stay quiet
    assert deck.count("ac lin 1 10000 10000") == len(supply.RUNS) == 7
    assert deck.index("echo draws") < deck.index("\nop\n")
    for name in supply.RUNS:
        assert f"write ac_{name}.raw" in deck


# ---- draws

def test_draw_lines_name_every_mos_and_plate(flat):
    text = supply.draw_lines(flat)
    assert text.count("[delvto]") == len(flat.mos)
    assert text.count("[scale]") == sum(1 for leaf in flat.leaves if leaf.model == "cap_cmim")
    assert text.count("[w] - ") == text.count("[l] - ") == len(flat.mos)
    assert "(@n.xdut.xbq.xota1.xmip.nsg13_hv_nmos[w] - 0.00012) * 1e9" in text
    assert "@n.xdut.xbq.xota1.xmip.nsg13_hv_nmos[delvto] * 1e6" in text
    assert "@n.xdut.xbq.xota1.xmpsn.nsg13_hv_pmos[delvto]" in text
    assert "@c.xdut.xbq.xc1p.xu1.c1[scale]" in text


def test_draw_names_are_the_names_that_draw_lines_print(flat):
    import re
    printed = re.findall(r'^echo "draw (\S+) = ', supply.draw_lines(flat), re.M)
    assert supply.draw_names(flat) == printed
    assert len(printed) == 3 * len(flat.mos) + sum(1 for leaf in flat.leaves if leaf.model == "cap_cmim")


LOG = """Circuit: x
draw xdut.a.delvto_uv = 3.57095
draw xdut.b.delvto_uv = -81.845
draw xdut.c.scale_ppm = -164.265
"""


NAMES = ["xdut.a.delvto_uv", "xdut.b.delvto_uv", "xdut.c.scale_ppm"]


def test_draws_are_read_and_compared():
    a = supply.read_draws(LOG, NAMES)
    assert a == {"xdut.a.delvto_uv": 3.57095, "xdut.b.delvto_uv": -81.845, "xdut.c.scale_ppm": -164.265}
    assert supply.compare_draws(a, dict(a)) == 3
    with pytest.raises(supply.SupplyError, match="1 of 3 draws differ"):
        supply.compare_draws(a, dict(a, **{"xdut.b.delvto_uv": 81.845}))
    with pytest.raises(supply.SupplyError, match="other devices"):
        supply.compare_draws(a, {k: v for k, v in a.items() if k != "xdut.c.scale_ppm"})


@pytest.mark.parametrize("log", ["", LOG.replace("3.57095", "3.5x"), LOG + "draw xdut.a.delvto_uv = 1\n",
                                 LOG.replace("-81.845", "nan"), LOG.replace("draw xdut.c", "draw xdut.d")])
def test_missing_or_garbled_draws_fail(log):
    with pytest.raises(supply.SupplyError):
        supply.read_draws(log, NAMES)
    with pytest.raises(supply.SupplyError):
        supply.read_draws(LOG, [])


def test_parse_only_keeps_the_netlist_and_stops_before_the_analysis():
    deck = "* t\nR1 a 0 1\n.control\ntran 5n 85u 0 10n uic\n.endc\n.end\n"
    text = supply.parse_only(deck, "echo x")
    assert text.startswith("* t\nR1 a 0 1\n.control") and "tran" not in text
    assert text.index("echo x") < text.index("quit 0") < text.index(".endc")
    with pytest.raises(supply.SupplyError):
        supply.parse_only("* t\nR1 a 0 1\n.end\n", "echo x")


def test_branch_halves_sum_their_plates_draws(flat):
    draws = {f"{leaf.name}.scale_ppm": 0.0 for leaf in flat.leaves if leaf.model == "cap_cmim"}
    draws["xdut.xbq.xc1p.xu2.scale_ppm"] = 800.0            # one plate of C1's half p, +0.08 %
    draws["xdut.xbq.xcan.xa3.xu1.scale_ppm"] = -400.0       # one plate of CA's half n
    halves = supply.branch_halves(flat, draws, model.BRANCHES)
    assert halves["C1"] == pytest.approx((4.0008, 4.0)) and halves["CA"] == pytest.approx((45.0, 44.9996))
    assert halves["CB"] == (21.0, 21.0) and halves["C4"] == (4.0, 4.0)
    d = model.plate_mismatch(halves)
    assert d["C1"] == pytest.approx(2e-4, rel=1e-3) and d["CA"] == pytest.approx(400e-6 / 45, rel=1e-3)
    del draws["xdut.xbq.xc6n.xu4.scale_ppm"]
    with pytest.raises(supply.SupplyError, match="C6"):
        supply.branch_halves(flat, draws, model.BRANCHES)


# ---- the run's common mode

def test_ripple_phasor_of_a_sampled_waveform_beside_ringing():
    poles = list(model.design_biquad().poles()) + [0.85 + 0j]
    ts = 35.47e-6 + np.arange(50) * 1e-6
    p = 0.63 * np.exp(-0.2j)
    k = np.arange(50)
    x = 1.65 + np.real(p * np.exp(2j * np.pi * 10e3 * ts)) + 0.02 * 0.85 ** k
    assert supply.ripple_phasor(ts, x, poles) == pytest.approx(p, rel=1e-4)
    later = ts + 0.5e-6                                    # the same waveform half a period later
    y = 1.65 + np.real(p * np.exp(2j * np.pi * 10e3 * later))
    assert supply.ripple_phasor(later, y, poles) == pytest.approx(p, rel=1e-4)
    with pytest.raises(supply.SupplyError):
        supply.ripple_phasor(np.r_[ts[:10], ts[11:]], np.r_[x[:10], x[11:]], poles)
