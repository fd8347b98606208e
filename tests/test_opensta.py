# ---------------------------------------------------------------------------
# test_opensta.py  Merged subset read by OpenSTA after the kit's library
# ---------------------------------------------------------------------------
import functools
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lutra import kit, liberty
from lutra.characterise import output

ROOT    = Path(__file__).resolve().parent.parent
CASES   = ROOT / "tests" / "cases"
CORNER  = "typ_1p20V_25C"
CELLS   = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"]
NETLIST = CASES / "opensta_pair.v"
TOP     = "opensta_pair"
TIMEOUT = 60

SUBSET_LIBRARY = f"lutra_{CORNER}"
KIT_LIBRARY    = f"{kit.LIBRARY}_{CORNER}"
WIDTH_PINS     = {"first/CLK", "first/RESET_B", "second/CLK", "second/RESET_B"}
INSTANCES      = {"first": "sg13g2_dfrbp_1", "second": "sg13g2_dfrbpq_2"}
LEVELS         = {"high": "rise_constraint", "low": "fall_constraint"}

WARNING     = re.compile(r"Warning (\d+): (\S.*)")
SUPPLY_PIN  = re.compile(rf"cell {SUBSET_LIBRARY}/(\w+) port (VDD|VSS) not found "
                         rf"in cell {KIT_LIBRARY}/\1\.")
WIDTH_GROUP = re.compile(r"timing group width not found")
WIDTH_ROW   = re.compile(r"(\S+/\S+) \((high|low)\)\s+(\S+)\s+\S+\s+\S+ \((?:MET|VIOLATED)\)")
SLEW        = 0.0186     # ns, the clock and reset transition: the tables' first index
# off the grid: inside the table and in its last interval, off every point
# that halving the refined pulse width grids has reached
OFF_GRID    = (0.2713, 2.3311)
MARKER      = "lutra transition"
# the report prints 4 digits: half its last digit, and the float rounding of a half
PRINTED     = 0.5e-4 + 1e-12
# ns, the clock transition for the setup check: off the grid of both libraries' tables
SETUP_CLOCK = 0.3
SETUP_LINE  = re.compile(r"\s*([-+]?\d+\.\d{4})\s+[-+]?\d+\.\d{4}\s+library setup time")
SLEW_ROW    = re.compile(r"\s*(\d+\.\d{4})\s+[-+]?\d+\.\d{4}\s+[-+]?\d+\.\d{4} "
                         r"([\^v]) (\S+) \(\w+\)")
ENDPOINT    = re.compile(r"^Endpoint: second \(", re.M)
EDGES       = {"^": "rise_constraint", "v": "fall_constraint"}

SUPPLY_LINE = (f"Warning 1110: cell {SUBSET_LIBRARY}/sg13g2_dfrbp_1 port VDD not found "
               f"in cell {KIT_LIBRARY}/sg13g2_dfrbp_1.")


class OutputError(Exception):
    pass


# ---------------------------------------------------------------------------
# Output parser
# ---------------------------------------------------------------------------
def warnings(output: str) -> list[tuple[int, str]]:
    """Every warning OpenSTA printed, as number and text, in order."""
    if not output.strip():
        raise OutputError("OpenSTA printed nothing")
    found = []
    for line in output.splitlines():
        if not re.search(r"warn", line, re.I):
            continue
        match = WARNING.fullmatch(line.strip())
        if not match:
            raise OutputError(f"unparsed warning line: {line!r}")
        found.append((int(match.group(1)), match.group(2)))
    return found


def unexpected(found) -> list[str]:
    return [f"Warning {number}: {text}" for number, text in found
            if not (number == 1110 and SUPPLY_PIN.fullmatch(text))]


def setup_time(output: str) -> float:
    """Library setup time in ns of the one path reported."""
    found = []
    for line in output.splitlines():
        if "setup time" not in line.lower():
            continue
        match = SETUP_LINE.fullmatch(line)
        if not match:
            raise OutputError(f"unparsed setup line: {line!r}")
        # the report subtracts the setup time, so its delay column holds the negative
        found.append(-float(match.group(1)))
    if len(found) != 1:
        raise OutputError(f"{len(found)} library setup time lines, not 1")
    return found[0]


