# ---------------------------------------------------------------------------
# test_interpolation.py  Interpolating search on analytic models
# ---------------------------------------------------------------------------
import math
import random
from types import SimpleNamespace

import pytest

from lutra import method
from lutra.search import PS, Interpolation, Limits, SearchError
from test_search import Ramp as LoneRamp

WINDOW = 2.2e-9
VDD = 1.2
ELEC = SimpleNamespace(vdd=VDD)
STEP = 0.25 * PS


def outcome(passed, metrics):
    return SimpleNamespace(passed=passed, metrics=metrics)


# ---------------------------------------------------------------------------
# Models: each maps a margin to an outcome and knows its true boundaries
# ---------------------------------------------------------------------------
class Metastable:
    """Clock-to-output rising as the log of the margin to the boundary s0.

    d(s) = d0 + tau * ln(1 + c / (s - s0)) above s0; below it the flop
    misses the data. Each output has its own d0, tau and c.
    """

    def __init__(self, s0=30 * PS, shape=None, noise=0.0, seed=7):
        self.s0 = s0
        self.shape = shape or {"Q": (180 * PS, 12 * PS, 40 * PS),
                               "Q_N": (160 * PS, 10 * PS, 30 * PS)}
        self.noise = noise
        self.seed = seed
        self.calls = []

    def delay(self, out, margin):
        d0, tau, c = self.shape[out]
        value = d0 + tau * math.log(1 + c / (margin - self.s0))
        if self.noise:
            # the same margin always draws the same noise
            draw = random.Random(f"{self.seed}/{out}/{round(margin / PS, 6)}").uniform(-1, 1)
            value += self.noise * draw
        return value

    def __call__(self, margins):
        self.calls.append(list(margins))
        found = []
        for margin in margins:
            if margin <= self.s0:
                found.append(outcome(False, {out: None for out in self.shape}))
            else:
                found.append(outcome(True, {out: self.delay(out, margin) for out in self.shape}))
        return found

    def pushout_boundary(self):
        bounds = []
        for d0, tau, c in self.shape.values():
            reference = d0 + tau * math.log(1 + c / (WINDOW - self.s0))
            grow = ((1 + method.PUSHOUT) * reference - d0) / tau
            bounds.append(self.s0 + c / math.expm1(grow))
        return max(bounds)

    @property
    def passfail_boundary(self):
        return self.s0


class Ramp(LoneRamp):
    """The bisection tests' flat-then-ramp model, taking margins in batches.

    Its boundaries sit off the lattice (pass-fail at 0.3 ps, knee at 30.1 ps),
    so a value on the lattice is never the boundary itself.
    """

    def __init__(self, criterion="delay", boundary=0.3 * PS, knee=30.1 * PS, features=()):
        super().__init__(criterion, boundary, knee, features)
        self.calls = []

    @property
    def passfail_boundary(self):
        return self.boundary

    def pushout_boundary(self):
        return self.knee - PS

    def __call__(self, margins):
        self.calls.append(list(margins))
        return [super(Ramp, self).__call__(margin) for margin in margins]


class Step:
    """Clock-to-output steps from d0 to 3 d0 at the pushout boundary: nothing to interpolate."""

    def __init__(self, boundary=40.1 * PS, passfail=20.6 * PS):
        self.boundary = boundary
        self.passfail_boundary = passfail
        self.calls = []

    def pushout_boundary(self):
        return self.boundary

    def __call__(self, margins):
        self.calls.append(list(margins))
        found = []
        for margin in margins:
            if margin <= self.passfail_boundary:
                found.append(outcome(False, {"Q": None}))
            elif margin < self.boundary:
                found.append(outcome(True, {"Q": 300 * PS}))
            else:
                found.append(outcome(True, {"Q": 100 * PS}))
        return found


def searcher(model, criterion="delay", trend=True, **limits):
    return Interpolation(
        model, lambda s, r: method.pushout_passes(s, r, ELEC, criterion),
        lambda s, r: method.pushout_metric(s, r, ELEC, criterion),
        WINDOW, criterion, Limits(**limits), trend=trend)


