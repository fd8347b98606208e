# ---------------------------------------------------------------------------
# test_interval_rule.py  Errors judged over their intervals and cells
# ---------------------------------------------------------------------------
import pytest

from lutra.characterise import grid
from lutra.proof import interval, lookup, rulecheck, study

CELL = "sg13g2_dfrbpq_2"
ERROR = 0.5

# D hold_rising fall_constraint at typ: -41.2 ps at 1.0 ns and -149.2 ps at
# 1.7537 ns, so the bound falls from 7.5 to 2.1 ps along the interval
ENDS = (-41.2, -149.2)


# ---------------------------------------------------------------------------
# One interval
# ---------------------------------------------------------------------------
def test_a_midpoint_within_its_bound_speaks_for_its_interval_until_a_quarter_point_misses():
    alone = interval.judge_axis(ENDS, [(0.5, 3.9)], ERROR)
    assert alone.meets
    # 3.6 ps at the quarter point where the direct value is -71.8 ps: 3.59 - 0.5
    quartered = interval.judge_axis(ENDS, [(0.25, 3.6), (0.5, 3.9), (0.75, 2.0)], ERROR)
    assert not quartered.meets
    assert quartered.at[0] < 0.5 and quartered.error_ps > 0


def test_the_smaller_bound_at_either_end_gives_the_same_verdict_mirrored():
    inner = [(0.25, 3.6), (0.5, 3.9), (0.75, 2.0)]
    ahead = interval.judge_axis(ENDS, inner, ERROR)
    behind = interval.judge_axis(ENDS[::-1], [(1 - t, e) for t, e in inner[::-1]], ERROR)
    assert ahead.meets == behind.meets is False
    assert ahead.share == pytest.approx(behind.share)
    assert ahead.at[0] == pytest.approx(1 - behind.at[0])


def test_the_bound_is_taken_from_the_direct_value_along_the_interval():
    # flat at 200 ps: the table 10 ps below a direct 210 ps meets 10.5 - 0.5
    assert interval.judge_axis((200.0, 200.0), [(0.5, -10.0)], ERROR).meets
    assert not interval.judge_axis((200.0, 200.0), [(0.5, -10.01)], ERROR).meets
    # 10 ps above a direct 190 ps has 9.5 - 0.5
    assert not interval.judge_axis((200.0, 200.0), [(0.5, 10.0)], ERROR).meets
    assert interval.judge_axis((200.0, 200.0), [(0.5, 9.0)], ERROR).meets


def test_a_kink_and_an_s_shape_bend_and_a_smooth_interval_does_not():
    s_shape = [(0.25, -0.8), (0.5, 0.0), (0.75, 0.8)]
    kink = [(0.25, 0.2), (0.5, 1.4), (0.75, 0.2)]
    smooth = [(0.25, 1.05), (0.5, 1.4), (0.75, 1.05)]
    assert interval.bends(s_shape, 0.2) and interval.bends(kink, 0.2)
    assert not interval.bends(smooth, 0.2)
    verdict = interval.judge_axis((20.0, 25.0), s_shape, 0.2)
    assert verdict.meets and verdict.bends
    piece = dict(kind="axis_2", line=0.1, low=0.65, high=0.825, middle=0.7375, verdict=verdict)
    assert interval.splits([piece]) == {1: {}, 2: {0.7375: pytest.approx(0.8, abs=0.05)}}


def test_bending_just_inside_and_just_past_the_simulation_error():
    # moved by e each, 0, e, 0.5 - e, e, 0 is concave from e = 1/6 ps on
    inner = [(0.25, 0.0), (0.5, 0.5), (0.75, 0.0)]
    assert not interval.bends(inner, 0.1667)
    assert interval.bends(inner, 0.1666)


def test_errors_within_the_simulation_error_of_zero_never_bend():
    assert not interval.bends([(0.25, 0.3), (0.5, -0.3), (0.75, 0.3)], 0.5)
    assert interval.curvatures([(0.25, 0.3), (0.5, -0.3), (0.75, 0.3)]) == \
        pytest.approx([-0.9, 1.2, -0.9])


def test_a_midpoint_alone_never_bends():
    assert not interval.bends([(0.5, 3.0)], 0.0)


