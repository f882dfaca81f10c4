# Trim benches: trim_tt and trim_mc
import argparse
import dataclasses
import os
import sys

from . import closed_loop, ngspice, trim

TRIM_POINT = dict(vdd=1.2, temp=27, iload=200e-6)
TEN_BURSTS_S = 2.0e-6
SHORT_S = 0.4e-6
# Place the no-load starts just under the valley, because a start below the threshold costs about 20 ns of
# simulation and each millivolt above it about 80 ns of decay. The first lay 6 to 17 mV above the predicted
# 200 uA valley, and the second within 4.1 mV of the first, in two mismatch samples at each corner. A start
# below is cheap, so a search may take twelve.
NO_LOAD_FIRST_V = 0.009
NO_LOAD_NEXT_V = -0.001
NO_LOAD_TRIES = 12
NO_LOAD_TSTOP_S = 0.5e-6
EXTREMES = [
    dict(vdd=1.08, temp=-40, iload=200e-6),
    dict(vdd=1.08, temp=85, iload=200e-6),
    dict(vdd=1.32, temp=-40, iload=0.0),
    dict(vdd=1.32, temp=85, iload=0.0),
]


def regulated_valley(bursts, tstop, **conditions):
    """VOUT valley at a regulated point, its burst count kept in bursts."""
    figures = closed_loop.measure(closed_loop.Point(tstop=tstop, **conditions))
    bursts.append(int(figures["bursts_n"]))
    return figures["vout_v"]


def trim_here(bursts, tstop):
    result = trim.trim(lambda code: regulated_valley(bursts, tstop, code=code, **TRIM_POINT))
    print(f"trim_code = {result.code}")
    print(f"predicted_v = {result.predicted_v:.6f}")
    print(f"predicted_residual_pct = {result.residual_pct:.4f}")
    return result


def light_load_valley(code, vdd, temp):
    """VOUT at 20 uA, the first valley after a decay from 10 mV above the code's nominal output."""
    point = closed_loop.Point(code=code, vdd=vdd, temp=temp, iload=20e-6, tstop=1.0e-6)
    return closed_loop.first_valley(point, trim.VREF_V / trim.ratio(code) + 0.010)


def window_pair(vdd, temp):
    """The 200 uA valley at code 16 from a trim_mc point's short run and from a ten-burst run."""
    short, long = [], []
    volts_short = regulated_valley(short, SHORT_S, code=16, vdd=vdd, temp=temp, iload=200e-6)

    # Run the long point in its own folder, because both runs have the same name
    folder = closed_loop.environment()[2]
    os.environ["SIGNOFF_DIR"] = str(folder / "ten_bursts")
    try:
        volts_long = regulated_valley(long, TEN_BURSTS_S, code=16, vdd=vdd, temp=temp, iload=200e-6)
    finally:
        os.environ["SIGNOFF_DIR"] = str(folder)
    return volts_short, short[0], volts_long, long[0]


def no_load_valley(point, start_v, up_v):
    """The first valley at no load, from a start that should lie just under the threshold."""
    return closed_loop.first_valley(dataclasses.replace(point, tstop=NO_LOAD_TSTOP_S), start_v, up_v=up_v,
                                     tries=NO_LOAD_TRIES)


def bench_conditions():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise ngspice.SimulationError(f"SIGNOFF_VDD or SIGNOFF_TEMP is missing or unreadable ({error})") from None


def error_pct(volts):
    return 100 * (volts - trim.TARGET_V) / trim.TARGET_V


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taiga.trim_bench")
    parser.add_argument("bench", choices=["trim_tt", "trim_mc", "pretrim", "trim_range", "trim_windows"])
    args = parser.parse_args(argv)
    try:
        if args.bench == "pretrim":
            volts = light_load_valley(16, *bench_conditions())
            print(f"vout_v = {volts:.6f}")
            print(f"err_pct = {error_pct(volts):.4f}")
            return 0
        if args.bench == "trim_range":
            vdd, temp = bench_conditions()
            valleys = {code: light_load_valley(code, vdd, temp) for code in (16, 0, 31)}
            for code, volts in valleys.items():
                print(f"vout_code{code} = {volts:.6f}")
            print(f"up_pct = {100 * (valleys[31] - valleys[16]) / valleys[16]:.4f}")
            print(f"down_pct = {100 * (valleys[16] - valleys[0]) / valleys[16]:.4f}")
            return 0
        if args.bench == "trim_windows":
            volts_short, bursts_short, volts_long, bursts_long = window_pair(*bench_conditions())
            print(f"vout_short_v = {volts_short:.6f}")
            print(f"bursts_short = {bursts_short}")
            print(f"vout_long_v = {volts_long:.6f}")
            print(f"bursts_long = {bursts_long}")
            print(f"shift_mv = {1000 * (volts_short - volts_long):.3f}")
            print(f"shift_pct = {100 * (volts_short - volts_long) / trim.TARGET_V:.4f}")
            return 0
        # trim_tt takes ten bursts a point. trim_mc keeps 0.4 us runs, whose windows hold one whole burst (two
        # in some points), because ten at each of its 120 points at 200 uA would add about 60,000 s of CPU to CI;
        # that stands in signoff/pending, and `make trim-windows` measures what the short window costs.
        bursts = []
        tstop = TEN_BURSTS_S if args.bench == "trim_tt" else SHORT_S
        result = trim_here(bursts, tstop)
        if args.bench == "trim_tt":
            volts = regulated_valley(bursts, tstop, code=result.code, **TRIM_POINT)
            print(f"vout_v = {volts:.6f}")
            print(f"bursts_min = {min(bursts)}")
            return 0
        errors = []
        no_load = []
        for conditions in EXTREMES:
            point = closed_loop.Point(code=result.code, **conditions)
            if point.iload:
                volts = regulated_valley(bursts, tstop, code=result.code, **conditions)
            elif not no_load:
                volts = no_load_valley(point, result.predicted_v + NO_LOAD_FIRST_V, up_v=0.003)
                no_load.append(volts)
            else:
                volts = no_load_valley(point, no_load[0] + NO_LOAD_NEXT_V, up_v=0.002)
            errors.append(error_pct(volts))
            print(f"at {conditions}: vout {volts:.5f} V, error {errors[-1]:+.3f} %", flush=True)
        print(f"err_high_pct = {max(errors):.4f}")
        print(f"err_low_pct = {min(errors):.4f}")
        print(f"bursts_min = {min(bursts)}")
        return 0
    except (ngspice.SimulationError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
