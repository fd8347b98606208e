# ---------------------------------------------------------------------------
# test_proof.py  STA lookup, unseen-points gate and grid study
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from lutra import cli
from lutra.characterise import base, grid, output, schedule, settings
from lutra.liberty import LibertyError, parse, parser, tables, write
from lutra.proof import gridfile, interval, lookup, study, unseen

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_dfrbp_1"

# corners all differ, and neither axis is even
INDEX_1 = [0.1, 0.4, 1.2]
INDEX_2 = [0.2, 1.0]
ROWS = [[10.0, 30.0],
        [20.0, 70.0],
        [50.0, 90.0]]


def by_hand(x, y):
    """Bilinear value worked out cell by cell."""
    i = 0 if x < 0.4 else 1
    x0, x1 = INDEX_1[i], INDEX_1[i + 1]
    u = (x - x0) / (x1 - x0)
    v = (y - 0.2) / 0.8
    low = ROWS[i][0] + u * (ROWS[i + 1][0] - ROWS[i][0])
    high = ROWS[i][1] + u * (ROWS[i + 1][1] - ROWS[i][1])
    return low + v * (high - low)


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------
def test_grid_points_return_their_values():
    for a, x in enumerate(INDEX_1):
        for b, y in enumerate(INDEX_2):
            assert lookup.interpolate(INDEX_1, INDEX_2, ROWS, x, y) == pytest.approx(ROWS[a][b])


def test_off_grid_in_both_axes():
    # x = 0.25 and y = 0.6 are halfway: (10 + 20 + 30 + 70) / 4
    assert lookup.interpolate(INDEX_1, INDEX_2, ROWS, 0.25, 0.6) == pytest.approx(32.5)
    assert lookup.interpolate(INDEX_1, INDEX_2, ROWS, 0.31, 0.47) == \
        pytest.approx(by_hand(0.31, 0.47))


def test_last_interval_of_both_axes():
    value = lookup.interpolate(INDEX_1, INDEX_2, ROWS, 1.0, 0.9)
    assert value == pytest.approx(by_hand(1.0, 0.9))
    # 0.75 of the way in x and 0.875 in y
    assert value == pytest.approx((0.25 * 0.125 * 20 + 0.75 * 0.125 * 50
                                   + 0.25 * 0.875 * 70 + 0.75 * 0.875 * 90))


def test_beyond_the_table_extrapolates_from_the_end_intervals():
    # OpenSTA extends the last interval's slope
    assert lookup.interpolate(INDEX_1, INDEX_2, ROWS, 2.0, 0.2) == pytest.approx(80.0)
    assert lookup.interpolate(INDEX_1, INDEX_2, ROWS, 0.1, 0.0) == pytest.approx(5.0)


def test_shape_mismatch_fails():
    with pytest.raises(LibertyError):
        lookup.interpolate(INDEX_1, INDEX_2, ROWS[:2], 0.2, 0.5)


# ---------------------------------------------------------------------------
# Tables read by variable name
# ---------------------------------------------------------------------------
TEMPLATE = """library (x) {{
  lu_table_template (t) {{
    variable_1 : {first};
    variable_2 : {second};
    index_1 ("1, 2");
    index_2 ("1, 2");
  }}
  cell (c) {{
    pin (D) {{
      direction : input;
{timings}
    }}
    pin (CLK) {{
      direction : input;
    }}
  }}
}}
"""

TIMING = """      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
{when}        rise_constraint (t) {{
          index_1 ("{index_1}");
          index_2 ("{index_2}");
          values ({rows});
        }}
      }}"""


def timing(index_1, index_2, rows, when=""):
    when_line = f'        when : "{when}";\n' if when else ""
    return TIMING.format(when=when_line, index_1=", ".join(map(str, index_1)),
                         index_2=", ".join(map(str, index_2)),
                         rows=", ".join('"' + ", ".join(map(str, r)) + '"' for r in rows))


def library(*timings, first=lookup.RELATED, second=lookup.CONSTRAINED):
    return parse(TEMPLATE.format(first=first, second=second, timings="\n".join(timings)))


