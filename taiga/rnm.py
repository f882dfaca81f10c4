# Real-number model runs in Verilator
import dataclasses
import json
import math
import random
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIRST_CUT = ROOT / "tests/cases/rnm_first_cut.json"
BINARY = "Vtaiga_model_tb"

# Output node as in the model: 500 pF decap and the 0.3 pF photodiode
C_OUT = 500.3e-12
F_CLK = 50e6
VREF = 0.9


class ModelError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    """Circuit figures of a corner that the pump fit does not give.

    r_div is 2.5 V over the divider current (divider design note), t_edge the CLK rise to CKA rise of the
    extracted clkgen, t_ckc the CLK fall to CKC rise (clkgen design note) and t_resolve the latch's
    decision time (salatch design note)."""

    name: str
    vdd: float
    r_div: float
    t_edge_ns: float
    t_ckc_ns: float
    t_resolve_ns: float


CORNERS = {
    "tt": Corner("tt", 1.2, 2.5 / 6.29e-6, 2.15, 0.16, 0.53),
    "ss_cold": Corner("ss_cold", 1.08, 2.5 / 4.44e-6, 3.01, 0.24, 1.06),
    "ff_hot": Corner("ff_hot", 1.32, 2.5 / 9.26e-6, 1.80, 0.12, 0.36),
}

# Pump parameters from the open-loop fit, SI units: N_eff, C_CP in F, R_FSL or R_CP in Ohm, Q_loss in C
PLAUSIBLE = {"N_eff": (0.5, 4.0), "C_CP": (1e-12, 1e-9), "R_FSL": (0.0, 1e5), "R_CP": (10.0, 1e5),
             "Q_loss": (0.0, 1e-9)}


def pump_parameters(values):
    """The model's pump parameters from a fit's dict. R_FSL is taken as given, or from R_CP as the
    root-sum-square of the slow- and fast-switching limits when only R_CP is given."""
    if not isinstance(values, dict):
        raise ModelError(f"pump parameters are {type(values).__name__}, not a dict")
    names = ["N_eff", "C_CP", "Q_loss"] + (["R_FSL"] if "R_FSL" in values else ["R_CP"])
    for name in names:
        if name not in values:
            raise ModelError(f"pump parameters have no {name}" + (" and no R_FSL" if name == "R_CP" else ""))
        value = values[name]
        low, high = PLAUSIBLE[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"pump parameter {name} is {value!r}, not a number")
        if not low <= value <= high:
            raise ModelError(f"pump parameter {name} = {value:g} lies outside {low:g} to {high:g} (SI units)")
    r_ssl = values["N_eff"] / (F_CLK * values["C_CP"])
    if "R_FSL" in values:
        r_fsl = float(values["R_FSL"])
    elif values["R_CP"] < r_ssl:
        raise ModelError(f"R_CP {values['R_CP']:g} Ohm is below the slow-switching limit {r_ssl:g} Ohm")
    else:
        r_fsl = math.sqrt(values["R_CP"] ** 2 - r_ssl ** 2)
    return {"N_eff": float(values["N_eff"]), "C_CP": float(values["C_CP"]), "R_FSL": r_fsl,
            "Q_loss": float(values["Q_loss"]), "R_CP": math.hypot(r_ssl, r_fsl)}


def first_cut(corner, path=FIRST_CUT):
    """Round first-cut pump parameters of a corner, written by hand, not fitted."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read pump parameters from {path}: {error}") from None
    if corner not in table:
        raise ModelError(f"{path} has no parameters for {corner}")
    return pump_parameters(table[corner])


def read_table(path):
    """The JSON table of fitted pump parameters: the commit it was fitted on and each corner's values."""
    try:
        table = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise ModelError(f"can't read pump parameters from {path}: {error}") from None
    if not isinstance(table, dict) or not isinstance(table.get("corners"), dict) or not table.get("commit"):
        raise ModelError(f"{path} is not a table of corners with the commit that they were fitted on")
    return table


def from_file(corner, path):
    """Pump parameters of a corner from a JSON table of corners."""
    corners = read_table(path)["corners"]
    if corner not in corners:
        raise ModelError(f"{path} has no parameters for {corner}")
    return pump_parameters(corners[corner])


def fitted_on(path):
    """What the table says that its fit ran on, for the studies to print."""
    table = read_table(path)
    return f"commit {table['commit']}, bench runs in {table.get('runs', 'an unnamed folder')}"


