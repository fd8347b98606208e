# ---------------------------------------------------------------------------
# test_search.py  Skew bisection on analytic pass-fail and delay models
# ---------------------------------------------------------------------------
from types import SimpleNamespace

import pytest

from lutra import method
from lutra.search import PS, Interpolation, Limits, Search, SearchError

WINDOW = 2.2e-9
VDD = 1.2
ELEC = SimpleNamespace(vdd=VDD)
EXCURSION_LIMIT = method.EXCURSION * VDD

# ---------------------------------------------------------------------------
# Models
# ---------------------------------------------------------------------------
HYPERBOLIC_Q = {"Q": (100 * PS, 20 * PS), "Q_N": (120 * PS, 10 * PS)}
HYPERBOLIC_QN = {"Q": (100 * PS, 10 * PS), "Q_N": (120 * PS, 20 * PS)}
SHARP = {"Q": (100 * PS, 2 * PS), "Q_N": (120 * PS, 1 * PS)}


def outcome(passed, metrics):
    return SimpleNamespace(passed=passed, metrics=metrics)


class Hyperbolic:
    """Passes above the boundary with delay d0 * (1 + k / (margin - boundary))."""

    def __init__(self, boundary, shape=HYPERBOLIC_Q):
        self.boundary = boundary
        self.shape = shape
        self.margins = []

    def __call__(self, margin):
        self.margins.append(margin)
        if margin <= self.boundary:
            return outcome(False, {out: None for out in self.shape})
        return outcome(True, {out: d0 * (1 + k / (margin - self.boundary))
                              for out, (d0, k) in self.shape.items()})

    def pushout_boundary(self):
        bounds = []
        for d0, k in self.shape.values():
            reference = d0 * (1 + k / (WINDOW - self.boundary))
            bounds.append(self.boundary + k / ((1 + method.PUSHOUT) * reference / d0 - 1))
        return max(bounds)


class Ramp:
    """Flat metric above the knee, rising linearly below it to the pass-fail boundary.

    The slope puts the pushout boundary exactly 1 ps below the knee. Each
    feature (low, high, passed, value) overrides the model inside its range.
    """

    def __init__(self, criterion="delay", boundary=0.0, knee=30 * PS, features=()):
        self.criterion = criterion
        self.boundary = boundary
        self.knee = knee
        self.base = 100 * PS if criterion == "delay" else 0.01
        limit = (1 + method.PUSHOUT) * self.base if criterion == "delay" else EXCURSION_LIMIT
        self.slope = (limit - self.base) / PS
        self.features = list(features)

    @property
    def pushout_boundary(self):
        return self.knee - PS

    def __call__(self, margin):
        for low, high, passed, value in self.features:
            if low < margin < high:
                return outcome(passed, {"Q": value})
        if margin <= self.boundary:
            return outcome(False, {"Q": None})
        return outcome(True, {"Q": self.base + self.slope * max(0.0, self.knee - margin)})


def pushout(criterion):
    return lambda sample, reference: method.pushout_passes(sample, reference, ELEC, criterion)


def searcher(model, criterion="delay", trend=True, **limits):
    return Search(model, pushout(criterion), WINDOW, criterion, Limits(**limits), trend=trend)


def assert_accurate(result, model):
    target = model.pushout_boundary()
    assert target - 1e-18 <= result.value <= target + 0.25 * PS
    assert result.fail < target
    assert model.boundary < result.passfail <= model.boundary + 1.0 * PS
    assert result.passfail_fail <= model.boundary


# ---------------------------------------------------------------------------
# Accuracy of both brackets
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("boundary", [-300 * PS, 30 * PS, 600 * PS])
@pytest.mark.parametrize("shape", [HYPERBOLIC_Q, HYPERBOLIC_QN], ids=["q_decides", "qn_decides"])
def test_value_within_width_of_true_boundary(boundary, shape):
    model = Hyperbolic(boundary, shape)
    result = searcher(model).run()
    assert_accurate(result, model)
    assert result.good, result.problems
    assert result.simulations <= 40


@pytest.mark.parametrize("offset", [-7 * PS, 3 * PS])
def test_value_with_prediction(offset):
    model = Hyperbolic(30 * PS)
    result = searcher(model).run(model.pushout_boundary() + offset)
    assert_accurate(result, model)