def pin_row(output: str, pin: str) -> tuple[float, str]:
    """Transition in ns and edge of a pin on the reported path."""
    found = [match for match in map(SLEW_ROW.fullmatch, output.splitlines())
             if match and match.group(3) == pin]
    if len(found) != 1:
        raise OutputError(f"{pin} on {len(found)} rows of the report, not 1")
    return float(found[0].group(1)), found[0].group(2)


def width_checked_pins(output: str) -> set[str]:
    return {match.group(1) for match in map(WIDTH_ROW.fullmatch, output.splitlines()) if match}


def required_widths(output: str) -> dict[tuple[str, str], float]:
    """Required width in ns of each checked pin and pulse level."""
    found = {}
    for match in map(WIDTH_ROW.fullmatch, (line.strip() for line in output.splitlines())):
        if match:
            key = (match.group(1), match.group(2))
            if key in found:
                raise OutputError(f"{key} reported twice")
            found[key] = float(match.group(3))
    if not found:
        raise OutputError("no pulse-width row in the report")
    return found


def by_transition(output: str) -> dict[float, str]:
    """The report after each transition marker, by transition."""
    parts = output.split(MARKER + " ")
    if len(parts) != 1 + 1 + len(OFF_GRID):
        raise OutputError(f"{len(parts) - 1} transition markers, not {1 + len(OFF_GRID)}")
    found = {}
    for part in parts[1:]:
        head, _, body = part.partition("\n")
        found[float(head)] = body
    return found


def width_table(path: Path, cell: str, pin: str, table: str) -> tuple[list, list]:
    """index_1 and values of a min_pulse_width table of a Liberty file."""
    library = liberty.parse_file(path)
    known = liberty.tables.templates(library)
    timings = [timing for timing in library.find("cell", cell).find("pin", pin).groups("timing")
               if timing.attr("timing_type") == "min_pulse_width"]
    if len(timings) != 1 or timings[0].find(table) is None:
        raise OutputError(f"{path.name}: {cell}/{pin} has no min_pulse_width {table}")
    shape = liberty.table(timings[0].find(table), known)
    return shape.axis(1), shape.values()[0]


def first_width(path: Path, cell: str, pin: str, table: str) -> float:
    """The first entry of a min_pulse_width table of a Liberty file."""
    index, values = width_table(path, cell, pin, table)
    if index[0] != SLEW:
        raise OutputError(f"{path.name}: {cell}/{pin} {table} starts at {index[0]}")
    return values[0]


@functools.cache
def parsed(path: Path):
    return liberty.parse_file(path)


def setup_table(path: Path, cell: str, pin: str, table: str) -> liberty.Table:
    library = parsed(path)
    timings = [timing for timing in library.find("cell", cell).find("pin", pin).groups("timing")
               if timing.attr("timing_type") == "setup_rising"]
    if len(timings) != 1 or timings[0].find(table) is None:
        raise OutputError(f"{path.name}: {cell}/{pin} has no setup_rising {table}")
    shape = liberty.table(timings[0].find(table), liberty.tables.templates(library))
    if sorted(shape.variables) != ["constrained_pin_transition", "related_pin_transition"]:
        raise OutputError(f"{path.name}: {cell}/{pin} {table} on {shape.variables}")
    return shape


def interpolate(shape: liberty.Table, at: dict[str, float]) -> float:
    """Bilinear value of a 2-D table at a point inside its grid."""
    first, second = (at[variable] for variable in shape.variables)
    index_1, index_2 = shape.axis(1), shape.axis(2)
    if not (index_1[0] < first < index_1[-1] and index_2[0] < second < index_2[-1]):
        raise OutputError(f"({first}, {second}) outside the grid of {shape.where}")
    rows = [np.interp(second, index_2, row) for row in shape.values()]
    return float(np.interp(first, index_1, rows))


def setup_range(path: Path, table: str, data_slew: float) -> tuple[float, float]:
    """Setup time of second/D over the rounding of the printed data transition."""
    shape = setup_table(path, INSTANCES["second"], "D", table)
    values = [interpolate(shape, {"related_pin_transition":     SETUP_CLOCK,
                                  "constrained_pin_transition": data_slew + step})
              for step in (-PRINTED, PRINTED)]
    return min(values), max(values)


