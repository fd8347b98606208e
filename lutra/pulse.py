# ---------------------------------------------------------------------------
# pulse.py  Minimum pulse width sequences and their pass criteria
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np

from lutra import search
from lutra.cells import PULSE_TABLES
from lutra.method import (FAST_SLEW, INIT_EDGE, INIT_WIDTH, OBSERVE, PRESET_DATA, READY,
                          REFERENCE_MARGIN, Electrical, MethodError, Sample, judge_outputs)
from lutra.spice import Edge, SimulationError, Waveform

MIN_PULSE_WIDTH   = "min_pulse_width"
SIDE_GAP          = 0.3e-9    # between the side edges before the pulse
PLANNED_TOLERANCE = 0.01e-12  # measured against planned crossings of the PWL source
CORNER_GAP        = 1e-15     # a flat top shorter than this is drawn as an apex

# the search's limits, with more margins above the value that must pass, since
# the delay trend does not judge a pulse (method datasheet, section 3.1)
LIMITS = search.Limits(above=tuple(extra * search.PS for extra in (0.25, 5, 10, 20, 30, 40, 50)))


@dataclass
class PulseCheck:
    """One entry of a min_pulse_width table at one side state."""
    cell: object
    pin: str
    level: str               # "high" or "low"
    slew: float              # the pin's own transition, both edges
    side: dict               # {"inputs": levels, "old": stored, "new": stored}

    @property
    def table(self) -> str:
        return PULSE_TABLES[self.level]

    @property
    def leading(self) -> str:
        return "rise" if self.level == "high" else "fall"

    @property
    def trailing(self) -> str:
        return "fall" if self.level == "high" else "rise"

    @property
    def clock_pulse(self) -> bool:
        return self.pin == self.cell.clock

    @property
    def related_pin(self) -> str:
        return self.pin

    @property
    def reference_edge(self) -> str:
        """Edge that the output delay is measured from.

        A clock captures on its rising edge: the one that starts a high
        pulse and the one that ends a low pulse. A clear or preset acts on
        the edge that asserts it, which starts its pulse.
        """
        if self.clock_pulse:
            return "leading" if self.leading == "rise" else "trailing"
        return "leading"

    def window(self, elec: Electrical) -> float:
        """Reference width: a flat top of REFERENCE_MARGIN between full ramps."""
        return REFERENCE_MARGIN + elec.ramp(self.slew)


@dataclass
class PulsePlan:
    """Timed stimulus of one pulse and the outcome the cell must show."""
    waveforms: dict
    first: float             # planned threshold crossings of the pulse
    second: float
    reference: float         # crossing the output delays are measured from
    stop: float
    expected: dict           # output -> level after the pulse

    @property
    def width(self) -> float:
        return self.second - self.first


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
class PulseWaveform:
    """Edges before the pulse, then two edges that may meet below the rail.

    Where the second ramp begins before the first has ended, the two
    straight lines meet at an apex short of the rail, and where that apex
    lies on the starting rail the pin does not move at all.
    """

    def __init__(self, before: Waveform, first: Edge, second: Edge):
        if first.level == second.level:
            raise SimulationError("the pulse's edges go the same way")
        self.before = before
        self.first, self.second = first, second

    def pwl(self, vdd: float, ramp, threshold) -> list[tuple[float, float]]:
        points = self.before.pwl(vdd, ramp, threshold)
        edges = sorted(self.before.edges, key=lambda edge: edge.time)
        level = edges[-1].level if edges else self.before.start
        if self.first.level == level:
            raise SimulationError(f"pulse at {self.first.time:.4e} s does not leave level {level}")
        times = []
        for edge in (self.first, self.second):
            full = ramp(edge.slew)
            fraction = threshold("rise" if edge.level else "fall")
            if not edge.level:
                fraction = 1.0 - fraction
            times.append((edge.time - fraction * full, full, fraction))
        (begin_1, full_1, crossing), (begin_2, full_2, _) = times
        if begin_1 <= points[-1][0]:
            raise SimulationError(f"pulse overlaps the edge before it near {self.first.time:.4e} s")
        low, high = level * vdd, self.first.level * vdd
        if begin_2 > begin_1 + full_1 + CORNER_GAP:
            return points + [(begin_1, low), (begin_1 + full_1, high),
                             (begin_2, high), (begin_2 + full_2, low)]
        # share of the swing where the lines meet: (t - b1)/r1 = 1 - (t - b2)/r2
        apex = (1.0 + begin_1 / full_1 + begin_2 / full_2) / (1.0 / full_1 + 1.0 / full_2)
        share = (apex - begin_1) / full_1
        if self.second.time <= self.first.time:
            # a pulse of no width never passes its threshold by rounding
            share = min(share, crossing)
        if share <= 0.0:
            return points
        return points + [(begin_1, low), (apex, low + share * (high - low)),
                         (begin_2 + full_2, low)]


def _crossing_times(elec: Electrical, check: PulseCheck, width: float) -> tuple[float, float]:
    lead = elec.crossing_fraction(check.leading) * elec.ramp(check.slew)
    first = READY + lead
    return first, first + width


