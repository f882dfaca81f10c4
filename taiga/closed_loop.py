# Closed-loop operating points for command benches
import dataclasses
import os
import re
from pathlib import Path

from . import ngspice, nodes

ROOT = Path(__file__).resolve().parent.parent
WINDOW = ["vout_v", "ripple_mv", "efficiency_pct", "pin_uw", "bursts_n"]
FIRST_VALLEY = ["vout_end_v"]
AT_ONCE_NS = 50
CLOSE_V = 0.001
COSIM = ROOT / "build/ctrl/taiga_ctrl_cosim.so"
COSIM_SOURCES = (ROOT / "rtl/taiga_ctrl.sv", ROOT / "rtl/taiga_ctrl_cosim.sv")
COSIM_DELAY = "10p"
CELL_NETLIST = ROOT / "build/ctrl/taiga_ctrl.spice"
RTL_NETLIST = ROOT / "spice/taiga_ctrl_rtl.spice"
DRAWS_CELL = "taiga_ctrl_draws"
MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
MOS_DRAWS = 24
DRAWS_PER_LINE = 96
CELL_CONTROLLER = re.compile(r"^\.subckt\s+taiga_ctrl\s", re.I | re.M)
TRTOL = re.compile(r"^\.options?\b.*?\btrtol\s*=\s*([-+0-9.eE]+)", re.I | re.M)
DEFAULT_TRTOL = "7"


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


def transistors(text, cell):
    """Transistors in one instance of cell, through every subcircuit that text defines."""
    cells = nodes.subcircuits(text)

    def count(name, depth):
        if name not in cells or depth > 8:
            raise ngspice.SimulationError(f"can't count the transistors of {name}")
        total = 0
        for words in cells[name][1]:
            if not words[0].startswith("x"):
                continue
            model = nodes.positional(words)[-1]
            if MOS.match(model):
                total += 1
            elif model != DRAWS_CELL:
                total += count(model, depth + 1)
        return total

    return count(cell.lower(), 0)


def draw_lines(count):
    """A subcircuit that draws count random numbers from the mismatch sequence and adds only resistors of 1 POhm."""
    lines = [f".subckt {DRAWS_CELL}", "rdraw draw 0 1e15"]
    for start in range(0, count, DRAWS_PER_LINE):
        calls = "+".join(["agauss(0,1,1)"] * min(DRAWS_PER_LINE, count - start))
        lines.append(f"rdraw{start // DRAWS_PER_LINE} draw 0 r='1e15+0*({calls})'")
    return lines + [f".ends {DRAWS_CELL}"]


def controller_lines(netlist, header):
    """The RTL controller's lines for a closed loop whose netlist holds no cell controller, else none.

    A bench that leaves taiga_ctrl out of its cells runs the controller's RTL in d_cosim. ngspice only
    warns when d_cosim can't load its library and then holds the outputs low, so a missing or stale
    library fails here. ngspice also lowers trtol to 1 for the whole circuit once an XSPICE device is
    present, so xtrtol restores the header's value and both controllers run with the same time steps.
    The kit's mismatch models draw MOS_DRAWS random numbers for each transistor as the netlist is expanded,
    and the controller comes first in taiga_pump, so the RTL makes up the draws of the cells that it
    leaves out and every later block gets the same mismatch sample as with the cell controller."""
    if CELL_CONTROLLER.search(Path(netlist).read_text()):
        return []
    if not COSIM.is_file():
        raise ngspice.SimulationError(f"{COSIM} is missing: run make cosim")
    stale = [source.name for source in COSIM_SOURCES if source.stat().st_mtime > COSIM.stat().st_mtime]
    if stale:
        raise ngspice.SimulationError(f"{COSIM} is older than {', '.join(stale)}: run make cosim")
    cells = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not cells.is_file():
        raise ngspice.SimulationError(f"the kit's standard cells are not at {cells}: set PDK_ROOT")
    if not CELL_NETLIST.is_file():
        raise ngspice.SimulationError(f"{CELL_NETLIST} is missing: run make ctrl")
    library = cells.read_text()
    missing = transistors(library + CELL_NETLIST.read_text(), "taiga_ctrl") - transistors(
        library + RTL_NETLIST.read_text(), "taiga_ctrl")
    if missing < 0:
        raise ngspice.SimulationError(f"{RTL_NETLIST} holds more transistors than {CELL_NETLIST}")
    settings = TRTOL.findall(Path(header).read_text())
    trtol = settings[-1] if settings else DEFAULT_TRTOL
    return [f".include {cells}", f".include {RTL_NETLIST}",
            f'.model taiga_ctrl_logic d_cosim simulation="{COSIM}" delay={COSIM_DELAY}',
            *draw_lines(missing * MOS_DRAWS), ".control", f"set xtrtol={trtol}", ".endc"]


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
        *controller_lines(netlist, header),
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