def lattice_above(value, width):
    """The lowest multiple of width strictly above value."""
    return (math.floor(value / width + 1e-9) + 1) * width


def assert_exact(result, model):
    """Pushout value: lowest 0.25 ps step that passes; pass-fail: lowest 1 ps step."""
    assert result.value == pytest.approx(lattice_above(model.pushout_boundary(), STEP), abs=1e-18)
    assert result.fail == pytest.approx(result.value - STEP, abs=1e-18)
    assert result.passfail == pytest.approx(lattice_above(model.passfail_boundary, PS), abs=1e-18)
    assert result.passfail_fail == pytest.approx(result.passfail - PS, abs=1e-18)


# ---------------------------------------------------------------------------
# Accuracy on each model, from any prediction
# ---------------------------------------------------------------------------
PREDICTIONS = [None, -60 * PS, -7 * PS, -0.1 * PS, 0.0, 3 * PS, 30 * PS]
PREDICTION_IDS = ["none", "-60ps", "-7ps", "-0.1ps", "exact", "+3ps", "+30ps"]


@pytest.mark.parametrize("offset", PREDICTIONS, ids=PREDICTION_IDS)
@pytest.mark.parametrize("s0", [-300 * PS, 30.4 * PS, 600.7 * PS])
def test_metastable_curve(offset, s0):
    model = Metastable(s0)
    prediction = None if offset is None else model.pushout_boundary() + offset
    result = searcher(model).run(prediction)
    assert_exact(result, model)
    assert result.good, result.problems
    assert result.simulations <= 40


@pytest.mark.parametrize("offset", PREDICTIONS, ids=PREDICTION_IDS)
@pytest.mark.parametrize("criterion", ["delay", "excursion"])
def test_flat_then_ramp(offset, criterion):
    model = Ramp(criterion)
    prediction = None if offset is None else model.pushout_boundary() + offset
    result = searcher(model, criterion).run(prediction)
    assert_exact(result, model)
    assert result.good, result.problems


@pytest.mark.parametrize("offset", PREDICTIONS, ids=PREDICTION_IDS)
def test_step_that_no_interpolation_follows(offset):
    model = Step()
    prediction = None if offset is None else model.pushout_boundary() + offset
    result = searcher(model).run(prediction)
    assert_exact(result, model)
    assert result.good, result.problems
    assert result.simulations <= 40


@pytest.mark.parametrize("seed", range(6))
def test_metastable_curve_with_noise(seed):
    # 0.05 ps on every delay moves the found value by at most one step
    model = Metastable(30.4 * PS, noise=0.05 * PS, seed=seed)
    clean = Metastable(30.4 * PS)
    result = searcher(model).run(model.pushout_boundary() + 2 * PS)
    assert abs(result.value - lattice_above(clean.pushout_boundary(), STEP)) <= STEP + 1e-18
    assert result.passfail == pytest.approx(lattice_above(clean.s0, PS), abs=1e-18)
    assert result.value - result.fail == pytest.approx(STEP, abs=1e-18)
    assert result.good, result.problems


@pytest.mark.parametrize("offset", PREDICTIONS, ids=PREDICTION_IDS)
@pytest.mark.parametrize("make", [lambda: Metastable(30.4 * PS), lambda: Ramp("delay"),
                                  lambda: Ramp("excursion"), lambda: Step()],
                         ids=["metastable", "ramp_delay", "ramp_excursion", "step"])
def test_the_value_alone_is_the_whole_search_value_for_fewer_simulations(offset, make):
    whole_model, alone_model = make(), make()
    criterion = getattr(whole_model, "criterion", "delay")
    prediction = None if offset is None else whole_model.pushout_boundary() + offset
    whole = searcher(whole_model, criterion).run(prediction)
    alone = searcher(alone_model, criterion).run(prediction, value_only=True)
    assert (alone.value, alone.fail) == (whole.value, whole.fail)
    assert alone.passfail is None and alone.passfail_fail is None
    assert alone.good and alone.problems == [] and alone.flagged == []
    assert alone.simulations < whole.simulations
    # the margins of the value alone are the first margins of the whole search
    assert sum(map(len, alone_model.calls)) == alone.simulations


