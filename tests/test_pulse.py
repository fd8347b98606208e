# ---------------------------------------------------------------------------
# test_pulse.py  Pulse width stimulus, crossings, criteria and search
# ---------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from lutra import cells, measure, method, pulse, search
from lutra.spice import Edge, SimulationError, Waveform
from test_method import crossings as corner_crossings, level_at

PS = 1e-12
VDD = 1.2
CELL = cells.load("sg13g2_dfrbp_1")
SLEW = 60 * PS               # a full ramp of 100 ps under ELEC and LEVEL
RAMP = 100 * PS


def electrical(rise, fall, low=0.2, high=0.8, derate=1.0):
    return method.Electrical(vdd=VDD, temperature=25.0, section="mos_tt", corner="typ_1p20V_25C",
                             input_rise=rise, input_fall=fall, output_rise=0.5, output_fall=0.5,
                             slew_low=low, slew_high=high, derate=derate)


ELEC = electrical(0.5, 0.5)
LEVEL = electrical(0.4, 0.4)                                   # equal, off the middle
SKEWED = electrical(0.4, 0.65, low=0.1, high=0.9, derate=0.5)  # ramp = 0.625 slew
KINDS = [("CLK", "high"), ("CLK", "low"), ("RESET_B", "low")]
KIND_IDS = ["clk_high", "clk_low", "reset_low"]


def make_check(pin, level, index=0, slew=SLEW):
    return pulse.PulseCheck(CELL, pin, level, slew, CELL.pulse_side_states(pin, level)[index])


def points(wave, elec=ELEC):
    return wave.pwl(elec.vdd, elec.ramp, elec.input_threshold)


def assert_corners(found, expected):
    assert [t for t, _ in found] == pytest.approx([t * PS for t, _ in expected], abs=1e-18)
    assert [v for _, v in found] == pytest.approx([v for _, v in expected], abs=1e-12)


# ---------------------------------------------------------------------------
# Synthetic runs
# ---------------------------------------------------------------------------
class Run:
    """Plan sources and given outputs on a 20 ps grid that holds every corner."""

    def __init__(self, setting, outputs, elec=ELEC, sources=None):
        lines = {pin: points(wave, elec) for pin, wave in setting.waveforms.items()}
        lines.update(sources or {})
        lines.update(outputs)
        grid = [np.arange(0.0, setting.stop, 20 * PS), [setting.stop]]
        grid += [[t for t, _ in line] for line in lines.values()]
        time = np.unique(np.concatenate(grid))
        self.time = time[time <= setting.stop]
        self.columns = {f"v({name.lower()})": np.interp(self.time, *zip(*line))
                        for name, line in lines.items()}

    def __getitem__(self, name):
        return self.columns[name]


def switched(setting, moments, final=None, elec=ELEC):
    """Outputs from the old level to the expected one, at their thresholds at moments."""
    if not isinstance(moments, dict):
        moments = dict.fromkeys(setting.expected, moments)
    final = final or {}
    found = {}
    for out, level in setting.expected.items():
        moment = moments[out]
        old = (1 - level) * elec.vdd
        middle = elec.output_threshold("rise" if level else "fall") * elec.vdd
        end = final.get(out, level * elec.vdd)
        found[out] = [(0.0, old), (moment - 20 * PS, old), (moment, middle),
                      (moment + 20 * PS, end), (setting.stop, end)]
    return found


def held(setting, elec=ELEC):
    return {out: [(0.0, (1 - level) * elec.vdd), (setting.stop, (1 - level) * elec.vdd)]
            for out, level in setting.expected.items()}


def flat(setting, level, elec=ELEC):
    return [(0.0, level * elec.vdd), (setting.stop, level * elec.vdd)]


def moved(setting, check, lead=0.0, trail=0.0, elec=ELEC):
    """The planned pulse with its crossings moved by lead and trail."""
    wave = setting.waveforms[check.pin]
    first, second = wave.first, wave.second
    shifted = pulse.PulseWaveform(wave.before, Edge(first.time + lead, first.level, first.slew),
                                  Edge(second.time + trail, second.level, second.slew))
    return points(shifted, elec)


# ---------------------------------------------------------------------------
# Pulse check
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("pin, level, table, reference", [
    ("CLK", "high", "rise_constraint", "leading"),
    ("CLK", "low", "fall_constraint", "trailing"),
    ("RESET_B", "low", "fall_constraint", "leading"),
], ids=KIND_IDS)
def test_check_table_and_reference_edge(pin, level, table, reference):
    check = make_check(pin, level)
    assert check.table == table
    assert check.reference_edge == reference
    assert check.window(ELEC) == pytest.approx(method.REFERENCE_MARGIN + RAMP, abs=1e-18)


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("level, expected", [
    (0, [(0, 0.0), (960, 0.0), (1060, VDD), (1465, VDD), (1565, 0.0)]),
    (1, [(0, VDD), (965, VDD), (1065, 0.0), (1460, 0.0), (1560, VDD)]),
], ids=["high", "low"])
def test_wide_pulse_has_four_corners(level, expected):
    # SKEWED: full ramp 100 ps, rise referenced at 40 %, fall at 65 %
    wave = pulse.PulseWaveform(Waveform(level), Edge(1000 * PS, 1 - level, 160 * PS),
                               Edge(1500 * PS, level, 160 * PS))
    found = points(wave, SKEWED)
    assert_corners(found, expected)
    assert corner_crossings(found, 0.4 * VDD)[level][0] == pytest.approx(
        (1000 if level == 0 else 1500) * PS, abs=1e-18)
    assert corner_crossings(found, 0.65 * VDD)[1 - level][0] == pytest.approx(
        (1500 if level == 0 else 1000) * PS, abs=1e-18)


