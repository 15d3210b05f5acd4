"""The datasheet generator (doc/datasheet.py) on a run folder that the test writes: the budget's known
answers, the worst margin in both orders, and inputs that are missing or garbled."""
import json
import os
import re

import numpy as np
import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")

from doc import datasheet as ds

PLATES = {"CA": 45, "CB": 21, "C1": 4, "C6": 4, "C5": 4, "C4": 4}
IDEAL = {"plates": PLATES, "r_source_ohm": 0.0, "c_unit_f": 0.25e-12, "a0_db": 300.0, "gbw_hz": 1e12,
         "prefilter_pole_hz": 1e15, "prefilter_20k": 1.0, "sigma_unit": 0.0, "tran_gain_20k_db": -3.0,
         "i_ota_ua": 205.0, "i_bias_ua": 41.0}
NOISE = {"sampled_v2": {"a1": 1e-10, "a2": 1e-10, "b1": 5e-10, "b2": 5e-10, "d": 4e-9, "cov_a2_d": -1e-10},
         "ota_white_v2hz": 25e-18, "ota_kf_v2": 3e-11,
         "parts_uvrms": {"integrator1": 40.0, "integrator2": 50.0, "ota2_hold": 30.0, "ota1_flicker": 34.0,
                         "ota2_flicker": 17.0, "total": 82.0},
         "temp_c": 27.0}


def test_ideal_model_has_only_the_design_share():
    b = ds.budget(IDEAL)
    assert b["H(z) of the plate counts"][0] == pytest.approx(0.0, abs=1e-9)
    assert b["H(z) of the plate counts"][1] == pytest.approx(-2.99 - ds.BUTTERWORTH_20K_DB, abs=0.01)
    for name in ("prefilter", "input loading", "finite OTA gain", "OTA settling"):
        assert b[name] == pytest.approx((0.0, 0.0, 0.0), abs=1e-9)
    assert b["model (sum)"] == pytest.approx(b["H(z) of the plate counts"], abs=1e-9)


def test_loading_share_is_the_sampled_prefilter_node():
    """4 kOhm into 50 pF (pole 796 kHz), 1 pF sampled: -0.0148 dB, not the average droop's -0.0348 dB."""
    one = ds.budget(dict(IDEAL, r_source_ohm=4e3, prefilter_pole_hz=796e3))["input loading"]
    assert one == pytest.approx((-0.0148,) * 3, abs=2e-4)
    slow = ds.budget(dict(IDEAL, r_source_ohm=4e3, prefilter_pole_hz=796e3 / 20))["input loading"][0]
    assert slow == pytest.approx(20 * np.log10(1 - 1e6 * 1e-12 * 4e3), abs=2e-3)


def test_prefilter_share_at_its_pole():
    b = ds.budget(dict(IDEAL, prefilter_pole_hz=100e3))
    assert b["prefilter"][2] == pytest.approx(-3.0103, abs=1e-3)
    assert b["prefilter"][0] == pytest.approx(0.0, abs=1e-6)


def _values(tmp_path, psrr=(55.0, 60.0)):
    rows = ["row,where,value,unit,netlist"]
    for c in ds.CORNERS:
        rows += [f"dc_gain,{c},-0.03,dB,schematic", f"gain_20k,{c},-3.01,dB,schematic",
                 f"stopband,{c},-27.9,dB,schematic", f"noise,{c},82.0,uV,schematic",
                 f"psrr,{c} sample 1,{psrr[0]},dB,schematic", f"psrr,{c} sample 2,{psrr[1]},dB,schematic",
                 f"clk_current,{c},9.8,uA,schematic"]
    rows.append("aged_drift,ss_hot,5e-5,dB,schematic")
    path = tmp_path / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("psrr", [(55.0, 60.0), (60.0, 55.0)])
def test_worst_margin_in_either_order(tmp_path, psrr):
    values = ds.read_values(_values(tmp_path, psrr))
    rows = [{"name": "psrr", "min": 45, "unit": "dB", "about": "x"}]
    table = ds.results_table(values, rows)
    assert "| 10 |" in table                 # 55 - 45, whichever seed comes first
    assert "55 / 60" in table or "60 / 55" in table


