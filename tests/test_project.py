# ---------------------------------------------------------------------------
# test_project.py  Sign-off configuration, pending list and committed files
# ---------------------------------------------------------------------------
import ast
import io
import re
import tomllib
from pathlib import Path

import docutils.core
import pytest

from lutra import cli, corners, kit
from lutra.characterise import grid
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


# ---------------------------------------------------------------------------
# Every part of the specification built or pending
# ---------------------------------------------------------------------------
def specification(text: str) -> tuple[list[str], list[str]]:
    """Cells and corner names of the locked specification."""
    data = tomllib.loads(text)
    try:
        cells = list(data["library"]["cells"])
        names = [corner["name"] for corner in data["corner"]]
    except (KeyError, TypeError) as error:
        raise ValueError(f"the specification has no cell list or corner table: {error}") from None
    if not cells or not names:
        raise ValueError("the specification names no cell or no corner")
    return cells, names


def committed_pairs(folder: Path) -> set[tuple[str, str]]:
    return {(path.parent.name, path.stem) for path in Path(folder).glob("*/*.lib")
            if path.parent.name != "sample"}


def uncovered(cells, names, committed, keys) -> list[str]:
    """CELL/CORNER pairs with neither a committed file nor a row of their own cell or corner."""
    missing = []
    for corner in names:
        for cell in cells:
            if (corner, cell) in committed or f"lutra:liberty:{corner}/present" in keys or \
                    f"lutra:liberty:{cell}/{corner}/present" in keys:
                continue
            missing.append(f"{cell}/{corner}")
    return missing


def test_every_cell_and_corner_is_built_or_pending():
    cells, names = specification((ROOT / "signoff" / "lutra.limits.toml").read_text())
    keys = {key for key, _ in pending_rows(PENDING.read_text())}
    assert uncovered(cells, names, committed_pairs(ROOT / "lib"), keys) == []


def test_every_corner_with_a_lib_has_its_files():
    with_lib = {c["name"] for c in configuration()["corner"] if c.get("lib")}
    assert with_lib <= {corner for corner, _ in committed_pairs(ROOT / "lib")}


SPEC = """
[[corner]]
name = "typ_1p20V_25C"
[[corner]]
name = "slow_1p08V_125C"
[library]
cells = ["cell_a", "cell_b"]
"""


def test_a_pair_without_file_or_row_is_found():
    cells, names = specification(SPEC)
    committed = {("typ_1p20V_25C", "cell_a")}
    keys = {"lutra:liberty:slow_1p08V_125C/present"}
    assert uncovered(cells, names, committed, keys) == ["cell_b/typ_1p20V_25C"]
    keys.add("lutra:liberty:cell_b/typ_1p20V_25C/present")
    assert uncovered(cells, names, committed, keys) == []
    keys.discard("lutra:liberty:slow_1p08V_125C/present")
    assert uncovered(cells, names, committed, keys) == ["cell_a/slow_1p08V_125C",
                                                        "cell_b/slow_1p08V_125C"]


def test_a_row_of_another_corner_covers_nothing():
    cells, names = specification(SPEC)
    keys = {"lutra:liberty:cell_a/slow_1p08V_125C/present", "lutra:liberty:cell_b/present",
            "lutra:liberty:typ_1p20V_25C/absent"}
    assert uncovered(cells, names, set(), keys) == [
        "cell_a/typ_1p20V_25C", "cell_b/typ_1p20V_25C", "cell_b/slow_1p08V_125C"]


@pytest.mark.parametrize("text", [
    SPEC.replace("[library]", "[other]"),
    SPEC.replace('cells = ["cell_a", "cell_b"]', "cells = []"),
    "[library]\ncells = [\"cell_a\"]\n",
    SPEC.replace('name = "slow_1p08V_125C"', 'label = "slow_1p08V_125C"'),
])
def test_a_garbled_specification_fails(text):
    with pytest.raises(ValueError):
        specification(text)


# ---------------------------------------------------------------------------
# Every timing group of the kit's cell built or pending
# ---------------------------------------------------------------------------
def timing_groups(library, cell_name: str) -> set[tuple[str, str]]:
    cell = library.find("cell", cell_name)
    if cell is None:
        raise ValueError(f"no cell {cell_name}")
    return {(pin.name, timing.attr("timing_type")) for pin in cell.groups("pin")
            for timing in pin.groups("timing")}


