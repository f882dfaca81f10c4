# Trim benches: trim_tt and trim_mc
import argparse
import dataclasses
import os
import sys

from . import closed_loop, ngspice, trim

TRIM_POINT = dict(vdd=1.2, temp=27, iload=200e-6)
TEN_BURSTS_S = 2.0e-6
SHORT_S = 0.4e-6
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


def bench_conditions():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError) as error:
        raise ngspice.SimulationError(f"SIGNOFF_VDD or SIGNOFF_TEMP is missing or unreadable ({error})") from None


def error_pct(volts):
    return 100 * (volts - trim.TARGET_V) / trim.TARGET_V


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taiga.trim_bench")
    parser.add_argument("bench", choices=["trim_tt", "trim_mc", "pretrim", "trim_range"])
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
        # trim_tt takes ten bursts a point. trim_mc keeps 0.4 us runs (two to three bursts), because ten bursts
        # at each of its 120 points at 200 uA would add about 45 minutes to CI; that stands in signoff/pending.
        bursts = []
        tstop = TEN_BURSTS_S if args.bench == "trim_tt" else SHORT_S
        result = trim_here(bursts, tstop)
        if args.bench == "trim_tt":
            volts = regulated_valley(bursts, tstop, code=result.code, **TRIM_POINT)
            print(f"vout_v = {volts:.6f}")
            print(f"bursts_min = {min(bursts)}")
            return 0
        errors = []
        for conditions in EXTREMES:
            point = closed_loop.Point(code=result.code, **conditions)
            if point.iload:
                volts = regulated_valley(bursts, tstop, code=result.code, **conditions)
            else:
                # The no-load valley lay 9 to 21 mV above the predicted 200 uA valley in four mismatch samples
                # at tt and ss_cold, so the first start is 14 mV above it, and a start found below moves up by 5 mV:
                # a start far above the threshold costs a long decay, one below it a run of about 60 ns.
                volts = closed_loop.first_valley(dataclasses.replace(point, tstop=1.5e-6), result.predicted_v + 0.014,
                                                 up_v=0.005)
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
