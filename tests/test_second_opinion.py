# ---------------------------------------------------------------------------
# test_second_opinion.py  Separate constraint deck per corner and gate-area capacitance
# ---------------------------------------------------------------------------
import itertools
import math
import os
import re
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import pytest

from lutra import kit
from lutra.liberty.parser import parse_file

ROOT     = Path(__file__).resolve().parent.parent
CASES    = Path(__file__).parent / "cases"
TEMPLATE = CASES / "second_opinion_flop.sp"
CELL     = "sg13g2_dfrbp_1"

PS = 1e-12
NS = 1e-9


# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
class Corner(NamedTuple):
    section: str                     # cornerMOSlv.lib
    vdd: float                       # V
    temperature: float               # degC


# Typed here rather than read from corners/corners.toml, so that an error
# there does not pass into the second opinion as well.
CORNERS = {
    "typ_1p20V_25C":   Corner("mos_tt", 1.20,  25),
    "slow_1p08V_125C": Corner("mos_ss", 1.08, 125),
}
TYPICAL = "typ_1p20V_25C"


def liberty(corner: str) -> Path:
    return ROOT / "lib" / corner / f"{CELL}.lib"


LIBERTY = liberty(TYPICAL)
VDD     = CORNERS[TYPICAL].vdd

# ---------------------------------------------------------------------------
# Stimulus and criteria
# ---------------------------------------------------------------------------
SLEW        = 0.0186                 # ns, 20-80 %
RAMP        = SLEW * NS / 0.6        # full straight ramp, 31 ps
THRESHOLD   = 0.5                    # of VDD, every crossing
INIT_RISE   = 0.2e-9                 # loading pulse
INIT_FALL   = 0.6e-9
PRESET      = 1.0e-9                 # hold: D moves to 1 here
CLOCK       = 3.0e-9                 # measured CLK crossing
RETURN_GAP  = 1.0e-9
OBSERVE     = 1.5e-9
LARGE       = 2.0e-9                 # reference margin
NUDGE       = 1e-12                  # either side of the committed value
PUSHOUT     = 0.10
BAND        = 0.10                   # of VDD, captured level
PLANNED_TOL = 0.01e-12

CHECKS = {
    # name: (timing_type, table, D edge)
    "setup": ("setup_rising", "rise_constraint", "rise"),
    "hold":  ("hold_rising",  "fall_constraint", "fall"),
}
CORNER_CHECKS = list(itertools.product(CORNERS, CHECKS))


class SecondOpinionError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Committed values
# ---------------------------------------------------------------------------
def _numbers(text: str) -> list[float]:
    text = text.strip().strip('"')
    try:
        return [float(item) for item in text.split(",")]
    except ValueError:
        raise SecondOpinionError(f"not a number list: {text!r}") from None


def _cell(path: Path, cell: str):
    library = parse_file(path)
    found = [group for group in library.groups("cell") if group.name == cell]
    if len(found) != 1:
        raise SecondOpinionError(f"{path.name} holds {len(found)} cells called {cell}")
    return library, found[0]


def _pin(cell_group, pin: str):
    found = [group for group in cell_group.groups("pin") if group.name == pin]
    if len(found) != 1:
        raise SecondOpinionError(f"cell {cell_group.name} holds {len(found)} pins called {pin}")
    return found[0]


def _axis(table, library, name: str) -> list[float]:
    own = table.complex(name)
    if own is None:
        template = library.find("lu_table_template", table.name)
        own = template.complex(name) if template is not None else None
    if own is None or len(own.values) != 1:
        raise SecondOpinionError(f"{table.kind} has no usable {name}")
    return _numbers(own.values[0])


def _position(axis: list[float], point: float, name: str) -> int:
    hits = [index for index, value in enumerate(axis) if abs(value - point) < 1e-6]
    if len(hits) != 1:
        raise SecondOpinionError(f"{name} {axis} does not hold {point} exactly once")
    return hits[0]