def groups_missing(kit_groups, own_groups, cell_name: str, keys) -> list[str]:
    return sorted(f"{cell_name}/{pin}/{timing_type}" for pin, timing_type in kit_groups - own_groups
                  if f"plan:timing:{cell_name}/{pin}/{timing_type}" not in keys)


# every committed per-cell file of a built corner
BUILT_FILES = sorted(path for path in (ROOT / "lib").glob("*_*/*.lib")
                     if path.parent.name != "sample")


def _built_id(path):
    return f"{path.parent.name}/{path.stem}"


@pytest.fixture(scope="module")
def kit_libraries():
    from lutra.liberty import parser
    found = {}

    def library(corner):
        if corner not in found:
            found[corner] = parser.parse_file(kit.liberty(corner))
        return found[corner]
    return library


@pytest.mark.parametrize("path", BUILT_FILES, ids=_built_id)
def test_every_timing_group_of_the_kit_is_built_or_pending(path, kit_libraries):
    from lutra.liberty import parser
    keys = {key for key, _ in pending_rows(PENDING.read_text())}
    own = timing_groups(parser.parse_file(path), path.stem)
    kit_groups = timing_groups(kit_libraries(path.parent.name), path.stem)
    assert groups_missing(kit_groups, own, path.stem, keys) == []


def stale_rows(own_groups, cell_name: str, keys) -> list[str]:
    """plan:timing rows of groups that the written file holds after all."""
    return sorted(key for key in keys if any(
        key == f"plan:timing:{cell_name}/{pin}/{timing_type}" for pin, timing_type in own_groups))


@pytest.mark.parametrize("path", BUILT_FILES, ids=_built_id)
def test_no_plan_row_for_a_written_group(path):
    from lutra.liberty import parser
    keys = {key for key, _ in pending_rows(PENDING.read_text())}
    assert stale_rows(timing_groups(parser.parse_file(path), path.stem), path.stem, keys) == []


def test_a_stale_plan_row_is_found():
    keys = {"plan:timing:cell_a/CLK/min_pulse_width", "plan:timing:cell_b/CLK/min_pulse_width"}
    own = {("CLK", "min_pulse_width"), ("D", "setup_rising")}
    assert stale_rows(own, "cell_a", keys) == ["plan:timing:cell_a/CLK/min_pulse_width"]
    assert stale_rows({("D", "setup_rising")}, "cell_a", keys) == []


def test_a_kit_group_without_row_is_found():
    kit_groups = {("D", "setup_rising"), ("CLK", "min_pulse_width"), ("RESET_B", "min_pulse_width")}
    own = {("D", "setup_rising")}
    keys = {"plan:timing:cell_a/CLK/min_pulse_width", "plan:timing:cell_b/RESET_B/min_pulse_width"}
    assert groups_missing(kit_groups, own, "cell_a", keys) == ["cell_a/RESET_B/min_pulse_width"]
    assert groups_missing(kit_groups, own | {("RESET_B", "min_pulse_width")}, "cell_a",
                          keys) == []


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


def sample_corners() -> list[str]:
    return sorted(path.name for path in (ROOT / "lib" / "sample").iterdir())


def test_every_corner_with_a_lib_has_its_sample():
    with_lib = sorted(c["name"] for c in configuration()["corner"] if c.get("lib"))
    assert sample_corners() == with_lib


@pytest.mark.parametrize("corner", sample_corners())
def test_sample_equals_the_same_groups_of_the_full_file(corner):
    full = ROOT / "lib" / corner / f"{grid.SAMPLE_CELL}.lib"
    sample = ROOT / "lib" / "sample" / corner / f"{grid.SAMPLE_CELL}.lib"
    expected = cli.sample_record(cli.record_from_liberty(full, grid.SAMPLE_CELL))
    found = cli.record_from_liberty(sample, grid.SAMPLE_CELL)
    assert found["constraints"] == expected["constraints"]
    assert found["delays"] == expected["delays"]
    assert {c["timing_type"] for c in found["constraints"]} == {"setup_rising", "hold_rising"}
    assert [d["pin"] for d in found["delays"]] == ["Q"]


