# ---------------------------------------------------------------------------
# test_characterise.py  Worst side state, records and seeds
# ---------------------------------------------------------------------------
import dataclasses
import io
import itertools
import json
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from lutra import cli, corners, delays, method
from lutra.characterise import base, grid, output, progress, records, schedule, settings, worker

ROOT = Path(__file__).resolve().parent.parent
ELEC = method.Electrical(vdd=1.2, temperature=25, section="mos_tt", corner="typ_1p20V_25C",
                         input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                         slew_low=0.2, slew_high=0.8, derate=1.0)
CTX = base.Context("typ_1p20V_25C", "build", ELEC, 1e-9, 1e-12,
                   settings.CHOSEN["typ_1p20V_25C"])
CELL = "sg13g2_dfrbp_1"
POINTS = [(0, 0), (0, 3), (4, 0), (4, 3)]
DELAY_POINTS = [(0, 0), (0, 7), (7, 0), (7, 7)]


def search_result(i, j, value, side_index, table="rise_constraint", **extra):
    rows, cols = [0, 4], [0, 3]
    axis_1, axis_2 = grid.CONSTRAINT_GRID
    result = dict(cell=CELL, pin="D", timing_type="setup_rising", table=table, edge="rise",
                  side={"RESET_B": 1}, side_index=side_index, when="", cls="data", i=i, j=j,
                  row=rows.index(i), col=cols.index(j),
                  index_1=[axis_1[k] for k in rows], index_2=[axis_2[k] for k in cols],
                  related_slew=axis_1[i], constrained_slew=axis_2[j],
                  value=value, passfail=None if value is None else value - 0.01, samples=20,
                  good=True, problems=[], simulations=20, runs=7, cpu=1.0, prediction=0.1)
    result.update(extra)
    return result


def outcome_with(first, second, errors=()):
    outcome = schedule.Outcome()
    for n, (i, j) in enumerate(POINTS):
        outcome.searches.append(search_result(i, j, first[n], 0))
        outcome.searches.append(search_result(i, j, second[n], 1))
    for item in errors:
        outcome.searches.append(item)
    return outcome


def setup_table(outcome):
    rec = records.record(CTX, CELL, outcome, delay_points=DELAY_POINTS, digest="d")
    return rec, [c for c in rec["constraints"] if c["timing_type"] == "setup_rising"]


# ---------------------------------------------------------------------------
# Worst side state
# ---------------------------------------------------------------------------
def test_largest_side_state_is_written_in_both_orders():
    low, high = [0.1, 0.2, 0.3, 0.4], [0.15, 0.25, 0.35, 0.45]
    for first, second in ((low, high), (high, low)):
        _, groups = setup_table(outcome_with(first, second))
        assert groups[0]["rise_constraint"] == [[0.15, 0.25], [0.35, 0.45]]


def test_negative_values_keep_the_largest_margin():
    low, high = [-0.3, -0.2, -0.1, -0.05], [-0.31, -0.21, -0.11, -0.06]
    _, groups = setup_table(outcome_with(low, high))
    assert groups[0]["rise_constraint"] == [[-0.3, -0.2], [-0.1, -0.05]]


def test_an_error_leaves_the_group_out():
    bad = search_result(4, 3, None, 1, error="SimulationError: ngspice exited 1")
    del bad["value"]
    rec, groups = setup_table(outcome_with([0.1] * 4, [0.1] * 4, [bad]))
    assert groups == []
    assert rec["left_out"][0]["group"] == f"{CELL}/D/setup_rising"
    assert "ngspice exited 1" in rec["left_out"][0]["reason"]


def test_a_failed_check_leaves_the_group_out():
    bad = search_result(0, 0, 0.1, 1, good=False, problems=["fails at +0.35 ps, above the value"])
    rec, groups = setup_table(outcome_with([0.1] * 4, [0.1] * 4, [bad]))
    assert groups == []
    assert "above the value" in rec["left_out"][0]["reason"]


def test_a_missing_point_leaves_the_group_out():
    outcome = outcome_with([0.1] * 4, [0.1] * 4)
    outcome.searches = [r for r in outcome.searches if (r["i"], r["j"]) != (4, 3)]
    rec, groups = setup_table(outcome)
    assert groups == []
    assert rec["left_out"][0]["reason"] == "incomplete table"


# ---------------------------------------------------------------------------
# Pulse widths
# ---------------------------------------------------------------------------
def pulse_result(pin, level, i, side_index, value, **extra):
    slews = grid.DELAY_GRID[0]
    result = dict(cell=CELL, pin=pin, timing_type="min_pulse_width", level=level,
                  table={"high": "rise_constraint", "low": "fall_constraint"}[level],
                  edge="rise" if level == "high" else "fall", side={"inputs": {}},
                  side_index=side_index, when="", cls="pulse", i=i, j=0, row=i, col=0,
                  index_1=list(slews), index_2=[0.0], related_slew=slews[i],
                  constrained_slew=slews[i], value=value, passfail=value - 0.01, samples=20,
                  good=True, problems=[], simulations=20, runs=7, cpu=1.0, prediction=None)
    result.update(extra)
    return result


def pulse_outcome(high, low, reset=None):
    """high and low: per side state, one value for every transition of the grid."""
    outcome = schedule.Outcome()
    rows = range(len(grid.DELAY_GRID[0]))
    for pin, level, sides in (("CLK", "high", high), ("CLK", "low", low),
                              ("RESET_B", "low", reset or [[0.09] * 8])):
        for side_index, values in enumerate(sides):
            outcome.searches += [pulse_result(pin, level, i, side_index, values[i]) for i in rows]
    return outcome


def pulse_groups(outcome):
    rec = records.record(CTX, CELL, outcome, digest="d", delays_too=False)
    return rec, {entry["pin"]: entry for entry in rec["pulses"]}


def test_pulse_widths_go_to_their_own_tables_in_both_orders():
    wide, narrow = [0.2 + 0.01 * i for i in range(8)], [0.1 + 0.01 * i for i in range(8)]
    for high, low in ((wide, narrow), (narrow, wide)):
        rec, groups = pulse_groups(pulse_outcome([high], [low]))
        assert rec["constraints"] == [] and rec["left_out"] == []
        clock = groups["CLK"]
        assert clock["related_pin"] == "CLK" and clock["timing_type"] == "min_pulse_width"
        assert clock["index_1"] == list(grid.DELAY_GRID[0])
        assert clock["rise_constraint"] == [round(v, 4) for v in high]
        assert clock["fall_constraint"] == [round(v, 4) for v in low]
        assert groups["RESET_B"]["rise_constraint"] is None
        assert groups["RESET_B"]["fall_constraint"] == [0.09] * 8


def test_widest_side_state_is_written_in_both_orders():
    first, second = [0.1] * 4 + [0.3] * 4, [0.2] * 4 + [0.15] * 4
    for sides in ((first, second), (second, first)):
        _, groups = pulse_groups(pulse_outcome(list(sides), [[0.1] * 8]))
        assert groups["CLK"]["rise_constraint"] == [0.2] * 4 + [0.3] * 4


def test_a_pulse_width_rounds_up_to_the_resolution():
    _, groups = pulse_groups(pulse_outcome([[0.10801] * 8], [[0.1] * 8]))
    assert groups["CLK"]["rise_constraint"] == [0.1081] * 8


