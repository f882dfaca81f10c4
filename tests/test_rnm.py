# Real-number model tests
import argparse
import json
import math
import shutil
import subprocess

import pytest

from taiga import ctrl_tb, model_study, rnm

PUMP = {"N_eff": 2.0, "C_CP": 27e-12, "R_FSL": 1200.0, "Q_loss": 1e-12}


# Parts generator

def test_parts_repeat_for_a_fixed_seed():
    first = rnm.parts(5, 1, 3.2e-3, 0.68e-2 / 3)
    assert first == rnm.parts(5, 1, 3.2e-3, 0.68e-2 / 3)
    assert first[0].offset == pytest.approx(0.004122191210097482, rel=1e-12)
    assert first[0].ratio_error == pytest.approx(0.003285410046386147, rel=1e-12)
    assert [part.number for part in first] == [0, 1, 2, 3, 4]


def test_parts_differ_between_seeds():
    assert rnm.parts(5, 1, 3.2e-3, 0.00227) != rnm.parts(5, 2, 3.2e-3, 0.00227)


def test_parts_have_the_sigmas_asked_for():
    drawn = rnm.parts(20000, 7, 3.2e-3, 0.00227)
    offsets = [part.offset for part in drawn]
    ratios = [part.ratio_error for part in drawn]
    assert math.sqrt(sum(value ** 2 for value in offsets) / len(offsets)) == pytest.approx(3.2e-3, rel=0.03)
    assert math.sqrt(sum(value ** 2 for value in ratios) / len(ratios)) == pytest.approx(0.00227, rel=0.03)
    assert abs(sum(offsets) / len(offsets)) < 1e-4


def test_parts_need_a_count():
    with pytest.raises(ValueError):
        rnm.parts(0, 1, 3.2e-3, 0.00227)


# Result file reader

GOOD = "reg0 valley_v 2.4996\nreg0 ripple_mv 22.9\nreg20 valley_v 2.4984\nend jobs 2\n"


