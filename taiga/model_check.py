# Equivalent model against the open-loop transistors
import argparse
import concurrent.futures
import dataclasses
import math
import sys
from pathlib import Path

from . import branches, closed_loop, deck, equivalent, ngspice, nodes

CIRCUIT = closed_loop.ROOT / "benches" / "model_points.inc"
FREQUENCIES = (50e6, 25e6)
HELD_V = (2.0, 2.25, 2.5, 2.7)
FIT_V = (2.0, 2.25, 2.7)
CHECK_V = 2.5
CHECK_HZ = 50e6
FIRST_EDGE_S = 0.3e-9
STEP_S = 1e-9
STEP_LIMIT_S = 100e-12
SETTLED_PCT = 1.0


@dataclasses.dataclass(frozen=True)
class Cycles:
    """Whole clock cycles of settling before the first point, settling after each step, and averaging."""

    first: int
    settle: int
    average: int


# The 25 MHz points settle within 0.1% two cycles after a step, the 50 MHz points within four
CYCLES = {50e6: Cycles(8, 5, 4), 25e6: Cycles(4, 3, 4)}


@dataclasses.dataclass(frozen=True)
class Level:
    vout: float
    start: int
    begin: int
    end: int


def levels(cycles):
    """Each held VOUT with the cycle that it starts at and its averaging window, in cycles."""
    found = []
    start = 0
    for index, vout in enumerate(HELD_V):
        begin = start + (cycles.first if index == 0 else cycles.settle)
        found.append(Level(vout, start, begin, begin + cycles.average))
        start = begin + cycles.average
    return found


def watched_nodes(netlist_text, circuit_text):
    """Every node of cp_core, as the bench names it, ground left out."""
    instance, nets = nodes.bench_instance(circuit_text, "cp_core")
    ports, internal = nodes.cell_nets(netlist_text, "cp_core")
    if len(nets) != len(ports):
        raise nodes.NetlistError(f"{instance} has {len(nets)} nets, cp_core has {len(ports)} ports")
    names = [net for net in nets if net not in ("0", "gnd")] + [f"{instance}.{net}" for net in internal]
    return list(dict.fromkeys(names))


def deck_text(frequency, header, netlist, watched, cycles, extra=""):
    period = 1 / frequency
    steps = levels(cycles)
    at = lambda cycle: FIRST_EDGE_S + cycle * period

    # Hold VOUT at each level in turn, stepping at a rising clock edge
    hold = [f"0 {HELD_V[0]}"]
    for before, level in zip(steps, steps[1:]):
        hold.append(f"{at(level.start):.6e} {before.vout}")
        hold.append(f"{at(level.start) + STEP_S:.6e} {level.vout}")

    lines = [
        f"Open-loop points of the equivalent model at {frequency / 1e6:g} MHz",
        f".include {header}",
        f".include {netlist}",
        f".param period={period:.6e}",
        *deck.bench_text(CIRCUIT.read_text(), CIRCUIT.parent).splitlines(),
        f"vhold vh 0 pwl({' '.join(hold)})",
        ".save i(vsup) i(vhold) v(vdd) " + " ".join(f"v({node})" for node in watched),
    ]
    if extra:
        lines.append(extra)
    lines += [".control", f"tran 20p {at(steps[-1].end):.6e} 0 {STEP_LIMIT_S:g}"]

    # Average each point over whole cycles, and take every node's peak there
    for index, level in enumerate(steps):
        window = f"from={at(level.begin):.6e} to={at(level.end):.6e}"
        middle = at(0.5 * (level.begin + level.end))
        lines += [f"meas tran iout_{index} avg i(vhold) {window}",
                  f"meas tran early_{index} avg i(vhold) from={at(level.begin):.6e} to={middle:.6e}",
                  f"meas tran late_{index} avg i(vhold) from={middle:.6e} to={at(level.end):.6e}",
                  f"echo \"early_{index} = $&early_{index}\"",
                  f"echo \"late_{index} = $&late_{index}\"",
                  f"meas tran isup_{index} avg i(vsup) {window}",
                  f"meas tran vdd_{index} avg v(vdd) {window}",
                  f"echo \"iout_{index} = $&iout_{index}\"",
                  f"echo \"isup_{index} = $&isup_{index}\"",
                  f"echo \"vdd_{index} = $&vdd_{index}\""]
        for number, node in enumerate(watched):
            lines += [f"meas tran peak_{index}_{number} max v({node}) {window}",
                      f"echo \"peak_{index}_{number} = $&peak_{index}_{number}\""]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def points_at(frequency, header, netlist, folder, watched, cycles):
    """The open-loop points at one frequency, with the highest node of each and where it is."""
    name = f"points_{frequency / 1e6:g}mhz"
    runs = [(name if not count else f"{name}_attempt{count + 1}",
             deck_text(frequency, header, netlist, watched, cycles, extra),
             f"'{extra}'" if extra else "the configured options") for count, extra in enumerate(deck.ATTEMPTS)]
    log, setting = ngspice.run_log_retrying(runs, folder)
    if setting != runs[0][2]:
        print(f"{name}: finished with {setting}", flush=True)

    found = []
    for index, level in enumerate(levels(cycles)):
        peaks = [f"peak_{index}_{number}" for number in range(len(watched))]
        values = ngspice.figures(log, [f"iout_{index}", f"early_{index}", f"late_{index}", f"isup_{index}",
                                       f"vdd_{index}", *peaks])
        highest = max(range(len(watched)), key=lambda number: values[peaks[number]])
        point = equivalent.check(equivalent.Point(level.vout, frequency, values[f"vdd_{index}"],
                                                  values[f"iout_{index}"], -values[f"isup_{index}"],
                                                  values[peaks[highest]]))

        # Refuse a point whose output current still moves across its window
        drift = 100 * (values[f"late_{index}"] - values[f"early_{index}"]) / point.iout
        if not abs(drift) <= SETTLED_PCT:
            raise equivalent.PointError(f"point {point.name} has not settled: its output current moved "
                                        f"{drift:+.2f}% across the averaging window")
        found.append((point, watched[highest]))
    return found


