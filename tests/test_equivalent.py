# Equivalent model fit and model_check bench
import dataclasses
import math
import re
from pathlib import Path

import pytest

from taiga import equivalent, model_check, ngspice

PUMP = equivalent.Model(n_eff=1.93, c_cp=27e-12, r_fsl=1.1e3, q_loss=0.9e-12)


def synthetic(model=PUMP, held=(2.0, 2.25, 2.7), frequencies=(50e6, 25e6)):
    points = []
    for count, (vout, frequency) in enumerate((v, f) for f in frequencies for v in held):
        vdd = 1.2 - 0.001 * count
        points.append(equivalent.Point(vout, frequency, vdd, model.iout(vout, frequency, vdd),
                                       model.iin(vout, frequency, vdd)))
    return points


def test_fit_recovers_a_synthetic_pump():
    print("fitting six points made from known parameters")
    fitted = equivalent.fit(synthetic())
    assert fitted.n_eff == pytest.approx(1.93, rel=1e-9)
    assert fitted.c_cp == pytest.approx(27e-12, rel=1e-9)
    assert fitted.r_fsl == pytest.approx(1.1e3, rel=1e-9)
    assert fitted.q_loss == pytest.approx(0.9e-12, rel=1e-9)


def test_model_equations_by_hand():
    assert PUMP.r_ssl(50e6) == pytest.approx(1.93 / (50e6 * 27e-12))
    assert PUMP.r_cp(50e6) == pytest.approx(math.hypot(1429.6296, 1100), rel=1e-6)
    iout = (2.93 * 1.2 - 2.5) / PUMP.r_cp(50e6)
    assert PUMP.iout(2.5, 50e6, 1.2) == pytest.approx(iout)
    assert PUMP.iin(2.5, 50e6, 1.2) == pytest.approx(2.93 * iout + 45e-6)
    assert PUMP.g_in(50e6, 1.2) == pytest.approx(37.5e-6)
    assert PUMP.vout(iout, 50e6, 1.2) == pytest.approx(2.5)


def test_slower_clock_raises_only_the_slow_switching_part():
    assert PUMP.r_ssl(25e6) == pytest.approx(2 * PUMP.r_ssl(50e6))
    assert PUMP.r_cp(25e6) ** 2 - PUMP.r_cp(50e6) ** 2 == pytest.approx(3 * PUMP.r_ssl(50e6) ** 2)


def test_drawn_c_cp_of_equal_and_unequal_pairs():
    equal = equivalent.drawn_c_cp(2.0, [(12e-12, 16e-12), (12e-12, 16e-12)])
    assert equal == pytest.approx(2.0 * 2 * 12 * 16 / 28 * 1e-12)
    assert 2.0 / (50e6 * equal) == pytest.approx((1 / 12e-12 + 1 / 16e-12) / (2 * 50e6))
    opened = equivalent.drawn_c_cp(2.0, [(8e-12, 16e-12), (12e-12, 16e-12)])
    assert opened == pytest.approx(2.0 * (8 * 16 / 24 + 12 * 16 / 28) * 1e-12)
    with pytest.raises(ValueError, match="no capacitance"):
        equivalent.drawn_c_cp(2.0, [(0.0, 16e-12)])


@pytest.mark.parametrize("field, value, message", [
    ("iout", math.nan, "iout is nan"),
    ("iin", None, "iin is None"),
    ("iout", -50e-6, "does not flow out of the pump"),
    ("iin", 10e-6, "is not above the output current"),
])
def test_broken_point_is_named(field, value, message):
    points = synthetic()
    points[1] = dataclasses.replace(points[1], **{field: value})
    with pytest.raises(equivalent.PointError, match=f"point 2.25 V at 50 MHz: .*{message}"):
        equivalent.fit(points)


def test_too_few_points_fail():
    with pytest.raises(equivalent.FitError, match="two frequencies"):
        equivalent.fit(synthetic(frequencies=(50e6,)))
    points = [point for point in synthetic() if not (point.frequency == 25e6 and point.vout > 2.0)]
    with pytest.raises(equivalent.FitError, match="at 25 MHz needs two held voltages"):
        equivalent.fit(points)


def test_resistance_falling_with_a_slower_clock_fails():
    swapped = [dataclasses.replace(point, frequency=75e6 - point.frequency) for point in synthetic()]
    with pytest.raises(equivalent.FitError, match="does not rise as the clock slows"):
        equivalent.fit(swapped)


def fake_log(peaks, drop=None, garble=None, drift=0.0):
    lines = []
    for index, level in enumerate(model_check.levels(model_check.CYCLES[50e6])):
        iout = 400e-6 - 100e-6 * index
        values = {f"iout_{index}": iout, f"early_{index}": iout * (1 - drift / 200),
                  f"late_{index}": iout * (1 + drift / 200), f"isup_{index}": -1.3e-3, f"vdd_{index}": 1.199}
        values |= {f"peak_{index}_{number}": peak for number, peak in enumerate(peaks)}
        for name, value in values.items():
            if name == drop:
                continue
            lines.append(f"{name} = {'garbled' if name == garble else f'{value:.6e}'}")
    return "\n".join(lines) + "\n"


class Bench:
    log = ""


@pytest.fixture
def bench(tmp_path, monkeypatch):
    fixture = Bench()
    fixture.header = tmp_path / "header.spice"
    monkeypatch.setattr(model_check.ngspice, "run_log_retrying", lambda runs, folder: (fixture.log, runs[0][2]))
    return fixture


def points(bench, tmp_path, watched):
    return model_check.points_at(50e6, bench.header, tmp_path / "cells.spice", tmp_path, watched,
                                 model_check.CYCLES[50e6])