def test_the_value_alone_judges_no_earlier_margins():
    with pytest.raises(SearchError, match="judges no earlier margins"):
        searcher(Metastable(30.4 * PS)).run(0.0, judged=[10 * PS], value_only=True)


def test_value_does_not_depend_on_the_prediction():
    found = set()
    for offset in PREDICTIONS:
        model = Metastable(30.4 * PS)
        prediction = None if offset is None else model.pushout_boundary() + offset
        result = searcher(model).run(prediction)
        found.add((round(result.value / PS, 6), round(result.passfail / PS, 6)))
    assert len(found) == 1


def test_close_prediction_and_gap_need_few_simulations():
    model = Metastable(30.4 * PS)
    boundary = model.pushout_boundary()
    gap = boundary - model.s0
    result = searcher(model).run(boundary + 0.6 * PS, gap=gap + 0.4 * PS)
    assert_exact(result, model)
    # two ladders for the pushout value, three margins above it, the pass-fail
    # ladder and two margins below it
    assert result.simulations <= 12
    blind = searcher(Metastable(30.4 * PS)).run()
    assert result.simulations < blind.simulations


def test_batches_are_one_run_each():
    model = Metastable(30.4 * PS)
    result = searcher(model).run(model.pushout_boundary())
    assert result.runs == len(model.calls)
    assert result.simulations == sum(len(call) for call in model.calls)   # reference too
    # the margins above the value go out together
    value = round(result.value / PS, 6)
    above = {round(value + extra, 6) for extra in (0.25, 5.0, 50.0)}
    assert any(above <= {round(m / PS, 6) for m in call} for call in model.calls)


def test_shared_reference_is_not_simulated_again():
    model = Metastable(30.4 * PS)
    reference = model([WINDOW])[0]
    model.calls.clear()
    result = searcher(model).run(model.pushout_boundary(), reference=reference)
    assert_exact(result, model)
    assert all(WINDOW not in call for call in model.calls)
    assert result.simulations == sum(len(call) for call in model.calls)


# ---------------------------------------------------------------------------
# Lattice widths and count limits
# ---------------------------------------------------------------------------
def test_pushout_width_sets_the_lattice():
    model = Metastable(30.4 * PS)
    result = searcher(model, pushout_width=0.5 * PS).run()
    assert result.value == pytest.approx(lattice_above(model.pushout_boundary(), 0.5 * PS),
                                         abs=1e-18)
    assert result.value - result.fail == pytest.approx(0.5 * PS, abs=1e-18)


def test_passfail_width_sets_its_lattice():
    model = Metastable(30.4 * PS)
    result = searcher(model, passfail_width=2 * PS).run()
    assert result.passfail == pytest.approx(lattice_above(model.s0, 2 * PS), abs=1e-18)
    assert result.passfail - result.passfail_fail == pytest.approx(2 * PS, abs=1e-18)


@pytest.mark.parametrize("width", [0.2 * PS, 1.1 * PS], ids=["below_pushout", "not_a_multiple"])
def test_passfail_width_off_the_pushout_lattice_is_refused(width):
    with pytest.raises(SearchError, match="multiple"):
        searcher(Metastable(), passfail_width=width)


def test_simulation_limit():
    spent = searcher(Metastable(30.4 * PS)).run().simulations
    enough = searcher(Metastable(30.4 * PS), simulations=spent).run()
    assert enough.simulations == spent
    with pytest.raises(SearchError, match="simulations"):
        searcher(Metastable(30.4 * PS), simulations=spent - 1).run()


@pytest.mark.parametrize("side", [+1, -1], ids=["boundary_above", "boundary_below"])
@pytest.mark.parametrize("distance, reachable", [(139.8 * PS, True), (140.4 * PS, False)],
                         ids=["139.8ps", "140.4ps"])
def test_pushout_doublings_limit(side, distance, reachable):
    # steps of 20, 40 and 80 ps from the prediction's ladder reach 140 ps; the
    # step model offers no slope to extrapolate along
    model = Step()
    prediction = model.pushout_boundary() - side * distance
    search = searcher(model, doublings=3)
    if reachable:
        assert_exact(search.run(prediction), model)
    else:
        with pytest.raises(SearchError, match="3 doublings"):
            search.run(prediction)


