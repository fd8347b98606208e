# ---------------------------------------------------------------------------
# test_table_study.py  Pulse width and delay tables: own grids, study, unseen points
# ---------------------------------------------------------------------------
import json
from pathlib import Path

import pytest
from test_characterise import CTX, fake_pool

from lutra import cells, delays
from lutra.characterise import base, grid, records, schedule
from lutra.liberty import LibertyError, parser, tables
from lutra.proof import gridfile, interval, lookup, study, study_report, unseen

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_dfrbp_1"
OTHER = "sg13g2_dfrbpq_2"
LIB = ROOT / "lib" / CORNER

PULSE_KEY = grid.table_key(CELL, "CLK", "min_pulse_width", "rise_constraint")
DELAY_KEY = grid.delay_key(CELL, "Q", "CLK", "rising_edge", "cell_rise")


def grid_file(tmp_path, text):
    (tmp_path / f"{CORNER}.toml").write_text(text)
    return grid.load_grids(CORNER, tmp_path)


# ---------------------------------------------------------------------------
# Own grids of pulse width and delay tables
# ---------------------------------------------------------------------------
def test_pulse_and_delay_tables_read_their_own_grids(tmp_path):
    slews = list(grid.DELAY_GRID[0])
    loads = list(grid.DELAY_GRID[1])
    grids = grid_file(tmp_path, f'''
[table."{PULSE_KEY}"]
index_1 = {slews[:5] + [0.6] + slews[5:]}
added = []

[table."{DELAY_KEY}"]
index_1 = {slews}
index_2 = {loads[:1] + [0.003] + loads[1:3] + [0.01755] + loads[3:]}
added = []
''')
    assert grids[PULSE_KEY] == (slews[:5] + [0.6] + slews[5:], list(grid.PULSE_AXIS))
    assert grids[DELAY_KEY][1] == loads[:1] + [0.003] + loads[1:3] + [0.01755] + loads[3:]


@pytest.mark.parametrize("key, body, message", [
    (PULSE_KEY, "index_1 = [0.0186, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5074]\nindex_2 = [0.0]",
     "one-dimensional"),
    (PULSE_KEY, "index_1 = [0.0186, 0.05, 0.1, 0.2, 0.4, 1.5, 2.5074]", "drops"),
    (PULSE_KEY, "index_1 = [0.0186, 0.05, 0.1, 0.2, 0.4, 0.60001, 0.8, 1.5, 2.5074]", "finer"),
    (DELAY_KEY, "index_1 = [0.0186, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5074]\n"
                "index_2 = [0.001, 0.003001, 0.005, 0.0117, 0.0234, 0.05, 0.1, 0.18, 0.3]",
     "finer"),
    (DELAY_KEY, "index_1 = [0.0186, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5074]\n"
                "index_2 = [0.001, 0.005, 0.0117, 0.0234, 0.05, 0.1, 0.18, 0.3, 0.4]",
     "beyond"),
    (DELAY_KEY, "index_1 = [0.0186, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5074]", "index_2"),
    (grid.delay_key(CELL, "Q", "D", "rising_edge", "cell_rise"),
     "index_1 = [0.0186, 2.5074]\nindex_2 = [0.001, 0.3]", "names no table"),
])
def test_a_pulse_or_delay_grid_entry_that_is_wrong_fails(tmp_path, key, body, message):
    with pytest.raises(base.CharacterisationError, match=message):
        grid_file(tmp_path, f'[table."{key}"]\n{body}\nadded = []\n')


def test_load_axis_keeps_its_five_places_and_time_axes_their_four():
    assert grid.places_of(DELAY_KEY, 2) == 5
    assert grid.places_of(DELAY_KEY, 1) == 4
    assert grid.places_of(PULSE_KEY, 1) == 4
    assert grid.places_of(grid.table_key(CELL, "D", "setup_rising", "rise_constraint"), 2) == 4


def test_delay_points_of_an_output_are_the_union_of_its_tables_grids():
    cell = base._cell(CELL)
    slews, loads = (list(axis) for axis in grid.DELAY_GRID)
    grids = {DELAY_KEY: (slews[:1] + [0.0343] + slews[1:], loads),
             grid.delay_key(CELL, "Q", "RESET_B", "clear", "cell_fall"):
                 (slews, loads[:1] + [0.003] + loads[1:])}
    assert grid.delay_axes(cell, "Q", grids) == (slews[:1] + [0.0343] + slews[1:],
                                                  loads[:1] + [0.003] + loads[1:])
    assert grid.delay_axes(cell, "Q_N", grids) == (slews, loads)