def constraint_value(path: Path, cell: str, pin: str, related: str, timing_type: str,
                     table_kind: str, related_slew: float, constrained_slew: float) -> float:
    """One table entry in ns, index_1 the related and index_2 the constrained transition."""
    library, cell_group = _cell(path, cell)
    timings = [group for group in _pin(cell_group, pin).groups("timing")
               if group.attr("related_pin") == related and group.attr("timing_type") == timing_type]
    if len(timings) != 1:
        raise SecondOpinionError(f"pin {pin} holds {len(timings)} {timing_type} groups to {related}")
    table = timings[0].find(table_kind)
    if table is None:
        raise SecondOpinionError(f"{timing_type} of {pin} has no {table_kind}")
    related_axis = _axis(table, library, "index_1")
    constrained_axis = _axis(table, library, "index_2")
    values = table.complex("values")
    if values is None:
        raise SecondOpinionError(f"{table_kind} of {pin} has no values")
    rows = [_numbers(text) for text in values.values]
    if len(rows) != len(related_axis) or \
       any(len(line) != len(constrained_axis) for line in rows):
        raise SecondOpinionError(f"{table_kind} of {pin} does not fit its axes")
    row = _position(related_axis, related_slew, "index_1")
    column = _position(constrained_axis, constrained_slew, "index_2")
    return rows[row][column]


def pin_capacitance(path: Path, cell: str, pin: str, kind: str) -> float:
    """Committed pin capacitance, converted from pF to fF."""
    _, cell_group = _cell(path, cell)
    text = _pin(cell_group, pin).attr(kind)
    if text is None:
        raise SecondOpinionError(f"pin {pin} has no {kind}")
    return _numbers(text)[0] * 1e3


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def pwl(start: int, edges: list, vdd: float = VDD) -> tuple[str, float]:
    """Straight ramps centred on each 50 % crossing; also the last ramp's end."""
    points = [(0.0, start * vdd)]
    level = start
    for crossing, target in edges:
        begin, end = crossing - RAMP / 2, crossing + RAMP / 2
        if begin <= points[-1][0]:
            raise SecondOpinionError(f"edge at {crossing / PS:.1f} ps overlaps the one before")
        points += [(begin, level * vdd), (end, target * vdd)]
        level = target
    text = " ".join(f"{time / PS:.3f}p {value:g}" for time, value in points)
    return text, points[-1][0]


def stimulus(check: str, margin: float, vdd: float) -> dict:
    """Timed waveforms of one sample; Q is loaded to 0, then must capture 1."""
    clock_return = CLOCK + RAMP + RETURN_GAP
    clock, clock_end = pwl(0, [(INIT_RISE, 1), (INIT_FALL, 0), (CLOCK, 1), (clock_return, 0)],
                           vdd)
    if check == "setup":
        data_at = CLOCK - margin
        data, data_end = pwl(0, [(data_at, 1)], vdd)
    elif check == "hold":
        data_at = CLOCK + margin
        data, data_end = pwl(0, [(PRESET, 1), (data_at, 0)], vdd)
    else:
        raise SecondOpinionError(f"unknown check {check!r}")
    if data_at - RAMP / 2 <= INIT_FALL + RAMP / 2:
        raise SecondOpinionError(f"{check} margin {margin / PS:.1f} ps reaches the loading pulse")
    stop = max(clock_end, data_end) + OBSERVE
    return {"clock": clock, "data": data, "data_at": data_at, "stop": stop}


def render(check: str, margin: float, timing: dict, corner: str) -> str:
    section, vdd, temperature = CORNERS[corner]
    return TEMPLATE.read_text().format(
        check=check, corner=corner, section=section, temperature=f"{temperature:g}",
        vdd=f"{vdd:g}", half=f"{THRESHOLD * vdd:g}", margin_ps=f"{margin / PS:.3f}",
        clock=timing["clock"], data=timing["data"], data_edge=CHECKS[check][2],
        stop=f"{timing['stop'] / PS:.3f}p", watch=f"{(CLOCK - RAMP) / PS:.3f}p",
        end=f"{(timing['stop'] - 5 * PS) / PS:.3f}p")


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------
MEASURES  = ("clock_at", "data_at", "delay", "delay_qn", "q_end")
RESULT    = re.compile(r"^(\w+)\s+=\s+(\S+)", re.M)
FAILED    = re.compile(r"^\s*meas\s+tran\s+(\w+)\b.*\bfailed!", re.M | re.I)
TOOL_FAIL = re.compile(r"^\s*(fatal|.*timestep too small|.*singular matrix|error(?!: measure))",
                       re.M | re.I)