@pytest.mark.parametrize("change", [
    {"good": False, "problems": ["Q falls from 1.8810e-10 at +158.00 ps"]},
    {"error": "MethodError: CLK never crosses its threshold"},
])
def test_a_failed_pulse_search_leaves_its_pin_out(change):
    outcome = pulse_outcome([[0.1] * 8], [[0.1] * 8])
    bad = next(r for r in outcome.searches if r["pin"] == "CLK" and r["level"] == "low")
    bad.update(change)
    rec, groups = pulse_groups(outcome)
    assert sorted(groups) == ["RESET_B"]
    assert [item["group"] for item in rec["left_out"]] == [f"{CELL}/CLK/min_pulse_width"]


def test_a_missing_pulse_point_leaves_its_pin_out():
    outcome = pulse_outcome([[0.1] * 8], [[0.1] * 8])
    outcome.searches = [r for r in outcome.searches if not (r["pin"] == "RESET_B" and r["i"] == 7)]
    rec, groups = pulse_groups(outcome)
    assert sorted(groups) == ["CLK"]
    assert rec["left_out"] == [{"group": f"{CELL}/RESET_B/min_pulse_width",
                                "reason": "incomplete table"}]


# ---------------------------------------------------------------------------
# Slowest delay side state
# ---------------------------------------------------------------------------
def delay_result(i, j, side_index, delay, transition=0.05):
    return dict(cell=CELL, output="Q", i=i, j=j, slew=grid.DELAY_GRID[0][i],
                load=grid.DELAY_GRID[1][j], side_index=side_index, cpu=1.0, simulations=1,
                found=[{"arc": "RESET_B", "output": "Q", "direction": "fall",
                        "delay": delay, "transition": transition}])


def clear_arc(outcome):
    rec = records.record(CTX, CELL, outcome, delay_points=None, digest="d")
    return [d for d in rec["delays"] if d["timing_type"] == "clear"]


def test_slowest_clear_side_state_is_written_in_both_orders():
    for slow_state in (0, 3):
        outcome = schedule.Outcome()
        for i in range(8):
            for j in range(8):
                for side in range(4):
                    outcome.delays.append(delay_result(i, j, side,
                                                       0.30 if side == slow_state else 0.20))
        arcs = clear_arc(outcome)
        assert arcs[0]["cell_fall"][0][0] == 0.30
        assert arcs[0]["cell_fall"][7][7] == 0.30


# ---------------------------------------------------------------------------
# Seeds, predictions and the sample
# ---------------------------------------------------------------------------
def test_prediction_extrapolates_the_row():
    done = {(0, 0): 0.10, (0, 1): 0.20}
    axis = grid.CONSTRAINT_GRID[1]
    expected = 0.10 + 0.10 * (axis[2] - axis[0]) / (axis[1] - axis[0])
    assert grid._prediction(done, 0, 2) == pytest.approx(expected)
    assert grid._prediction({(0, 0): 0.1}, 0, 1) == 0.1
    assert grid._prediction({}, 0, 0) is None


def test_prediction_carries_the_row_change_to_the_next_column():
    # corners all differ: the step from row 1 to row 2 at column 2 is -0.03
    done = {(1, 2): 0.31, (1, 3): 0.47, (2, 2): 0.28, (0, 3): 0.5}
    assert grid._prediction(done, 2, 3) == pytest.approx(0.47 + 0.28 - 0.31)
    # the same in the other order of the neighbours' values
    done = {(1, 2): 0.28, (1, 3): 0.31, (2, 2): 0.47}
    assert grid._prediction(done, 2, 3) == pytest.approx(0.31 + 0.47 - 0.28)
    # without the diagonal point the row is extrapolated
    done = {(2, 1): 0.2, (2, 2): 0.28, (1, 3): 0.47}
    axis = grid.CONSTRAINT_GRID[1]
    expected = 0.28 + (0.2 - 0.28) * (axis[3] - axis[2]) / (axis[1] - axis[2])
    assert grid._prediction(done, 2, 3) == pytest.approx(expected)


def test_first_column_extrapolates_down_the_column():
    done = {(0, 0): 0.12, (1, 0): 0.09}
    axis = grid.CONSTRAINT_GRID[0]
    expected = 0.09 + (0.12 - 0.09) * (axis[2] - axis[1]) / (axis[0] - axis[1])
    assert grid._prediction(done, 2, 0) == pytest.approx(expected)


def test_second_row_of_the_first_column_takes_the_first_rows_value():
    assert grid._prediction({(0, 0): 0.12}, 1, 0) == 0.12


@pytest.mark.parametrize("point, needs", [
    ((0, 0), []), ((0, 3), [(0, 2)]), ((2, 0), [(1, 0)]), ((2, 3), [(1, 3), (2, 2)])])
def test_points_wait_for_the_point_before_them_in_each_axis(point, needs):
    assert grid._depends(*point) == needs


def test_seeds_from_the_committed_file_cover_the_sample():
    values = grid.committed_values(ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib", CELL)
    points, _ = cli.sample_points()
    for table in ("rise_constraint", "fall_constraint"):
        for check in ("setup_rising", "hold_rising"):
            for i, j in points:
                axes = grid.load_grids("typ_1p20V_25C").get(
                    grid.table_key(CELL, "D", check, table), grid.CONSTRAINT_GRID)
                key = grid.seed_key(CELL, "D", check, table, axes[0][i], axes[1][j])
                assert key in values


def test_seeds_from_the_committed_file_hold_the_pulse_widths():
    path = ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib"
    values = grid.committed_values(path, CELL)
    written = {p["pin"]: p for p in cli.record_from_liberty(path, CELL)["pulses"]}
    for pin, table in (("CLK", "rise_constraint"), ("CLK", "fall_constraint"),
                       ("RESET_B", "fall_constraint")):
        # each table on its own refined index
        for n, slew in enumerate(written[pin]["grids"][table]):
            key = grid.seed_key(CELL, pin, "min_pulse_width", table, slew, grid.PULSE_AXIS[0])
            assert values[key] == written[pin][table][n]
    assert not any(key[2] == "min_pulse_width" and key[3] == "rise_constraint" and
                   key[1] == "RESET_B" for key in values)


def test_seeds_from_a_two_dimensional_pulse_table_fail(tmp_path):
    text = (ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib").read_text()
    start = text.index("rise_constraint (lutra_pulse)")
    end = text.index("}", start) + 1
    table = ('rise_constraint (lutra_constraint) {\n index_1 ("0.0186, 0.0500");\n'
             ' index_2 ("0.0186, 0.3000");\n values ("0.1, 0.1", "0.1, 0.1");\n}')
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:start] + table + text[end:])
    with pytest.raises(base.CharacterisationError, match="not one-dimensional"):
        grid.committed_values(broken, CELL)
    with pytest.raises(base.CharacterisationError, match="not one-dimensional"):
        cli.record_from_liberty(broken, CELL)


def test_seeds_from_a_missing_cell_fail():
    with pytest.raises(base.CharacterisationError):
        grid.committed_values(ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib", "nocell")


def test_seeds_from_a_garbled_table_fail(tmp_path):
    text = (ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib").read_text()
    start = text.index("rise_constraint (")
    tail = text[start:].replace('index_1 ("0.0186, 0.1000,', 'index_1 ("0.0186, 0.0500, 0.1000,', 1)
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:start] + tail)
    with pytest.raises(base.CharacterisationError):
        grid.committed_values(broken, CELL)


def refined(entry, extra):
    """The entry with one point added inside index_1 and a made-up row."""
    out = dict(entry)
    out["index_1"] = entry["index_1"][:-1] + [extra] + entry["index_1"][-1:]
    if "grids" in entry:
        out["grids"] = {name: (first[:-1] + [extra] + first[-1:], second)
                        for name, (first, second) in entry["grids"].items()}
    for name in ("rise_constraint", "fall_constraint", "cell_rise", "rise_transition",
                 "cell_fall", "fall_transition"):
        if entry.get(name) is not None:
            rows = entry[name]
            out[name] = rows[:-1] + [[value + 0.5 for value in rows[-2]]] + rows[-1:]
    return out


