# ---------------------------------------------------------------------------
# test_classes.py  Class-bound gate on kit reference errors
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from lutra import liberty
from lutra.liberty.tree import Group, quote
from lutra.proof import classes
from lutra.proof.classes import CONSTRAINT_TABLES, TABLE_KINDS, ClassError, check, main

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CSV = CASES / "reference_small.csv"
BOUNDS = CASES / "class_bounds_small.toml"
CORNER = "typ_1p20V_25C"
COMMITTED = ROOT / "lib" / CORNER
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"


def write_csv(path: Path, rows: list[str], header: str = HEADER) -> Path:
    path.write_text("\n".join([header] + rows) + "\n")
    return path


def csv_rows(path: Path) -> list[str]:
    return path.read_text().splitlines()[1:]


# ---------------------------------------------------------------------------
# Libraries built from the committed files
# ---------------------------------------------------------------------------
def tables_of(library: Group, cell: str):
    """Key, timing group and table group of every constraint and delay table."""
    for pin in library.find("cell", cell).groups("pin"):
        for timing in pin.groups("timing"):
            arc = f"{timing.attr('related_pin')}-{pin.name}"
            for group in timing.groups():
                if group.kind in TABLE_KINDS:
                    yield (cell, arc, timing.attr("timing_type"), group.kind), timing, group


def cut(group: Group, known: dict, span: list[int]) -> None:
    """Keep the first span[0] x span[1] entries of a table."""
    shape = liberty.table(group, known)
    rows, columns = span
    if len(shape.indices) == 1:
        # a pulse width: one row, its one index counted as the first
        group.set_complex("index_1", [quote(", ".join(shape.indices[0][:rows]))])
        group.set_complex("values", [quote(", ".join(shape.rows[0][:rows]))])
        return
    group.set_complex("index_1", [quote(", ".join(shape.indices[0][:rows]))])
    group.set_complex("index_2", [quote(", ".join(shape.indices[1][:columns]))])
    group.set_complex("values", [quote(", ".join(row[:columns])) for row in shape.rows[:rows]])


def library_for(reference: Path, folder: Path) -> Path:
    """Liberty folder of the cells of a CSV, cut to the tables and grids its rows name.

    A named table keeps the points its rows reach. A constraint table that no row names is
    dropped, and so is a timing group left without tables.
    """
    spans = {}
    for row in csv_rows(reference):
        fields = row.split(",")
        span = spans.setdefault(tuple(fields[:4]), [0, 0])
        for axis, position in enumerate(int(number) for number in fields[4].split()):
            span[axis] = max(span[axis], position + 1)

    lib_dir = folder / "lib" / CORNER
    lib_dir.mkdir(parents=True, exist_ok=True)
    for cell in sorted({key[0] for key in spans}):
        library = liberty.parse_file(COMMITTED / f"{cell}.lib")
        known = liberty.tables.templates(library)
        for key, timing, group in list(tables_of(library, cell)):
            if key in spans:
                cut(group, known, spans[key])
            elif group.kind in CONSTRAINT_TABLES:
                timing.remove(lambda child: child is group)
        for pin in library.find("cell", cell).groups("pin"):
            pin.remove(lambda child: isinstance(child, Group) and child.kind == "timing"
                       and not any(group.kind in TABLE_KINDS for group in child.groups()))
        (lib_dir / f"{cell}.lib").write_text(liberty.write(library))
    return lib_dir


def committed_library(folder: Path, edit=None) -> Path:
    """Liberty folder of the committed files, each tree passed to edit before it is written."""
    lib_dir = folder / "lib" / CORNER
    lib_dir.mkdir(parents=True, exist_ok=True)
    for path in sorted(COMMITTED.glob("*.lib")):
        library = liberty.parse_file(path)
        if edit:
            edit(library.find("cell", path.stem))
        (lib_dir / path.name).write_text(liberty.write(library))
    return lib_dir


def without_timing(cell_group: Group, pin: str, timing_type: str) -> None:
    taken = cell_group.find("pin", pin).remove(
        lambda child: isinstance(child, Group) and child.kind == "timing"
        and child.attr("timing_type") == timing_type)
    assert taken == 1


