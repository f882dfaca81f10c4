# Equivalent model of the pump
import dataclasses
import math

GAIN_STAGES = 2


class PointError(ValueError):
    pass


class FitError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Point:
    """One open-loop point: VOUT held, clock frequency, and the cycle averages measured there."""

    vout: float
    frequency: float
    vdd: float
    iout: float
    iin: float
    vmax: float = math.nan

    @property
    def name(self):
        return f"{self.vout:.2f} V at {self.frequency / 1e6:g} MHz"


def check(point):
    """The point itself, or PointError naming it when a value is missing or not physical."""
    for field in ("vout", "frequency", "vdd", "iout", "iin"):
        value = getattr(point, field)
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise PointError(f"point {point.name}: {field} is {value!r}, not a number")
    if point.frequency <= 0 or point.vdd <= 0 or point.vout <= 0:
        raise PointError(f"point {point.name}: frequency, supply and VOUT must be positive")
    if point.iout <= 0:
        raise PointError(f"point {point.name}: output current {point.iout:.4g} A does not flow out of the pump")
    if point.iin <= point.iout:
        raise PointError(f"point {point.name}: supply current {point.iin:.4g} A is not above "
                         f"the output current {point.iout:.4g} A")
    return point


@dataclasses.dataclass(frozen=True)
class Model:
    """N_eff, C_CP (F), R_FSL (Ohm) and Q_loss (C per active cycle)."""

    n_eff: float
    c_cp: float
    r_fsl: float
    q_loss: float

    def r_ssl(self, frequency):
        return self.n_eff / (frequency * self.c_cp)

    def r_cp(self, frequency):
        return math.hypot(self.r_ssl(frequency), self.r_fsl)

    def vout(self, iout, frequency, vdd):
        return (1 + self.n_eff) * vdd - self.r_cp(frequency) * iout

    def iout(self, vout, frequency, vdd):
        return ((1 + self.n_eff) * vdd - vout) / self.r_cp(frequency)

    def iin(self, vout, frequency, vdd):
        """Supply current while the pump runs, the input loss taken as a charge per cycle."""
        return (1 + self.n_eff) * self.iout(vout, frequency, vdd) + self.q_loss * frequency

    def g_in(self, frequency, vdd):
        """The input loss as the conductance that draws the same current at this frequency."""
        return self.q_loss * frequency / vdd

    def c_cp_exact(self, fast, slow, stages=GAIN_STAGES):
        """C_CP from the model's R_CP at two frequencies through the exact output resistance.

        R_CP = (R/delta) x (N coth x + csch x) with x = 1/(f tau) and tau = R C (1 + alpha_T)/delta.
        The root-sum-square form reads up to 7% off where the two limits are alike, which biases
        C_CP; the exact form takes x at the fast clock from the ratio of the two resistances."""
        ratio = self.r_cp(slow) / self.r_cp(fast)
        stretch = fast / slow
        shape = lambda x: x * (stages / math.tanh(x) + 1 / math.sinh(x))
        low, high = 1e-3, 50.0
        if not shape(stretch * low) / shape(low) < ratio < shape(stretch * high) / shape(high):
            raise FitError(f"R_CP rises by {ratio:.4f} from {fast / 1e6:g} to {slow / 1e6:g} MHz, "
                           "which the exact output resistance can't give")
        for _ in range(100):
            middle = 0.5 * (low + high)
            if shape(stretch * middle) / shape(middle) < ratio:
                low = middle
            else:
                high = middle
        x = 0.5 * (low + high)
        per_delta = self.r_cp(fast) / shape(x)
        tau = 1 / (fast * x)
        return self.n_eff / stages * tau / per_delta


