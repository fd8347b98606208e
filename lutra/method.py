# ---------------------------------------------------------------------------
# method.py  Stimulus sequences and pass criteria of each check
# ---------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

from lutra import arcs, measure
from lutra.spice import Waveform, pwl_text

# ---------------------------------------------------------------------------
# Method constants
# ---------------------------------------------------------------------------
PUSHOUT          = 0.10      # clock-to-output may grow by this fraction
EXCURSION        = 0.10      # of VDD, for checks with no output change
SETTLE_BAND      = 0.10      # of VDD, settled level
FAST_SLEW        = 18.6e-12  # initialising edges
CONSTRAINT_LOAD  = 5e-15     # every output during constraint runs
READY            = 2.0e-9    # first measured ramp starts here
INIT_EDGE        = 0.2e-9    # initialising capture edge
INIT_WIDTH       = 0.5e-9
PRESET_DATA      = 1.2e-9    # hold: data moves to its old level here
OBSERVE          = 2.0e-9    # after the last edge has finished
RETURN_GAP       = 1.0e-9    # clock returns this long after its ramp ends
REFERENCE_MARGIN = 2.0e-9    # plus both full ramps
PLANNED_TOLERANCE_PS = 1.0   # measured against planned reference crossing


class MethodError(RuntimeError):
    pass


@dataclass(frozen=True)
class Electrical:
    """Corner and header facts that every deck and measurement needs."""
    vdd: float
    temperature: float
    section: str
    corner: str
    input_rise: float        # thresholds as fractions of the swing
    input_fall: float
    output_rise: float
    output_fall: float
    slew_low: float
    slew_high: float
    derate: float

    def ramp(self, slew: float) -> float:
        return slew * self.derate / (self.slew_high - self.slew_low)

    def input_threshold(self, direction: str) -> float:
        return self.input_rise if direction == "rise" else self.input_fall

    def output_threshold(self, direction: str) -> float:
        return self.output_rise if direction == "rise" else self.output_fall

    def crossing_fraction(self, direction: str) -> float:
        """Share of the ramp's length before its threshold crossing."""
        fraction = self.input_threshold(direction)
        return fraction if direction == "rise" else 1.0 - fraction


def electrical(corner, limits) -> Electrical:
    """Build from a corners.toml entry and the parsed kit header."""
    if abs(limits.slew_lower_threshold_pct_rise - limits.slew_lower_threshold_pct_fall) > 1e-9 or \
       abs(limits.slew_upper_threshold_pct_rise - limits.slew_upper_threshold_pct_fall) > 1e-9:
        raise MethodError("rise and fall slew thresholds differ, which the ramp model does not cover")
    return Electrical(
        vdd=corner.vdd, temperature=corner.temperature, section=corner.section,
        corner=corner.name,
        input_rise=limits.input_threshold_pct_rise / 100,
        input_fall=limits.input_threshold_pct_fall / 100,
        output_rise=limits.output_threshold_pct_rise / 100,
        output_fall=limits.output_threshold_pct_fall / 100,
        slew_low=limits.slew_lower_threshold_pct_rise / 100,
        slew_high=limits.slew_upper_threshold_pct_rise / 100,
        derate=limits.slew_derate_from_library)


# ---------------------------------------------------------------------------
# Check setting
# ---------------------------------------------------------------------------
@dataclass
class Check:
    """One table entry of one constraint group at one side state."""
    cell: object
    constraint: object
    timing_type: str
    edge: str                # constrained pin's transition
    related_slew: float
    constrained_slew: float
    side: dict = field(default_factory=dict)

    @property
    def pin(self) -> str:
        return self.constraint.pin

    @property
    def related_pin(self) -> str:
        return self.constraint.related_pin

    @property
    def kind(self) -> str:
        return arcs.check_kind(self.timing_type)

    @property
    def related_edge(self) -> str:
        return arcs.related_edge(self.timing_type)

    def window(self, elec: Electrical) -> float:
        return REFERENCE_MARGIN + elec.ramp(self.related_slew) + elec.ramp(self.constrained_slew)