def test_good_prediction_needs_fewer_simulations():
    blind = Hyperbolic(30 * PS)
    guided = Hyperbolic(30 * PS)
    without = searcher(blind).run(None)
    with_prediction = searcher(guided).run(guided.pushout_boundary() + 3 * PS)
    assert_accurate(without, blind)
    assert_accurate(with_prediction, guided)
    assert with_prediction.simulations < without.simulations
    assert len(guided.margins) == with_prediction.simulations


def test_low_prediction_on_monotonic_model_is_good():
    # pass end of the start bracket fails, so the bracket is widened once upward
    model = Hyperbolic(30 * PS)
    result = searcher(model).run(model.pushout_boundary() - 30 * PS)
    assert_accurate(result, model)
    assert result.problems == []
    assert result.good


# ---------------------------------------------------------------------------
# Bracket widths
# ---------------------------------------------------------------------------
def test_pushout_width_limit():
    model = Hyperbolic(30 * PS)
    reached = searcher(model).run()
    width = reached.value - reached.fail
    assert width <= 0.25 * PS

    above = searcher(Hyperbolic(30 * PS), pushout_width=width * 1.001).run()
    assert (above.value, above.fail) == (reached.value, reached.fail)

    below = searcher(Hyperbolic(30 * PS), pushout_width=width * 0.999).run()
    assert below.value - below.fail == pytest.approx(width / 2, rel=1e-6)
    assert model.pushout_boundary() - 1e-18 <= below.value <= model.pushout_boundary() + width / 2


def test_passfail_width_limit():
    model = Hyperbolic(30 * PS)
    reached = searcher(model).run()
    width = reached.passfail - reached.passfail_fail
    assert width <= 1.0 * PS

    above = searcher(Hyperbolic(30 * PS), passfail_width=width * 1.001).run()
    assert (above.passfail, above.passfail_fail) == (reached.passfail, reached.passfail_fail)

    below = searcher(Hyperbolic(30 * PS), passfail_width=width * 0.999).run()
    assert below.passfail - below.passfail_fail == pytest.approx(width / 2, rel=1e-6)
    assert model.boundary < below.passfail <= model.boundary + width / 2


# ---------------------------------------------------------------------------
# Count limits
# ---------------------------------------------------------------------------
def test_simulation_limit():
    spent = searcher(Hyperbolic(30 * PS)).run().simulations
    assert spent <= Limits().simulations == 40

    enough = searcher(Hyperbolic(30 * PS), simulations=spent).run()
    assert enough.simulations == spent
    with pytest.raises(SearchError, match="simulations"):
        searcher(Hyperbolic(30 * PS), simulations=spent - 1).run()


@pytest.mark.parametrize("side", [+1, -1], ids=["boundary_above", "boundary_below"])
@pytest.mark.parametrize("distance, reachable", [(159 * PS, True), (161 * PS, False)],
                         ids=["159ps", "161ps"])
def test_doublings_limit(side, distance, reachable):
    # three doublings of the 20 ps start step reach 160 ps from the prediction, and the
    # pass-fail boundary lies within the first step below the pushout boundary
    model = Hyperbolic(0.0, SHARP)
    prediction = model.pushout_boundary() - side * distance
    search = searcher(model, doublings=3)
    if reachable:
        assert_accurate(search.run(prediction), model)
    else:
        with pytest.raises(SearchError, match="3 doublings"):
            search.run(prediction)


# ---------------------------------------------------------------------------
# Pushout and excursion criteria
# ---------------------------------------------------------------------------
REFERENCE = method.Sample(WINDOW, True, {"Q": 100 * PS, "Q_N": 80 * PS})


@pytest.mark.parametrize("factor, passes", [(1.0999, True), (1.1001, False)])
@pytest.mark.parametrize("output", ["Q", "Q_N"])
def test_pushout_fraction(factor, passes, output):
    metrics = dict(REFERENCE.metrics)
    metrics[output] = factor * REFERENCE.metrics[output]
    sample = method.Sample(0.0, True, metrics)
    assert method.pushout_passes(sample, REFERENCE, ELEC, "delay") is passes


@pytest.mark.parametrize("fraction, passes", [(0.0999, True), (0.1001, False)])
def test_excursion_bound(fraction, passes):
    sample = method.Sample(0.0, True, {"Q": fraction * VDD, "Q_N": 0.0})
    assert method.pushout_passes(sample, REFERENCE, ELEC, "excursion") is passes


