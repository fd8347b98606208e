# ---------------------------------------------------------------------------
# test_second_opinion_pulse.py  Separate deck for the CLK high pulse width
# ---------------------------------------------------------------------------
import math
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lutra.liberty.parser import parse_file
from test_second_opinion import (CASES, CELL, LIBERTY, NS, PS, PUSHOUT, VDD, SecondOpinionError,
                                 _axis, _cell, _numbers, _pin, _position, _ps, check_reference,
                                 measurements, run_deck, within_pushout)

TEMPLATE = CASES / "second_opinion_pulse.sp"

# ---------------------------------------------------------------------------
# Stimulus and criteria
# ---------------------------------------------------------------------------
SLEW            = 0.0186             # ns, 20-80 %
RAMP            = SLEW * NS / 0.6    # full straight ramp, 31 ps
INIT_RISE       = 0.2e-9             # loading pulse, 50 % crossings
INIT_FALL       = 0.6e-9
DATA_MOVE       = 1.0e-9             # D goes to the new level
CLOCK           = 3.0e-9             # measured pulse, rising crossing
OBSERVE         = 2.0e-9             # after the falling ramp ends
REFERENCE_WIDTH = 2.0e-9 + RAMP
NUDGE           = 1e-12              # either side of the committed value
STEP            = 0.25e-12           # bisection resolution
BAND            = 0.10               # of VDD, levels of Q
PLANNED_TOL     = 0.01e-12

DIRECTIONS = {
    # name: (old level, new level)
    "capture_1": (0, 1),
    "capture_0": (1, 0),
}


# ---------------------------------------------------------------------------
# Committed value
# ---------------------------------------------------------------------------
def _only(groups: list, what: str):
    if len(groups) != 1:
        raise SecondOpinionError(f"{len(groups)} {what}")
    return groups[0]


def pulse_width_value(path: Path, cell: str, pin: str, table_kind: str,
                      transition: float) -> float:
    """One entry in ns of the one-dimensional min_pulse_width table of pin."""
    library, cell_group = _cell(path, cell)
    if library.attr("time_unit") != "1ns":
        raise SecondOpinionError(f"{path.name} has time_unit {library.attr('time_unit')!r}")
    timing = _only([group for group in _pin(cell_group, pin).groups("timing")
                    if group.attr("related_pin") == pin
                    and group.attr("timing_type") == "min_pulse_width"],
                   f"min_pulse_width groups on {pin}")
    table = timing.find(table_kind)
    if table is None:
        raise SecondOpinionError(f"min_pulse_width of {pin} has no {table_kind}")

    # one axis only, in the table and in its template
    template = library.find("lu_table_template", table.name)
    if template is None:
        raise SecondOpinionError(f"{table_kind} of {pin} names no known template")
    if template.attr("variable_2") is not None or template.complex("index_2") is not None \
            or table.complex("index_2") is not None:
        raise SecondOpinionError(f"{table_kind} of {pin} is not one-dimensional")
    axis = _axis(table, library, "index_1")

    values = table.complex("values")
    if values is None or len(values.values) != 1:
        raise SecondOpinionError(f"{table_kind} of {pin} does not hold one values row")
    row = _numbers(values.values[0])
    if len(row) != len(axis):
        raise SecondOpinionError(f"{table_kind} of {pin} does not fit its index_1")
    return row[_position(axis, transition, "index_1")]


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def pwl(start: int, edges: list) -> tuple[str, float]:
    """Straight ramps centred on each 50 % crossing; also the time of the last point.

    An edge whose ramp begins before the previous full ramp ends cuts that
    ramp where the two lines meet, which leaves a triangle with both 50 %
    crossings in place. A third edge into such a triangle is refused.
    """
    points = [(0.0, start * VDD)]
    level = start
    full = None                      # crossing of the previous ramp, while uncut
    for crossing, target in edges:
        if target == level:
            raise SecondOpinionError(f"edge at {crossing / PS:.3f} ps does not change the level")
        begin, end = crossing - RAMP / 2, crossing + RAMP / 2
        if begin > points[-1][0]:
            points += [(begin, level * VDD), (end, target * VDD)]
            full = crossing
        elif full is not None and crossing > full:
            reached = ((crossing - full) / 2 + RAMP / 2) / RAMP
            apex = reached if level else 1 - reached
            points[-1] = ((full + crossing) / 2, apex * VDD)
            points.append((end, target * VDD))
            full = None
        else:
            raise SecondOpinionError(f"edge at {crossing / PS:.3f} ps overlaps the one before")
        level = target
    text = " ".join(f"{time / PS:.3f}p {value:.9g}" for time, value in points)
    return text, points[-1][0]


