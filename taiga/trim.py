# Production trim
import dataclasses
import math

UNITS = 425
TOP_TAP = 169
CODES = range(32)
FORCED_CODES = (8, 24)
TARGET_V = 2.5
VREF_V = 0.9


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
    return slope, mean_y - slope * mean_x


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


def trim(measure, target=TARGET_V):
    """Measure VOUT at the forced codes with measure(code), and return the chosen code and its predicted error."""
    measured = {code: measure(code) for code in FORCED_CODES}
    return choose(*fit(measured), target)
