# Production trim
import dataclasses
import math

UNITS = 425
TOP_TAP = 169
CODES = range(32)
FORCED_CODES = (8, 24)
TARGET_V = 2.5
VREF_V = 0.9

# Comparator offset and divider mismatch move k by about 1% at three sigma, and the closed-loop droop
# puts d some tens of millivolts below zero, so a fit outside these came from garbled measurements.
GAIN_SPAN = 0.05
OFFSET_LIMIT_V = 0.1


class TrimError(ValueError):
    """A part whose best code leaves VOUT more than half a step from the target."""


def ratio(code):
    if isinstance(code, bool) or not isinstance(code, int) or code not in CODES:
        raise ValueError(f"trim code {code!r} is not one of 0 to 31")
    return (TOP_TAP - code) / UNITS


def fit(measured):
    """Least-squares k and d of VOUT = k / ratio(code) + d over the measured codes."""
    if not isinstance(measured, dict) or len(measured) < 2:
        raise ValueError("the fit needs VOUT at two or more different codes")
    points = []
    for code, volts in sorted(measured.items()):
        if isinstance(volts, bool) or not isinstance(volts, (int, float)) or not math.isfinite(volts):
            raise ValueError(f"VOUT at code {code} is {volts!r}, not a finite number of volts")
        if not 1.0 < volts < 3.3:
            raise ValueError(f"VOUT at code {code} is {volts} V, outside any regulated output")
        points.append((1 / ratio(code), float(volts)))

    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    slope = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    if slope <= 0:
        raise ValueError("VOUT does not rise as the ratio falls, so the measurements are not of this divider")
    offset = mean_y - slope * mean_x
    if abs(slope / VREF_V - 1) > GAIN_SPAN:
        raise ValueError(f"the fit gives k = {slope:.4f} V, more than {100 * GAIN_SPAN:g}% from the {VREF_V} V "
                         "reference, which no part can give")
    if abs(offset) > OFFSET_LIMIT_V:
        raise ValueError(f"the fit gives d = {offset:+.4f} V, beyond the {OFFSET_LIMIT_V} V that any part can give")
    return slope, offset


def predict(k, d, code):
    return k / ratio(code) + d


@dataclasses.dataclass(frozen=True)
class Trim:
    code: int
    predicted_v: float
    residual_pct: float
    k: float
    d: float


def choose(k, d, target=TARGET_V):
    code = min(CODES, key=lambda each: (abs(predict(k, d, each) - target), each))
    predicted = predict(k, d, code)
    return Trim(code, predicted, 100 * (predicted - target) / target, k, d)


def half_step_v(k, d, code, target=TARGET_V):
    """Half the VOUT step from the code towards the target, or towards the inside at either end of the table."""
    toward = code + 1 if predict(k, d, code) < target else code - 1
    if toward not in CODES:
        toward = code - 1 if code == CODES[-1] else code + 1
    return 0.5 * abs(predict(k, d, toward) - predict(k, d, code))


def trim(measure, target=TARGET_V):
    """Measure VOUT at the forced codes with measure(code), and return the chosen code and its predicted error.
    A part that no code brings within half a step of the target fails with TrimError."""
    measured = {code: measure(code) for code in FORCED_CODES}
    result = choose(*fit(measured), target)
    if abs(result.predicted_v - target) > half_step_v(result.k, result.d, result.code, target):
        raise TrimError(f"part fails trim: its best code {result.code} gives {result.predicted_v:.4f} V "
                        f"({result.residual_pct:+.3f}%), more than half a step from {target} V")
    return result
