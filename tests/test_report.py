# ---------------------------------------------------------------------------
# test_report.py  Per-cell accuracy pages and their histograms
# ---------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from lutra import liberty
from lutra.proof import report
from lutra.proof.report import ReportError, histogram, median, percent_errors, write_reports

# libraries are built the way the class-gate tests build them
from test_classes import (ASYNC_TABLES, COVERAGE_FAULTS, committed_library, complete_rows,
                          csv_rows, library_for, without_reset, without_timing, write_csv)

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CSV = CASES / "reference_small.csv"
BOUNDS = CASES / "class_bounds_small.toml"
PENDING = CASES / "pending_small"
CORNER = "typ_1p20V_25C"
CELL = "sg13g2_dfrbp_1"


@pytest.fixture
def folders(tmp_path):
    """Rows of CELL from the small case, and a Liberty folder of CELL cut to them."""
    reference = write_csv(tmp_path / "reference.csv",
                          [row for row in csv_rows(CSV) if row.startswith(f"{CELL},")])
    return {"csv": reference, "lib_dir": library_for(reference, tmp_path),
            "out_dir": tmp_path / "reports", "png_dir": tmp_path / "build" / "reports" / CORNER}


def run(folders, csv_path=None, bounds_path=BOUNDS, pending_path=PENDING):
    return write_reports(CORNER, csv_path or folders["csv"], bounds_path, folders["lib_dir"],
                         pending_path, folders["out_dir"], folders["png_dir"])


def leave_out(folders, pin: str, timing_type: str) -> None:
    """Take a timing group out of the file of CELL, and its rows out of the CSV."""
    path = folders["lib_dir"] / f"{CELL}.lib"
    library = liberty.parse_file(path)
    without_timing(library.find("cell", CELL), pin, timing_type)
    path.write_text(liberty.write(library))
    rows = [row for row in csv_rows(folders["csv"])
            if row.split(",")[1].split("-")[1] != pin or row.split(",")[2] != timing_type]
    write_csv(folders["csv"], rows)


def constraint_rows(own: list[float]) -> list[str]:
    """One row per constraint table of CELL at a kit value of 100 ps."""
    tables = [("CLK-D", "setup_rising", "rise_constraint"),
              ("CLK-D", "setup_rising", "fall_constraint"),
              ("CLK-D", "hold_rising", "rise_constraint"),
              ("CLK-D", "hold_rising", "fall_constraint"),
              ("CLK-RESET_B", "recovery_rising", "rise_constraint"),
              ("CLK-RESET_B", "removal_rising", "rise_constraint")]
    return [f"{CELL},{','.join(table)},0 0,{value!r},100.0" for table, value in zip(tables, own)] \
        + PULSE_ROWS


# the pulse width rows of the small case, which the constraint cases keep
PULSE_ROWS = [f"{CELL},CLK-CLK,min_pulse_width,rise_constraint,0,108.0,111.8",
              f"{CELL},CLK-CLK,min_pulse_width,fall_constraint,0,149.8,131.1",
              f"{CELL},RESET_B-RESET_B,min_pulse_width,fall_constraint,0,113.8,111.8"]


def section(text: str, title: str) -> str:
    start = text.index(title)
    end = text.find("\n## ", start + 1)
    return text[start:] if end < 0 else text[start:end]


# ---------------------------------------------------------------------------
# Histogram and median
# ---------------------------------------------------------------------------
def test_five_entries_worked_by_hand():
    # own and kit in ps; errors 3, -5, 2, -6, 5; percent of |kit| 3, -5, 4, -12, 25
    pairs = [(103.0, 100.0), (95.0, 100.0), (-48.0, -50.0), (-56.0, -50.0), (25.0, 20.0)]
    errors = [own - kit for own, kit in pairs]
    assert errors == [3.0, -5.0, 2.0, -6.0, 5.0]
    assert percent_errors(pairs) == pytest.approx([3.0, -5.0, 4.0, -12.0, 25.0])

    # bins [-inf, -5), [-5, 0), [0, 5), [5, inf)
    assert histogram(errors, [-math.inf, -5, 0, 5, math.inf]) == [1, 1, 2, 1]
    # bins [-inf, -10), [-10, -2), [-2, 2), [2, 10), [10, inf)
    assert histogram(percent_errors(pairs), [-math.inf, -10, -2, 2, 10, math.inf]) \
        == [1, 1, 0, 2, 1]

    assert median(errors) == 2.0
    assert median(abs(error) for error in errors) == 5.0
    assert median([4.0, 1.0, 3.0, 2.0]) == 2.5