# ---------------------------------------------------------------------------
# One cell
# ---------------------------------------------------------------------------
# the value falls from -30 ps on the first line of the first axis to -130 ps
# on the second, the same on both lines of the second axis
CORNERS = [[-30.0, -30.0], [-130.0, -130.0]]
EDGES = dict(u0=1.45, u1=1.45, v0=1.3, v1=1.1)
CENTRE = 2.55


def test_a_cell_whose_centre_passes_as_a_midpoint_fails_with_its_edge_errors():
    # the line through the centre along the first axis, with zero ends
    line = interval.judge_axis((-30.0, -130.0), [(0.5, CENTRE)], ERROR)
    assert line.meets
    for ends, error in (((-30.0, -130.0), EDGES["u0"]), ((-30.0, -30.0), EDGES["v0"]),
                        ((-130.0, -130.0), EDGES["v1"])):
        assert interval.judge_axis(ends, [(0.5, error)], ERROR).meets
    cell = interval.judge_cell(CORNERS, 0.5, 0.5, EDGES, CENTRE, ERROR)
    assert not cell.meets
    u, v = cell.at
    assert 0 < u < 0.25 and 0 < v < 1
    piece = dict(kind="cell", line=None, low=(0.1, 0.3), high=(0.4, 1.0), middle=(0.25, 0.65),
                 verdict=cell)
    assert set(interval.splits([piece])[1]) == {0.25}
    assert set(interval.splits([piece])[2]) == {0.65}


def test_the_cell_model_passes_through_every_measured_point():
    model = interval.cell_model(0.4, 0.6, EDGES, CENTRE)
    assert model(0.4, 0.0) == pytest.approx(EDGES["u0"])
    assert model(0.4, 1.0) == pytest.approx(EDGES["u1"])
    assert model(0.0, 0.6) == pytest.approx(EDGES["v0"])
    assert model(1.0, 0.6) == pytest.approx(EDGES["v1"])
    assert model(0.4, 0.6) == pytest.approx(CENTRE)
    for corner in ((0, 0), (0, 1), (1, 0), (1, 1)):
        assert model(*corner) == pytest.approx(0.0)


def test_a_cell_whose_edge_gains_a_point_leaves_the_split_to_the_edge():
    edges = dict(EDGES, v0=3.0)
    cell = interval.judge_cell(CORNERS, 0.5, 0.5, edges, 0.0, ERROR)
    assert not cell.meets
    edge = interval.judge_axis((-30.0, -30.0), [(0.5, 3.0)], ERROR)
    assert not edge.meets
    pieces = [dict(kind="cell", line=None, low=(0.1, 0.3), high=(0.4, 1.0),
                   middle=(0.25, 0.65), verdict=cell),
              dict(kind="axis_2", line=0.1, low=0.3, high=1.0, middle=0.65, verdict=edge)]
    for order in (pieces, pieces[::-1]):
        assert interval.splits(order) == {1: {}, 2: {0.65: pytest.approx(3.0)}}
    # the same edge on another line of the table does not hold the cell back
    pieces[1] = dict(pieces[1], line=1.2)
    assert set(interval.splits(pieces)[1]) == {0.25}


# ---------------------------------------------------------------------------
# Where quarter points are searched
# ---------------------------------------------------------------------------
def test_quarter_points_just_inside_and_past_each_limit():
    # bounds of 5 and 6.25 ps differ by a quarter exactly
    assert interval.needs_quarters((100.0, 125.0)) is None
    assert interval.needs_quarters((100.0, 125.02)) == "bound"
    assert interval.needs_quarters((-125.02, 100.0)) == "bound"
    # 40 ps is the last value whose bound is the 2 ps floor
    assert interval.needs_quarters((40.0, 41.0)) == "floor"
    assert interval.needs_quarters((41.0, -40.0)) == "floor"
    assert interval.needs_quarters((40.02, 41.0)) is None
    assert interval.needs_quarters((100.0, 101.0), (0, 1)) == "side state"
    assert interval.needs_quarters((100.0, 101.0), (1, 0)) == "side state"
    assert interval.needs_quarters((100.0, 101.0), (1, 1)) is None
    assert interval.needs_quarters((100.0, 101.0), (None, 1)) is None