def complete_rows(lib_dir: Path) -> list[str]:
    """One row per entry of every table, kit at the library value and own 1.5 ps off."""
    rows = []
    for path in sorted(lib_dir.glob("*.lib")):
        library = liberty.parse_file(path)
        known = liberty.tables.templates(library)
        for key, _, group in tables_of(library, path.stem):
            table = liberty.table(group, known)
            for i, values in enumerate(table.values()):
                for j, value in enumerate(values):
                    kit = round(1000 * value, 1)
                    error = 1.5 if (i + j) % 2 else -1.5
                    # a one-dimensional table, a pulse width, has one index
                    index = f"{j}" if len(table.indices) == 1 else f"{i} {j}"
                    rows.append(f"{','.join(key)},{index},{kit + error:.1f},{kit:.1f}")
    return rows


@pytest.fixture
def small_lib(tmp_path):
    """Library of the small case, cut to the tables and single points of its rows."""
    return library_for(CSV, tmp_path / "small")


@pytest.fixture
def complete(tmp_path):
    """The committed library and a CSV with a row for every entry of it."""
    lib_dir = committed_library(tmp_path / "complete")
    reference = write_csv(tmp_path / "reference.csv", complete_rows(lib_dir))
    return lib_dir, reference


def write_bounds(path: Path, bounds: dict[str, float], corner: str = CORNER) -> Path:
    text = ""
    for cls, bound in bounds.items():
        text += (f"[{corner}.{cls}]\nbound_ps = {bound}\nreason   = \"case bound\"\n"
                 f"run      = \"S1\"\n\n")
    path.write_text(text)
    return path


def data_rows(errors: list[float], cell: str = "sg13g2_dfrbp_1") -> list[str]:
    """Setup rows against a kit value of 100 ps, one per error."""
    return [f"{cell},CLK-D,setup_rising,rise_constraint,0 {column},{100.0 + error!r},100.0"
            for column, error in enumerate(errors)]


def async_rows(errors: list[float], cell: str = "sg13g2_dfrbp_1") -> list[str]:
    return [f"{cell},CLK-RESET_B,recovery_rising,rise_constraint,0 {column},"
            f"{100.0 + error!r},100.0" for column, error in enumerate(errors)]


def verdicts(results) -> dict[str, bool]:
    return {result.cls: result.passed for result in results}


# ---------------------------------------------------------------------------
# Small case
# ---------------------------------------------------------------------------
def test_small_case_figures(small_lib):
    results = {result.cls: result for result in check(CSV, BOUNDS, CORNER, small_lib)}
    assert list(results) == ["data", "async"]
    data, asynchronous = results["data"], results["async"]
    assert (data.entries, data.median_error_ps, data.median_kit_ps) == (5, 6.0, 100.0)
    assert data.cap_ps == pytest.approx(50.0)
    assert (asynchronous.entries, asynchronous.median_error_ps) == (3, 2.0)
    assert asynchronous.cap_ps == pytest.approx(40.0)
    assert data.passed and asynchronous.passed


def test_small_case_prints_every_class(small_lib, capsys):
    assert main(CSV, BOUNDS, CORNER, small_lib) == 0
    out = capsys.readouterr().out
    assert "PASS" in out and "MISS" not in out
    assert "scan       not present" in out


def test_rows_carry_their_class():
    entries = classes.read_reference(CSV)
    found = {(entry.cell, entry.arc, entry.timing_type, entry.table): entry.cls
             for entry in entries}
    assert found[("sg13g2_dfrbp_1", "CLK-RESET_B", "removal_rising", "rise_constraint")] == "async"
    assert found[("sg13g2_dfrbp_1", "CLK-Q", "rising_edge", "rise_transition")] == "transition"
    assert found[("sg13g2_dfrbpq_2", "CLK-Q", "rising_edge", "cell_fall")] == "delay"


# ---------------------------------------------------------------------------
# Coverage of the library
# ---------------------------------------------------------------------------
SETUP = "sg13g2_dfrbp_1,CLK-D,setup_rising,rise_constraint"