def stimulus(direction: str, width: float) -> dict:
    """Timed waveforms of one sample: Q is loaded to the old level, D moves to the new."""
    if direction not in DIRECTIONS:
        raise SecondOpinionError(f"unknown direction {direction!r}")
    old, new = DIRECTIONS[direction]
    clock_fall = CLOCK + width
    clock, clock_end = pwl(0, [(INIT_RISE, 1), (INIT_FALL, 0), (CLOCK, 1), (clock_fall, 0)])
    data, _ = pwl(old, [(DATA_MOVE, new)])
    return {"clock": clock, "data": data, "clock_fall": clock_fall,
            "stop": clock_end + OBSERVE}


def render(direction: str, width: float, timing: dict) -> str:
    new = DIRECTIONS[direction][1]
    return TEMPLATE.read_text().format(
        direction=direction[-1], width_ps=f"{width / PS:.3f}", clock=timing["clock"],
        data=timing["data"], stop=f"{timing['stop'] / PS:.3f}p",
        watch=f"{(CLOCK - RAMP) / PS:.3f}p", end=f"{(timing['stop'] - 5 * PS) / PS:.3f}p",
        q_edge="rise" if new else "fall", qn_edge="fall" if new else "rise")


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------
MEASURES = ("clock_rise", "clock_fall", "q_start", "delay", "delay_qn", "q_end")


def simulate(folder: Path, direction: str, width: float) -> dict:
    timing = stimulus(direction, width)
    output = run_deck(folder, f"{direction}_{width / PS:.3f}ps", render(direction, width, timing))
    found = measurements(output, MEASURES)

    # the clock must cross where it was planned
    for name, planned in (("clock_rise", CLOCK), ("clock_fall", timing["clock_fall"])):
        if found[name] is None or abs(found[name] - planned) > PLANNED_TOL:
            raise SecondOpinionError(f"{name} at {found[name]}, planned {planned:.4e} s")

    # the loading pulse must have stored the old level
    old = DIRECTIONS[direction][0]
    if found["q_start"] is None or not at_level(found["q_start"], old):
        raise SecondOpinionError(f"Q at {found['q_start']} V before the pulse, old level {old}")
    return found


# ---------------------------------------------------------------------------
# Pass criterion
# ---------------------------------------------------------------------------
def at_level(value: float, level: int) -> bool:
    if level:
        return value >= (1 - BAND) * VDD
    return value <= BAND * VDD


def settled(sample: dict, new: int) -> bool:
    level = sample.get("q_end")
    if level is None or not math.isfinite(level):
        raise SecondOpinionError(f"no final level of Q in {sample}")
    return at_level(level, new)


def passes(sample: dict, reference: dict, new: int) -> bool:
    """Q ends at the new level and both Q and Q_N stay within the pushout of the reference."""
    check_reference(reference)
    return settled(sample, new) and within_pushout(sample, reference)