@pytest.mark.parametrize("level, apex", [(0, 0.7 * VDD), (1, 0.3 * VDD)], ids=["high", "low"])
def test_narrow_pulse_is_a_triangle(level, apex):
    # first ramp 950 to 1050 ps, second 960 to 1160 ps: by hand the lines meet at
    # 1020 ps, 70 % of the way to the far rail
    wave = pulse.PulseWaveform(Waveform(level), Edge(1000 * PS, 1 - level, 60 * PS),
                               Edge(1060 * PS, level, 120 * PS))
    found = points(wave, ELEC)
    assert_corners(found, [(0, level * VDD), (950, level * VDD), (1020, apex),
                           (1160, level * VDD)])
    direction = ["rise", "fall"] if level == 0 else ["fall", "rise"]
    assert corner_crossings(found, 0.5 * VDD) == [
        (pytest.approx(1000 * PS, abs=1e-18), direction[0]),
        (pytest.approx(1060 * PS, abs=1e-18), direction[1])]


@pytest.mark.parametrize("level", [0, 1], ids=["high", "low"])
@pytest.mark.parametrize("width, shape", [(99.9, "triangle"), (100.1, "corners")])
def test_triangle_meets_the_rail_at_the_ramp_width(level, width, shape):
    wave = pulse.PulseWaveform(Waveform(level), Edge(1000 * PS, 1 - level, SLEW),
                               Edge((1000 + width) * PS, level, SLEW))
    found = points(wave, ELEC)
    far = (1 - level) * VDD
    if shape == "triangle":
        assert len(found) == 4
        assert found[2][1] == pytest.approx(far + (level * VDD - far) * 0.0005, abs=1e-12)
    else:
        assert len(found) == 5
        assert found[3][0] - found[2][0] == pytest.approx(0.1 * PS, abs=1e-18)
        assert found[2][1] == found[3][1] == far


@pytest.mark.parametrize("elec", [ELEC, LEVEL], ids=["half", "forty"])
@pytest.mark.parametrize("level", [0, 1], ids=["high", "low"])
@pytest.mark.parametrize("width", [0.0, -1.0, -50.0, -99.9])
def test_width_at_or_below_zero_never_crosses(elec, level, width):
    wave = pulse.PulseWaveform(Waveform(level), Edge(1000 * PS, 1 - level, SLEW),
                               Edge((1000 + width) * PS, level, SLEW))
    found = points(wave, elec)
    threshold = elec.input_rise * VDD
    assert corner_crossings(found, threshold) == []
    if len(found) == 4:
        apex = found[2][1]
        assert (apex <= threshold) if level == 0 else (apex >= threshold)


@pytest.mark.parametrize("level", [0, 1], ids=["high", "low"])
@pytest.mark.parametrize("width", [-100.1, -150.0, -2000.0])
def test_width_a_ramp_below_zero_keeps_the_pin_at_its_level(level, width):
    wave = pulse.PulseWaveform(Waveform(level), Edge(1000 * PS, 1 - level, SLEW),
                               Edge((1000 + width) * PS, level, SLEW))
    assert points(wave, ELEC) == [(0.0, level * VDD)]


@pytest.mark.parametrize("level", [0, 1], ids=["high", "low"])
@pytest.mark.parametrize("offset, overlaps", [(-0.01, True), (0.01, False)])
def test_pulse_overlapping_the_edge_before(level, offset, overlaps):
    # the edge before ends at 950 ps, where a first ramp referenced at 1000 ps begins
    before = Waveform(1 - level)
    before.add(900 * PS, level, SLEW)
    wave = pulse.PulseWaveform(before, Edge((1000 + offset) * PS, 1 - level, SLEW),
                               Edge(1500 * PS, level, SLEW))
    if overlaps:
        with pytest.raises(SimulationError, match="overlaps"):
            points(wave)
    else:
        assert points(wave)[3][0] == pytest.approx((950 + offset) * PS, abs=1e-18)


@pytest.mark.parametrize("level", [0, 1], ids=["high", "low"])
def test_edges_the_same_way_raise(level):
    with pytest.raises(SimulationError, match="same way"):
        pulse.PulseWaveform(Waveform(level), Edge(1000 * PS, 1 - level, SLEW),
                            Edge(1500 * PS, 1 - level, SLEW))
    wave = pulse.PulseWaveform(Waveform(level), Edge(1000 * PS, level, SLEW),
                               Edge(1500 * PS, 1 - level, SLEW))
    with pytest.raises(SimulationError, match="does not leave"):
        points(wave)