def solve(rows, values):
    """Least-squares solution of rows x = values, by the normal equations."""
    size = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i] * value for row, value in zip(rows, values)) for i in range(size)]

    # Eliminate with partial pivoting
    for col in range(size):
        pivot = max(range(col, size), key=lambda r: abs(normal[r][col]))
        if abs(normal[pivot][col]) < 1e-300:
            raise FitError("the points do not fix every parameter")
        normal[col], normal[pivot] = normal[pivot], normal[col]
        right[col], right[pivot] = right[pivot], right[col]
        for r in range(col + 1, size):
            factor = normal[r][col] / normal[col][col]
            for c in range(col, size):
                normal[r][c] -= factor * normal[col][c]
            right[r] -= factor * right[col]
    solution = [0.0] * size
    for r in reversed(range(size)):
        known = sum(normal[r][c] * solution[c] for c in range(r + 1, size))
        solution[r] = (right[r] - known) / normal[r][r]
    return solution


def fit(points):
    """Fit N_eff, C_CP, R_FSL and Q_loss to open-loop points at two or more frequencies.

    VOUT = (1 + N_eff) VDD - R_CP(f) IOUT is linear in 1 + N_eff and in R_CP at each frequency.
    R_CP(f)^2 = (N_eff/(f C_CP))^2 + R_FSL^2 is then linear in (N_eff/C_CP)^2 and R_FSL^2 against 1/f^2.
    """
    points = [check(point) for point in points]
    frequencies = sorted({point.frequency for point in points}, reverse=True)
    if len(frequencies) < 2:
        raise FitError("C_CP and R_FSL need points at two frequencies at least")
    for frequency in frequencies:
        held = {point.vout for point in points if point.frequency == frequency}
        if len(held) < 2:
            raise FitError(f"R_CP at {frequency / 1e6:g} MHz needs two held voltages at least")

    # Fit the gain and one R_CP per frequency
    rows = [[point.vdd] + [-point.iout if point.frequency == f else 0.0 for f in frequencies] for point in points]
    gain, *resistances = solve(rows, [point.vout for point in points])
    n_eff = gain - 1
    for frequency, resistance in zip(frequencies, resistances):
        if not resistance > 0:
            raise FitError(f"R_CP at {frequency / 1e6:g} MHz came out as {resistance:.4g} Ohm")

    # Split R_CP into its slow- and fast-switching limits
    slow, fast_squared = solve([[1 / f ** 2, 1.0] for f in frequencies], [r ** 2 for r in resistances])
    if not slow > 0:
        raise FitError("R_CP does not rise as the clock slows, so C_CP is not fixed: "
                       + ", ".join(f"{r:.1f} Ohm at {f / 1e6:g} MHz" for f, r in zip(frequencies, resistances)))
    if fast_squared < 0:
        raise FitError("R_CP rises faster than 1/f as the clock slows, which no R_FSL explains: "
                       + ", ".join(f"{r:.1f} Ohm at {f / 1e6:g} MHz" for f, r in zip(frequencies, resistances)))
    c_cp = n_eff / math.sqrt(slow)
    r_fsl = math.sqrt(fast_squared)

    # Take the input loss as a charge per active cycle
    losses = [(point.iin - gain * point.iout) / point.frequency for point in points]
    q_loss = sum(losses) / len(losses)
    return Model(n_eff, c_cp, r_fsl, q_loss)


def drawn_c_cp(n_eff, branches):
    """C_CP that the drawn capacitors give, from (C1, C2) of each branch pair.

    A branch pair pumps through its stage-1 and stage-2 capacitors in series once a cycle, so its
    slow-switching resistance is (1/C1 + 1/C2)/f, and the pairs work in parallel. Equal pairs give the
    R_SSL = (1/C1 + 1/C2)/(2f) of the whole pump, and C_CP = N_eff/(f R_SSL) puts it in the model's terms.
    """
    if not branches:
        raise ValueError("no branch pair given")
    total = 0.0
    for c1, c2 in branches:
        if not (c1 > 0 and c2 > 0):
            raise ValueError(f"branch pair ({c1!r}, {c2!r}) has no capacitance")
        total += c1 * c2 / (c1 + c2)
    return n_eff * total
