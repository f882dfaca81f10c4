# Trim-yield study and ripple records on the real-number model
import argparse
import dataclasses
import json
import math
import statistics
import subprocess
import sys
import time
from pathlib import Path

from . import ngspice, rnm, trim

ROOT = Path(__file__).resolve().parent.parent

# Comparator offset sigma at the preamp input: the 9.5 mV three-sigma figure at tt of the CI run of f358cae
# (README), above the 2.18 to 2.60 mV sigmas of the salatch design note at the three corners.
OFFSET_SIGMA_V = 3.2e-3
# Relative divider ratio sigma: the largest three-sigma spread of the divider design note, 0.68% at ss_cold
RATIO_SIGMA = 0.68e-2 / 3
SEEDS = {"tt": 1, "ss_cold": 2, "ff_hot": 3}
TRIM_CORNER = "tt"
LOADS = (0.0, 20e-6, 200e-6)
SUPPLIES = (1.08, 1.2, 1.32)
TRIM_VDD = 1.2
TRIM_LOAD = 200e-6
WINDOWS = {0.0: (1, 2), 20e-6: (1, 3), 200e-6: (2, 10)}
BARS_PCT = (1.0, 2.0)
RIPPLE_AGREEMENT_PCT = 10.0


@dataclasses.dataclass(frozen=True)
class Outcome:
    part: rnm.Part
    code: int
    predicted_pct: float
    high_pct: float
    low_pct: float


def failed(part):
    """The outcome of a part that the trim procedure failed: it lies outside every bar."""
    return Outcome(part, None, math.nan, math.inf, -math.inf)


def point_job(name, corner, pump, part, code, vdd, load):
    settle, window = WINDOWS[load]
    return rnm.Job(name, 0, corner, pump, code=code, vdd=vdd, iload=load, ratio_error=part.ratio_error,
                   offset=part.offset, settle=settle, window=window)


def point_name(part, code, vdd, load):
    return f"p{part.number}_c{code}_{vdd:g}V_{load * 1e6:g}uA"


def yields(outcomes, bars=BARS_PCT):
    """Share of parts, in percent, whose every point lies within each bar."""
    if not outcomes:
        raise ValueError("no parts to judge")
    return {bar: 100 * sum(max(each.high_pct, -each.low_pct) <= bar for each in outcomes) / len(outcomes)
            for bar in bars}


def write_parts(path, parts):
    lines = ["# part offset_v ratio_error"] + [f"{part.number} {part.offset:.9g} {part.ratio_error:.9g}"
                                               for part in parts]
    Path(path).write_text("\n".join(lines) + "\n")


FITTED = {"N_eff": ("n_eff", 1.0), "C_CP": ("c_cp_pf", 1e-12), "R_FSL": ("r_fsl_kohm", 1e3),
          "Q_loss": ("q_loss_pc", 1e-12)}


