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
    at_rail: bool
    out_of_range: bool
    currents_ma: dict = field(default_factory=dict)

    def report(self):
        line = (
            f"trim code {self.code}: {self.current_ma:.4f} mA, "
            f"{self.error_pct:+.2f}% from the {self.target_ma:g} mA target"
        )
        if not self.out_of_range:
            return line
        low, high = min(self.currents_ma.values()), max(self.currents_ma.values())
        side = "above" if self.target_ma > high else "below"
        taken = "the rail code was taken" if self.at_rail else "the nearest code was taken"
        return (
            f"{line}, but the target is {side} the measured range "
            f"{low:.4f}-{high:.4f} mA, so {taken}"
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


def search(tester, target_ma=5.5, codes=range(16)):
    codes = list(codes)
    if not codes:
        raise TrimError("no codes to search")
    if len(set(codes)) != len(codes):
        raise TrimError(f"codes repeat in {codes}")
    if not (isinstance(target_ma, numbers.Real) and math.isfinite(target_ma) and target_ma > 0):
        raise TrimError(f"target {target_ma!r} mA is not a positive number")

    currents = {}
    previous = None
    for code in codes:
        current = _measure(tester, code)

        # A failed meas in one ngspice session can leave the last code's value in
        # the vector, so an exact repeat is taken as stale rather than as a result.
        if previous is not None and current == currents[previous]:
            raise TrimError(
                f"code {code}: current {current} mA equals code {previous}'s exactly (stale value)"
            )
        currents[code] = current
        previous = code

    # ties go to the lower code, since min keeps the first of equal keys
    code = min(sorted(currents), key=lambda candidate: abs(currents[candidate] - target_ma))

    current = currents[code]
    out_of_range = not min(currents.values()) <= target_ma <= max(currents.values())
    return TrimResult(
        code=code,
        current_ma=current,
        target_ma=float(target_ma),
        error_pct=100 * (current - target_ma) / target_ma,
        at_rail=out_of_range and code in (min(codes), max(codes)),
        out_of_range=out_of_range,
        currents_ma=currents,
    )