def test_quarter_points_lie_on_the_written_resolution_or_are_left_out():
    # the midpoints of the rounded halves, where a second halving puts its points
    assert interval.quarters(1.0, 1.7537) == (1.1885, 1.5653)
    assert interval.quarters(0.6, 0.6003) is None
    table = dict(index_1=[0.1, 0.4, 1.2], index_2=[0.2, 1.0],
                 values=[[0.01, 0.3], [0.02, 0.31], [0.05, 0.32]])
    chosen = interval.quarter_points(table, 4, 1000)
    # every interval at 0.2 ns holds a value at the floor; 300 to 320 ps do not differ
    # by a quarter; along index_2 each interval runs from the floor
    assert sorted((x, y) for x, y, *_ in chosen if y == 0.2) == [(0.175, 0.2), (0.325, 0.2),
                                                                 (0.6, 0.2), (1.0, 0.2)]
    assert not [point for point in chosen if point[1] == 1.0]
    assert len([point for point in chosen if point[2] == "quarter_2"]) == 6
    sides = {(x, y): 0 for x in table["index_1"] for y in table["index_2"]}
    sides[(0.4, 1.0)] = 1
    chosen = interval.quarter_points(table, 4, 1000, sides)
    assert sorted((x, y) for x, y, kind, _ in chosen if y == 1.0) == [
        (0.175, 1.0), (0.325, 1.0), (0.6, 1.0), (1.0, 1.0)]


# ---------------------------------------------------------------------------
# Stops
# ---------------------------------------------------------------------------
def test_an_interval_whose_error_did_not_shrink_stops_from_either_end():
    added = [{"run": "S1", "index_1": [0.25], "error_1": [3.0]}]
    for axis in ([0.1, 0.25, 0.4], [0.25, 0.4]):
        for point in (0.175, 0.325):
            if not axis[0] < point < axis[-1]:
                continue
            assert interval.stop_reason(axis, point, 2.99, added, 1, 0.001) is None
            assert "3.00 ps against 3.00 ps" in interval.stop_reason(axis, point, 3.0, added,
                                                                     1, 0.001)
    # a point added without its error, or on the other axis, does not stop it
    assert interval.stop_reason([0.1, 0.25], 0.175, 9.0, [{"run": "S1", "index_1": [0.25]}],
                                1, 0.001) is None
    assert interval.stop_reason([0.1, 0.25], 0.175, 9.0, added, 2, 0.001) is None


def test_no_point_is_added_within_one_ps_of_another():
    assert interval.stop_reason([0.1, 0.102], 0.101, 1.0, [], 1, 0.001) is None
    assert "closer than" in interval.stop_reason([0.1, 0.1019], 0.10095, 1.0, [], 1, 0.001)
    assert "closer than" in interval.stop_reason([0.1, 0.1019], 0.1009, 1.0, [], 1, 0.001)
    with pytest.raises(interval.IntervalError):
        interval.stop_reason([0.1, 0.2], 0.3, 1.0, [], 1, 0.001)


# ---------------------------------------------------------------------------
# Missing and garbled points
# ---------------------------------------------------------------------------
TABLE = dict(group="constraint", cell=CELL, pin="D", timing_type="hold_rising",
             table="fall_constraint", index_1=[0.1, 0.4], index_2=[1.0, 1.7537],
             values=[[-0.0412, -0.1492], [-0.0402, -0.1482]])


def run_of(table, change=None):
    done = {}
    for x, y, _ in study.table_points(table):
        done[study.point_key(table, x, y)] = lookup.interpolate(
            table["index_1"], table["index_2"], table["values"], x, y)
    done.update(change or {})
    return {"name": "S", "done": done, "results": []}


def test_a_missing_midpoint_fails():
    run = run_of(TABLE)
    del run["done"][study.point_key(TABLE, 0.25, 1.3769)]
    with pytest.raises(study.StudyError, match="was not simulated"):
        study.judge_pieces([TABLE], run, 1000, ERROR)


@pytest.mark.parametrize("garbled", ["-0.09", float("nan"), True])
def test_a_garbled_midpoint_fails(garbled):
    run = run_of(TABLE, {study.point_key(TABLE, 0.25, 1.3769): garbled})
    with pytest.raises(study.StudyError):
        study.judge_pieces([TABLE], run, 1000, ERROR)