def probe(side=None, related=0.31, constrained=0.47):
    return lookup.Probe("c", "D", "CLK", "setup_rising", "rise_constraint", side or {},
                        related, constrained)


def test_sta_value_of_one_arc():
    lib = library(timing(INDEX_1, INDEX_2, ROWS))
    assert lookup.sta_value(lib, probe()) == pytest.approx(by_hand(0.31, 0.47))


def test_axes_follow_the_variable_names():
    transposed = [list(column) for column in zip(*ROWS)]
    lib = library(timing(INDEX_2, INDEX_1, transposed),
                  first=lookup.CONSTRAINED, second=lookup.RELATED)
    assert lookup.sta_value(lib, probe()) == pytest.approx(by_hand(0.31, 0.47))


def test_exchanged_axes_under_the_related_first_template_move_the_value():
    transposed = [list(column) for column in zip(*ROWS)]
    lib = library(timing(INDEX_2, INDEX_1, transposed))
    moved = lookup.sta_value(lib, probe(related=1.0, constrained=0.3))
    assert abs(moved - by_hand(1.0, 0.3)) > 5


def test_largest_applicable_arc_in_both_orders():
    low = timing(INDEX_1, INDEX_2, ROWS, when="SE")
    high = timing(INDEX_1, INDEX_2, [[v + 7 for v in row] for row in ROWS], when="!SE")
    for order in ((low, high), (high, low)):
        lib = library(*order)
        base = by_hand(0.31, 0.47)
        assert lookup.sta_value(lib, probe({"SE": 1})) == pytest.approx(base)
        assert lookup.sta_value(lib, probe({"SE": 0})) == pytest.approx(base + 7)


def test_arc_without_when_always_applies_and_the_largest_wins():
    plain = timing(INDEX_1, INDEX_2, [[v + 3 for v in row] for row in ROWS])
    gated = timing(INDEX_1, INDEX_2, ROWS, when="SE")
    for order in ((plain, gated), (gated, plain)):
        lib = library(*order)
        assert lookup.sta_value(lib, probe({"SE": 1})) == pytest.approx(by_hand(0.31, 0.47) + 3)


def test_when_naming_an_unset_pin_fails():
    lib = library(timing(INDEX_1, INDEX_2, ROWS, when="SE"))
    with pytest.raises(lookup.LookupFailure):
        lookup.sta_value(lib, probe({}))


def test_no_applicable_arc_fails():
    lib = library(timing(INDEX_1, INDEX_2, ROWS, when="SE"))
    with pytest.raises(lookup.LookupFailure):
        lookup.sta_value(lib, probe({"SE": 0}))


def test_template_with_other_variables_fails():
    lib = library(timing(INDEX_1, INDEX_2, ROWS), second="total_output_net_capacitance")
    with pytest.raises(lookup.LookupFailure):
        lookup.sta_value(lib, probe())


# ---------------------------------------------------------------------------
# Unseen-points bound
# ---------------------------------------------------------------------------
def test_two_ps_bound_just_past_and_inside():
    assert lookup.within(12.0 + 1.99, 12.0, 0.0)
    assert not lookup.within(12.0 + 2.01, 12.0, 0.0)
    assert not lookup.within(12.0 - 2.01, 12.0, 0.0)


def test_simulation_error_comes_off_the_bound():
    assert lookup.within(12.0 + 1.49, 12.0, 0.5)
    assert not lookup.within(12.0 + 1.51, 12.0, 0.5)
    assert not lookup.within(12.0 - 1.51, 12.0, 0.5)
    assert lookup.within(300.0 - 14.49, 300.0, 0.5)
    assert not lookup.within(300.0 - 14.51, 300.0, 0.5)
    with pytest.raises(lookup.LookupFailure):
        lookup.within(12.0, 12.0, -0.1)


def test_five_percent_bound_just_past_and_inside():
    assert lookup.bound_ps(-300.0) == pytest.approx(15.0)
    assert lookup.within(300.0 + 14.9, 300.0, 0.0)
    assert not lookup.within(300.0 + 15.1, 300.0, 0.0)
    assert not lookup.within(-300.0 - 15.1, -300.0, 0.0)