# ---------------------------------------------------------------------------
# Bisection helper
# ---------------------------------------------------------------------------
def minimum_width(folder: Path, direction: str) -> tuple[dict, float]:
    """Reference sample and the narrowest passing width, found to STEP."""
    new = DIRECTIONS[direction][1]
    reference = simulate(folder, direction, REFERENCE_WIDTH)
    if not passes(reference, reference, new):
        raise SecondOpinionError(f"{direction}: reference pulse does not capture")

    # bisect in whole steps, so every width tried is a multiple of STEP
    low, high = 1, math.ceil(REFERENCE_WIDTH / STEP)
    if passes(simulate(folder, direction, low * STEP), reference, new):
        raise SecondOpinionError(f"{direction}: {_ps(low * STEP)} already passes")
    while high - low > 1:
        middle = (low + high) // 2
        if passes(simulate(folder, direction, middle * STEP), reference, new):
            high = middle
        else:
            low = middle
    return reference, high * STEP


def main() -> None:
    folder = Path(tempfile.mkdtemp(prefix="pulse_"))
    with ThreadPoolExecutor(max_workers=len(DIRECTIONS)) as pool:
        found = dict(zip(DIRECTIONS, pool.map(lambda name: minimum_width(folder, name),
                                              DIRECTIONS)))
    for direction, (reference, width) in found.items():
        print(f"{direction}: minimum high pulse {_ps(width)} (to {_ps(STEP)}),"
              f" reference Q {_ps(reference['delay'])}, Q_N {_ps(reference['delay_qn'])}")
    print(f"larger of both: {_ps(max(width for _, width in found.values()))}, runs in {folder}")


# ---------------------------------------------------------------------------
# Committed value: lookup
# ---------------------------------------------------------------------------
SMALL_LIBRARY = """library (small) {
  time_unit : "1ns";
  lu_table_template (pulse) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.1000, 0.4000");
  }
  lu_table_template (grid) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.1000");
    index_2 ("0.0186, 0.3000");
  }
  cell (flop) {
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (pulse) {
          index_1 ("0.0186, 0.2000");
          values ("0.1100, 0.1500");
        }
        fall_constraint (pulse) {
          values ("0.1200, 0.1300, 0.1900");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (grid) {
          values ("0.0100, 0.0200", "0.0300, 0.0400");
        }
      }
    }
  }
}
"""
RISE_TABLE = """rise_constraint (pulse) {
          index_1 ("0.0186, 0.2000");
          values ("0.1100, 0.1500");"""


def small_library(tmp_path, text=SMALL_LIBRARY):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def lookup(path, table="rise_constraint", transition=0.0186, pin="CLK"):
    return pulse_width_value(path, "flop", pin, table, transition)


def test_lookup_by_index(tmp_path):
    path = small_library(tmp_path)
    assert lookup(path) == 0.11
    assert lookup(path, transition=0.2) == 0.15


def test_lookup_falls_back_to_template_index(tmp_path):
    path = small_library(tmp_path)
    assert lookup(path, "fall_constraint") == 0.12
    assert lookup(path, "fall_constraint", transition=0.1) == 0.13


@pytest.mark.parametrize("change", [
    {"transition": 0.05},
    {"transition": 0.1},
    {"table": "fall_constraint", "transition": 0.2},
    {"pin": "D"},
    {"pin": "RESET_B"},
])
def test_lookup_of_absent_entry_raises(tmp_path, change):
    with pytest.raises(SecondOpinionError):
        lookup(small_library(tmp_path), **change)


@pytest.mark.parametrize("old, new", [
    ('values ("0.1100, 0.1500")', 'values ("0.1100, x")'),
    ('values ("0.1100, 0.1500")', 'values ("0.1100")'),
    ('values ("0.1100, 0.1500")', 'values ("0.1100, 0.1500", "0.1100, 0.1500")'),
    ('index_1 ("0.0186, 0.2000")', 'index_1 ("0.0186, 0.0186")'),
    ('time_unit : "1ns"', 'time_unit : "1ps"'),
    ("cell (flop)", "cell (other)"),
    ("}\n}\n", "}\n"),
])
def test_lookup_of_garbled_library_raises(tmp_path, old, new):
    assert old in SMALL_LIBRARY
    path = small_library(tmp_path, SMALL_LIBRARY.replace(old, new, 1))
    # the parser refuses some of these before the lookup sees them
    with pytest.raises((ValueError, SecondOpinionError)):
        lookup(path)