def run_deck(folder: Path, name: str, deck: str) -> str:
    """Run deck in a new folder beside the kit set-up and the cell; stdout and stderr."""
    run_dir = folder / name
    run_dir.mkdir()
    shutil.copy(kit.spiceinit(), run_dir / ".spiceinit")
    (run_dir / f"{CELL}.sp").write_text(kit.subcircuit(CELL))
    (run_dir / "deck.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run_dir, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL, timeout=900,
                         env={**os.environ, "PDK": kit.KIT})
    if run.returncode != 0:
        raise SecondOpinionError(f"ngspice exit {run.returncode}: {run.stderr[-2000:]}")
    return run.stdout + run.stderr


def measurements(output: str, measures: tuple) -> dict:
    """Every one of measures; a failed measure is None, a missing one raises."""
    problem = TOOL_FAIL.search(output)
    if problem:
        raise SecondOpinionError(f"ngspice: {problem.group(0).strip()}")
    found = {}
    for name, value in RESULT.findall(output):
        if name in measures:
            try:
                found[name] = float(value)
            except ValueError:
                raise SecondOpinionError(f"measure {name} reads {value!r}") from None
    for name in FAILED.findall(output):
        if name in measures and name not in found:
            found[name] = None
    missing = [name for name in measures if name not in found]
    if missing:
        raise SecondOpinionError(f"ngspice printed no result for {missing}")
    return found


def simulate(folder: Path, corner: str, check: str, margin: float) -> dict:
    timing = stimulus(check, margin, CORNERS[corner].vdd)
    output = run_deck(folder, f"{check}_{margin / PS:+.3f}ps",
                      render(check, margin, timing, corner))
    found = measurements(output, MEASURES)

    # the stimulus must cross where it was planned
    for name, planned in (("clock_at", CLOCK), ("data_at", timing["data_at"])):
        if found[name] is None or abs(found[name] - planned) > PLANNED_TOL:
            raise SecondOpinionError(f"{name} at {found[name]}, planned {planned:.4e} s")
    return found


def captured(sample: dict, vdd: float) -> bool:
    level = sample["q_end"]
    if level is None or not math.isfinite(level):
        raise SecondOpinionError(f"no final level of Q in {sample}")
    return level >= (1 - BAND) * vdd


def check_reference(reference: dict) -> None:
    for name in ("delay", "delay_qn"):
        limit = reference.get(name)
        if limit is None or not math.isfinite(limit) or limit <= 0:
            raise SecondOpinionError(f"unusable reference {name} {limit!r}")


def within_pushout(sample: dict, reference: dict) -> bool:
    for name in ("delay", "delay_qn"):
        delay = sample.get(name)
        if delay is None or delay > (1 + PUSHOUT) * reference[name]:
            return False
    return True


def passes(sample: dict, reference: dict, vdd: float) -> bool:
    """Q captures and both Q and Q_N stay within the pushout of the reference.

    The library value is set by whichever output reaches its own pushout
    first, so both outputs are judged.
    """
    check_reference(reference)
    return captured(sample, vdd) and within_pushout(sample, reference)


