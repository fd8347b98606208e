# ---------------------------------------------------------------------------
# test_delays.py  Delay plans, their evaluation and the charge integral
# ---------------------------------------------------------------------------
import dataclasses
import itertools

import numpy as np
import pytest

from lutra import cells, delays, method

PS = 1e-12
FF = 1e-15
VDD = 1.2
SLEW = 200 * PS
CELL = cells.load("sg13g2_dfrbp_1")
ELEC = method.Electrical(vdd=VDD, temperature=25.0, section="mos_tt", corner="typ_1p20V_25C",
                         input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                         slew_low=0.2, slew_high=0.8, derate=1.0)
STATES = delays.delay_side_states(CELL)


def corners(plan, pin):
    return plan.waveforms[pin].pwl(VDD, ELEC.ramp, ELEC.input_threshold)


def events(plan):
    """Input crossings in time order, with the stored value after each.

    The value before the first capture is unknown (None).
    """
    found = []
    for pin in CELL.inputs:
        points = corners(plan, pin)
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v0 != v1:
                found.append((t0 + (0.5 * VDD - v0) * (t1 - t0) / (v1 - v0), pin, int(v1 > v0)))
    found.sort()
    levels = {pin: plan.waveforms[pin].start for pin in CELL.inputs}
    stored, timeline = None, []
    for moment, pin, level in found:
        levels[pin] = level
        if levels["RESET_B"] == 0:
            stored = CELL.stored(levels)
        elif pin == CELL.clock and level == 1:
            stored = CELL.next_state(levels)
        timeline.append((moment, pin, level, stored))
    return timeline


# ---------------------------------------------------------------------------
# Side states
# ---------------------------------------------------------------------------
def test_side_states():
    states = delays.delay_side_states(CELL)
    assert len(states) == 4
    assert states[0].pop("_clock_arc") == 1
    assert all("_clock_arc" not in state for state in states[1:])
    assert sorted(tuple(sorted(state.items())) for state in states) == [
        (("CLK", 0), ("D", 0)), (("CLK", 0), ("D", 1)),
        (("CLK", 1), ("D", 0)), (("CLK", 1), ("D", 1))]


# ---------------------------------------------------------------------------
# Plans
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("output, directions", [("Q", ("rise", "fall", "fall")),
                                                ("Q_N", ("fall", "rise", "rise"))])
def test_clock_and_clear_measurements(output, directions):
    plan = delays.plan_delays(CELL, ELEC, SLEW, 10 * FF, output, STATES[0])
    found = [(item.arc, item.reference, item.reference_edge, item.output, item.direction)
             for item in plan.measurements]
    assert found == [("clock", "CLK", "rise", output, directions[0]),
                     ("clock", "CLK", "rise", output, directions[1]),
                     ("RESET_B", "RESET_B", "fall", output, directions[2])]


@pytest.mark.parametrize("state", range(4))
@pytest.mark.parametrize("output", ["Q", "Q_N"])
def test_measured_edges_change_the_output(state, output):
    plan = delays.plan_delays(CELL, ELEC, SLEW, 10 * FF, output, STATES[state])
    timeline = events(plan)
    for item in plan.measurements:
        [index] = [index for index, event in enumerate(timeline)
                   if abs(event[0] - item.time) < 1e-18]
        moment, pin, level, stored = timeline[index]
        assert pin == item.reference
        assert level == (1 if item.reference_edge == "rise" else 0)
        before = CELL.output_value(output, timeline[index - 1][3])
        after = CELL.output_value(output, stored)
        assert (before, after) == ((0, 1) if item.direction == "rise" else (1, 0))

        # measured edges use the table slew
        points = corners(plan, pin)
        ramp = [(t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])
                if v0 != v1 and t0 < moment < t1]
        assert ramp == [pytest.approx(ELEC.ramp(SLEW), rel=1e-9)]


def test_arcs_follow_side_state_and_switch():
    clear_only = delays.plan_delays(CELL, ELEC, SLEW, 10 * FF, "Q", STATES[1])
    assert [item.arc for item in clear_only.measurements] == ["RESET_B"]
    clock_only = delays.plan_delays(CELL, ELEC, SLEW, 10 * FF, "Q", STATES[0],
                                    asynchronous=False)
    assert [item.arc for item in clock_only.measurements] == ["clock", "clock"]


@pytest.mark.parametrize("load", [1 * FF, 300 * FF], ids=["1fF", "300fF"])
def test_output_settled_before_measured_edge(load):
    # every change of the stored value, the initialising capture included, gets the
    # load's settling time before the next measured edge, so the output starts from its rail
    plan = delays.plan_delays(CELL, ELEC, SLEW, load, "Q", STATES[0])
    timeline = events(plan)
    for item in plan.measurements:
        changes = [moment for (moment, _, _, stored), (_, _, _, earlier)
                   in zip(timeline, [(0, None, None, None)] + timeline)
                   if moment < item.time - 1e-18 and stored is not None and stored != earlier]
        if changes:
            gap = item.time - changes[-1]
            assert gap >= delays.settle_time(load), \
                f"{item.arc} edge {gap / PS:.0f} ps after the last change of the stored value"
    assert plan.stop - plan.measurements[-1].time >= delays.settle_time(load)


def test_an_input_without_a_starting_level_fails():
    # a pin in neither the next state nor the asynchronous pins gets no level
    cell = dataclasses.replace(CELL, inputs=CELL.inputs + ["TE"])
    with pytest.raises(method.MethodError, match="TE"):
        delays.plan_delays(cell, ELEC, 100e-12, 5e-15, "Q", delays.delay_side_states(CELL)[0])


def test_unknown_output_raises():
    with pytest.raises(cells.CellError):
        delays.plan_delays(CELL, ELEC, SLEW, 10 * FF, "QX", STATES[0])


