"""Raw reader: what ngspice writes reads back; short, garbled and miscounted files raise."""

import math

import numpy as np
import pytest

from beglif.raw import RawError, read_plots, read_raw, run_ngspice

# A 2k/1k divider from 3 V (1.000 V exactly) and an RC of 1 us stepped at t = 0.
DECK = """* raw reader known answers
vdiv a 0 dc 3
rtop a b 2k
rbot b 0 1k
vstep in 0 dc 0 pulse(0 1 0 1p 1p 1 2) ac 1
r1 in out 1k
c1 out 0 1n
.control
set num_threads=1
tran 1n 3u
write tran_bin.raw v(out) v(b) i(vstep)
ac lin 3 79577.4715459477 238732.414637843
write ac_bin.raw v(out)
set filetype=ascii
write ac_asc.raw v(out)
setplot tran1
write tran_asc.raw v(out) v(b) i(vstep)
.endc
.end
"""

RC = 1e-6
F_POLE = 1 / (2 * math.pi * RC)


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    folder = tmp_path_factory.mktemp("raw")
    run_ngspice(DECK, folder, "rc")
    return folder


@pytest.mark.parametrize("name", ["tran_bin.raw", "tran_asc.raw"])
def test_transient_reads_divider_and_rc(raws, name):
    raw = read_raw(raws / name)
    assert raw.names == ["time", "v(out)", "v(b)", "i(vstep)"]
    assert raw["v(b)"] == pytest.approx(1.0, abs=1e-9)         # 3 V * 1k / 3k
    assert np.array_equal(raw["B"], raw["v(b)"])                 # v() and case resolve
    v_rc = np.interp(RC, raw.time, raw["out"])
    assert v_rc == pytest.approx(1 - math.exp(-1), abs=2e-3)     # 0.632 at t = RC
    i_rc = np.interp(RC, raw.time, raw["vstep#branch"])
    assert i_rc == pytest.approx(-math.exp(-1) / 1e3, rel=5e-3)  # source delivers: negative


def test_binary_and_ascii_agree(raws):
    b, a = read_raw(raws / "tran_bin.raw"), read_raw(raws / "tran_asc.raw")
    assert len(b) == len(a) > 100
    assert np.allclose(b["v(out)"], a["v(out)"], rtol=1e-12, atol=1e-15)


@pytest.mark.parametrize("name", ["ac_bin.raw", "ac_asc.raw"])
def test_complex_plot_at_the_pole(raws, name):
    raw = read_raw(raws / name)
    assert raw.complex
    assert raw.scale[0] == pytest.approx(F_POLE / 2)
    h = raw["v(out)"][1]                                        # at the pole
    assert abs(h) == pytest.approx(1 / math.sqrt(2), rel=1e-6)
    assert math.degrees(np.angle(h)) == pytest.approx(-45.0, abs=1e-4)
    with pytest.raises(RawError):
        raw.time                                               # an AC plot has no time axis


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawError):
        read_raw(tmp_path / "absent.raw")


def _write(dst, data: bytes):
    dst.write_bytes(data)
    return dst


@pytest.mark.parametrize("cut", [8, 8 * 4, 1])
def test_truncated_binary_raises(raws, tmp_path, cut):
    data = (raws / "tran_bin.raw").read_bytes()
    # a partial record (8, 1 bytes short) or exactly one whole record short (4 doubles)
    bad = _write(tmp_path / "t.raw", data[:-cut])
    with pytest.raises(RawError, match="truncated"):
        read_raw(bad)


def test_truncated_ascii_raises(raws, tmp_path):
    lines = (raws / "tran_asc.raw").read_text().splitlines(keepends=True)
    bad = tmp_path / "t.raw"
    bad.write_text("".join(lines[:-6]))                        # the last point and a half gone
    with pytest.raises(RawError, match="truncated"):
        read_raw(bad)


@pytest.mark.parametrize("old,new", [
    ("No. Variables: 4", "No. Variables: 5"),                  # wrong count
    ("No. Variables: 4", "No. Variables: 3"),
    ("No. Variables: 4", "No. Variables: four"),               # not a count
    ("Flags: real", "Flags: real bogus"),                    # unknown flag
    ("Plotname: Transient Analysis", "Plotname Transient Analysis"),  # garbled header
    ("\t2\tv(b)\tvoltage", "\t7\tv(b)\tvoltage"),              # garbled variable list
])
def test_garbled_header_raises(raws, tmp_path, old, new):
    for name in ("tran_bin.raw", "tran_asc.raw"):
        data = (raws / name).read_bytes()
        assert old.encode() in data
        bad = _write(tmp_path / name, data.replace(old.encode(), new.encode(), 1))
        with pytest.raises(RawError):
            read_raw(bad)


def test_more_points_than_claimed_raises(raws, tmp_path):
    data = (raws / "tran_bin.raw").read_bytes()
    n = len(read_raw(raws / "tran_bin.raw"))
    bad = data.replace(f"No. Points: {n}".encode(), f"No. Points: {n - 1}".encode(), 1)
    with pytest.raises(RawError):
        read_raw(_write(tmp_path / "m.raw", bad))


@pytest.mark.parametrize("word", ["abc", "nan", "1.0e+00x", "inf"])
def test_garbled_ascii_value_raises(raws, tmp_path, word):
    text = (raws / "tran_asc.raw").read_text()
    head, values = text.split("Values:\n", 1)
    lines = values.splitlines(keepends=True)
    lines[6] = f"\t{word}\n"                                  # v(out) of point 1
    bad = tmp_path / "g.raw"
    bad.write_text(head + "Values:\n" + "".join(lines))
    with pytest.raises(RawError):
        read_raw(bad)


def test_nan_in_binary_raises(raws, tmp_path):
    data = bytearray((raws / "tran_bin.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8 * 5:start + 8 * 6] = np.array([np.nan]).tobytes()
    with pytest.raises(RawError):
        read_raw(_write(tmp_path / "n.raw", bytes(data)))


def test_several_plots_in_one_file(raws, tmp_path):
    both = tmp_path / "both.raw"
    both.write_bytes((raws / "ac_bin.raw").read_bytes() + (raws / "tran_bin.raw").read_bytes())
    plots = read_plots(both)
    assert [p.plotname for p in plots] == ["AC Analysis", "Transient Analysis"]
    assert read_raw(both, "ac").complex and read_raw(both).names[0] == "time"


def test_the_init_file_is_replaced_whole_not_rewritten_in_place(tmp_path):
    # Two runs that share a folder: the second must not truncate the file that the first may be reading.
    folder = tmp_path / "run"
    run_ngspice(DECK, folder, "rc")
    init = folder / ".spiceinit"
    first = init.stat().st_ino
    with open(init) as held:                       # a reader of the first run's file
        run_ngspice(DECK, folder, "rc2")
        assert init.stat().st_ino != first
        assert held.read() == init.read_text() != ""
    assert sorted(p.name for p in folder.glob(".spiceinit*")) == [".spiceinit"]