def test_sample_keeps_table_corners_after_refinement():
    full = cli.record_from_liberty(ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib", CELL)
    plain = cli.sample_record(full)
    full["constraints"] = [refined(entry, 1.8) for entry in full["constraints"]]
    full["delays"] = [refined(entry, 2.0) for entry in full["delays"]]
    assert cli.sample_record(full) == plain


# ---------------------------------------------------------------------------
# Record statistics
# ---------------------------------------------------------------------------
OTHER = "sg13g2_dfrbpq_2"


def test_statistics_count_only_their_own_cell():
    outcome = outcome_with([0.1, 0.2, 0.3, 0.4], [0.1] * 4)
    first = search_result(0, 0, 0.5, 2, prediction=None, samples=30, simulations=31, runs=9,
                          hits=2, cpu=2.5)
    broken = search_result(4, 3, None, 2, prediction=None, samples=4, simulations=4, runs=3,
                           cpu=0.5, error="SimulationError: ngspice exited 1")
    del broken["value"]
    foreign = search_result(0, 0, 0.9, 0, cell=OTHER, prediction=None, samples=50,
                            simulations=50, runs=50, cpu=40.0)
    outcome.searches += [first, broken, foreign]
    outcome.delays += [dict(cell=CELL,  output="Q",   i=0, j=0, slew=0.0186, load=0.001, found=[], simulations=5,   cpu=1.5),
                       dict(cell=CELL,  output="Q_N", i=0, j=0, slew=0.0186, load=0.001, found=[], simulations=7,   cpu=2.0),
                       dict(cell=OTHER, output="Q",   i=0, j=0, slew=0.0186, load=0.001, found=[], simulations=100, cpu=90.0)]
    outcome.capacitances += [dict(cell=CELL,  pin="D",   rise=0.002, fall=0.002, simulations=2,
                                  cpu=0.25),
                             dict(cell=CELL,  pin="CLK", rise=0.003, fall=0.003, simulations=2,
                                  cpu=0.5),
                             dict(cell=OTHER, pin="D",   rise=0.004, fall=0.004, simulations=2,
                                  cpu=30.0)]
    outcome.wall = 12.0

    stats = records.record(CTX, CELL, outcome, delay_points=DELAY_POINTS, digest="d")["stats"]
    assert stats["searches"] == 10
    # ngspice transients and runs, not samples, which may come from the cache
    assert stats["simulations_first"] == [31, 4]
    assert stats["simulations_seeded"] == [20] * 8
    assert stats["runs_first"] == [9, 3]
    assert stats["runs_seeded"] == [7] * 8
    assert stats["hits"] == 2
    assert stats["search_cpu"] == pytest.approx(11.0)
    assert stats["delay_simulations"] == 12
    assert stats["delay_cpu"] == pytest.approx(3.5)
    assert stats["capacitance_cpu"] == pytest.approx(0.75)
    assert stats["passfail_gap"] == pytest.approx([0.01] * 9)
    assert [point["value"] for point in stats["points"]] == \
        [0.1, 0.1, 0.2, 0.1, 0.3, 0.1, 0.4, 0.1, 0.5]
    assert stats["points"][-1] == dict(pin="D", timing_type="setup_rising",
                                       table="rise_constraint", when="", side_index=2,
                                       related_slew=grid.CONSTRAINT_GRID[0][0],
                                       constrained_slew=grid.CONSTRAINT_GRID[1][0],
                                       value=0.5, passfail=0.49, samples=30, simulations=31,
                                       runs=9, hits=2, cpu=2.5, prediction=None, gap=None,
                                       trend=None, fine_step=None)
    assert stats["fine_step"] == []
    assert stats["wall"] == 12.0
    assert stats["workers"] == base.workers()


def capacitance(cell, pin, rise, fall=None, **extra):
    return dict(cell=cell, pin=pin, side={}, stored=0, rise=rise,
                fall=rise if fall is None else fall, simulations=2, cpu=0.5, **extra)


@pytest.mark.parametrize("own, foreign", [(0.002, 0.004), (0.004, 0.002)])
def test_capacitance_counts_only_its_own_cell_in_both_orders(own, foreign):
    for first_cell in (CELL, OTHER):
        outcome = outcome_with([0.1] * 4, [0.1] * 4)
        mine = [capacitance(CELL, "D", own, 0.003), capacitance(CELL, "D", 0.001)]
        theirs = [capacitance(OTHER, "D", foreign), capacitance(OTHER, "CLK", foreign)]
        outcome.capacitances += mine + theirs if first_cell == CELL else theirs + mine
        rec = records.record(CTX, CELL, outcome, delay_points=DELAY_POINTS, digest="d",
                             delays_too=False)
        assert rec["capacitance"] == {"D": {"rise": own, "fall": 0.003}}
        assert rec["left_out"] == []


def test_failures_of_another_cell_leave_nothing_out():
    outcome = outcome_with([0.1] * 4, [0.1] * 4)
    broken = search_result(0, 0, None, 0, cell=OTHER, error="SimulationError: ngspice exited 1")
    outcome.searches.append(broken)
    outcome.delays.append(dict(delay_result(0, 0, 0, 0.2), cell=OTHER, error="MethodError: x"))
    outcome.capacitances.append(capacitance(OTHER, "D", 0.0, error="MethodError: y"))
    outcome.capacitances.append(capacitance(CELL, "D", 0.002))
    rec = records.record(CTX, CELL, outcome, delay_points=DELAY_POINTS, digest="d",
                         delays_too=False)
    assert rec["left_out"] == []
    assert rec["capacitance"] == {"D": {"rise": 0.002, "fall": 0.002}}
    assert [c["timing_type"] for c in rec["constraints"]] == ["setup_rising"]


def test_an_error_of_its_own_cell_leaves_the_capacitance_out():
    outcome = outcome_with([0.1] * 4, [0.1] * 4)
    outcome.capacitances.append(capacitance(CELL, "D", 0.0, error="MethodError: y"))
    rec = records.record(CTX, CELL, outcome, delay_points=DELAY_POINTS, digest="d",
                         delays_too=False)
    assert rec["left_out"] == [{"group": f"{CELL}/D/capacitance", "reason": "MethodError: y"}]
    assert rec["capacitance"] == {}


def test_a_capacitance_result_without_its_value_fails():
    outcome = outcome_with([0.1] * 4, [0.1] * 4)
    garbled = capacitance(CELL, "D", 0.002)
    del garbled["fall"]
    outcome.capacitances.append(garbled)
    with pytest.raises(KeyError, match="fall"):
        records.record(CTX, CELL, outcome, delay_points=DELAY_POINTS, digest="d")


# ---------------------------------------------------------------------------
# Corner context
# ---------------------------------------------------------------------------
def test_context_of_the_typical_corner(tmp_path):
    ctx = base.context("typ_1p20V_25C", tmp_path)
    assert (ctx.corner, ctx.build) == ("typ_1p20V_25C", str(tmp_path))
    assert (ctx.elec.vdd, ctx.elec.temperature, ctx.elec.section) == (1.2, 25.0, "mos_tt")
    assert (ctx.time_unit, ctx.capacitance_unit) == (1e-9, 1e-12)


def test_context_of_an_unknown_corner_fails(tmp_path):
    with pytest.raises(base.CharacterisationError, match="nokit_1p20V_25C not in corners.toml"):
        base.context("nokit_1p20V_25C", tmp_path)


@pytest.mark.parametrize("field, change, refused", [
    ("vdd", 0.5e-9, False), ("vdd", 2e-9, True), ("vdd", -2e-9, True),
    ("temperature", 0.5e-9, False), ("temperature", 2e-9, True), ("temperature", -2e-9, True)])
def test_context_refuses_a_corner_that_disagrees_with_the_kit_header(monkeypatch, tmp_path,
                                                                     field, change, refused):
    table = corners.load()
    corner = table["typ_1p20V_25C"]
    moved = dataclasses.replace(corner, **{field: getattr(corner, field) + change})
    monkeypatch.setattr(corners, "load", lambda: {**table, "typ_1p20V_25C": moved})
    if refused:
        with pytest.raises(base.CharacterisationError, match="disagree"):
            base.context("typ_1p20V_25C", tmp_path)
    else:
        assert base.context("typ_1p20V_25C", tmp_path).elec.vdd == pytest.approx(1.2)


# ---------------------------------------------------------------------------
# Work list
# ---------------------------------------------------------------------------
REFINED = grid.table_key(CELL, "D", "setup_rising", "rise_constraint")
GRIDS = {REFINED: ([0.0186, 0.05, 0.1, 0.4, 1.2, 2.5074], [0.0186, 0.1, 0.3, 1.0, 2.5074])}
SAMPLE, _ = cli.sample_points()


def fake_pool(monkeypatch, failing=()):
    """Threads for the pool and an instant result per job; returns the (kind, job) list."""
    calls = []

    def dispatch(ctx, kind, job):
        calls.append((kind, dict(job)))
        if kind == "search":
            good = job["timing_type"] not in failing
            return dict(job, value=0.1, passfail=0.09, samples=12, good=good,
                        problems=[] if good else ["no passing margin"], simulations=12, cpu=1.5)
        if kind == "delay":
            return dict(job, found=[], simulations=1, cpu=0.25)
        return dict(job, rise=0.002, fall=0.0021, simulations=2, cpu=0.25)

    monkeypatch.setattr(schedule, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(worker, "_dispatch", dispatch)
    return calls


def of_kind(calls, kind):
    return [job for name, job in calls if name == kind]


@pytest.mark.parametrize("points", [None, SAMPLE], ids=["whole", "sample"])
def test_search_jobs_take_their_own_grid(monkeypatch, points):
    calls = fake_pool(monkeypatch)
    cell = base._cell(CELL)
    schedule.run_all(CTX, [CELL], points=points, delay_points=[(0, 0)], grids=GRIDS, jobs=2)

    found = {}
    for job in of_kind(calls, "search"):
        if job["timing_type"] == "min_pulse_width":
            continue
        key = grid.table_key(CELL, job["pin"], job["timing_type"], job["table"], job["when"])
        axes = GRIDS.get(key, grid.CONSTRAINT_GRID)
        assert job["related_slew"] == axes[0][job["i"]]
        assert job["constrained_slew"] == axes[1][job["j"]]
        constraint = next(c for c in cell.constraints if c.pin == job["pin"])
        assert job["side"] == cell.side_states(constraint)[job["side_index"]]
        found.setdefault(key, set()).add((job["i"], job["j"]))

    # every table, on its whole grid or at the sample points
    table_key = grid.table_key
    assert sorted(found) == sorted(table_key(CELL, pin, check, table) for pin, check, table in (
        ("D",       "setup_rising",    "rise_constraint"),
        ("D",       "setup_rising",    "fall_constraint"),
        ("D",       "hold_rising",     "rise_constraint"),
        ("D",       "hold_rising",     "fall_constraint"),
        ("RESET_B", "recovery_rising", "rise_constraint"),
        ("RESET_B", "removal_rising",  "rise_constraint")))
    for key, positions in found.items():
        rows, cols = (len(axis) for axis in GRIDS.get(key, grid.CONSTRAINT_GRID))
        if points is None:
            assert positions == set(itertools.product(range(rows), range(cols)))
        else:
            assert positions == {(i % rows, j % cols) for i, j in points}


@pytest.mark.parametrize("points", [None, SAMPLE], ids=["whole", "sample"])
def test_pulse_jobs_run_each_level_and_side_on_the_delay_grid(monkeypatch, points):
    calls = fake_pool(monkeypatch)
    cell = base._cell(CELL)
    schedule.run_all(CTX, [CELL], points=points, delay_points=[(0, 0)], jobs=2)
    found = {}
    for job in of_kind(calls, "search"):
        if job["timing_type"] != "min_pulse_width":
            continue
        # one transition, the pin's own, on both of the job's slews
        assert job["related_slew"] == job["constrained_slew"] == grid.DELAY_GRID[0][job["i"]]
        assert job["j"] == 0 and job["when"] == "" and job["cls"] == "pulse"
        assert job["table"] == {"high": "rise_constraint", "low": "fall_constraint"}[job["level"]]
        assert job["side"] == cell.pulse_side_states(job["pin"], job["level"])[job["side_index"]]
        found.setdefault((job["pin"], job["level"], job["side_index"]), set()).add(job["i"])
    assert sorted(found) == [("CLK", "high", 0), ("CLK", "high", 1), ("CLK", "low", 0),
                             ("CLK", "low", 1)] + [("RESET_B", "low", n) for n in range(4)]
    rows = len(grid.DELAY_GRID[0])
    expected = set(range(rows)) if points is None else {i % rows for i, _ in points}
    assert all(indices == expected for indices in found.values())


@pytest.mark.parametrize("constraints, pulses", [(True, False), (False, True)])
def test_constraints_and_pulses_run_apart(monkeypatch, constraints, pulses):
    calls = fake_pool(monkeypatch)
    schedule.run_all(CTX, [CELL], delays_too=False, constraints=constraints, pulses=pulses,
                     jobs=2)
    kinds = {job["timing_type"] == "min_pulse_width" for job in of_kind(calls, "search")}
    assert kinds == {pulses}
    assert of_kind(calls, "delay") == [] and of_kind(calls, "capacitance") == []


def sample_seeds():
    """Seeds at the sample points of the D tables, and the value each (i, j) should carry."""
    seeds, expected = {}, {}
    for n, (check, table) in enumerate(itertools.product(("setup_rising", "hold_rising"),
                                                         ("rise_constraint", "fall_constraint"))):
        axes = GRIDS.get(grid.table_key(CELL, "D", check, table), grid.CONSTRAINT_GRID)
        for m, (i, j) in enumerate(SAMPLE):
            value = 0.1 * n + 0.01 * m
            seeds[grid.seed_key(CELL, "D", check, table, axes[0][i], axes[1][j])] = value
            expected[(check, table, i % len(axes[0]), j % len(axes[1]))] = value
    return seeds, expected


def test_seeded_jobs_carry_the_committed_value(monkeypatch):
    calls = fake_pool(monkeypatch)
    seeds, expected = sample_seeds()
    schedule.run_all(CTX, [CELL], seeds=seeds, pins=["D"], points=SAMPLE, delay_points=[(0, 0)],
                     grids=GRIDS, jobs=2)
    searches = of_kind(calls, "search")
    assert len(searches) == len(expected)
    for job in searches:
        assert job["prediction"] == expected[(job["timing_type"], job["table"], job["i"], job["j"])]


def test_a_missing_seed_stops_the_run(monkeypatch):
    calls = fake_pool(monkeypatch)
    seeds, _ = sample_seeds()
    seeds.pop(next(iter(seeds)))
    with pytest.raises(base.CharacterisationError, match="no committed value"):
        schedule.run_all(CTX, [CELL], seeds=seeds, pins=["D"], points=SAMPLE, delay_points=[(0, 0)],
                         grids=GRIDS, jobs=2)
    assert calls == []


def test_a_point_without_a_seed_runs_unseeded_where_seeds_are_not_strict(monkeypatch):
    calls = fake_pool(monkeypatch)
    seeds, expected = sample_seeds()
    dropped = next(iter(seeds))
    seeds.pop(dropped)
    schedule.run_all(CTX, [CELL], seeds=seeds, pins=["D"], points=SAMPLE, delay_points=[(0, 0)],
                     grids=GRIDS, jobs=2, strict_seeds=False)
    searches = of_kind(calls, "search")
    assert len(searches) == len(expected)
    unseeded = [job for job in searches
                if grid.seed_key(CELL, "D", job["timing_type"], job["table"], job["related_slew"],
                                 job["constrained_slew"]) == dropped]
    assert len(unseeded) == 1 and "prediction" not in unseeded[0]
    for job in searches:
        if job is not unseeded[0]:
            assert job["prediction"] == expected[(job["timing_type"], job["table"], job["i"],
                                                  job["j"])]


@pytest.mark.parametrize("asynchronous", [True, False])
def test_delay_jobs_cover_the_side_states(monkeypatch, asynchronous):
    calls = fake_pool(monkeypatch)
    chosen = [(0, 7), (3, 2), (7, 0)]
    schedule.run_all(CTX, [CELL], pins=["D"], points=[(0, 0)], delay_points=chosen,
                     asynchronous=asynchronous, jobs=2)
    states = delays.delay_side_states(base._cell(CELL))
    if not asynchronous:
        states = states[:1]

    found = {}
    for job in of_kind(calls, "delay"):
        assert job["slew"] == grid.DELAY_GRID[0][job["i"]]
        assert job["load"] == grid.DELAY_GRID[1][job["j"]]
        assert job["side"] == states[job["side_index"]]
        assert job["asynchronous"] is asynchronous
        found.setdefault((job["output"], job["i"], job["j"]), []).append(job["side_index"])
    assert {key: sorted(sides) for key, sides in found.items()} == {
        (output, i, j): list(range(len(states))) for output in ("Q", "Q_N") for i, j in chosen}


def test_capacitance_jobs_cover_every_level(monkeypatch):
    calls = fake_pool(monkeypatch)
    schedule.run_all(CTX, [CELL], pins=["D"], points=[(0, 0)], delay_points=[(0, 0)], jobs=2)
    inputs = base._cell(CELL).inputs
    expected = []
    for pin in inputs:
        others = [name for name in inputs if name != pin]
        for levels in itertools.product((0, 1), repeat=len(others)):
            for stored in (0, 1):
                expected.append((pin, tuple(sorted(zip(others, levels))), stored))
    found = [(job["pin"], tuple(sorted(job["side"].items())), job["stored"])
             for job in of_kind(calls, "capacitance")]
    assert sorted(found) == sorted(expected)


def test_jobs_start_after_both_neighbours_with_value_and_gap(monkeypatch):
    calls = []
    values = {}

    def dispatch(ctx, kind, job):
        calls.append((kind, dict(job)))
        # a value that differs at every point, and a gap that grows along the row
        value = 0.1 + 0.03 * job["i"] + 0.05 * job["j"] + 0.001 * job["i"] * job["j"]
        values[(job["table"], job["i"], job["j"])] = value
        return dict(job, value=value, passfail=value - 0.01 - 0.002 * job["j"], samples=10,
                    good=True, problems=[], simulations=10, runs=5, cpu=1.0)

    monkeypatch.setattr(schedule, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(worker, "_dispatch", dispatch)
    outcome = schedule.run_all(CTX, [CELL], pins=["D"], jobs=1, delays_too=False,
                               search_kind="bisection")
    assert outcome.workers == 1
    assert records.record(CTX, CELL, outcome, digest="d", delays_too=False)["stats"]["workers"] == 1
    searches = of_kind(calls, "search")
    assert searches and all(job["search"] == "bisection" for job in searches)
    assert not of_kind(calls, "delay") and not of_kind(calls, "capacitance")
    order = {(job["timing_type"], job["table"], job["i"], job["j"]): n
             for n, job in enumerate(searches)}
    for job in searches:
        here = (job["timing_type"], job["table"], job["i"], job["j"])
        for i, j in grid._depends(job["i"], job["j"]):
            assert order[(job["timing_type"], job["table"], i, j)] < order[here]
        if job["i"] and job["j"]:
            key = job["table"]
            plane = values[(key, job["i"] - 1, job["j"])] + values[(key, job["i"], job["j"] - 1)] \
                - values[(key, job["i"] - 1, job["j"] - 1)]
            assert job["prediction"] == pytest.approx(plane)
            assert job["gap"] == pytest.approx(0.01 + 0.002 * job["j"])


@pytest.mark.parametrize("value, written", [
    (0.56975, 0.5698), (0.56974999999999998, 0.5698), (0.1225, 0.1225),
    (0.12250000000001, 0.1225), (0.12251, 0.1226), (-0.01925, -0.0192), (-0.0194, -0.0194)])
def test_constraint_values_round_up_to_the_resolution(value, written):
    assert records.ceil_resolution(value) == written


def test_a_partial_run_writes_records_and_no_liberty(monkeypatch, tmp_path, capsys):
    calls = fake_pool(monkeypatch)
    monkeypatch.setattr(worker, "_RUNNERS", {})
    out = tmp_path / "lib"
    args = ["characterise", CELL, "--pins", "D", "--constraints-only", "--jobs", "1",
            "--build", str(tmp_path / "build"), "--out", str(out)]
    assert cli.main(args) == 0
    assert not of_kind(calls, "delay") and not of_kind(calls, "capacitance")
    assert not out.exists()
    rec = json.loads((tmp_path / "build" / "results" / "typ_1p20V_25C" /
                      f"{CELL}.json").read_text())
    # the delay arcs and RESET_B groups were not run, so none is left out
    assert rec["left_out"] == []
    assert {c["pin"] for c in rec["constraints"]} == {"D"}
    assert "no Liberty file" in capsys.readouterr().out


def committed_copy(monkeypatch, tmp_path, only: str):
    """The committed file in a folder of its own, and the arguments of a run of one kind."""
    monkeypatch.setattr(worker, "_RUNNERS", {})
    out = tmp_path / "lib"
    committed = ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib"
    (out / "typ_1p20V_25C").mkdir(parents=True)
    target = out / "typ_1p20V_25C" / f"{CELL}.lib"
    target.write_text(committed.read_text())
    return committed, target, ["characterise", CELL, only, "--jobs", "1",
                               "--build", str(tmp_path / "build"), "--out", str(out)]


def test_a_pulse_run_writes_the_file_again_with_its_widths(monkeypatch, tmp_path, capsys):
    calls = fake_pool(monkeypatch)
    committed, target, args = committed_copy(monkeypatch, tmp_path, "--pulses-only")
    assert cli.main(args) == 0
    assert {job["timing_type"] for job in of_kind(calls, "search")} == {"min_pulse_width"}
    assert not of_kind(calls, "delay") and not of_kind(calls, "capacitance")
    written = cli.record_from_liberty(target, CELL)
    before = cli.record_from_liberty(committed, CELL)
    # every width is the fake search's 0.1 ns, on each table's committed grid;
    # every other group as it stood
    grids = {(p["pin"], name): axis for p in before["pulses"] for name, axis in p["grids"].items()}
    assert [(p["pin"], p.get("rise_constraint"), p.get("fall_constraint"))
            for p in written["pulses"]] == [
        ("CLK", [0.1] * len(grids[("CLK", "rise_constraint")]),
         [0.1] * len(grids[("CLK", "fall_constraint")])),
        ("RESET_B", None, [0.1] * len(grids[("RESET_B", "fall_constraint")]))]
    for entry in written["pulses"]:
        for name, axis in entry["grids"].items():
            assert axis == grids[(entry["pin"], name)]
    for name in ("constraints", "delays", "capacitance"):
        assert written[name] == before[name]
    assert "with the pulse widths of this run" in capsys.readouterr().out


def test_a_delay_run_writes_the_file_again_with_its_tables(monkeypatch, tmp_path, capsys):
    calls = []

    def dispatch(ctx, kind, job):
        calls.append((kind, dict(job)))
        # every delay 0.2 ns and every transition 0.05 ns, under every side state
        found = [{"arc": "RESET_B", "output": job["output"], "direction":
                  "fall" if job["output"] == "Q" else "rise", "delay": 0.2, "transition": 0.05}]
        if job["side_index"] == 0:
            found += [{"arc": "clock", "output": job["output"], "direction": direction,
                       "delay": 0.2, "transition": 0.05} for direction in ("rise", "fall")]
        return dict(job, found=found, simulations=1, cpu=0.1)

    monkeypatch.setattr(schedule, "ProcessPoolExecutor", ThreadPoolExecutor)
    monkeypatch.setattr(worker, "_dispatch", dispatch)
    committed, target, args = committed_copy(monkeypatch, tmp_path, "--delays-only")
    assert cli.main(args) == 0
    assert {kind for kind, _ in calls} == {"delay"}
    written = cli.record_from_liberty(target, CELL)
    before = cli.record_from_liberty(committed, CELL)
    assert len(written["delays"]) == len(before["delays"]) == 4
    for entry in written["delays"]:
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            if entry.get(name) is None:
                continue
            value = 0.2 if name.startswith("cell_") else 0.05
            assert all(v == value for row in entry[name] for v in row), (entry["pin"], name)
    for name in ("constraints", "pulses", "capacitance"):
        assert written[name] == before[name]
    assert "with the delay and slew tables of this run" in capsys.readouterr().out


@pytest.mark.parametrize("change, named", [
    ("stale", "0ld0ld0ld0ld0ld0"), ("missing", "no "),
    ("settings", "under transient settings 20e-12/1e-4, the corner's are 20e-12/1e-5"),
    ("unnamed", "names no transient settings")])
@pytest.mark.parametrize("kind", ["--pulses-only", "--delays-only"])
def test_a_run_of_one_kind_needs_a_file_of_this_kit_and_settings(monkeypatch, tmp_path, capsys,
                                                                  change, named, kind):
    calls = fake_pool(monkeypatch)
    monkeypatch.setattr(worker, "_RUNNERS", {})
    out = tmp_path / "lib"
    (out / "typ_1p20V_25C").mkdir(parents=True)
    text = (ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib").read_text()
    digest = text.split("lutra kit digest ", 1)[1].split(";", 1)[0]
    edits = {"stale": (f"lutra kit digest {digest}", "lutra kit digest 0ld0ld0ld0ld0ld0"),
             "settings": ("; transient 20e-12/1e-5;", "; transient 20e-12/1e-4;"),
             "unnamed": ("; transient 20e-12/1e-5;", ";")}
    if change in edits:
        old, new = edits[change]
        assert old in text
        (out / "typ_1p20V_25C" / f"{CELL}.lib").write_text(text.replace(old, new, 1))
    args = ["characterise", CELL, kind, "--jobs", "1",
            "--build", str(tmp_path / "build"), "--out", str(out)]
    assert cli.main(args) == 2
    assert calls == []
    assert named in capsys.readouterr().err


def test_a_file_holds_the_values_of_one_set_of_settings():
    first = {"cell": "a", "settings": "20e-12/1e-5"}
    assert output.records_settings([first]) == "20e-12/1e-5"
    for records in ([first, {"cell": "b", "settings": "20e-12/1e-4"}],
                    [{"cell": "b", "settings": "20e-12/1e-4"}, first],
                    [first, {"cell": "b"}], [{"cell": "b"}, first], []):
        with pytest.raises(base.CharacterisationError, match="one set of transient settings"):
            output.records_settings(records)


@pytest.mark.parametrize("kind", ["interpolation", "bisection"])
def test_each_search_takes_its_own_criteria(monkeypatch, kind):
    made = []

    class Stop(Exception):
        pass

    def recorder(*args, **kwargs):
        made.append((args, kwargs))
        raise Stop

    monkeypatch.setattr(worker.search, "Interpolation", recorder)
    monkeypatch.setattr(worker.search, "Search", recorder)
    pulse_job = dict(pulse_result("CLK", "high", 0, 0, 0.1), cell=CELL, search=kind,
                     side=base._cell(CELL).pulse_side_states("CLK", "high")[0])
    setup_job = dict(search_result(0, 0, 0.1, 0), cell=CELL, search=kind)
    for job in (setup_job, pulse_job):
        with pytest.raises(Stop):
            worker.run_search(CTX, job)
    (setup_args, setup_kwargs), (pulse_args, pulse_kwargs) = made
    assert setup_kwargs == {"trend": True} and pulse_kwargs == {"trend": False}
    assert setup_args[-1] == worker.search.Limits()
    assert pulse_args[-1] == worker.pulse.LIMITS != worker.search.Limits()
    assert setup_args[-2] == pulse_args[-2] == "delay"


def test_an_unknown_search_is_refused(monkeypatch):
    calls = fake_pool(monkeypatch)
    with pytest.raises(base.CharacterisationError, match="unknown search"):
        schedule.run_all(CTX, [CELL], pins=["D"], search_kind="golden")
    assert calls == []


def test_a_failed_search_drops_the_rest_of_its_group(monkeypatch):
    calls = fake_pool(monkeypatch, failing=("setup_rising",))
    outcome = schedule.run_all(CTX, [CELL], pins=["D"], delay_points=[(0, 0)], jobs=2)
    searches = of_kind(calls, "search")
    assert sorted((job["table"], job["i"], job["j"]) for job in searches
                  if job["timing_type"] == "setup_rising") == [("fall_constraint", 0, 0),
                                                               ("rise_constraint", 0, 0)]
    assert len([job for job in searches if job["timing_type"] == "hold_rising"]) == 40
    assert len(outcome.searches) == 42


def test_run_all_reports_each_table_once(monkeypatch, capsys):
    fake_pool(monkeypatch, failing=("setup_rising",))
    schedule.run_all(CTX, [CELL], pins=["D"], delay_points=[(0, 0)], jobs=2)
    head = f"{CTX.corner} {CELL}"
    assert sorted(capsys.readouterr().err.splitlines()) == sorted([
        f"{head} D/setup_rising rise_constraint: 1 jobs, 12 simulations, 2 CPU s",
        f"{head} D/setup_rising fall_constraint: 1 jobs, 12 simulations, 2 CPU s",
        f"{head} D/hold_rising rise_constraint: 20 jobs, 240 simulations, 30 CPU s",
        f"{head} D/hold_rising fall_constraint: 20 jobs, 240 simulations, 30 CPU s",
        f"{head} Q delays all arcs: 4 jobs, 4 simulations, 1 CPU s",
        f"{head} Q_N delays all arcs: 4 jobs, 4 simulations, 1 CPU s",
        f"{head} CLK capacitance: 8 jobs, 16 simulations, 2 CPU s",
        f"{head} D capacitance: 8 jobs, 16 simulations, 2 CPU s",
        f"{head} RESET_B capacitance: 8 jobs, 16 simulations, 2 CPU s"])


# ---------------------------------------------------------------------------
# Capacitance job
# ---------------------------------------------------------------------------
SIDE = {"CLK": 0, "RESET_B": 1}
CAPACITANCE_JOB = dict(cell=CELL, pin="D", side=SIDE, stored=1)


class Pulses:
    """Source current of one pin, a flat-topped pulse of known charge inside each window."""

    def __init__(self, pin, windows, stop, charges):
        knots = [(0.0, 0.0)]
        for name, (start, end) in windows.items():
            width = end - start
            level = -charges[name] / (0.7 * width)
            knots += [(start + 0.1 * width, 0.0), (start + 0.2 * width, level),
                      (start + 0.8 * width, level), (start + 0.9 * width, 0.0)]
        knots.append((stop, 0.0))
        times, values = zip(*knots)
        self.time = np.union1d(np.linspace(0.0, stop, 2001), times)
        self.columns = {f"i(v{pin.lower()})": np.interp(self.time, times, values)}

    def __getitem__(self, name):
        return self.columns[name]


class FakeRunner:
    def __init__(self, data):
        self.data, self.count, self.calls = data, 0, []

    def run(self, kind, cell, vectors, stop, **fields):
        self.calls.append(dict(fields, kind=kind, cell=cell, vectors=vectors, stop=stop))
        self.count += 1
        return self.data


def fake_runner(monkeypatch, data):
    runner = FakeRunner(data)
    monkeypatch.setattr(worker, "_runner", lambda ctx: runner)
    return runner


def test_capacitance_from_the_charge_in_each_window(monkeypatch):
    _, windows, stop = delays.plan_capacitance(base._cell(CELL), ELEC, "D", SIDE, 1)
    charges = {"rise": 2.5e-15 * ELEC.vdd, "fall": 1.75e-15 * ELEC.vdd}
    runner = fake_runner(monkeypatch, Pulses("D", windows, stop, charges))

    result = worker.run_capacitance(CTX, CAPACITANCE_JOB)
    assert "error" not in result
    assert result["rise"] == pytest.approx(0.0025, rel=1e-9)
    assert result["fall"] == pytest.approx(0.00175, rel=1e-9)
    assert result["simulations"] == 1

    # what went to the runner
    [call] = runner.calls
    assert (call["kind"], call["cell"], call["pin"]) == ("capacitance", CELL, "D")
    assert call["stop"] == stop
    assert sorted(call["vectors"]) == ["i(vd)", "v(clk)", "v(d)", "v(q)", "v(q_n)", "v(reset_b)"]
    assert call["loads"].splitlines() == ["cq Q 0 1.000000e-15", "cq_n Q_N 0 1.000000e-15"]


def test_capacitance_from_too_few_samples_is_an_error(monkeypatch):
    _, windows, stop = delays.plan_capacitance(base._cell(CELL), ELEC, "D", SIDE, 1)
    data = Pulses("D", windows, stop, {"rise": 1e-15, "fall": 1e-15})
    data.time = np.array([0.0, stop])
    data.columns["i(vd)"] = np.zeros(2)
    fake_runner(monkeypatch, data)

    result = worker.run_capacitance(CTX, CAPACITANCE_JOB)
    assert result["error"].startswith("MethodError: too few points")
    assert "rise" not in result and result["simulations"] == 1


def test_simulate_passes_the_plan_to_the_runner(monkeypatch):
    cell = base._cell(CELL)
    waveforms, _, stop = delays.plan_capacitance(cell, ELEC, "CLK", {"D": 1, "RESET_B": 1}, 0)
    runner = fake_runner(monkeypatch, object())
    data = worker._simulate(CTX, "delay", cell, waveforms, stop, {"Q": 2e-15, "Q_N": 3e-15},
                            currents=["CLK"])
    assert data is runner.data
    [call] = runner.calls
    assert call["stop"] == stop
    assert (call["check"], call["pin"], call["related_pin"]) == ("delay", "", "")
    assert (call["corner"], call["vdd"]) == (CTX.corner, ELEC.vdd)
    assert call["sources"] == method.sources(waveforms, ELEC)
    assert "i(vclk)" in call["vectors"]
    assert call["loads"].splitlines() == ["cq Q 0 2.000000e-15", "cq_n Q_N 0 3.000000e-15"]


def test_simulate_needs_a_load_per_output(monkeypatch):
    cell = base._cell(CELL)
    waveforms, _, stop = delays.plan_capacitance(cell, ELEC, "CLK", {"D": 1, "RESET_B": 1}, 0)
    runner = fake_runner(monkeypatch, object())
    with pytest.raises(KeyError):
        worker._simulate(CTX, "delay", cell, waveforms, stop, {"Q": 2e-15})
    assert runner.calls == []


# ---------------------------------------------------------------------------
# Delay job
# ---------------------------------------------------------------------------
def test_a_delay_job_without_the_asynchronous_key_measures_the_asynchronous_arcs(monkeypatch):
    planned = []

    def evaluate(data, plan, elec):
        planned.append(plan)
        return []

    fake_runner(monkeypatch, None)
    monkeypatch.setattr(worker, "_simulate", lambda *args, **kwargs: None)
    monkeypatch.setattr(delays, "evaluate_delays", evaluate)
    side = delays.delay_side_states(base._cell(CELL))[0]
    job = dict(cell=CELL, output="Q", i=0, j=0, slew=grid.DELAY_GRID[0][0],
               load=grid.DELAY_GRID[1][0], side=side, side_index=0)

    result = worker.run_delay(CTX, job)
    assert "error" not in result
    [plan] = planned
    assert {measurement.arc for measurement in plan.measurements} == {"clock", "RESET_B"}


# ---------------------------------------------------------------------------
# Saved records
# ---------------------------------------------------------------------------
def saved(**extra):
    return dict(cell=CELL, corner=CTX.corner, constraints=[], left_out=[],
                stats={"searches": 3, "simulations_first": [12, 14, 9]}, **extra)


def test_saved_record_reads_back(tmp_path):
    rec = saved(constraint=base._cell(CELL).constraints[0])
    path = records.save_record(tmp_path, rec)
    assert path == tmp_path / "results" / CTX.corner / f"{CELL}.json"
    assert json.loads(path.read_text()) == dict(rec, constraint=asdict(rec["constraint"]))
    assert [entry.name for entry in path.parent.iterdir()] == [f"{CELL}.json"]


def test_unwritable_record_keeps_the_earlier_file(tmp_path):
    path = records.save_record(tmp_path, saved())
    before = path.read_text()
    with pytest.raises(TypeError):
        records.save_record(tmp_path, saved(extra={1, 2}))
    assert path.read_text() == before


def test_record_without_a_corner_is_refused(tmp_path):
    rec = saved()
    del rec["corner"]
    with pytest.raises(KeyError):
        records.save_record(tmp_path, rec)
    assert not (tmp_path / "results").exists()


def test_interrupted_save_keeps_the_earlier_file(tmp_path, monkeypatch):
    path = records.save_record(tmp_path, saved())
    before = path.read_text()
    write = Path.write_text

    def half(self, text, *args, **kwargs):
        write(self, text[:len(text) // 2], *args, **kwargs)
        raise OSError("no space left on device")

    monkeypatch.setattr(Path, "write_text", half)
    with pytest.raises(OSError, match="no space"):
        records.save_record(tmp_path, saved(wall=99.0))
    assert path.read_text() == before
    assert [entry.name for entry in path.parent.iterdir()] == [f"{CELL}.json"]


# ---------------------------------------------------------------------------
# Progress
# ---------------------------------------------------------------------------
SETUP_KEY = (CELL, "D/setup_rising", "rise_constraint")
DELAY_KEY = (CELL, "Q delays", "all arcs")


def test_progress_line_when_the_last_job_of_a_table_ends():
    stream = io.StringIO()
    bar = progress.Progress("typ", [SETUP_KEY, SETUP_KEY, SETUP_KEY, DELAY_KEY], "job",
                            stream=stream, terminal=False)
    bar.done(SETUP_KEY, {"simulations": 12, "cpu": 1.25})
    bar.done(DELAY_KEY, {"simulations": 3, "cpu": 2.0})
    delay_line = f"typ {CELL} Q delays all arcs: 1 jobs, 3 simulations, 2 CPU s\n"
    assert stream.getvalue() == delay_line

    # a dropped job counts toward the end of its table, not toward the sums
    bar.done(SETUP_KEY, None)
    assert stream.getvalue() == delay_line
    bar.done(SETUP_KEY, {"simulations": 8, "cpu": 2.0})
    assert stream.getvalue() == delay_line + \
        f"typ {CELL} D/setup_rising rise_constraint: 2 jobs, 20 simulations, 3 CPU s\n"

    with pytest.raises(base.CharacterisationError, match="outstanding"):
        bar.done(SETUP_KEY, {"simulations": 1, "cpu": 0.1})
    with pytest.raises(base.CharacterisationError, match="outstanding"):
        bar.done((CELL, "CLK", "capacitance"), {"simulations": 1, "cpu": 0.1})
    bar.close()


def test_progress_on_a_terminal_prints_no_table_lines():
    stream = io.StringIO()
    bar = progress.Progress("typ", [SETUP_KEY, DELAY_KEY], "job", stream=stream, terminal=True)
    bar.done(SETUP_KEY, {"simulations": 12, "cpu": 1.0})
    bar.done(DELAY_KEY, {"simulations": 3, "cpu": 1.0})
    bar.close()
    assert "simulations" not in stream.getvalue()


def test_progress_keys_group_side_states_and_points():
    searches = [dict(cell=CELL, pin="D", timing_type="setup_rising", table="rise_constraint",
                     when="", i=i, side_index=side) for i in (0, 4) for side in (0, 1)]
    assert {progress.progress_key("search", job) for job in searches} == {SETUP_KEY}
    assert progress.progress_key("search", dict(searches[0], when="RESET_B")) == \
        (CELL, "D/setup_rising[RESET_B]", "rise_constraint")
    assert progress.progress_key("delay", dict(cell=CELL, output="Q", i=3, side_index=2)) == \
        DELAY_KEY
    assert progress.progress_key("capacitance", dict(cell=CELL, pin="CLK", stored=1)) == \
        (CELL, "CLK", "capacitance")


def test_progress_key_refuses_an_unknown_kind_or_a_bare_job():
    with pytest.raises(base.CharacterisationError, match="unknown job kind"):
        progress.progress_key("leakage", dict(cell=CELL, pin="D"))
    with pytest.raises(KeyError):
        progress.progress_key("delay", dict(cell=CELL))


# ---------------------------------------------------------------------------
# A search run again on the fine step
# ---------------------------------------------------------------------------
class BatchRunner:
    def __init__(self):
        self.count = self.runs = self.hits = 0
        self.steps = []

    def run_many(self, kind, cell, vectors, items):
        self.steps += [item["max_step"] for item in items]
        self.options = getattr(self, "options", []) + [item["options"] for item in items]
        self.count += len(items)
        self.runs += 1
        return [None] * len(items)


def scripted_search(monkeypatch, outcomes):
    """Each search made takes the next outcome: a list of problems or an error."""
    runner = BatchRunner()
    monkeypatch.setattr(worker, "_runner", lambda ctx: runner)
    monkeypatch.setattr(worker.method, "evaluate", lambda *args: None)
    left = list(outcomes)
    runner.judged = []

    class Scripted:
        def __init__(self, sample, *args, **kwargs):
            self.sample, self.samples = sample, {}

        def run(self, prediction=None, gap=None, judged=(), value_only=False):
            runner.judged.append(list(judged))
            self.sample([0.1e-9])
            outcome = left.pop(0)
            if isinstance(outcome, Exception):
                raise outcome
            return worker.search.Result(value=0.1e-9, fail=0.09975e-9, passfail=0.09e-9,
                                        passfail_fail=0.089e-9, simulations=1, converged=True,
                                        monotonic=not outcome, problems=list(outcome), runs=1,
                                        flagged=[-0.42e-9] if outcome else [])

    monkeypatch.setattr(worker.search, "Interpolation", Scripted)
    return runner, left


def retried_job():
    job = dict(search_result(0, 0, None, 0), cell=CELL, search="interpolation")
    for key in ("value", "passfail", "samples", "good", "problems", "simulations", "runs", "cpu"):
        job.pop(key)
    return job


def test_a_search_that_fails_a_check_runs_again_whole_on_the_fine_step(monkeypatch):
    first = ["pushout passes at -420.00 ps, below the failing -419.75 ps"]
    runner, left = scripted_search(monkeypatch, [first, []])
    out = worker.run_search(CTX, retried_job())
    assert left == [] and runner.steps == ["20e-12", worker.FINE_STEP]
    assert out["good"] and out["problems"] == [] and out["value"] == pytest.approx(0.1)
    assert out["fine_step"] is True and out["problems_first"] == first
    assert out["simulations"] == 2
    # the margin that missed a check is judged again on the fine step
    assert runner.judged == [[], [-0.42e-9]]
    assert out["value_first"] == pytest.approx(0.1) and out["passfail_first"] == pytest.approx(0.09)


@pytest.mark.parametrize("step, rerun", [("7e-12", worker.FINE_STEP), ("1e-12", "1e-12")])
def test_every_deck_of_a_search_carries_the_corner_settings(monkeypatch, step, rerun):
    first = ["pushout passes at -420.00 ps, below the failing -419.75 ps"]
    runner, _ = scripted_search(monkeypatch, [first, []])
    ctx = dataclasses.replace(CTX, settings=settings.Settings(step, "3e-6"))
    worker.run_search(ctx, retried_job())
    # the rerun keeps the corner's reltol and is never coarser than its step
    assert runner.steps == [step, rerun]
    assert all("reltol=3e-6" in options for options in runner.options)


def test_a_search_that_passes_its_checks_is_not_run_again(monkeypatch):
    runner, left = scripted_search(monkeypatch, [[], ["never taken"]])
    out = worker.run_search(CTX, retried_job())
    assert left == [["never taken"]] and runner.steps == ["20e-12"]
    assert out["good"] and "fine_step" not in out


def test_a_fine_step_search_that_fails_again_keeps_its_own_problems(monkeypatch):
    runner, _ = scripted_search(monkeypatch, [["first"], ["second"]])
    out = worker.run_search(CTX, retried_job())
    assert not out["good"] and out["problems"] == ["second"]
    assert out["problems_first"] == ["first"] and runner.steps[-1] == worker.FINE_STEP
    group = records.record(CTX, CELL, schedule.Outcome([out], [], [], 0, 1), digest="0",
                           delays_too=False)
    assert group["left_out"] and "second" in group["left_out"][0]["reason"]


def test_a_fine_step_search_that_raises_is_an_error(monkeypatch):
    scripted_search(monkeypatch, [["first"], worker.search.SearchError("no failing margin")])
    out = worker.run_search(CTX, retried_job())
    assert out["error"] == "SearchError: no failing margin" and "value" not in out
    assert out["fine_step"] is True