# ---------------------------------------------------------------------------
# Crossings
# ---------------------------------------------------------------------------
def test_straight_line_crossings():
    found = pulse.crossings([0.0, 1e-9, 2e-9], [0.0, VDD, 0.0], 0.3, 0.0)
    assert found == [(pytest.approx(0.25e-9, abs=1e-21), "rise"),
                     (pytest.approx(1.75e-9, abs=1e-21), "fall")]


@pytest.mark.parametrize("values, direction", [
    ([0.0, 0.3, 1.2], "rise"),
    ([0.0, 0.3, 0.3, 1.2], "rise"),
    ([1.2, 0.3, 0.0], "fall"),
    ([1.2, 0.3, 0.3, 0.0], "fall"),
], ids=["rise", "rise_on_two", "fall", "fall_on_two"])
def test_sample_on_the_level_counts_once(values, direction):
    time = [n * 1e-9 for n in range(len(values))]
    assert pulse.crossings(time, values, 0.3, 0.0) == [(1e-9, direction)]
    assert pulse.crossings(time, values, 0.3, 1e-9) == [(1e-9, direction)]
    assert pulse.crossings(time, values, 0.3, 1e-9 + 1e-15) == []


@pytest.mark.parametrize("values", [[0.0, 0.3, 0.0], [0.0, 0.3, 0.3, 0.1], [1.2, 0.3, 1.2],
                                    [0.3, 0.3, 0.0], [0.0, 0.3]])
def test_touching_the_level_is_no_crossing(values):
    time = [n * 1e-9 for n in range(len(values))]
    assert pulse.crossings(time, values, 0.3, 0.0) == []


@pytest.mark.parametrize("after, count", [(0.25e-9 - 1e-15, 2), (0.25e-9 + 1e-15, 1),
                                          (1.75e-9 - 1e-15, 1), (1.75e-9 + 1e-15, 0)])
def test_after_limit(after, count):
    found = pulse.crossings([0.0, 1e-9, 2e-9], [0.0, VDD, 0.0], 0.3, after)
    assert len(found) == count
    assert [d for _, d in found] == ["rise", "fall"][2 - count:]


@pytest.mark.parametrize("time, values", [
    ([0.0, math.nan, 2e-9], [0.0, 1.2, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, math.nan, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, math.inf, 0.0]),
    ([0.0, 1e-9, 1e-9], [0.0, 1.2, 0.0]),
    ([0.0, 2e-9, 1e-9], [0.0, 1.2, 0.0]),
    ([0.0, 1e-9, 2e-9], [0.0, 1.2]),
    ([0.0], [1.2]),
    ([], []),
    ([[0.0, 1e-9]], [[0.0, 1.2]]),
], ids=["nan_time", "nan_value", "infinite", "repeated_time", "time_back", "lengths",
        "one_sample", "empty", "two_dimensional"])
def test_garbled_waveform_raises(time, values):
    with pytest.raises(method.MethodError):
        pulse.crossings(time, values, 0.3, 0.0)


# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------
def captures(setting, elec=ELEC):
    """Stored value after each clock rise before READY, from the input levels there."""
    clock = points(setting.waveforms["CLK"], elec)
    stored = []
    for moment, direction in corner_crossings(clock, elec.input_rise * VDD):
        if direction == "rise" and moment < method.READY:
            levels = {pin: round(level_at(points(setting.waveforms[pin], elec), moment) / VDD)
                      for pin in CELL.inputs if pin != "CLK"}
            stored.append(CELL.next_state(levels) if levels["RESET_B"] else 0)
    return stored


@pytest.mark.parametrize("elec, lead", [(ELEC, 50), (LEVEL, 40)], ids=["half", "forty"])
@pytest.mark.parametrize("index", [0, 1])
def test_clock_high_plan(elec, lead, index):
    check = make_check("CLK", "high", index)
    side = check.side
    setting = pulse.plan(check, elec, 300 * PS)
    threshold = elec.input_rise * VDD

    # loading pulse, then the measured one from READY
    first = (2000 + lead) * PS
    clock = points(setting.waveforms["CLK"], elec)
    assert corner_crossings(clock, threshold) == [
        (pytest.approx(method.INIT_EDGE, abs=1e-18), "rise"),
        (pytest.approx(method.INIT_EDGE + method.INIT_WIDTH, abs=1e-18), "fall"),
        (pytest.approx(first, abs=1e-18), "rise"),
        (pytest.approx(first + 300 * PS, abs=1e-18), "fall")]
    assert any(abs(t - method.READY) < 1e-18 and v == 0.0 for t, v in clock)
    assert setting.first == pytest.approx(first, abs=1e-18)
    assert setting.second == pytest.approx(first + 300 * PS, abs=1e-18)
    assert setting.width == pytest.approx(300 * PS, abs=1e-18)
    assert setting.reference == setting.first
    assert setting.stop == pytest.approx(first + 300 * PS + lead * PS + method.OBSERVE, abs=1e-18)

    # D goes from the old level to the new one before READY
    data = points(setting.waveforms["D"], elec)
    assert level_at(data, method.INIT_EDGE) == side["old"] * VDD
    assert [t for t, _ in corner_crossings(data, threshold)] == [
        pytest.approx(method.PRESET_DATA, abs=1e-18)]
    assert level_at(data, method.READY) == side["new"] * VDD
    assert points(setting.waveforms["RESET_B"], elec) == [(0.0, VDD)]
    assert captures(setting, elec) == [side["old"]]
    assert setting.expected == {"Q": side["new"], "Q_N": 1 - side["new"]}


