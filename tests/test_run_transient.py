"""The transient runner's retry on a "timestep too small" stop (beglif.raw.run_transient), with ngspice
replaced by a stand-in that writes the log a stopped or failed run leaves."""
import pytest

import beglif.raw as raw

STOP = 'doAnalyses: TRAN:  Timestep too small; time = 6.17316e-07, timestep = 1.25e-20: trouble with node "vinp"'


@pytest.fixture
def sim(monkeypatch, tmp_path):
    """Each call answers with the next outcome: 'ok', 'stop' or 'error'; records the decks it got."""
    calls = []

    def outcomes(*plan):
        def fake(deck, folder, name="deck", timeout_s=None):
            what = plan[len(calls)]
            calls.append((deck, name))
            log = {"ok": "done\n", "stop": STOP + "\n", "error": "Error: unknown subckt: xdut\n"}[what]
            (tmp_path / f"{name}.log").write_text(log)
            if what != "ok":
                raise raw.SimError(f"ngspice log reports: {log.strip()}")
            return log
        monkeypatch.setattr(raw, "run_ngspice", fake)
        return calls
    return outcomes, tmp_path


def test_first_step_that_runs_through_is_used(sim):
    outcomes, folder = sim
    calls = outcomes("stop", "ok")
    log, step, notes = raw.run_transient(lambda s: f"tran 5n 1u 0 {s} uic", folder, "resp")
    assert step == "5n" and log == "done\n"
    assert [c[0] for c in calls] == ["tran 5n 1u 0 10n uic", "tran 5n 1u 0 5n uic"]
    assert [c[1] for c in calls] == ["resp", "resp_retry1"]
    assert notes == ["the run with a 10n maximum step stopped at 6.17316e-07 s, its step cut to 1.25e-20 s "
                     "(its log: resp.log)"]


def test_no_retry_when_the_first_runs_through(sim):
    outcomes, folder = sim
    calls = outcomes("ok")
    _, step, notes = raw.run_transient(lambda s: s, folder, "resp")
    assert step == "10n" and notes == [] and len(calls) == 1


def test_every_step_stopping_fails(sim):
    outcomes, folder = sim
    calls = outcomes("stop", "stop", "stop")
    with pytest.raises(raw.SimError, match="every maximum step 10n, 5n, 4n stopped"):
        raw.run_transient(lambda s: s, folder, "resp")
    assert len(calls) == 3


def test_another_error_is_not_retried(sim):
    outcomes, folder = sim
    calls = outcomes("error", "ok")
    with pytest.raises(raw.SimError, match="unknown subckt"):
        raw.run_transient(lambda s: s, folder, "resp")
    assert len(calls) == 1


def test_an_empty_step_list_fails(sim):
    _, folder = sim
    with pytest.raises(ValueError):
        raw.run_transient(lambda s: s, folder, "resp", max_steps=())