@dataclass
class Plan:
    """Timed stimulus and the outcome the cell must show."""
    waveforms: dict
    related_time: float
    constrained_time: float
    start: float             # first measured ramp begins
    stop: float
    expected: dict           # output -> level after the measured edges
    criterion: str           # "delay" or "excursion"


def _levels(check: Check) -> tuple[int, int]:
    before = 0 if check.edge == "rise" else 1
    return before, 1 - before


def _inputs(check: Check, pin_level: int) -> dict:
    values = dict(check.cell.async_inactive())
    values.update(check.side)
    values[check.pin] = pin_level
    return values


def plan(check: Check, elec: Electrical, margin: float) -> Plan:
    cell = check.cell
    kind = check.kind
    before, after = _levels(check)
    related_edge = check.related_edge
    clock_idle = 0 if related_edge == "rise" else 1

    # stored values before and after the constrained edge
    old, new = cell.old_new(check.constraint, check.timing_type, check.side, check.edge)
    if kind in ("setup", "recovery"):
        expected_store = new
    else:
        expected_store = old
    criterion = "excursion" if kind == "removal" else "delay"

    # measured edge times from the margin
    offset = -margin if arcs.CONSTRAINED_FIRST[kind] else margin
    related_lead = elec.crossing_fraction(related_edge) * elec.ramp(check.related_slew)
    constrained_lead = elec.crossing_fraction(check.edge) * elec.ramp(check.constrained_slew)
    shift = READY - min(-related_lead, offset - constrained_lead)
    related_time = shift
    constrained_time = offset + shift

    # waveforms
    waveforms = {}
    for pin, level in _inputs(check, before).items():
        waveforms[pin] = Waveform(level)
    if kind == "hold":
        waveforms[check.pin] = Waveform(after)
        waveforms[check.pin].add(PRESET_DATA, before, FAST_SLEW)
    clock = Waveform(clock_idle)
    clock.add(INIT_EDGE, 1 - clock_idle, FAST_SLEW)
    clock.add(INIT_EDGE + INIT_WIDTH, clock_idle, FAST_SLEW)
    clock.add(related_time, 1 - clock_idle, check.related_slew)
    # a flop's clock returns to idle; a latch gate stays closed, since
    # reopening it would let the output follow the data again
    back = related_time + (1 - elec.crossing_fraction(related_edge)) * \
        elec.ramp(check.related_slew) + RETURN_GAP
    if cell.storage.kind == "ff":
        clock.add(back, clock_idle, FAST_SLEW)
    waveforms[check.related_pin] = clock
    waveforms[check.pin].add(constrained_time, after, check.constrained_slew)
    missing = set(cell.inputs) - set(waveforms)
    if missing:
        raise MethodError(f"no level for inputs {sorted(missing)} of {cell.name}")

    end_constrained = constrained_time + (1 - elec.crossing_fraction(check.edge)) * \
        elec.ramp(check.constrained_slew)
    stop = max(back, end_constrained) + OBSERVE
    expected = {out: cell.output_value(out, expected_store) for out in cell.outputs}
    return Plan(waveforms, related_time, constrained_time, READY, stop, expected, criterion)


def sources(waveforms: dict, elec: Electrical) -> str:
    lines = []
    for pin, waveform in sorted(waveforms.items()):
        points = waveform.pwl(elec.vdd, elec.ramp, elec.input_threshold)
        lines.append(pwl_text(pin, points))
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Sample evaluation
# ---------------------------------------------------------------------------
@dataclass
class Sample:
    margin: float
    passed: bool             # pass-fail criterion
    metrics: dict            # output -> delay (s) or excursion (V)


