# ---------------------------------------------------------------------------
# test_sidebyside.py  Cost and agreement of two searches' records
# ---------------------------------------------------------------------------
import json

import pytest

from lutra import cli
from lutra.proof import sidebyside
from lutra.proof.sidebyside import SideBySideError


def point(related, constrained, value, passfail, simulations, runs, cpu, prediction=0.1,
          table="rise_constraint"):
    return dict(pin="D", timing_type="setup_rising", table=table, side_index=0,
                related_slew=related, constrained_slew=constrained, value=value,
                passfail=passfail, samples=simulations, simulations=simulations, runs=runs,
                hits=0, cpu=cpu, prediction=prediction, gap=0.02)


def record(points, search="interpolation"):
    return {"cell": "sg13g2_dfrbp_1", "corner": "typ_1p20V_25C", "left_out": [],
            "stats": {"points": points, "search": [search]}}


def pair(delta_value=0.0, delta_passfail=0.0, where=(0.4, 1.0)):
    grid = [(0.0186, 0.0186), (0.0186, 1.0), (0.4, 0.0186), (0.4, 1.0)]
    first = [point(r, c, 0.1 + r / 10 + c / 100, 0.08 + r / 10, 25, 25, 20.0,
                   prediction=None if (r, c) == grid[0] else 0.1) for r, c in grid]
    second = []
    for n, (r, c) in enumerate(grid):
        shift = (delta_value, delta_passfail) if (r, c) == where else (0.0, 0.0)
        second.append(point(r, c, first[n]["value"] + shift[0] / 1000,
                            first[n]["passfail"] + shift[1] / 1000, 10 + n, 4 + n, 6.0 + n,
                            prediction=first[n]["prediction"]))
    return record(first, "bisection"), record(second)


# ---------------------------------------------------------------------------
# Agreement
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("delta, beyond", [(0.49, False), (0.51, True)])
def test_pushout_bound(delta, beyond):
    found = sidebyside.compare(*pair(delta_value=delta))
    assert found["pushout"][0] == pytest.approx(delta)
    assert bool(found["beyond"]) is beyond


@pytest.mark.parametrize("delta, beyond", [(0.99, False), (1.01, True)])
def test_passfail_bound(delta, beyond):
    found = sidebyside.compare(*pair(delta_passfail=delta))
    assert found["passfail"][0] == pytest.approx(delta)
    assert bool(found["beyond"]) is beyond
    assert all(name == "passfail" for name, *_ in found["beyond"])


@pytest.mark.parametrize("sign", [+1, -1])
def test_largest_difference_in_both_orders(sign):
    first, second = pair(delta_value=sign * 0.3, where=(0.0186, 1.0))
    # a second, larger difference at another point, in the other sense
    second["stats"]["points"][3]["value"] -= sign * 0.4 / 1000
    for a, b, flip in ((first, second, 1), (second, first, -1)):
        found = sidebyside.compare(a, b)
        assert found["pushout"][0] == pytest.approx(-sign * 0.4 * flip)
        assert found["pushout"][1][4:] == (0.4, 1.0)


def test_records_on_different_points_are_refused():
    first, second = pair()
    second["stats"]["points"].pop()
    with pytest.raises(SideBySideError, match="different points"):
        sidebyside.compare(first, second)


def test_a_point_without_a_value_is_refused():
    first, second = pair()
    del second["stats"]["points"][1]["passfail"]
    with pytest.raises(SideBySideError, match="no passfail"):
        sidebyside.compare(first, second)


def test_empty_records_are_refused():
    with pytest.raises(SideBySideError, match="no points"):
        sidebyside.compare(record([]), record([]))


# ---------------------------------------------------------------------------
# Cost
# ---------------------------------------------------------------------------
def test_cost_by_hand():
    _, second = pair()
    found = sidebyside.cost(second)
    # simulations 10, 11, 12, 13 with the first point first; runs 4 to 7; CPU 6 to 9 s
    assert found["simulations_first"] == 10
    assert found["simulations_seeded"] == 12
    assert found["runs_seeded"] == 6
    assert found["cpu_per_point"] == pytest.approx(7.5)
    assert found["cpu_per_simulation"] == pytest.approx(30 / 46)
    assert found["cpu_per_table"] == {("D", "setup_rising", "rise_constraint"): 30.0}


@pytest.mark.parametrize("simulations, expected", [(1, 7.5), (2, 3.75)])
def test_cpu_per_simulation_of_a_lone_point(simulations, expected):
    lone = record([point(0.0186, 0.0186, 0.1, 0.08, simulations, 1, 7.5, prediction=None)])
    assert sidebyside.cost(lone)["cpu_per_simulation"] == pytest.approx(expected)


def test_cpu_per_simulation_without_simulations_says_none():
    assert sidebyside.cost(record([]))["cpu_per_simulation"] is None
    idle = record([point(0.0186, 0.0186, 0.1, 0.08, 0, 0, 7.5, prediction=None)])
    assert sidebyside.cost(idle)["cpu_per_simulation"] is None


def test_report_shows_none_for_cpu_per_simulation_without_simulations():
    first, second = pair()
    for item in second["stats"]["points"]:
        item["simulations"] = 0
    text = sidebyside.report_text(["one.json", "two.json"], [first, second], "test")
    assert "| CPU seconds per simulation | 0.80 | none |" in text


def test_cost_of_a_record_with_a_group_left_out_is_refused():
    _, second = pair()
    second["left_out"] = [{"group": "sg13g2_dfrbp_1/D/setup_rising", "reason": "x"}]
    with pytest.raises(SideBySideError, match="left out"):
        sidebyside.cost(second)


def test_cost_with_cache_hits_is_refused():
    _, second = pair()
    second["stats"]["points"][2]["hits"] = 1
    with pytest.raises(SideBySideError, match="from the cache"):
        sidebyside.cost(second)


def test_cost_without_cpu_is_refused():
    _, second = pair()
    second["stats"]["points"][0]["cpu"] = None
    with pytest.raises(SideBySideError, match="no cpu"):
        sidebyside.cost(second)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(SideBySideError, match="cannot read"):
        sidebyside.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{ not json")
    with pytest.raises(SideBySideError, match="cannot read"):
        sidebyside.load(tmp_path / "bad.json")
    (tmp_path / "bare.json").write_text(json.dumps({"cell": "x", "corner": "y", "stats": {}}))
    with pytest.raises(SideBySideError, match="per-point"):
        sidebyside.load(tmp_path / "bare.json")


def test_report_names_both_searches_and_the_finding(tmp_path, capsys):
    first, second = pair(delta_value=0.75)
    paths = []
    for name, rec in (("one.json", first), ("two.json", second)):
        (tmp_path / name).write_text(json.dumps(rec))
        paths.append(str(tmp_path / name))
    out = tmp_path / "report.md"
    assert cli.main(["side-by-side", *paths, "--names", "B", "I", "--out", str(out)]) == 0
    text = out.read_text()
    assert "| Figure | bisection | interpolation |" in text
    assert "+0.75 ps" in text and "1 entries differ by more than their bound" in text
    assert cli.main(["side-by-side", paths[0], str(tmp_path / "none.json")]) == 2