def result(number, value, prediction, side_index=0, **extra):
    out = dict(number=number, side={"RESET_B": 1}, side_index=side_index, value=value,
               prediction=prediction, good=True, problems=[], simulations=20)
    out.update(extra)
    return out


POINTS = [unseen.Point(CELL, "D", "setup_rising", "rise_constraint", 0.2713, 0.6271, "inside"),
          unseen.Point(CELL, "D", "hold_rising", "rise_constraint", 2.3311, 2.2419,
                       "last interval")]


def test_verdict_passes_inside_and_misses_past_the_bound():
    # 2 ps binds at 20 ps, 5 % at 300 ps
    rows, misses = unseen.verdict([result(0, 0.020, 0.0219), result(1, 0.300, 0.3149)],
                                  POINTS, 1000, 0.0)
    assert misses == 0
    rows, misses = unseen.verdict([result(0, 0.020, 0.0221), result(1, 0.300, 0.3149)],
                                  POINTS, 1000, 0.0)
    assert misses == 1 and not rows[0]["meets"] and rows[1]["meets"]


def test_verdict_takes_the_simulation_error_off_the_bound():
    # 0.5 ps of simulation error leaves 1.5 ps at 20 ps and 14.5 ps at 300 ps
    rows, misses = unseen.verdict([result(0, 0.020, 0.0214), result(1, 0.300, 0.3144)],
                                  POINTS, 1000, 0.5)
    assert misses == 0
    rows, misses = unseen.verdict([result(0, 0.020, 0.0216), result(1, 0.300, 0.3146)],
                                  POINTS, 1000, 0.5)
    assert misses == 2


def test_worst_point_in_both_orders():
    first = [result(0, 0.020, 0.0215), result(1, 0.300, 0.3030)]     # 1.5 of 2, 3 of 15
    second = [result(0, 0.020, 0.0205), result(1, 0.300, 0.3140)]    # 0.5 of 2, 14 of 15
    rows, _ = unseen.verdict(first, POINTS, 1000, 0.0)
    assert unseen.worst(rows)["point"] == POINTS[0].name
    rows, _ = unseen.verdict(second, POINTS, 1000, 0.0)
    assert unseen.worst(rows)["point"] == POINTS[1].name


def test_failed_search_or_missing_point_is_a_miss():
    failed = result(1, None, 0.3, error="SearchError: no passing margin")
    rows, misses = unseen.verdict([result(0, 0.1, 0.1), failed], POINTS, 1000, 0.0)
    assert misses == 1 and "no passing margin" in rows[1]["problem"]
    rows, misses = unseen.verdict([result(0, 0.1, 0.1, good=False, problems=["x"])],
                                  POINTS, 1000, 0.0)
    assert misses == 2


def points_file(tmp_path, body):
    path = tmp_path / "points.toml"
    path.write_text(body)
    return path


POINT_TEXT = """[[typ_1p20V_25C.point]]
cell = "sg13g2_dfrbp_1"
pin = "D"
timing_type = "setup_rising"
table = "rise_constraint"
related = {related}
constrained = 0.6271
where = "{where}"
"""


def test_point_list_of_the_gate_reads():
    points = unseen.load_points(ROOT / "signoff" / "unseen_points.toml", CORNER)
    assert {p.where for p in points} == {"inside", "last interval", "quarter"}
    assert {p.timing_type for p in points} >= {"setup_rising", "hold_rising",
                                               "recovery_rising", "removal_rising"}


def test_missing_garbled_or_empty_point_list_fails(tmp_path):
    with pytest.raises(unseen.UnseenError):
        unseen.load_points(tmp_path / "none.toml", CORNER)
    with pytest.raises(unseen.UnseenError):
        unseen.load_points(points_file(tmp_path, "[[x.point]\n"), CORNER)
    with pytest.raises(unseen.UnseenError):
        unseen.load_points(points_file(tmp_path, POINT_TEXT.format(related=0.3, where="inside")),
                           "slow_1p08V_125C")
    with pytest.raises(unseen.UnseenError):
        unseen.load_points(points_file(tmp_path, POINT_TEXT.format(related='"0.3"',
                                                                   where="inside")), CORNER)