# ---------------------------------------------------------------------------
# Jobs and records on own grids
# ---------------------------------------------------------------------------
def test_pulse_and_delay_jobs_run_on_the_refined_grids(monkeypatch):
    calls = fake_pool(monkeypatch)
    slews, loads = (list(axis) for axis in grid.DELAY_GRID)
    pulse_axis = slews[:5] + [0.6] + slews[5:]
    grids = {PULSE_KEY: (pulse_axis, list(grid.PULSE_AXIS)),
             DELAY_KEY: (slews, loads[:1] + [0.003] + loads[1:])}
    schedule.run_all(CTX, [CELL], grids=grids, constraints=False, capacitance=False, jobs=2)
    widths = {}
    for kind, job in calls:
        assert kind != "capacitance"
        if kind == "search":
            widths.setdefault(job["table"], set()).add(job["related_slew"])
            # the level alone sets a pulse's edges; no unread edge field rides along
            assert "edge" not in job and job["level"] in ("high", "low")
    assert widths["rise_constraint"] == set(pulse_axis)
    assert widths["fall_constraint"] == set(slews)
    points = {(job["output"], job["load"]) for kind, job in calls if kind == "delay"}
    assert ("Q", 0.003) in points and ("Q_N", 0.003) not in points
    # the sample's corners count from the end of the output's own points
    calls.clear()
    schedule.run_all(CTX, [CELL], grids=grids, constraints=False, pulses=False,
                     delay_points=[(0, 0), (-1, -1)], delay_outputs=["Q"], capacitance=False,
                     jobs=2)
    corners = {(job["slew"], job["load"]) for kind, job in calls if kind == "delay"}
    assert corners == {(slews[0], loads[0]), (slews[-1], loads[-1])}


def delay_result(slew, load, side_index, value, output="Q", error=None):
    found = [] if side_index else [
        {"arc": "clock", "output": output, "direction": "rise", "delay": value,
         "transition": value / 2},
        {"arc": "clock", "output": output, "direction": "fall", "delay": value + 0.01,
         "transition": value / 3}]
    found.append({"arc": "RESET_B", "output": output, "direction": "fall",
                  "delay": value + 0.1 * side_index, "transition": value})
    result = dict(cell=CELL, output=output, slew=slew, load=load, side_index=side_index,
                  found=found, simulations=1, cpu=0.1)
    if error:
        result = dict(cell=CELL, output=output, slew=slew, load=load, side_index=side_index,
                      error=error, simulations=1, cpu=0.1)
    return result


def delay_outcome(grids):
    outcome = schedule.Outcome()
    for output in ("Q", "Q_N"):
        slews, loads = grid.delay_axes(base._cell(CELL), output, grids)
        for x in slews:
            for y in loads:
                for side in range(4):
                    outcome.delays.append(delay_result(x, y, side, x + 10 * y, output))
    return outcome


def test_each_delay_table_is_written_on_its_own_grid():
    slews, loads = (list(axis) for axis in grid.DELAY_GRID)
    refined = (slews, loads[:1] + [0.003] + loads[1:])
    rec = records.record(CTX, CELL, delay_outcome({DELAY_KEY: refined}), digest="d",
                         grids={DELAY_KEY: refined})
    clock = next(d for d in rec["delays"] if d["pin"] == "Q" and d["related_pin"] == "CLK")
    assert clock["grids"]["cell_rise"] == refined
    assert clock["grids"]["cell_fall"] == (slews, loads)
    assert clock["cell_rise"][0][1] == round(slews[0] + 10 * 0.003, 4)
    assert len(clock["cell_fall"][0]) == len(loads)
    clear = next(d for d in rec["delays"] if d["timing_type"] == "clear")
    # the slowest of the four side states
    assert clear["cell_fall"][0][0] == round(slews[0] + 10 * loads[0] + 0.3, 4)
    assert rec["left_out"] == []


def test_a_missing_point_of_an_own_grid_leaves_the_arc_out():
    slews, loads = (list(axis) for axis in grid.DELAY_GRID)
    refined = (slews, loads[:1] + [0.003] + loads[1:])
    outcome = delay_outcome({})
    rec = records.record(CTX, CELL, outcome, digest="d", grids={DELAY_KEY: refined})
    assert [miss["group"] for miss in rec["left_out"]] == [f"{CELL}/Q/CLK/rising_edge"]
    assert "cell_rise" in rec["left_out"][0]["reason"]


# ---------------------------------------------------------------------------
# Pulse width study
# ---------------------------------------------------------------------------
def test_written_pulse_tables_of_a_committed_file():
    found = study.written_tables(LIB / f"{CELL}.lib", CELL, "pulse")
    names = sorted((t["pin"], t["level"], t["table"]) for t in found)
    assert names == [("CLK", "high", "rise_constraint"), ("CLK", "low", "fall_constraint"),
                     ("RESET_B", "low", "fall_constraint")]
    for table in found:
        assert table["index_2"] == list(grid.PULSE_AXIS)
        assert len(table["values"]) == len(table["index_1"])
        # only index_1 is halved
        assert {kind for _, _, kind in study.table_points(table)} == {"axis_1"}
        assert len(study.table_points(table)) == len(table["index_1"]) - 1


