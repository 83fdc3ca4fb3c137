"""Production trim: the code whose supply current is nearest the target."""

import math
import numbers
from dataclasses import dataclass, field


class TrimError(RuntimeError):
    pass


@dataclass
class TrimResult:
    code: int
    current_ma: float
    target_ma: float
    error_pct: float
    out_of_range: bool
    measurements: int
    currents_ma: dict = field(default_factory=dict)

    @property
    def at_rail(self):
        # the search leaves the measured range only through an end code
        return self.out_of_range

    def report(self):
        line = (
            f"trim code {self.code}: {self.current_ma:.4f} mA, "
            f"{self.error_pct:+.2f}% from the {self.target_ma:g} mA target"
        )
        if not self.out_of_range:
            return line
        low, high = min(self.currents_ma.values()), max(self.currents_ma.values())
        side = "above" if self.target_ma > high else "below"
        return (
            f"{line}, but the target is {side} the measured range "
            f"{low:.4f}-{high:.4f} mA, so the rail code was taken"
        )


def _measure(tester, code):
    try:
        answer = tester(code)
    except Exception as error:
        raise TrimError(f"code {code}: tester failed ({type(error).__name__}: {error})") from error
    if answer is None:
        raise TrimError(f"code {code}: tester returned nothing")
    try:
        code_ran, current = answer
    except (TypeError, ValueError):
        raise TrimError(f"code {code}: tester returned {answer!r}, not (code, current)") from None

    if isinstance(code_ran, bool) or not isinstance(code_ran, numbers.Real) or code_ran != code:
        raise TrimError(f"code {code}: tester ran code {code_ran!r} instead")
    if isinstance(current, bool) or not isinstance(current, numbers.Real):
        raise TrimError(f"code {code}: current {current!r} is not a number")

    current = float(current)
    if not math.isfinite(current):
        raise TrimError(f"code {code}: current is {current}")
    if current == -1:
        raise TrimError(f"code {code}: current is -1 mA, so its measurement failed")
    if current <= 0:
        raise TrimError(f"code {code}: current {current} mA is not positive")
    return current


def _check_codes(codes):
    codes = list(codes)
    if not codes:
        raise TrimError("no codes to search")
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, numbers.Integral):
            raise TrimError(f"code {code!r} is not an integer")
    if len(set(codes)) != len(codes):
        raise TrimError(f"codes repeat in {codes}")
    if codes != list(range(codes[0], codes[0] + len(codes))):
        raise TrimError(f"codes {codes} are not a contiguous ascending range")
    return [int(code) for code in codes]


class _Probe:
    """Tester calls that hold the answers to the rising curve the search assumes."""

    def __init__(self, tester):
        self.tester = tester
        self.currents = {}
        self.previous = None

    def __call__(self, code):
        current = _measure(self.tester, code)

        # A tester that missed a measurement can hand back the last answer again,
        # as can a failed meas that leaves the vector untouched, so an exact
        # repeat is taken as stale rather than as a result.
        if self.previous is not None and current == self.currents[self.previous]:
            raise TrimError(
                f"code {code}: current {current} mA equals code {self.previous}'s exactly (stale value)"
            )

        # The bisection is only right on a rising curve, so a fall anywhere
        # among the codes measured so far stops the trim.
        measured = sorted((self.currents | {code: current}).items())
        for (lower, low_ma), (upper, high_ma) in zip(measured, measured[1:]):
            if high_ma <= low_ma:
                raise TrimError(
                    f"codes {lower} and {upper}: {low_ma} mA and {high_ma} mA, "
                    f"so the current is not monotonic in code"
                )

        self.currents[code] = current
        self.previous = code
        return current


def search(tester, target_ma=5.5, codes=range(16)):
    codes = _check_codes(codes)
    if not (isinstance(target_ma, numbers.Real) and math.isfinite(target_ma) and target_ma > 0):
        raise TrimError(f"target {target_ma!r} mA is not a positive number")
    probe = _Probe(tester)

    # first code at or above the target, len(codes) when none is
    low, high = 0, len(codes)
    while low < high:
        middle = (low + high) // 2
        if probe(codes[middle]) >= target_ma:
            high = middle
        else:
            low = middle + 1

    # Both neighbours of the crossing were measured on the way down, so the
    # nearer one costs nothing more. Ties go to the lower code.
    currents = probe.currents
    if low == 0:
        code = codes[0]
        out_of_range = currents[code] > target_ma
    elif low == len(codes):
        code = codes[-1]
        out_of_range = True
    else:
        below, above = codes[low - 1], codes[low]
        code = below if abs(currents[below] - target_ma) <= abs(currents[above] - target_ma) else above
        out_of_range = False

    current = currents[code]
    return TrimResult(
        code=code,
        current_ma=current,
        target_ma=float(target_ma),
        error_pct=100 * (current - target_ma) / target_ma,
        out_of_range=out_of_range,
        measurements=len(currents),
        currents_ma=dict(sorted(currents.items())),
    )
