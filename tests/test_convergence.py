# ---------------------------------------------------------------------------
# test_convergence.py  Transient settings, the convergence point list and its figures
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from lutra import spice
from lutra.characterise import base, settings, worker
from lutra.proof import convergence, lookup

CELL = "sg13g2_dfrbp_1"
KEY = f"{CELL}/D/setup_rising/rise_constraint"

# corners of the grid all differ
TABLE = dict(group="constraint", cell=CELL, pin="D", timing_type="setup_rising",
             table="rise_constraint", edge="rise", sides=[{}], when="",
             index_1=[0.1, 0.5, 1.5], index_2=[0.2, 0.9],
             values=[[0.011, 0.023], [0.037, 0.041], [0.053, 0.067]])


# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------
def test_settings_are_parsed_and_garbled_ones_refused():
    assert convergence.parse_settings("20e-12/1e-4") == settings.Settings("20e-12", "1e-4")
    for text in ("20e-12", "20e-12/x", "0/1e-4", "-2e-12/1e-5", "2e-12/1", "2e-12/"):
        with pytest.raises(convergence.ConvergenceError):
            convergence.parse_settings(text)


def test_settings_are_written_into_the_deck():
    chosen = settings.Settings("5e-12", "1e-5")
    assert "reltol=1e-5" in chosen.options
    assert chosen.options == spice.options("1e-5")
    assert spice.OPTIONS == spice.options("1e-4")
    assert chosen.name == "5 ps, reltol 1e-5"


def test_every_built_corner_has_settings_and_a_simulation_error():
    for corner in settings.CHOSEN:
        assert settings.chosen(corner) == settings.CHOSEN[corner]
        assert 0.0 <= settings.simulation_error(corner) < lookup.UNSEEN_PS / 2
    assert set(settings.CHOSEN) == set(settings.SIMULATION_ERROR_PS)


def error_on_page(text: str, chosen: settings.Settings) -> float:
    """The larger of the chosen settings' two largest differences on a convergence page."""
    row = next(line for line in text.splitlines() if line.startswith(f"| {chosen.name} |"))
    cells = [cell.strip() for cell in row.strip("|").split("|")]
    return max(abs(float(cell.split(" at ")[0])) for cell in cells[4:6])


def test_each_simulation_error_is_the_largest_that_its_convergence_pages_give():
    root = Path(__file__).parent.parent
    assert set(settings.RUNS) == set(settings.CHOSEN)
    for corner, names in settings.RUNS.items():
        assert len(names) == 2, corner             # the grid corners and the inner points
        found = [error_on_page((root / "reports" / corner / f"convergence_{name}.md")
                               .read_text(), settings.CHOSEN[corner]) for name in names]
        assert max(found) == pytest.approx(settings.simulation_error(corner)), corner


def test_the_page_reader_refuses_a_page_without_the_settings():
    with pytest.raises(StopIteration):
        error_on_page("| 5 ps, reltol 1e-5 | 1 | 1 | 1 | +0.25 at a | -0.50 at a |",
                      settings.Settings("20e-12", "1e-5"))
    assert error_on_page("| 20 ps, reltol 1e-5 | 1 | 1 | 1 | +0.25 at a | -0.50 at a |",
                         settings.Settings("20e-12", "1e-5")) == 0.5
    assert error_on_page("| 20 ps, reltol 1e-5 | 1 | 1 | 1 | -0.75 at a | +0.50 at a |",
                         settings.Settings("20e-12", "1e-5")) == 0.75


def test_a_corner_without_settings_or_error_is_refused():
    with pytest.raises(settings.SettingsError):
        settings.chosen("nokit_1p20V_25C")
    with pytest.raises(settings.SettingsError):
        settings.simulation_error("nokit_1p20V_25C")


def test_the_context_carries_the_corner_settings():
    for corner in settings.CHOSEN:
        assert base.context(corner, Path("build")).settings == settings.CHOSEN[corner]


