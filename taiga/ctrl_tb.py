# Controller bench around the real-number model
import dataclasses
import sys

from . import closed_loop, equivalent, model_check, ngspice, rnm

CORNER = "tt"
VALLEY_TOLERANCE_PCT = 0.5
SLOPE_TOLERANCE_PCT = 1.0
RESUME_CYCLES = 2
PRECHARGE_CYCLES = 32
STOP_US = 1
HELD_V = 2.5
HELD_CODE = 31
HELD_CYCLES = 20
CURRENT_TOLERANCE_PCT = 1.0

# Transistor valleys at tt, code 16, BURST2 low, and the runs that made them
TRANSISTOR_VALLEYS = {
    0.0: (2.4995, "valley_long at no load, make long-windows, schematic (design note \"Closed-loop benches\")"),
    20e-6: (2.49787, "valley_long at 20 uA, make long-windows, schematic (design note \"Closed-loop benches\")"),
    200e-6: (2.48831, "reg200 at BURST2 low, signoff sim reg200 --corner tt on commit ae00ecf, extracted core"),
}


def fitted_pump(corner, header, netlist, folder):
    """Pump parameters of the corner from this run's own open-loop points and fit."""
    points = [point for point, _ in model_check.measure(header, netlist, folder)]
    model = model_check.fitted(points)
    print(f"pump parameters at {corner}: fitted on {len(points)} open-loop points of this run", flush=True)
    return rnm.pump_parameters({"N_eff": model.n_eff, "C_CP": model.c_cp, "R_FSL": model.r_fsl,
                                "Q_loss": model.q_loss})


def jobs(corner, pump):
    """Regulation at 0, 20 and 200 uA, both burst modes at 200 uA, the reset test, the clock stop, and the
    pump with VOUT held. The held job takes the highest code, whose threshold lies above the held VOUT, so
    that the comparator enables every cycle."""
    base = dict(corner=corner, pump=pump)
    return [
        rnm.Job("reg0", 0, iload=0.0, settle=1, window=3, **base),
        rnm.Job("reg20", 0, iload=20e-6, settle=1, window=3, **base),
        rnm.Job("reg200", 0, iload=200e-6, settle=2, window=20, **base),
        rnm.Job("reg200_burst2", 0, iload=200e-6, burst2=1, settle=2, window=20, **base),
        rnm.Job("reset", 2, iload=200e-6, burst2=1, settle=2, **base),
        rnm.Job("stop", 3, iload=200e-6, settle=2, window=STOP_US, **base),
        rnm.Job("held", 4, code=HELD_CODE, start_v=HELD_V, settle=2, window=HELD_CYCLES, **base),
    ]


@dataclasses.dataclass(frozen=True)
class Check:
    text: str
    value: float
    passed: bool
    limit: str

    def line(self):
        return f"{'pass' if self.passed else 'FAIL'}: {self.text}: {self.value:.6g} ({self.limit})"


def figure(results, job, name):
    try:
        return results[job][name]
    except KeyError:
        raise rnm.ModelError(f"the model printed no {name} for {job}") from None


def equal(results, job, name, wanted, text):
    value = figure(results, job, name)
    return Check(text, value, value == wanted, f"must be {wanted}")