def test_pulse_study_jobs_carry_the_level_and_one_transition():
    found = [t for t in study.written_tables(LIB / f"{CELL}.lib", CELL, "pulse")
             if t["pin"] == "CLK" and t["level"] == "low"]
    jobs = study.study_jobs(found, {})
    table = found[0]
    assert len(jobs) == 2 * (len(table["index_1"]) - 1)
    for job in jobs:
        assert job["level"] == "low" and "edge" not in job and job["cls"] == "pulse"
        assert job["related_slew"] == job["constrained_slew"]
        assert job["prediction"] == pytest.approx(lookup.interpolate(
            table["index_1"], table["index_2"], table["values"], job["related_slew"], 0.0))


PULSE = dict(group="pulse", cell=CELL, pin="CLK", timing_type="min_pulse_width",
             table="rise_constraint", level="high", index_1=[0.1, 0.4, 1.2],
             index_2=list(grid.PULSE_AXIS), values=[[0.2], [0.3], [0.6]])


def additions(table, errors, error_ps=0.0):
    """Points that refinement adds where the direct values lie errors (ps) below the table."""
    done = {}
    for x, y, _ in study.table_points(table):
        value = lookup.interpolate(table["index_1"], table["index_2"], table["values"], x, y)
        done[study.point_key(table, x, y)] = value - errors.get((x, y), 0.0) / 1000
    run = {"name": "S", "done": done, "results": []}
    pieces = study.judge_pieces([table], run, 1000, error_ps)[study.key_of(table)]
    wanted = interval.splits(pieces)
    return sorted(wanted[1]), sorted(wanted[2])


def test_a_pulse_midpoint_just_past_two_ps_low_gains_a_point():
    assert additions(PULSE, {(0.25, 0.0): -2.01}) == ([0.25], [])
    assert additions(PULSE, {(0.25, 0.0): -1.99}) == ([], [])
    # reading high within the bound is the safe side and adds nothing
    assert additions(PULSE, {(0.25, 0.0): +3.5}) == ([], [])
    # 13 ps high against 5 % of the direct 237 ps misses the bound
    assert additions(PULSE, {(0.25, 0.0): +13.0}) == ([0.25], [])


# flat at 200 ps along index_1 on its first line, so the low rule's limit is
# least exactly at the midpoint: 5 % of 200 + x ps, halved, is x at 5.128 ps
SETUP = dict(PULSE, group="constraint", pin="D", timing_type="setup_rising",
             index_2=[0.1, 0.4], values=[[0.2, 0.21], [0.2, 0.22], [0.2, 0.23]])


def test_a_constraint_or_delay_midpoint_just_past_half_its_bound_low_gains_a_point():
    assert additions(SETUP, {(0.25, 0.1): -5.13}) == ([0.25], [])
    assert additions(SETUP, {(0.25, 0.1): -5.12}) == ([], [])
    assert additions(SETUP, {(0.25, 0.1): +5.13}) == ([], [])
    # near zero the floor binds: half of 2 ps, and the centre of a cell splits both
    small = dict(SETUP, values=[[0.02, 0.021], [0.02, 0.022], [0.02, 0.023]])
    assert additions(small, {(0.25, 0.25): -1.01}) == ([0.25], [0.25])
    assert additions(small, {(0.25, 0.25): -0.99}) == ([], [])
    assert additions(small, {(0.25, 0.1): +1.9}) == ([], [])
    delay = dict(small, group="delay", table="cell_rise", related_pin="CLK",
                 timing_type="rising_edge", pin="Q", index_2=[0.001, 0.0117])
    assert additions(delay, {(0.1, 0.00635): -1.01}) == ([], [0.00635])
    assert additions(delay, {(0.1, 0.00635): -0.99}) == ([], [])


def test_a_low_reading_needs_more_than_the_simulation_error_too():
    # a width 2.5 ps low passes the 2 ps rule, well within its 12.6 ps bound
    assert additions(PULSE, {(0.25, 0.0): -2.5}, error_ps=2.49) == ([0.25], [])
    assert additions(PULSE, {(0.25, 0.0): -2.5}, error_ps=2.51) == ([], [])