# ---------------------------------------------------------------------------
# Gate-area capacitance
# ---------------------------------------------------------------------------
# Gate oxide capacitance per area. eps_ox over the kit's LV oxide (toxo of
# 2.24 nm NMOS, 1.97 nm PMOS) gives 15.4 and 17.5 fF/um^2. One figure of
# 15 fF/um^2 is used for both, because poly depletion and the inversion
# layer thin the effective value below the oxide figure.
OXIDE_PER_AREA = 15.0                # fF/um^2
# Overlap plus outer fringe per side of the gate. lov of about 20 nm under
# the same oxide gives about 0.3 fF/um, and both source and drain sides count.
OVERLAP_PER_SIDE = 0.3               # fF/um
FACTOR = 1.6

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def spice_number(text: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?\w*",
                         text.strip().lower())
    if not match:
        raise SecondOpinionError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def gate_geometry(subcircuit: str, pin: str) -> tuple[float, float]:
    """Total width and W x L (um, um^2) of the transistors gated by pin."""
    width = area = 0.0
    found = 0
    for line in subcircuit.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith(("X", "M")) or len(fields) < 6:
            continue
        if fields[2].upper() != pin.upper():
            continue
        params = dict(item.lower().split("=", 1) for item in fields[6:] if "=" in item)
        if "w" not in params or "l" not in params:
            raise SecondOpinionError(f"{fields[0]} has no w or l")
        w_um = spice_number(params["w"]) * 1e6 * spice_number(params.get("m", "1"))
        l_um = spice_number(params["l"]) * 1e6
        if not (w_um > 0 and l_um > 0):
            raise SecondOpinionError(f"{fields[0]} has a width or length of zero")
        width += w_um
        area += w_um * l_um
        found += 1
    if not found:
        raise SecondOpinionError(f"no transistor gate on {pin}")
    return width, area


def hand_estimate(subcircuit: str, pin: str) -> float:
    """Input capacitance in fF from gate area and overlap."""
    width, area = gate_geometry(subcircuit, pin)
    return OXIDE_PER_AREA * area + 2 * OVERLAP_PER_SIDE * width


def agrees(value: float, estimate: float, factor: float = FACTOR) -> bool:
    """True where value lies within the factor of estimate, in either direction."""
    for name, number in (("value", value), ("estimate", estimate)):
        if number is None or not math.isfinite(number) or number <= 0:
            raise SecondOpinionError(f"{name} {number!r} is not a positive capacitance")
    ratio = value / estimate
    return 1 / factor <= ratio <= factor


# ---------------------------------------------------------------------------
# Committed values: lookup
# ---------------------------------------------------------------------------
SMALL_LIBRARY = """library (small) {
  lu_table_template (grid) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.1000");
    index_2 ("0.0186, 0.3000");
  }
  cell (flop) {
    pin (D) {
      direction : input;
      rise_capacitance : 0.00171;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (grid) {
          index_1 ("0.0186, 0.1000");
          index_2 ("0.0186, 0.3000");
          values ("0.0100, 0.0200", "0.0300, 0.0400");
        }
        fall_constraint (grid) {
          values ("0.0500, 0.0600", "0.0700, 0.0800");
        }
      }
    }
  }
}
"""


def small_library(tmp_path, text=SMALL_LIBRARY):
    path = tmp_path / "small.lib"
    path.write_text(text)
    return path


def lookup(path, table="rise_constraint", related=0.0186, constrained=0.0186,
           timing_type="setup_rising"):
    return constraint_value(path, "flop", "D", "CLK", timing_type, table, related, constrained)


def test_lookup_index_1_is_related_and_index_2_constrained(tmp_path):
    path = small_library(tmp_path)
    assert lookup(path) == 0.01
    assert lookup(path, related=0.1) == 0.03
    assert lookup(path, constrained=0.3) == 0.02
    assert lookup(path, related=0.1, constrained=0.3) == 0.04


def test_lookup_falls_back_to_template_axes(tmp_path):
    assert lookup(small_library(tmp_path), "fall_constraint", related=0.1) == 0.07


def test_lookup_reads_capacitance_in_femtofarad(tmp_path):
    path = small_library(tmp_path)
    assert pin_capacitance(path, "flop", "D", "rise_capacitance") == pytest.approx(1.71)
    with pytest.raises(SecondOpinionError):
        pin_capacitance(path, "flop", "D", "fall_capacitance")


@pytest.mark.parametrize("change", [
    {"timing_type": "hold_rising"},
    {"related": 0.05},
    {"constrained": 0.0187},
])
def test_lookup_of_absent_entry_raises(tmp_path, change):
    with pytest.raises(SecondOpinionError):
        lookup(small_library(tmp_path), **change)