def test_a_value_outside_the_bins_fails():
    with pytest.raises(ReportError):
        histogram([12.0], [-10, 0, 10])


def test_a_kit_value_of_zero_has_no_percent():
    with pytest.raises(ReportError):
        percent_errors([(1.0, 0.0)])


def test_both_signs_are_binned():
    assert 0 in report.PS_EDGES and 0 in report.PERCENT_EDGES
    assert report.PS_EDGES[0] == -math.inf and report.PS_EDGES[-1] == math.inf
    assert report.PERCENT_EDGES[0] == -math.inf and report.PERCENT_EDGES[-1] == math.inf


# ---------------------------------------------------------------------------
# Page
# ---------------------------------------------------------------------------
def test_first_line_and_one_page_per_built_cell(folders):
    written = run(folders)
    assert written == [folders["out_dir"] / f"{CELL}.md"]
    first = written[0].read_text().splitlines()[0]
    assert first == (f"<!-- generated by lutra report from {folders['csv']} and {BOUNDS}; "
                     "do not edit -->")


def test_classes_in_order_with_their_figures(folders):
    text = run(folders)[0].read_text()
    titles = [line for line in text.splitlines() if line.startswith("### ")]
    assert titles == ["### 2.1 data", "### 2.2 async", "### 2.3 delay", "### 2.4 transition",
                      "### 2.5 pulse"]
    # data errors 10, -5, 8, -3 ps on this cell: median 2.5, median absolute 6.5
    assert "| data | 4 | 2.50 | 6.50 | 7.00 |" in text
    assert "| delay | 2 | -5.50 | 6.50 | n/a |" in text
    # pulse errors -3.8, 18.7, 2.0 ps: median 2.0, median absolute 3.8, and no bound
    assert "| pulse | 3 | 2.00 | 3.80 | n/a |" in text


def test_images_go_to_the_image_folder(folders):
    run(folders)
    images = sorted(path.name for path in folders["png_dir"].iterdir())
    assert images == [f"{CELL}_{cls}.png"
                      for cls in ("async", "data", "delay", "pulse", "transition")]
    assert [path.suffix for path in folders["out_dir"].iterdir()] == [".md"]


def test_images_inside_the_repository_are_refused(folders):
    folders["png_dir"] = ROOT / "doc" / "reports"
    with pytest.raises(ReportError, match="in the repository"):
        run(folders)
    assert not folders["png_dir"].exists()


def test_a_miss_just_past_the_bound_is_listed(folders, tmp_path):
    # data bound 7 ps: 7.01 ps misses, 6.99 ps does not; async bound 3 ps
    rows = constraint_rows([107.01, 106.99, 101.0, 99.0, 101.0, 99.0])
    reference = write_csv(tmp_path / "misses.csv", rows)
    misses = section(run(folders, csv_path=reference)[0].read_text(), "## 3 Misses")
    assert (f"| {CELL} | CLK-D | setup_rising | rise_constraint | 0 0 | 107.01 | 100.00 "
            "| 7.01 |") in misses
    assert "fall_constraint" not in misses
    assert "recovery_rising" not in misses


def test_no_miss_is_said(folders, tmp_path):
    rows = constraint_rows([106.99, 93.01, 101.0, 99.0, 102.99, 97.01])
    reference = write_csv(tmp_path / "misses.csv", rows)
    misses = section(run(folders, csv_path=reference)[0].read_text(), "## 3 Misses")
    assert "No constraint entry exceeds the bound of its class." in misses