@pytest.mark.parametrize("gap, reachable", [(13.0, True), (12.0, False)],
                         ids=["ladder_at_27ps", "ladder_at_28ps"])
def test_passfail_doublings_limit(gap, reachable):
    # value 40.25 ps, pass-fail value 21 ps: the gap puts the ladder at 27 or 28 ps,
    # and gallops of 1, 2 and 4 ps below it reach 20 ps or stop at 21 ps
    model = Step(boundary=40.1 * PS, passfail=20.6 * PS)
    search = searcher(model, doublings=3)
    if reachable:
        assert_exact(search.run(40.25 * PS, gap=gap * PS), model)
    else:
        with pytest.raises(SearchError, match="pass-fail failing margin"):
            search.run(40.25 * PS, gap=gap * PS)


# ---------------------------------------------------------------------------
# Worst output, in both orders
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("order", ["q_worse", "qn_worse"])
def test_worst_output_decides(order):
    slow = (180 * PS, 14 * PS, 60 * PS)
    fast = (160 * PS, 10 * PS, 20 * PS)
    shape = {"Q": slow, "Q_N": fast} if order == "q_worse" else {"Q": fast, "Q_N": slow}
    model = Metastable(30.4 * PS, shape=shape)
    alone = Metastable(30.4 * PS, shape={"Q": slow})
    result = searcher(model).run()
    assert_exact(result, model)
    assert model.pushout_boundary() == pytest.approx(alone.pushout_boundary())


@pytest.mark.parametrize("output", ["Q", "Q_N"])
@pytest.mark.parametrize("factor, passes", [(1.0999, True), (1.1001, False)])
def test_metric_sign_follows_the_pushout_criterion(output, factor, passes):
    reference = method.Sample(WINDOW, True, {"Q": 100 * PS, "Q_N": 80 * PS})
    metrics = {"Q": 101 * PS, "Q_N": 81 * PS}
    metrics[output] = factor * reference.metrics[output]
    sample = method.Sample(0.0, True, metrics)
    metric = method.pushout_metric(sample, reference, ELEC, "delay")
    assert (metric <= 0) is passes
    assert method.pushout_passes(sample, reference, ELEC, "delay") is passes


@pytest.mark.parametrize("fraction, passes", [(0.0999, True), (0.1001, False)])
@pytest.mark.parametrize("output", ["Q", "Q_N"])
def test_excursion_metric_sign(fraction, passes, output):
    reference = method.Sample(WINDOW, True, {"Q": 0.001, "Q_N": 0.001})
    metrics = {"Q": 0.01, "Q_N": 0.01}
    metrics[output] = fraction * VDD
    metric = method.pushout_metric(method.Sample(0.0, True, metrics), reference, ELEC,
                                   "excursion")
    assert (metric < 0) is passes


def test_metric_has_no_value_without_growth_or_pass():
    reference = method.Sample(WINDOW, True, {"Q": 100 * PS})
    for sample in (method.Sample(0.0, True, {"Q": 100 * PS}),
                   method.Sample(0.0, True, {"Q": 99 * PS}),
                   method.Sample(0.0, False, {"Q": 200 * PS}),
                   method.Sample(0.0, True, {"Q": None})):
        assert method.pushout_metric(sample, reference, ELEC, "delay") is None
    with pytest.raises(method.MethodError):
        method.pushout_metric(method.Sample(0.0, True, {"Q_N": 1 * PS}), reference, ELEC,
                              "delay")
    with pytest.raises(method.MethodError):
        method.pushout_metric(method.Sample(0.0, True, {"Q": 1 * PS}), reference, ELEC, "slew")


# ---------------------------------------------------------------------------
# Missing and garbled samples
# ---------------------------------------------------------------------------
def test_fewer_samples_than_margins_fail():
    model = Metastable(30.4 * PS)
    with pytest.raises(SearchError, match="samples returned"):
        searcher(lambda margins: model(margins)[:-1]).run(model.pushout_boundary())


