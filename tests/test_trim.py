import math

import pytest

from kudlna.trim import TrimError, TrimResult, search

LINEAR = [4.6 + 0.25 * code for code in range(16)]


class FakeTester:
    """Fake tester that plays back a current for each code and can misbehave at one."""

    def __init__(self, currents, fault=None, at=None):
        self.currents = currents
        self.fault = fault
        self.at = at
        self.asked = []

    def __call__(self, code):
        self.asked.append(code)
        current = self.currents[code]
        if code != self.at:
            return code, current
        if self.fault == "raise":
            raise RuntimeError("transient did not converge")
        if self.fault == "none":
            return None
        if self.fault == "stale":
            return code, self.currents[code - 1]
        if self.fault == "wrong code":
            return code + 1, current
        if self.fault == "bare current":
            return current
        return code, self.fault


def test_linear_curve_picks_nearest():
    tester = FakeTester(LINEAR)
    result = search(tester)
    assert isinstance(result, TrimResult)
    assert tester.asked == list(range(16))

    # 5.35 mA at code 3 and 5.60 mA at code 4, so 5.5 mA takes code 4
    assert result.code == 4
    assert result.current_ma == pytest.approx(5.6)
    assert result.error_pct == pytest.approx(1.818182, rel=1e-6)
    assert not result.at_rail
    assert not result.out_of_range
    assert "range" not in result.report()
    assert "trim code 4" in result.report()


def test_error_sign_below_target():
    result = search(FakeTester(LINEAR), target_ma=5.4)
    assert result.code == 3
    assert result.error_pct == pytest.approx(-0.925926, rel=1e-6)
    assert "-0.93%" in result.report()


@pytest.mark.parametrize("low, high", [(5.25, 5.75), (5.75, 5.25)])
def test_tie_takes_lower_code(low, high):
    currents = [1.0 + 0.1 * code for code in range(16)]
    currents[4], currents[5] = low, high
    assert search(FakeTester(currents)).code == 4


@pytest.mark.parametrize("fault, message", [
    ("raise", "tester failed"),
    ("none", "returned nothing"),
    (-1.0, "measurement failed"),
    (math.nan, "nan"),
    (math.inf, "inf"),
    (0.0, "not positive"),
    (-0.3, "not positive"),
    ("5.5", "not a number"),
    ("stale", "stale"),
    ("wrong code", "ran code"),
    ("bare current", "not \\(code, current\\)"),
])
@pytest.mark.parametrize("at", [1, 9, 15])
def test_bad_measurement_raises(fault, message, at):
    with pytest.raises(TrimError, match=message) as caught:
        search(FakeTester(LINEAR, fault=fault, at=at))
    assert f"code {at}" in str(caught.value)


def test_stale_value_of_design_review_case():
    # code 9's meas fails and the vector still holds code 8's 5.50 mA
    currents = [4.9 + 0.075 * code for code in range(16)]
    currents[8] = 5.5
    with pytest.raises(TrimError, match="stale"):
        search(FakeTester(currents, fault="stale", at=9))


def test_trim_error_is_runtime_error():
    assert issubclass(TrimError, RuntimeError)


@pytest.mark.parametrize("currents, target, code, error_pct, side", [
    (LINEAR, 9.0, 15, -7.222222, "above"),
    (LINEAR[::-1], 9.0, 0, -7.222222, "above"),
    (LINEAR, 4.0, 0, 15.0, "below"),
    (LINEAR[::-1], 4.0, 15, 15.0, "below"),
])
def test_target_beyond_range_takes_rail(currents, target, code, error_pct, side):
    result = search(FakeTester(currents), target_ma=target)
    assert result.code == code
    assert result.at_rail
    assert result.out_of_range
    assert result.error_pct == pytest.approx(error_pct, rel=1e-6)
    report = result.report()
    assert f"{side} the measured range" in report
    assert "rail code was taken" in report
    assert f"{error_pct:+.2f}%" in report


def test_rail_code_inside_range_is_not_at_rail():
    result = search(FakeTester(LINEAR), target_ma=LINEAR[15] - 0.01)
    assert result.code == 15
    assert not result.at_rail
    assert "range" not in result.report()


NON_MONOTONIC = [4.0, 4.5, 5.0, 6.0, 5.45, 6.5, 7.0, 6.8, 7.2, 7.4, 7.6, 7.8, 8.0, 8.2, 8.4, 8.3]


def test_non_monotonic_picks_nearest():
    result = search(FakeTester(NON_MONOTONIC))
    assert result.code == 4
    assert result.current_ma == 5.45


def test_non_monotonic_out_of_range_at_inner_code():
    result = search(FakeTester(NON_MONOTONIC), target_ma=9.0)
    assert result.code == 14
    assert result.out_of_range
    assert not result.at_rail
    assert "above the measured range" in result.report()
    assert "nearest code was taken" in result.report()


def test_code_subset():
    tester = FakeTester(LINEAR)
    result = search(tester, codes=range(8, 12))
    assert tester.asked == [8, 9, 10, 11]
    assert result.code == 8
    assert result.at_rail


@pytest.mark.parametrize("target", [0.0, -5.5, math.nan, math.inf])
def test_bad_target(target):
    with pytest.raises(TrimError, match="target"):
        search(FakeTester(LINEAR), target_ma=target)


def test_no_codes():
    with pytest.raises(TrimError, match="no codes"):
        search(FakeTester(LINEAR), codes=[])