def reference_crossing(data, check: Check, elec: Electrical, planned: float) -> float:
    """Related edge crossing, asserted to have the related edge's direction."""
    time = data.time
    wave = data[f"v({check.related_pin.lower()})"]
    level = elec.input_threshold(check.related_edge) * elec.vdd
    after = READY - 1e-12
    found = {}
    for direction in ("rise", "fall"):
        try:
            found[direction] = measure.crossing(time, wave, level, direction, after=after)
        except measure.MeasureError:
            pass
    if not found:
        raise MethodError(f"{check.related_pin} never crosses {level:.3f} V after {after:.3e} s")
    first = min(found, key=found.get)
    if first != check.related_edge:
        raise MethodError(f"reference crossing of {check.related_pin} is a {first},"
                          f" the arc needs a {check.related_edge}")
    if abs(found[first] - planned) > 1e-12 * PLANNED_TOLERANCE_PS:
        raise MethodError(f"reference crossing at {found[first]:.4e} s, planned {planned:.4e} s")
    return found[first]


def judge_outputs(data, expected: dict, elec: Electrical, reference: float, criterion: str,
                  start: float) -> tuple[bool, dict]:
    """Whether every output settles to its level after reference, and its metric.

    The metric is the delay from reference to the output's threshold
    crossing (None where it does not cross), or for an excursion the
    largest distance from the level after start.
    """
    time = data.time
    end = float(time[-1])
    passed = True
    metrics = {}
    for out, level in expected.items():
        wave = data[f"v({out.lower()})"]
        target = level * elec.vdd
        if not measure.settled(time, wave, target, elec.vdd, reference, end,
                               band=SETTLE_BAND):
            passed = False
        if criterion == "delay":
            direction = "rise" if level else "fall"
            threshold = elec.output_threshold(direction) * elec.vdd
            try:
                metrics[out] = measure.crossing(time, wave, threshold, direction,
                                                after=reference) - reference
            except measure.MeasureError:
                metrics[out] = None
        else:
            metrics[out] = measure.excursion(time, wave, target, start, end)
    return passed, metrics


def evaluate(data, check: Check, elec: Electrical, setting: Plan, margin: float) -> Sample:
    reference = reference_crossing(data, check, elec, setting.related_time)
    passed, metrics = judge_outputs(data, setting.expected, elec, reference, setting.criterion,
                                    setting.start)
    return Sample(margin, passed, metrics)


def pushout_passes(sample: Sample, reference: Sample, elec: Electrical, criterion: str) -> bool:
    """Pushout criterion, for every output: the worst output decides."""
    if criterion not in ("delay", "excursion"):
        raise MethodError(f"unknown criterion {criterion!r}")
    if set(sample.metrics) != set(reference.metrics):
        raise MethodError(f"outputs {sorted(sample.metrics)} differ from the reference's"
                          f" {sorted(reference.metrics)}")
    if not sample.passed:
        return False
    for out, limit in reference.metrics.items():
        value = sample.metrics.get(out)
        if value is None:
            return False
        if criterion == "delay":
            if value > (1 + PUSHOUT) * limit:
                return False
        elif value >= EXCURSION * elec.vdd:
            return False
    return True


def pushout_metric(sample: Sample, reference: Sample, elec: Electrical,
                   criterion: str) -> float | None:
    """The pushout criterion on a continuous scale: at most 0 passes.

    Delay: the log of the worst output's growth over its reference, as a
    share of p times that reference. Excursion: the log of the worst
    excursion over g times VDD. Near the pushout value both grow close to
    exponentially as the margin shrinks, so the log is close to a straight
    line there. None where the sample fails the pass-fail criterion, misses
    a measurement or has no growth at all. The search places samples with
    it; pushout_passes still judges each one.
    """
    if criterion not in ("delay", "excursion"):
        raise MethodError(f"unknown criterion {criterion!r}")
    if set(sample.metrics) != set(reference.metrics):
        raise MethodError(f"outputs {sorted(sample.metrics)} differ from the reference's"
                          f" {sorted(reference.metrics)}")
    if not sample.passed or any(v is None for v in sample.metrics.values()):
        return None
    if criterion == "delay":
        worst = max((sample.metrics[out] - limit) / (PUSHOUT * limit)
                    for out, limit in reference.metrics.items())
    else:
        worst = max(sample.metrics.values()) / (EXCURSION * elec.vdd)
    return math.log(worst) if worst > 0 else None