@pytest.mark.parametrize("garble", [
    lambda s: None,
    lambda s: SimpleNamespace(passed="yes", metrics=s.metrics),
    lambda s: SimpleNamespace(passed=s.passed, metrics=None),
], ids=["none", "passed_not_bool", "no_metrics"])
def test_garbled_sample_fails(garble):
    model = Metastable(30.4 * PS)

    def sample(margins):
        found = model(margins)
        return [garble(s) if n == len(found) - 1 and len(model.calls) > 1 else s
                for n, s in enumerate(found)]
    with pytest.raises(SearchError, match="garbled"):
        searcher(sample).run(model.pushout_boundary())


def test_sample_function_returning_nothing_fails():
    with pytest.raises(SearchError, match="samples returned"):
        searcher(lambda margins: None).run()


@pytest.mark.parametrize("reference", [
    outcome(False, {"Q": 100 * PS}),
    outcome(True, {"Q": None}),
    outcome(True, {}),
], ids=["fails", "no_delay", "no_output"])
def test_reference_that_does_not_pass_fails(reference):
    with pytest.raises(SearchError, match="reference"):
        searcher(Metastable(30.4 * PS)).run(None, reference=reference)


# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------
def test_passing_margin_below_passfail_value():
    # island 4 to 6 ps below the pass-fail value, slow enough to fail the pushout
    model = Ramp(features=[(-5.95 * PS, -4.05 * PS, True, 1000 * PS)])
    result = searcher(model).run()
    assert not result.good
    assert any("below the pass-fail value" in problem for problem in result.problems)


@pytest.mark.parametrize("offset", [0.25, 5.0, 50.0])
def test_failing_margin_above_value(offset):
    model = Ramp()
    top = lattice_above(model.pushout_boundary(), STEP)
    model.features.append((top + (offset - 0.1) * PS, top + (offset + 0.1) * PS, True,
                           200 * PS))
    result = searcher(model).run(model.pushout_boundary())
    assert not result.good
    assert any("above the value" in problem for problem in result.problems)


def test_pushout_passing_below_the_fail_end():
    # the ladder at the prediction meets a pushing island one step below a failing
    # margin; the search goes on up to the real boundary and reports the island
    model = Ramp()
    top = lattice_above(model.pushout_boundary(), STEP)
    prediction = top - 10 * PS
    model.features.append((prediction - STEP - 0.1 * PS, prediction - STEP + 0.1 * PS, True,
                           100 * PS))
    result = searcher(model).run(prediction)
    assert result.value == pytest.approx(top, abs=1e-18)
    assert not result.good
    assert any("pushout passes at" in problem for problem in result.problems)


def test_pushing_island_at_the_prediction_is_caught_above():
    # an island two steps wide where the ladder lands: its lower edge looks like the
    # value, and the margin 5 ps above it fails
    model = Ramp()
    top = lattice_above(model.pushout_boundary(), STEP)
    island = top - 10 * PS
    model.features.append((island - 0.3 * PS, island + 0.1 * PS, True, 100 * PS))
    result = searcher(model).run(island)
    assert result.value < top
    assert not result.good
    assert any("above the value" in problem for problem in result.problems)


@pytest.mark.parametrize("criterion, limit", [("delay", 0.1 * PS), ("excursion", 1e-3)])
@pytest.mark.parametrize("share, falls", [(0.9, False), (1.1, True)])
def test_metric_drop_limit(criterion, limit, share, falls):
    # dip 4.9 to 5.1 ps above the value, where the model is otherwise flat
    model = Ramp(criterion)
    top = lattice_above(model.pushout_boundary(), STEP)
    model.features.append((top + 4.9 * PS, top + 5.1 * PS, True, model.base - share * limit))
    result = searcher(model, criterion).run(model.pushout_boundary())
    assert result.monotonic is not falls
    assert result.good is not falls
    if falls:
        assert any("falls from" in problem for problem in result.problems)