@pytest.mark.parametrize("index", [0, 1])
def test_clock_low_plan(index):
    check = make_check("CLK", "low", index)
    setting = pulse.plan(check, ELEC, 300 * PS)
    clock = points(setting.waveforms["CLK"])
    assert corner_crossings(clock, 0.5 * VDD) == [
        (pytest.approx(method.INIT_EDGE, abs=1e-18), "rise"),
        (pytest.approx(2050 * PS, abs=1e-18), "fall"),
        (pytest.approx(2350 * PS, abs=1e-18), "rise")]

    # high from the loading edge until the pulse begins at READY
    ramp_end = method.INIT_EDGE + 0.5 * method.FAST_SLEW / 0.6
    assert all(v == VDD for t, v in clock if ramp_end - 1e-18 <= t <= method.READY + 1e-18)
    assert setting.reference == setting.second
    assert captures(setting) == [check.side["old"]]
    assert setting.expected == {"Q": check.side["new"], "Q_N": 1 - check.side["new"]}


@pytest.mark.parametrize("index", range(4))
def test_reset_plan(index):
    check = make_check("RESET_B", "low", index)
    side = check.side
    setting = pulse.plan(check, ELEC, 300 * PS)
    assert (side["old"], side["new"]) == (1, 0)
    assert corner_crossings(points(setting.waveforms["RESET_B"]), 0.5 * VDD) == [
        (pytest.approx(2050 * PS, abs=1e-18), "fall"),
        (pytest.approx(2350 * PS, abs=1e-18), "rise")]
    assert setting.reference == setting.first

    # side edges after the loading pulse: the clock first, one gap ahead of the data
    edges = {}
    for pin in ("CLK", "D"):
        moments = [t for t, _ in corner_crossings(points(setting.waveforms[pin]), 0.5 * VDD)
                   if method.INIT_EDGE + method.INIT_WIDTH + 1e-15 < t < method.READY]
        edges[pin] = moments
        assert level_at(points(setting.waveforms[pin]), method.READY) == side["inputs"][pin] * VDD
    moving = [pin for pin in ("CLK", "D") if edges[pin]]
    expected = [method.PRESET_DATA + n * pulse.SIDE_GAP for n in range(len(moving))]
    assert [edges[pin][0] for pin in moving] == pytest.approx(expected, abs=1e-18)
    assert all(len(edges[pin]) == 1 for pin in moving)

    # every capture before the pulse keeps the old value
    assert set(captures(setting)) == {1}
    assert setting.expected == {"Q": 0, "Q_N": 1}


def test_reset_side_edges_at_the_datasheet_times():
    # the clock at 1.2 ns and the data 0.3 ns after it (method datasheet, section 3.1)
    setting = pulse.plan(make_check("RESET_B", "low", 2), ELEC, 300 * PS)
    found = {pin: [t for t, _ in corner_crossings(points(setting.waveforms[pin]), 0.5 * VDD)
                   if 1.0e-9 < t < 2.0e-9] for pin in ("CLK", "D")}
    assert found == {"CLK": [pytest.approx(1.2e-9, abs=1e-18)],
                     "D": [pytest.approx(1.5e-9, abs=1e-18)]}


@pytest.mark.parametrize("gap, fits", [(0.399e-9, True), (0.401e-9, False)])
def test_side_edges_must_end_a_gap_before_ready(monkeypatch, gap, fits):
    # CLK and D both move, at 1.2 ns and 1.2 ns plus the gap
    monkeypatch.setattr(pulse, "SIDE_GAP", gap)
    check = make_check("RESET_B", "low", 2)
    assert check.side["inputs"] == {"CLK": 1, "D": 0}
    if fits:
        pulse.plan(check, ELEC, 300 * PS)
    else:
        with pytest.raises(method.MethodError, match="runs into the pulse"):
            pulse.plan(check, ELEC, 300 * PS)


@pytest.mark.parametrize("pin, level, change", [
    ("CLK", "high", {"CLK": 1}),
    ("RESET_B", "low", {"RESET_B": 1}),
    ("CLK", "high", {"SE": 1}),
], ids=["clock_sets_itself", "reset_sets_itself", "no_input"])
def test_side_state_naming_a_wrong_pin_raises(pin, level, change):
    check = make_check(pin, level)
    check.side = dict(check.side, inputs={**check.side["inputs"], **change})
    with pytest.raises(method.MethodError, match="pulsed pin or no input"):
        pulse.plan(check, ELEC, 300 * PS)


@pytest.mark.parametrize("width, stop", [(300.0, 4400.0), (50.25, 4150.25), (49.75, 4150.0),
                                         (-1500.0, 4150.0)])
def test_stop_follows_the_later_ramp_end(width, stop):
    # trailing ramp ends at 2100 ps plus the width, the leading one at 2150 ps
    setting = pulse.plan(make_check("CLK", "high"), ELEC, width * PS)
    assert setting.stop == pytest.approx(stop * PS, abs=1e-18)