def test_a_pulse_study_refines_index_1_alone_and_the_grid_file_reads_back(tmp_path):
    slews = list(grid.DELAY_GRID[0])
    table = dict(PULSE, index_1=slews, values=[[0.1 * n] for n in range(len(slews))])
    pieces = [dict(kind="axis_1", line=0.0, low=0.4, high=0.8, middle=0.6, verdict=interval.Verdict(
        True, True, False, 0.5, -2.5, 5.0, (0.5,), 2.5))]
    judged = [(PULSE_KEY, True, table["index_1"], table["index_2"], pieces)]
    grids, _ = gridfile.refined_grids(judged, "S4", {})
    assert grids[PULSE_KEY]["index_2"] is None
    text = gridfile.grid_text(CORNER, grids, "lutra refine")
    assert "index_2" not in text.split(PULSE_KEY)[1]
    (tmp_path / f"{CORNER}.toml").write_text(text)
    assert grid.load_grids(CORNER, tmp_path)[PULSE_KEY] == (
        slews[:5] + [0.6] + slews[5:], list(grid.PULSE_AXIS))
    pieces = [dict(kind="axis_1", line=0.0, low=0.4, high=0.6, middle=0.5, verdict=interval.Verdict(
        True, True, False, 0.5, -2.1, 5.0, (0.5,), 2.1))]
    judged = [(PULSE_KEY, True, slews[:5] + [0.6] + slews[5:], table["index_2"], pieces)]
    again, _ = gridfile.refined_grids(judged, "S6",
                                      gridfile.read_grid_file(tmp_path / f"{CORNER}.toml"))
    assert again[PULSE_KEY]["index_1"] == slews[:5] + [0.5, 0.6] + slews[5:]
    assert [a["run"] for a in again[PULSE_KEY]["added"]] == ["S4", "S6"]


def test_judge_takes_the_simulation_error_off_the_bound():
    # the midpoint at 0.25 ns reads 25 ps, where the 2 ps floor binds: 1.6 ps
    # off passes 2 ps and misses 2 ps less 0.5 ps, on either side
    table = dict(PULSE, values=[[0.020], [0.030], [0.060]])
    key = study.point_key(table, 0.25, 0.0)
    other = study.point_key(table, 0.8, 0.0)
    for direct, error, meets in ((0.0234, 0.0, True), (0.0234, 0.5, False),
                                 (0.0266, 0.5, False), (0.0236, 0.5, True)):
        run = {"name": "S", "corner": CORNER, "done": {key: direct, other: 0.045},
               "results": []}
        rows = [r for r in study.judge([table], run, 1000, error) if r["key"] == key]
        assert rows[0]["meets"] is meets, (direct, error)


def test_pulse_report_lists_every_midpoint_with_its_sign():
    table = dict(PULSE)
    key = study.point_key
    done = {key(table, 0.25, 0.0): 0.2530, key(table, 0.8, 0.0): 0.4480}
    run = {"name": "S4", "corner": CORNER, "group": "pulse", "search": "interpolation",
           "reused": [], "done": done, "results": [], "searches": 0, "simulations": 0,
           "cpu": 0.0, "wall": 0.0, "workers": 1}
    rows = study.judge([table], run, 1000, 0.0)
    # 250 ps and 450 ps by hand against 253 ps and 448 ps direct
    assert [round(r["error_ps"], 6) for r in rows] == [-3.0, 2.0]
    pieces = study.judge_pieces([table], run, 1000, 0.0)
    text = study_report.report_text(run, [table], rows, pieces, "lutra study", "lib", 0.0)
    assert "1 pieces within the bound gain a point" in text
    # the worst share lies left of the midpoint, where the width and its bound are smaller
    assert f"| {PULSE_KEY} | axis 1 at 0 | 0.1 | 0.4 | no | -2.95 | 12.34 | 0.2313 ns | low |" \
        in text
    assert "from -3.00 ps to +2.00 ps" in text
    assert "| 0.25 | axis 1 | 250.00 | 253.00 | -3.00 |" in text


# ---------------------------------------------------------------------------
# Delay table study
# ---------------------------------------------------------------------------
def test_written_delay_tables_of_a_committed_file():
    found = study.written_tables(LIB / f"{CELL}.lib", CELL, "delay")
    keys = {study.key_of(t) for t in found}
    assert DELAY_KEY in keys
    assert grid.delay_key(CELL, "Q", "RESET_B", "clear", "fall_transition") in keys
    assert grid.delay_key(CELL, "Q", "RESET_B", "clear", "cell_rise") not in keys
    clear = next(t for t in found if t["timing_type"] == "clear" and t["table"] == "cell_fall")
    assert (clear["source"], clear["direction"], clear["measure"]) == ("RESET_B", "fall", "delay")


def test_load_midpoints_keep_five_places():
    table = next(t for t in study.written_tables(LIB / f"{CELL}.lib", CELL, "delay"))
    loads = {y for _, y, kind in study.table_points(table) if kind == "axis_2"}
    assert 0.00835 in loads and 0.003 in loads


def test_delay_jobs_run_each_point_of_an_output_once():
    found = study.written_tables(LIB / f"{OTHER}.lib", OTHER, "delay")
    jobs = study.delay_jobs(found, {})
    states = len(delays.delay_side_states(cells.load(OTHER)))
    points = {(job["slew"], job["load"]) for job in jobs}
    assert len(points) == 15 * 15 - 8 * 8
    assert len(jobs) == len(points) * states
    # a point that every table of the output holds from an earlier run is not run again
    x, y = sorted(points)[0]
    done = {study.point_key(table, x, y): 0.1 for table in found}
    assert (x, y) not in {(j["slew"], j["load"]) for j in study.delay_jobs(found, done)}
    done.pop(next(iter(done)))
    assert (x, y) in {(j["slew"], j["load"]) for j in study.delay_jobs(found, done)}


