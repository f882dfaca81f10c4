# Closed-loop operating points for command benches
import dataclasses
import os
from pathlib import Path

from . import ngspice

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ["vout_v", "ripple_mv", "efficiency_pct", "pin_uw"]


@dataclasses.dataclass(frozen=True)
class Point:
    code: int = 16
    vdd: float = 1.2
    temp: float = 27
    iload: float = 200e-6

    @property
    def name(self):
        return f"code{self.code}_{self.vdd:g}V_{self.temp:g}C_{self.iload * 1e6:g}uA".replace("-", "m")


def environment():
    """The header, netlist and run folder that signoff gives a command bench."""
    try:
        return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        raise ngspice.SimulationError(f"{missing} is not set: run this through signoff") from None


def deck(point, header, netlist):
    lines = [
        f"taiga_pump closed loop at {point.name}",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'spice/taiga_pump.spice'}",
        f".include {ROOT / 'benches/closed_loop.inc'}",
        f".include {ROOT / 'benches/steady.inc'}",
        f".param code={point.code} vdd={point.vdd} iload={point.iload}",
        f".temp {point.temp}",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def measure(point):
    header, netlist, folder = environment()
    return ngspice.run(deck(point, header, netlist), folder, point.name, FIGURES)
