# ---------------------------------------------------------------------------
# delays.py  Delay, slew and input capacitance sequences
# ---------------------------------------------------------------------------
import itertools
from dataclasses import dataclass, field

import numpy as np

from lutra import measure
from lutra.method import FAST_SLEW, INIT_EDGE, INIT_WIDTH, READY, Electrical, MethodError
from lutra.spice import Waveform

SETTLE_BASE     = 1.5e-9     # output settling after an edge, plus the load term
SETTLE_PER_FARAD = 2.0e4     # 20 ns per pF
DATA_LEAD       = 1.0e-9     # data moves this long before a capturing edge
CAPACITANCE_SLEW = 100e-12
CAPACITANCE_TAIL = 1.0e-9    # charge is summed until this long after the ramp


@dataclass
class Measurement:
    arc: str                 # "clock" or the asynchronous pin
    reference: str
    reference_edge: str
    time: float              # planned reference crossing
    output: str
    direction: str


@dataclass
class DelayPlan:
    waveforms: dict
    measurements: list
    stop: float


@dataclass
class Timeline:
    elec: Electrical
    now: float = READY
    waveforms: dict = field(default_factory=dict)

    def edge(self, pin: str, level: int, slew: float, settle: float) -> float:
        """Place one edge after everything before it; return its crossing."""
        wave = self.waveforms[pin]
        current = wave.edges[-1].level if wave.edges else wave.start
        if current == level:
            return None
        direction = "rise" if level else "fall"
        full = self.elec.ramp(slew)
        crossing = self.now + self.elec.crossing_fraction(direction) * full
        wave.add(crossing, level, slew)
        self.now = crossing + (1 - self.elec.crossing_fraction(direction)) * full + settle
        return crossing

    def set_data(self, values: dict) -> None:
        for pin, level in values.items():
            self.edge(pin, level, FAST_SLEW, 0.0)
        self.now += DATA_LEAD


def settle_time(load: float) -> float:
    return SETTLE_BASE + SETTLE_PER_FARAD * load


def _direction(cell, output, before, after):
    first, second = cell.output_value(output, before), cell.output_value(output, after)
    if first == second:
        return None
    return "rise" if second else "fall"


def plan_delays(cell, elec: Electrical, slew: float, load: float, output: str,
                side: dict, asynchronous: bool = True) -> DelayPlan:
    """Clock arc (when side is the first state) and the asynchronous arcs.

    side holds the levels of the clock and data pins while the
    asynchronous pin is asserted.
    """
    clock = cell.clock
    inactive = cell.async_inactive()
    one = cell.loading_vector(1, inactive)
    zero = cell.loading_vector(0, inactive)
    timeline = Timeline(elec)
    for pin in cell.inputs:
        if pin == clock:
            level = 0
        elif pin in zero:
            level = zero[pin]
        else:
            raise MethodError(f"no starting level for input {pin} of {cell.name}")
        timeline.waveforms[pin] = Waveform(level)
    settle = settle_time(load)
    measurements = []

    # initial state through a fast capture
    timeline.now = INIT_EDGE
    timeline.edge(clock, 1, FAST_SLEW, INIT_WIDTH)
    timeline.edge(clock, 0, FAST_SLEW, 0.0)
    timeline.now = max(READY, timeline.now + settle)

    # clock arc, both output edges
    if side.get("_clock_arc"):
        for target in (1, 0):
            timeline.set_data({pin: level for pin, level in
                               (one if target else zero).items() if pin != clock})
            crossing = timeline.edge(clock, 1, slew, settle)
            direction = _direction(cell, output, 1 - target, target)
            measurements.append(Measurement("clock", clock, "rise", crossing, output, direction))
            timeline.edge(clock, 0, FAST_SLEW, 0.0)

    # asynchronous arcs from a stored value they change
    for pin in cell.async_pins if asynchronous else []:
        asserted = 1 - inactive[pin]
        level = cell.stored({**inactive, **{p: v for p, v in side.items() if p in cell.inputs},
                             pin: asserted})
        before = 1 - level
        timeline.set_data({p: v for p, v in (one if before else zero).items() if p != clock})
        timeline.edge(clock, 1, FAST_SLEW, settle)
        # clock first, so the data moves while the clock holds
        for name, value in sorted(side.items(), key=lambda item: item[0] != clock):
            if name in cell.inputs and name != pin:
                timeline.edge(name, value, FAST_SLEW, 0.0)
        timeline.now += DATA_LEAD
        direction = _direction(cell, output, before, level)
        crossing = timeline.edge(pin, asserted, slew, settle)
        if direction is not None:
            measurements.append(Measurement(pin, pin, "rise" if asserted else "fall",
                                            crossing, output, direction))
        timeline.edge(pin, 1 - asserted, FAST_SLEW, 0.0)
        timeline.now += DATA_LEAD
    return DelayPlan(timeline.waveforms, measurements, timeline.now + settle)