def test_pulse_from_the_wrong_level_raises():
    check = pulse.PulseCheck(CELL, "RESET_B", "high", SLEW, make_check("RESET_B", "low").side)
    with pytest.raises(method.MethodError, match="before a high pulse"):
        pulse.plan(check, ELEC, 300 * PS)


# ---------------------------------------------------------------------------
# Measured width
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("elec", [ELEC, LEVEL], ids=["half", "forty"])
@pytest.mark.parametrize("pin, level", KINDS, ids=KIND_IDS)
def test_triangle_above_threshold_is_judged_on_the_outputs(elec, pin, level):
    check = make_check(pin, level)
    setting = pulse.plan(check, elec, 30 * PS)
    assert len(points(setting.waveforms[pin], elec)) - len(points(setting.waveforms[pin].before,
                                                                   elec)) == 3
    run = Run(setting, switched(setting, setting.reference + 150 * PS, elec=elec), elec)
    assert pulse.measured_width(run, check, elec, setting) == pytest.approx(30 * PS, abs=1e-18)
    sample = pulse.evaluate(run, check, elec, setting, 30 * PS)
    assert sample.passed
    assert sample.margin == 30 * PS
    assert sample.metrics == {"Q": pytest.approx(150 * PS, abs=1e-18),
                              "Q_N": pytest.approx(150 * PS, abs=1e-18)}

    sample = pulse.evaluate(Run(setting, held(setting, elec), elec), check, elec, setting,
                            30 * PS)
    assert not sample.passed
    assert sample.metrics == {"Q": None, "Q_N": None}


@pytest.mark.parametrize("pin, level", KINDS, ids=KIND_IDS)
@pytest.mark.parametrize("width", [0.0, -0.25, -30.0, -150.0])
def test_no_measured_pulse_fails_though_the_outputs_switch(pin, level, width):
    check = make_check(pin, level)
    setting = pulse.plan(check, ELEC, width * PS)
    run = Run(setting, switched(setting, setting.first + 200 * PS))
    sample = pulse.evaluate(run, check, ELEC, setting, width * PS)
    assert sample.passed is False
    assert sample.metrics == {"Q": None, "Q_N": None}
    assert pulse.measured_width(run, check, ELEC, setting) is None


@pytest.mark.parametrize("pin, level", KINDS, ids=KIND_IDS)
@pytest.mark.parametrize("width, raises", [
    (1.1 * pulse.PLANNED_TOLERANCE, True), (0.9 * pulse.PLANNED_TOLERANCE, False),
    (30 * PS, True), (300 * PS, True),
], ids=["just_past_tolerance", "within_tolerance", "triangle", "wide"])
def test_planned_pulse_that_never_crosses(pin, level, width, raises):
    check = make_check(pin, level)
    setting = pulse.plan(check, ELEC, width)
    start = 0 if level == "high" else 1
    run = Run(setting, switched(setting, setting.first + 200 * PS),
              sources={pin: flat(setting, start)})
    if raises:
        with pytest.raises(method.MethodError, match="never crosses"):
            pulse.evaluate(run, check, ELEC, setting, width)
    else:
        sample = pulse.evaluate(run, check, ELEC, setting, width)
        assert sample.passed is False
        assert sample.metrics == {"Q": None, "Q_N": None}


@pytest.mark.parametrize("pin, level", KINDS, ids=KIND_IDS)
@pytest.mark.parametrize("planned", [0.0, -30.0])
def test_measured_pulse_where_none_was_planned_raises(pin, level, planned):
    check = make_check(pin, level)
    setting = pulse.plan(check, ELEC, planned * PS)
    actual = pulse.plan(check, ELEC, 30 * PS)
    run = Run(setting, switched(setting, setting.first + 200 * PS),
              sources={pin: points(actual.waveforms[pin])})
    with pytest.raises(method.MethodError, match="planned"):
        pulse.evaluate(run, check, ELEC, setting, planned * PS)


@pytest.mark.parametrize("pin, level", KINDS, ids=KIND_IDS)
@pytest.mark.parametrize("edge", ["lead", "trail"])
@pytest.mark.parametrize("share, accepted", [(0.9, True), (-0.9, True), (1.1, False),
                                             (-1.1, False)])
@pytest.mark.parametrize("width", [30.0, 300.0], ids=["triangle", "wide"])
def test_crossings_off_their_plan(pin, level, edge, share, accepted, width):
    check = make_check(pin, level)
    setting = pulse.plan(check, ELEC, width * PS)
    offset = {edge: share * pulse.PLANNED_TOLERANCE}
    run = Run(setting, switched(setting, setting.reference + 150 * PS),
              sources={pin: moved(setting, check, **offset)})
    if accepted:
        measured = pulse.measured_width(run, check, ELEC, setting)
        sign = 1 if edge == "trail" else -1
        assert measured == pytest.approx(setting.width + sign * offset[edge], abs=1e-20)
        assert pulse.evaluate(run, check, ELEC, setting, width * PS).passed
    else:
        with pytest.raises(method.MethodError, match="planned"):
            pulse.measured_width(run, check, ELEC, setting)