# ---------------------------------------------------------------------------
# OpenSTA run
# ---------------------------------------------------------------------------
def merged_subset() -> str:
    files = [ROOT / "lib" / CORNER / f"{cell}.lib" for cell in CELLS]
    return output.corner_merge(CORNER, files)


def run_opensta(folder: Path, name: str, lines: list[str]) -> str:
    program = shutil.which("sta")
    if program is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    script = folder / f"{name}.tcl"
    script.write_text("\n".join(lines) + "\n")
    try:
        done = subprocess.run([program, "-no_init", "-no_splash", "-exit", str(script)],
                              cwd=folder, stdin=subprocess.DEVNULL, capture_output=True,
                              text=True, timeout=TIMEOUT, env={**os.environ, "PDK": kit.KIT})
    except subprocess.TimeoutExpired:
        pytest.fail(f"OpenSTA ran longer than {TIMEOUT} s on {script}")
    output = done.stdout + done.stderr
    if done.returncode != 0:
        pytest.fail(f"OpenSTA exited with {done.returncode}:\n{output}")
    return output


@pytest.fixture(scope="module")
def libraries(tmp_path_factory) -> tuple[Path, Path, Path]:
    """The kit's library, the merged subset and the folder of the runs."""
    folder = tmp_path_factory.mktemp("opensta")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", kit.KIT)
        kit_file = kit.liberty(CORNER)
        subset_file = folder / f"{SUBSET_LIBRARY}.lib"
        subset_file.write_text(merged_subset())
    return kit_file, subset_file, folder


@pytest.fixture(scope="module")
def opensta(libraries):
    kit_file, subset_file, folder = libraries

    # OpenSTA checks pulse widths only at pins that a clock reaches, so the
    # reset gets a clock of its own to have RESET_B checked as well.
    return run_opensta(folder, "pair", [
        f"read_liberty {{{kit_file}}}",
        f"read_liberty {{{subset_file}}}",
        f"read_verilog {{{NETLIST}}}",
        f"link_design {TOP}",
        "create_clock -name clk -period 10 [get_ports clk]",
        "create_clock -name rst_n -period 20 [get_ports rst_n]",
        # the pins see the ports' transition, the first index of the width tables
        "set_propagated_clock [all_clocks]",
        f"set_input_transition {SLEW} [get_ports {{clk rst_n}}]",
        "report_checks",
        f'puts "{MARKER} {SLEW}"',
        "report_check_types -min_pulse_width -format end -max_count 100 -digits 4",
        *[line for slew in OFF_GRID for line in (
            f"set_input_transition {slew} [get_ports {{clk rst_n}}]",
            f'puts "{MARKER} {slew}"',
            "report_check_types -min_pulse_width -format end -max_count 100 -digits 4")],
    ])


def setup_script(first: Path, second: Path) -> list[str]:
    return [
        f"read_liberty {{{first}}}",
        f"read_liberty {{{second}}}",
        f"read_verilog {{{NETLIST}}}",
        f"link_design {TOP}",
        "create_clock -name clk -period 10 [get_ports clk]",
        f"set_clock_transition {SETUP_CLOCK} [get_clocks clk]",
        "report_checks -fields {slew} -digits 4",
    ]


@pytest.fixture(scope="module")
def setup_runs(libraries) -> dict[str, str]:
    """report_checks output with the libraries read in each order."""
    kit_file, subset_file, folder = libraries
    return {
        "kit first":    run_opensta(folder, "kit_first", setup_script(kit_file, subset_file)),
        "subset first": run_opensta(folder, "subset_first", setup_script(subset_file, kit_file)),
    }


# ---------------------------------------------------------------------------
# Subset beside the kit's library
# ---------------------------------------------------------------------------
def test_subset_holds_every_width_group_of_the_kit(opensta):
    missing = [f"Warning {number}: {text}" for number, text in warnings(opensta)
               if number == 1111 and WIDTH_GROUP.search(text)]
    assert not missing, "width groups of the kit's cells missing from the subset:\n" + \
        "\n".join(missing)


def test_only_supply_pin_warnings(opensta):
    others = unexpected(warnings(opensta))
    assert not others, "warnings other than 1110 for VDD and VSS:\n" + "\n".join(others)


