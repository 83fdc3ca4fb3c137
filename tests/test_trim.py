import math

import pytest

from kudlna.trim import TrimError, TrimResult, search

LINEAR = [4.6 + 0.25 * code for code in range(16)]

# steps that grow and shrink along the range, as a DAC with a weak MSB would give
UNEQUAL = [3.1, 3.15, 3.6, 3.62, 4.4, 4.41, 4.9, 5.5, 5.52, 6.3, 6.31, 6.9, 7.0, 8.2, 8.21, 9.5]

# supply current at tt for IREF x0.8, x1.0 and x1.2, from the last full 16-code scan
# on the extracted core (bench trimmed), which picked codes 13, 7 and 3
TT_X0P8 = [3.4429, 3.60684, 3.77252, 3.9341, 4.09882, 4.25826, 4.4196, 4.57712,
           4.7392, 4.89495, 5.05269, 5.20684, 5.36427, 5.51693, 5.67164, 5.82292]
TT_X1P0 = [4.17815, 4.37629, 4.57708, 4.77237, 4.97223, 5.16494, 5.36047, 5.55086,
           5.74777, 5.93604, 6.12723, 6.31357, 6.50463, 6.68918, 6.87672, 7.05962]
TT_X1P2 = [4.89282, 5.12414, 5.3591, 5.58709, 5.82121, 6.0462, 6.27502, 6.49733,
           6.72826, 6.9481, 7.17187, 7.38947, 7.61332, 7.82884, 8.04836, 8.26196]

CURVES = {"linear": LINEAR, "unequal": UNEQUAL, "tt_x0.8": TT_X0P8, "tt_x1.0": TT_X1P0, "tt_x1.2": TT_X1P2}


class FakeTester:
    """Fake tester that plays back a current for each code and can misbehave at one call."""

    def __init__(self, currents, fault=None, at=None):
        self.currents = currents
        self.fault = fault
        self.at = at
        self.asked = []
        self.last = None

    def __call__(self, code):
        position = len(self.asked)
        self.asked.append(code)
        current = self.currents[code]
        if position != self.at:
            self.last = current
            return code, current
        if self.fault == "raise":
            raise RuntimeError("transient did not converge")
        if self.fault == "none":
            return None
        if self.fault == "stale":
            return code, self.last
        if self.fault == "wrong code":
            return code + 1, current
        if self.fault == "bare current":
            return current
        return code, self.fault


def full_scan(currents, target):
    return min(range(len(currents)), key=lambda code: (abs(currents[code] - target), code))


def targets(currents):
    """Every code's own current, points between neighbours, and beyond both ends."""
    found = [currents[0] - 1.0, currents[0] - 1e-9, currents[-1] + 1e-9, currents[-1] + 1.0]
    for code, current in enumerate(currents):
        found.append(current)
        if code + 1 < len(currents):
            step = currents[code + 1] - current
            found += [current + fraction * step for fraction in (0.01, 0.25, 0.49, 0.5, 0.51, 0.75, 0.99)]
    return found


def test_linear_curve_picks_nearest():
    tester = FakeTester(LINEAR)
    result = search(tester)
    assert isinstance(result, TrimResult)
    assert tester.asked == [8, 4, 2, 3]
    assert result.measurements == 4
    assert result.currents_ma == {code: LINEAR[code] for code in (2, 3, 4, 8)}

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


@pytest.mark.parametrize("currents, code", [(TT_X0P8, 13), (TT_X1P0, 7), (TT_X1P2, 3)])
def test_tt_curves_give_the_full_scan_codes(currents, code):
    tester = FakeTester(currents)
    result = search(tester)
    assert result.code == code
    assert result.current_ma == currents[code]
    assert len(tester.asked) <= 6


@pytest.mark.parametrize("target, code", [
    (3.0, 0), (3.12, 0), (3.13, 1), (3.4, 2), (4.0, 3), (4.02, 4), (5.25, 7), (5.51, 7),
    (5.515, 8), (5.9, 8), (6.0, 9), (6.305, 9), (7.5, 12), (7.7, 13), (8.3, 14), (9.0, 15),
    (10.0, 15),
])
def test_unequal_steps_known_codes(target, code):
    assert search(FakeTester(UNEQUAL), target_ma=target).code == code


@pytest.mark.parametrize("name", CURVES)
def test_same_code_as_full_scan_within_six_measurements(name):
    currents = CURVES[name]
    for target in targets(currents):
        tester = FakeTester(currents)
        result = search(tester, target_ma=target)
        assert result.code == full_scan(currents, target), (name, target)
        assert result.current_ma == currents[result.code]
        assert len(tester.asked) <= 6, (name, target, tester.asked)
        assert len(set(tester.asked)) == len(tester.asked)
        assert result.measurements == len(tester.asked)
        assert sorted(result.currents_ma) == sorted(tester.asked)


@pytest.mark.parametrize("name", CURVES)
def test_target_on_a_code_takes_that_code(name):
    currents = CURVES[name]
    for code, current in enumerate(currents):
        result = search(FakeTester(currents), target_ma=current)
        assert result.code == code
        assert result.error_pct == 0
        assert not result.out_of_range