def clock_tables():
    return [t for t in study.written_tables(LIB / f"{CELL}.lib", CELL, "delay")
            if t["pin"] == "Q"]


def test_delay_values_take_the_largest_side_state_in_both_orders():
    tables_q = clock_tables()
    clear = next(t for t in tables_q if t["timing_type"] == "clear" and
                 t["table"] == "cell_fall")
    for order in ((0, 1, 2, 3), (3, 2, 1, 0)):
        results = [delay_result(0.03, 0.003, side, 0.2) for side in order]
        values = study.delay_values(tables_q, results)
        assert values[study.point_key(clear, 0.03, 0.003)] == pytest.approx(0.5)
        rise = next(t for t in tables_q if t["table"] == "cell_rise")
        assert values[study.point_key(rise, 0.03, 0.003)] == pytest.approx(0.2)
        fall_slew = next(t for t in tables_q if t["table"] == "fall_transition"
                         and t["timing_type"] == "rising_edge")
        assert values[study.point_key(fall_slew, 0.03, 0.003)] == pytest.approx(0.2 / 3)


def test_a_failed_delay_simulation_or_an_arc_without_a_value_is_none():
    tables_q = clock_tables()
    results = [delay_result(0.03, 0.003, side, 0.2) for side in range(4)]
    results[2] = delay_result(0.03, 0.003, 2, 0.2, error="SimulationError: ngspice exited 1")
    values = study.delay_values(tables_q, results)
    assert all(value is None for value in values.values())
    # the clock arc is measured under the first side state alone
    results = [delay_result(0.03, 0.003, side, 0.2) for side in (1, 2, 3)]
    values = study.delay_values(tables_q, results)
    rise = next(t for t in tables_q if t["table"] == "cell_rise")
    assert values[study.point_key(rise, 0.03, 0.003)] is None


def test_delay_judge_and_refinement_split_the_load_axis():
    table = dict(group="delay", cell=CELL, pin="Q", related_pin="CLK",
                 timing_type="rising_edge", table="cell_rise", source="clock",
                 direction="rise", measure="delay", index_1=[0.1, 0.4, 1.2],
                 index_2=[0.001, 0.005, 0.0117], values=[[0.01, 0.02, 0.04],
                                                          [0.012, 0.025, 0.05],
                                                          [0.02, 0.03, 0.07]])
    points = study.table_points(table)
    done = {study.point_key(table, x, y): lookup.interpolate(
        table["index_1"], table["index_2"], table["values"], x, y) for x, y, _ in points}
    # the table reads 30 ps there; 2.01 ps above a direct run of 27.99 ps misses 2 ps
    miss = study.point_key(table, 0.1, 0.00835)
    assert done[miss] == pytest.approx(0.03)
    done[miss] -= 0.00201
    run = {"name": "S5", "group": "delay", "done": done, "results": []}
    rows = study.judge([table], run, 1000, 0.0)
    assert [(r["related"], r["constrained"]) for r in rows if not r["meets"]] == [(0.1, 0.00835)]
    pieces = study.judge_pieces([table], run, 1000, 0.0)[study.key_of(table)]
    assert interval.splits(pieces)[1] == {} and list(interval.splits(pieces)[2]) == [0.00835]
    done[miss] += 0.00002
    assert all(r["meets"] for r in study.judge([table], run, 1000, 0.0))
    judged = [(study.key_of(table), False, table["index_1"], table["index_2"], pieces)]
    text = gridfile.grid_text(CORNER, gridfile.refined_grids(judged, "S5", {})[0],
                              "lutra refine")
    assert "index_2 = [0.001, 0.005, 0.00835, 0.0117]" in text


def test_a_study_of_two_group_kinds_at_once_fails():
    found = study.written_tables(LIB / f"{CELL}.lib", CELL, "pulse") + \
        study.written_tables(LIB / f"{CELL}.lib", CELL, "delay")
    with pytest.raises(study.StudyError, match="one group kind"):
        study.kind_of(found)
    with pytest.raises(study.StudyError, match="unknown table group"):
        study.written_tables(LIB / f"{CELL}.lib", CELL, "power")


# ---------------------------------------------------------------------------
# Pulse width points of the unseen-points gate
# ---------------------------------------------------------------------------
def pulse_point(**change):
    point = dict(cell=CELL, pin="CLK", timing_type="min_pulse_width", table="rise_constraint",
                 transition=0.6271, where="inside")
    point.update(change)
    return point


def point_file(tmp_path, entries):
    lines = []
    for entry in entries:
        lines.append(f"[[{CORNER}.point]]")
        for key, value in entry.items():
            lines.append(f"{key} = {value!r}".replace("'", '"'))
        lines.append("")
    path = tmp_path / "points.toml"
    path.write_text("\n".join(lines))
    return path


