# ---------------------------------------------------------------------------
# search.py  Skew searches with pushout and pass-fail criteria
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

PS = 1e-12


@dataclass(frozen=True)
class Limits:
    simulations:   int   = 40
    doublings:     int   = 16
    pushout_width: float = 0.25 * PS
    passfail_width: float = 1.0 * PS
    start_step:    float = 20 * PS
    delay_drop:    float = 0.1 * PS
    excursion_drop: float = 1e-3       # volts
    above:         tuple = (0.25 * PS, 5 * PS, 50 * PS)
    below:         tuple = (0.25 * PS, 5 * PS)


class SearchError(RuntimeError):
    pass


@dataclass
class Result:
    value: float              # pushout criterion, pass end of its bracket
    fail: float               # fail end of the pushout bracket
    passfail: float | None    # pass-fail criterion, pass end; None for the value alone
    passfail_fail: float | None
    simulations: int
    converged: bool
    monotonic: bool
    problems: list = field(default_factory=list)
    runs: int = 0             # ngspice runs; a batch of margins is one run
    trend: list = field(default_factory=list)   # delay trend findings, whether judged or not
    flagged: list = field(default_factory=list)  # margins that missed a check

    @property
    def good(self) -> bool:
        return self.converged and self.monotonic


class Search:
    """Bisection on the margin S, where a larger S is safer.

    sample(margin) simulates one margin and returns an object with
    `passed` (pass-fail criterion) and `metrics` (output -> delay or
    excursion). pushout(sample, reference) applies the pushout criterion.
    """

    def __init__(self, sample, pushout, window: float, criterion: str,
                 limits: Limits = Limits(), trend: bool = True):
        if criterion not in ("delay", "excursion"):
            raise SearchError(f"unknown criterion {criterion!r}")
        self.trend = trend
        self.sample_function = sample
        self.pushout_function = pushout
        self.window = window
        self.criterion = criterion
        self.limits = limits
        self.samples = {}
        self.reference = None

    # -----------------------------------------------------------------------
    # Sampling
    # -----------------------------------------------------------------------
    def clamp(self, margin: float) -> float:
        return max(-self.window, min(self.window, margin))

    def get(self, margin: float):
        key = round(margin / PS, 6)
        if key not in self.samples:
            if len(self.samples) >= self.limits.simulations:
                raise SearchError(f"more than {self.limits.simulations} simulations")
            self.samples[key] = self.sample_function(margin)
        return self.samples[key]

    def pushes(self, margin: float) -> bool:
        return self.pushout_function(self.get(margin), self.reference)

    def passes(self, margin: float) -> bool:
        return self.get(margin).passed

    # -----------------------------------------------------------------------
    # Bracket widening
    # -----------------------------------------------------------------------
    def widen(self, test, start: float, centre: float, sign: int, want: bool) -> float:
        """Step away from centre until test(margin) == want, doubling the step."""
        margin, step = start, self.limits.start_step
        for _ in range(self.limits.doublings + 1):
            if test(margin) == want:
                return margin
            if abs(margin) >= self.window:
                break
            step *= 2
            margin = self.clamp(centre + sign * step)
        side = "passing" if want else "failing"
        raise SearchError(f"no {side} margin within {self.window / PS:.1f} ps"
                          f" and {self.limits.doublings} doublings")

    def bisect(self, test, fail: float, good: float, width: float) -> tuple[float, float]:
        while good - fail > width:
            middle = 0.5 * (good + fail)
            if test(middle):
                good = middle
            else:
                fail = middle
        return fail, good

    # -----------------------------------------------------------------------
    # Whole search
    # -----------------------------------------------------------------------
    def run(self, prediction: float | None = None, judged=()) -> Result:
        """judged: margins of an earlier search that missed a check, judged again here."""
        limits = self.limits
        self.reference = self.get(self.window)
        if not self.reference.passed or not self.reference.metrics or \
                any(v is None for v in self.reference.metrics.values()):
            raise SearchError("the reference margin does not pass")

        # pushout bracket
        if prediction is None:
            centre, good, fail = 0.0, self.window, -self.window
        else:
            centre = self.clamp(prediction)
            good = self.clamp(centre + limits.start_step)
            fail = self.clamp(centre - limits.start_step)
        good = self.widen(self.pushes, good, centre, +1, True)
        start_good = good
        fail = self.widen(self.pushes, fail, centre, -1, False)
        if fail >= good:
            raise SearchError(f"failing margin {fail / PS:.2f} ps above passing {good / PS:.2f} ps")
        fail, good = self.bisect(self.pushes, fail, good, limits.pushout_width)

        # pass-fail bracket from the samples already taken
        failing = [key * PS for key, s in self.samples.items() if not s.passed]
        if failing:
            pf_fail = max(failing)
        else:
            pf_fail = self.widen(self.passes, self.clamp(fail - limits.start_step), fail, -1,
                                 False)
        passing = [key * PS for key, s in self.samples.items() if s.passed and key * PS > pf_fail]
        if not passing:
            raise SearchError("no pass-fail passing margin above the failing one")
        pf_fail, pf_good = self.bisect(self.passes, pf_fail, min(passing),
                                       limits.passfail_width)

        # checks
        problems, flagged = [], []
        converged = good - fail <= limits.pushout_width + 1e-18 and \
            pf_good - pf_fail <= limits.passfail_width + 1e-18
        above = [self.clamp(good + extra) for extra in limits.above + (start_good - good,)]
        below = [self.clamp(pf_fail - extra) for extra in limits.below]
        for margin in sorted(set(self.clamp(m) for m in judged)):
            (above if margin >= good else below if margin < pf_fail else []).append(margin)
            if pf_fail <= margin < fail and self.pushes(margin):
                flagged.append(margin)
                problems.append(f"pushout passes at {margin / PS:+.2f} ps, below the failing"
                                f" {fail / PS:+.2f} ps")
        for margin in above:
            if not self.pushes(margin):
                flagged.append(margin)
                problems.append(f"fails at {margin / PS:+.2f} ps, above the value")
        for margin in below:
            if self.passes(margin):
                flagged.append(margin)
                problems.append(f"passes at {margin / PS:+.2f} ps, below the pass-fail value")
        trend = self.metric_trend(good + max(limits.above))
        problems += trend if self.trend else []
        return Result(value=good, fail=fail, passfail=pf_good, passfail_fail=pf_fail,
                      simulations=len(self.samples), converged=converged,
                      monotonic=not problems,
                      problems=problems + ([] if converged else ["bracket wider than its limit"]),
                      runs=len(self.samples), trend=trend, flagged=flagged)

    def metric_trend(self, upper: float) -> list[str]:
        return metric_trend(self.samples, upper, self.criterion, self.limits)


