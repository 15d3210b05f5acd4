"""Known answers for what a plot says of its run (beglif/provenance.py)."""
import datetime
import subprocess

import pytest

from beglif.provenance import ProvenanceError, commit_and_date, netlists

OTA = ".subckt ota inp inn outp outn\n.ends ota\n"
TGATE = ".subckt tgate a b en enb vdd vss\n.ends tgate\n"
HEAD = "* The cells of bench ageing\n"


def test_extracted_ota_and_schematic_rest():
    cells = HEAD + "* tgate\n" + TGATE + "* ota, extracted by the project\n* ota\n" + OTA
    assert netlists(cells) == "transistors, both OTAs extracted, other blocks schematic"


def test_every_block_schematic():
    assert netlists(HEAD + "* ota\n" + OTA + "* tgate\n" + TGATE) == "transistors, every block schematic"


def test_another_extracted_block_is_named():
    cells = HEAD + "* tgate, extracted by the project\n" + TGATE + "* ota, extracted by the project\n" + OTA
    assert netlists(cells) == "transistors, ota, tgate extracted, other blocks schematic"


@pytest.mark.parametrize("cells, why", [
    ("* ota, extracted by the project\n" + OTA, "not a cells file"),
    (HEAD + TGATE, "no subcircuit ota"),
    (HEAD + "* bias, extracted by the project\n" + OTA, "without a subcircuit"),
    ("", "not a cells file"),
])
def test_a_garbled_cells_file_fails(cells, why):
    with pytest.raises(ProvenanceError, match=why):
        netlists(cells)


def _repo(path):
    def git(*args):
        subprocess.run(["git", "-c", "user.name=t", "-c", "user.email=t@t", *args], cwd=path, check=True,
                       capture_output=True)
    git("init", "-q")
    (path / "doc").mkdir()
    (path / "a.spice").write_text("x\n")
    git("add", ".")
    git("commit", "-q", "-m", "one")
    return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=path, capture_output=True,
                          text=True).stdout.strip()


def test_commit_and_date_names_changed_sources_but_not_records(tmp_path):
    commit = _repo(tmp_path)
    today = datetime.date.today().isoformat()
    assert commit_and_date(tmp_path) == f"commit {commit}, {today}"
    (tmp_path / "doc" / "record.md").write_text("y\n")
    (tmp_path / "doc" / "plot.png").write_text("y\n")
    assert commit_and_date(tmp_path) == f"commit {commit}, {today}"
    (tmp_path / "a.spice").write_text("z\n")
    (tmp_path / "doc" / "plot.py").write_text("z\n")
    assert commit_and_date(tmp_path) == f"commit {commit} with changes to a.spice, doc/plot.py, {today}"


def test_commit_and_date_outside_a_repository_fails(tmp_path):
    with pytest.raises(ProvenanceError, match="git rev-parse"):
        commit_and_date(tmp_path)