def test_a_failed_point_leaves_each_piece_it_belongs_to_unjudged():
    centre = run_of(TABLE, {study.point_key(TABLE, 0.25, 1.3769): None})
    pieces = study.judge_pieces([TABLE], centre, 1000, ERROR)[study.key_of(TABLE)]
    assert [piece["kind"] for piece in pieces if piece["verdict"] is None] == ["cell"]
    edge = run_of(TABLE, {study.point_key(TABLE, 0.1, 1.3769): None})
    pieces = study.judge_pieces([TABLE], edge, 1000, ERROR)[study.key_of(TABLE)]
    assert [(piece["kind"], piece["line"]) for piece in pieces if piece["verdict"] is None] == \
        [("axis_2", 0.1), ("cell", None)]
    assert interval.splits(pieces) == {1: {}, 2: {}}


@pytest.mark.parametrize("inner", [[(0.5, None)], [(0.25, 1.0), (0.5, 1.0)],
                                   [(0.5, 1.0), (0.25, 1.0), (0.5, 1.0)], [(1.2, 1.0)]])
def test_an_interval_with_a_wrong_set_of_points_fails(inner):
    with pytest.raises(interval.IntervalError):
        interval.judge_axis((0.0, 1.0), inner, ERROR)


def test_a_negative_simulation_error_fails():
    with pytest.raises(interval.IntervalError):
        interval.judge_axis((0.0, 1.0), [(0.5, 0.1)], -0.1)


# ---------------------------------------------------------------------------
# Quarter points through the study
# ---------------------------------------------------------------------------
def test_quarter_points_of_a_table_are_searched_and_judged_with_its_midpoints():
    table = dict(TABLE, quarters=[(x, y, kind) for x, y, kind, _ in
                                  interval.quarter_points(TABLE, 4, 1000)])
    keys = {(x, y) for x, y, _ in study.table_points(table)}
    assert {(0.1, 1.1885), (0.1, 1.5653)} <= keys
    run = run_of(table, {study.point_key(table, 0.1, 1.1885): -0.0412 - 0.108 * 0.25 - 0.0036})
    pieces = study.judge_pieces([table], run, 1000, ERROR)[study.key_of(table)]
    piece = next(p for p in pieces if p["kind"] == "axis_2" and p["line"] == 0.1)
    assert piece["quarters"] and not piece["verdict"].meets
    assert interval.splits(pieces)[2] == {1.3769: pytest.approx(3.6, abs=0.02)}


def test_the_side_state_of_each_grid_point_comes_from_the_record_in_both_orders():
    table = dict(TABLE)
    points = []
    for x in table["index_1"]:
        for y in table["index_2"]:
            value = table["values"][table["index_1"].index(x)][table["index_2"].index(y)]
            points.append(dict(pin="D", timing_type="hold_rising", table="fall_constraint",
                               side_index=0, related_slew=x, constrained_slew=y,
                               value=value - 0.00002))
            points.append(dict(points[-1], side_index=1, value=value - 0.00001))
    for order in (points, points[::-1]):
        sides = study.grid_sides({"stats": {"points": order}}, table)
        assert set(sides.values()) == {1}
    # a record of other values is not the file's
    wrong = [dict(point, value=point["value"] + 0.001) for point in points]
    with pytest.raises(study.StudyError, match="is not the file's"):
        study.grid_sides({"stats": {"points": wrong}}, table)
    with pytest.raises(study.StudyError, match="holds no value"):
        study.grid_sides({"stats": {"points": points[2:]}}, table)


def test_a_delay_record_gives_the_side_state_of_each_point():
    table = dict(group="delay", cell=CELL, pin="Q", related_pin="CLK", timing_type="rising_edge",
                 table="cell_rise", source="clock", direction="rise", measure="delay",
                 index_1=[0.1], index_2=[0.001], values=[[0.2]])
    found = [dict(arc="clock", direction="rise", delay=0.2, transition=0.05)]
    delay_points = [dict(output="Q", slew=0.1, load=0.001, side_index=0,
                         found=[dict(found[0], delay=0.19)]),
                    dict(output="Q", slew=0.1, load=0.001, side_index=1, found=found)]
    for order in (delay_points, delay_points[::-1]):
        sides = study.grid_sides({"stats": {"delay_points": order}}, table)
        assert sides == {(0.1, 0.001): 1}