def committed_library():
    return parser.parse_file(ROOT / "lib" / CORNER / f"{CELL}.lib")


@pytest.mark.parametrize("related, where", [(0.1, "inside"), (0.01, "inside"),
                                            (0.2713, "last interval")])
def test_points_on_the_grid_outside_it_or_not_in_the_last_interval_fail(tmp_path, related,
                                                                       where):
    path = points_file(tmp_path, POINT_TEXT.format(related=related, where=where))
    with pytest.raises(unseen.UnseenError):
        unseen.jobs_for(committed_library(), unseen.load_points(path, CORNER), "committed")


def test_jobs_start_from_the_sta_value():
    points = unseen.load_points(ROOT / "signoff" / "unseen_points.toml", CORNER)
    # constraint points; the pulse width points have their own test
    mine = [p for p in points if p.cell == CELL and not p.width]
    jobs = unseen.jobs_for(committed_library(), mine, "committed")
    assert len(jobs) == len(mine)
    lib = committed_library()
    known = tables.templates(lib)
    for job, point in zip(jobs, mine):
        timing = next(t for t in lib.find("cell", CELL).find("pin", point.pin).groups("timing")
                      if t.attr("timing_type") == point.timing_type)
        table = tables.table(timing.find(point.table), known)
        assert job["prediction"] == pytest.approx(lookup.interpolate(
            table.axis(1), table.axis(2), table.values(), point.related, point.constrained))


# ---------------------------------------------------------------------------
# Grid study
# ---------------------------------------------------------------------------
def test_oversampled_points_of_a_three_by_two_grid():
    points = study.oversampled(INDEX_1, INDEX_2, 4)
    # 5 by 3 oversampled, less the 6 grid points
    assert len(points) == 9
    kinds = {(x, y): kind for x, y, kind in points}
    assert kinds[(0.25, 0.2)] == "axis_1"
    assert kinds[(1.2, 0.6)] == "axis_2"
    assert kinds[(0.8, 0.6)] == "centre"
    assert (0.4, 1.0) not in kinds


TABLE = dict(cell=CELL, pin="D", timing_type="setup_rising", table="rise_constraint")


def piece(kind, middle, meets=False, low=False, largest=3.0):
    """A judged interval or cell: failed is a verdict of None."""
    verdict = None if meets is None else interval.Verdict(
        meets, low, False, 1.0, largest, 2.0, (0.5,), largest)
    ends = dict(line=None, low=(0.0, 0.0), high=(9.0, 9.0)) if kind == "cell" else \
        dict(line=5.0, low=1.0, high=2.0)
    return dict(kind=kind, middle=middle, verdict=verdict, **ends)


def judged(table, pieces):
    return [(study.key_of(table), False, list(table["index_1"]), list(table["index_2"]),
             pieces)]


def test_refinement_splits_the_interval_of_the_axis_that_missed():
    found = interval.splits([piece("axis_1", 0.25), piece("axis_2", 0.6, True),
                             piece("cell", (0.8, 0.6), True)])
    assert found == {1: {0.25: 3.0}, 2: {}}
    found = interval.splits([piece("axis_1", 0.25, True), piece("axis_2", 0.6)])
    assert found == {1: {}, 2: {0.6: 3.0}}


def test_cell_miss_splits_both_axes_with_the_largest_error_in_both_orders():
    pieces = [piece("cell", (0.8, 0.6), largest=2.5), piece("axis_1", 0.8, largest=4.0)]
    for order in (pieces, pieces[::-1]):
        assert interval.splits(order) == {1: {0.8: 4.0}, 2: {0.6: 2.5}}