def committed_shape(cell: str, timing_type: str, table: str) -> tuple[int, int]:
    library = liberty.parse_file(COMMITTED / f"{cell}.lib")
    known = liberty.tables.templates(library)
    timing = next(t for t in library.find("cell", cell).find("pin", "D").groups("timing")
                  if t.attr("timing_type") == timing_type)
    found = liberty.table(timing.find(table), known)
    return len(found.axis(1)), len(found.axis(2))


# the setup table's own grid, however far it has been refined
ROWS, COLUMNS = committed_shape("sg13g2_dfrbp_1", "setup_rising", "rise_constraint")
ENTRIES = ROWS * COLUMNS


def one_short(rows: list[str]) -> list[str]:
    return [row for row in rows if not row.startswith(f"{SETUP},{ROWS - 1} {COLUMNS - 1},")]


def one_over(rows: list[str]) -> list[str]:
    return rows + [f"{SETUP},{ROWS} 0,101.0,100.0"]


def repeated(rows: list[str]) -> list[str]:
    return rows + [next(row for row in rows if row.startswith(f"{SETUP},0 0,"))]


def unknown_table(rows: list[str]) -> list[str]:
    # the clear arc is described, but the library holds no cell_rise for it
    return rows + ["sg13g2_dfrbp_1,RESET_B-Q,clear,cell_rise,0 0,150.0,149.0"]


def without_reset(rows: list[str]) -> list[str]:
    return [row for row in rows if "RESET_B" not in row.split(",")[1]]


COVERAGE_FAULTS = [
    (one_short, rf"rise_constraint: {ENTRIES - 1} rows for the {ENTRIES} entries of its"
                rf" {ROWS} x {COLUMNS} grid .*{ROWS - 1} {COLUMNS - 1} has no row"),
    (one_over, rf"rise_constraint: {ENTRIES + 1} rows for the {ENTRIES} entries of its"
               rf" {ROWS} x {COLUMNS} grid .*{ROWS} 0 is off"),
    (repeated, r"rise_constraint at 0 0 repeats line"),
    (unknown_table, r"RESET_B-Q,clear,cell_rise is not a table of"),
]
ASYNC_TABLES = [f"{cell},CLK-RESET_B,{check},rise_constraint: no rows"
                for cell in ("sg13g2_dfrbp_1", "sg13g2_dfrbpq_2")
                for check in ("recovery_rising", "removal_rising")]


def test_a_complete_csv_passes(complete, tmp_path, capsys):
    lib_dir, reference = complete
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": 1.5, "async": 1.5})
    results = {result.cls: result for result in check(reference, bounds, CORNER, lib_dir)}
    counts = {}
    for row in csv_rows(reference):
        timing_type = row.split(",")[2]
        if timing_type in ("setup_rising", "hold_rising"):
            counts["data"] = counts.get("data", 0) + 1
        elif timing_type in ("recovery_rising", "removal_rising"):
            counts["async"] = counts.get("async", 0) + 1
    assert [(cls, result.entries) for cls, result in results.items()] \
        == [("data", counts["data"]), ("async", counts["async"])]
    assert all(result.median_error_ps == pytest.approx(1.5) for result in results.values())
    assert main(reference, bounds, CORNER, lib_dir) == 0
    assert "MISS" not in capsys.readouterr().out


def test_classes_come_from_the_library(complete, tmp_path, capsys):
    lib_dir, reference = complete
    reference = write_csv(tmp_path / "reference.csv", without_reset(csv_rows(reference)))
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": 1.5, "async": 1.5})
    with pytest.raises(ClassError) as caught:
        check(reference, bounds, CORNER, lib_dir)
    assert all(table in str(caught.value) for table in ASYNC_TABLES)
    assert main(reference, bounds, CORNER, lib_dir) == 1
    out = capsys.readouterr().out
    assert out.startswith("lutra check classes: ")
    assert "PASS" not in out and "not present" not in out