def source_commit():
    """The checkout's commit, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short=7", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", str(ROOT), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise rnm.ModelError(f"can't read the commit of {ROOT}: {error}") from None
    return head + (" with uncommitted changes" if changes else "")


def parameters(arguments):
    """Collect the pump parameters that model_check fitted at each corner into one file."""
    table = {}
    for corner_name in arguments.corners.split(","):
        log = Path(arguments.runs) / "spec/model_check" / corner_name / "command.log"
        try:
            printed = ngspice.figures(log.read_text(), [name for name, _ in FITTED.values()])
        except (OSError, ngspice.SimulationError) as error:
            raise rnm.ModelError(f"no fitted parameters for {corner_name} in {log}: {error}") from None
        table[corner_name] = rnm.pump_parameters({key: printed[name] * scale
                                                  for key, (name, scale) in FITTED.items()})
        print(f"{corner_name}: " + ", ".join(f"{key} {value:.4g}" for key, value in table[corner_name].items()),
              flush=True)
    write_table(arguments, table, "fitted on")
    return 0


def write_table(arguments, corners, made):
    """Write a table of corners with the commit that it was made on and the runs that it read."""
    commit = arguments.commit or source_commit()
    document = {"commit": commit, "runs": str(arguments.runs), "corners": corners}
    Path(arguments.out).write_text(json.dumps(document, indent=1) + "\n")
    print(f"wrote {arguments.out}, {made} commit {commit}", flush=True)


def read_figure(runs, bench, run, figure):
    """One figure of one run of a signoff sim output folder, from a command bench's command.log or a deck's
    run.log."""
    folder = Path(runs) / "spec" / bench / run
    for name in ("command.log", "run.log"):
        log = folder / name
        if log.exists():
            try:
                return ngspice.figures(log.read_text(), [figure])[figure]
            except ngspice.SimulationError as error:
                raise rnm.ModelError(f"{log}: {error}") from None
    raise rnm.ModelError(f"no command.log or run.log in {folder}")


def drift(arguments):
    """Offset drift and ratio change of each mismatch sample from tt to each corner, from the comparator
    and divider benches run with the same samples at every corner, each corner in a folder of its own
    (signoff sim runs the samples at the one corner that --corner names)."""
    corners = {}
    for corner_name in arguments.corners.split(","):
        offsets, ratios = [], []
        for sample in range(1, arguments.samples + 1):
            offset = {name: 1e-3 * read_figure(Path(arguments.runs) / name, "comparator", f"{name}_sample_{sample}",
                                                 "offset_mv")
                      for name in ("tt", corner_name)}
            ratio = {name: read_figure(Path(arguments.runs) / name, "divider_lag", f"{name}_sample_{sample}", "ratio16")
                     for name in ("tt", corner_name)}
            offsets.append(offset[corner_name] - offset["tt"])
            ratios.append(ratio[corner_name] / ratio["tt"] - 1)
        corners[corner_name] = {"offset_mean_v": statistics.fmean(offsets), "offset_sigma_v": statistics.stdev(offsets),
                                "ratio_mean": statistics.fmean(ratios), "ratio_sigma": statistics.stdev(ratios),
                                "samples": arguments.samples}
        print(f"{corner_name}: offset drift from tt {1e3 * corners[corner_name]['offset_mean_v']:+.3f} mV mean, "
              f"{1e3 * corners[corner_name]['offset_sigma_v']:.3f} mV sigma; ratio change "
              f"{100 * corners[corner_name]['ratio_mean']:+.4f}% mean, {100 * corners[corner_name]['ratio_sigma']:.4f}% "
              f"sigma, over {arguments.samples} samples", flush=True)
    write_table(arguments, corners, "from runs on")
    return 0


def trim_parts(binary, parts, folder, pump):
    """Trim every part at tt, 27 C and 1.2 V, as at test. A part that the procedure refuses or fails has no trim."""
    tt = rnm.CORNERS[TRIM_CORNER]
    jobs = [point_job(point_name(part, code, TRIM_VDD, TRIM_LOAD), tt, pump, part, code, TRIM_VDD, TRIM_LOAD)
            for part in parts for code in trim.FORCED_CODES]
    measured = rnm.run(binary, jobs, folder, "trim")
    trims = {}
    for part in parts:
        values = {code: measured[point_name(part, code, TRIM_VDD, TRIM_LOAD)]["valley_v"]
                  for code in trim.FORCED_CODES}
        try:
            trims[part.number] = trim.trim(values.get)
        except ValueError as error:  # a refused fit (garbled readings) or trim.TrimError
            print(f"part {part.number}: {error}", flush=True)
            trims[part.number] = None
    return trims


def drifted(parts, corner_name, drifts, scale):
    """The parts at a corner: each one's own offset and ratio error, moved by a drift of its own."""
    if corner_name == TRIM_CORNER:
        return parts
    figures = drifts[corner_name]
    moves = rnm.parts(len(parts), SEEDS[corner_name], scale * figures["offset_sigma_v"], scale * figures["ratio_sigma"])
    return [rnm.Part(part.number, part.offset + figures["offset_mean_v"] + move.offset,
                     part.ratio_error + figures["ratio_mean"] + move.ratio_error)
            for part, move in zip(parts, moves)]