@pytest.mark.parametrize("criterion, good, bad", [
    ("delay", {"Q": 105 * PS, "Q_N": 84 * PS}, {"Q": 115 * PS, "Q_N": 92 * PS}),
    ("excursion", {"Q": 0.05, "Q_N": 0.05}, {"Q": 0.13, "Q_N": 0.13}),
])
def test_worst_output_decides(criterion, good, bad):
    for failing in ("Q", "Q_N"):
        metrics = dict(good)
        metrics[failing] = bad[failing]
        sample = method.Sample(0.0, True, metrics)
        assert not method.pushout_passes(sample, REFERENCE, ELEC, criterion)
    assert method.pushout_passes(method.Sample(0.0, True, good), REFERENCE, ELEC, criterion)


def test_failed_sample_never_pushes():
    sample = method.Sample(0.0, False, dict(REFERENCE.metrics))
    assert not method.pushout_passes(sample, REFERENCE, ELEC, "delay")
    assert not method.pushout_passes(sample, REFERENCE, ELEC, "excursion")


def test_missing_measurement_never_pushes():
    sample = method.Sample(0.0, True, {"Q": 100 * PS, "Q_N": None})
    assert method.pushout_passes(sample, REFERENCE, ELEC, "delay") is False


def test_passing_sample_without_crossing_ends_the_failing_bracket():
    # below 40 ps the flop still captures but Q_N never crosses its threshold; the
    # widening must stop there as at any other pushout failure
    def model(margin):
        if margin < 40 * PS:
            return outcome(True, {"Q": 100 * PS, "Q_N": None})
        return outcome(True, {"Q": 100 * PS, "Q_N": 80 * PS})

    finder = searcher(model)
    finder.reference = finder.get(WINDOW)
    fail = finder.widen(finder.pushes, 0.0, 0.0, -1, False)
    assert fail == 0.0
    good = finder.widen(finder.pushes, 0.0, 0.0, +1, True)
    assert good == 40 * PS


def test_reference_without_output_raises():
    sample = method.Sample(0.0, True, {"Q": 100 * PS, "Q_N": 80 * PS, "QX": 1 * PS})
    with pytest.raises(method.MethodError):
        method.pushout_passes(sample, REFERENCE, ELEC, "delay")


def test_sample_without_output_does_not_push():
    sample = method.Sample(0.0, True, {"Q": 100 * PS})
    try:
        pushed = method.pushout_passes(sample, REFERENCE, ELEC, "delay")
    except (KeyError, method.MethodError):
        pushed = False
    assert pushed is False


def test_unknown_criterion_raises():
    sample = method.Sample(0.0, True, {"Q": 500 * PS, "Q_N": 500 * PS})
    with pytest.raises((ValueError, method.MethodError)):
        method.pushout_passes(sample, REFERENCE, ELEC, "slew")


def test_search_unknown_criterion_raises():
    with pytest.raises((ValueError, SearchError)):
        Search(Ramp(), pushout("delay"), WINDOW, "slew").run()


# ---------------------------------------------------------------------------
# Monotonicity
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("criterion", ["delay", "excursion"])
def test_ramp_model_is_good(criterion):
    model = Ramp(criterion)
    result = searcher(model, criterion).run()
    assert model.pushout_boundary - 1e-18 <= result.value <= model.pushout_boundary + 0.25 * PS
    assert result.good, result.problems


def test_passing_margin_below_passfail_value():
    # island around pass-fail value - 5 ps, slow enough to fail the pushout
    model = Ramp(features=[(-6 * PS, -4 * PS, True, 1000 * PS)])
    result = searcher(model).run()
    assert 0.0 < result.passfail <= 1.0 * PS
    assert not result.monotonic
    assert not result.good
    assert any("below the pass-fail value" in problem for problem in result.problems)


def test_failing_margin_above_value():
    model = Ramp()
    top = model.pushout_boundary
    model.features.append((top + 45 * PS, top + 55 * PS, True, 200 * PS))
    result = searcher(model).run()
    assert not result.good
    assert any("above the value" in problem for problem in result.problems)


@pytest.mark.parametrize("criterion, limit", [("delay", 0.1 * PS), ("excursion", 1e-3)])
@pytest.mark.parametrize("share, falls", [(0.9, False), (1.1, True)])
def test_metric_drop_limit(criterion, limit, share, falls):
    # dip 4 to 6 ps above the boundary, where the model is otherwise flat
    model = Ramp(criterion)
    top = model.pushout_boundary
    model.features.append((top + 4 * PS, top + 6 * PS, True, model.base - share * limit))
    search = searcher(model, criterion)
    result = search.run()
    assert any(top + 4 * PS < key * PS < top + 6 * PS for key in search.samples)
    assert result.monotonic is not falls
    assert result.good is not falls
    if falls:
        assert any("falls from" in problem for problem in result.problems)