@pytest.mark.parametrize("table", [
    'rise_constraint (grid) {\n          values ("0.1100, 0.1500", "0.1200, 0.1600");',
    'rise_constraint (grid) {\n          index_1 ("0.0186, 0.2000");\n'
    '          values ("0.1100, 0.1500", "0.1200, 0.1600");',
])
def test_lookup_of_two_dimensional_table_raises(tmp_path, table):
    assert RISE_TABLE in SMALL_LIBRARY
    path = small_library(tmp_path, SMALL_LIBRARY.replace(RISE_TABLE, table, 1))
    parse_file(path)
    with pytest.raises(SecondOpinionError):
        lookup(path)


def test_lookup_of_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        lookup(tmp_path / "absent.lib")


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def _points(text: str) -> list[tuple[float, float]]:
    fields = text.split()
    return [(float(time.rstrip("p")) * PS, float(value))
            for time, value in zip(fields[::2], fields[1::2])]


def _crossings(text: str) -> list[float]:
    points = _points(text)
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - VDD / 2) * (v1 - VDD / 2) < 0:
            found.append(t0 + (VDD / 2 - v0) * (t1 - t0) / (v1 - v0))
    return found


def test_ramp_is_centred_on_its_crossing():
    text, end = pwl(0, [(1e-9, 1)])
    assert text == "0.000p 0 984.500p 0 1015.500p 1.2"
    assert end == pytest.approx(1015.5e-12)


def test_wide_pulse_keeps_both_full_ramps():
    text, end = pwl(0, [(1e-9, 1), (2e-9, 0)])
    assert text == "0.000p 0 984.500p 0 1015.500p 1.2 1984.500p 1.2 2015.500p 0"
    assert _crossings(text) == pytest.approx([1e-9, 2e-9], abs=1e-18)


@pytest.mark.parametrize("start", [0, 1])
def test_narrow_pulse_is_a_triangle(start):
    text, end = pwl(start, [(1e-9, 1 - start), (1.01e-9, start)])
    points = _points(text)
    reached = (5 + 15.5) / 31 * VDD
    assert len(points) == 4
    assert points[2][0] == pytest.approx(1005e-12)
    assert points[2][1] == pytest.approx(reached if start == 0 else VDD - reached, abs=1e-6)
    assert end == pytest.approx(1025.5e-12)
    assert _crossings(text) == pytest.approx([1e-9, 1.01e-9], abs=1e-18)


def test_pulse_of_one_ramp_just_reaches_the_rail():
    text, _ = pwl(0, [(1e-9, 1), (1e-9 + RAMP, 0)])
    assert text == "0.000p 0 984.500p 0 1015.500p 1.2 1046.500p 0"


@pytest.mark.parametrize("edges", [
    [(1e-9, 1), (1e-9, 0)],
    [(1e-9, 1), (0.99e-9, 0)],
    [(1e-9, 1), (1.01e-9, 0), (1.04e-9, 1)],
    [(0.01e-9, 1)],
    [(1e-9, 0)],
])
def test_overlapping_or_idle_edge_raises(edges):
    with pytest.raises(SecondOpinionError):
        pwl(0, edges)


def test_triangle_then_a_clear_edge_is_accepted():
    text, _ = pwl(0, [(1e-9, 1), (1.01e-9, 0), (1.1e-9, 1)])
    assert _crossings(text) == pytest.approx([1e-9, 1.01e-9, 1.1e-9], abs=1e-18)


@pytest.mark.parametrize("direction", list(DIRECTIONS))
def test_stimulus_crosses_as_planned(direction):
    old, new = DIRECTIONS[direction]
    timing = stimulus(direction, 150 * PS)
    assert _crossings(timing["clock"]) == pytest.approx(
        [INIT_RISE, INIT_FALL, CLOCK, CLOCK + 150 * PS], abs=1e-18)
    assert _crossings(timing["data"]) == pytest.approx([DATA_MOVE], abs=1e-18)
    assert _points(timing["data"])[0][1] == old * VDD
    assert _points(timing["data"])[-1][1] == new * VDD
    assert timing["stop"] == pytest.approx(CLOCK + 150 * PS + RAMP / 2 + OBSERVE)