def judge_corner(binary, corner_name, parts, trims, folder, pump):
    """VOUT of every trimmed part over load and supply at a corner's parameters; a part that failed trim
    counts as lost."""
    corner = rnm.CORNERS[corner_name]
    trimmed = [part for part in parts if trims[part.number] is not None]
    jobs = [point_job(point_name(part, trims[part.number].code, vdd, load), corner, pump, part,
                      trims[part.number].code, vdd, load)
            for part in trimmed for vdd in SUPPLIES for load in LOADS]
    figures = rnm.run(binary, jobs, folder, f"{corner_name}_trimmed") if jobs else {}
    outcomes = []
    for part in parts:
        chosen = trims[part.number]
        if chosen is None:
            outcomes.append(failed(part))
            continue
        errors = [100 * (figures[point_name(part, chosen.code, vdd, load)]["valley_v"] - trim.TARGET_V)
                  / trim.TARGET_V for vdd in SUPPLIES for load in LOADS]
        outcomes.append(Outcome(part, chosen.code, chosen.residual_pct, max(errors), min(errors)))
    lines = ["# part offset_v ratio_error code predicted_pct high_pct low_pct"] + [
        f"{each.part.number} {each.part.offset:.9g} {each.part.ratio_error:.9g} "
        f"{'failed' if each.code is None else each.code} {each.predicted_pct:.5f} {each.high_pct:.5f} {each.low_pct:.5f}"
        for each in outcomes]
    (folder / f"{corner_name}_outcomes.txt").write_text("\n".join(lines) + "\n")
    return outcomes


def trim_yield(arguments):
    binary = Path(arguments.model)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"pump parameters from {arguments.pump} ({rnm.fitted_on(arguments.pump)})", flush=True)
    print(f"drift from {arguments.drift} ({rnm.fitted_on(arguments.drift)})", flush=True)
    drifts = rnm.read_table(arguments.drift)["corners"]
    scale = arguments.sigma_scale
    start = time.monotonic()
    parts = rnm.parts(arguments.parts, SEEDS[TRIM_CORNER], scale * OFFSET_SIGMA_V, scale * RATIO_SIGMA)
    write_parts(folder / "parts.txt", parts)
    print(f"{arguments.parts} parts, seed {SEEDS[TRIM_CORNER]}, offset sigma {scale * OFFSET_SIGMA_V * 1e3:g} mV, "
          f"ratio sigma {scale * RATIO_SIGMA * 100:.4f}% (sigmas scaled by {scale:g}), trimmed at {TRIM_CORNER}, "
          f"{TRIM_VDD:g} V and {TRIM_LOAD * 1e6:g} uA", flush=True)
    trims = trim_parts(binary, parts, folder, rnm.from_file(TRIM_CORNER, arguments.pump))
    for corner_name in arguments.corners.split(","):
        if corner_name != TRIM_CORNER and corner_name not in drifts:
            raise rnm.ModelError(f"{arguments.drift} has no drift for {corner_name}")
        outcomes = judge_corner(binary, corner_name, drifted(parts, corner_name, drifts, scale), trims, folder,
                                rnm.from_file(corner_name, arguments.pump))
        trimmed = [each for each in outcomes if each.code is not None]
        if not trimmed:
            raise rnm.ModelError(f"no part passed trim at {TRIM_CORNER}")
        highs = [each.high_pct for each in trimmed]
        lows = [each.low_pct for each in trimmed]
        codes = [each.code for each in trimmed]
        spread = (lambda values: statistics.pstdev(values) if len(values) > 1 else 0.0)
        found = yields(outcomes)
        print(f"{corner_name}: {len(outcomes) - len(trimmed)} of {len(outcomes)} parts failed trim; trimmed parts: "
              f"codes {min(codes)} to {max(codes)}, error after trim over load and supply "
              f"{min(lows):+.3f} to {max(highs):+.3f}%, 3 sigma high {statistics.fmean(highs) + 3 * spread(highs):+.3f}%, "
              f"3 sigma low {statistics.fmean(lows) - 3 * spread(lows):+.3f}%", flush=True)
        for bar, share in found.items():
            print(f"{corner_name}: yield within {bar:g}% = {share:.2f}% of {len(outcomes)} parts", flush=True)
    print(f"trim-yield study: {time.monotonic() - start:.1f} s", flush=True)
    return 0


def read_record(path):
    """Valley and peak of a ripple record of 'time_ns vout_before_v vout_after_v' lines."""
    valley, peak, count = float("inf"), float("-inf"), 0
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        words = line.split()
        try:
            _, before, after = (float(word) for word in words)
        except ValueError:
            raise rnm.ModelError(f"{path}:{number}: '{line}' is not three numbers") from None
        valley, peak, count = min(valley, before), max(peak, after), count + 1
    if count == 0:
        raise rnm.ModelError(f"{path} holds no transfers")
    return valley, peak, count