def test_width_checked_on_clock_and_reset(opensta):
    checked = width_checked_pins(opensta)
    assert WIDTH_PINS <= checked, f"no pulse-width check for {sorted(WIDTH_PINS - checked)}"


def test_width_checks_take_the_subsets_values(opensta):
    required = required_widths(by_transition(opensta)[SLEW])
    kit_file = kit.liberty(CORNER)
    for (pin_path, level), width in sorted(required.items()):
        instance, pin = pin_path.split("/")
        cell, table = INSTANCES[instance], LEVELS[level]
        ours = first_width(ROOT / "lib" / CORNER / f"{cell}.lib", cell, pin, table)
        theirs = first_width(kit_file, cell, pin, table)
        assert width == pytest.approx(ours, abs=PRINTED), (pin_path, level, width, ours, theirs)
        # the kit's value differs by more than the report's last digit, so this tells them apart
        assert abs(ours - theirs) > 1e-3, (pin_path, level, ours, theirs)
    assert len(required) == 6


@pytest.mark.parametrize("slew", OFF_GRID)
def test_width_checks_off_the_grid_interpolate_the_subsets_table(opensta, slew):
    required = required_widths(by_transition(opensta)[slew])
    assert len(required) == 6
    for (pin_path, level), width in sorted(required.items()):
        instance, pin = pin_path.split("/")
        cell = INSTANCES[instance]
        index, values = width_table(ROOT / "lib" / CORNER / f"{cell}.lib", cell, pin,
                                    LEVELS[level])
        inside, last = OFF_GRID
        assert index[-2] < last < index[-1] and index[0] < inside < index[-1]
        assert inside not in index and last not in index
        expected = float(np.interp(slew, index, values))
        assert width == pytest.approx(expected, abs=PRINTED), (pin_path, level, slew, width)


# ---------------------------------------------------------------------------
# Setup time in each order
# ---------------------------------------------------------------------------
SUPPLY_WARNINGS = [(1110, f"cell {SUBSET_LIBRARY}/{cell} port {pin} not found in cell "
                          f"{KIT_LIBRARY}/{cell}.")
                   for cell in CELLS for pin in ("VDD", "VSS")]


def reported_setup(output: str) -> tuple[float, str, float]:
    """Setup time, its table and the data transition at second/D."""
    if not ENDPOINT.search(output):
        raise OutputError("the path reported does not end at second")
    if pin_row(output, "first/CLK") != (SETUP_CLOCK, "^"):
        raise OutputError(f"first/CLK row is not a rising {SETUP_CLOCK} ns clock")
    data_slew, edge = pin_row(output, "second/D")
    return setup_time(output), EDGES[edge], data_slew


def subset_cell_file() -> Path:
    return ROOT / "lib" / CORNER / f"{INSTANCES['second']}.lib"


@pytest.mark.parametrize("order", ["kit first", "subset first"])
def test_each_order_prints_only_supply_pin_warnings(setup_runs, order):
    found = warnings(setup_runs[order])
    others = unexpected(found)
    assert not others, f"{order}: warnings other than 1110 for VDD and VSS:\n" + \
        "\n".join(others)
    # once for each of the min and max analysis points
    assert sorted(found) == sorted(2 * SUPPLY_WARNINGS), order


def test_kit_first_takes_the_subsets_setup_time(setup_runs):
    setup, table, data_slew = reported_setup(setup_runs["kit first"])
    low, high = setup_range(subset_cell_file(), table, data_slew)
    assert low - PRINTED <= setup <= high + PRINTED, (table, data_slew, setup, low, high)


def test_subset_first_takes_the_kits_setup_time(setup_runs):
    setup, table, data_slew = reported_setup(setup_runs["subset first"])
    low, high = setup_range(kit.liberty(CORNER), table, data_slew)
    assert low - PRINTED <= setup <= high + PRINTED, (table, data_slew, setup, low, high)


