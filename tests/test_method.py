# ---------------------------------------------------------------------------
# test_method.py  Check plans, ramps, reference crossings and arc mapping
# ---------------------------------------------------------------------------
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from lutra import arcs, cells, kit, method, spice
from lutra.spice import Waveform

CASE_FOLDER = Path(__file__).parent / "cases"

PS = 1e-12
VDD = 1.2
CELL = cells.load("sg13g2_dfrbp_1")
ELEC = method.Electrical(vdd=VDD, temperature=25.0, section="mos_tt", corner="typ_1p20V_25C",
                         input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                         slew_low=0.2, slew_high=0.8, derate=1.0)
SKEWED = method.Electrical(vdd=VDD, temperature=25.0, section="mos_tt", corner="typ_1p20V_25C",
                           input_rise=0.4, input_fall=0.65, output_rise=0.5, output_fall=0.5,
                           slew_low=0.1, slew_high=0.9, derate=0.5)


def make_check(timing_type, edge, related_slew=100 * PS, constrained_slew=400 * PS):
    constraint = next(item for item in CELL.constraints if timing_type in item.checks)
    side = CELL.side_states(constraint)[0]
    return method.Check(CELL, constraint, timing_type, edge, related_slew, constrained_slew, side)


def points(setting, pin, elec=ELEC):
    return setting.waveforms[pin].pwl(elec.vdd, elec.ramp, elec.input_threshold)


def crossings(corners, level):
    """Threshold crossings (time, direction) of a piecewise-linear waveform."""
    found = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) * (t1 - t0) / (v1 - v0), "rise" if v1 > v0 else "fall"))
    return found


def level_at(corners, moment):
    times, values = zip(*corners)
    return float(np.interp(moment, times, values))


# ---------------------------------------------------------------------------
# Ramps
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("elec", [ELEC, SKEWED], ids=["symmetric", "skewed"])
def test_ramp_crosses_threshold_at_edge_time(elec):
    wave = Waveform(0)
    wave.add(1.0e-9, 1, 200 * PS)
    wave.add(3.0e-9, 0, 100 * PS)
    corners = wave.pwl(elec.vdd, elec.ramp, elec.input_threshold)
    assert len(corners) == 5

    rise = crossings(corners, elec.input_rise * VDD)
    fall = crossings(corners, elec.input_fall * VDD)
    assert rise[0] == (pytest.approx(1.0e-9, abs=1e-18), "rise")
    assert fall[1] == (pytest.approx(3.0e-9, abs=1e-18), "fall")

    # slew between the thresholds, full ramp from rail to rail
    for (begin, end), slew in (((1, 2), 200 * PS), ((3, 4), 100 * PS)):
        assert corners[end][0] - corners[begin][0] == pytest.approx(
            slew * elec.derate / (elec.slew_high - elec.slew_low), rel=1e-12)
    low = crossings(corners, elec.slew_low * VDD)
    high = crossings(corners, elec.slew_high * VDD)
    assert high[0][0] - low[0][0] == pytest.approx(200 * PS * elec.derate, rel=1e-9)
    assert low[1][0] - high[1][0] == pytest.approx(100 * PS * elec.derate, rel=1e-9)


def test_full_ramp_is_slew_over_span():
    assert ELEC.ramp(300 * PS) == pytest.approx(300 * PS / 0.6, rel=1e-15)