def test_reference_pulse_is_two_nanoseconds_flat():
    points = _points(stimulus("capture_1", REFERENCE_WIDTH)["clock"])
    assert points[-2][0] - points[-3][0] == pytest.approx(2e-9)


@pytest.mark.parametrize("width", [0.0, -5 * PS])
def test_empty_pulse_raises(width):
    with pytest.raises(SecondOpinionError):
        stimulus("capture_1", width)


def test_unknown_direction_raises():
    with pytest.raises(SecondOpinionError):
        stimulus("capture_x", 150 * PS)


@pytest.mark.parametrize("direction, q_edge, qn_edge", [("capture_1", "rise", "fall"),
                                                        ("capture_0", "fall", "rise")])
def test_rendered_deck_is_complete(direction, q_edge, qn_edge):
    deck = render(direction, 50 * PS, stimulus(direction, 50 * PS))
    assert deck.startswith("* second opinion: ")
    assert "{" not in deck and "}" not in deck
    assert f"v(q)   val=0.6 {q_edge}=1" in deck
    assert f"v(q_n) val=0.6 {qn_edge}=1" in deck


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------
GOOD_OUTPUT = """No. of Data Rows : 7211
clock_rise          =  3.000000e-09
clock_fall          =  3.150000e-09
q_start             =  1.352000e-06
delay               =  2.062980e-10 targ=  3.206298e-09 trig=  3.000000e-09
delay_qn            =  1.790990e-10 targ=  3.179099e-09 trig=  3.000000e-09
q_end               =  1.200000e+00
"""
FAILED_DELAY = """Error: measure  delay  trig(TARG) : out of interval
 meas tran delay      trig v(clk) val=0.6 rise=2 targ v(q)   val=0.6 rise=1  td=2969.000p failed!
"""


def test_output_is_read():
    found = measurements(GOOD_OUTPUT, MEASURES)
    assert found["clock_fall"] == pytest.approx(3.15e-9)
    assert found["delay"] == pytest.approx(206.298e-12)
    assert found["q_end"] == 1.2


def test_failed_measure_reads_as_none():
    text = GOOD_OUTPUT.replace(GOOD_OUTPUT.splitlines()[4] + "\n", FAILED_DELAY)
    assert measurements(text, MEASURES)["delay"] is None


@pytest.mark.parametrize("text", [
    "",
    GOOD_OUTPUT.replace("clock_fall", "clock_drop"),
    GOOD_OUTPUT.replace("1.200000e+00", "garbage"),
    GOOD_OUTPUT + "doAnalyses: TRAN:  Timestep too small; time = 3e-09\n",
    GOOD_OUTPUT + "Error: no such vector v(q)\n",
    "Fatal error: cannot open sg13g2_dfrbp_1.sp\n" + GOOD_OUTPUT,
])
def test_garbled_output_raises(text):
    with pytest.raises(SecondOpinionError):
        measurements(text, MEASURES)


# ---------------------------------------------------------------------------
# Pass criterion
# ---------------------------------------------------------------------------
REFERENCE_SAMPLE = {"delay": 187.9e-12, "delay_qn": 160.9e-12, "q_end": VDD}


def sample(delay=187.9e-12, delay_qn=160.9e-12, q_end=VDD):
    return {"delay": delay, "delay_qn": delay_qn, "q_end": q_end}


def test_pushout_limit_passes_and_just_past_fails():
    limit = (1 + PUSHOUT) * REFERENCE_SAMPLE["delay"]
    assert passes(sample(delay=limit), REFERENCE_SAMPLE, 1)
    assert not passes(sample(delay=limit * (1 + 1e-9)), REFERENCE_SAMPLE, 1)