@pytest.mark.parametrize("old, new", [
    ('"0.0100, 0.0200", "0.0300, 0.0400"', '"0.0100, 0.0200", "0.0300"'),
    ('"0.0100, 0.0200", "0.0300, 0.0400"', '"0.0100, 0.0200"'),
    ('"0.0100, 0.0200", "0.0300, 0.0400"', '"0.0100, 0.0200", "0.0300, x"'),
    ('index_1 ("0.0186, 0.1000");\n          index_2', 'index_1 ("0.0186, 0.0186");\n          index_2'),
    ("cell (flop)", "cell (other)"),
    ("}\n}\n", "}\n"),
])
def test_lookup_of_garbled_library_raises(tmp_path, old, new):
    assert old in SMALL_LIBRARY
    path = small_library(tmp_path, SMALL_LIBRARY.replace(old, new, 1))
    # the parser refuses a table that does not fit its indices before the lookup sees it
    with pytest.raises((ValueError, SecondOpinionError)):
        lookup(path)


def test_lookup_of_missing_file_raises(tmp_path):
    with pytest.raises(ValueError):
        lookup(tmp_path / "absent.lib")


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner, high", [("typ_1p20V_25C", "1.2"), ("slow_1p08V_125C", "1.08")])
def test_ramp_is_centred_on_its_crossing(corner, high):
    text, end = pwl(0, [(1e-9, 1)], CORNERS[corner].vdd)
    assert text == f"0.000p 0 984.500p 0 1015.500p {high}"
    assert end == pytest.approx(1015.5e-12)


def test_setup_margin_reaching_the_loading_pulse_raises():
    limit = CLOCK - INIT_FALL - RAMP
    assert stimulus("setup", limit - PS, VDD)["data_at"] == pytest.approx(INIT_FALL + RAMP + PS)
    with pytest.raises(SecondOpinionError):
        stimulus("setup", limit + PS, VDD)


def test_hold_margin_reaching_the_preset_edge_raises():
    assert stimulus("hold", PRESET + RAMP - CLOCK + PS, VDD)["data_at"] == \
        pytest.approx(PRESET + RAMP + PS)
    with pytest.raises(SecondOpinionError):
        stimulus("hold", PRESET + RAMP - CLOCK - PS, VDD)


def test_unknown_check_raises():
    with pytest.raises(SecondOpinionError):
        stimulus("removal", 0.1e-9, VDD)


def source_levels(deck: str) -> set[float]:
    levels = set()
    for body in re.findall(r"pwl\(([^)]*)\)", deck):
        levels.update(float(value) for value in body.split()[1::2])
    return levels


@pytest.mark.parametrize("corner, check", CORNER_CHECKS)
def test_rendered_deck_is_complete(corner, check):
    section, vdd, temperature = CORNERS[corner]
    deck = render(check, 50 * PS, stimulus(check, 50 * PS, vdd), corner)
    lines = deck.splitlines()
    half = f"{vdd / 2:g}"
    assert lines[0].startswith(f"* second opinion: {check} ")
    assert f" at {corner}, " in lines[0]
    assert "{" not in deck and "}" not in deck

    # corner
    assert f".lib cornerMOSlv.lib {section}" in lines
    assert f".temp {temperature:g}" in lines
    assert f"VVDD VDD     0 {vdd:g}" in lines
    assert f"VRST RESET_B 0 {vdd:g}" in lines
    assert source_levels(deck) == {0.0, vdd}

    # thresholds, in order clock_at, data_at, delay and delay_qn
    assert re.findall(r"(?:val|v\(\w+\))=(\S+)", deck) == [half] * 6
    assert f"v(d)={half} {CHECKS[check][2]}=1" in deck


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------
GOOD_OUTPUT = """No. of Data Rows : 4537
clock_at            =  3.000000e-09
data_at             =  2.880000e-09
delay               =  2.062980e-10 targ=  3.206298e-09 trig=  3.000000e-09
delay_qn            =  1.790990e-10 targ=  3.179099e-09 trig=  3.000000e-09
q_end               =  1.200000e+00
"""
FAILED_DELAY = """Error: measure  delay  trig(TARG) : out of interval
 meas tran delay    trig v(clk) val=0.6 rise=2 targ v(q)   val=0.6 rise=1 td=2969.000p failed!
"""