def test_max_row_margin_has_the_right_sign(tmp_path):
    values = ds.read_values(_values(tmp_path))
    table = ds.results_table(values, [{"name": "noise", "max": 150, "unit": "uV", "about": "x"}])
    assert "| 68 |" in table


PLATES_A = {"CA": 47, "CB": 19, "C1": 4, "C6": 4, "C5": 4, "C4": 5}
PLATES_B = {"CA": 17, "CB": 50, "C1": 2, "C6": 2, "C5": 7, "C4": 5}
IDEAL4 = {"plates_a": PLATES_A, "plates_b": PLATES_B, "r_source_ohm": 0.0, "c_unit_f": 0.25e-12, "a0_db": 300.0,
          "gbw_hz": 1e12, "prefilter_pole_hz": 1e15, "prefilter_20k": 1.0, "gain_20k_db": -2.93}
NOISE4 = {"parts_uvrms": {"a_integrator1": 30.0, "a_integrator2": 40.0, "b_integrator1": 60.0,
                          "b_ota2_hold": 80.0, "total": 111.0}}


def _run4(tmp_path):
    rows = ["row,where,value,unit,netlist", "dc_gain,tt,-0.02,dB,schematic", "gain_20k,tt,-2.95,dB,schematic",
            "stopband,tt,-55.4,dB,schematic", "power,tt,2.91,mW,schematic"]
    rows += [f"model_gain_20k,{c},-2.95,dB,model" for c in ds.CORNERS]
    path = tmp_path / "spec" / "values.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(rows) + "\n")
    for c in ds.CORNERS:
        for bench, name, data in (("model", "model.json", IDEAL4), ("noise", "noise.json", NOISE4)):
            d = tmp_path / "spec" / bench / c
            d.mkdir(parents=True, exist_ok=True)
            (d / name).write_text(json.dumps(data))
    return tmp_path


def _args(run, out, plots, name="t"):
    return ["--run", str(run), "--run4", str(run.parent / "run4"), "--name", name, "--out", str(out),
            "--plots", str(plots)]


def _run(tmp_path):
    _run4(tmp_path.parent / "run4")
    _values(tmp_path)
    for c in ds.CORNERS:
        for bench, name, data in (("model", "model.json", IDEAL), ("noise", "noise.json", NOISE)):
            d = tmp_path / "spec" / bench / c
            d.mkdir(parents=True, exist_ok=True)
            (d / name).write_text(json.dumps(data))
        for k in (1, 2):
            d = tmp_path / "spec" / "psrr" / f"{c}_sample_{k}"
            d.mkdir(parents=True, exist_ok=True)
            (d / "supply.json").write_text(json.dumps(SUPPLY))
    return tmp_path


def test_datasheet_is_written_from_a_whole_run(tmp_path):
    run = _run(tmp_path / "run")
    out = tmp_path / "out" / "datasheet.md"
    out.parent.mkdir()
    assert ds.main(_args(run, out, tmp_path / "p", "test run")) == 0
    text = out.read_text()
    assert "from the test run" in text and "| 82.0 |" not in text.split("### Noise")[0]
    for png in ("response_corners.png", "noise_density.png", "psrr.png", "cascade_response.png"):
        assert (tmp_path / "p" / png).stat().st_size > 1000


SUPPLY = {"psrr_db": 70.3, "psrr_model_db": 71.0,
          "errors": {"e1_p1": [3.3e-5, -4e-6], "e1_p2": [3.3e-5, -4e-6], "e2_p1": [5.6e-5, -3e-6],
                     "e2_p2": [5.6e-5, -4e-6]},
          "parts": {"ota1": [5.9e-5, -3.6e-5], "ota2": [-4.7e-5, -6.2e-5], "capacitors": [1.1e-4, -1.1e-4]}}


@pytest.mark.parametrize("damage", ["model", "noise", "supply", "supply_parts", "values", "garbled", "model4",
                                    "noise4", "power4"])