def test_a_pulse_point_reads_with_its_one_transition(tmp_path):
    points = unseen.load_points(point_file(tmp_path, [pulse_point()]), CORNER)
    assert points[0].width and points[0].related == points[0].constrained == 0.6271
    assert points[0].name.endswith("rise_constraint at (0.6271)")


@pytest.mark.parametrize("change", [
    {"transition": "0.6271"}, {"transition": True}, {"related": 0.6271},
    {"table": "cell_rise"}, {"where": "middle"},
])
def test_a_garbled_pulse_point_fails(tmp_path, change):
    with pytest.raises(unseen.UnseenError):
        unseen.load_points(point_file(tmp_path, [pulse_point(**change)]), CORNER)


def test_a_pulse_point_without_its_transition_fails(tmp_path):
    entry = pulse_point()
    entry.pop("transition")
    with pytest.raises(unseen.UnseenError, match="keys"):
        unseen.load_points(point_file(tmp_path, [entry]), CORNER)


def committed(cell=CELL):
    return parser.parse_file(LIB / f"{cell}.lib")


def test_pulse_jobs_start_from_the_interpolated_width(tmp_path):
    library = committed()
    point = unseen.load_points(point_file(tmp_path, [pulse_point()]), CORNER)[0]
    jobs = unseen.jobs_for(library, [point], "committed")
    states = cells.load(CELL).pulse_side_states("CLK", "high")
    assert [job["side"] for job in jobs] == states
    timing = next(t for t in library.find("cell", CELL).find("pin", "CLK").groups("timing")
                  if t.attr("timing_type") == "min_pulse_width")
    table = tables.table(timing.find("rise_constraint"), tables.templates(library))
    axis, values = table.axis(1), table.values()[0]
    k = max(n for n, x in enumerate(axis) if x < 0.6271)
    by_hand = values[k] + (values[k + 1] - values[k]) * (0.6271 - axis[k]) / (axis[k + 1] - axis[k])
    assert all(job["prediction"] == pytest.approx(by_hand) for job in jobs)
    assert {tuple(job["arcs"]) for job in jobs} == {(timing.where("committed"),)}


@pytest.mark.parametrize("transition, where", [
    (0.8, "inside"), (3.0, "last interval"), (2.3311, "inside"), (0.6271, "last interval"),
])
def test_a_pulse_point_on_the_grid_outside_it_or_misplaced_fails(tmp_path, transition, where):
    point = unseen.load_points(point_file(tmp_path, [pulse_point(transition=transition,
                                                                 where=where)]), CORNER)[0]
    with pytest.raises(unseen.UnseenError):
        unseen.jobs_for(committed(), [point], "committed")


def test_pulse_coverage_needs_both_places_of_each_kind_and_both_cells(tmp_path):
    library = committed()
    full = [pulse_point(pin=pin, table=table, transition=x, where=where)
            for pin, table in (("CLK", "rise_constraint"), ("CLK", "fall_constraint"),
                               ("RESET_B", "fall_constraint"))
            for x, where in ((0.6271, "inside"), (2.3311, "last interval"))]
    points = unseen.load_points(point_file(tmp_path, full), CORNER)
    unseen.pulse_coverage(library, points, "one")
    with pytest.raises(unseen.UnseenError, match="low pulse width point of RESET_B in the last"):
        unseen.pulse_coverage(library, points[:-1], "one")
    # a second cell with pulse widths and no point of its own is not probed
    merged = parser.parse_file(LIB / f"{OTHER}.lib")
    merged_text = (LIB / f"{CELL}.lib").read_text()
    other_cell = (LIB / f"{OTHER}.lib").read_text()
    start = other_cell.index(f"  cell ({OTHER})")
    body = other_cell[start:other_cell.rindex("}")]
    both = parser.parse(merged_text[:merged_text.rindex("}")] + body + "}\n", "both")
    assert merged.find("cell", OTHER) is not None
    with pytest.raises(unseen.UnseenError, match=f"probes {OTHER}"):
        unseen.pulse_coverage(both, points, "both")


# ---------------------------------------------------------------------------
# One-dimensional lookup
# ---------------------------------------------------------------------------
PULSE_LIBRARY = """library (x) {
  lu_table_template (w) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.1, 0.4, 1.2");
  }
  cell (c) {
    pin (CLK) {
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (w) {
          values ("0.2, 0.5, 0.6");
        }
      }
    }
  }
}
"""


def pulse_table(text=PULSE_LIBRARY):
    library = parser.parse(text, "x")
    timing = library.find("cell", "c").find("pin", "CLK").groups("timing")[0]
    return tables.table(timing.find("rise_constraint"), tables.templates(library))