def test_load_axes_keep_their_spacing_apart_from_time_axes():
    assert interval.SPACING["time"] == 0.001 and interval.SPACING["load"] == 0.0001
    assert grid.places_of("a/Q/CLK/rising_edge/cell_rise", 2) == 5


# ---------------------------------------------------------------------------
# Check of the rule where it searches no quarter points
# ---------------------------------------------------------------------------
WIDE = dict(group="constraint", cell=CELL, pin="D", timing_type="setup_rising",
            table="rise_constraint", index_1=[0.1, 0.4, 1.2, 1.3],
            index_2=[0.2, 1.0, 2.0], values=[[0.100, 0.105, 0.110], [0.101, 0.106, 0.111],
                                             [0.102, 0.107, 0.112], [0.103, 0.108, 0.113]])


def test_the_rule_check_takes_the_widest_intervals_outside_the_rule():
    key = study.key_of(WIDE)
    chosen = rulecheck.outside([WIDE], {}, 1000, study.places_2, study.key_of, count=3,
                               per_table=3)
    # along index_1 the widest is 0.4 to 1.2 ns; along index_2 1.0 to 2.0 ns
    assert [(item["axis"], item["low"], item["high"]) for item in chosen] == [
        (2, 1.0, 2.0), (2, 1.0, 2.0), (2, 1.0, 2.0)]
    assert {item["line"] for item in chosen} == {0.1, 0.4, 1.2}
    assert all(item["table"] == key for item in chosen)
    capped = rulecheck.outside([WIDE], {}, 1000, study.places_2, study.key_of, count=3,
                               per_table=2)
    assert len(capped) == 2
    # an interval that the rule already quarters is never checked
    sides = {key: {(round(x, 6), round(y, 6)): 0 for x in WIDE["index_1"]
                   for y in WIDE["index_2"]}}
    sides[key][(0.1, 2.0)] = 1
    chosen = rulecheck.outside([WIDE], sides, 1000, study.places_2, study.key_of, count=3,
                               per_table=3)
    assert (2, 0.1) not in {(item["axis"], item["line"]) for item in chosen}


def test_the_expected_error_at_a_quarter_point_is_three_quarters_of_the_midpoint():
    assert rulecheck.expected(1.0, 2.0, 1.5, 2.0, 1.25) == pytest.approx(1.5)
    assert rulecheck.expected(1.0, 2.0, 1.5, -2.0, 1.75) == pytest.approx(-1.5)


def test_a_quarter_point_just_past_the_expected_error_misses_the_rule():
    item = dict(table="t", axis=1, line=0.2, low=1.0, high=2.0, middle=1.5,
                quarters=(1.25, 1.75))
    # larger than expected, or of the other sign, by more than 0.5 ps
    for measured, miss in ((2.0, False), (2.01, True), (0.2, False), (-0.5, False),
                           (-0.51, True), (-2.0, True)):
        errors = {1.5: 2.0, 1.25: measured, 1.75: 1.5}
        rows = rulecheck.compare([item], lambda key, x, y: errors[x], 0.5)
        assert [row["miss"] for row in rows] == [miss, False]
    errors = {1.5: 2.0, 1.25: None, 1.75: 1.5}
    rows = rulecheck.compare([item], lambda key, x, y: errors[x], 0.5)
    assert [row["miss"] for row in rows] == [True, False]
    text = rulecheck.report_text("S0", "typ_1p20V_25C", rows, "lutra rule-check", "lib", 0.5,
                                 dict(searches=2, simulations=10, cpu=60.0))
    assert "1 of 2 places miss the rule" in text and "| failed | yes |" in text