@pytest.mark.parametrize("edit, message", COVERAGE_FAULTS)
def test_rows_off_the_library_grid_fail(complete, tmp_path, edit, message):
    lib_dir, reference = complete
    reference = write_csv(tmp_path / "reference.csv", edit(csv_rows(reference)))
    with pytest.raises(ClassError, match=message):
        check(reference, BOUNDS, CORNER, lib_dir)
    assert main(reference, BOUNDS, CORNER, lib_dir) == 1


def test_rows_of_a_group_the_library_lacks_fail(complete, tmp_path):
    _, reference = complete

    def edit(cell_group):
        if cell_group.name == "sg13g2_dfrbpq_2":
            without_timing(cell_group, "RESET_B", "removal_rising")

    lib_dir = committed_library(tmp_path / "edited", edit)
    with pytest.raises(ClassError, match="sg13g2_dfrbpq_2,CLK-RESET_B,removal_rising,"
                                         "rise_constraint is not a table of"):
        check(reference, BOUNDS, CORNER, lib_dir)


def test_a_missing_library_fails(tmp_path, capsys):
    with pytest.raises(ClassError, match="no per-cell Liberty file"):
        check(CSV, BOUNDS, CORNER, tmp_path / "lib" / CORNER)
    assert main(CSV, BOUNDS, CORNER, tmp_path / "lib" / CORNER) == 1
    assert capsys.readouterr().out.startswith("lutra check classes: no per-cell Liberty file")


def test_a_library_of_another_corner_fails(small_lib):
    other = small_lib.parent / "slow_1p08V_125C"
    small_lib.rename(other)
    with pytest.raises(ClassError, match="not the Liberty folder of typ_1p20V_25C"):
        check(CSV, BOUNDS, CORNER, other)


def test_a_garbled_library_file_fails(small_lib):
    target = small_lib / "sg13g2_dfrbp_1.lib"
    target.write_text(target.read_text().replace("timing () {", "timing () ", 1))
    with pytest.raises(ClassError, match="cannot read"):
        check(CSV, BOUNDS, CORNER, small_lib)


# ---------------------------------------------------------------------------
# Bound edges
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("bound, passed", [(5.99, False), (6.0, True), (6.01, True)])
def test_class_at_its_bound(tmp_path, small_lib, bound, passed):
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": bound, "async": 3.0})
    assert verdicts(check(CSV, bounds, CORNER, small_lib))["data"] is passed
    assert main(CSV, bounds, CORNER, small_lib) == (0 if passed else 1)


def test_a_miss_is_printed(tmp_path, small_lib, capsys):
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": 5.99, "async": 3.0})
    assert main(CSV, bounds, CORNER, small_lib) == 1
    line = next(line for line in capsys.readouterr().out.splitlines()
                if line.startswith("data"))
    assert "MISS" in line and "above the bound" in line


def test_a_bound_past_the_cap_is_refused(tmp_path, small_lib, capsys):
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": 50.01, "async": 3.0})
    with pytest.raises(ClassError, match="above the cap"):
        check(CSV, bounds, CORNER, small_lib)
    assert main(CSV, bounds, CORNER, small_lib) == 1
    assert capsys.readouterr().out.startswith("lutra check classes: ")


def test_a_bound_at_the_cap_is_taken(tmp_path, small_lib):
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": 50.0, "async": 3.0})
    assert verdicts(check(CSV, bounds, CORNER, small_lib)) == {"data": True, "async": True}


@pytest.mark.parametrize("data_errors, async_errors, expected", [
    ([6.0, -6.0, 6.0], [1.0, -1.0, 1.0], {"data": False, "async": True}),
    ([1.0, -1.0, 1.0], [6.0, -6.0, 6.0], {"data": True, "async": False}),
])
def test_the_verdict_follows_the_worse_class(tmp_path, data_errors, async_errors, expected):
    reference = write_csv(tmp_path / "reference.csv",
                          data_rows(data_errors) + async_rows(async_errors))
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": 4.0, "async": 4.0})
    lib_dir = library_for(reference, tmp_path)
    assert verdicts(check(reference, bounds, CORNER, lib_dir)) == expected
    assert main(reference, bounds, CORNER, lib_dir) == 1


