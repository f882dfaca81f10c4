# Closed-loop operating points for command benches
import dataclasses
import os
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
WINDOW = ["vout_v", "ripple_mv", "efficiency_pct", "pin_uw", "bursts_n"]
FIRST_VALLEY = ["vout_end_v"]
AT_ONCE_NS = 50
CLOSE_V = 0.001


@dataclasses.dataclass(frozen=True)
class Point:
    """One closed-loop run. start_v is VOUT at t = 0; None starts at the code's nominal output."""

    code: int = 16
    vdd: float = 1.2
    temp: float = 27
    iload: float = 200e-6
    start_v: float = None
    first_valley: bool = False
    tstop: float = 0.4e-6
    tsettle: float = 0.1e-6

    @property
    def name(self):
        start = "" if self.start_v is None else f"_from{self.start_v:.3f}V"
        return f"code{self.code}_{self.vdd:g}V_{self.temp:g}C_{self.iload * 1e6:g}uA{start}".replace("-", "m")


def environment():
    """The header, netlist and run folder that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise ngspice.SimulationError(f"{missing} is not set: run this through signoff") from None


def deck(point, header, netlist):
    benches = ROOT / "benches"
    measurement = "first_valley.inc" if point.first_valley else "window.inc"
    settings = [f"code={point.code}", f"vdd={point.vdd}", f"iload={point.iload}",
                f"tstop={point.tstop}", f"tsettle={point.tsettle}"]
    if point.start_v is not None:
        settings.append(f"vout0={point.start_v}")
    if point.first_valley:
        settings.append(f"at_once={AT_ONCE_NS}n")
    lines = [
        f"taiga_pump closed loop at {point.name}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice/taiga_pump.spice'}",
        f".include {benches / 'closed_loop.inc'}",
        f".include {benches / 'steady.inc'}",
        f".include {benches / measurement}",
        ".param " + " ".join(settings),
        f".temp {point.temp}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Method, step limit and options of each attempt. A trim point is short (0.1 to 0.4 us), so its first attempt
# keeps ngspice's default charge tolerance, which takes about a third fewer time points than the fixture's
# 1 fC, and only a stopped point runs again at 1 fC. A stop sits at the same instant under every step limit,
# because the truncation error sets the steps, so no attempt changes the limit.
ATTEMPTS = (("gear", "2n", "chgtol=1e-14"), ("gear", "2n", "chgtol=1e-15"), ("trap", "2n", "chgtol=1e-15"),
            ("gear", "2n", "reltol=2e-4"), ("gear", "2n", "reltol=1e-4"))


def measure(point, attempts=ATTEMPTS):
    """Run the point. ngspice can stop with a time step too small under one setting and pass under another."""
    header, netlist, folder = environment()
    wanted = FIRST_VALLEY if point.first_valley else WINDOW
    base = deck(point, header, netlist)
    runs = []
    for count, (method, step, options) in enumerate(attempts):
        settings = f".option method={method}\n.param tprint={step}\n"
        label = f"{method} at a {step} step limit"
        name = f"{point.name}_{method}{step}" if count else point.name
        if options:
            settings += f".option {options}\n"
            label += f" and {options.replace('=', ' ')}"
            if count:
                name += f"_{options.replace('=', '')}"
        runs.append((name, base.replace(".end\n", settings + ".end\n"), label))
    log, _ = ngspice.run_log_retrying(runs, folder)
    figures = ngspice.figures(log, wanted)
    if point.first_valley and "no_burst = 1" not in log:
        figures |= ngspice.figures(log, ["vout_v", "first_burst_ns"])
    return figures


def first_valley(point, start_v, up_v=0.015, down_v=0.004, tries=8):
    """VOUT at the first burst after a decay from above the threshold, which the start must lie above.

    A start whose burst comes at once lies below the threshold; a run that sees no burst ends above it,
    at VOUT of its last point. The next start bisects between the two once both are known."""
    below = above = None
    start = start_v
    for _ in range(tries):
        figures = measure(dataclasses.replace(point, start_v=start, first_valley=True))
        if "first_burst_ns" not in figures:
            above = figures["vout_end_v"] if above is None else min(above, figures["vout_end_v"])
            print(f"no burst from {start:.4f} V, VOUT ended at {figures['vout_end_v']:.4f} V", flush=True)
        elif figures["first_burst_ns"] > AT_ONCE_NS:
            return figures["vout_v"]
        else:
            below = start if below is None else max(below, start)
            print(f"burst at once from {start:.4f} V", flush=True)
        if below is not None and above is not None:
            # A start within about a millivolt above the threshold bursts at once and reads as below it, so a
            # narrow bracket starts above its top instead.
            start = 0.5 * (below + above) if above - below > 2 * CLOSE_V else above + CLOSE_V
        elif below is not None:
            start = below + up_v
        else:
            start = above - down_v
    raise ngspice.SimulationError(f"no valley found at {point.name} in {tries} starts")