@pytest.mark.parametrize("pin, level", KINDS, ids=KIND_IDS)
@pytest.mark.parametrize("shape", ["leading_only", "trailing_only", "inverted", "twice"])
def test_missing_or_misordered_crossings_raise(pin, level, shape):
    check = make_check(pin, level)
    setting = pulse.plan(check, ELEC, 300 * PS)
    start = 0 if level == "high" else 1
    first, second = setting.first, setting.second
    wave = Waveform(1 - start if shape in ("trailing_only", "inverted") else start)
    if shape == "leading_only":
        wave.add(first, 1 - start, SLEW)
    elif shape == "trailing_only":
        wave.add(second, start, SLEW)
    elif shape == "inverted":
        wave.add(first, start, SLEW)
        wave.add(second, 1 - start, SLEW)
    else:
        for moment in (first, second, second + 300 * PS, second + 600 * PS):
            wave.add(moment, 1 - (wave.edges[-1].level if wave.edges else start), SLEW)
    run = Run(setting, switched(setting, setting.reference + 150 * PS),
              sources={pin: points(wave)})
    with pytest.raises(method.MethodError, match="crosses"):
        pulse.evaluate(run, check, ELEC, setting, 300 * PS)


def test_unequal_input_thresholds_raise():
    check = make_check("CLK", "high")
    setting = pulse.plan(check, SKEWED, 300 * PS)
    run = Run(setting, switched(setting, setting.reference + 150 * PS, elec=SKEWED), SKEWED)
    with pytest.raises(method.MethodError, match="thresholds differ"):
        pulse.measured_width(run, check, SKEWED, setting)