def metric_trend(samples: dict, upper: float, criterion: str, limits: Limits) -> list[str]:
    """A delay or excursion must not fall as the margin shrinks.

    samples maps a margin in ps to its sample. Only margins up to `upper`
    are compared. Further out, a slow data ramp that is still moving during
    the clock edge can shorten the clock-to-output delay by a few ps, which
    says nothing about the boundary.
    """
    drop = limits.delay_drop if criterion == "delay" else limits.excursion_drop
    problems = []
    passing = sorted((key * PS, s) for key, s in samples.items()
                     if s.passed and key * PS <= upper + 1e-18)
    passing.reverse()
    for (high_margin, high), (low_margin, low) in zip(passing, passing[1:]):
        for out, value in high.metrics.items():
            other = low.metrics.get(out)
            if value is None or other is None:
                problems.append(f"{out} has no measurement at a passing margin")
            elif other < value - drop:
                problems.append(f"{out} falls from {value:.4e} at {high_margin / PS:+.2f} ps"
                                f" to {other:.4e} at {low_margin / PS:+.2f} ps")
    return problems


# ---------------------------------------------------------------------------
# Interpolating search on the bracket lattices
# ---------------------------------------------------------------------------
class Interpolation:
    """Root finding on the pushout metric, with every bracket end on a lattice.

    sample(margins) simulates a list of margins, in one ngspice run where
    it can, and returns one sample per margin in the same order.
    pushout(sample, reference) is the method's pushout criterion, which
    decides every bracket end. metric(sample, reference) measures the
    same criterion on a continuous scale, at most 0 where it passes and
    None where the sample has no value; it only places the next sample.

    Pushout bracket ends are multiples of the pushout width (0.25 ps) and
    pass-fail ends multiples of the pass-fail width (1 ps). On a monotonic
    cell the value is the lowest lattice margin that passes, whatever the
    prediction and the path, so a seeded rerun returns the same value.
    """

    def __init__(self, sample, pushout, metric, window: float, criterion: str,
                 limits: Limits = Limits(), trend: bool = True):
        if criterion not in ("delay", "excursion"):
            raise SearchError(f"unknown criterion {criterion!r}")
        self.trend = trend
        ratio = limits.passfail_width / limits.pushout_width
        if ratio < 1 - 1e-9 or abs(ratio - round(ratio)) > 1e-9:
            raise SearchError("the pass-fail width is not a whole multiple of the pushout width")
        self.sample_function = sample
        self.pushout_function = pushout
        self.metric_function = metric
        self.window = window
        self.criterion = criterion
        self.limits = limits
        self.unit = round(ratio)                  # pass-fail lattice in pushout steps
        self.top = math.floor(window / limits.pushout_width + 1e-9)
        self.samples = {}                         # margin in ps -> sample
        self.spent = 0                            # simulations, the reference's counted
        self.runs = 0
        self.reference = None

    # -----------------------------------------------------------------------
    # Sampling
    # -----------------------------------------------------------------------
    @staticmethod
    def key(margin: float) -> float:
        return round(margin / PS, 6)

    def take(self, margins: list[float]) -> list:
        """Samples at the margins; the new ones in one call of sample()."""
        wanted = []
        for margin in margins:
            key = self.key(margin)
            if key not in self.samples and key not in wanted:
                wanted.append(key)
        if wanted:
            if self.spent + len(wanted) > self.limits.simulations:
                raise SearchError(f"more than {self.limits.simulations} simulations")
            self.spent += len(wanted)
            found = self.sample_function([key * PS for key in wanted])
            if not isinstance(found, (list, tuple)) or len(found) != len(wanted):
                raise SearchError(f"{len(wanted)} margins simulated but "
                                  f"{len(found) if isinstance(found, (list, tuple)) else 'no'}"
                                  f" samples returned")
            for key, sample in zip(wanted, found):
                if not isinstance(getattr(sample, "passed", None), bool) or \
                        not isinstance(getattr(sample, "metrics", None), dict):
                    raise SearchError(f"garbled sample at {key:+.2f} ps")
                self.samples[key] = sample
            self.runs += 1
        return [self.samples[self.key(margin)] for margin in margins]

    def margin(self, step: int) -> float:
        return step * self.limits.pushout_width

    def clamp(self, step: int) -> int:
        return max(-self.top, min(self.top, step))

    def visit(self, steps) -> None:
        self.take([self.margin(self.clamp(step)) for step in sorted(set(steps))])

    def lattice(self) -> dict:
        """Step -> sample, for the samples on the pushout lattice."""
        width = self.limits.pushout_width / PS
        found = {}
        for key, sample in self.samples.items():
            step = round(key / width)
            if abs(step * width - key) < 1e-6:
                found[step] = sample
        return found

    def pushes(self, sample) -> bool:
        return self.pushout_function(sample, self.reference)

    def metric(self, sample):
        value = self.metric_function(sample, self.reference)
        return None if value is None or not math.isfinite(value) else value

    # -----------------------------------------------------------------------
    # Pushout bracket
    # -----------------------------------------------------------------------
    def pushout_bracket(self):
        """(fail step, pass step) over the samples so far; either may be None."""
        judged = {step: self.pushes(sample) for step, sample in self.lattice().items()}
        failing = [step for step, passed in judged.items() if not passed]
        fail = max(failing) if failing else None
        passing = [step for step, passed in judged.items() if passed and
                   (fail is None or step > fail)]
        return fail, (min(passing) if passing else None)

    @staticmethod
    def secant(x1, m1, x2, m2):
        """Zero of the line through (x1, m1) and (x2, m2), or None."""
        if m1 is None or m2 is None or x1 == x2 or m1 == m2:
            return None
        x = x1 - m1 * (x2 - x1) / (m2 - m1)
        return x if math.isfinite(x) else None

    def next_steps(self, fail, good, state) -> list[int]:
        lattice = self.lattice()
        metric = {step: self.metric(sample) for step, sample in lattice.items()}
        step_size = self.limits.start_step / self.limits.pushout_width
        if good is None or fail is None:
            # widen: extrapolate along the metric where two samples allow it,
            # never further than the current doubling step
            state["doublings"] += 1
            if state["doublings"] > self.limits.doublings:
                side = "passing" if good is None else "failing"
                raise SearchError(f"no {side} margin within {self.window / PS:.1f} ps"
                                  f" and {self.limits.doublings} doublings")
            reach = step_size * 2 ** (state["doublings"] - 1)
            if good is None:
                end = fail
                near = sorted((s for s in lattice if metric[s] is not None), reverse=True)[:2]
                target = end + reach
                if end >= self.top:
                    raise SearchError(f"no passing margin within {self.window / PS:.1f} ps")
            else:
                end = good
                near = sorted(s for s in lattice if metric[s] is not None)[:2]
                target = end - reach
                if end <= -self.top:
                    raise SearchError(f"no failing margin within {self.window / PS:.1f} ps")
            if len(near) == 2:
                x = self.secant(near[0], metric[near[0]], near[1], metric[near[1]])
                if x is not None and abs(x - end) <= reach and (x - end) * (target - end) > 0:
                    top = math.ceil(x - 1e-9)
                    return [top - 1, top]
            return [round(target)]

        # bracket found: secants through the two samples at either end, then
        # Illinois on the ends, and bisection where neither helps
        width = good - fail
        history = state["widths"]
        history.append(width)
        x = None
        if len(history) < 3 or width <= 0.5 * history[-3]:
            finite = sorted(s for s in lattice if metric[s] is not None)
            lower = [s for s in finite if s <= fail][-2:]
            upper = [s for s in finite if s >= good][:2]
            local = []
            if len(lower) == 2 and lower[1] == fail:
                local.append(self.secant(lower[0], metric[lower[0]], fail, metric[fail]))
            if len(upper) == 2 and upper[0] == good:
                local.append(self.secant(good, metric[good], upper[1], metric[upper[1]]))
            local = [v for v in local if v is not None and fail < v < good]
            low, high = metric.get(fail), metric[good]
            if local:
                x = max(local)
            elif low is not None and high is not None:
                weight_low, weight_high = low, high
                if state["kept"][0] == "fail" and state["kept"][1] >= 2:
                    weight_low = 0.5 * low
                elif state["kept"][0] == "good" and state["kept"][1] >= 2:
                    weight_high = 0.5 * high
                x = self.secant(fail, weight_low, good, weight_high)
        if x is None or not fail < x < good:
            return [(fail + good) // 2]
        top = math.ceil(x - 1e-9)
        steps = [s for s in (top - 1, top) if fail < s < good]
        return steps or [(fail + good) // 2]

    def first_steps(self, prediction) -> list[int]:
        """The two lattice margins around the prediction, or 0 without one."""
        if prediction is None:
            return [0]
        centre = self.clamp(round(prediction / self.limits.pushout_width))
        return [self.clamp(centre - 1), centre]

    def find_pushout(self):
        state = {"doublings": 0, "widths": [], "kept": (None, 0)}
        first_good = None
        previous = None
        while True:
            fail, good = self.pushout_bracket()
            if fail is not None and good is not None:
                if first_good is None:
                    first_good = good
                if previous is not None:
                    moved = "good" if previous[1] != good else "fail"
                    kept = "fail" if moved == "good" else "good"
                    count = state["kept"][1] + 1 if state["kept"][0] == kept else 1
                    state["kept"] = (kept, count)
                if good - fail <= 1:
                    return fail, good, first_good
                previous = (fail, good)
            before = len(self.samples)
            self.visit(self.next_steps(fail, good, state))
            if len(self.samples) == before:
                raise SearchError("the pushout search proposed no new margin")

    # -----------------------------------------------------------------------
    # Pass-fail bracket
    # -----------------------------------------------------------------------
    def passfail_estimate(self, good: int) -> float | None:
        """Pass-fail boundary in steps from the delay growth near the pushout value.

        The growth of the worst output over its reference, e, is taken as
        A / (S - S0) between the lowest passing sample and the lowest one
        at least 4 ps above it, which holds roughly where the flop still
        resolves well before the boundary. Only a starting point: the
        ladder and the gallop find the bracket.
        """
        if self.criterion != "delay":
            return None
        reference = self.reference.metrics
        points = []
        for step, sample in sorted(self.lattice().items()):
            if not sample.passed or step > good + round(50 * PS / self.limits.pushout_width):
                continue
            values = sample.metrics
            if any(values.get(out) is None for out in reference) or \
                    any(limit is None or limit <= 0 for limit in reference.values()):
                continue
            growth = max(values[out] / limit - 1 for out, limit in reference.items())
            if growth > 0:
                points.append((step, growth))
        if not points:
            return None
        s1, e1 = points[0]
        apart = [(s, e) for s, e in points if s - s1 >= 4 * PS / self.limits.pushout_width]
        if not apart:
            return None
        s2, e2 = apart[0]
        if e1 <= e2:
            return None
        s0 = (e1 * s1 - e2 * s2) / (e1 - e2)
        return s0 if math.isfinite(s0) and s0 < s1 else None

    def find_passfail(self, estimate: float, good: int):
        """Pass-fail bracket on its own lattice, from an estimate in pushout steps.

        The two lattice points around the estimate come first. Where they do
        not bracket, steps of 1, 2, 4 ... lattice points gallop away from
        the end nearer the estimate, and bisection takes over once a step
        would pass the middle of the bracket.
        """
        unit = self.unit
        lowest = -(self.top // unit)
        centre = math.floor(estimate / unit)
        reach, doublings = 1, 0
        self.visit(s * unit for s in (centre, centre + 1) if s >= lowest)
        while True:
            lattice = self.lattice()
            # failures above the value belong to the checks above it
            failing = [s for s, sample in lattice.items() if not sample.passed and s <= good]
            worst = max(failing) if failing else None
            best = min(s for s, sample in lattice.items() if sample.passed and
                       (worst is None or s > worst))
            high = -(-best // unit)                     # lowest pass-fail step known to pass
            before = len(self.samples)
            if worst is None:
                doublings += 1
                if doublings > self.limits.doublings or high <= lowest:
                    raise SearchError(f"no pass-fail failing margin within"
                                      f" {self.window / PS:.1f} ps and"
                                      f" {self.limits.doublings} doublings")
                self.visit([max(lowest, high - reach) * unit])
                reach *= 2
            else:
                low = worst // unit                     # highest pass-fail step known to fail
                if high - low <= 1:
                    steps = [s for s in (low, high) if s * unit not in lattice]
                    if not steps:
                        for step, want in ((low, False), (high, True)):
                            if lattice[step * unit].passed is not want:
                                raise SearchError(
                                    f"{'passes' if want is False else 'fails'} the pass-fail"
                                    f" criterion at {self.margin(step * unit) / PS:+.2f} ps,"
                                    f" against the samples around it")
                        return low, high
                    self.visit(s * unit for s in steps)
                else:
                    half = (high - low) // 2
                    if abs(low - centre) <= abs(high - centre):
                        self.visit([(low + min(reach, half)) * unit])
                    else:
                        self.visit([(high - min(reach, half)) * unit])
                    reach *= 2
            if len(self.samples) == before:
                raise SearchError("the pass-fail search proposed no new margin")

    # -----------------------------------------------------------------------
    # Whole search
    # -----------------------------------------------------------------------
    def run(self, prediction: float | None = None, reference=None,
            gap: float | None = None, judged=(), value_only: bool = False) -> Result:
        """gap predicts the pushout value less the pass-fail value.

        judged: margins of an earlier search that missed a check. They are
        simulated too, and the checks judge them with the lattice samples.

        value_only: stop at the pushout value. The pass-fail bracket and the
        checks above and below the value, which decide whether a written
        value stands, are not run, so the result has no pass-fail value and
        no problems. The value is the one the whole search returns, since it
        is fixed before either of them.
        """
        if value_only and judged:
            raise SearchError("a search of the value alone judges no earlier margins")
        limits = self.limits
        first = [self.margin(step) for step in self.first_steps(prediction)]
        if reference is None:
            # the search's own reference, in one run with the first margins and
            # kept apart from the lattice
            reference = self.take([self.window] + first)[0]
            del self.samples[self.key(self.window)]
        self.reference = reference
        if not self.reference.passed or not self.reference.metrics or \
                any(v is None for v in self.reference.metrics.values()):
            raise SearchError("the reference margin does not pass")

        self.take(first)
        fail, good, first_good = self.find_pushout()
        if value_only:
            return Result(value=self.margin(good), fail=self.margin(fail), passfail=None,
                          passfail_fail=None, simulations=self.spent, converged=True,
                          monotonic=True, runs=self.runs)
        width = limits.pushout_width
        if gap is not None:
            estimate = good - gap / width
        else:
            estimate = self.passfail_estimate(good)
        if estimate is None or estimate >= good:
            estimate = good - limits.start_step / width
        # the margins above the value are needed whatever the pass-fail outcome
        self.visit([good + round(extra / width) for extra in limits.above])
        pf_fail, pf_good = self.find_passfail(estimate, good)
        unit = self.unit
        below = [pf_fail * unit - round(extra / width) for extra in limits.below]
        self.visit(below)
        again = [self.clamp(round(margin / width)) for margin in judged]
        self.visit(again)

        problems, flagged = [], []
        lattice = self.lattice()
        above = [self.clamp(good + round(extra / width))
                 for extra in limits.above + ((first_good - good) * width,)]
        for step in sorted(set(above) | {step for step in again if step >= good}):
            if not self.pushes(lattice[step]):
                flagged.append(self.margin(step))
                problems.append(f"fails at {self.margin(step) / PS:+.2f} ps, above the value")
        for step in below:
            step = self.clamp(step)
            if lattice[step].passed:
                flagged.append(self.margin(step))
                problems.append(f"passes at {self.margin(step) / PS:+.2f} ps,"
                                f" below the pass-fail value")
        for step, sample in sorted(lattice.items()):
            if step < fail and self.pushes(sample):
                flagged.append(self.margin(step))
                problems.append(f"pushout passes at {self.margin(step) / PS:+.2f} ps, below"
                                f" the failing {self.margin(fail) / PS:+.2f} ps")
            elif step < pf_fail * unit and step not in below and sample.passed:
                flagged.append(self.margin(step))
                problems.append(f"passes at {self.margin(step) / PS:+.2f} ps,"
                                f" below the pass-fail value")
        trend = metric_trend(self.samples, self.margin(good) + max(limits.above),
                             self.criterion, limits)
        problems += trend if self.trend else []
        return Result(value=self.margin(good), fail=self.margin(fail),
                      passfail=self.margin(pf_good * unit),
                      passfail_fail=self.margin(pf_fail * unit),
                      simulations=self.spent, converged=True,
                      monotonic=not problems, problems=problems, runs=self.runs, trend=trend,
                      flagged=flagged)
