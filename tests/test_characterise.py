# ---------------------------------------------------------------------------
# test_characterise.py  Worst side state, records and seeds
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from lutra import characterise as chz
from lutra import cli, method

ROOT = Path(__file__).resolve().parent.parent
ELEC = method.Electrical(vdd=1.2, temperature=25, section="mos_tt", corner="typ_1p20V_25C",
                         input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5,
                         slew_low=0.2, slew_high=0.8, derate=1.0)
CTX = chz.Context("typ_1p20V_25C", "build", ELEC, 1e-9, 1e-12)
CELL = "sg13g2_dfrbp_1"
POINTS = [(0, 0), (0, 3), (4, 0), (4, 3)]
DELAY_POINTS = [(0, 0), (0, 7), (7, 0), (7, 7)]


def search_result(i, j, value, side_index, table="rise_constraint", **extra):
    rows, cols = [0, 4], [0, 3]
    axis_1, axis_2 = chz.CONSTRAINT_GRID
    result = dict(cell=CELL, pin="D", timing_type="setup_rising", table=table, edge="rise",
                  side={"RESET_B": 1}, side_index=side_index, when="", cls="data", i=i, j=j,
                  row=rows.index(i), col=cols.index(j),
                  index_1=[axis_1[k] for k in rows], index_2=[axis_2[k] for k in cols],
                  related_slew=axis_1[i], constrained_slew=axis_2[j],
                  value=value, passfail=None if value is None else value - 0.01, samples=20,
                  good=True, problems=[], simulations=20, cpu=1.0, prediction=0.1)
    result.update(extra)
    return result


def outcome_with(first, second, errors=()):
    outcome = chz.Outcome()
    for n, (i, j) in enumerate(POINTS):
        outcome.searches.append(search_result(i, j, first[n], 0))
        outcome.searches.append(search_result(i, j, second[n], 1))
    for item in errors:
        outcome.searches.append(item)
    return outcome


def setup_table(outcome):
    rec = chz.record(CTX, CELL, outcome, delay_points=DELAY_POINTS, digest="d")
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
# Slowest delay side state
# ---------------------------------------------------------------------------
def delay_result(i, j, side_index, delay, transition=0.05):
    return dict(cell=CELL, output="Q", i=i, j=j, side_index=side_index, cpu=1.0, simulations=1,
                found=[{"arc": "RESET_B", "output": "Q", "direction": "fall",
                        "delay": delay, "transition": transition}])


def clear_arc(outcome):
    rec = chz.record(CTX, CELL, outcome, delay_points=None, digest="d")
    return [d for d in rec["delays"] if d["timing_type"] == "clear"]


def test_slowest_clear_side_state_is_written_in_both_orders():
    for slow_state in (0, 3):
        outcome = chz.Outcome()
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
    axis = chz.CONSTRAINT_GRID[1]
    expected = 0.10 + 0.10 * (axis[2] - axis[0]) / (axis[1] - axis[0])
    assert chz._prediction(done, 0, 2) == pytest.approx(expected)
    assert chz._prediction({(0, 0): 0.1}, 0, 1) == 0.1
    assert chz._prediction({}, 0, 0) is None


def test_seeds_from_the_committed_file_cover_the_sample():
    values = chz.committed_values(ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib", CELL)
    points, _ = cli.sample_points()
    for table in ("rise_constraint", "fall_constraint"):
        for check in ("setup_rising", "hold_rising"):
            for i, j in points:
                axes = chz.load_grids("typ_1p20V_25C").get(
                    chz.table_key(CELL, "D", check, table), chz.CONSTRAINT_GRID)
                key = chz.seed_key(CELL, "D", check, table, axes[0][i], axes[1][j])
                assert key in values


def test_seeds_from_a_missing_cell_fail():
    with pytest.raises(chz.CharacterisationError):
        chz.committed_values(ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib", "nocell")


def test_seeds_from_a_garbled_table_fail(tmp_path):
    text = (ROOT / "lib" / "typ_1p20V_25C" / f"{CELL}.lib").read_text()
    start = text.index("rise_constraint (")
    tail = text[start:].replace('index_1 ("0.0186, 0.1000,', 'index_1 ("0.0186, 0.0500, 0.1000,', 1)
    broken = tmp_path / "broken.lib"
    broken.write_text(text[:start] + tail)
    with pytest.raises(chz.CharacterisationError):
        chz.committed_values(broken, CELL)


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
