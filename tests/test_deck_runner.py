"""The runner of the plain top-level decks (benches/deck.py): how it writes the deck it runs."""
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
from benches import deck

DECK = """* a bench
.include $ROOT/spice/biquad.spice
V1 a 0 {vdd}
.control
tran 5n 75u 0 10n uic
.endc
.end
"""


def test_header_cells_root_and_step_marker():
    text = deck.deck_text(DECK, "/run/header.spice", "/run/cells.spice", Path("/proj"))
    lines = text.splitlines()
    assert lines[:4] == ["* a bench", ".include /run/header.spice", ".include /run/cells.spice",
                         ".include /proj/spice/biquad.spice"]
    assert "tran 5n 75u 0 {max_step} uic" in lines
    assert "V1 a 0 {vdd}" in lines                      # the deck's own braces stay
    assert text.replace("{max_step}", "4n").count("tran 5n 75u 0 4n uic") == 1


@pytest.mark.parametrize("bad", [DECK.replace("* a bench\n", ""),                       # no title
                                 DECK.replace("tran 5n 75u 0 10n uic", "tran 5n 75u"),   # no maximum step
                                 DECK.replace(".endc", "tran 5n 1u 0 10n uic\n.endc"),   # two transients
                                 DECK.replace("{vdd}", "{max_step}")])
def test_decks_it_cannot_run_as_written_fail(bad):
    with pytest.raises(deck.DeckError):
        deck.deck_text(bad, "h", "c", Path("/proj"))


@pytest.mark.parametrize("name", ["response", "thd", "psrr", "startup"])
def test_every_top_level_deck_has_one_transient(name):
    text = deck.deck_text((ROOT / "benches" / f"{name}.sp").read_text(), "h", "c", ROOT)
    assert text.count("{max_step}") == 1


def test_runner_outside_signoff_fails(monkeypatch):
    for var in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(var, raising=False)
    assert deck.main(["deck.py", "response"]) == 2
    assert deck.main(["deck.py"]) == 2


def test_own_parameters_are_written_out_at_their_marks():
    own = DECK.replace("V1 a 0 {vdd}", ".param amp=0.5\nB1 a 0 V = {amp}*sin(time) + {vdd}")
    text = deck.deck_text(own, "h", "c", Path("/proj"))
    assert "B1 a 0 V = 0.5*sin(time) + {vdd}" in text and ".param amp=0.5" in text
    text = deck.deck_text(own, "h", "c", Path("/proj"), {"amp": "1"})
    assert "B1 a 0 V = 1*sin(time) + {vdd}" in text and ".param amp=1" in text and "0.5" not in text
    with pytest.raises(deck.DeckError, match="once|twice"):
        deck.deck_text(own.replace(".param amp=0.5", ".param amp=0.5\n.param amp=1"), "h", "c", Path("/proj"))