def test_pulse_lookup_inside_in_the_last_interval_and_beyond():
    table = pulse_table()
    # 0.25 is halfway between 0.1 and 0.4
    assert lookup.pulse_value(table, 0.25) == pytest.approx(0.35)
    # 0.9 is 5/8 of the way from 0.4 to 1.2
    assert lookup.pulse_value(table, 0.9) == pytest.approx(0.5 + 0.625 * 0.1)
    assert lookup.pulse_value(table, 2.0) == pytest.approx(0.7)
    assert lookup.pulse_value(table, 0.4) == pytest.approx(0.5)


def test_pulse_lookup_of_a_table_on_other_variables_fails():
    with pytest.raises(LibertyError):
        lookup.pulse_value(pulse_table(PULSE_LIBRARY.replace("constrained_pin_transition",
                                                             "related_pin_transition")), 0.25)


# ---------------------------------------------------------------------------
# Review cases: coverage through the gate, variables, grid file, narrow intervals
# ---------------------------------------------------------------------------
def merged_library():
    """Both committed cells in one library, as the gate reads the merged file."""
    first = (LIB / f"{CELL}.lib").read_text()
    second = (LIB / f"{OTHER}.lib").read_text()
    body = second[second.index(f"  cell ({OTHER})"):second.rindex("}")]
    return parser.parse(first[:first.rindex("}")] + body + "}\n", "merged")


def gate_points():
    return unseen.load_points(ROOT / "signoff" / "unseen_points.toml", CORNER)


def test_the_gate_list_covers_the_merged_library():
    unseen.coverage(merged_library(), gate_points(), "merged")


def test_the_gate_refuses_a_list_without_its_pulse_points():
    points = [p for p in gate_points() if not p.width]
    with pytest.raises(unseen.UnseenError, match="pulse width point"):
        unseen.coverage(merged_library(), points, "merged")


def test_clk_high_points_do_not_stand_in_for_clk_low():
    points = [p for p in gate_points()
              if not (p.width and p.pin == "CLK" and p.table == "fall_constraint")]
    with pytest.raises(unseen.UnseenError, match="low pulse width point of CLK"):
        unseen.coverage(merged_library(), points, "merged")


@pytest.mark.parametrize("group, old, new", [
    ("pulse", "variable_1 : constrained_pin_transition;", "variable_1 : related_pin_transition;"),
    ("delay", "variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;"),
])
def test_a_table_on_other_variables_is_refused_by_the_study(tmp_path, group, old, new):
    text = (LIB / f"{CELL}.lib").read_text()
    assert old in text
    path = tmp_path / f"{CELL}.lib"
    path.write_text(text.replace(old, new))
    with pytest.raises(study.StudyError, match="variables"):
        study.written_tables(path, CELL, group)


def test_a_delay_table_missing_from_its_arc_is_refused_by_the_study(tmp_path):
    text = (LIB / f"{CELL}.lib").read_text()
    start = text.index("fall_transition (lutra_delay)", text.index("timing_type : clear"))
    end = text.index("}", start) + 1
    path = tmp_path / f"{CELL}.lib"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(study.StudyError, match="has no fall_transition"):
        study.written_tables(path, CELL, "delay")


@pytest.mark.parametrize("text, message", [
    # a clear arc writes no rise tables, so it has no grid of one
    (f'[table."{grid.delay_key(CELL, "Q", "RESET_B", "clear", "cell_rise")}"]\n'
     'index_1 = [0.0186, 2.5074]\nindex_2 = [0.001, 0.3]\nadded = []\n', "names no table"),
    (f'[table."{PULSE_KEY}"]\nindex_1 = [0.0186, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5074]\n'
     'index2 = [0.0]\nadded = []\n', "keys other than"),
    (f'[table."{PULSE_KEY}"]\nindex_1 = [0.0186, 0.05, 0.1, 0.2, nan, 0.4, 0.8, 1.5, 2.5074]\n'
     'added = []\n', "finite"),
    (f'[tables."{PULSE_KEY}"]\nindex_1 = [0.0186, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5074]\n'
     'added = []\n', "unknown section"),
])
def test_a_grid_file_with_stray_or_garbled_entries_fails(tmp_path, text, message):
    with pytest.raises(base.CharacterisationError, match=message):
        grid_file(tmp_path, text)


def test_an_interval_at_the_resolution_has_no_midpoint():
    # 0.1 ps apart: no point of the written resolution lies between
    assert study.midpoints([0.6, 0.6001, 0.8]) == [0.7001]
    assert study.midpoints([0.6, 0.6002]) == [0.6001]
    assert study.midpoints([0.001, 0.00101], 5) == []
    table = dict(PULSE, index_1=[0.6, 0.6001, 0.8], values=[[0.3], [0.3], [0.4]])
    assert [x for x, _, _ in study.table_points(table)] == [0.7001]