def delay_side_states(cell) -> list[dict]:
    """Clock and data levels held while an asynchronous pin is asserted."""
    free = [pin for pin in cell.inputs if pin not in cell.async_pins]
    states = []
    for levels in itertools.product((0, 1), repeat=len(free)):
        states.append(dict(zip(free, levels)))
    states[0]["_clock_arc"] = 1
    return states


def evaluate_delays(data, plan: DelayPlan, elec: Electrical) -> list[dict]:
    time = data.time
    found = []
    for item in plan.measurements:
        reference = data[f"v({item.reference.lower()})"]
        level = elec.input_threshold(item.reference_edge) * elec.vdd
        start = measure.crossing(time, reference, level, item.reference_edge,
                                 after=item.time - 5e-12)
        if abs(start - item.time) > 1e-12:
            raise MethodError(f"{item.reference} crosses at {start:.4e} s,"
                              f" planned {item.time:.4e} s")
        wave = data[f"v({item.output.lower()})"]
        threshold = elec.output_threshold(item.direction) * elec.vdd
        arrival = measure.crossing(time, wave, threshold, item.direction, after=start)
        low, high = elec.slew_low * elec.vdd, elec.slew_high * elec.vdd
        transition = measure.transition(time, wave, low, high, item.direction,
                                        after=start - 1e-9) / elec.derate
        found.append({"arc": item.arc, "output": item.output, "direction": item.direction,
                      "delay": arrival - start, "transition": transition})
    return found


# ---------------------------------------------------------------------------
# Input capacitance
# ---------------------------------------------------------------------------
def _level(timeline: Timeline, pin: str) -> int:
    wave = timeline.waveforms[pin]
    return wave.edges[-1].level if wave.edges else wave.start


def _load(cell, timeline: Timeline, stored: int) -> None:
    """Capture `stored`, then put every input back where it was.

    Nothing is loaded while a clear or preset is asserted, since it holds
    the stored value itself.
    """
    clock = cell.clock
    inactive = cell.async_inactive()
    current = {pin: _level(timeline, pin) for pin in cell.inputs}
    if any(current[pin] != level for pin, level in inactive.items()):
        return
    for pin, level in cell.loading_vector(stored, inactive).items():
        if pin != clock and pin not in inactive:
            timeline.edge(pin, level, FAST_SLEW, 0.0)
    timeline.now += DATA_LEAD
    timeline.edge(clock, 0, FAST_SLEW, INIT_WIDTH)
    timeline.edge(clock, 1, FAST_SLEW, INIT_WIDTH)
    timeline.edge(clock, current[clock], FAST_SLEW, 0.0)
    for pin, level in current.items():
        if pin != clock:
            timeline.edge(pin, level, FAST_SLEW, 0.0)
    timeline.now += DATA_LEAD


def plan_capacitance(cell, elec: Electrical, pin: str, side: dict, stored: int | None = None):
    """Rise then fall of one pin, each after loading the stored value."""
    timeline = Timeline(elec)
    for name in cell.inputs:
        timeline.waveforms[name] = Waveform(side.get(name, 0) if name != pin else 0)
    timeline.now = READY
    full = elec.ramp(CAPACITANCE_SLEW)
    windows = {}
    for level, name in ((1, "rise"), (0, "fall")):
        if stored is not None:
            _load(cell, timeline, stored)
        begin = timeline.now
        timeline.edge(pin, level, CAPACITANCE_SLEW, CAPACITANCE_TAIL)
        windows[name] = (begin, begin + full + CAPACITANCE_TAIL)
        timeline.now += CAPACITANCE_TAIL
    return timeline.waveforms, windows, timeline.now


def charge(data, source: str, start: float, end: float) -> float:
    time = data.time
    current = data[f"i({source})"]
    inside = (time >= start) & (time <= end)
    if inside.sum() < 3:
        raise MethodError(f"too few points to integrate i({source})")
    return float(np.trapezoid(current[inside], time[inside]))
