# ---------------------------------------------------------------------------
# search.py  Skew bisection with pushout and pass-fail criteria
# ---------------------------------------------------------------------------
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
    passfail: float           # pass-fail criterion, pass end
    passfail_fail: float
    simulations: int
    converged: bool
    monotonic: bool
    problems: list = field(default_factory=list)

    @property
    def good(self) -> bool:
        return self.converged and self.monotonic


class Search:
    """Bracket search on the margin S, where a larger S is safer.

    sample(margin) simulates one margin and returns an object with
    `passed` (pass-fail criterion) and `metrics` (output -> delay or
    excursion). pushout(sample, reference) applies the pushout criterion.
    """

    def __init__(self, sample, pushout, window: float, criterion: str,
                 limits: Limits = Limits()):
        if criterion not in ("delay", "excursion"):
            raise SearchError(f"unknown criterion {criterion!r}")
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
    def run(self, prediction: float | None = None) -> Result:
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
        problems = []
        converged = good - fail <= limits.pushout_width + 1e-18 and \
            pf_good - pf_fail <= limits.passfail_width + 1e-18
        for extra in limits.above + (start_good - good,):
            margin = self.clamp(good + extra)
            if not self.pushes(margin):
                problems.append(f"fails at {margin / PS:+.2f} ps, above the value")
        for extra in limits.below:
            margin = self.clamp(pf_fail - extra)
            if self.passes(margin):
                problems.append(f"passes at {margin / PS:+.2f} ps, below the pass-fail value")
        problems += self.metric_trend(good + max(limits.above))
        return Result(value=good, fail=fail, passfail=pf_good, passfail_fail=pf_fail,
                      simulations=len(self.samples), converged=converged,
                      monotonic=not problems,
                      problems=problems + ([] if converged else ["bracket wider than its limit"]))

    def metric_trend(self, upper: float) -> list[str]:
        """A delay or excursion must not fall as the margin shrinks.

        Only margins up to `upper` are compared. Further out, a slow data
        ramp that is still moving during the clock edge can shorten the
        clock-to-output delay by a few ps, which says nothing about the
        boundary.
        """
        drop = self.limits.delay_drop if self.criterion == "delay" else self.limits.excursion_drop
        problems = []
        passing = sorted((key * PS, s) for key, s in self.samples.items()
                         if s.passed and key * PS <= upper + 1e-18)
        passing.reverse()
        for (upper, high), (lower, low) in zip(passing, passing[1:]):
            for out, value in high.metrics.items():
                other = low.metrics.get(out)
                if value is None or other is None:
                    problems.append(f"{out} has no measurement at a passing margin")
                elif other < value - drop:
                    problems.append(f"{out} falls from {value:.4e} at {upper / PS:+.2f} ps"
                                    f" to {other:.4e} at {lower / PS:+.2f} ps")
        return problems