def test_setup_times_tell_the_libraries_apart(setup_runs):
    reported = {}
    for order, other in (("kit first", kit.liberty(CORNER)), ("subset first", subset_cell_file())):
        setup, table, data_slew = reported_setup(setup_runs[order])
        low, high = setup_range(other, table, data_slew)
        assert setup < low - 1e-3 or setup > high + 1e-3, (order, setup, low, high)
        reported[order] = setup
    assert abs(reported["kit first"] - reported["subset first"]) > 1e-3, reported


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------
def test_parser_reads_supply_pin_warning():
    found = warnings(f"{SUPPLY_LINE}\nStartpoint: first\n")
    assert found == [(1110, SUPPLY_LINE.split(": ", 1)[1])]
    assert unexpected(found) == []


@pytest.mark.parametrize("line", [
    SUPPLY_LINE.replace("1110:", "1110"),
    SUPPLY_LINE.replace("1110", "11l0"),
    SUPPLY_LINE.replace("Warning 1110", "Warning:"),
    "Warning 1110:",
])
def test_parser_refuses_garbled_warning(line):
    with pytest.raises(OutputError, match="unparsed warning line"):
        warnings(f"Startpoint: first\n{line}\n")


ROW = "first/CLK (high)                        0.1080    5.0000    4.8920 (MET)"


def test_reports_are_split_at_their_markers():
    text = "".join(f"{MARKER} {slew}\n{ROW.replace('0.1080', str(slew))}\n"
                   for slew in (SLEW,) + OFF_GRID)
    found = by_transition("head\n" + text)
    assert sorted(found) == sorted((SLEW,) + OFF_GRID)
    inside, last = OFF_GRID
    assert required_widths(found[inside]) == {("first/CLK", "high"): inside}
    with pytest.raises(OutputError, match="markers"):
        by_transition("head\n" + text.split(f"{MARKER} {last}")[0])


def test_required_width_is_read():
    assert required_widths(f"Pin\n{ROW}\n") == {("first/CLK", "high"): 0.108}


@pytest.mark.parametrize("text", ["", "Pin\nfirst/CLK (high)  0.1080  5.0000\n", f"{ROW}\n{ROW}\n"])
def test_missing_or_repeated_width_rows_fail(text):
    with pytest.raises(OutputError):
        required_widths(text)


@pytest.mark.parametrize("output", ["", "\n  \n"])
def test_parser_refuses_empty_output(output):
    with pytest.raises(OutputError, match="printed nothing"):
        warnings(output)


@pytest.mark.parametrize("line", [
    SUPPLY_LINE.replace("1110", "1112"),
    SUPPLY_LINE.replace("port VDD", "port Q"),
    SUPPLY_LINE.replace(f"cell {KIT_LIBRARY}/sg13g2_dfrbp_1", f"cell {KIT_LIBRARY}/sg13g2_dfrbp_2"),
])
def test_unexpected_warning_is_listed(line):
    assert unexpected(warnings(f"{SUPPLY_LINE}\n{line}\n")) == [line]


SETUP_ROW = "            -0.0661    9.9339   library setup time"
DATA_ROW  = "   0.0217    0.0000    0.2726 ^ second/D (sg13g2_dfrbpq_2)"


def test_setup_time_is_read():
    text = f"Endpoint: second (rising)\n{DATA_ROW}\n{SETUP_ROW}\n"
    assert setup_time(text) == pytest.approx(0.0661)
    assert pin_row(text, "second/D") == (0.0217, "^")


@pytest.mark.parametrize("line", [
    SETUP_ROW.replace("-0.0661", "-0.066"),
    SETUP_ROW.replace("-0.0661", "-O.0661"),
    SETUP_ROW.replace("9.9339", ""),
    "library setup time",
])
def test_parser_refuses_garbled_setup_line(line):
    with pytest.raises(OutputError, match="unparsed setup line"):
        setup_time(f"{DATA_ROW}\n{line}\n")


@pytest.mark.parametrize("text", ["", f"{DATA_ROW}\n", f"{SETUP_ROW}\n{SETUP_ROW}\n"])
def test_parser_refuses_missing_or_repeated_setup_line(text):
    with pytest.raises(OutputError, match="library setup time lines"):
        setup_time(text)


@pytest.mark.parametrize("text", [SETUP_ROW, f"{DATA_ROW}\n{DATA_ROW}",
                                  DATA_ROW.replace("0.0217", "0.021")])
def test_missing_or_repeated_data_row_fails(text):
    with pytest.raises(OutputError, match="rows of the report"):
        pin_row(text, "second/D")