def test_output_is_read():
    found = measurements(GOOD_OUTPUT, MEASURES)
    assert found["delay"] == pytest.approx(206.298e-12)
    assert found["q_end"] == 1.2


def test_failed_measure_reads_as_none():
    text = GOOD_OUTPUT.replace(GOOD_OUTPUT.splitlines()[3] + "\n", FAILED_DELAY)
    assert measurements(text, MEASURES)["delay"] is None


@pytest.mark.parametrize("text", [
    "",
    GOOD_OUTPUT.replace("q_end", "q_level"),
    GOOD_OUTPUT.replace("1.200000e+00", "garbage"),
    GOOD_OUTPUT + "doAnalyses: TRAN:  Timestep too small; time = 3e-09\n",
    GOOD_OUTPUT + "Error: no such vector v(q)\n",
])
def test_garbled_output_raises(text):
    with pytest.raises(SecondOpinionError):
        measurements(text, MEASURES)


# ---------------------------------------------------------------------------
# Pass criterion
# ---------------------------------------------------------------------------
REFERENCE_SAMPLE = {"delay": 187.9e-12, "delay_qn": 160.9e-12, "q_end": VDD}


def sample(delay=187.9e-12, q_end=VDD, delay_qn=160.9e-12):
    return {"delay": delay, "delay_qn": delay_qn, "q_end": q_end}


def test_pushout_limit_passes_and_just_past_fails():
    limit = (1 + PUSHOUT) * REFERENCE_SAMPLE["delay"]
    assert passes(sample(delay=limit), REFERENCE_SAMPLE, VDD)
    assert not passes(sample(delay=limit * (1 + 1e-9)), REFERENCE_SAMPLE, VDD)


def test_worse_output_decides_in_both_orders():
    limit_q = (1 + PUSHOUT) * REFERENCE_SAMPLE["delay"]
    limit_qn = (1 + PUSHOUT) * REFERENCE_SAMPLE["delay_qn"]
    assert not passes(sample(delay=limit_q, delay_qn=limit_qn * 1.001), REFERENCE_SAMPLE, VDD)
    assert not passes(sample(delay=limit_q * 1.001, delay_qn=limit_qn), REFERENCE_SAMPLE, VDD)
    assert passes(sample(delay=limit_q, delay_qn=limit_qn), REFERENCE_SAMPLE, VDD)


@pytest.mark.parametrize("corner", list(CORNERS))
def test_captured_level_limit_passes_and_just_below_fails(corner):
    vdd = CORNERS[corner].vdd
    assert passes(sample(q_end=(1 - BAND) * vdd), REFERENCE_SAMPLE, vdd)
    assert not passes(sample(q_end=(1 - BAND) * vdd - 1e-6), REFERENCE_SAMPLE, vdd)


def test_missing_crossing_fails():
    assert not passes(sample(delay=None), REFERENCE_SAMPLE, VDD)
    assert not passes(sample(delay_qn=None), REFERENCE_SAMPLE, VDD)


@pytest.mark.parametrize("reference", [sample(delay=None), sample(delay=0.0),
                                       sample(delay=float("nan")), {}])
def test_unusable_reference_raises(reference):
    with pytest.raises(SecondOpinionError):
        passes(sample(), reference, VDD)


def test_missing_final_level_raises():
    with pytest.raises(SecondOpinionError):
        passes(sample(q_end=None), REFERENCE_SAMPLE, VDD)


# ---------------------------------------------------------------------------
# Constraint against the separate deck
# ---------------------------------------------------------------------------
def _ps(value):
    return "none" if value is None else f"{value / PS:.3f} ps"