def test_judge_compares_the_table_with_each_measured_point():
    table = dict(TABLE, index_1=INDEX_1, index_2=INDEX_2, values=ROWS)
    points = study.oversampled(INDEX_1, INDEX_2, 4)
    done = {study.point_key(table, x, y): by_hand(x, y) for x, y, _ in points}
    run = {"name": "t", "done": done, "results": []}
    rows = study.judge([table], run, 1, 0.0)
    assert all(r["meets"] for r in rows)
    # 57.5 ps by hand; a bisection of 61 ps has a bound of 3.05 ps
    key = study.point_key(table, 0.8, 0.6)
    run["done"][key] += 3.5
    rows = study.judge([table], run, 1, 0.0)
    assert [r for r in rows if not r["meets"]][0]["related"] == 0.8


def test_judge_fails_on_a_point_never_simulated():
    table = dict(TABLE, index_1=INDEX_1, index_2=INDEX_2, values=ROWS)
    with pytest.raises(study.StudyError):
        study.judge([table], {"name": "t", "done": {}, "results": []}, 1000, 0.0)


def test_failed_search_is_a_miss_of_the_study():
    table = dict(TABLE, index_1=INDEX_1, index_2=INDEX_2, values=ROWS)
    key = study.point_key(table, 0.8, 0.6)
    run = {"name": "t", "results": [dict(key=key, error="SearchError: x", side_index=0)],
           "done": {study.point_key(table, x, y): by_hand(x, y)
                    for x, y, _ in study.oversampled(INDEX_1, INDEX_2, 4)
                    if (x, y) != (0.8, 0.6)}}
    rows = study.judge([table], run, 1, 0.0)
    assert [r["related"] for r in rows if not r["meets"]] == [0.8]


def test_largest_side_state_of_a_point_in_both_orders():
    for values in ((0.1, 0.2), (0.2, 0.1)):
        run = {"results": [dict(key="k", value=v, good=True, side_index=n)
                           for n, v in enumerate(values)]}
        assert study.measured(run) == {"k": 0.2}


def test_written_tables_of_a_committed_file():
    found = study.written_tables(ROOT / "lib" / CORNER / f"{CELL}.lib", CELL)
    names = {(t["pin"], t["timing_type"], t["table"]) for t in found}
    assert ("D", "setup_rising", "fall_constraint") in names
    assert ("RESET_B", "removal_rising", "rise_constraint") in names


# ---------------------------------------------------------------------------
# Own grids
# ---------------------------------------------------------------------------
GRID_TEXT = """[table."{key}"]
index_1 = {index_1}
index_2 = [0.0186, 0.3, 1.0, 2.5074]
"""
SETUP_KEY = f"{CELL}/D/setup_rising/rise_constraint"


def test_grid_file_adds_points_to_one_table(tmp_path):
    (tmp_path / f"{CORNER}.toml").write_text(
        GRID_TEXT.format(key=SETUP_KEY, index_1="[0.0186, 0.1, 0.25, 0.4, 1.2, 2.5074]"))
    grids = grid.load_grids(CORNER, tmp_path)
    key = grid.table_key(CELL, "D", "setup_rising", "rise_constraint")
    assert grids[key][0] == [0.0186, 0.1, 0.25, 0.4, 1.2, 2.5074]
    cell = base._cell(CELL)
    tables_found = grid.constraint_tables(cell, grids=grids)
    own = [t for t in tables_found if t["table"] == "rise_constraint"
           and t["timing_type"] == "setup_rising"][0]
    other = [t for t in tables_found if t["table"] == "fall_constraint"
             and t["timing_type"] == "setup_rising"][0]
    assert len(own["points"]) == 6 * 4 and len(other["points"]) == 5 * 4


@pytest.mark.parametrize("key, index_1", [
    (SETUP_KEY, "[0.0186, 0.4, 0.1, 1.2, 2.5074]"),
    (SETUP_KEY, "[0.0186, 0.1, 0.4, 2.5074]"),
    (SETUP_KEY, '"0.1"'),
    (SETUP_KEY, "[0.0186, 0.1, 0.4, 1.2, 2.5074, 3.0]"),
    (SETUP_KEY, "[0.0186, 0.03895, 0.1, 0.4, 1.2, 2.5074]"),
    (SETUP_KEY + "s", "[0.0186, 0.1, 0.25, 0.4, 1.2, 2.5074]"),
    ("nocell/D/setup_rising/rise_constraint", "[0.0186, 0.1, 0.4, 1.2, 2.5074]")])