# ---------------------------------------------------------------------------
# Point list
# ---------------------------------------------------------------------------
def test_corner_points_are_the_fastest_and_slowest_of_each_axis():
    assert convergence.corner_points(TABLE) == [(0.1, 0.2), (0.1, 0.9), (1.5, 0.2), (1.5, 0.9)]
    width = dict(TABLE, group="pulse", index_1=[0.02, 0.3, 2.5], index_2=[0.0])
    assert convergence.corner_points(width) == [(0.02, 0.02), (2.5, 2.5)]


def test_jobs_are_seeded_from_the_written_corner_value():
    points = [dict(table=dict(TABLE, sides=[{"RESET_B": 1}, {"RESET_B": 0}]), related=1.5,
                   constrained=0.2, key="k")]
    jobs = convergence.jobs_for(points)
    assert [job["side_index"] for job in jobs] == [0, 1]
    assert all(job["prediction"] == pytest.approx(0.053) for job in jobs)
    assert all(job["related_slew"] == 1.5 and job["constrained_slew"] == 0.2 for job in jobs)


LIB = Path(__file__).parent.parent / "lib" / "typ_1p20V_25C"
HOLD = f"{CELL}/D/hold_rising/rise_constraint"


def test_a_named_point_inside_its_grid_is_searched_there():
    points = convergence.points_at(LIB, [CELL], [f"{HOLD}@0.4,1.7537"])
    assert [(p["related"], p["constrained"]) for p in points] == [(0.4, 1.7537)]
    assert points[0]["key"] == f"{HOLD}@0.400000,1.753700"
    assert points[0]["table"]["timing_type"] == "hold_rising"


@pytest.mark.parametrize("key", [
    f"{HOLD}@3.0,1.0",                            # past the last related transition
    f"{HOLD}@0.4,3.0",                            # past the last constrained transition
    f"{HOLD}@0.001,1.0",                          # before the first related transition
    f"{HOLD}@0.4",                                # one transition only
    f"{HOLD}@0.4,x",                              # garbled
    f"{HOLD}",                                    # no point
    f"{CELL}/D/hold_rising/nokit_constraint@0.4,1.0",   # no such table
])
def test_a_named_point_outside_its_grid_or_garbled_fails(key):
    with pytest.raises(convergence.ConvergenceError):
        convergence.points_at(LIB, [CELL], [key])


def test_named_points_and_a_pattern_together_are_refused(tmp_path):
    import argparse
    args = argparse.Namespace(cells=[CELL], corner="typ_1p20V_25C", name="CVx",
                              settings=["20e-12/1e-5"], only="*", at=[f"{HOLD}@0.4,1.7537"],
                              build=str(tmp_path), jobs=1)
    with pytest.raises(convergence.ConvergenceError):
        convergence.command(args, Path(__file__).parent.parent)
    assert not (tmp_path / convergence.CONVERGENCE).exists()


def test_no_named_point_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.points_at(LIB, [CELL], [])


def test_a_point_list_that_matches_nothing_fails():
    with pytest.raises(convergence.ConvergenceError):
        convergence.point_list(Path(__file__).parent.parent / "lib" / "typ_1p20V_25C", [CELL],
                               "*nothing*")


# ---------------------------------------------------------------------------
# Values and differences
# ---------------------------------------------------------------------------
def result(key, value, **more):
    return dict(key=key, value=value, good=True, **more)


def test_the_largest_side_state_counts_in_both_orders():
    assert convergence.values_of([result("a", 0.01), result("a", 0.03)]) == {"a": 0.03}
    assert convergence.values_of([result("a", 0.03), result("a", 0.01)]) == {"a": 0.03}


def test_a_failed_side_state_fails_the_point_in_both_orders():
    failed = dict(key="a", error="SearchError: no passing margin")
    assert convergence.values_of([result("a", 0.03), failed]) == {"a": None}
    assert convergence.values_of([failed, result("a", 0.03)]) == {"a": None}
    assert convergence.values_of([dict(result("a", 0.03), good=False)]) == {"a": None}


