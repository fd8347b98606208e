# ---------------------------------------------------------------------------
# test_project.py  Sign-off configuration, pending list and committed files
# ---------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

from lutra import characterise as chz
from lutra import cli, corners, kit
from lutra.liberty import build
from lutra.liberty.merge import check_digest
from lutra.proof import report

ROOT = Path(__file__).resolve().parent.parent
PENDING = ROOT / "signoff" / "pending"
ACCURACY = re.compile(r"reference|goals|kit_median|unseen|class|timed|paths", re.I)


def configuration(path=ROOT / "signoff" / "lutra.toml") -> dict:
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    merged = {"corner": [], "goal": []}
    if "include" in data:
        included = configuration(ROOT / data["include"])
        for key in merged:
            merged[key] += included.get(key, [])
    for key in merged:
        merged[key] += data.get(key, [])
    return merged


def goals_missing(config: dict) -> list[str]:
    with_lib = {c["name"] for c in config["corner"] if c.get("lib")}
    bounded = {g["figure"] for g in config["goal"] if g.get("max", 1e9) <= 25}
    return sorted(name for name in with_lib
                  if f"kit_median_error_{name}_constraints_pct" not in bounded)


def pending_rows(text: str) -> list[tuple[str, str]]:
    return report.pending_rows(text, "signoff/pending")


def accuracy_rows(rows) -> list[str]:
    return [key for key, _ in rows if ACCURACY.search(key)]


def disallowed_rows(rows) -> list[str]:
    """Rows that would let a value check stand open.

    Only a part that is not built (liberty .../present), a group left out
    of the written library with its measured reason (arc:left-out:...), a
    row against the sign-off tool itself (reason starting with tool:) and
    the project's own plan rows may stand.
    """
    bad = []
    for key, reason in rows:
        name, check = key.split(":")[:2]
        if reason.startswith("tool:") or name == "plan":
            continue
        if name == "arc" and check == "left-out":
            continue
        if name == "lutra" and check == "liberty" and key.endswith("/present"):
            continue
        bad.append(key)
    return bad


# ---------------------------------------------------------------------------
# Goals for every built corner
# ---------------------------------------------------------------------------
def test_every_corner_with_a_lib_has_its_kit_median_goal():
    assert goals_missing(configuration()) == []


def test_a_corner_lib_without_goal_is_found():
    config = {"corner": [{"name": "typ_1p20V_25C", "lib": ["a.lib"]},
                         {"name": "slow_1p08V_125C", "lib": ["b.lib"]}],
              "goal": [{"figure": "kit_median_error_typ_1p20V_25C_constraints_pct", "max": 25}]}
    assert goals_missing(config) == ["slow_1p08V_125C"]


def test_a_goal_looser_than_the_plain_bound_does_not_count():
    config = {"corner": [{"name": "typ_1p20V_25C", "lib": ["a.lib"]}],
              "goal": [{"figure": "kit_median_error_typ_1p20V_25C_constraints_pct", "max": 25.1}]}
    assert goals_missing(config) == ["typ_1p20V_25C"]


# ---------------------------------------------------------------------------
# Pending list
# ---------------------------------------------------------------------------
def test_pending_holds_no_accuracy_check():
    assert accuracy_rows(pending_rows(PENDING.read_text())) == []


def test_pending_holds_only_unbuilt_parts():
    assert disallowed_rows(pending_rows(PENDING.read_text())) == []


@pytest.mark.parametrize("key", ["lutra:rebuilt:lib/sample/*", "lutra:arcs:*/setup/*",
                                 "lutra:faults:*", "lutra:goals:*", "lutra:reference:*",
                                 "lutra:liberty:typ_1p20V_25C/opensta"])
def test_a_value_check_row_is_refused(key):
    assert disallowed_rows(pending_rows(f"{key}  a reason\n")) == [key]