@pytest.mark.parametrize("garble", ["no_pin", "no_output", "nan_pin", "nan_output"])
def test_missing_or_garbled_vectors_fail(garble):
    check = make_check("CLK", "high")
    setting = pulse.plan(check, ELEC, 300 * PS)
    run = Run(setting, switched(setting, setting.reference + 150 * PS))
    name = "v(clk)" if garble.endswith("pin") else "v(q)"
    if garble.startswith("no"):
        del run.columns[name]
        error = KeyError
    else:
        run.columns[name] = run.columns[name].copy()
        run.columns[name][len(run.time) // 2] = math.nan
        error = method.MethodError if name == "v(clk)" else measure.MeasureError
    with pytest.raises(error):
        pulse.evaluate(run, check, ELEC, setting, 300 * PS)


# ---------------------------------------------------------------------------
# Pass-fail criterion and delays
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("out", ["Q", "Q_N"])
@pytest.mark.parametrize("share, passes", [(0.99, True), (1.01, False)])
def test_settle_band(out, share, passes):
    check = make_check("CLK", "high")
    setting = pulse.plan(check, ELEC, 300 * PS)
    level = setting.expected[out]
    miss = share * method.SETTLE_BAND * VDD
    final = {out: level * VDD - miss if level else miss}
    run = Run(setting, switched(setting, setting.reference + 150 * PS, final=final))
    assert pulse.evaluate(run, check, ELEC, setting, 300 * PS).passed is passes


@pytest.mark.parametrize("pin, level, delay", [
    ("CLK", "high", 450), ("CLK", "low", 150), ("RESET_B", "low", 450),
], ids=KIND_IDS)
def test_delay_reference_crossing(pin, level, delay):
    # crossings at 2050 and 2350 ps, both outputs through 50 % at 2500 ps
    check = make_check(pin, level)
    setting = pulse.plan(check, ELEC, 300 * PS)
    assert (setting.first, setting.second) == (pytest.approx(2050 * PS, abs=1e-18),
                                               pytest.approx(2350 * PS, abs=1e-18))
    sample = pulse.evaluate(Run(setting, switched(setting, 2500 * PS)), check, ELEC, setting,
                            300 * PS)
    assert sample.passed
    assert sample.metrics == {"Q": pytest.approx(delay * PS, abs=1e-18),
                              "Q_N": pytest.approx(delay * PS, abs=1e-18)}


def test_low_clock_pulse_output_before_the_trailing_crossing_has_no_delay():
    check = make_check("CLK", "low")
    setting = pulse.plan(check, ELEC, 300 * PS)
    sample = pulse.evaluate(Run(setting, switched(setting, 2200 * PS)), check, ELEC, setting,
                            300 * PS)
    assert sample.passed
    assert sample.metrics == {"Q": None, "Q_N": None}
    reference = method.Sample(2.1e-9, True, {"Q": 150 * PS, "Q_N": 150 * PS})
    assert not method.pushout_passes(sample, reference, ELEC, "delay")


# ---------------------------------------------------------------------------
# Search on a synthetic flop
# ---------------------------------------------------------------------------
STEP = 0.25 * PS


class Flop:
    """Captures pulses wider than w0, later the closer the width comes to w0.

    Each output's delay from the reference crossing is d0 (1 + a / x), where
    x is the width above w0 in picoseconds.
    """

    def __init__(self, check, w0=41.1 * PS, shape=None):
        self.check = check
        self.w0 = w0
        self.shape = shape or {"Q": (120 * PS, 1.5), "Q_N": (100 * PS, 2.0)}
        self.widths = []

    def delay(self, out, width):
        d0, a = self.shape[out]
        return d0 * (1 + a * PS / (width - self.w0))

    def data(self, setting):
        self.widths.append(setting.width)
        if setting.width <= self.w0:
            return Run(setting, held(setting))
        return Run(setting, switched(setting, {
            out: setting.reference + self.delay(out, setting.width) for out in setting.expected}))

    def pushout_boundary(self):
        span = (self.check.window(ELEC) - self.w0) / PS
        return max(self.w0 + PS * a / (method.PUSHOUT + (1 + method.PUSHOUT) * a / span)
                   for _, a in self.shape.values())

    @property
    def passfail_boundary(self):
        return self.w0


class StepFlop(Flop):
    """Delay d0 from the pushout boundary up and 3 d0 below it: nothing to interpolate."""

    def __init__(self, check, boundary=40.1 * PS, w0=20.6 * PS):
        super().__init__(check, w0)
        self.boundary = boundary

    def delay(self, out, width):
        d0 = self.shape[out][0]
        return d0 if width >= self.boundary else 3 * d0

    def pushout_boundary(self):
        return self.boundary


def pulse_search(check, flop, kind="interpolation", **limits):
    """A search wired as the worker wires it, with the flop for ngspice."""

    def simulate(widths):
        plans = [pulse.plan(check, ELEC, width) for width in widths]
        return [pulse.evaluate(flop.data(setting), check, ELEC, setting, width)
                for setting, width in zip(plans, widths)]

    chosen = dataclasses.replace(pulse.LIMITS, **limits)
    pushes = lambda sample, reference: method.pushout_passes(sample, reference, ELEC, "delay")
    if kind == "bisection":
        return search.Search(lambda width: simulate([width])[0], pushes,
                             check.window(ELEC), "delay", chosen, trend=False)
    return search.Interpolation(
        simulate, pushes,
        lambda sample, reference: method.pushout_metric(sample, reference, ELEC, "delay"),
        check.window(ELEC), "delay", chosen, trend=False)


def lattice_above(value, width):
    return (math.floor(value / width + 1e-9) + 1) * width


@pytest.mark.parametrize("pin, level", KINDS, ids=KIND_IDS)
@pytest.mark.parametrize("order", ["q_worse", "qn_worse"])
def test_search_lands_above_the_boundaries(pin, level, order):
    check = make_check(pin, level)
    slow, fast = (100 * PS, 2.0), (120 * PS, 1.5)
    shape = {"Q": slow, "Q_N": fast} if order == "q_worse" else {"Q": fast, "Q_N": slow}
    flop = Flop(check, shape=shape)
    boundary = flop.pushout_boundary() / STEP
    assert abs(boundary - round(boundary)) > 0.1
    result = pulse_search(check, flop).run()
    assert result.value == pytest.approx(lattice_above(flop.pushout_boundary(), STEP), abs=1e-18)
    assert result.fail == pytest.approx(result.value - STEP, abs=1e-18)
    assert result.passfail == pytest.approx(lattice_above(flop.w0, PS), abs=1e-18)
    assert result.good, result.problems
    assert min(flop.widths) <= 0.0


@pytest.mark.parametrize("pin, level", KINDS, ids=KIND_IDS)
def test_search_never_passes_a_pulse_that_only_touches(pin, level):
    # a flop that captures even the zero-width triangle, whose apex only reaches
    # the threshold: the pass-fail value is the first width with a measured pulse
    check = make_check(pin, level)
    flop = Flop(check, w0=-0.1 * PS, shape={"Q": (120 * PS, 0.02), "Q_N": (100 * PS, 0.02)})
    result = pulse_search(check, flop).run()
    assert 0.0 in flop.widths
    assert result.passfail == pytest.approx(PS, abs=1e-18)


def test_search_simulation_limit():
    check = make_check("CLK", "high")
    spent = pulse_search(check, Flop(check)).run().simulations
    assert pulse_search(check, Flop(check), simulations=spent).run().simulations == spent
    with pytest.raises(search.SearchError, match="simulations"):
        pulse_search(check, Flop(check), simulations=spent - 1).run()


@pytest.mark.parametrize("offset, found", [(-0.1, True), (0.1, False)])
def test_search_near_the_reference_width(offset, found):
    # the window is 2100 ps, on the lattice
    check = make_check("CLK", "high")
    window = check.window(ELEC)
    flop = Flop(check, w0=window + offset * PS, shape={"Q": (120 * PS, 0.2),
                                                       "Q_N": (100 * PS, 0.2)})
    finder = pulse_search(check, flop)
    if found:
        result = finder.run()
        assert result.value == pytest.approx(window, abs=1e-18)
        assert result.passfail == pytest.approx(window, abs=1e-18)
    else:
        with pytest.raises(search.SearchError, match="reference"):
            finder.run()


@pytest.mark.parametrize("side", [+1, -1], ids=["boundary_above", "boundary_below"])
@pytest.mark.parametrize("distance, reachable", [(139.8 * PS, True), (140.4 * PS, False)],
                         ids=["139.8ps", "140.4ps"])
def test_search_pushout_doublings_limit(side, distance, reachable):
    # steps of 20, 40 and 80 ps from the prediction's ladder reach 140 ps
    check = make_check("CLK", "high")
    flop = StepFlop(check)
    finder = pulse_search(check, flop, doublings=3)
    prediction = flop.pushout_boundary() - side * distance
    if reachable:
        result = finder.run(prediction)
        assert result.value == pytest.approx(40.25 * PS, abs=1e-18)
        assert result.passfail == pytest.approx(21 * PS, abs=1e-18)
    else:
        with pytest.raises(search.SearchError, match="3 doublings"):
            finder.run(prediction)


@pytest.mark.parametrize("gap, reachable", [(13.0, True), (12.0, False)],
                         ids=["ladder_at_27ps", "ladder_at_28ps"])
def test_search_passfail_doublings_limit(gap, reachable):
    # gallops of 1, 2 and 4 ps below a ladder at 27 ps reach 20 ps, from 28 ps only 21 ps
    check = make_check("CLK", "high")
    finder = pulse_search(check, StepFlop(check), doublings=3)
    if reachable:
        result = finder.run(40.25 * PS, gap=gap * PS)
        assert result.passfail == pytest.approx(21 * PS, abs=1e-18)
    else:
        with pytest.raises(search.SearchError, match="pass-fail failing margin"):
            finder.run(40.25 * PS, gap=gap * PS)


class FastFlop(Flop):
    """A flop whose output is faster than its reference by share over a band of widths."""

    def __init__(self, check, low, high, share, w0=41.1 * PS):
        super().__init__(check, w0, shape={"Q": (120 * PS, 0.02), "Q_N": (100 * PS, 0.02)})
        self.low, self.high, self.share = low, high, share

    def delay(self, out, width):
        d0 = super().delay(out, width)
        return d0 * self.share if self.low <= width < self.high else d0


@pytest.mark.parametrize("share, fast", [
    pytest.param(0.85, True, marks=pytest.mark.xfail(
        strict=True, reason="listed miss plan:method:pulse-min-delay: the pushout bounds a "
                            "pulse's delay from above only")),
    (0.95, False)])
def test_a_width_that_speeds_the_output_past_p_does_not_pass(share, fast):
    # the output 15 % fast from the pass-fail edge to 71.1 ps should be refused; 5 % passes
    check = make_check("CLK", "low")
    flop = FastFlop(check, 41.1 * PS, 71.1 * PS, share)
    result = pulse_search(check, flop).run()
    assert result.good, result.problems
    if fast:
        assert result.value == pytest.approx(lattice_above(71.1 * PS, STEP), abs=1e-18)
    else:
        assert 41.1 * PS < result.value < 42 * PS


class BandFlop(Flop):
    """A flop whose output is 30 % slow over a band of widths above a fast stretch."""

    def __init__(self, check, low, high, w0=41.1 * PS):
        super().__init__(check, w0, shape={"Q": (120 * PS, 0.02), "Q_N": (100 * PS, 0.02)})
        self.low, self.high = low, high

    def delay(self, out, width):
        d0 = self.shape[out][0]
        return d0 * (1.3 if self.low <= width < self.high else 0.97)


@pytest.mark.parametrize("kind, band, prediction", [
    ("interpolation", (63, 83), None), ("bisection", (52, 72), 42.0)])
def test_a_slow_band_above_the_value_is_found(kind, band, prediction):
    # the delay trend does not judge a pulse, so the margins above the value must
    check = make_check("CLK", "high")
    flop = BandFlop(check, band[0] * PS, band[1] * PS)
    result = pulse_search(check, flop, kind).run(None if prediction is None else
                                                prediction * PS)
    assert not result.good
    assert any("above the value" in problem for problem in result.problems)


def test_a_width_equal_to_its_ramp_has_one_apex():
    # 124 lattice steps of 0.25 ps and the full ramp of an 18.6 ps transition differ
    # only in the last bit
    ramp = 0.0186e-9 / 0.6
    width = 124 * STEP
    assert width != ramp and abs(width - ramp) < 1e-24
    wave = pulse.PulseWaveform(Waveform(0), Edge(1000 * PS, 1, 0.0186e-9),
                               Edge(1000 * PS + width, 0, 0.0186e-9))
    found = points(wave, ELEC)
    times = [t for t, _ in found]
    assert len(found) == 4 and len(set(times)) == 4
    assert found[2][1] == pytest.approx(VDD, abs=1e-9)


@pytest.mark.parametrize("pin, level", KINDS, ids=KIND_IDS)
@pytest.mark.parametrize("share, pulse_found", [(0.9, False), (1.1, True)])
def test_a_measured_width_at_the_tolerance_is_no_pulse(pin, level, share, pulse_found):
    check = make_check(pin, level)
    width = share * pulse.PLANNED_TOLERANCE
    setting = pulse.plan(check, ELEC, width)
    run = Run(setting, switched(setting, setting.first + 200 * PS))
    measured = pulse.measured_width(run, check, ELEC, setting)
    if pulse_found:
        assert measured == pytest.approx(width, rel=1e-3)
    else:
        assert measured is None
