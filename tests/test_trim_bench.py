# Trim bench tests
import os

import pytest

from taiga import closed_loop, ngspice, trim, trim_bench

DECAY_V_PER_NS = 12e-6


def fake_loop(valley, bursts=10):
    """A closed loop whose valley at each point is valley(code, vdd, temp, iload). A first-valley run bursts
    at once from a start below that valley, and otherwise decays to it at the no-load rate."""
    points = []

    def measure(point):
        points.append(point)
        volts = valley(point.code, point.vdd, point.temp, point.iload)
        if not point.first_valley:
            return {"vout_v": volts, "ripple_mv": 40.0, "efficiency_pct": 52.0, "pin_uw": 960.0, "bursts_n": bursts}
        wait_ns = (point.start_v - volts) / DECAY_V_PER_NS
        if wait_ns > point.tstop * 1e9:
            return {"vout_end_v": point.start_v - point.tstop * 1e9 * DECAY_V_PER_NS}
        return {"vout_end_v": volts, "first_burst_ns": max(wait_ns, 0) + 20, "vout_v": min(point.start_v, volts)}

    return measure, points


def printed(capsys, names):
    return ngspice.figures(capsys.readouterr().out, names)


@pytest.fixture
def corner(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_trim_range_from_known_valleys(corner, monkeypatch, capsys):
    table = {16: 2.50, 0: 2.26, 31: 2.77}
    measure, points = fake_loop(lambda code, vdd, temp, iload: table[code])
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert trim_bench.main(["trim_range"]) == 0
    figures = printed(capsys, ["up_pct", "down_pct", "vout_code0", "vout_code31"])
    assert figures["up_pct"] == pytest.approx(10.8, abs=1e-4)
    assert figures["down_pct"] == pytest.approx(9.6, abs=1e-4)
    assert (figures["vout_code0"], figures["vout_code31"]) == (2.26, 2.77)
    assert {(point.iload, point.vdd, point.temp) for point in points} == {(20e-6, 1.2, 27.0)}


def test_pretrim_error_has_the_sign_of_the_valley(corner, monkeypatch, capsys):
    for volts, expected in ((2.51, 0.4), (2.485, -0.6)):
        measure, points = fake_loop(lambda code, vdd, temp, iload: volts)
        monkeypatch.setattr(closed_loop, "measure", measure)
        assert trim_bench.main(["pretrim"]) == 0
        assert printed(capsys, ["err_pct"])["err_pct"] == pytest.approx(expected, abs=1e-4)
        assert all(point.code == 16 and point.iload == 20e-6 for point in points)


@pytest.mark.parametrize("bench", ["pretrim", "trim_range"])
@pytest.mark.parametrize("vdd", [None, "1.2 V"])
def test_missing_or_garbled_supply_fails(bench, vdd, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    if vdd is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", vdd)
    monkeypatch.setattr(closed_loop, "measure", fake_loop(lambda *point: 2.5)[0])
    assert trim_bench.main([bench]) == 1
    captured = capsys.readouterr()
    assert "SIGNOFF_VDD" in captured.err and "_pct" not in captured.out


def mismatch_sample(at_200ua, at_no_load, gain=0.9):
    """VOUT of a part whose comparator trips at gain / ratio, with a droop at each extreme."""
    def valley(code, vdd, temp, iload):
        if iload == 0:
            return gain / trim.ratio(code) + at_no_load[temp]
        if (vdd, temp) == (1.2, 27):
            return gain / trim.ratio(code) - 0.012
        return gain / trim.ratio(code) + at_200ua[temp]
    return valley


def error_at(code, offset_v, gain=0.9):
    return 100 * (gain / trim.ratio(code) + offset_v - 2.5) / 2.5


def test_trim_mc_worst_errors_from_no_load_high_and_full_load_low(monkeypatch, capsys):
    valley = mismatch_sample({-40: -0.010, 85: -0.020}, {-40: 0.015, 85: 0.005}, gain=0.905)
    measure, points = fake_loop(valley, bursts=3)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert trim_bench.main(["trim_mc"]) == 0
    figures = printed(capsys, ["trim_code", "err_high_pct", "err_low_pct", "bursts_min"])
    code = int(figures["trim_code"])
    assert code == trim.choose(0.905, -0.012).code
    assert figures["err_high_pct"] == pytest.approx(error_at(code, 0.015, 0.905), abs=1e-4)
    assert figures["err_low_pct"] == pytest.approx(error_at(code, -0.020, 0.905), abs=1e-4)
    assert figures["bursts_min"] == 3
    extremes = {(point.vdd, point.temp, point.iload) for point in points if point.code == code}
    assert extremes == {(1.08, -40, 200e-6), (1.08, 85, 200e-6), (1.32, -40, 0.0), (1.32, 85, 0.0)}


def test_trim_mc_worst_errors_from_full_load_high_and_no_load_low(monkeypatch, capsys):
    # The order of the extremes is reversed, so a swapped max and min, or a swapped sign, gives other figures.
    valley = mismatch_sample({-40: 0.030, 85: -0.004}, {-40: 0.002, 85: -0.025})
    monkeypatch.setattr(closed_loop, "measure", fake_loop(valley)[0])
    assert trim_bench.main(["trim_mc"]) == 0
    figures = printed(capsys, ["trim_code", "err_high_pct", "err_low_pct"])
    code = int(figures["trim_code"])
    assert figures["err_high_pct"] == pytest.approx(error_at(code, 0.030), abs=1e-4)
    assert figures["err_low_pct"] == pytest.approx(error_at(code, -0.025), abs=1e-4)
    assert figures["err_high_pct"] > 0 > figures["err_low_pct"]


def test_trim_mc_fewest_bursts_over_every_full_load_point(monkeypatch, capsys):
    counts = iter([10, 12, 11, 1])

    def measure(point):
        figures = fake_loop(mismatch_sample({-40: 0.0, 85: 0.0}, {-40: 0.01, 85: 0.01}))[0](point)
        return figures | ({} if point.first_valley else {"bursts_n": next(counts)})

    monkeypatch.setattr(closed_loop, "measure", measure)
    assert trim_bench.main(["trim_mc"]) == 0
    assert printed(capsys, ["bursts_min"])["bursts_min"] == 1


def test_trim_mc_part_that_cannot_be_trimmed_fails(monkeypatch, capsys):
    # Garbled trim points (2.40 and 2.41 V) give no figure at all.
    def valley(code, vdd, temp, iload):
        return {8: 2.40, 24: 2.41}.get(code, 2.5)

    monkeypatch.setattr(closed_loop, "measure", fake_loop(valley)[0])
    assert trim_bench.main(["trim_mc"]) == 1
    captured = capsys.readouterr()
    assert "k = 0.0343" in captured.err and "err_high_pct" not in captured.out


def test_trim_tt_checks_the_chosen_code(monkeypatch, capsys):
    valley = mismatch_sample({}, {}, gain=0.897)
    measure, points = fake_loop(valley, bursts=13)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert trim_bench.main(["trim_tt"]) == 0
    figures = printed(capsys, ["trim_code", "vout_v", "bursts_min"])
    code = int(figures["trim_code"])
    assert figures["vout_v"] == pytest.approx(0.897 / trim.ratio(code) - 0.012, abs=1e-6)
    assert figures["bursts_min"] == 13
    assert [point.code for point in points] == [8, 24, code]
    assert {point.tstop for point in points} == {trim_bench.TEN_BURSTS_S}


def test_failed_simulation_fails_the_bench(corner, monkeypatch, capsys):
    def measure(point):
        raise ngspice.SimulationError("doAnalyses: TRAN:  Timestep too small; time = 2e-07")

    monkeypatch.setattr(closed_loop, "measure", measure)
    for bench in ("trim_tt", "trim_mc", "pretrim", "trim_range"):
        assert trim_bench.main([bench]) == 1
    assert "_pct =" not in capsys.readouterr().out


def test_trim_mc_no_load_starts_just_under_each_valley(monkeypatch, capsys):
    # The first no-load valley lies 10 mV above the predicted one, the second 2 mV under the first.
    predicted = trim.choose(0.9, -0.012).predicted_v
    code = trim.choose(0.9, -0.012).code
    first = predicted + 0.010 - (0.9 / trim.ratio(code))
    valley = mismatch_sample({-40: -0.004, 85: -0.008}, {-40: first, 85: first - 0.002})
    measure, points = fake_loop(valley)
    monkeypatch.setattr(closed_loop, "measure", measure)
    assert trim_bench.main(["trim_mc"]) == 0
    starts = [point.start_v for point in points if point.first_valley]
    assert starts == pytest.approx([predicted + 0.009, predicted + 0.012, predicted + 0.009])
    assert {point.tstop for point in points if point.first_valley} == {trim_bench.NO_LOAD_TSTOP_S}
    figures = printed(capsys, ["err_high_pct", "err_low_pct"])
    assert figures["err_high_pct"] == pytest.approx(trim_bench.error_pct(predicted + 0.010), abs=1e-4)
    assert figures["err_low_pct"] == pytest.approx(error_at(code, -0.008), abs=1e-4)


def test_trim_windows_compares_a_short_run_with_ten_bursts(corner, monkeypatch, capsys, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / name))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    points, folders = [], []

    def measure(point):
        points.append(point)
        folders.append(os.environ["SIGNOFF_DIR"])
        short = point.tstop == trim_bench.SHORT_S
        return {"vout_v": 2.4801 if short else 2.4772, "ripple_mv": 40.0, "efficiency_pct": 52.0, "pin_uw": 960.0,
                "bursts_n": 1 if short else 16}

    monkeypatch.setattr(closed_loop, "measure", measure)
    assert trim_bench.main(["trim_windows"]) == 0
    figures = printed(capsys, ["vout_short_v", "vout_long_v", "bursts_short", "bursts_long", "shift_mv"])
    assert figures == pytest.approx({"vout_short_v": 2.4801, "vout_long_v": 2.4772, "bursts_short": 1,
                                     "bursts_long": 16, "shift_mv": 2.9})
    assert [(point.code, point.iload, point.vdd, point.temp) for point in points] == [(16, 200e-6, 1.2, 27.0)] * 2
    assert [point.tstop for point in points] == [trim_bench.SHORT_S, trim_bench.TEN_BURSTS_S]
    assert folders == [str(tmp_path), str(tmp_path / "ten_bursts")] and os.environ["SIGNOFF_DIR"] == str(tmp_path)