def test_delay_report_gives_the_signed_errors_and_the_pieces_that_read_low():
    table = dict(group="delay", cell=CELL, pin="Q", related_pin="CLK",
                 timing_type="rising_edge", table="cell_rise", source="clock",
                 direction="rise", measure="delay", index_1=[0.1, 0.4],
                 index_2=[0.001, 0.005], values=[[0.1, 0.2], [0.12, 0.25]])
    done, offsets = {}, []
    for (x, y, _), share in zip(study.table_points(table), (0.01, -0.01, None, 0.0, 0.0)):
        # direct minus table: 0.01 ps past and short of half the bound low, 1 ps high, equal
        value = lookup.interpolate(table["index_1"], table["index_2"], table["values"], x, y)
        # low by o at a bound of 5 % of value + o reads half the bound when o = value / 39
        offset = -0.001 if share is None else (value / 39 + share * 1e-3 if share else 0.0)
        offsets.append(offset)
        done[study.point_key(table, x, y)] = value + offset
    run = {"name": "S5", "corner": CORNER, "group": "delay", "search": "direct simulation",
           "reused": [], "done": done, "results": [], "searches": 0, "simulations": 0,
           "cpu": 0.0, "wall": 0.0, "workers": 1}
    rows = study.judge([table], run, 1000, 0.0)
    pieces = study.judge_pieces([table], run, 1000, 0.0)
    text = study_report.report_text(run, [table], rows, pieces, "lutra study", "lib", 0.0)
    assert f"| {study.key_of(table)} | 5 | {-max(offsets) * 1000:+.2f} | +1.00 |" in text
    assert "pieces within the bound gain a point" in text


def test_signed_ranges_by_kind_take_the_lowest_and_highest_in_both_orders():
    setup = dict(PULSE, group="constraint", pin="D", timing_type="setup_rising",
                 index_2=[0.1, 0.4])
    key = study.key_of(setup)
    width_key = study.key_of(PULSE)

    def row(table, error_ps, bound_ps=2.0):
        return dict(table=table, error_ps=error_ps, bound_ps=bound_ps, kind="axis_1",
                    related=0.25, constrained=0.0, meets=True)

    rows = [row(key, -1.5), row(key, +0.7), row(key, None), row(width_key, -2.5),
            row(width_key, -1.5)]
    for order in (rows, rows[::-1]):
        ranges = study_report.signed_ranges([setup, PULSE], order)
        assert ranges["setup_rising rise_constraint"] == (-1.5, +0.7, 2)
        assert ranges["min_pulse_width high"] == (-2.5, -1.5, 2)


def test_a_run_of_other_settings_is_refused(tmp_path):
    from lutra.characterise import settings
    chosen = settings.CHOSEN[CORNER]
    ctx = base.Context(CORNER, str(tmp_path), None, 1e-9, 1e-12, chosen)
    folder = tmp_path / study.STUDY / CORNER
    folder.mkdir(parents=True)
    table = dict(PULSE)
    own = {"max_step": chosen.max_step, "reltol": chosen.reltol}
    for name, recorded in (("OLD", None), ("OTHER", dict(own, reltol="1e-4")),
                           ("SAME", own)):
        run = {"name": name, "corner": CORNER, "group": "pulse", "done": {}, "results": []}
        if recorded is not None:
            run["settings"] = recorded
        (folder / f"{name}.json").write_text(json.dumps(run))
    assert study.run_study(ctx, [table], "SAME")["name"] == "SAME"
    for name in ("OLD", "OTHER"):
        with pytest.raises(study.StudyError, match="settings"):
            study.run_study(ctx, [table], name)
        with pytest.raises(study.StudyError, match="settings"):
            study.run_study(ctx, [table], "NEW", reuse=[name])


@pytest.mark.parametrize("value_only, search, expected", [
    (True, "interpolation", True), (False, "interpolation", False), (True, "bisection", False)])
def test_study_searches_stop_at_the_value_unless_the_whole_search_is_asked(
        monkeypatch, tmp_path, value_only, search, expected):
    calls = fake_pool(monkeypatch)
    ctx = base.Context(CORNER, str(tmp_path), CTX.elec, 1e-9, 1e-12, CTX.settings)
    table = next(t for t in study.written_tables(LIB / f"{CELL}.lib", CELL, "pulse")
                 if study.key_of(t) == PULSE_KEY)
    run = study.run_study(ctx, [table], "VALUE", search_kind=search, value_only=value_only,
                          jobs=2)
    searched = [job for kind, job in calls if kind == "search"]
    assert searched and all(job["value_only"] is expected for job in searched)
    assert run["value_only"] is expected
    text = study_report.report_text(run, [table], study.judge([table], run, 1e3, 0.5), {},
                                    "lutra study", "lib", 0.5)
    assert ("the pushout value alone" in text) is expected


def test_a_value_alone_of_a_bisection_is_refused():
    from lutra.characterise import worker
    job = {"cell": CELL, "pin": "D", "timing_type": "setup_rising", "search": "bisection",
           "value_only": True}
    with pytest.raises(base.CharacterisationError, match="no value-only form"):
        worker.run_search(CTX, job)
    with pytest.raises(base.CharacterisationError, match="unknown search"):
        worker.run_search(CTX, dict(job, search="nosearch"))