def test_worse_output_decides_in_both_orders():
    limit_q = (1 + PUSHOUT) * REFERENCE_SAMPLE["delay"]
    limit_qn = (1 + PUSHOUT) * REFERENCE_SAMPLE["delay_qn"]
    assert passes(sample(delay=limit_q, delay_qn=limit_qn), REFERENCE_SAMPLE, 1)
    assert not passes(sample(delay=limit_q, delay_qn=limit_qn * 1.001), REFERENCE_SAMPLE, 1)
    assert not passes(sample(delay=limit_q * 1.001, delay_qn=limit_qn), REFERENCE_SAMPLE, 1)


@pytest.mark.parametrize("new, inside, outside", [
    (1, (1 - BAND) * VDD, (1 - BAND) * VDD - 1e-6),
    (0, BAND * VDD, BAND * VDD + 1e-6),
])
def test_final_level_at_band_passes_and_just_outside_fails(new, inside, outside):
    assert passes(sample(q_end=inside), REFERENCE_SAMPLE, new)
    assert not passes(sample(q_end=outside), REFERENCE_SAMPLE, new)
    assert not passes(sample(q_end=(1 - new) * VDD), REFERENCE_SAMPLE, new)


def test_missing_crossing_fails():
    assert not passes(sample(delay=None), REFERENCE_SAMPLE, 1)
    assert not passes(sample(delay_qn=None), REFERENCE_SAMPLE, 0)


@pytest.mark.parametrize("reference", [sample(delay=None), sample(delay_qn=0.0),
                                       sample(delay=float("nan")), sample(delay=-1e-12), {}])
def test_unusable_reference_raises(reference):
    with pytest.raises(SecondOpinionError):
        passes(sample(), reference, 1)


@pytest.mark.parametrize("q_end", [None, float("nan")])
def test_missing_final_level_raises(q_end):
    with pytest.raises(SecondOpinionError):
        passes(sample(q_end=q_end), REFERENCE_SAMPLE, 1)


# ---------------------------------------------------------------------------
# Pulse width against the separate deck
# ---------------------------------------------------------------------------
@pytest.mark.sim
@pytest.mark.parametrize("direction", list(DIRECTIONS))
def test_deck_tells_wide_from_triangle(tmp_path, direction):
    new = DIRECTIONS[direction][1]
    reference = simulate(tmp_path, direction, REFERENCE_WIDTH)
    triangle = simulate(tmp_path, direction, RAMP / 2)
    print(f"{direction}: reference Q {_ps(reference['delay'])}, Q_N {_ps(reference['delay_qn'])},"
          f" triangle of {_ps(RAMP / 2)} Q ends {triangle['q_end']:.3f} V")
    assert passes(reference, reference, new)
    assert not passes(triangle, reference, new)


@pytest.mark.sim
def test_committed_pulse_width_against_separate_deck(tmp_path):
    value = pulse_width_value(LIBERTY, CELL, "CLK", "rise_constraint", SLEW) * NS

    found = {}
    for direction, (_, new) in DIRECTIONS.items():
        reference = simulate(tmp_path, direction, REFERENCE_WIDTH)
        above = simulate(tmp_path, direction, value + NUDGE)
        below = simulate(tmp_path, direction, value - NUDGE)
        found[direction] = (new, reference, above, below)
    report = f"CLK min_pulse_width high value {_ps(value)}:" + ";".join(
        f" {direction} reference Q {_ps(reference['delay'])} (Q_N {_ps(reference['delay_qn'])}),"
        f" at +1 ps Q {_ps(above['delay'])} (Q_N {_ps(above['delay_qn'])},"
        f" Q ends {above['q_end']:.3f} V), at -1 ps Q {_ps(below['delay'])}"
        f" (Q_N {_ps(below['delay_qn'])}, Q ends {below['q_end']:.3f} V)"
        for direction, (_, reference, above, below) in found.items())
    print(report)

    for new, reference, above, _ in found.values():
        assert passes(reference, reference, new), report
        assert passes(above, reference, new), report
    assert any(not passes(below, reference, new)
               for new, reference, _, below in found.values()), report


if __name__ == "__main__":
    main()