@pytest.mark.parametrize("share, falls", [(0.9, False), (1.1, True)])
def test_unjudged_trend_is_kept_and_leaves_the_result_good(share, falls):
    model = Ramp("delay")
    top = lattice_above(model.pushout_boundary(), STEP)
    model.features.append((top + 4.9 * PS, top + 5.1 * PS, True, model.base - share * 0.1 * PS))
    judged = searcher(model).run(model.pushout_boundary())
    kept = searcher(model, trend=False).run(model.pushout_boundary())
    assert kept.value == judged.value and kept.good
    assert kept.trend == judged.trend and bool(kept.trend) is falls
    assert not any("falls from" in problem for problem in kept.problems)
    assert judged.good is not falls


def test_missing_metric_at_passing_margin():
    model = Ramp()
    top = lattice_above(model.pushout_boundary(), STEP)
    model.features.append((top + 4.9 * PS, top + 5.1 * PS, True, None))
    result = searcher(model).run(model.pushout_boundary())
    assert not result.good
    assert any("no measurement" in problem for problem in result.problems)


def test_unknown_criterion_is_refused():
    with pytest.raises(SearchError, match="criterion"):
        Interpolation(Ramp(), None, None, WINDOW, "slew")


@pytest.mark.parametrize("offset", [0.25, 5.0, 50.0])
def test_passfail_failure_above_the_value(offset):
    # the flop misses the data again at a margin above the value: the checks above
    # the value report it, and the pass-fail search below it is not misled
    model = Ramp()
    top = lattice_above(model.pushout_boundary(), STEP)
    model.features.append((top + (offset - 0.1) * PS, top + (offset + 0.1) * PS, False,
                           None))
    result = searcher(model).run(model.pushout_boundary())
    assert result.value == pytest.approx(top, abs=1e-18)
    assert not result.good
    assert any("above the value" in problem for problem in result.problems)


def test_passfail_estimate_from_the_delay_growth():
    model = Metastable(30.4 * PS)
    search = searcher(model)
    result = search.run(model.pushout_boundary())
    estimate = search.passfail_estimate(round(result.value / STEP)) * STEP
    # a hyperbola through two samples of the log curve lands short of s0
    assert model.s0 - 6 * PS < estimate < model.s0
    assert search.passfail_estimate(round(result.value / STEP)) is not None


def test_passfail_estimate_needs_two_samples_apart():
    model = Metastable(30.4 * PS)
    search = searcher(model)
    search.reference = model([WINDOW])[0]
    boundary = round(model.pushout_boundary() / STEP)
    search.visit([boundary, boundary + 1])
    assert search.passfail_estimate(boundary + 1) is None
    search.visit([boundary + 16])
    assert search.passfail_estimate(boundary + 1) is not None


def test_own_reference_goes_with_the_first_ladder():
    model = Metastable(30.4 * PS)
    prediction = model.pushout_boundary()
    searcher(model).run(prediction)
    centre = round(prediction / STEP)
    assert model.calls[0] == [WINDOW, (centre - 1) * STEP, centre * STEP]


@pytest.mark.parametrize("error", [-2.0, -1.0, 0.0, 1.0, 2.0])
def test_passfail_gallop_starts_at_the_end_nearer_the_estimate(error):
    # no prediction, so the widening already left failing margins far below the
    # pass-fail value; a gap a few ps off must not send the gallop up from them
    model = Metastable(30.4 * PS)
    gap = model.pushout_boundary() - 31 * PS + error * PS
    result = searcher(model).run(None, gap=gap)
    assert_exact(result, model)
    assert result.simulations <= 19


class Scrambled:
    """Passes above the boundary, but the size of its metric tells nothing of the distance.

    Every interpolation is misled; only the bisection steps and the Illinois
    weights keep the bracket shrinking.
    """

    def __init__(self, boundary=37.1 * PS, passfail=11.6 * PS, seed=3):
        self.boundary = boundary
        self.passfail_boundary = passfail
        self.seed = seed
        self.calls = []

    def pushout_boundary(self):
        return self.boundary

    def __call__(self, margins):
        self.calls.append(list(margins))
        found = []
        for margin in margins:
            draw = random.Random(f"{self.seed}/{round(margin / PS, 6)}").uniform(0.05, 0.95)
            if margin <= self.passfail_boundary:
                found.append(outcome(False, {"Q": None}))
            elif margin < self.boundary:
                found.append(outcome(True, {"Q": 100 * PS * (1 + 0.1 * (1 + 20 * draw))}))
            else:
                found.append(outcome(True, {"Q": 100 * PS * (1 + 0.1 * draw)}))
        return found


