# Controller flow bench: OpenROAD flow, then OpenSTA at the slow and fast corners
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIBERTY = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_{}.lib"
CORNERS = {"slow": "slow_1p08V_125C", "fast": "fast_1p32V_m40C"}
RESULTS = "results/ihp-sg13g2/taiga_ctrl/base"
ROUTE_REPORT = "reports/ihp-sg13g2/taiga_ctrl/base/5_route_drc.rpt"
ROUTE_LOG = "logs/ihp-sg13g2/taiga_ctrl/base/5_2_route.log"
SLACKS = ("setup_slack", "hold_slack")
COUNTS = ("setup_violations", "hold_violations", "max_slew_violations", "max_cap_violations",
          "max_fanout_violations")
STA_LINE = re.compile(r"^sta: (\w+) = (\S+)\s*$")
ROUTER_TOTAL = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
SLACK_LIMIT_NS = 1e3
UNANNOTATED = re.compile(r"^Found (\d+) (partially )?unannotated drivers\.\s*$")
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) \d+ unconstrained endpoints?\.\s*$")
REJECTED = re.compile(r"^Error\b|^Warning\b.* not found", re.I)
# pre is a false path in the SDC
FREE_ENDPOINTS = {"pre"}


class FlowError(RuntimeError):
    pass


def check_coverage(log):
    """Every command was taken, every driver carries parasitics from the SPEF, and only the free endpoints are unconstrained."""
    lines = log.splitlines()
    rejected = [line for line in lines if REJECTED.search(line)]
    if rejected:
        raise FlowError(f"OpenSTA rejected a command: {rejected[0].strip()}")
    counts = {bool(match[2]): int(match[1]) for line in lines if (match := UNANNOTATED.match(line))}
    if set(counts) != {False, True}:
        raise FlowError("OpenSTA printed no parasitic annotation report")
    if any(counts.values()):
        raise FlowError(f"{counts[False]} drivers have no parasitics and {counts[True]} only some")
    unconstrained = set()
    for number, line in enumerate(lines):
        if UNCONSTRAINED.match(line):
            for name in lines[number + 1:]:
                if not name.startswith("  "):
                    break
                unconstrained.add(name.strip())
    if unconstrained - FREE_ENDPOINTS:
        raise FlowError(f"unconstrained endpoints: {', '.join(sorted(unconstrained - FREE_ENDPOINTS))}")


def sta_figures(log):
    """Slacks and violation counts that flow/sta.tcl printed, each exactly once."""
    check_coverage(log)
    found = {}
    for line in log.splitlines():
        match = STA_LINE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if name in found:
            raise FlowError(f"OpenSTA printed {name} twice")
        found[name] = text
    missing = [name for name in SLACKS + COUNTS if name not in found]
    if missing:
        raise FlowError(f"OpenSTA printed no {', '.join(missing)}")
    figures = {}
    for name in SLACKS:
        try:
            value = float(found[name])
        except ValueError:
            raise FlowError(f"can't read {name} from '{found[name]}'") from None
        # An unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) > SLACK_LIMIT_NS:
            raise FlowError(f"{name} is {found[name]}: no path was timed")
        figures[name] = value
    for name in COUNTS:
        if not found[name].isdigit():
            raise FlowError(f"can't read {name} from '{found[name]}'")
        figures[name] = int(found[name])
    return figures


def routing_violations(report, log):
    """Violations in the detailed router's report, which must agree with the total in its log."""
    if not report.is_file():
        raise FlowError(f"no routing report {report}")
    if not log.is_file():
        raise FlowError(f"no routing log {log}")
    listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    totals = [int(match[1]) for line in log.read_text().splitlines() if (match := ROUTER_TOTAL.search(line))]
    if not totals:
        raise FlowError(f"the router printed no violation count in {log}")
    if totals[-1] != listed:
        raise FlowError(f"the router counted {totals[-1]} violations but {report} lists {listed}")
    return listed


def worst(per_corner):
    """The worst slacks over the corners, and each count summed over them."""
    figures = {name: min(corner[name] for corner in per_corner.values()) for name in SLACKS}
    figures |= {name: sum(corner[name] for corner in per_corner.values()) for name in COUNTS}
    return figures


def run(command, log, environment=None):
    """Run a tool with its output in a log, and fail on a non-zero exit."""
    try:
        with open(log, "w") as stream:
            done = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    except OSError as error:
        raise FlowError(f"can't run {command[0]}: {error}") from None
    if done.returncode != 0:
        raise FlowError(f"{command[0]} stopped with exit code {done.returncode} (see {log})")
    return log.read_text()


def corner_timing(corner, work, pdk_root):
    """Time the routed design at one corner, with that corner's Liberty alone loaded."""
    results = work / "flow" / RESULTS
    liberty = pdk_root / LIBERTY.format(CORNERS[corner])
    if not liberty.is_file():
        raise FlowError(f"no Liberty {liberty}")
    environment = os.environ | {
        "TAIGA_LIBERTY": str(liberty),
        "TAIGA_NETLIST": str(results / "6_final.v"),
        "TAIGA_SPEF": str(results / "6_final.spef"),
        "TAIGA_SDC": str(ROOT / "flow/constraint.sdc"),
    }
    log = run(["sta", "-no_splash", "-exit", str(ROOT / "flow/sta.tcl")], work / f"sta_{corner}.log", environment)
    return sta_figures(log)


def measure(work):
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    if not os.environ.get("PDK_ROOT") or not pdk_root.is_dir():
        raise FlowError("PDK_ROOT is not set")
    work.mkdir(parents=True, exist_ok=True)

    # Run the whole flow, since benches share no results
    if (work / "flow").exists():
        print(f"removing the earlier flow run in {work / 'flow'}", flush=True)
        shutil.rmtree(work / "flow")
    print(f"running the OpenROAD flow into {work / 'flow'}", flush=True)
    start = time.monotonic()
    run([str(ROOT / "flow/run.sh"), str(work / "flow")], work / "flow.log")
    print(f"flow finished in {time.monotonic() - start:.0f} s", flush=True)

    # Time each corner in its own session
    per_corner = {}
    for corner in CORNERS:
        print(f"timing the routed layout at the {corner} corner", flush=True)
        figures = per_corner[corner] = corner_timing(corner, work, pdk_root)
        print(f"  {corner}: setup slack {figures['setup_slack']:.3f} ns, hold slack {figures['hold_slack']:.3f} ns, "
              + ", ".join(f"{figures[name]} {name.replace('_', ' ')}" for name in COUNTS), flush=True)

    figures = worst(per_corner)
    figures["routing_violations"] = routing_violations(work / "flow" / ROUTE_REPORT, work / "flow" / ROUTE_LOG)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taiga.ctrl_flow")
    parser.add_argument("--work", type=Path, help="run folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    if work is None:
        print("ctrl_flow failed: no run folder (give --work or run it through signoff)", file=sys.stderr)
        return 1
    try:
        figures = measure(work.resolve())
    except FlowError as error:
        print(f"ctrl_flow failed: {error}", file=sys.stderr)
        return 1

    # Each count first, then the figures that the rows judge
    counts = ("routing_violations",) + COUNTS
    for name in counts:
        print(f"{name} = {figures[name]}")
    print(f"setup_slack_ns = {figures['setup_slack']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack']:.4f}")
    print(f"violations = {sum(figures[name] for name in counts)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