def test_results_are_read_by_job(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text(GOOD)
    results = rnm.read_results(path, ["reg0", "reg20"])
    assert results == {"reg0": {"valley_v": 2.4996, "ripple_mv": 22.9}, "reg20": {"valley_v": 2.4984}}


@pytest.mark.parametrize("text, message", [
    ("reg0 valley_v\nend jobs 1\n", "not 'name figure value'"),
    ("reg0 valley_v 2.49 V\nend jobs 1\n", "not 'name figure value'"),
    ("reg0 valley_v 2,4996\nend jobs 1\n", "not a number"),
    ("reg0 valley_v nan\nend jobs 1\n", "not finite"),
    ("reg0 valley_v 2.4996\n", "no end line"),
    ("reg0 valley_v 2.4996\nend jobs 2\n", "not 1"),
    ("reg0 timeout 1\nend jobs 1\n", "reported timeout"),
    ("reg0 valley_v 2.4996\nend jobs 1\nreg0 peak_v 2.52\n", "after the end line"),
])
def test_garbled_results_fail(tmp_path, text, message):
    path = tmp_path / "results.txt"
    path.write_text(text)
    with pytest.raises(rnm.ModelError, match=message):
        rnm.read_results(path, ["reg0"])


def test_missing_job_fails(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text("reg0 valley_v 2.4996\nend jobs 2\n")
    with pytest.raises(rnm.ModelError, match="no figures for reg20"):
        rnm.read_results(path, ["reg0", "reg20"])


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(rnm.ModelError, match="can't read"):
        rnm.read_results(tmp_path / "none.txt")


# Pump parameters

def test_output_resistance_from_the_two_limits():
    pump = rnm.pump_parameters(PUMP)
    assert pump["R_CP"] == pytest.approx(math.hypot(2.0 / (50e6 * 27e-12), 1200.0))
    assert pump["R_CP"] == pytest.approx(1906.5, abs=0.1)


def test_fast_switching_limit_from_r_cp():
    given = {key: value for key, value in PUMP.items() if key != "R_FSL"} | {"R_CP": 1906.5118}
    assert rnm.pump_parameters(given)["R_FSL"] == pytest.approx(1200.0, abs=0.01)


@pytest.mark.parametrize("change, message", [
    ({"N_eff": None}, "no N_eff"),
    ({"C_CP": "27p"}, "not a number"),
    ({"C_CP": 27.0}, "outside"),
    ({"R_FSL": None, "R_CP": 1000.0}, "below the slow-switching limit"),
    ({"R_FSL": None}, "no R_CP and no R_FSL"),
])
def test_bad_pump_parameters_fail(change, message):
    values = dict(PUMP)
    for key, value in change.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    with pytest.raises(rnm.ModelError, match=message):
        rnm.pump_parameters(values)


def test_first_cut_file_holds_every_corner():
    table = json.loads(rnm.FIRST_CUT.read_text())
    for corner in rnm.CORNERS:
        assert rnm.first_cut(corner)["N_eff"] == table[corner]["N_eff"]


def test_job_line_has_every_field():
    job = rnm.Job("reg0", 0, rnm.CORNERS["tt"], rnm.pump_parameters(PUMP))
    assert len(job.line().split()) == 20
    with pytest.raises(rnm.ModelError):
        rnm.Job("reg 0", 0, rnm.CORNERS["tt"], rnm.pump_parameters(PUMP)).line()


# Study and bench judgements

def outcome(high, low):
    return model_study.Outcome(rnm.Part(0, 0.0, 0.0), 16, 0.0, high, low)


@pytest.mark.parametrize("order", [1, -1])
def test_yield_counts_the_worst_point_of_each_part(order):
    outcomes = [outcome(0.5, -0.2), outcome(0.3, -1.5), outcome(2.5, 0.1)][::order]
    assert model_study.yields(outcomes) == {1.0: pytest.approx(100 / 3), 2.0: pytest.approx(200 / 3)}


def test_a_part_that_fails_trim_counts_as_lost(monkeypatch, tmp_path):
    parts = [rnm.Part(0, 0.0, 0.0), rnm.Part(1, 0.0, 0.0)]
    # part 0 reads the nominal divider's pair; part 1 reads 2.40 and 2.41 V, a fit that the procedure refuses
    valleys = {(0, 8): 2.3758, (0, 24): 2.6379, (1, 8): 2.40, (1, 24): 2.41}

    def run(binary, jobs, folder, name):
        figures = {}
        for job in jobs:
            number, code = (int(word[1:]) for word in job.name.split("_")[:2])
            figures[job.name] = {"valley_v": valleys[number, code]}
        return figures

    monkeypatch.setattr(rnm, "run", run)
    trims = model_study.trim_parts("model", parts, tmp_path, rnm.pump_parameters(PUMP))
    assert trims[0] is not None and trims[1] is None
    judged = [outcome(0.5, -0.2), model_study.failed(parts[1])]
    assert model_study.yields(judged) == {1.0: pytest.approx(50.0), 2.0: pytest.approx(50.0)}


def test_record_reader(tmp_path):
    path = tmp_path / "record.txt"
    path.write_text("# time_ns vout_before_v vout_after_v\n12.15 2.4870 2.4990\n22.15 2.4990 2.5120\n")
    assert model_study.read_record(path) == (2.487, 2.512, 2)
    path.write_text("12.15 2.4870\n")
    with pytest.raises(rnm.ModelError, match="not three numbers"):
        model_study.read_record(path)


def passing_results():
    corner = rnm.CORNERS["tt"]
    results = {
        "reg0": {"valley_v": 2.4996}, "reg20": {"valley_v": 2.4984},
        "reg200": {"valley_v": 2.4873, "shortest_n": 1, "stale_n": 0},
        "reg200_burst2": {"shortest_n": 2, "longest_n": 2, "stale_n": 0},
        "reset": {}, "stop": {},
        "held": {"iout_ua": 577.0, "iin_ua": 3 * 577.0 + 50.0, "transfers_n": 40, "cycles_n": 20},
    }
    for stage in ("powerup", "burst_reset"):
        results["reset"] |= {f"{stage}_en_high_n": 0, f"{stage}_pre_low_n": 0, f"{stage}_pumped_n": 0,
                             f"{stage}_precharge_cycles": 32}
    results["reset"]["burst_reset_resume_cycles"] = 1
    for level in ("low", "high"):
        slope = -(200e-6 + 2.3 / corner.r_div) / rnm.C_OUT * 1e-6
        results["stop"] |= {f"stop_{level}_transfers_n": 0, f"stop_{level}_slope_v_per_us": slope,
                            f"stop_{level}_vout_mid_v": 2.3, f"stop_{level}_resume_cycles": 1}
    return corner, results


# First-cut pump at 1.2 V and VOUT 2.5 V: (3.6 - 2.5) V / 1906.5 Ohm = 577.0 uA out, 3 x 577.0 + 50 uA in
FIRST_CUT_PUMP = rnm.pump_parameters(PUMP)


def test_bench_checks_pass_on_good_figures():
    corner, results = passing_results()
    found = ctrl_tb.checks(results, corner, FIRST_CUT_PUMP)
    assert all(check.passed for check in found), [check.line() for check in found if not check.passed]
    assert len(found) == 26


@pytest.mark.parametrize("job, name, factor", [
    ("stop", "stop_low_slope_v_per_us", -1.0),
    ("stop", "stop_high_slope_v_per_us", 2.0),
    ("reg200", "valley_v", 1.01),
    ("reset", "powerup_precharge_cycles", 31 / 32),
    ("reg200_burst2", "shortest_n", 0.5),
    ("reg200_burst2", "longest_n", 1.5),
    ("held", "iout_ua", 2.0),
    ("held", "iout_ua", 0.985),
    ("held", "iin_ua", 1.015),
    ("held", "transfers_n", 0.5),
])
def test_bench_checks_catch_a_wrong_figure(job, name, factor):
    corner, results = passing_results()
    results[job][name] *= factor
    failed = [check for check in ctrl_tb.checks(results, corner, FIRST_CUT_PUMP) if not check.passed]
    assert len(failed) == 1


def test_bench_checks_fail_on_a_missing_figure():
    corner, results = passing_results()
    del results["reset"]["burst_reset_pumped_n"]
    with pytest.raises(rnm.ModelError, match="burst_reset_pumped_n"):
        ctrl_tb.checks(results, corner, FIRST_CUT_PUMP)


# The model itself, in Verilator

@pytest.fixture(scope="module")
def model(tmp_path_factory):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on the path")
    return rnm.build(tmp_path_factory.mktemp("model"))


def test_offset_moves_the_no_load_valley_by_offset_over_ratio(model, tmp_path):
    pump = rnm.pump_parameters(PUMP)
    tt = rnm.CORNERS["tt"]
    jobs = [rnm.Job(name, 0, tt, pump, iload=0.0, offset=offset, settle=1, window=2)
            for name, offset in (("centred", 0.0), ("high", 3.6e-3))]
    results = rnm.run(model, jobs, tmp_path, "offset")
    assert results["centred"]["valley_v"] == pytest.approx(2.5, abs=1e-3)
    shift = results["high"]["valley_v"] - results["centred"]["valley_v"]
    assert shift == pytest.approx(3.6e-3 / 0.36, abs=0.5e-3)


def test_held_output_gives_the_first_cut_pump_current(model, tmp_path):
    tt = rnm.CORNERS["tt"]
    jobs = [rnm.Job("held", 4, tt, FIRST_CUT_PUMP, code=31, start_v=2.5, settle=2, window=20)]
    held = rnm.run(model, jobs, tmp_path, "held")["held"]
    assert FIRST_CUT_PUMP["R_CP"] == pytest.approx(1906.5, abs=0.1)
    assert held["iout_ua"] == pytest.approx(577.0, abs=0.1)
    assert held["iin_ua"] == pytest.approx(3 * 577.0 + 1e-12 * 50e6 * 1e6, abs=0.3)
    assert held["transfers_n"] == 40 and held["cycles_n"] == 20


def test_model_stops_on_a_garbled_job(model, tmp_path):
    (tmp_path / "jobs.txt").write_text("reg0 0 16 0 1.2 x\n")
    subprocess.run([str(model), f"+jobs={tmp_path / 'jobs.txt'}", f"+results={tmp_path / 'out.txt'}"],
                   capture_output=True, text=True)
    with pytest.raises(rnm.ModelError):
        rnm.read_results(tmp_path / "out.txt", ["reg0"])


# Fitted parameters collected from model_check runs

def write_fit_log(folder, corner, lines):
    log = folder / "spec/model_check" / corner / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("\n".join(lines) + "\n")


def test_parameters_file_takes_each_corner_in_si_units(tmp_path):
    write_fit_log(tmp_path, "tt", ["n_eff = 2.1", "c_cp_pf = 26.5", "r_fsl_kohm = 1.2", "q_loss_pc = 8.5"])
    write_fit_log(tmp_path, "ff_hot", ["n_eff = 1.9", "c_cp_pf = 30", "r_fsl_kohm = 0.9", "q_loss_pc = 9"])
    out = tmp_path / "parameters.json"
    arguments = argparse.Namespace(runs=str(tmp_path), corners="tt,ff_hot", out=str(out), commit=None)
    assert model_study.parameters(arguments) == 0
    tt = rnm.from_file("tt", out)
    assert tt["C_CP"] == pytest.approx(26.5e-12) and tt["R_FSL"] == pytest.approx(1200)
    assert tt["Q_loss"] == pytest.approx(8.5e-12) and rnm.from_file("ff_hot", out)["N_eff"] == pytest.approx(1.9)
    assert rnm.fitted_on(out).startswith(f"commit {model_study.source_commit()},")


def test_parameters_file_without_its_commit_is_refused(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps({"tt": PUMP}))
    with pytest.raises(rnm.ModelError, match="commit"):
        rnm.from_file("tt", path)
    path.write_text(json.dumps({"commit": "abc1234", "corners": {"tt": PUMP}}))
    assert rnm.from_file("tt", path)["N_eff"] == pytest.approx(PUMP["N_eff"])
    with pytest.raises(rnm.ModelError, match="ff_hot"):
        rnm.from_file("ff_hot", path)


def test_parameters_file_refuses_a_log_without_a_parameter(tmp_path):
    write_fit_log(tmp_path, "tt", ["n_eff = 2.1", "c_cp_pf = 26.5", "q_loss_pc = 8.5"])
    arguments = argparse.Namespace(runs=str(tmp_path), corners="tt", out=str(tmp_path / "p.json"), commit="abc1234")
    with pytest.raises(rnm.ModelError, match="r_fsl_kohm"):
        model_study.parameters(arguments)


# Offset drift and ratio change from the mismatch benches

def write_sample_logs(folder, corner, sample, offset_mv, ratio16):
    for bench, log, line in (("comparator", "command.log", f"offset_mv = {offset_mv}"),
                             ("divider_lag", "run.log", f"ratio16 = {ratio16}")):
        path = folder / corner / "spec" / bench / f"{corner}_sample_{sample}" / log
        path.parent.mkdir(parents=True)
        path.write_text(line + "\n")


def test_drift_pairs_each_sample_with_itself_at_tt(tmp_path):
    for sample, (tt_mv, hot_mv) in enumerate(((1.0, 1.5), (-2.0, -1.0), (0.5, 1.0)), 1):
        write_sample_logs(tmp_path, "tt", sample, tt_mv, 0.36)
        write_sample_logs(tmp_path, "ff_hot", sample, hot_mv, 0.36 * (1 + 1e-3 * sample))
    out = tmp_path / "drift.json"
    arguments = argparse.Namespace(runs=str(tmp_path), corners="ff_hot", samples=3, out=str(out), commit="abc1234")
    assert model_study.drift(arguments) == 0
    hot = rnm.read_table(out)["corners"]["ff_hot"]
    assert hot["offset_mean_v"] == pytest.approx(2e-3 / 3)
    assert hot["offset_sigma_v"] == pytest.approx(0.2887e-3, rel=1e-3)
    assert hot["ratio_mean"] == pytest.approx(2e-3) and hot["ratio_sigma"] == pytest.approx(1e-3)


def test_drift_refuses_a_missing_sample(tmp_path):
    write_sample_logs(tmp_path, "tt", 1, 1.0, 0.36)
    arguments = argparse.Namespace(runs=str(tmp_path), corners="ff_hot", samples=1, out=str(tmp_path / "d.json"),
                                   commit="abc1234")
    with pytest.raises(rnm.ModelError, match="ff_hot_sample_1"):
        model_study.drift(arguments)


def test_drifted_parts_keep_their_own_mismatch_and_move_at_other_corners():
    parts = rnm.parts(2000, 1, 3.2e-3, 0.002)
    drifts = {"ss_cold": {"offset_mean_v": 1e-3, "offset_sigma_v": 0.5e-3, "ratio_mean": 0.0, "ratio_sigma": 1e-4}}
    assert model_study.drifted(parts, "tt", drifts, 1.0) == parts
    moved = model_study.drifted(parts, "ss_cold", drifts, 1.0)
    shifts = [after.offset - before.offset for before, after in zip(parts, moved)]
    assert sum(shifts) / len(shifts) == pytest.approx(1e-3, abs=0.05e-3)
    assert max(shifts) - min(shifts) > 2e-3
    still = model_study.drifted(parts, "ss_cold", drifts, 0.0)
    assert all(after.offset - before.offset == pytest.approx(1e-3) for before, after in zip(parts, still))


def test_model_ripple_is_set_beside_reg200_and_a_gap_is_named(tmp_path):
    for run, ripple_mv in (("tt", 34.3), ("tt_burst2_1", 36.2)):
        log = tmp_path / "spec/reg200" / run / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"ripple_mv = {ripple_mv}\n")
    jobs = [rnm.Job(f"ripple_tt_burst2_{mode}", 1, rnm.CORNERS["tt"], FIRST_CUT_PUMP, burst2=mode) for mode in (0, 1)]
    figures = {"ripple_tt_burst2_0": {"ripple_mv": 37.0}, "ripple_tt_burst2_1": {"ripple_mv": 41.3}}
    assert model_study.compare_ripple(jobs, figures, tmp_path) == ["tt_burst2_1"]
    with pytest.raises(rnm.ModelError, match="ss_cold"):
        model_study.compare_ripple([rnm.Job("ripple_ss_cold_burst2_0", 1, rnm.CORNERS["ss_cold"], FIRST_CUT_PUMP)],
                                   {"ripple_ss_cold_burst2_0": {"ripple_mv": 20.0}}, tmp_path)