# ---------------------------------------------------------------------------
# Faulty inputs
# ---------------------------------------------------------------------------
def test_a_missing_csv_fails(tmp_path, small_lib, capsys):
    with pytest.raises(ClassError, match="cannot read"):
        check(tmp_path / "absent.csv", BOUNDS, CORNER, small_lib)
    assert main(tmp_path / "absent.csv", BOUNDS, CORNER, small_lib) == 1
    assert capsys.readouterr().out.startswith("lutra check classes: cannot read")


def test_a_missing_column_fails(tmp_path, small_lib):
    rows = [row.rsplit(",", 1)[0] for row in data_rows([1.0, 2.0])]
    reference = write_csv(tmp_path / "reference.csv", rows,
                          header="cell,arc,timing_type,table,index,own_ps")
    with pytest.raises(ClassError, match="missing column kit_ps"):
        check(reference, BOUNDS, CORNER, small_lib)
    assert main(reference, BOUNDS, CORNER, small_lib) == 1


def test_a_short_row_fails(tmp_path, small_lib):
    rows = data_rows([1.0]) + ["sg13g2_dfrbp_1,CLK-D,setup_rising,rise_constraint,0 1,101.0"]
    with pytest.raises(ClassError, match="columns"):
        check(write_csv(tmp_path / "reference.csv", rows), BOUNDS, CORNER, small_lib)


@pytest.mark.parametrize("value", ["1O1.0", "", "nan"])
def test_an_unparsed_number_fails(tmp_path, small_lib, value):
    rows = data_rows([1.0]) + [f"sg13g2_dfrbp_1,CLK-D,setup_rising,rise_constraint,0 1,{value},"
                               "100.0"]
    reference = write_csv(tmp_path / "reference.csv", rows)
    with pytest.raises(ClassError, match="own_ps"):
        check(reference, BOUNDS, CORNER, small_lib)
    assert main(reference, BOUNDS, CORNER, small_lib) == 1


@pytest.mark.parametrize("arc, timing_type", [("CLK-RESET_B", "setup_rising"),
                                               ("CLK-Q", "hold_rising"),
                                               ("RESET_B-D", "setup_rising")])
def test_a_row_off_the_description_fails(tmp_path, small_lib, arc, timing_type):
    rows = data_rows([1.0]) + [f"sg13g2_dfrbp_1,{arc},{timing_type},rise_constraint,0 1,"
                               "101.0,100.0"]
    reference = write_csv(tmp_path / "reference.csv", rows)
    with pytest.raises(ClassError, match="has no"):
        check(reference, BOUNDS, CORNER, small_lib)
    assert main(reference, BOUNDS, CORNER, small_lib) == 1


def test_a_cell_without_description_fails(tmp_path, small_lib):
    reference = write_csv(tmp_path / "reference.csv", data_rows([1.0], cell="sg13g2_nocell_1"))
    with pytest.raises(ClassError, match="no description"):
        check(reference, BOUNDS, CORNER, small_lib)


def test_a_class_without_bound_fails(tmp_path, small_lib, capsys):
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": 7.0})
    assert verdicts(check(CSV, bounds, CORNER, small_lib)) == {"data": True, "async": False}
    assert main(CSV, bounds, CORNER, small_lib) == 1
    line = next(line for line in capsys.readouterr().out.splitlines()
                if line.startswith("async"))
    assert "MISS" in line and "no bound" in line


def test_bounds_of_another_corner_do_not_count(tmp_path, small_lib):
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": 7.0, "async": 3.0},
                          corner="slow_1p08V_125C")
    assert verdicts(check(CSV, bounds, CORNER, small_lib)) == {"data": False, "async": False}


def test_no_constraint_row_fails(tmp_path, small_lib, capsys):
    rows = ["sg13g2_dfrbp_1,CLK-Q,rising_edge,cell_rise,0 0,160.0,172.0"]
    reference = write_csv(tmp_path / "reference.csv", rows)
    with pytest.raises(ClassError, match="no constraint row"):
        check(reference, BOUNDS, CORNER, small_lib)
    assert main(reference, BOUNDS, CORNER, small_lib) == 1
    assert "nothing to judge" in capsys.readouterr().out