def drawn_branches(header, netlist_text, folder):
    """Capacitance drawn on each plate drive, (C1, C2) for the A and the B pair, from the simulated netlist."""
    text, names = branches.deck(header, branches.subcircuit(netlist_text, "cp_core"), branches.drawn_elements)
    found = ngspice.run(text, folder, "branches", [f"c{net}_pf" for net in names])
    return [(found["ct1a_pf"] * 1e-12, found["ct2a_pf"] * 1e-12), (found["ct1b_pf"] * 1e-12, found["ct2b_pf"] * 1e-12)]


def report(model, points, highest, drawn):
    """Print the fitted parameters and the model's errors on the point that the fit never saw."""
    check = next(point for point in points if point.vout == CHECK_V and point.frequency == CHECK_HZ)
    iout = model.iout(check.vout, check.frequency, check.vdd)
    iin = model.iin(check.vout, check.frequency, check.vdd)
    error = 100 * (iout - check.iout) / check.iout
    c_drawn = equivalent.drawn_c_cp(model.n_eff, drawn)
    c_exact = model.c_cp_exact(*FREQUENCIES)

    # Show every point against the model
    for point in points:
        predicted = model.iout(point.vout, point.frequency, point.vdd)
        used = "fit" if point.vout in FIT_V else "held out"
        print(f"{point.name}: VDD {point.vdd:.4f} V, IOUT {point.iout * 1e6:.2f} uA (model "
              f"{predicted * 1e6:.2f}), IIN {point.iin * 1e6:.2f} uA (model "
              f"{model.iin(point.vout, point.frequency, point.vdd) * 1e6:.2f}), highest node "
              f"{point.vmax:.3f} V, {used}")
    for (c1, c2), side in zip(drawn, "AB"):
        print(f"drawn branch pair {side}: C1 {c1 * 1e12:.3f} pF, C2 {c2 * 1e12:.3f} pF")

    print(f"n_eff = {model.n_eff:.5f}")
    print(f"c_cp_pf = {model.c_cp * 1e12:.4f}")
    print(f"r_fsl_kohm = {model.r_fsl / 1e3:.5f}")
    print(f"r_ssl_kohm = {model.r_ssl(CHECK_HZ) / 1e3:.5f}")
    print(f"r_cp_kohm = {model.r_cp(CHECK_HZ) / 1e3:.5f}")
    print(f"q_loss_pc = {model.q_loss * 1e12:.5f}")
    print(f"g_in_us = {model.g_in(CHECK_HZ, check.vdd) * 1e6:.4f}")
    print(f"c_cp_exact_pf = {c_exact * 1e12:.4f}")
    print(f"c_cp_drawn_pf = {c_drawn * 1e12:.4f}")
    print(f"c_cp_error_pct = {100 * (c_exact - c_drawn) / c_drawn:.3f}")
    print(f"vnode_max_v = {highest[0].vmax:.4f}")
    print(f"highest node: {highest[1]} at {highest[0].name}")
    print(f"iout_2v5_ua = {check.iout * 1e6:.3f}")
    print(f"model_iout_2v5_ua = {iout * 1e6:.3f}")
    print(f"iin_error_pct = {100 * (iin - check.iin) / check.iin:.3f}")
    print(f"error_signed_pct = {error:.3f}")
    print(f"error_pct = {abs(error):.3f}")
    return error


def measure(header, netlist, folder, cycles=CYCLES, jobs=1):
    """The open-loop points at both frequencies, each with the node that peaked highest."""
    watched = watched_nodes(netlist.read_text(), CIRCUIT.read_text())
    print(f"watching {len(watched)} nodes of cp_core", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(points_at, frequency, header, netlist, folder, watched, cycles[frequency])
                   for frequency in FREQUENCIES]
        return [item for future in futures for item in future.result()]


def fitted(points):
    return equivalent.fit([point for point in points if point.vout in FIT_V])


def run(cycles, jobs=1):
    header, netlist, folder = closed_loop.environment()
    measured = measure(header, netlist, folder, cycles, jobs)
    drawn = drawn_branches(header, netlist.read_text(), folder)

    points = [point for point, _ in measured]
    highest = max(measured, key=lambda item: item[0].vmax)
    return report(fitted(points), points, highest, drawn)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taiga.model_check")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once")
    args = parser.parse_args(argv)
    try:
        error = run(CYCLES, args.jobs)
    except (OSError, ValueError, ngspice.SimulationError) as failure:
        print(f"model check failed: {failure}", file=sys.stderr)
        return 1
    return 0 if math.isfinite(error) else 1


if __name__ == "__main__":
    sys.exit(main())