def ripple(arguments):
    binary = Path(arguments.model)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"pump parameters from {arguments.pump} ({rnm.fitted_on(arguments.pump)})", flush=True)
    jobs = [rnm.Job(f"ripple_{name}_burst2_{mode}", 1, rnm.CORNERS[name], rnm.from_file(name, arguments.pump),
                    burst2=mode,
                    iload=200e-6, settle=5, window=arguments.us)
            for name in arguments.corners.split(",") for mode in (0, 1)]
    start = time.monotonic()
    figures = rnm.run(binary, jobs, folder, "ripple", records=f"{folder.resolve()}/")
    for job in jobs:
        record = folder / f"{job.name}.txt"
        valley, peak, count = read_record(record)
        found = figures[job.name]
        if abs(valley - found["valley_v"]) > 1e-6 or abs(peak - found["peak_v"]) > 1e-6:
            raise rnm.ModelError(f"{record} does not agree with the model's own valley and peak")
        print(f"{job.corner.name}, BURST2 {'high' if job.burst2 else 'low'}, {arguments.us} us at 200 uA: "
              f"ripple {found['ripple_mv']:.2f} mV, valley {valley:.5f} V, peak {peak:.5f} V, {count} transfers, "
              f"bursts of {found['shortest_n']:.0f} to {found['longest_n']:.0f} cycles, "
              f"{found['stale_n']:.0f} stale cycles ({record})", flush=True)
    print(f"ripple records: {time.monotonic() - start:.1f} s", flush=True)
    if arguments.transistors:
        compare_ripple(jobs, figures, arguments.transistors)
    return 0


def compare_ripple(jobs, figures, runs):
    """Set the model's ripple beside reg200's run of the same corner and BURST2 mode."""
    print(f"reg200 ripple from {runs}", flush=True)
    apart = []
    for job in jobs:
        run = job.corner.name + ("_burst2_1" if job.burst2 else "")
        transistors = read_figure(runs, "reg200", run, "ripple_mv")
        model = figures[job.name]["ripple_mv"]
        difference = 100 * (model - transistors) / transistors
        print(f"{run}: ripple {model:.2f} mV on the model, {transistors:.2f} mV on the transistors, "
              f"{difference:+.1f}%", flush=True)
        if abs(difference) > RIPPLE_AGREEMENT_PCT:
            apart.append(run)
    print(f"model ripple beyond {RIPPLE_AGREEMENT_PCT:g}% of reg200: {', '.join(apart) if apart else 'none'}",
          flush=True)
    return apart


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    study = commands.add_parser("trim-yield")
    study.add_argument("--parts", type=int, default=10000)
    study.add_argument("--corners", default="tt,ss_cold,ff_hot")
    study.add_argument("--model", required=True)
    study.add_argument("--out", required=True)
    study.add_argument("--pump", required=True, help="pump parameters of each corner, from the parameters command")
    study.add_argument("--drift", required=True, help="offset drift and ratio change of each corner, from the "
                       "drift command")
    study.add_argument("--sigma-scale", type=float, default=1.0, help="scale every mismatch and drift sigma")
    study.set_defaults(run=trim_yield)
    changes = commands.add_parser("drift")
    changes.add_argument("--runs", required=True, help="a folder that holds, for each corner, a signoff sim output "
                         "folder named after it with the comparator and divider_lag samples")
    changes.add_argument("--corners", default="ss_cold,ff_hot")
    changes.add_argument("--samples", type=int, default=10)
    changes.add_argument("--out", required=True)
    changes.add_argument("--commit", help="the commit to write into the table (default: the checkout's own)")
    changes.set_defaults(run=drift)
    records = commands.add_parser("ripple")
    records.add_argument("--us", type=int, default=1000)
    records.add_argument("--corners", default="tt,ss_cold,ff_hot")
    records.add_argument("--model", required=True)
    records.add_argument("--out", required=True)
    records.add_argument("--pump", required=True, help="pump parameters of each corner, from the parameters command")
    records.add_argument("--transistors", help="a signoff output folder with reg200's runs, to compare with")
    records.set_defaults(run=ripple)
    fits = commands.add_parser("parameters")
    fits.add_argument("--runs", required=True, help="the output folder of model_check's signoff sim run")
    fits.add_argument("--corners", default="tt,ss_cold,ff_hot")
    fits.add_argument("--out", required=True)
    fits.add_argument("--commit", help="the commit to write into the table (default: the checkout's own)")
    fits.set_defaults(run=parameters)
    arguments = parser.parse_args()
    try:
        return arguments.run(arguments)
    except (rnm.ModelError, ValueError) as error:
        print(f"model_study: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