# ---------------------------------------------------------------------------
# Unseen points off the midpoint
# ---------------------------------------------------------------------------
def test_the_quarter_point_lies_a_quarter_in_from_the_smallest_corner_in_both_orders():
    from lutra.proof import unseen

    class Table:
        def __init__(self, index_1, index_2, values):
            self._axes, self._values = (index_1, index_2), values

        def axis(self, number):
            return self._axes[number - 1]

        def values(self):
            return self._values

    # the spread of 108 ps over a 2.06 ps bound beats 20 ps over 2 ps
    steep = Table([2.4256, 2.5074], [1.0, 1.7537], [[-0.0412, -0.1492], [-0.0422, -0.1502]])
    flat = Table([0.1, 0.4], [0.2, 1.0], [[0.0, 0.02], [0.0, 0.0]])
    for order in ([("fall_constraint", steep), ("rise_constraint", flat)],
                  [("rise_constraint", flat), ("fall_constraint", steep)]):
        assert unseen.quarter_point(order, 1000) == ("fall_constraint", 2.4461, 1.1884)
    # the corner of smallest magnitude on the high end of both axes
    mirrored = Table([0.1, 0.5], [0.2, 1.0], [[0.3, 0.2], [0.2, 0.05]])
    assert unseen.quarter_point([("rise_constraint", mirrored)], 1000) == \
        ("rise_constraint", 0.4, 0.8)
    with pytest.raises(unseen.UnseenError):
        unseen.quarter_point([("rise_constraint", Table([0.1], [0.2], [[0.1]]))], 1000)


def test_each_cell_at_typ_has_its_setup_and_hold_quarter_points_where_the_rule_puts_them():
    from pathlib import Path

    from lutra.liberty import parser, tables
    from lutra.proof import unseen

    root = Path(__file__).resolve().parent.parent
    corner = "typ_1p20V_25C"
    points = [point for point in unseen.load_points(root / "signoff" / "unseen_points.toml",
                                                    corner) if point.where == unseen.QUARTER]
    for cell in ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"):
        library = parser.parse_file(root / "lib" / corner / f"{cell}.lib")
        known = tables.templates(library, cell)
        pin = library.find("cell", cell).find("pin", "D")
        for timing_type in ("setup_rising", "hold_rising"):
            timing = next(t for t in pin.groups("timing") if t.attr("timing_type") == timing_type)
            found = [(name, tables.table(timing.find(name), known, cell))
                     for name in ("rise_constraint", "fall_constraint")]
            name, related, constrained = unseen.quarter_point(found, 1000)
            mine = [point for point in points
                    if (point.cell, point.timing_type) == (cell, timing_type)]
            assert [(p.table, p.related, p.constrained) for p in mine] == \
                [(name, related, constrained)], (cell, timing_type)


# ---------------------------------------------------------------------------
# Found by the review of the rule
# ---------------------------------------------------------------------------
def test_the_floor_holds_at_40_ps_through_the_unit_conversion():
    to_ps = 1e-9 / 1e-12
    assert to_ps != 1000
    table = dict(index_1=[0.1, 0.4], index_2=[0.2, 1.0], values=[[0.040, 0.5], [0.045, 0.5]])
    chosen = interval.quarter_points(table, 4, to_ps)
    assert {reason for *_, reason in chosen if _[1] == 0.2} == {"floor"}


def test_a_halving_seeded_from_another_corner_never_stops_the_corners_own():
    seeded = [{"run": "typ_1p20V_25C S36", "index_1": [0.25], "error_1": [2.0]}]
    assert interval.stop_reason([0.1, 0.25], 0.175, 16.0, seeded, 1, 0.001) is None
    own = [{"run": "S40", "index_1": [0.25], "error_1": [2.0]}]
    assert interval.stop_reason([0.1, 0.25], 0.175, 16.0, own, 1, 0.001) is not None