def test_grid_file_that_drops_a_point_or_is_garbled_fails(tmp_path, key, index_1):
    (tmp_path / f"{CORNER}.toml").write_text(GRID_TEXT.format(key=key, index_1=index_1))
    with pytest.raises(base.CharacterisationError):
        grid.load_grids(CORNER, tmp_path)


def test_corner_positions_count_from_each_table_end():
    axes = ([0.0186, 0.1, 0.25, 0.4, 1.2, 2.5074], [0.0186, 0.3, 1.0, 2.5074])
    assert grid._positions(axes, [(0, 0), (0, -1), (-1, 0), (-1, -1)]) == \
        [(0, 0), (0, 3), (5, 0), (5, 3)]


# ---------------------------------------------------------------------------
# Rewrite from the written values
# ---------------------------------------------------------------------------
def test_rewrite_returns_every_committed_file_unchanged(tmp_path):
    for path in sorted((ROOT / "lib" / CORNER).glob("*.lib")):
        rec = cli.record_from_liberty(path, path.stem)
        out = tmp_path / path.name
        output.write_liberty(CORNER, [rec], out)
        assert out.read_text() == path.read_text()


@pytest.mark.parametrize("stamped, given, named", [
    (False, "20e-12/1e-5", None),
    (True, "20e-12/1e-5", "names its transient settings, 20e-12/1e-5"),
    (True, "20e-12/1e-4", "names its transient settings, 20e-12/1e-5"),
    (False, None, "names no transient settings"),
    (False, "20e-12", "not STEP/RELTOL"),
])
def test_rewrite_names_the_settings_of_a_file_written_before_the_stamp(
        monkeypatch, tmp_path, capsys, stamped, given, named):
    committed = (ROOT / "lib" / CORNER / f"{CELL}.lib").read_text()
    assert "; transient 20e-12/1e-5;" in committed
    folder = tmp_path / "lib" / CORNER
    folder.mkdir(parents=True)
    text = committed if stamped else committed.replace("; transient 20e-12/1e-5;", ";", 1)
    (folder / f"{CELL}.lib").write_text(text)
    monkeypatch.setattr(cli, "ROOT", tmp_path)
    args = ["rewrite", "--corner", CORNER] + (["--settings", given] if given else [])
    if named is None:
        assert cli.main(args) == 0
        assert (folder / f"{CELL}.lib").read_text() == committed
    else:
        assert cli.main(args) == 2
        assert named in capsys.readouterr().err
        assert (folder / f"{CELL}.lib").read_text() == text
    assert [path.name for path in folder.iterdir()] == [f"{CELL}.lib"]


def test_rewrite_keeps_a_table_of_its_own_grid(tmp_path):
    path = ROOT / "lib" / CORNER / f"{CELL}.lib"
    rec = cli.record_from_liberty(path, CELL)
    entry = next(e for e in rec["constraints"] if e["timing_type"] == "setup_rising")
    points_1, points_2 = entry["grids"]["rise_constraint"]
    rows = entry["rise_constraint"]
    extra = round((points_1[1] + points_1[2]) / 2, 4)
    entry["grids"]["rise_constraint"] = (points_1[:2] + [extra] + points_1[2:], points_2)
    entry["rise_constraint"] = rows[:2] + [[v + 0.001 for v in rows[1]]] + rows[2:]
    out = tmp_path / f"{CELL}.lib"
    output.write_liberty(CORNER, [rec], out)
    again = cli.record_from_liberty(out, CELL)
    setup = next(e for e in again["constraints"] if e["timing_type"] == "setup_rising")
    assert setup["grids"]["rise_constraint"][0] == points_1[:2] + [extra] + points_1[2:]
    assert setup["grids"]["fall_constraint"][0] == entry["grids"]["fall_constraint"][0]
    assert write(parser.parse_file(out)) == out.read_text()