def record(first: dict, second: dict) -> dict:
    return {"name": "CVt", "corner": "typ_1p20V_25C", "points": sorted(first), "settings": [
        {"max_step": "20e-12", "reltol": "1e-4", "values": first},
        {"max_step": "2e-12", "reltol": "1e-5", "values": second}]}


def test_the_largest_difference_in_both_orders():
    one = record({"a": 0.0100, "b": 0.0200}, {"a": 0.0103, "b": 0.0199})
    two = record({"a": 0.0100, "b": 0.0200}, {"a": 0.0101, "b": 0.0196})
    top = convergence.largest(convergence.differences(one, 0, 1, 1000))
    assert top["key"] == "a" and top["difference_ps"] == pytest.approx(-0.3)
    top = convergence.largest(convergence.differences(two, 0, 1, 1000))
    assert top["key"] == "b" and top["difference_ps"] == pytest.approx(+0.4)


def test_a_point_without_a_value_or_an_empty_list_fails():
    rows = convergence.differences(record({"a": 0.01}, {"a": None}), 0, 1, 1000)
    with pytest.raises(convergence.ConvergenceError):
        convergence.largest(rows)
    with pytest.raises(convergence.ConvergenceError):
        convergence.largest([])
    with pytest.raises(convergence.ConvergenceError):
        convergence.differences(record({"a": 0.01}, {"a": 0.01}), 0, 2, 1000)


def test_the_report_needs_the_fine_settings():
    run = record({"a": 0.0100}, {"a": 0.0103})
    for each in run["settings"]:
        each.update(results=[], simulations=0, cpu=0.0)
    text = convergence.report_text(run, 1000, "lutra converge")
    assert "| 20 ps, reltol 1e-4 | 0 | 0 | 0 | -0.30 at a | not run |" in text
    assert "| a | 10.00 (-0.30) | 10.30 |" in text
    run["settings"][1].update(max_step="5e-12")
    with pytest.raises(convergence.ConvergenceError):
        convergence.report_text(run, 1000, "lutra converge")


# ---------------------------------------------------------------------------
# The simulation error held at one point of each corner
# ---------------------------------------------------------------------------
# one point of each corner's convergence run, with the value at the fine
# settings that the run found (ns): the settings used before the runs are
# more than the simulation error away from it there
HELD = {
    "typ_1p20V_25C": ("sg13g2_dfrbp_1/D/hold_rising/rise_constraint@*", 2.5074, 2.5074,
                      -0.26150),                                              # run CV1
    "slow_1p08V_125C": ("sg13g2_dfrbp_1/D/hold_rising/rise_constraint@*", 2.5074, 0.0186,
                        0.07850),                                             # run CV2
}


@pytest.mark.sim
@pytest.mark.parametrize("corner", sorted(HELD))
def test_chosen_settings_stay_within_the_simulation_error_at_one_point(corner, tmp_path):
    key, related, constrained, fine_ns = HELD[corner]
    ctx = base.context(corner, tmp_path)
    tables = convergence.point_list(Path(__file__).parent.parent / "lib" / corner, [CELL], key)
    point = next(p for p in tables if p["related"] == related and
                 p["constrained"] == constrained)
    found = [worker.run_search(ctx, job) for job in convergence.jobs_for([point])]
    value = convergence.values_of(found)[point["key"]]
    assert value is not None
    difference_ps = (value - fine_ns) * ctx.time_unit / 1e-12
    assert abs(difference_ps) <= settings.simulation_error(corner) + 1e-9


def test_the_held_points_are_on_the_grid_corners_of_their_tables():
    for corner, (key, related, constrained, _) in HELD.items():
        points = convergence.point_list(Path(__file__).parent.parent / "lib" / corner, [CELL],
                                        key)
        assert any(p["related"] == related and p["constrained"] == constrained
                   for p in points), corner