@pytest.mark.parametrize("code", range(15))
def test_tie_takes_lower_code(code):
    # quarter-mA steps and a target an eighth above a code, all exact in binary
    currents = [4.0 + 0.25 * step for step in range(16)]
    result = search(FakeTester(currents), target_ma=currents[code] + 0.125)
    assert result.code == code


def test_tie_at_the_default_target():
    # 5.25 mA at code 4 and 5.75 mA at code 5
    currents = [3.25 + 0.5 * step for step in range(16)]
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
@pytest.mark.parametrize("target", [5.5, 6.0, 4.0, 9.0])
def test_bad_measurement_at_every_position_raises(fault, message, target):
    clean = FakeTester(LINEAR)
    search(clean, target_ma=target)

    # a stale value needs a measurement before it
    first = 1 if fault == "stale" else 0
    for position in range(first, len(clean.asked)):
        tester = FakeTester(LINEAR, fault=fault, at=position)
        with pytest.raises(TrimError, match=message) as caught:
            search(tester, target_ma=target)
        assert f"code {clean.asked[position]}" in str(caught.value)
        assert tester.asked == clean.asked[:position + 1]


def test_stale_value_of_design_review_case():
    # code 4's meas fails and the vector still holds code 8's 5.50 mA
    currents = [4.9 + 0.075 * code for code in range(16)]
    currents[8] = 5.5
    with pytest.raises(TrimError, match="code 4: .*stale"):
        search(FakeTester(currents, fault="stale", at=1))


def test_trim_error_is_runtime_error():
    assert issubclass(TrimError, RuntimeError)


@pytest.mark.parametrize("target, code, error_pct, side", [
    (9.0, 15, -7.222222, "above"),
    (8.36, 15, -0.119617, "above"),
    (4.0, 0, 15.0, "below"),
    (4.59, 0, 0.217865, "below"),
])
def test_target_beyond_range_takes_rail(target, code, error_pct, side):
    tester = FakeTester(LINEAR)
    result = search(tester, target_ma=target)
    assert result.code == code
    assert result.at_rail
    assert result.out_of_range
    assert code in tester.asked
    assert len(tester.asked) <= 6
    assert result.error_pct == pytest.approx(error_pct, rel=1e-5)
    report = result.report()
    assert f"{side} the measured range" in report
    assert "rail code was taken" in report
    assert f"{error_pct:+.2f}%" in report


@pytest.mark.parametrize("code", [0, 15])
def test_rail_code_inside_range_is_not_at_rail(code):
    result = search(FakeTester(LINEAR), target_ma=LINEAR[code])
    assert result.code == code
    assert not result.at_rail
    assert not result.out_of_range
    assert "range" not in result.report()


@pytest.mark.parametrize("currents, target, codes", [
    # code 4 above code 8
    ([*LINEAR[:4], 7.0, *LINEAR[5:]], 5.5, "codes 4 and 8"),
    # code 6 level with code 8, measured apart
    ([*LINEAR[:6], LINEAR[8], *LINEAR[7:]], 6.0, "codes 6 and 8"),
    # a dip at code 3 below code 2
    ([*LINEAR[:3], 5.0, *LINEAR[4:]], 5.5, "codes 2 and 3"),
    # a falling curve, whichever end the target lies beyond
    (LINEAR[::-1], 9.0, "codes 8 and 12"),
    (LINEAR[::-1], 4.0, "codes 4 and 8"),
])
def test_non_monotonic_curve_fails(currents, target, codes):
    with pytest.raises(TrimError, match=f"{codes}: .* not monotonic"):
        search(FakeTester(currents), target_ma=target)


def test_code_subset():
    tester = FakeTester(LINEAR)
    result = search(tester, codes=range(8, 12))
    assert set(tester.asked) <= {8, 9, 10, 11}
    assert result.code == 8
    assert result.at_rail
    assert "below the measured range" in result.report()


def test_single_code():
    tester = FakeTester(LINEAR)
    result = search(tester, codes=[5])
    assert tester.asked == [5]
    assert result.code == 5
    assert result.measurements == 1


@pytest.mark.parametrize("codes, message", [
    ([0, 2, 4, 6], "contiguous"),
    ([3, 2, 1, 0], "contiguous"),
    ([0, 1, 1, 2], "repeat"),
    ([0, 1.5, 2], "not an integer"),
    ([0, True], "not an integer"),
])
def test_bad_codes(codes, message):
    tester = FakeTester(LINEAR)
    with pytest.raises(TrimError, match=message):
        search(tester, codes=codes)
    assert tester.asked == []


@pytest.mark.parametrize("target", [0.0, -5.5, math.nan, math.inf])
def test_bad_target(target):
    with pytest.raises(TrimError, match="target"):
        search(FakeTester(LINEAR), target_ma=target)


def test_no_codes():
    with pytest.raises(TrimError, match="no codes"):
        search(FakeTester(LINEAR), codes=[])