@dataclasses.dataclass(frozen=True)
class Job:
    """One model run. kind 0 regulates and measures over window bursts after settle bursts, 1 writes a
    record for window microseconds, 2 is the reset test, 3 holds CLK for window microseconds at each level,
    4 holds VOUT at start_v and averages the currents over window cycles after settle cycles."""

    name: str
    kind: int
    corner: Corner
    pump: dict
    code: int = 16
    burst2: int = 0
    vdd: float = None
    iload: float = 200e-6
    ratio_error: float = 0.0
    offset: float = 0.0
    start_v: float = 0.0
    settle: int = 2
    window: int = 10
    max_cycles: int = 20000

    def line(self):
        if not self.name or any(character.isspace() for character in self.name):
            raise ModelError(f"job name {self.name!r} is empty or holds white space")
        vdd = self.corner.vdd if self.vdd is None else self.vdd
        fields = [self.name, self.kind, self.code, self.burst2, vdd, self.iload, self.pump["N_eff"],
                  self.pump["C_CP"], self.pump["R_FSL"], self.pump["Q_loss"], self.corner.r_div,
                  self.ratio_error, self.offset, self.corner.t_edge_ns, self.corner.t_ckc_ns,
                  self.corner.t_resolve_ns, self.start_v, self.settle, self.window, self.max_cycles]
        return " ".join(f"{field:.9g}" if isinstance(field, float) else str(field) for field in fields)


def write_jobs(path, jobs):
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise ModelError("two jobs share a name")
    Path(path).write_text("".join(job.line() + "\n" for job in jobs))


def read_results(path, names=None):
    """Figures by job name from a results file of 'name figure value' lines closed by 'end jobs N'."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"can't read model results: {error}") from None
    results = {}
    ended = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if len(words) != 3:
            raise ModelError(f"{path}:{number}: '{line}' is not 'name figure value'")
        if ended is not None:
            raise ModelError(f"{path}:{number}: a line after the end line")
        if words[:2] == ["end", "jobs"]:
            ended = words[2]
            continue
        name, figure, value = words
        try:
            number_value = float(value)
        except ValueError:
            raise ModelError(f"{path}:{number}: {figure} of {name} is '{value}', not a number") from None
        if figure in ("error", "timeout", "record_error"):
            raise ModelError(f"{path}:{number}: job {name} reported {figure} {value}")
        if not math.isfinite(number_value):
            raise ModelError(f"{path}:{number}: {figure} of {name} is not finite")
        results.setdefault(name, {})[figure] = number_value
    if ended is None:
        raise ModelError(f"{path} has no end line, so the model run did not finish")
    if names is not None:
        if str(len(names)) != ended:
            raise ModelError(f"{path} ends after {ended} jobs, not {len(names)}")
        missing = [name for name in names if name not in results]
        if missing:
            raise ModelError(f"{path} has no figures for {', '.join(missing[:5])}")
    return results


def build(folder):
    """Compile the model and its testbench with Verilator into the folder, through the Makefile."""
    folder = Path(folder).resolve()
    print(f"building the model in {folder}", flush=True)
    done = subprocess.run(["make", "-s", "-C", str(ROOT), "model", f"MODEL_DIR={folder}"],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ModelError(f"the model did not build:\n{done.stdout}{done.stderr}")
    for line in done.stdout.splitlines():
        print(line.lstrip("- "), flush=True)
    return folder / BINARY


def run(binary, jobs, folder, stem, records=None):
    """Run the jobs in one Verilator run and return their figures by job name. Each job stops after its own
    count of cycles (max_cycles), not after a time."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs_path = folder / f"{stem}_jobs.txt"
    results_path = folder / f"{stem}_results.txt"
    write_jobs(jobs_path, jobs)
    if results_path.exists():
        results_path.unlink()
    command = [str(binary), f"+jobs={jobs_path}", f"+results={results_path}"]
    if records:
        command.append(f"+records={records}")
    print(f"running {len(jobs)} model jobs ({stem})", flush=True)
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError(f"no model binary at {binary}") from None
    (folder / f"{stem}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "error" in done.stdout:
        raise ModelError(f"the model stopped on {jobs_path}:\n{done.stdout}{done.stderr}")
    return read_results(results_path, [job.name for job in jobs])


@dataclasses.dataclass(frozen=True)
class Part:
    number: int
    offset: float
    ratio_error: float


def parts(count, seed, offset_sigma, ratio_sigma):
    """Mismatch draws of comparator offset (V, at the preamp input) and relative divider ratio error."""
    if count < 1:
        raise ValueError("the study needs at least one part")
    draw = random.Random(seed)
    return [Part(number, draw.gauss(0.0, offset_sigma), draw.gauss(0.0, ratio_sigma)) for number in range(count)]