def plan(check: PulseCheck, elec: Electrical, width: float) -> PulsePlan:
    """Timed stimulus of one pulse of `width` between the pin's threshold crossings."""
    cell = check.cell
    side = check.side
    inactive = cell.async_inactive()
    old_vector = cell.loading_vector(side["old"], inactive)
    clock = cell.clock

    waveforms = {}
    for pin in cell.inputs:
        if pin == clock:
            waveforms[pin] = Waveform(0)
        elif pin in old_vector:
            waveforms[pin] = Waveform(old_vector[pin])
        elif pin in inactive:
            waveforms[pin] = Waveform(inactive[pin])
        else:
            raise MethodError(f"no starting level for input {pin} of {cell.name}")

    # store the old value through a fast capture
    # (before a low clock pulse the clock stays high)
    waveforms[clock].add(INIT_EDGE, 1, FAST_SLEW)
    if not (check.clock_pulse and check.level == "low"):
        waveforms[clock].add(INIT_EDGE + INIT_WIDTH, 0, FAST_SLEW)

    # the other inputs move to their levels for the pulse, the clock first
    moment = PRESET_DATA
    for pin, level in sorted(side["inputs"].items(), key=lambda item: item[0] != clock):
        if pin == check.pin or pin not in waveforms:
            raise MethodError(f"side state sets {pin}, which is the pulsed pin or no input")
        wave = waveforms[pin]
        current = wave.edges[-1].level if wave.edges else wave.start
        if current != level:
            if moment + SIDE_GAP > READY:
                raise MethodError(f"side edge of {pin} at {moment:.3e} s runs into the pulse")
            wave.add(moment, level, FAST_SLEW)
            moment += SIDE_GAP

    start_level = 1 if check.level == "low" else 0
    wave = waveforms[check.pin]
    current = wave.edges[-1].level if wave.edges else wave.start
    if current != start_level:
        raise MethodError(f"{check.pin} is at {current} before a {check.level} pulse")
    first, second = _crossing_times(elec, check, width)
    waveforms[check.pin] = PulseWaveform(
        wave, Edge(first, 1 - start_level, check.slew), Edge(second, start_level, check.slew))

    reference = first if check.reference_edge == "leading" else second
    end_trailing = second + (1 - elec.crossing_fraction(check.trailing)) * elec.ramp(check.slew)
    stop = max(end_trailing, first + elec.ramp(check.slew)) + OBSERVE
    expected = {out: cell.output_value(out, side["new"]) for out in cell.outputs}
    return PulsePlan(waveforms, first, second, reference, stop, expected)


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------
def crossings(time, values, level: float, after: float) -> list[tuple[float, str]]:
    """Every crossing of level at or after `after`, by straight lines between samples.

    The pulsed pin is driven by a PWL source whose corners are time
    points of the run, so straight lines between samples are its exact
    waveform. A waveform that touches the level and turns back does not
    cross it; one that passes through a sample on the level crosses there.
    """
    time = np.asarray(time, dtype=np.float64)
    values = np.asarray(values, dtype=np.float64)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise MethodError("pulse waveform is empty or its time and values differ in length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MethodError("pulse waveform holds a NaN or infinite value")
    if not np.all(np.diff(time) > 0):
        raise MethodError("pulse waveform time is not strictly increasing")
    offset = values - level
    away = np.flatnonzero(offset != 0)
    found = []
    for k1, k2 in zip(away, away[1:]):
        a, b = offset[k1], offset[k2]
        if (a > 0) == (b > 0):
            continue
        if k2 == k1 + 1:
            moment = time[k1] + (time[k2] - time[k1]) * a / (a - b)
        else:
            moment = time[k1 + 1]
        if moment >= after:
            found.append((float(moment), "rise" if b > 0 else "fall"))
    return found


def measured_width(data, check: PulseCheck, elec: Electrical, setting: PulsePlan) -> float | None:
    """Width between the pin's measured threshold crossings; None where it never crosses.

    A pulse must cross where it was planned: a measured pulse where none
    was planned, no pulse where one was, or any crossing off its plan is
    an error of the deck, not a sample.
    """
    threshold = elec.input_threshold(check.leading)
    if threshold != elec.input_threshold(check.trailing):
        raise MethodError("rise and fall input thresholds differ, which the width does not cover")
    wave = data[f"v({check.pin.lower()})"]
    found = crossings(data.time, wave, threshold * elec.vdd, READY)
    if not found:
        if setting.width > PLANNED_TOLERANCE:
            raise MethodError(f"{check.pin} never crosses its threshold, though a pulse of"
                              f" {setting.width * 1e12:.3f} ps was planned")
        return None
    if [direction for _, direction in found] != [check.leading, check.trailing]:
        shown = ", ".join(f"{d} at {t:.4e} s" for t, d in found)
        raise MethodError(f"{check.pin} crosses {shown}; a {check.level} pulse needs a"
                          f" {check.leading} and then a {check.trailing}")
    (start, _), (end, _) = found
    if abs(start - setting.first) > PLANNED_TOLERANCE or \
            abs(end - setting.second) > PLANNED_TOLERANCE:
        raise MethodError(f"{check.pin} crosses at {start:.6e} s and {end:.6e} s, planned"
                          f" {setting.first:.6e} s and {setting.second:.6e} s")
    # an apex that only reaches the threshold, to rounding, makes no pulse
    if end - start <= PLANNED_TOLERANCE:
        return None
    return end - start


def evaluate(data, check: PulseCheck, elec: Electrical, setting: PulsePlan,
             width: float) -> Sample:
    """Pass-fail and delays of one pulse sample; no measured pulse never passes."""
    measured = measured_width(data, check, elec, setting)
    if measured is None:
        return Sample(width, False, {out: None for out in setting.expected})
    passed, metrics = judge_outputs(data, setting.expected, elec, setting.reference, "delay",
                                    READY)
    return Sample(width, passed, metrics)
