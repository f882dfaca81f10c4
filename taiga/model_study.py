# Trim-yield study and ripple records on the real-number model
import argparse
import dataclasses
import json
import statistics
import sys
import time
from pathlib import Path

from . import ngspice, rnm, trim

# Comparator offset sigma at the preamp input: the 9.5 mV three-sigma figure at tt of the CI run of f358cae
# (README), above the 2.18 to 2.60 mV sigmas of the salatch design note at the three corners.
OFFSET_SIGMA_V = 3.2e-3
# Relative divider ratio sigma: the largest three-sigma spread of the divider design note, 0.68% at ss_cold
RATIO_SIGMA = 0.68e-2 / 3
SEEDS = {"tt": 1, "ss_cold": 2, "ff_hot": 3}
LOADS = (0.0, 20e-6, 200e-6)
SUPPLIES = (1.08, 1.2, 1.32)
TRIM_VDD = 1.2
TRIM_LOAD = 200e-6
WINDOWS = {0.0: (1, 2), 20e-6: (1, 3), 200e-6: (2, 10)}
BARS_PCT = (1.0, 2.0)


@dataclasses.dataclass(frozen=True)
class Outcome:
    part: rnm.Part
    code: int
    predicted_pct: float
    high_pct: float
    low_pct: float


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
    Path(arguments.out).write_text(json.dumps(table, indent=1) + "\n")
    print(f"wrote {arguments.out}", flush=True)
    return 0


def study_corner(binary, corner_name, count, folder, pumps):
    corner = rnm.CORNERS[corner_name]
    pump = rnm.from_file(corner_name, pumps)
    parts = rnm.parts(count, SEEDS[corner_name], OFFSET_SIGMA_V, RATIO_SIGMA)
    write_parts(folder / f"{corner_name}_parts.txt", parts)
    print(f"{corner_name}: {count} parts, seed {SEEDS[corner_name]}, offset sigma {OFFSET_SIGMA_V * 1e3:g} mV, "
          f"ratio sigma {RATIO_SIGMA * 100:.3f}%", flush=True)

    # Measure at the forced codes and trim each part
    jobs = [point_job(point_name(part, code, TRIM_VDD, TRIM_LOAD), corner, pump, part, code, TRIM_VDD, TRIM_LOAD)
            for part in parts for code in trim.FORCED_CODES]
    measured = rnm.run(binary, jobs, folder, f"{corner_name}_trim")
    trims = {}
    for part in parts:
        values = {code: measured[point_name(part, code, TRIM_VDD, TRIM_LOAD)]["valley_v"]
                  for code in trim.FORCED_CODES}
        trims[part.number] = trim.trim(values.get)

    # VOUT over load and supply at the chosen code
    jobs = [point_job(point_name(part, trims[part.number].code, vdd, load), corner, pump, part,
                      trims[part.number].code, vdd, load)
            for part in parts for vdd in SUPPLIES for load in LOADS]
    figures = rnm.run(binary, jobs, folder, f"{corner_name}_trimmed")
    outcomes = []
    for part in parts:
        chosen = trims[part.number]
        errors = [100 * (figures[point_name(part, chosen.code, vdd, load)]["valley_v"] - trim.TARGET_V)
                  / trim.TARGET_V for vdd in SUPPLIES for load in LOADS]
        outcomes.append(Outcome(part, chosen.code, chosen.residual_pct, max(errors), min(errors)))
    lines = ["# part code predicted_pct high_pct low_pct"] + [
        f"{each.part.number} {each.code} {each.predicted_pct:.5f} {each.high_pct:.5f} {each.low_pct:.5f}"
        for each in outcomes]
    (folder / f"{corner_name}_outcomes.txt").write_text("\n".join(lines) + "\n")
    return outcomes


def trim_yield(arguments):
    binary = Path(arguments.model)
    folder = Path(arguments.out)
    folder.mkdir(parents=True, exist_ok=True)
    print(f"pump parameters from {arguments.pump}", flush=True)
    for corner_name in arguments.corners.split(","):
        start = time.monotonic()
        outcomes = study_corner(binary, corner_name, arguments.parts, folder, arguments.pump)
        highs = [each.high_pct for each in outcomes]
        lows = [each.low_pct for each in outcomes]
        codes = [each.code for each in outcomes]
        spread = (lambda values: statistics.pstdev(values) if len(values) > 1 else 0.0)
        found = yields(outcomes)
        print(f"{corner_name}: codes {min(codes)} to {max(codes)}, error after trim over load and supply "
              f"{min(lows):+.3f} to {max(highs):+.3f}%, 3 sigma high {statistics.fmean(highs) + 3 * spread(highs):+.3f}%, "
              f"3 sigma low {statistics.fmean(lows) - 3 * spread(lows):+.3f}%", flush=True)
        for bar, share in found.items():
            print(f"{corner_name}: yield within {bar:g}% = {share:.2f}% of {len(outcomes)} parts", flush=True)
        print(f"{corner_name}: {time.monotonic() - start:.1f} s", flush=True)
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
    print(f"pump parameters from {arguments.pump}", flush=True)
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
    return 0


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    study = commands.add_parser("trim-yield")
    study.add_argument("--parts", type=int, default=10000)
    study.add_argument("--corners", default="tt,ss_cold,ff_hot")
    study.add_argument("--model", required=True)
    study.add_argument("--out", required=True)
    study.add_argument("--pump", required=True, help="pump parameters of each corner, from the parameters command")
    study.set_defaults(run=trim_yield)
    records = commands.add_parser("ripple")
    records.add_argument("--us", type=int, default=1000)
    records.add_argument("--corners", default="tt,ss_cold,ff_hot")
    records.add_argument("--model", required=True)
    records.add_argument("--out", required=True)
    records.add_argument("--pump", required=True, help="pump parameters of each corner, from the parameters command")
    records.set_defaults(run=ripple)
    fits = commands.add_parser("parameters")
    fits.add_argument("--runs", required=True, help="the output folder of model_check's signoff sim run")
    fits.add_argument("--corners", default="tt,ss_cold,ff_hot")
    fits.add_argument("--out", required=True)
    fits.set_defaults(run=parameters)
    arguments = parser.parse_args()
    try:
        return arguments.run(arguments)
    except (rnm.ModelError, ValueError) as error:
        print(f"model_study: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