def test_grid_file_written_from_a_study_reads_back(tmp_path):
    table = dict(TABLE, index_1=grid.CONSTRAINT_GRID[0], index_2=grid.CONSTRAINT_GRID[1])
    pieces = [piece("axis_1", 0.25), piece("cell", (1.8537, 1.7537))]
    grids, stopped = gridfile.refined_grids(judged(table, pieces), "S1", {})
    assert stopped == []
    text = gridfile.grid_text(CORNER, grids, "lutra refine")
    assert text.startswith("# generated by lutra refine")
    (tmp_path / f"{CORNER}.toml").write_text(text)
    key = grid.table_key(CELL, "D", "setup_rising", "rise_constraint")
    axes = grid.load_grids(CORNER, tmp_path)[key]
    assert axes == ([0.0186, 0.1, 0.25, 0.4, 1.2, 1.8537, 2.5074],
                    [0.0186, 0.3, 1.0, 1.7537, 2.5074])

    # a second run keeps the first run's record and adds its own
    earlier = gridfile.read_grid_file(tmp_path / f"{CORNER}.toml")
    assert earlier[key]["added"][0]["error_1"] == [3.0, 3.0]
    table = dict(table, index_1=list(axes[0]), index_2=list(axes[1]))
    again, stopped = gridfile.refined_grids(
        judged(table, [piece("axis_2", 2.1305, largest=2.99)]), "S2", earlier)
    assert [a["run"] for a in again[key]["added"]] == ["S1", "S2"]
    assert 2.1305 in again[key]["index_2"] and stopped == []

    # the interval from S1's 1.7537 whose error did not shrink stops
    again, stopped = gridfile.refined_grids(
        judged(table, [piece("axis_2", 2.1305, largest=3.0)]), "S2", earlier)
    assert 2.1305 not in again[key]["index_2"]
    assert [(item["point"], item["axis"]) for item in stopped] == [(2.1305, 2)]
    assert "3.00 ps against 3.00 ps" in stopped[0]["reason"]


def test_refine_keeps_tables_it_did_not_judge_and_earlier_points():
    other = f"{CELL}/D/hold_rising/fall_constraint"
    earlier = {other: {"index_1": [0.0186, 0.1, 0.25, 0.4, 1.2, 2.5074],
                       "index_2": list(grid.CONSTRAINT_GRID[1]),
                       "added": [{"run": "S1", "index_1": [0.25], "index_2": []}]},
               SETUP_KEY: {"index_1": [0.0186, 0.1, 0.25, 0.4, 1.2, 2.5074],
                           "index_2": list(grid.CONSTRAINT_GRID[1]),
                           "added": [{"run": "S1", "index_1": [0.25], "index_2": []}]}}
    # the setup table as written before its re-characterisation, without 0.25
    table = dict(TABLE, index_1=grid.CONSTRAINT_GRID[0], index_2=grid.CONSTRAINT_GRID[1])
    grids, _ = gridfile.refined_grids(judged(table, [piece("axis_2", 0.65)]), "S2", earlier)
    assert grids[other] == earlier[other]
    assert 0.25 in grids[SETUP_KEY]["index_1"] and 0.65 in grids[SETUP_KEY]["index_2"]
    assert [a["run"] for a in grids[SETUP_KEY]["added"]] == ["S1", "S2"]
    again, _ = gridfile.refined_grids(judged(table, [piece("axis_2", 0.65)]), "S2", grids)
    assert [a["run"] for a in again[SETUP_KEY]["added"]] == ["S1", "S2"]


def test_failed_search_adds_no_grid_point():
    assert interval.splits([piece("cell", (1.8537, 1.7537), meets=None)]) == {1: {}, 2: {}}


def test_midpoints_stay_on_the_written_resolution():
    assert study.midpoints([0.0186, 0.0593, 0.1]) == [0.0389, 0.0796]
    assert gridfile._numbers([2.343975, 0.0186]) == "[2.344, 0.0186]"