def test_metric_that_tells_nothing_still_converges():
    spent = []
    for seed in range(8):
        for offset in (None, -60 * PS, -7 * PS, 3 * PS, 30 * PS):
            model = Scrambled(seed=seed)
            prediction = None if offset is None else model.pushout_boundary() + offset
            result = searcher(model).run(prediction)
            assert_exact(result, model)
            spent.append(result.simulations)
    # 1113 simulations over the 40 searches when this test was written; without the
    # bisection steps one search passes the limit of 40, without the Illinois
    # weights the 40 take 1133
    assert sum(spent) <= 1120


def test_pushout_pass_one_step_below_the_bracket():
    # the prediction's ladder meets a pushing margin 0.75 ps below the value, two
    # steps under the fail end, and a failing one above it
    model = Ramp()
    top = lattice_above(model.pushout_boundary(), STEP)
    model.features.append((top - 3 * STEP - 0.1 * PS, top - 3 * STEP + 0.1 * PS, True,
                           100 * PS))
    result = searcher(model).run(top - 2 * STEP)
    assert result.value == pytest.approx(top, abs=1e-18)
    assert not result.good
    assert any("pushout passes at" in problem for problem in result.problems)


def test_passfail_pass_far_below_the_passfail_value():
    # the widening from margin 0 lands in a window where the flop captures, 10 ps
    # below the pass-fail value and away from the two margins checked below it; the
    # gap puts the pass-fail ladder at 5 and 6 ps, in the failing region above it
    model = Ramp(boundary=10.3 * PS, features=[(-0.5 * PS, 0.5 * PS, True, 1000 * PS)])
    result = searcher(model).run(None, gap=23.75 * PS)
    assert result.passfail == pytest.approx(11 * PS, abs=1e-18)
    assert not result.good
    assert any("passes at +0.00 ps, below the pass-fail value" in problem
               for problem in result.problems)


# ---------------------------------------------------------------------------
# Margins of an earlier search judged again
# ---------------------------------------------------------------------------
class Island:
    """Hyperbolic above its boundary, and one margin below it that still captures."""

    def __init__(self, boundary, island=94.0):
        self.boundary, self.island = boundary, island

    def one(self, margin):
        step = round(margin / PS, 6)
        if step >= self.boundary:
            return outcome(True, {"Q": 100 * PS * (1 + 2.0 / (step - self.boundary + 2.0))})
        if abs(step - self.island) < 1e-6:
            return outcome(True, {"Q": 150 * PS})
        return outcome(False, {"Q": None})

    def __call__(self, margins):
        return [self.one(margin) for margin in margins]


def island_search(model):
    return Interpolation(model, lambda s, r: method.pushout_passes(s, r, ELEC, "delay"),
                         lambda s, r: method.pushout_metric(s, r, ELEC, "delay"),
                         500 * PS, "delay")


def test_a_margin_that_missed_a_check_is_flagged():
    found = island_search(Island(100.0)).run(prediction=118 * PS)
    assert "passes at +94.00 ps, below the pass-fail value" in found.problems
    assert 94 * PS in found.flagged and not found.good


def test_a_rerun_that_moved_its_bracket_judges_the_flagged_margin_again():
    # the boundary moved by 0.6 ps, and the rerun's own checks never reach 94 ps
    alone = island_search(Island(100.6)).run(prediction=118 * PS)
    assert alone.good
    again = island_search(Island(100.6)).run(prediction=118 * PS, judged=[94 * PS])
    assert "passes at +94.00 ps, below the pass-fail value" in again.problems
    assert not again.good and again.value == alone.value


def test_a_judged_margin_that_now_holds_adds_no_problem():
    finder = island_search(Island(100.6, island=50.0))
    found = finder.run(prediction=118 * PS, judged=[94 * PS, 130 * PS])
    assert found.good and found.flagged == []
    assert {94.0, 130.0} <= set(finder.samples)