def test_committed_tables_sit_on_their_own_grids():
    """Each table of lib/CORNER has the grid that grids/CORNER.toml gives it."""
    for folder in sorted(path for path in (ROOT / "lib").iterdir() if path.name != "sample"):
        grids = grid.load_grids(folder.name)
        for path in sorted(folder.glob("*.lib")):
            rec = cli.record_from_liberty(path, path.stem)
            for entry in rec["constraints"]:
                for name, axes in entry["grids"].items():
                    key = grid.table_key(path.stem, entry["pin"], entry["timing_type"], name,
                                         entry["when"])
                    expected = grids.get(key, grid.CONSTRAINT_GRID)
                    assert [list(axis) for axis in axes] == [list(a) for a in expected], key
            for entry in rec["pulses"]:
                for name, axis in entry["grids"].items():
                    key = grid.table_key(path.stem, entry["pin"], entry["timing_type"], name)
                    expected = grids.get(key, (grid.DELAY_GRID[0],))[0]
                    assert list(axis) == list(expected), key
            for entry in rec["delays"]:
                for name, axes in entry["grids"].items():
                    key = grid.delay_key(path.stem, entry["pin"], entry["related_pin"],
                                         entry["timing_type"], name, entry["when"])
                    expected = grids.get(key, grid.DELAY_GRID)
                    assert [list(axis) for axis in axes] == [list(a) for a in expected], key


# ---------------------------------------------------------------------------
# Characterisation stages
# ---------------------------------------------------------------------------
STAGES = ["settings", "base", "grid", "worker", "progress", "schedule", "records", "output", "startup"]


def stage_imports(path: Path) -> set[str]:
    """Stages of lutra.characterise that a module imports."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            # a relative import counts from lutra.characterise
            parts = ["lutra", "characterise"][:3 - node.level] if node.level else []
            module = ".".join(parts + ([node.module] if node.module else []))
            if module == "lutra.characterise":
                found |= {alias.name for alias in node.names}
            elif module.startswith("lutra.characterise."):
                found.add(module.split(".")[2])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[2] for alias in node.names
                      if alias.name.startswith("lutra.characterise.")}
    return found


def backward_imports(folder: Path, stages: list[str]) -> list[str]:
    modules = sorted(path.stem for path in folder.glob("*.py") if path.stem != "__init__")
    if modules != sorted(stages):
        return [f"modules {modules} are not the stages {sorted(stages)}"]
    return [f"{name} imports {used}" for position, name in enumerate(stages)
            for used in sorted(stage_imports(folder / f"{name}.py"))
            if used not in stages[:position]]


def test_characterise_stages_import_only_earlier_stages():
    assert backward_imports(ROOT / "lutra" / "characterise", STAGES) == []


def test_a_stage_importing_a_later_one_is_found(tmp_path):
    for name in STAGES:
        (tmp_path / f"{name}.py").write_text("from lutra.characterise import base\n")
    (tmp_path / "grid.py").write_text("from lutra.characterise.records import record\n")
    (tmp_path / "worker.py").write_text("from lutra.characterise import grid, schedule\n")
    (tmp_path / "progress.py").write_text("from .records import record\nfrom . import output\n"
                                          "from .. import cells\n")
    assert backward_imports(tmp_path, STAGES) == [
        "settings imports base", "base imports base", "grid imports records",
        "worker imports schedule",
        "progress imports output", "progress imports records"]
    (tmp_path / "extra.py").write_text("")
    assert backward_imports(tmp_path, STAGES)[0].startswith("modules")


# ---------------------------------------------------------------------------
# Documents
# ---------------------------------------------------------------------------
def rst_warnings(path: Path) -> str:
    stream = io.StringIO()
    docutils.core.publish_doctree(path.read_text(), source_path=str(path), settings_overrides={
        "report_level": 2, "halt_level": 5, "warning_stream": stream})
    return stream.getvalue()


@pytest.mark.parametrize("name", ["method.rst", "design_review.rst"])
def test_documents_parse_without_warnings(name):
    assert rst_warnings(ROOT / "doc" / name) == ""


def test_a_short_title_overline_is_found(tmp_path):
    path = tmp_path / "short.rst"
    path.write_text("=====\nLUTRA characterisation method\n=====\n\nText.\n")
    assert "Title overline too short" in rst_warnings(path)
