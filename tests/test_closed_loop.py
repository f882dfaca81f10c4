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
    assert lines.index(".param code=24 vdd=1.08 iload=0.0 tstop=4e-07 tsettle=1e-07 vout0=2.51") > max(
        index for index, line in enumerate(lines) if line.endswith("window.inc"))
    assert ".temp -40" in lines and lines[-1] == ".end"


def test_time_step_failure_is_retried_at_the_fixture_charge_tolerance(signoff_environment, monkeypatch):
    decks = []

    def run_log(deck, folder, name):
        decks.append(deck)
        if len(decks) == 1:
            raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 8e-08")
        return "vout_v = 2.5\nripple_mv = 40.0\nefficiency_pct = 52.0\npin_uw = 960.0\nbursts_n = 10\n"

    monkeypatch.setattr(ngspice, "run_log", run_log)
    assert closed_loop.measure(closed_loop.Point())["vout_v"] == 2.5
    assert ".option method=gear\n.param tprint=2n\n.option chgtol=1e-14\n.end" in decks[0]
    assert ".option method=gear\n.param tprint=2n\n.option chgtol=1e-15\n.end" in decks[1]


def test_last_attempts_tighten_the_tolerance(signoff_environment, monkeypatch):
    names = []

    def run_log(deck, folder, name):
        names.append((name, deck))
        if len(names) < len(closed_loop.ATTEMPTS):
            raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 1.4e-07")
        return "vout_v = 2.5\nripple_mv = 40.0\nefficiency_pct = 52.0\npin_uw = 960.0\nbursts_n = 10\n"

    monkeypatch.setattr(ngspice, "run_log", run_log)
    print("stopping every attempt but the last")
    assert closed_loop.measure(closed_loop.Point())["vout_v"] == 2.5
    name, deck = names[-1]
    assert name.endswith("_gear2n_reltol1e-4")
    assert ".option method=gear\n.param tprint=2n\n.option reltol=1e-4\n.end" in deck


def test_other_failures_are_not_retried(signoff_environment, monkeypatch):
    calls = []

    def run_log(deck, folder, name):
        calls.append(name)
        return "ripple_mv = 40.0\n"

    monkeypatch.setattr(ngspice, "run_log", run_log)
    with pytest.raises(ngspice.SimulationError, match="no value"):
        closed_loop.measure(closed_loop.Point())
    assert len(calls) == 1


def test_missing_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(ngspice.SimulationError, match="SIGNOFF_HEADER"):
        closed_loop.measure(closed_loop.Point())


def fake_loop(threshold_v, decay_v_per_ns=0.000012, tstop_ns=1500):
    """A loop whose first burst comes when VOUT, decaying from the start, reaches the threshold."""
    starts = []

    def measure(point):
        starts.append(point.start_v)
        wait_ns = (point.start_v - threshold_v) / decay_v_per_ns
        if wait_ns > tstop_ns:
            return {"vout_end_v": point.start_v - tstop_ns * decay_v_per_ns}
        burst_ns = max(wait_ns, 0) + 20
        return {"vout_end_v": threshold_v, "first_burst_ns": burst_ns, "vout_v": min(point.start_v, threshold_v)}

    return measure, starts


def test_first_valley_from_above_the_threshold_takes_one_run(monkeypatch):
    measure, starts = fake_loop(2.52)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert closed_loop.first_valley(closed_loop.Point(iload=0.0), 2.525) == 2.52
    assert starts == [2.525]


def test_first_valley_moves_up_from_a_start_below_the_threshold(monkeypatch):
    measure, starts = fake_loop(2.53)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert closed_loop.first_valley(closed_loop.Point(iload=0.0), 2.51) == 2.53
    assert starts == pytest.approx([2.51, 2.525, 2.54])


def test_first_valley_bisects_after_a_start_far_above(monkeypatch):
    measure, starts = fake_loop(2.47)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert closed_loop.first_valley(closed_loop.Point(iload=0.0), 2.51) == 2.47
    assert len(starts) <= 8


def test_first_valley_starts_above_a_bracket_too_narrow_to_bisect(monkeypatch):
    # The no-burst run ends 0.3 mV above the threshold, so every start between it and the last start below
    # would burst at once.
    measure, starts = fake_loop(2.5, tstop_ns=500)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert closed_loop.first_valley(closed_loop.Point(iload=0.0), 2.4995, up_v=0.0068) == 2.5
    assert starts == pytest.approx([2.4995, 2.5063, 2.5013])


def test_first_valley_gives_up_after_its_count(monkeypatch):
    monkeypatch.setattr(closed_loop, "measure", lambda point: {"vout_end_v": 2.6})
    with pytest.raises(ngspice.SimulationError, match="no valley"):
        closed_loop.first_valley(closed_loop.Point(iload=0.0), 2.51)