# ---------------------------------------------------------------------------
# Groups left out
# ---------------------------------------------------------------------------
def test_a_left_out_group_takes_its_pending_reason(folders):
    leave_out(folders, "RESET_B", "removal_rising")
    groups = section(run(folders)[0].read_text(), "## 4 Groups left out")
    assert (f"| {CELL}/RESET_B/removal_rising | CLK | "
            "no bracket within the window at (2.5074, 2.5074) |") in groups
    assert "setup_rising" not in groups and "recovery_rising" not in groups


def test_a_left_out_group_without_pending_row_raises(folders, tmp_path):
    leave_out(folders, "RESET_B", "removal_rising")
    pending = tmp_path / "pending"
    pending.write_text("lutra:liberty:sg13g2_sdfrbp_1/typ_1p20V_25C/present   not built yet\n")
    with pytest.raises(ReportError, match=f"{CELL}/RESET_B/removal_rising"):
        run(folders, pending_path=pending)
    page = (folders["out_dir"] / f"{CELL}.md").read_text()
    assert f"| {CELL}/RESET_B/removal_rising | CLK | not in signoff/pending |" in page


def test_a_complete_liberty_file_leaves_nothing_out(folders, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("")
    groups = section(run(folders, pending_path=pending)[0].read_text(), "## 4 Groups left out")
    assert "Every constraint group of the cell description is in" in groups
    assert "every delay arc and pulse width." in groups


def test_a_left_out_pulse_width_takes_its_pending_reason(folders, tmp_path):
    leave_out(folders, "CLK", "min_pulse_width")
    pending = tmp_path / "pending"
    pending.write_text(f"arc:left-out:{CELL}/{CORNER}/CLK/min_pulse_width   trend at 18.6 ps\n")
    groups = section(run(folders, pending_path=pending)[0].read_text(), "## 4 Groups left out")
    assert f"| {CELL}/CLK/min_pulse_width | CLK | trend at 18.6 ps |" in groups
    assert "RESET_B/min_pulse_width" not in groups
    pending.write_text("")
    with pytest.raises(ReportError, match=f"{CELL}/CLK/min_pulse_width"):
        run(folders, pending_path=pending)


PRESET = f"{CELL}/Q_N/RESET_B/preset"


def test_a_left_out_delay_arc_takes_its_pending_reason(folders, tmp_path, capsys):
    leave_out(folders, "Q_N", "preset")
    pending = tmp_path / "pending"
    pending.write_text(f"arc:left-out:{CELL}/{CORNER}/Q_N/RESET_B/preset   no clean "
                       "reset edge\n")
    groups = section(run(folders, pending_path=pending)[0].read_text(), "## 4 Groups left out")
    assert f"| {PRESET} | RESET_B | no clean reset edge |" in groups
    assert report.main(CORNER, folders["csv"], BOUNDS, folders["lib_dir"], pending,
                       folders["out_dir"], folders["png_dir"]) == 0


@pytest.mark.parametrize("key", [
    None,
    f"arc:left-out:{CELL}/{CORNER}/Q_N/preset",
    f"arc:left-out:{CELL}/slow_1p08V_125C/Q_N/RESET_B/preset",
])
def test_a_left_out_delay_arc_without_pending_row_raises(folders, tmp_path, key, capsys):
    leave_out(folders, "Q_N", "preset")
    pending = tmp_path / "pending"
    pending.write_text(f"{key}   no clean reset edge\n" if key else "")
    assert report.main(CORNER, folders["csv"], BOUNDS, folders["lib_dir"], pending,
                       folders["out_dir"], folders["png_dir"]) == 1
    assert f"{PRESET} is left out" in capsys.readouterr().out
    page = (folders["out_dir"] / f"{CELL}.md").read_text()
    assert f"| {PRESET} | RESET_B | not in signoff/pending |" in page


def test_a_garbled_pending_row_fails(folders, tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"lutra:arcs:{CELL}/RESET_B/removal_rising\n")
    with pytest.raises(ReportError, match="not a key and a reason"):
        run(folders, pending_path=pending)


# ---------------------------------------------------------------------------
# Coverage of the library
# ---------------------------------------------------------------------------
@pytest.fixture
def complete(tmp_path):
    """The committed library, a CSV with a row for every entry of it, and output folders."""
    lib_dir = committed_library(tmp_path)
    return {"csv": write_csv(tmp_path / "reference.csv", complete_rows(lib_dir)),
            "lib_dir": lib_dir, "out_dir": tmp_path / "reports",
            "png_dir": tmp_path / "build" / "reports" / CORNER}


def test_rows_without_reset_fail(complete, tmp_path, capsys):
    reference = write_csv(tmp_path / "no_reset.csv", without_reset(csv_rows(complete["csv"])))
    assert report.main(CORNER, reference, BOUNDS, complete["lib_dir"], PENDING,
                       complete["out_dir"], complete["png_dir"]) == 1
    out = capsys.readouterr().out
    assert out.startswith("lutra report: ")
    assert all(table in out for table in ASYNC_TABLES)
    assert not complete["out_dir"].exists()


@pytest.mark.parametrize("edit, message", COVERAGE_FAULTS)
def test_rows_off_the_library_grid_fail(complete, tmp_path, edit, message):
    reference = write_csv(tmp_path / "edited.csv", edit(csv_rows(complete["csv"])))
    with pytest.raises(ReportError, match=message):
        run(complete, csv_path=reference)
    assert not complete["out_dir"].exists()


def test_rows_of_a_left_out_group_fail(folders):
    # the sign-off CSV still holds rows for a group that the rebuilt file lacks
    rows = csv_rows(folders["csv"])
    leave_out(folders, "RESET_B", "removal_rising")
    write_csv(folders["csv"], rows)
    with pytest.raises(ReportError, match="removal_rising,rise_constraint is not a table of"):
        run(folders)


# ---------------------------------------------------------------------------
# Faulty inputs
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("rows", [
    [f"{CELL},CLK-D,setup_rising,rise_constraint,0 0,107.0,1OO.0"],
    [f"{CELL},CLK-D,setup_rising,rise_constraint,0 0,107.0"],
    [f"{CELL},CLK-D;setup_rising,rise_constraint,0 0,107.0,100.0"],
])
def test_a_garbled_csv_fails(folders, tmp_path, rows, capsys):
    reference = write_csv(tmp_path / "garbled.csv", rows)
    with pytest.raises(ReportError):
        run(folders, csv_path=reference)
    assert not folders["out_dir"].exists()
    assert report.main(CORNER, reference, BOUNDS, folders["lib_dir"], PENDING,
                       folders["out_dir"], folders["png_dir"]) == 1
    assert capsys.readouterr().out.startswith("lutra report: ")


def test_a_built_cell_without_rows_fails(folders, tmp_path):
    reference = write_csv(tmp_path / "other.csv", ["sg13g2_dfrbpq_2,CLK-D,setup_rising,"
                                                   "rise_constraint,0 0,101.0,100.0"])
    with pytest.raises(ReportError, match=f"no row for {CELL}"):
        run(folders, csv_path=reference)


def test_a_class_without_bound_raises_after_writing(folders, tmp_path):
    bounds = tmp_path / "bounds.toml"
    bounds.write_text(f'[{CORNER}.data]\nbound_ps = 7.0\nreason = "r"\nrun = "S1"\n')
    with pytest.raises(ReportError, match=r"no bound for \[typ_1p20V_25C.async\]"):
        run(folders, bounds_path=bounds)
    assert "| async | 2 | 2.00 | 2.00 | none |" in (folders["out_dir"] / f"{CELL}.md").read_text()


def test_an_empty_liberty_folder_fails(folders):
    (folders["lib_dir"] / f"{CELL}.lib").unlink()
    with pytest.raises(ReportError, match="no per-cell Liberty file"):
        run(folders)


def test_a_liberty_folder_of_another_corner_fails(folders, tmp_path):
    folders["lib_dir"] = tmp_path / "lib" / "slow_1p08V_125C"
    folders["lib_dir"].mkdir(parents=True)
    with pytest.raises(ReportError, match="not the Liberty folder"):
        run(folders)


def test_main_prints_the_pages(folders, capsys):
    assert report.main(CORNER, folders["csv"], BOUNDS, folders["lib_dir"], PENDING,
                       folders["out_dir"], folders["png_dir"]) == 0
    assert capsys.readouterr().out == f"wrote {folders['out_dir'] / f'{CELL}.md'}\n"