def test_a_left_out_group_row_is_allowed():
    row = "arc:left-out:sg13g2_dfrbp_1/typ_1p20V_25C/RESET_B/removal_rising  no bracket\n"
    assert disallowed_rows(pending_rows(row)) == []


def test_a_tool_row_is_allowed():
    assert disallowed_rows(pending_rows("lutra:arcs:x  tool: the check cannot read y\n")) == []


def test_an_accuracy_row_is_found():
    rows = pending_rows("lutra:goals:kit_median_error_typ_1p20V_25C_constraints_pct  30 %\n"
                        "lutra:liberty:slow_1p08V_125C/present  not built\n")
    assert accuracy_rows(rows) == ["lutra:goals:kit_median_error_typ_1p20V_25C_constraints_pct"]


def test_a_garbled_pending_row_fails():
    with pytest.raises(ValueError):
        pending_rows("lutra:liberty:x/present\n")
    with pytest.raises(ValueError):
        pending_rows("not a key at all  because\n")


def test_every_unbuilt_cell_and_corner_is_pending():
    limits = tomllib.loads((ROOT / "signoff" / "lutra.limits.toml").read_text())
    keys = {key for key, _ in pending_rows(PENDING.read_text())}
    built = {path.stem for path in (ROOT / "lib" / "typ_1p20V_25C").glob("*.lib")}
    for cell in limits["library"]["cells"]:
        if cell not in built:
            assert f"lutra:liberty:{cell}/typ_1p20V_25C/present" in keys
    with_lib = {c["name"] for c in configuration()["corner"] if c.get("lib")}
    for corner in limits["corner"]:
        if corner["name"] not in with_lib:
            assert f"lutra:liberty:{corner['name']}/present" in keys


# ---------------------------------------------------------------------------
# Committed Liberty files
# ---------------------------------------------------------------------------
COMMITTED = sorted((ROOT / "lib").glob("*/*.lib")) + sorted((ROOT / "lib").glob("sample/*/*.lib"))


def test_committed_files_exist():
    assert (ROOT / "lib" / "typ_1p20V_25C").is_dir()
    assert COMMITTED


@pytest.mark.parametrize("path", COMMITTED, ids=lambda p: str(p.relative_to(ROOT)))
def test_committed_file_size_and_digest(path):
    text = path.read_text()
    build.check_size(text)
    corner = path.parent.name
    check_digest(path, kit.kit_digest(corners.load()[corner].section))


def test_sample_equals_the_same_groups_of_the_full_file():
    full = ROOT / "lib" / chz.SAMPLE_CORNER / f"{chz.SAMPLE_CELL}.lib"
    sample = ROOT / "lib" / "sample" / chz.SAMPLE_CORNER / f"{chz.SAMPLE_CELL}.lib"
    expected = cli.sample_record(cli.record_from_liberty(full, chz.SAMPLE_CELL))
    found = cli.record_from_liberty(sample, chz.SAMPLE_CELL)
    assert found["constraints"] == expected["constraints"]
    assert found["delays"] == expected["delays"]
    assert {c["timing_type"] for c in found["constraints"]} == {"setup_rising", "hold_rising"}
    assert [d["pin"] for d in found["delays"]] == ["Q"]


def test_committed_tables_sit_on_their_own_grids():
    """Each constraint table of lib/CORNER has the grid that grids/CORNER.toml gives it."""
    for folder in sorted(path for path in (ROOT / "lib").iterdir() if path.name != "sample"):
        grids = chz.load_grids(folder.name)
        for path in sorted(folder.glob("*.lib")):
            rec = cli.record_from_liberty(path, path.stem)
            for entry in rec["constraints"]:
                for name, axes in entry["grids"].items():
                    key = chz.table_key(path.stem, entry["pin"], entry["timing_type"], name,
                                        entry["when"])
                    expected = grids.get(key, chz.CONSTRAINT_GRID)
                    assert [list(axis) for axis in axes] == [list(a) for a in expected], key