@pytest.mark.sim
@pytest.mark.parametrize("corner, check", CORNER_CHECKS)
def test_constraint_against_separate_deck(tmp_path, corner, check):
    vdd = CORNERS[corner].vdd
    timing_type, table, _ = CHECKS[check]
    path = liberty(corner)
    # a corner that is not characterised yet fails here rather than being skipped
    assert path.is_file(), f"{path.relative_to(ROOT)} is missing"
    value = constraint_value(path, CELL, "D", "CLK", timing_type, table, SLEW, SLEW) * NS

    reference = simulate(tmp_path, corner, check, LARGE)
    above = simulate(tmp_path, corner, check, value + NUDGE)
    below = simulate(tmp_path, corner, check, value - NUDGE)
    report = (f"{corner} {check} {table} value {_ps(value)}:"
              f" reference Q {_ps(reference['delay'])}"
              f" (Q_N {_ps(reference['delay_qn'])}), at +1 ps Q {_ps(above['delay'])}"
              f" (Q_N {_ps(above['delay_qn'])}, Q ends {above['q_end']:.3f} V),"
              f" at -1 ps Q {_ps(below['delay'])} (Q_N {_ps(below['delay_qn'])},"
              f" Q ends {below['q_end']:.3f} V), limit {_ps((1 + PUSHOUT) * reference['delay'])}")
    print(report)

    assert captured(reference, vdd), report
    assert captured(above, vdd), report
    assert passes(above, reference, vdd), report
    assert not passes(below, reference, vdd), report


# ---------------------------------------------------------------------------
# Capacitance against gate area
# ---------------------------------------------------------------------------
SMALL_NETLIST = """.subckt pair Y A B VDD VSS
XN0 Y A n1 VSS sg13_lv_nmos w=420.00n l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=2
XN1 n1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
"""


@pytest.mark.parametrize("text, value", [("420.00n", 420e-9), ("1.12u", 1.12e-6),
                                         ("5f", 5e-15), ("2meg", 2e6), ("1e-6", 1e-6)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u", "w=1u", "1..2n"])
def test_garbled_spice_number_raises(text):
    with pytest.raises(SecondOpinionError):
        spice_number(text)


def test_gate_geometry_sums_only_the_pin():
    width, area = gate_geometry(SMALL_NETLIST, "A")
    assert width == pytest.approx(0.42 + 2 * 1.12)
    assert area == pytest.approx((0.42 + 2 * 1.12) * 0.13)
    assert gate_geometry(SMALL_NETLIST, "b")[0] == pytest.approx(0.74)


def test_gate_geometry_without_the_pin_raises():
    with pytest.raises(SecondOpinionError):
        gate_geometry(SMALL_NETLIST, "C")


def test_gate_geometry_without_width_raises():
    with pytest.raises(SecondOpinionError):
        gate_geometry(SMALL_NETLIST.replace("w=740.00n ", ""), "B")


def test_factor_limits_in_both_directions():
    estimate = 2.0
    assert agrees(estimate * FACTOR * (1 - 1e-9), estimate)
    assert agrees(estimate / FACTOR * (1 + 1e-9), estimate)
    assert not agrees(estimate * FACTOR * (1 + 1e-9), estimate)
    assert not agrees(estimate / FACTOR * (1 - 1e-9), estimate)


@pytest.mark.parametrize("pin", ["D", "CLK"])
def test_factor_two_fails_in_both_directions(pin):
    estimate = hand_estimate(kit.subcircuit(CELL), pin)
    assert agrees(estimate, estimate)
    assert not agrees(2 * estimate, estimate)
    assert not agrees(estimate / 2, estimate)


@pytest.mark.parametrize("value, estimate", [(0.0, 2.0), (-1.7, 2.0), (float("nan"), 2.0),
                                             (None, 2.0), (1.7, 0.0), (1.7, float("inf"))])
def test_unusable_capacitance_raises(value, estimate):
    with pytest.raises(SecondOpinionError):
        agrees(value, estimate)


@pytest.mark.parametrize("kind", ["rise_capacitance", "fall_capacitance"])
@pytest.mark.parametrize("pin", ["D", "CLK"])
def test_committed_capacitance_against_gate_area(pin, kind):
    width, area = gate_geometry(kit.subcircuit(CELL), pin)
    estimate = hand_estimate(kit.subcircuit(CELL), pin)
    committed = pin_capacitance(LIBERTY, CELL, pin, kind)
    report = (f"{pin} {kind}: gate W {width:.3f} um, W x L {area:.4f} um^2,"
              f" hand estimate {estimate:.3f} fF, committed {committed:.3f} fF,"
              f" ratio {committed / estimate:.3f}")
    print(report)
    assert agrees(committed, estimate), report