@pytest.mark.parametrize("peaks, node", [([2.9, 3.1], "xcore.x2"), ([3.1, 2.9], "xcore.x1")])
def test_points_take_the_highest_node_in_either_order(bench, tmp_path, peaks, node):
    bench.log = fake_log(peaks)
    found = points(bench, tmp_path, ["xcore.x1", "xcore.x2"])
    assert [point.vout for point, _ in found] == [2.0, 2.25, 2.5, 2.7]
    assert found[0][0].iin == pytest.approx(1.3e-3)
    assert found[1][0].iout == pytest.approx(300e-6)
    assert all(point.vmax == pytest.approx(3.1) and where == node for point, where in found)


def test_missing_or_garbled_measurement_fails(bench, tmp_path):
    bench.log = fake_log([3.0], drop="iout_2")
    with pytest.raises(ngspice.SimulationError, match="no value for iout_2"):
        points(bench, tmp_path, ["vout"])
    bench.log = fake_log([3.0], garble="vdd_1")
    with pytest.raises(ngspice.SimulationError, match="no finite value for vdd_1"):
        points(bench, tmp_path, ["vout"])


@pytest.mark.parametrize("drift", [1.5, -1.5])
def test_unsettled_point_fails(bench, tmp_path, drift):
    bench.log = fake_log([3.0], drift=drift)
    with pytest.raises(equivalent.PointError, match="point 2.00 V at 50 MHz has not settled: .*" + re.escape(f"moved {drift:+.2f}% across")):
        points(bench, tmp_path, ["vout"])
    bench.log = fake_log([3.0], drift=drift / 2)
    assert len(points(bench, tmp_path, ["vout"])) == 4


def test_output_current_into_the_pump_fails_with_the_point_named(bench, tmp_path):
    bench.log = fake_log([3.0]).replace("iout_3 = 1.000000e-04", "iout_3 = -1.000000e-04")
    with pytest.raises(equivalent.PointError, match="point 2.70 V at 50 MHz"):
        points(bench, tmp_path, ["vout"])


def test_deck_averages_whole_cycles_and_never_holds_3_volts(tmp_path):
    text = model_check.deck_text(25e6, tmp_path / "h.spice", tmp_path / "n.spice", ["vout", "xcore.x2"],
                                 model_check.Cycles(first=12, settle=6, average=6))
    assert ".param period=4.000000e-08" in text
    assert "meas tran iout_0 avg i(vhold) from=4.803000e-07 to=7.203000e-07" in text
    assert "meas tran peak_3_1 max v(xcore.x2) from=" in text
    assert "pwl(0 2.0 " in text and " 2.7)" in text and " 3.0" not in text
    assert ".include ../spice" not in text and "cw_pla1 pla1 VSS 10f" in text


@pytest.mark.parametrize("scale, signed", [(1 / 1.05, 5.0), (1 / 0.95, -5.0)])
def test_report_prints_the_held_out_error_as_a_magnitude(capsys, scale, signed):
    points = synthetic(held=(2.0, 2.25, 2.5, 2.7))
    points = [dataclasses.replace(point, iout=point.iout * scale, vmax=2.9 + point.vout / 10)
              if point.vout == 2.5 and point.frequency == 50e6 else dataclasses.replace(point, vmax=2.9)
              for point in points]
    model = equivalent.fit([point for point in points if point.vout in model_check.FIT_V])
    highest = (max(points, key=lambda point: point.vmax), "xcore.x2")
    drawn = [(12e-12, 16e-12), (12e-12, 16e-12)]
    assert model_check.report(model, points, highest, drawn) == pytest.approx(signed)
    out = capsys.readouterr().out
    assert f"error_signed_pct = {signed:.3f}" in out
    assert "error_pct = 5.000" in out
    assert "vnode_max_v = 3.1500" in out and "highest node: xcore.x2 at 2.50 V at 50 MHz" in out
    exact = model.c_cp_exact(50e6, 25e6)
    assert f"c_cp_error_pct = {100 * (exact / (model.n_eff * 2 * 12e-12 * 16 / 28) - 1):.3f}" in out
    assert f"r_cp_kohm = {PUMP.r_cp(50e6) / 1e3:.5f}" in out and "q_loss_pc = 0.90000" in out and "g_in_us = " in out


def test_exact_c_cp_recovers_the_pump_behind_two_resistances():
    print("fitting the exact output resistance at 50 and 25 MHz")
    per_delta, c_prime, n_eff = 450.0, 27e-12, 1.9
    exact = {f: per_delta * (x := 1 / (f * per_delta * c_prime)) * (2 / math.tanh(x) + 1 / math.sinh(x))
             for f in (50e6, 25e6)}
    slow = math.sqrt((exact[25e6] ** 2 - exact[50e6] ** 2) / 3)
    model = equivalent.Model(n_eff, n_eff / (50e6 * slow), math.sqrt(exact[50e6] ** 2 - slow ** 2), 0.0)
    assert model.r_cp(25e6) == pytest.approx(exact[25e6])
    assert model.c_cp_exact(50e6, 25e6) == pytest.approx(n_eff / 2 * c_prime, rel=1e-6)
    assert model.c_cp > 1.02 * model.c_cp_exact(50e6, 25e6)


def test_exact_c_cp_refuses_a_resistance_that_falls_with_the_clock():
    model = equivalent.Model(2.0, 28e-12, 1.2e3, 0.0)
    with pytest.raises(equivalent.FitError, match="can't give"):
        model.c_cp_exact(25e6, 50e6)
