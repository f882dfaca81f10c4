# Newton iterates of a stopped ngspice run
import argparse
import os
import struct
import sys
from pathlib import Path

import numpy

# OsdiSimInfo: four pointers of simulator parameters, then abstime and prev_solve
ABSTIME_OFFSET = 32


def read_raw(path):
    """Names and values (one row a time point) of a binary ngspice raw file."""
    data = Path(path).read_bytes()
    start = data.index(b"Binary:\n")
    lines = data[:start].decode().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    first = lines.index("Variables:") + 1
    names = [line.split()[1] for line in lines[first:first + count]]
    values = numpy.frombuffer(data[start + 8:], dtype=numpy.float64)
    return names, values[:len(values) // count * count].reshape(-1, count)


def trace(since, size, out):
    """Under gdb: copy ngspice's solution vector at every Newton iteration from time `since` on.

    Each OSDI evaluation gets the previous iterate (prev_solve); the first PSP instance evaluated
    in a load marks one iteration."""
    import gdb

    def registers():
        frame = gdb.selected_frame()
        return [int(frame.read_register(name)) for name in ("rsi", "rcx")]

    def doubles(address, count):
        return numpy.frombuffer(bytes(gdb.selected_inferior().read_memory(address, 8 * count)), dtype=numpy.float64)

    gdb.execute("set pagination off")
    gdb.execute("set confirm off")
    gdb.execute("catch load r3_cmc")
    gdb.execute("run")
    gdb.execute("delete")
    libraries = gdb.execute("info sharedlibrary", to_string=True)
    low, high = (int(word, 16) for word in next(line for line in libraries.splitlines() if "psp103.osdi" in line).split()[:2])
    functions = gdb.execute("info functions ^eval_0$", to_string=True)
    address = next(int(line.split()[0], 16) for line in functions.splitlines()
                   if line.startswith("0x") and low <= int(line.split()[0], 16) <= high)

    # Reach the time with a condition that gdb tests itself, then record with a Python breakpoint.
    start = gdb.Breakpoint(f"*{address}")
    start.condition = f"*(double*)($rcx+{ABSTIME_OFFSET}) > {since!r}"
    gdb.execute("continue")
    start.delete()
    times, solutions, first = [], [], []

    class Iteration(gdb.Breakpoint):
        def stop(self):
            instance, info = registers()
            abstime, solution = doubles(info + ABSTIME_OFFSET, 2)
            if not first:
                first.append(instance)
            if instance == first[0]:
                times.append(abstime)
                solutions.append(doubles(struct.unpack("Q", struct.pack("d", solution))[0], size).copy())
                if len(times) % 100 == 0:
                    print(f"newton_trace: {len(times)} iterations, t = {abstime:.9e}", flush=True)
            return False

    Iteration(f"*{address}")
    gdb.execute("continue")
    numpy.savez(out, times=numpy.array(times), solutions=numpy.array(solutions))
    print(f"newton_trace: wrote {len(times)} iterations to {out}", flush=True)


def report(trace_path, raw_path, moves=8):
    """Print the unknowns that moved most in each iteration of the first step after the last accepted point."""
    names, values = read_raw(raw_path)
    recorded = numpy.load(trace_path)
    times, solutions = recorded["times"], recorded["solutions"]
    accepted = values[-1]
    start = int(numpy.argmax(times > accepted[0]))
    index = {}
    for column, name in enumerate(names[1:], 1):
        for position in numpy.nonzero(solutions[start] == accepted[column])[0]:
            index.setdefault(int(position), name)
    step = times[start]
    print(f"last accepted point {accepted[0]:.9e} s, next attempt {step:.9e} s")
    for iteration in range(start, len(times)):
        if times[iteration] != step:
            break
        solution = solutions[iteration]
        nan = int(numpy.count_nonzero(numpy.isnan(solution)))
        print(f"iterate {iteration - start}: {nan} NaN, largest |value| {numpy.nanmax(numpy.abs(solution)):.3g}")
        if nan:
            break
        change = numpy.abs(solution - solutions[start])
        if not change.any():
            continue
        for position in numpy.argsort(-change)[:moves]:
            print(f"    {index.get(int(position), position)}: {solution[position]:.6g} (accepted {solutions[start][position]:.6g})")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m taiga.newton_trace")
    parser.add_argument("trace", help="iterates written under gdb (npz)")
    parser.add_argument("raw", help="binary raw file of the same run with every node saved")
    args = parser.parse_args(argv)
    report(args.trace, args.raw)
    return 0


if __name__ == "__main__":
    if "gdb" in sys.modules or os.environ.get("NEWTON_FROM"):
        trace(float(os.environ["NEWTON_FROM"]), int(os.environ["NEWTON_SIZE"]), os.environ.get("NEWTON_OUT", "newton.npz"))
    else:
        sys.exit(main())