def test_a_stop_is_written_to_the_grid_file_and_reads_back(tmp_path):
    from lutra.proof import gridfile
    key = grid.table_key("sg13g2_dfrbp_1", "D", "setup_rising", "rise_constraint")
    earlier = {key: {"index_1": [0.0186, 0.1, 0.25, 0.4, 1.2, 2.5074],
                     "index_2": list(grid.CONSTRAINT_GRID[1]),
                     "added": [{"run": "S40", "index_1": [0.25], "index_2": [],
                                "error_1": [3.0], "error_2": []}]}}
    verdict = interval.Verdict(False, False, False, 1.2, 3.1, 2.0, (0.5,), 3.1)
    pieces = [dict(kind="axis_1", line=0.3, low=0.1, high=0.25, middle=0.175, verdict=verdict)]
    judged = [(key, False, earlier[key]["index_1"], earlier[key]["index_2"], pieces)]
    grids, stopped = gridfile.refined_grids(judged, "S41", earlier)
    assert [item["point"] for item in stopped] == [0.175]
    assert 0.175 not in grids[key]["index_1"]
    text = gridfile.grid_text("typ_1p20V_25C", grids, "lutra refine")
    assert 'stopped = [\n  {run = "S41", axis = 1, point = 0.175, error_ps = 3.10' in text
    (tmp_path / "typ_1p20V_25C.toml").write_text(text)
    assert grid.load_grids("typ_1p20V_25C", tmp_path)[key][0] == earlier[key]["index_1"]
    again = gridfile.read_grid_file(tmp_path / "typ_1p20V_25C.toml")
    assert again[key]["stopped"][0]["reason"].startswith("the halving at 0.25 by S40")


def test_no_committed_grid_holds_a_stop_for_a_table_still_written():
    from pathlib import Path

    from lutra.proof import gridfile
    from lutra.proof.report import pending_rows
    root = Path(__file__).resolve().parent.parent
    pending = {key for key, _ in pending_rows((root / "signoff" / "pending").read_text(),
                                              "signoff/pending")}
    for path in sorted((root / "grids").glob("*.toml")):
        corner = path.stem
        for key, entry in gridfile.read_grid_file(path).items():
            if not entry.get("stopped"):
                continue
            cell, pin, timing_type, name = key.split("[")[0].split("/")[-4:]
            text = (root / "lib" / corner / f"{key.split('/')[0]}.lib").read_text()
            assert f"arc:left-out:{key.split('/')[0]}/{corner}/{pin}/{timing_type}" in pending
            assert timing_type not in text or name not in text


def test_a_run_ahead_of_the_files_is_refused_when_judged():
    run = {"name": "S9", "quarters": None, "done": {}, "results": []}
    with pytest.raises(study.StudyError, match="ahead of the files"):
        study.with_quarters([TABLE], run)
    # a run from before the rule has no quarter points and is judged on its midpoints
    assert study.with_quarters([TABLE], {"name": "S8"})[0]["quarters"] == []


def test_refine_fails_where_a_failed_search_leaves_a_piece_unjudged(monkeypatch, capsys,
                                                                   tmp_path):
    from lutra import cli
    from lutra.characterise import settings
    chosen = settings.CHOSEN["typ_1p20V_25C"]
    table = dict(TABLE, cell="sg13g2_dfrbpq_2")
    run = run_of(table, {study.point_key(table, 0.25, 1.3769): None})
    run.update(group="constraint", settings={"max_step": chosen.max_step,
                                             "reltol": chosen.reltol})
    monkeypatch.setattr(study, "load_run", lambda build, corner, name: run)
    monkeypatch.setattr(cli, "_study_tables", lambda *args: [table])
    monkeypatch.setattr(cli, "_same_settings", lambda ctx, names: None)
    monkeypatch.setattr(grid, "GRIDS", tmp_path)
    assert cli.main(["refine", "sg13g2_dfrbpq_2", "--run", "S9", "--build",
                     str(tmp_path)]) == 1
    assert "unjudged:" in capsys.readouterr().out


def test_the_rule_check_ties_on_the_width_at_the_written_resolution():
    # 0.8 ns wide both: 0.4 to 1.2 reads 0.7999999999999999 in floating point
    first = dict(WIDE, index_1=[0.1, 0.4, 1.2], index_2=[0.2, 0.3],
                 values=[[0.1, 0.1], [0.1, 0.1], [0.1, 0.1]])
    second = dict(first, table="fall_constraint", index_1=[0.1, 1.2, 2.0])
    for order in ([first, second], [second, first]):
        chosen = rulecheck.outside(order, {}, 1000, study.places_2, study.key_of, count=1)
        assert chosen[0]["table"] == study.key_of(second)


def test_side_states_without_a_record_of_the_cell_fail(tmp_path):
    with pytest.raises(study.StudyError, match="cannot read the characterisation record"):
        study.sides_of(tmp_path, "typ_1p20V_25C", [TABLE])
