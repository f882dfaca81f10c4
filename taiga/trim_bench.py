# Trim benches: trim_tt and trim_mc
import argparse
import dataclasses
import sys

from . import closed_loop, ngspice, trim

TRIM_POINT = dict(vdd=1.2, temp=27, iload=200e-6)
EXTREMES = [
    dict(vdd=1.08, temp=-40, iload=200e-6),
    dict(vdd=1.08, temp=85, iload=200e-6),
    dict(vdd=1.32, temp=-40, iload=0.0),
    dict(vdd=1.32, temp=85, iload=0.0),
]


def trim_here():
    result = trim.trim(lambda code: closed_loop.measure(closed_loop.Point(code=code, **TRIM_POINT))["vout_v"])
    print(f"trim_code = {result.code}")
    print(f"predicted_v = {result.predicted_v:.6f}")
    print(f"predicted_residual_pct = {result.residual_pct:.4f}")
    return result


def error_pct(volts):
    return 100 * (volts - trim.TARGET_V) / trim.TARGET_V


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taiga.trim_bench")
    parser.add_argument("bench", choices=["trim_tt", "trim_mc"])
    args = parser.parse_args(argv)
    try:
        result = trim_here()
        if args.bench == "trim_tt":
            volts = closed_loop.measure(closed_loop.Point(code=result.code, **TRIM_POINT))["vout_v"]
            print(f"vout_v = {volts:.6f}")
            return 0
        errors = []
        for conditions in EXTREMES:
            point = closed_loop.Point(code=result.code, **conditions)
            if point.iload:
                volts = closed_loop.measure(point)["vout_v"]
            else:
                # Start 10 mV above the predicted 200 uA valley, which is about the latency droop plus a margin,
                # so the first burst comes after a short decay.
                start = dataclasses.replace(point, start_v=result.predicted_v + 0.010, tstop=1.5e-6)
                volts = closed_loop.no_load_valley(start)
            errors.append(error_pct(volts))
            print(f"at {conditions}: vout {volts:.5f} V, error {errors[-1]:+.3f} %", flush=True)
        print(f"err_high_pct = {max(errors):.4f}")
        print(f"err_low_pct = {min(errors):.4f}")
        return 0
    except (ngspice.SimulationError, ValueError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
