"""benches/psrr_window.py: the psrr bench's reading against two whole periods of a 255 us record."""
import numpy as np
import pytest

from benches import psrr_window as pw

VDD = 3.0
STEP = 5e-9
F = 10e3


def _run(folder, amp=20e-6, offset=3e-3, drift_per_period=1e-3, t_end=256e-6, vdd=VDD):
    """A run folder as signoff leaves it: header.spice with the corner's vdd, and psrr.dat with a ripple of
    `amp` on an offset that drifts and settles as the pole pair rings."""
    from beglif import model
    folder.mkdir(parents=True)
    (folder / "header.spice").write_text(f"* header\n.param vdd = {vdd}\n.option seed=1\n")
    t = np.arange(int(round(t_end / STEP)) + 1) * STEP
    p = model.design_biquad().poles()[0]
    n = t * 1e6
    d = (offset * (1 + drift_per_period * t / 100e-6) + amp * np.sin(2 * np.pi * F * t + 0.4)
         + 4e-3 * np.abs(p) ** n * np.cos(np.angle(p) * n))
    phs = np.where(np.arange(len(t)) % 200 < 100, vdd, 0.0)
    vectors = [vdd / 2 + d / 2, vdd / 2 - d / 2, phs]
    np.savetxt(folder / "psrr.dat", np.column_stack([x for c in vectors for x in (t, c)]))


def test_bench_and_long_readings_find_the_known_tone(tmp_path):
    _run(tmp_path / "r", amp=20e-6)
    db = pw.run_readings(tmp_path / "r")
    truth = 20 * np.log10(0.1 / 20e-6)                         # 73.98 dB
    assert db[pw.BENCH.name] == pytest.approx(truth, abs=0.01)
    assert db[pw.LONG.name] == pytest.approx(truth, abs=0.01)
    assert abs(db["before: 1/2 period from 35 us, no drift"] - truth) > 0.1


def test_record_of_the_bench_length_fails(tmp_path):
    _run(tmp_path / "r", t_end=136e-6)
    with pytest.raises(pw.WindowError, match="ends at"):
        pw.run_readings(tmp_path / "r")


@pytest.mark.parametrize("header", ["* no vdd\n", ".param vdd = 3.0\n.param vdd = 3.3\n", ".param vdd = x\n"])
def test_header_without_one_vdd_fails(header):
    with pytest.raises(pw.WindowError):
        pw.vdd_of(header)


def test_a_bench_reading_beyond_0_3_db_is_counted_either_side():
    names = [r.name for r in pw.READINGS] + [pw.LONG.name]
    runs = {"a": dict(zip(names, [80.4, 79.0, 79.5, 80.0])), "b": dict(zip(names, [79.6, 81.0, 80.5, 80.0])),
            "c": dict(zip(names, [80.2, 75.0, 79.5, 80.0]))}
    text, misses = pw.table(runs)
    assert misses == 2
    assert "**+0.40**" in text and "**-0.40**" in text and "+0.20" in text and "**+0.20**" not in text
    assert "-5.00" in text                                     # the old reading is shown, never counted


def test_missing_runs_fail_the_target(tmp_path):
    _run(tmp_path / "spec" / "psrr_long" / "tt_sample_1")
    assert pw.main([str(tmp_path)]) == 1
    text = (tmp_path / "table.md").read_text()
    assert "tt_sample_2: " in text and "Runs that could not be read" in text