def test_an_empty_csv_fails(tmp_path, small_lib):
    with pytest.raises(ClassError, match="no rows"):
        check(write_csv(tmp_path / "reference.csv", []), BOUNDS, CORNER, small_lib)


def test_a_csv_of_another_corner_fails(tmp_path, small_lib):
    reference = write_csv(tmp_path / "reference.slow_1p08V_125C.csv", data_rows([1.0]))
    with pytest.raises(ClassError, match="not typ_1p20V_25C"):
        check(reference, BOUNDS, CORNER, small_lib)


@pytest.mark.parametrize("table, message", [
    ('bound_ps = 7.0\nreason = "r"\nrun = "S1"\nowner = "x"\n', "unknown key"),
    ('bound_ps = 7.0\nrun = "S1"\n', "missing key 'reason'"),
    ('bound_ps = 0.0\nreason = "r"\nrun = "S1"\n', "positive"),
    ('bound_ps = -1\nreason = "r"\nrun = "S1"\n', "positive"),
    ('bound_ps = "7"\nreason = "r"\nrun = "S1"\n', "number"),
    ('bound_ps = 7.0\nreason = ""\nrun = "S1"\n', "non-empty"),
])
def test_a_garbled_bounds_file_fails(tmp_path, small_lib, table, message):
    bounds = tmp_path / "bounds.toml"
    bounds.write_text(f"[{CORNER}.data]\n{table}")
    with pytest.raises(ClassError, match=message):
        check(CSV, bounds, CORNER, small_lib)
    assert main(CSV, bounds, CORNER, small_lib) == 1


def test_an_unknown_class_in_the_bounds_file_fails(tmp_path, small_lib):
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": 7.0, "clock": 3.0})
    with pytest.raises(ClassError, match="unknown class"):
        check(CSV, bounds, CORNER, small_lib)


def test_a_missing_bounds_file_fails(tmp_path, small_lib):
    assert main(CSV, tmp_path / "absent.toml", CORNER, small_lib) == 1


def test_median_of_nothing_fails():
    with pytest.raises(ClassError):
        classes.median([])


# ---------------------------------------------------------------------------
# Measured reasons
# ---------------------------------------------------------------------------
def test_criteria_reasons_worked_by_hand(tmp_path):
    import json
    lib_dir = tmp_path / "lib" / "typ_1p20V_25C"
    lib_dir.mkdir(parents=True)
    committed = Path(__file__).resolve().parent.parent / "lib" / "typ_1p20V_25C"
    (lib_dir / "sg13g2_dfrbp_1.lib").write_text((committed / "sg13g2_dfrbp_1.lib").read_text())
    # the axes as the study reads them, apart from the gate's own reading,
    # and unequal at index 1, so that a gate reading one axis twice fails
    from lutra.proof import study
    table = next(t for t in study.written_tables(lib_dir / "sg13g2_dfrbp_1.lib", "sg13g2_dfrbp_1")
                 if t["pin"] == "D" and t["timing_type"] == "setup_rising"
                 and t["table"] == "rise_constraint")
    first = (table["index_1"], table["index_2"])
    assert first[0][1] != first[1][1] and first[0][0] == first[1][0]
    csv_path = tmp_path / "reference.typ_1p20V_25C.csv"
    # own, kit in ps at three entries
    csv_path.write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                        "sg13g2_dfrbp_1,CLK-D,setup_rising,rise_constraint,0 0,100,90\n"
                        "sg13g2_dfrbp_1,CLK-D,setup_rising,rise_constraint,0 1,200,230\n"
                        "sg13g2_dfrbp_1,CLK-D,setup_rising,rise_constraint,1 0,50,52\n")
    # pushout, pass-fail in ns: gaps 10, 40, 4 ps; kit - pass-fail 0, 70, 6 ps
    points = [(0, 0, 0.100, 0.090), (0, 1, 0.200, 0.160), (1, 0, 0.050, 0.046)]
    # a second side state with smaller values must not count
    items = [dict(pin="D", timing_type="setup_rising", table="rise_constraint", side_index=side,
                  related_slew=first[0][i], constrained_slew=first[1][j],
                  value=value - 0.01 * side, passfail=passfail - 0.01 * side, samples=20)
             for i, j, value, passfail in points for side in (1, 0)]
    record = tmp_path / "record.json"
    record.write_text(json.dumps({"cell": "sg13g2_dfrbp_1", "stats": {"points": items}}))
    figures = classes.criteria_reasons(csv_path, "typ_1p20V_25C", lib_dir, [record])
    assert figures["data"]["entries"] == 3
    assert figures["data"]["gap"] == pytest.approx(10.0)
    assert figures["data"]["kit_passfail"] == pytest.approx(6.0)
    assert figures["data"]["kit_pushout"] == pytest.approx(10.0)

    items.pop()
    items.pop()
    record.write_text(json.dumps({"cell": "sg13g2_dfrbp_1", "stats": {"points": items}}))
    with pytest.raises(classes.ClassError):
        classes.criteria_reasons(csv_path, "typ_1p20V_25C", lib_dir, [record])
    with pytest.raises(classes.ClassError):
        classes.criteria_reasons(csv_path, "typ_1p20V_25C", lib_dir, [tmp_path / "none.json"])


