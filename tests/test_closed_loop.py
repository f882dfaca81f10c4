# Closed-loop point tests
import pytest

from taiga import closed_loop, ngspice


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    for name in ("HEADER", "NETLIST"):
        (tmp_path / name.lower()).write_text("")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name.lower()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_deck_sets_the_point_after_the_fixture():
    text = closed_loop.deck(closed_loop.Point(code=24, vdd=1.08, temp=-40, iload=0.0, start_v=2.51), "h.spice", "n.spice")
    lines = text.splitlines()
    assert lines.index(".param code=24 vdd=1.08 iload=0.0 tstop=5e-07 tsettle=1e-07 vout0=2.51") > max(
        index for index, line in enumerate(lines) if line.endswith("window.inc"))
    assert ".temp -40" in lines and lines[-1] == ".end"


def test_time_step_failure_is_retried_at_another_step(signoff_environment, monkeypatch):
    decks = []

    def run(deck, folder, name, wanted):
        decks.append(deck)
        if len(decks) == 1:
            raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 8e-08")
        return {"vout_v": 2.5, "ripple_mv": 40.0, "efficiency_pct": 52.0, "pin_uw": 960.0}

    monkeypatch.setattr(ngspice, "run", run)
    assert closed_loop.measure(closed_loop.Point())["vout_v"] == 2.5
    assert ".option method=gear\n.param tprint=2n" in decks[0] and ".option method=gear\n.param tprint=1.7n" in decks[1]


def test_other_failures_are_not_retried(signoff_environment, monkeypatch):
    calls = []

    def run(deck, folder, name, wanted):
        calls.append(name)
        raise ngspice.SimulationError("ngspice printed no value for vout_v")

    monkeypatch.setattr(ngspice, "run", run)
    with pytest.raises(ngspice.SimulationError, match="no value"):
        closed_loop.measure(closed_loop.Point())
    assert len(calls) == 1


def test_missing_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER"):
        closed_loop.measure(closed_loop.Point())