def checks(results, corner, pump):
    """Each check with its figure and limit, from the model's figures."""
    found = []

    # Regulation against the transistors
    for job, load in (("reg0", 0.0), ("reg20", 20e-6), ("reg200", 200e-6)):
        valley = figure(results, job, "valley_v")
        reference, _ = TRANSISTOR_VALLEYS[load]
        error = 100 * (valley - reference) / reference
        found.append(Check(f"valley at {load * 1e6:g} uA against the transistors' {reference} V, percent",
                           error, abs(error) <= VALLEY_TOLERANCE_PCT, f"within {VALLEY_TOLERANCE_PCT}%"))

    # Burst lengths at 200 uA
    for job, minimum in (("reg200", 1), ("reg200_burst2", 2)):
        mode = "BURST2 high" if minimum == 2 else "BURST2 low"
        shortest = figure(results, job, "shortest_n")
        found.append(Check(f"shortest burst at 200 uA, {mode}", shortest, shortest >= minimum,
                           f"at least {minimum}"))
        found.append(equal(results, job, "stale_n", 0,
                           f"cycles past the minimum that a stale decision added at 200 uA, {mode}"))
    found.append(equal(results, "reg200_burst2", "longest_n", 2, "longest burst at 200 uA, BURST2 high"))

    # Reset and precharge
    for stage, text in (("powerup", "from power-up"), ("burst_reset", "asserted inside a burst")):
        found.append(equal(results, "reset", f"{stage}_en_high_n", 0,
                           f"edges with en high while rst_n is low or in precharge, reset {text}"))
        found.append(equal(results, "reset", f"{stage}_pre_low_n", 0,
                           f"edges with pre low while rst_n is low, reset {text}"))
        found.append(equal(results, "reset", f"{stage}_pumped_n", 0,
                           f"pump cycles started while rst_n is low or in precharge, reset {text}"))
        found.append(equal(results, "reset", f"{stage}_precharge_cycles", PRECHARGE_CYCLES,
                           f"rising edges from release to the fall of pre, reset {text}"))
    resume = figure(results, "reset", "burst_reset_resume_cycles")
    found.append(Check("cycles from the end of precharge to the first pump cycle, VOUT 0.4 V low", resume,
                       1 <= resume <= RESUME_CYCLES, f"1 to {RESUME_CYCLES}"))

    # Pump charge with VOUT held, against the equivalent model of the same fit
    cycles = figure(results, "held", "cycles_n")
    found.append(Check("transfers with VOUT held, per cycle", figure(results, "held", "transfers_n") / cycles,
                       figure(results, "held", "transfers_n") == 2 * cycles, "must be 2"))
    fit = equivalent.Model(pump["N_eff"], pump["C_CP"], pump["R_FSL"], pump["Q_loss"])
    expected = {"iout_ua": 1e6 * fit.iout(HELD_V, rnm.F_CLK, corner.vdd),
                "iin_ua": 1e6 * fit.iin(HELD_V, rnm.F_CLK, corner.vdd)}
    for name, text in (("iout_ua", "output"), ("iin_ua", "supply")):
        error = 100 * (figure(results, "held", name) - expected[name]) / expected[name]
        found.append(Check(f"mean {text} current with VOUT held at {HELD_V} V against the equivalent model's "
                           f"{expected[name]:.2f} uA, percent", error, abs(error) <= CURRENT_TOLERANCE_PCT,
                           f"within {CURRENT_TOLERANCE_PCT}%"))

    # Clock stop
    for level in ("low", "high"):
        found.append(equal(results, "stop", f"stop_{level}_transfers_n", 0,
                           f"pump transfers with CLK held {level} for {STOP_US} us"))
        slope = figure(results, "stop", f"stop_{level}_slope_v_per_us")
        middle = figure(results, "stop", f"stop_{level}_vout_mid_v")
        load = -(200e-6 + middle / corner.r_div) / rnm.C_OUT * 1e-6
        error = 100 * (slope - load) / load
        found.append(Check(f"VOUT slope with CLK held {level} against the load and divider's "
                           f"{load:.4f} V/us, percent", error, abs(error) <= SLOPE_TOLERANCE_PCT,
                           f"within {SLOPE_TOLERANCE_PCT}%"))
        resume = figure(results, "stop", f"stop_{level}_resume_cycles")
        found.append(Check(f"cycles from CLK restarting after the {level} stop to the first pump cycle", resume,
                           1 <= resume <= RESUME_CYCLES, f"1 to {RESUME_CYCLES}"))
    return found


def main():
    try:
        header, netlist, folder = closed_loop.environment()
        corner = rnm.CORNERS[CORNER]
        pump = fitted_pump(CORNER, header, netlist, folder)
        print("pump: " + ", ".join(f"{name} {value:.4g}" for name, value in pump.items()), flush=True)
        binary = rnm.build(folder / "model")
        results = rnm.run(binary, jobs(corner, pump), folder, "ctrl_tb")
        found = checks(results, corner, pump)
    except (rnm.ModelError, ngspice.SimulationError, ValueError, OSError) as error:
        print(f"ctrl_tb: error: {error}", flush=True)
        print("failures = 1")
        return 1

    for job in ("reg0", "reg20", "reg200", "reg200_burst2"):
        figures = results[job]
        print(f"{job}: valley {figures['valley_v']:.5f} V, ripple {figures['ripple_mv']:.1f} mV, "
              f"{figures['interval_ns']:.0f} ns between bursts, {figures['extended_n']:.0f} of "
              f"{figures['bursts_n']:.0f} bursts longer than the minimum, {figures['shortest_n']:.0f} to "
              f"{figures['longest_n']:.0f} cycles", flush=True)
    for check in found:
        print(check.line(), flush=True)
    failures = sum(not check.passed for check in found)
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