def test_a_missing_or_garbled_input_fails(tmp_path, damage):
    run = _run(tmp_path / "run")
    if damage == "model":
        (run / "spec" / "model" / "ss_cold" / "model.json").unlink()
    elif damage == "supply":
        (run / "spec" / "psrr" / "ff_cold_sample_2" / "supply.json").unlink()
    elif damage == "supply_parts":
        bad = {k: v for k, v in SUPPLY.items() if k != "parts"}
        (run / "spec" / "psrr" / "ss_hot_sample_1" / "supply.json").write_text(json.dumps(bad))
    elif damage == "noise":
        (run / "spec" / "noise" / "tt" / "noise.json").write_text("{not json")
    elif damage == "model4":
        (run.parent / "run4" / "spec" / "model" / "ff_cold" / "model.json").write_text(json.dumps({"plates_a": PLATES_A}))
    elif damage == "noise4":
        (run.parent / "run4" / "spec" / "noise" / "ss_hot" / "noise.json").unlink()
    elif damage == "power4":
        v = run.parent / "run4" / "spec" / "values.csv"
        v.write_text("\n".join(l for l in v.read_text().splitlines() if not l.startswith("power,")))
    elif damage == "values":
        lines = (run / "spec" / "values.csv").read_text().splitlines()
        (run / "spec" / "values.csv").write_text("\n".join(l for l in lines if not l.startswith("stopband,ff_cold")))
    else:
        (run / "spec" / "values.csv").write_text("row,where,value\ndc_gain,tt,abc\n")
    out = tmp_path / "datasheet.md"
    assert ds.main(_args(run, out, tmp_path / "p")) == 1
    assert not out.exists()


def _notes(text):
    return text.split("\n## Design notes\n", 1)[1]


def test_design_notes_are_written_last(tmp_path):
    run = _run(tmp_path / "run")
    out = tmp_path / "datasheet.md"
    assert ds.main(_args(run, out, tmp_path / "p")) == 0
    text = out.read_text()
    assert text.count("\n## Design notes\n") == 1 and text.index("\n## Layout\n") < text.index("\n## Design notes\n")
    titles = re.findall(r"^### (.+)$", _notes(text), re.M)
    assert titles == ["Input pair length", "Tail cascode", "Common-mode feedback", "Input loading",
                      "Finite gain and settling", "Noise of the phase ends", "Supply paths"]
    assert "L = 1 - a1 (1 - r) / (1 - a1 a2 r)" in _notes(text) and "| OTA2 b, holds |" in _notes(text)


@pytest.mark.parametrize("source, cited", [
    ("spice/ota.spice", {"Input pair length", "Tail cascode", "Common-mode feedback"}),
    ("beglif/model.py", {"Input loading", "Finite gain and settling", "Noise of the phase ends", "Supply paths"}),
])
def test_every_pointer_to_the_design_notes_names_a_part_of_them(source, cited):
    text = re.sub(r"\n\s*[#*]\s*", " ", open(os.path.join(ROOT, source)).read())
    named = set(re.findall(r'design notes[^"]{0,40}"([^"]+)"', text))
    assert named == cited
    titles = set(re.findall(r"^### (.+)$", _notes(ds.design_notes()), re.M))
    assert named <= titles


def test_cascade_section_counts_its_plates_and_splits_its_noise_by_stage(tmp_path):
    """332 plates of 12.86 um square: 54,906 um2; stage A's parts sum in power (50.0), stage B's (100.0)."""
    run = _run(tmp_path / "run")
    out = tmp_path / "datasheet.md"
    assert ds.main(_args(run, out, tmp_path / "p")) == 0
    text = out.read_text().split("## Beglif4", 1)[1].split("## Design notes")[0]
    assert "332 unit plates" in text and "54,906 um2" in text
    assert "| stage A's parts, through stage B | 50.0 |" in text and "| stage B's own parts | 100.0 |" in text
    assert "| A | 47 | 19 | 4 | 4 | 4 | 5 | 20.09 | 0.5402 |" in text
    assert "| B | 17 | 50 | 2 | 2 | 7 | 5 | 19.95 | 1.3154 |" in text
    assert "2.91 mW" in text