@pytest.mark.parametrize("share, falls", [(0.9, False), (1.1, True)])
def test_unjudged_trend_is_kept_and_leaves_the_result_good(share, falls):
    model = Ramp()
    top = model.pushout_boundary
    model.features.append((top + 4 * PS, top + 6 * PS, True, model.base - share * 0.1 * PS))
    judged = searcher(model).run()
    kept = searcher(model, trend=False).run()
    assert kept.value == judged.value and kept.good
    assert kept.trend == judged.trend and bool(kept.trend) is falls
    assert not any("falls from" in problem for problem in kept.problems)
    assert judged.good is not falls


def test_missing_metric_at_passing_margin():
    model = Ramp(features=[(0.0, 2 * PS, True, None)])
    result = searcher(model).run()
    assert not result.good
    assert any("no measurement" in problem for problem in result.problems)


# ---------------------------------------------------------------------------
# Reference margin
# ---------------------------------------------------------------------------
def test_reference_margin_just_passing():
    model = Hyperbolic(WINDOW - 1 * PS)
    result = searcher(model).run()
    assert model.boundary < result.value <= WINDOW


def test_reference_margin_failing():
    with pytest.raises(SearchError, match="reference"):
        searcher(Hyperbolic(WINDOW + 1 * PS)).run()


def test_reference_without_metric():
    def sample(margin):
        return outcome(True, {"Q": 100 * PS, "Q_N": None})
    with pytest.raises(SearchError, match="reference"):
        searcher(sample).run()


def test_reference_without_any_metric():
    def sample(margin):
        return outcome(margin > 0.0, {})
    with pytest.raises(SearchError):
        searcher(sample).run()


# ---------------------------------------------------------------------------
# Pass-fail estimate of the interpolating search
# ---------------------------------------------------------------------------
def growth_estimate(output, delay):
    """Estimate from samples 30 and 40 ps above a pass-fail boundary at 0 ps."""
    model = Hyperbolic(0.0)
    search = Interpolation(lambda margins: [model(margin) for margin in margins],
                           pushout("delay"), lambda sample, reference: None, WINDOW, "delay")
    search.reference = outcome(True, dict({"Q": 100 * PS, "Q_N": 120 * PS}, **{output: delay}))
    search.visit([120, 160])
    return search.passfail_estimate(160)


@pytest.mark.parametrize("output", ["Q", "Q_N"])
@pytest.mark.parametrize("delay", [80 * PS, 1e-3 * PS], ids=["80ps", "1fs"])
def test_passfail_estimate_takes_a_positive_reference_delay(output, delay):
    estimate = growth_estimate(output, delay)
    assert estimate is not None and estimate < 120


@pytest.mark.parametrize("output", ["Q", "Q_N"])
@pytest.mark.parametrize("delay", [None, 0.0, -1e-3 * PS, -80 * PS],
                         ids=["missing", "zero", "-1fs", "-80ps"])
def test_passfail_estimate_refuses_a_missing_or_non_positive_reference_delay(output, delay):
    assert growth_estimate(output, delay) is None


# ---------------------------------------------------------------------------
# Margins of an earlier search judged again
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("judged, problem", [
    ((), None),
    ((-10 * PS,), "passes at -10.00 ps, below the pass-fail value"),
    ((20 * PS,), "pushout passes at +20.00 ps, below the failing"),
    ((45 * PS,), "fails at +45.00 ps, above the value"),
])
def test_bisection_judges_the_margins_of_an_earlier_search(judged, problem):
    # a capture at -10 ps, a pushout pass at 20 ps and a miss at 45 ps,
    # none of which the bisection's own checks reach
    model = Ramp(features=[(-10.5 * PS, -9.5 * PS, True, 200 * PS),
                           (19.9 * PS, 20.1 * PS, True, 100 * PS),
                           (44.9 * PS, 45.1 * PS, False, None)])
    found = searcher(model).run(prediction=29 * PS, judged=judged)
    if problem is None:
        assert found.good and found.flagged == []
    else:
        assert any(text.startswith(problem) for text in found.problems), found.problems
        assert list(judged) == found.flagged
