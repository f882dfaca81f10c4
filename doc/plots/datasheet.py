# Datasheet curves
#
# Generates doc/plots/{startup,ripple,trim_yield,trim_transfer,model_check}.png from recorded runs under build/:
#   python3 doc/plots/datasheet.py [PLOT ...]
# It needs matplotlib (python3 -m pip install matplotlib), and reads
#   build/datasheet/startup_tt.txt   the start-up bench at tt with `wrdata startup_tt.txt v(vout) v(xdut.xcore.x1)`
#   build/ripple/                    make ripple
#   build/trim_yield/                make trim-yield
#   build/model_parameters/          make model-parameters (model_check at each corner)
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
PLOTS = ROOT / "doc/plots"
BUILD = ROOT / "build"
CORNERS = ("tt", "ss_cold", "ff_hot")
VREF_V = 0.9
TARGET_V = 2.5

# Transistor trim range at 20 uA, CI run of f358cae (extracted core), worst corner
TRIM_RANGE_PCT = {0: -9.46, 31: 10.86}


def columns(path, count):
    """Rows of numbers from a whitespace table, comment lines skipped; a short or garbled row stops the plot."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            sys.exit(f"{path}:{number}: not a row of numbers")
        if len(values) < count:
            sys.exit(f"{path}:{number}: {len(values)} columns, expected {count}")
        rows.append(values)
    if not rows:
        sys.exit(f"{path}: no data")
    return list(zip(*rows))


def figure():
    plot, axes = plt.subplots(figsize=(5.2, 3.2), dpi=100)
    axes.grid(True, linewidth=0.3)
    return plot, axes


def save(plot, name):
    plot.tight_layout()
    plot.savefig(PLOTS / f"{name}.png")
    plt.close(plot)
    print(f"wrote doc/plots/{name}.png")


def startup():
    time, vout, _, node = columns(BUILD / "datasheet/startup_tt.txt", 4)[:4]
    plot, axes = figure()
    axes.plot([t * 1e6 for t in time], vout, label="VOUT")
    axes.plot([t * 1e6 for t in time], node, linewidth=0.4, label="X1 (flying node)")
    axes.axhline(0.98 * TARGET_V, color="grey", linestyle="--", linewidth=0.6, label="98% of target")
    axes.set_xlabel("time (us), reset released at 0.2 us")
    axes.set_ylabel("V")
    axes.set_title("Start-up at 200 uA, tt, transistors (extracted core)", fontsize=9)
    axes.legend(fontsize=7)
    save(plot, "startup")


def ripple():
    plot, axes = figure()
    for mode, label in ((0, "BURST2 low"), (1, "BURST2 high")):
        time, before, after = columns(BUILD / f"ripple/ripple_ff_hot_burst2_{mode}.txt", 3)
        start = time[0]
        xs, ys = [], []
        for t, low, high in zip(time, before, after):
            if t - start > 2000:
                break
            xs += [(t - start) / 1e3, (t - start) / 1e3]
            ys += [low, high]
        axes.plot(xs, ys, linewidth=0.7, label=label)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("VOUT at 200 uA, ff_hot, real-number model", fontsize=9)
    axes.legend(fontsize=7)
    save(plot, "ripple")


def trim_yield():
    plot, axes = figure()
    for corner in CORNERS:
        # part offset_v ratio_error code predicted_pct high_pct low_pct; a part that failed trim has
        # 'failed' for its code and no errors to plot
        path = BUILD / f"trim_yield/{corner}_outcomes.txt"
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
        failed = sum(line.split()[3] == "failed" for line in lines)
        trimmed = [line for line in lines if line.split()[3] != "failed"]
        path.with_name(f"{corner}_trimmed.txt").write_text("\n".join(trimmed) + "\n")
        _, _, _, _, _, high, low = columns(path.with_name(f"{corner}_trimmed.txt"), 7)
        axes.hist(list(high) + list(low), bins=60, histtype="step",
                  label=f"{corner}" + (f" ({failed} failed trim)" if failed else ""))
    for bar in (-1, 1):
        axes.axvline(bar, color="grey", linestyle="--", linewidth=0.6)
    axes.set_xlabel("error after trim over load and supply (%)")
    axes.set_ylabel("parts")
    axes.set_title("Trim yield, 10,000 parts trimmed at tt, judged at each corner, real-number model", fontsize=8)
    axes.legend(fontsize=7)
    save(plot, "trim_yield")


def trim_transfer():
    codes = list(range(32))
    design = [VREF_V * 425 / (169 - code) for code in codes]
    plot, axes = figure()
    axes.plot(codes, design, marker=".", label="design ratio table, VREF / ratio")
    nominal = VREF_V * 425 / 153
    measured = [(code, nominal * (1 + pct / 100)) for code, pct in TRIM_RANGE_PCT.items()]
    axes.plot([code for code, _ in measured], [volts for _, volts in measured], "o",
              label="transistors at 20 uA, worst corner (trim_range, from 2.5 V)")
    axes.set_xlabel("TRIM code")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Trim transfer", fontsize=9)
    axes.legend(fontsize=7)
    save(plot, "trim_transfer")


POINT = re.compile(r"^(\d\.\d+) V at (\d+) MHz: VDD \S+ V, IOUT (\S+) uA \(model (\S+)\)")


def model_check():
    plot, axes = figure()
    for corner in CORNERS:
        log = BUILD / f"model_parameters/spec/model_check/{corner}/command.log"
        points = [match.groups() for line in log.read_text().splitlines() if (match := POINT.match(line))]
        if len(points) != 8:
            sys.exit(f"{log}: {len(points)} open-loop points, expected 8")
        for frequency, style in (("50", "-"), ("25", ":")):
            chosen = [(float(v), float(i), float(m)) for v, f, i, m in points if f == frequency]
            line, = axes.plot([v for v, _, _ in chosen], [m for _, _, m in chosen], style, linewidth=0.8,
                              label=f"model, {corner}, {frequency} MHz")
            axes.plot([v for v, _, _ in chosen], [i for _, i, _ in chosen], "o", markersize=3, color=line.get_color())
    axes.set_xlabel("VOUT held (V)")
    axes.set_ylabel("output current (uA)")
    axes.set_title("Open loop: transistors (dots, extracted core) against the fitted model", fontsize=9)
    axes.legend(fontsize=5, ncol=2)
    save(plot, "model_check")


PLOTS_BY_NAME = {"model_check": model_check, "startup": startup, "ripple": ripple, "trim_yield": trim_yield,
                 "trim_transfer": trim_transfer}


def main(names):
    """Every plot, or those named on the command line."""
    for name in names or PLOTS_BY_NAME:
        if name not in PLOTS_BY_NAME:
            sys.exit(f"no plot named {name}; the plots are {', '.join(PLOTS_BY_NAME)}")
        PLOTS_BY_NAME[name]()


if __name__ == "__main__":
    main(sys.argv[1:])