# ---------------------------------------------------------------------------
# Pulse widths: their own group, not a constraint class
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("arc, table", [("CLK-CLK", "rise_constraint"),
                                        ("CLK-CLK", "fall_constraint"),
                                        ("RESET_B-RESET_B", "fall_constraint")])
def test_a_pulse_width_row_is_of_the_pulse_group(arc, table):
    from lutra import cells
    related, pin = arc.split("-")
    cell = cells.load("sg13g2_dfrbp_1")
    assert classes.classify(cell, related, pin, "min_pulse_width", table, "row") == "pulse"
    assert "pulse" not in classes.CONSTRAINT_CLASSES and "pulse" in classes.ORDER


@pytest.mark.parametrize("related, pin, table", [
    ("RESET_B", "RESET_B", "rise_constraint"),    # no high pulse of the clear
    ("D", "D", "rise_constraint"),                # no pulse on the data pin
    ("CLK", "RESET_B", "fall_constraint"),        # a width relates to its own pin
    ("CLK", "CLK", "cell_rise"),                  # not a constraint table
])
def test_a_pulse_width_row_the_description_lacks_fails(related, pin, table):
    from lutra import cells
    with pytest.raises(ClassError):
        classes.classify(cells.load("sg13g2_dfrbp_1"), related, pin, "min_pulse_width", table,
                         "row")


def test_pulse_rows_are_not_judged_by_a_class_bound(complete, tmp_path):
    lib_dir, reference = complete
    # every pulse row 900 ps off the kit, far past any class cap: no class takes it
    rows = [row if ",min_pulse_width," not in row else
            ",".join(row.split(",")[:5] + [f"{float(row.split(',')[6]) + 900:.1f}",
                                           row.split(",")[6]])
            for row in csv_rows(reference)]
    shifted = write_csv(tmp_path / "shifted.csv", rows)
    bounds = write_bounds(tmp_path / "bounds.toml", {"data": 1.5, "async": 1.5})
    judged = {result.cls: result for result in check(shifted, bounds, CORNER, lib_dir)}
    assert sorted(judged) == ["async", "data"]
    assert all(result.passed for result in judged.values())


# ---------------------------------------------------------------------------
# Entries
# ---------------------------------------------------------------------------
def test_an_entry_read_from_the_reference_cannot_be_changed():
    # one entry feeds the class medians, the report pages and the measured
    # reasons; none of them may change what another reads
    import dataclasses
    entry = classes.Entry("sg13g2_dfrbp_1", "CLK-D", "setup_rising", "rise_constraint", "0 0",
                          100.0, 90.0, "data")
    with pytest.raises(dataclasses.FrozenInstanceError):
        entry.own_ps = 0.0
    assert hash(entry) == hash(dataclasses.replace(entry))