def test_electrical_refuses_unequal_slew_thresholds():
    corner = SimpleNamespace(vdd=VDD, temperature=25.0, section="mos_tt", name="typ_1p20V_25C")
    limits = dict(input_threshold_pct_rise=50.0, input_threshold_pct_fall=50.0,
                  output_threshold_pct_rise=50.0, output_threshold_pct_fall=50.0,
                  slew_lower_threshold_pct_rise=20.0, slew_lower_threshold_pct_fall=20.0,
                  slew_upper_threshold_pct_rise=80.0, slew_upper_threshold_pct_fall=80.0,
                  slew_derate_from_library=1.0)
    assert method.electrical(corner, SimpleNamespace(**limits)) == ELEC
    for key in ("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
        with pytest.raises(method.MethodError):
            method.electrical(corner, SimpleNamespace(**dict(limits, **{key: 30.0})))


# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------
CASES = [("setup_rising", "rise"), ("setup_rising", "fall"), ("hold_rising", "rise"),
         ("hold_rising", "fall"), ("recovery_rising", "rise"), ("removal_rising", "rise")]


@pytest.mark.parametrize("timing_type, edge", CASES)
@pytest.mark.parametrize("margin", [-53 * PS, 0.0, 37 * PS, 2.5e-9])
def test_plan_margin_and_crossings(timing_type, edge, margin):
    check = make_check(timing_type, edge)
    setting = method.plan(check, ELEC, margin)
    related, constrained = setting.related_time, setting.constrained_time
    if check.kind in ("setup", "recovery"):
        assert related - constrained == pytest.approx(margin, abs=1e-18)
    else:
        assert constrained - related == pytest.approx(margin, abs=1e-18)

    # measured edges in the PWL sources, the first ramp starting at READY
    level = 0.5 * VDD
    measured = [item for item in crossings(points(setting, check.related_pin), level)
                if item[0] >= method.READY]
    assert measured[0] == (pytest.approx(related, abs=1e-18), "rise")
    measured = [item for item in crossings(points(setting, check.pin), level)
                if item[0] >= method.READY]
    assert measured == [(pytest.approx(constrained, abs=1e-18), edge)]
    starts = (related - 0.5 * ELEC.ramp(check.related_slew),
              constrained - 0.5 * ELEC.ramp(check.constrained_slew))
    assert min(starts) == pytest.approx(method.READY, abs=1e-18)
    assert setting.start == method.READY
    assert setting.stop >= max(related, constrained) + method.OBSERVE


@pytest.mark.parametrize("timing_type, edge, q, criterion", [
    ("setup_rising", "rise", 1, "delay"),
    ("setup_rising", "fall", 0, "delay"),
    ("hold_rising", "rise", 0, "delay"),
    ("hold_rising", "fall", 1, "delay"),
    ("recovery_rising", "rise", 1, "delay"),
    ("removal_rising", "rise", 0, "excursion"),
])
def test_plan_expected_outputs(timing_type, edge, q, criterion):
    setting = method.plan(make_check(timing_type, edge), ELEC, 20 * PS)
    assert setting.expected == {"Q": q, "Q_N": 1 - q}
    assert setting.criterion == criterion


@pytest.mark.parametrize("timing_type, edge", CASES)
def test_plan_initial_state(timing_type, edge):
    # the initial capture loads the value opposite to the expected one, except for
    # removal, which starts and stays at the reset level
    check = make_check(timing_type, edge)
    setting = method.plan(check, ELEC, 20 * PS)
    capture = method.INIT_EDGE
    captured = {pin: level_at(points(setting, pin), capture) / VDD for pin in CELL.inputs}
    stored = CELL.stored({pin: round(value) for pin, value in captured.items()})
    if check.kind == "removal":
        assert stored == setting.expected["Q"] == 0
    else:
        assert stored == 1 - setting.expected["Q"]

    # levels just before the measured edges
    ready = {pin: level_at(points(setting, pin), method.READY) / VDD for pin in CELL.inputs}
    assert ready[check.pin] == (0 if edge == "rise" else 1)
    assert ready[check.related_pin] == 0
    if check.kind in ("recovery", "removal"):
        assert ready["D"] == 1


def test_async_check_on_asserting_edge_raises():
    with pytest.raises(cells.CellError):
        method.plan(make_check("recovery_rising", "fall"), ELEC, 20 * PS)


def test_window_is_reference_margin_and_both_ramps():
    check = make_check("setup_rising", "rise", 100 * PS, 400 * PS)
    assert check.window(ELEC) == pytest.approx(2e-9 + 500 * PS / 0.6, rel=1e-15)


def test_related_edge_follows_arcs(monkeypatch):
    monkeypatch.setitem(arcs.RELATED_EDGE, "setup_rising", "fall")
    check = make_check("setup_rising", "rise")
    setting = method.plan(check, ELEC, 37 * PS)
    clock = setting.waveforms["CLK"]
    assert clock.start == 1
    clock_crossings = crossings(points(setting, "CLK"), 0.5 * VDD)
    measured = [item for item in clock_crossings if item[0] >= method.READY]
    assert measured[0] == (pytest.approx(setting.related_time, abs=1e-18), "fall")
    assert clock_crossings[0] == (pytest.approx(method.INIT_EDGE, abs=1e-18), "fall")
    assert setting.related_time - setting.constrained_time == pytest.approx(37 * PS, abs=1e-18)


# ---------------------------------------------------------------------------
# Reference crossing
# ---------------------------------------------------------------------------
class Data:
    def __init__(self, corners, end=6e-9):
        self.time = np.linspace(0.0, end, 6001)
        times, values = zip(*corners)
        self.columns = {"v(clk)": np.interp(self.time, times, values)}

    def __getitem__(self, name):
        return self.columns[name]


def clock(*edges, start=0):
    wave = Waveform(start)
    level = start
    for moment in edges:
        level = 1 - level
        wave.add(moment, level, 100 * PS)
    return wave.pwl(VDD, ELEC.ramp, ELEC.input_threshold)


def test_reference_crossing_found():
    check = make_check("setup_rising", "rise")
    data = Data(clock(0.2e-9, 0.7e-9, 2.5e-9))
    assert method.reference_crossing(data, check, ELEC, 2.5e-9) == pytest.approx(2.5e-9, abs=1e-16)


def test_reference_crossing_wrong_direction():
    check = make_check("setup_rising", "rise")
    data = Data(clock(2.3e-9, 2.5e-9, start=1))
    with pytest.raises(method.MethodError, match="is a fall"):
        method.reference_crossing(data, check, ELEC, 2.5e-9)


def test_reference_crossing_missing():
    check = make_check("setup_rising", "rise")
    data = Data(clock(0.2e-9, 0.7e-9))
    with pytest.raises(method.MethodError, match="never crosses"):
        method.reference_crossing(data, check, ELEC, 2.5e-9)


@pytest.mark.parametrize("offset, accepted", [(0.9 * PS, True), (1.1 * PS, False),
                                              (-0.9 * PS, True), (-1.1 * PS, False)])
def test_reference_crossing_tolerance(offset, accepted):
    check = make_check("setup_rising", "rise")
    data = Data(clock(2.5e-9 + offset))
    if accepted:
        method.reference_crossing(data, check, ELEC, 2.5e-9)
    else:
        with pytest.raises(method.MethodError, match="planned"):
            method.reference_crossing(data, check, ELEC, 2.5e-9)


# ---------------------------------------------------------------------------
# Sample evaluation
# ---------------------------------------------------------------------------
class Run:
    """Plan sources sampled every picosecond, with Q and Q_N given as corners."""

    def __init__(self, setting, outputs):
        self.time = np.arange(0.0, setting.stop + 0.5 * PS, 1 * PS)
        self.columns = {}
        for pin in CELL.inputs:
            times, values = zip(*points(setting, pin))
            self.columns[f"v({pin.lower()})"] = np.interp(self.time, times, values)
        for out, corners in outputs.items():
            times, values = zip(*corners)
            self.columns[f"v({out.lower()})"] = np.interp(self.time, times, values)

    def __getitem__(self, name):
        return self.columns[name]


def test_evaluate_setup_sample():
    check = make_check("setup_rising", "rise")
    setting = method.plan(check, ELEC, 50 * PS)
    clock_edge = setting.related_time
    arrival = clock_edge + 150 * PS
    end = setting.stop
    switching = {"Q": [(0, 0), (arrival - 50 * PS, 0), (arrival + 50 * PS, VDD), (end, VDD)],
                 "Q_N": [(0, VDD), (arrival - 40 * PS, VDD), (arrival + 40 * PS, 0), (end, 0)]}
    sample = method.evaluate(Run(setting, switching), check, ELEC, setting, 50 * PS)
    assert sample.passed
    assert sample.metrics["Q"] == pytest.approx(150 * PS, abs=0.01 * PS)
    assert sample.metrics["Q_N"] == pytest.approx(150 * PS, abs=0.01 * PS)

    stuck = {"Q": [(0, 0), (end, 0)], "Q_N": [(0, VDD), (end, VDD)]}
    sample = method.evaluate(Run(setting, stuck), check, ELEC, setting, 50 * PS)
    assert not sample.passed
    assert sample.metrics == {"Q": None, "Q_N": None}


def test_evaluate_removal_excursion():
    check = make_check("removal_rising", "rise")
    setting = method.plan(check, ELEC, 50 * PS)
    end = setting.stop
    bump = setting.related_time + 200 * PS
    glitch = {"Q": [(0, 0), (bump - 50 * PS, 0), (bump, 0.3), (bump + 20 * PS, 0.3),
                    (bump + 70 * PS, 0), (end, 0)],
              "Q_N": [(0, VDD), (end, VDD)]}
    sample = method.evaluate(Run(setting, glitch), check, ELEC, setting, 50 * PS)
    assert sample.passed
    assert sample.metrics["Q"] == pytest.approx(0.3, abs=1e-3)
    assert sample.metrics["Q_N"] == pytest.approx(0.0, abs=1e-12)


# ---------------------------------------------------------------------------
# Arc mapping
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("function", [arcs.related_edge, arcs.check_kind])
@pytest.mark.parametrize("timing_type", ["nochange_high_high", "setup", "Setup_Rising", ""])
def test_unknown_timing_type(function, timing_type):
    with pytest.raises(arcs.ArcError):
        function(timing_type)


@pytest.mark.parametrize("timing_type, edge, kind", [
    ("setup_rising",     "rise", "setup"),
    ("hold_rising",      "rise", "hold"),
    ("recovery_rising",  "rise", "recovery"),
    ("removal_rising",   "rise", "removal"),
    ("setup_falling",    "fall", "setup"),
    ("hold_falling",     "fall", "hold"),
    ("recovery_falling", "fall", "recovery"),
    ("removal_falling",  "fall", "removal"),
])
def test_related_edge_and_kind(timing_type, edge, kind):
    assert arcs.related_edge(timing_type) == edge
    assert arcs.check_kind(timing_type) == kind


def test_table_edges():
    assert arcs.table_edges("recovery_rising", 0) == {"rise_constraint": "rise"}
    assert arcs.table_edges("removal_rising", 1) == {"fall_constraint": "fall"}
    assert arcs.table_edges("setup_rising", None) == {"rise_constraint": "rise",
                                                      "fall_constraint": "fall"}
    assert arcs.table_edges("hold_falling", None) == {"rise_constraint": "rise",
                                                      "fall_constraint": "fall"}
    with pytest.raises(arcs.ArcError):
        arcs.table_edges("recovery_rising", None)
    with pytest.raises(arcs.ArcError):
        arcs.table_edges("nochange_high_high", None)


# ---------------------------------------------------------------------------
# Clock return edge
# ---------------------------------------------------------------------------
def _related_edges(cell_name, folder, timing_type, related):
    cell = cells.load(cell_name, folder=folder)
    constraint = cell.constraints[0]
    check = method.Check(cell, constraint, timing_type, "rise", 18.6e-12, 18.6e-12,
                         cell.side_states(constraint)[0])
    setting = method.plan(check, ELEC, 100e-12)
    return [edge for edge in setting.waveforms[related].edges
            if edge.time >= setting.related_time - 1e-15]


def test_flop_clock_returns_after_the_measured_edge():
    edges = _related_edges("sg13g2_dfrbp_1", "cells", "setup_rising", "CLK")
    assert [edge.level for edge in edges] == [1, 0]


@pytest.mark.parametrize("elec", [ELEC, SKEWED], ids=["symmetric", "skewed"])
def test_flop_clock_returns_one_ns_after_its_measured_ramp_ends(elec):
    # the clock return row of the datasheet's method table, worked from the PWL corners
    setting = method.plan(make_check("setup_rising", "rise", related_slew=400 * PS), elec, 100 * PS)
    corners = points(setting, "CLK", elec)
    ramp_end = next(t for t, v in corners if t > setting.related_time and v == elec.vdd)
    level = elec.input_threshold("fall") * elec.vdd
    back = [t for t, direction in crossings(corners, level)
            if direction == "fall" and t > setting.related_time]
    assert back[0] == pytest.approx(ramp_end + 1e-9, abs=1e-15)


def test_latch_gate_stays_closed_after_the_measured_edge():
    edges = _related_edges("cell_latch", CASE_FOLDER, "hold_falling", "G")
    assert [edge.level for edge in edges] == [0]


# ---------------------------------------------------------------------------
# Initialising edges in the rendered deck
# ---------------------------------------------------------------------------
DATASHEET_FAST_SLEW = 18.6 * PS


def deck_sources(setting, check):
    """PWL corners of each source line of the rendered constraint deck, by pin."""
    cell = check.cell
    deck = spice.render(
        "constraint", check=check.timing_type, pin=check.pin, related_pin=check.related_pin,
        cell=cell.name, corner=ELEC.corner, section=ELEC.section, subcircuit="cell.sp",
        temperature=ELEC.temperature, vdd=ELEC.vdd, sources=method.sources(setting.waveforms, ELEC),
        ports=" ".join(kit.subcircuit_ports(cell.name)), loads="", raw="out.raw",
        vectors="v(q)", stop=f"{setting.stop:.6e}", step="1e-12", max_step="20e-12")
    found = {}
    for line in deck.splitlines():
        words = line.split(None, 3)
        if len(words) == 4 and words[3].startswith("pwl(") and words[3].endswith(")"):
            values = [float(word) for word in words[3][4:-1].split()]
            found[words[1]] = list(zip(values[0::2], values[1::2]))
    return found


def ramps(corners):
    """Mid-swing crossing and 20 to 80 % slew of every ramp of a PWL source."""
    found = []
    for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
        if v0 != v1:
            found.append((t0 + 0.5 * (t1 - t0), 0.6 * (t1 - t0)))
    return found


@pytest.mark.parametrize("timing_type, edge", CASES)
def test_deck_initialising_edges_have_the_datasheet_transition(timing_type, edge):
    check = make_check(timing_type, edge)
    setting = method.plan(check, ELEC, 37 * PS)
    sources = deck_sources(setting, check)
    assert set(sources) == set(CELL.inputs)

    # the two clock edges that load the state come before the measured ramps
    clock = ramps(sources["CLK"])
    loading = [slew for moment, slew in clock if moment < method.READY]
    assert len(loading) == 2
    for slew in loading:
        assert slew == pytest.approx(DATASHEET_FAST_SLEW, abs=0.01 * PS)

    # every other edge is an initialising one, the two measured edges apart
    measured = {(check.related_pin, setting.related_time): check.related_slew,
                (check.pin, setting.constrained_time): check.constrained_slew}
    others = 0
    for pin, corners in sources.items():
        for moment, slew in ramps(corners):
            key = next((item for item in measured
                        if item[0] == pin and abs(item[1] - moment) < 0.01 * PS), None)
            want = measured.pop(key) if key else DATASHEET_FAST_SLEW
            others += key is None
            assert slew == pytest.approx(want, abs=0.01 * PS), (pin, moment)
    assert not measured
    assert others >= 3