def test_each_when_group_takes_its_own_grid():
    from lutra import cells as cell_module
    cell = cell_module.load("cell_muxflop", CASES)
    whens = sorted({c.when for c in cell.constraints if c.pin == "SE"})
    assert len(whens) == 2 and all(whens)
    keys = [grid.table_key(cell.name, "SE", "setup_rising", "rise_constraint", w) for w in whens]
    assert len(set(keys)) == 2
    refined = ([0.0186, 0.1, 0.25, 0.4, 1.2, 2.5074], list(grid.CONSTRAINT_GRID[1]))
    found = grid.constraint_tables(cell, pins=["SE"], grids={keys[0]: refined})
    sizes = {t["when"]: len(t["points"]) for t in found
             if t["timing_type"] == "setup_rising" and t["table"] == "rise_constraint"}
    assert sizes == {whens[0]: 24, whens[1]: 20}


# ---------------------------------------------------------------------------
# Point list checks
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("related, where", [("true", "inside"), (0.2713, "last-interval")])
def test_point_list_refuses_a_boolean_or_an_unknown_place(tmp_path, related, where):
    path = points_file(tmp_path, POINT_TEXT.format(related=related, where=where))
    with pytest.raises(unseen.UnseenError):
        unseen.load_points(path, CORNER)


def test_inside_point_in_the_last_interval_fails(tmp_path):
    text = POINT_TEXT.format(related=2.3311, where="inside").replace("0.6271", "2.2419")
    path = points_file(tmp_path, text)
    with pytest.raises(unseen.UnseenError):
        unseen.jobs_for(committed_library(), unseen.load_points(path, CORNER), "committed")


def test_coverage_of_the_gate_list_on_the_committed_file():
    points = unseen.load_points(ROOT / "signoff" / "unseen_points.toml", CORNER)
    unseen.coverage(committed_library(), points, "committed")


def test_a_class_without_points_fails_coverage():
    points = unseen.load_points(ROOT / "signoff" / "unseen_points.toml", CORNER)
    setup_only = [p for p in points if p.timing_type == "setup_rising"]
    with pytest.raises(unseen.UnseenError):
        unseen.coverage(committed_library(), setup_only, "committed")
    no_last = [p for p in points if p.where == "inside"]
    with pytest.raises(unseen.UnseenError):
        unseen.coverage(committed_library(), no_last, "committed")


def test_side_states_under_the_same_arcs_take_the_largest_bisection_in_both_orders():
    for first, second in ((0.085, 0.115), (0.115, 0.085)):
        results = [result(0, first, 0.115, 0, arcs=["a"]), result(0, second, 0.115, 1, arcs=["a"]),
                   result(1, 0.300, 0.300, 0, arcs=["b"])]
        rows, misses = unseen.verdict(results, POINTS, 1000, 0.0)
        assert misses == 0 and rows[0]["simulated_ps"] == pytest.approx(115)


def test_side_states_under_other_arcs_are_judged_apart():
    results = [result(0, 0.085, 0.085, 0, arcs=["a"]), result(0, 0.115, 0.115, 1, arcs=["b"]),
               result(1, 0.300, 0.300, 0, arcs=["c"])]
    rows, misses = unseen.verdict(results, POINTS, 1000, 0.0)
    assert misses == 0 and len(rows) == 3
    results[0]["prediction"] = 0.115
    rows, misses = unseen.verdict(results, POINTS, 1000, 0.0)
    assert misses == 1


def test_failed_searches_are_not_counted_as_outside_the_bound(monkeypatch, capsys, tmp_path):
    points = unseen.load_points(ROOT / "signoff" / "unseen_points.toml", CORNER)

    def failing(ctx, searches, **_):
        return [dict(job, error="SearchError: no passing margin") for job in searches]

    monkeypatch.setattr(schedule, "run_searches", failing)
    merged = tmp_path / "merged.lib"
    from lutra.liberty import merge
    merged.write_text(merge(sorted((ROOT / "lib" / CORNER).glob("*.lib"))))
    ctx = base.Context(CORNER, str(tmp_path), None, 1e-9, 1e-12, settings.CHOSEN[CORNER])
    assert unseen.run(ctx, merged, ROOT / "signoff" / "unseen_points.toml") == 1
    out = capsys.readouterr().out
    assert f"{len(points)} of {len(points)} not measured" in out
    assert "outside the bound" not in out