# ---------------------------------------------------------------------------
# Evaluation
# ---------------------------------------------------------------------------
class Run:
    """Plan sources on a 1 ps grid, and an output that follows each stored change
    after `delay` with a straight 100 ps ramp."""

    def __init__(self, plan, output, delay, shift=0.0):
        self.time = np.arange(0.0, plan.stop + 0.5 * PS, 1 * PS)
        self.columns = {}
        for pin in CELL.inputs:
            times, values = zip(*corners(plan, pin))
            self.columns[f"v({pin.lower()})"] = np.interp(self.time - shift, times, values)
        points = [(0.0, 0.0)]
        level = 0
        for moment, _, _, stored in events(plan):
            target = CELL.output_value(output, stored) if stored is not None else level
            if target != level:
                centre = moment + delay
                points += [(centre - 50 * PS, level * VDD), (centre + 50 * PS, target * VDD)]
                level = target
        points.append((plan.stop, level * VDD))
        times, values = zip(*points)
        self.columns[f"v({output.lower()})"] = np.interp(self.time, times, values)

    def __getitem__(self, name):
        return self.columns[name]


@pytest.mark.parametrize("output", ["Q", "Q_N"])
def test_evaluate_delays(output):
    plan = delays.plan_delays(CELL, ELEC, SLEW, 10 * FF, output, STATES[0])
    found = delays.evaluate_delays(Run(plan, output, 150 * PS), plan, ELEC)
    assert [(item["arc"], item["direction"]) for item in found] == \
        [(item.arc, item.direction) for item in plan.measurements]
    for item in found:
        assert item["delay"] == pytest.approx(150 * PS, abs=0.01 * PS)
        assert item["transition"] == pytest.approx(60 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("shift, accepted", [(0.9 * PS, True), (1.1 * PS, False)])
def test_evaluate_delays_planned_reference(shift, accepted):
    plan = delays.plan_delays(CELL, ELEC, SLEW, 10 * FF, "Q", STATES[0])
    data = Run(plan, "Q", 150 * PS, shift=shift)
    if accepted:
        delays.evaluate_delays(data, plan, ELEC)
    else:
        with pytest.raises(method.MethodError, match="planned"):
            delays.evaluate_delays(data, plan, ELEC)


# ---------------------------------------------------------------------------
# Charge
# ---------------------------------------------------------------------------
class Currents:
    def __init__(self):
        self.time = np.array([0.0, 1e-9, 2e-9, 3e-9])
        self.columns = {"i(vclk)": np.full(4, 1e-3)}

    def __getitem__(self, name):
        return self.columns[name]


def test_charge_points():
    data = Currents()
    assert delays.charge(data, "vclk", 0.5e-9, 3e-9) == pytest.approx(2e-12, rel=1e-12)
    with pytest.raises(method.MethodError, match="too few points"):
        delays.charge(data, "vclk", 0.5e-9, 2.5e-9)
    with pytest.raises(method.MethodError, match="too few points"):
        delays.charge(data, "vclk", 4e-9, 5e-9)


def test_charge_missing_current():
    with pytest.raises(KeyError):
        delays.charge(Currents(), "vd", 0.0, 3e-9)


# ---------------------------------------------------------------------------
# Capacitance plan
# ---------------------------------------------------------------------------
def capacitance_cases():
    for pin in CELL.inputs:
        others = [name for name in CELL.inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            for stored in (0, 1, None):
                yield pin, dict(zip(others, levels)), stored


def ramps(plan, pin):
    """(begin, end, start level, end level) of each ramp of one pin."""
    points = corners(plan, pin)
    return [(t0, t1, v0, v1) for (t0, v0), (t1, v1) in zip(points, points[1:]) if v0 != v1]


def case_name(case):
    pin, side, stored = case
    levels = "".join(f"-{name}{level}" for name, level in side.items())
    return f"{pin}{levels}-stored{stored}"


@pytest.mark.parametrize("pin, side, stored", list(capacitance_cases()),
                         ids=[case_name(case) for case in capacitance_cases()])
def test_capacitance_windows_hold_one_edge(pin, side, stored):
    waveforms, windows, stop = delays.plan_capacitance(CELL, ELEC, pin, side, stored)
    plan = delays.DelayPlan(waveforms, [], stop)
    assert list(windows) == ["rise", "fall"]

    for name, (start, end) in windows.items():
        # one full ramp of the measured pin, in the window's direction
        inside = [ramp for ramp in ramps(plan, pin) if ramp[0] < end and ramp[1] > start]
        assert len(inside) == 1, f"{name} window holds {len(inside)} edges of {pin}"
        begin, finish, before, after = inside[0]
        assert begin >= start - 1e-18 and finish <= end + 1e-18
        assert finish - begin == pytest.approx(ELEC.ramp(delays.CAPACITANCE_SLEW), rel=1e-9)
        assert (before, after) == ((0, VDD) if name == "rise" else (VDD, 0))

        # other pins hold still
        for other in CELL.inputs:
            if other != pin:
                assert not [ramp for ramp in ramps(plan, other)
                            if ramp[0] < end and ramp[1] > start], f"{other} moves in {name}"

    # windows in order, then the stop
    assert windows["rise"][1] < windows["fall"][0]
    assert stop > windows["fall"][1]


def test_capacitance_plan_rejects_a_garbled_stored_value():
    with pytest.raises(cells.CellError, match="target level"):
        delays.plan_capacitance(CELL, ELEC, "D", {"CLK": 0, "RESET_B": 1}, 2)


def test_capacitance_plan_of_an_unknown_pin_fails():
    with pytest.raises(KeyError):
        delays.plan_capacitance(CELL, ELEC, "QX", {}, None)
