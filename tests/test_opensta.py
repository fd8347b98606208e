# ---------------------------------------------------------------------------
# test_opensta.py  Merged subset read by OpenSTA after the kit's library
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lutra import corners, kit, liberty
from lutra.liberty import merge_checked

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

WARNING     = re.compile(r"Warning (\d+): (\S.*)")
SUPPLY_PIN  = re.compile(rf"cell {SUBSET_LIBRARY}/(\w+) port (VDD|VSS) not found "
                         rf"in cell {KIT_LIBRARY}/\1\.")
WIDTH_GROUP = re.compile(r"timing group width not found")
WIDTH_ROW   = re.compile(r"(\S+/\S+) \((high|low)\)\s+(\S+)\s+\S+\s+\S+ \((?:MET|VIOLATED)\)")
SLEW        = 0.0186     # ns, the clock and reset transition: the tables' first index
# off the grid: inside the table and in its last interval
OFF_GRID    = (0.3, 2.0)
MARKER      = "lutra transition"
# the report prints 4 digits: half its last digit, and the float rounding of a half
PRINTED     = 0.5e-4 + 1e-12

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


# ---------------------------------------------------------------------------
# OpenSTA run
# ---------------------------------------------------------------------------
def merged_subset() -> str:
    corner = corners.load()[CORNER]
    files = [ROOT / "lib" / CORNER / f"{cell}.lib" for cell in CELLS]
    return merge_checked(files, liberty.kit_library(CORNER), kit.kit_digest(corner.section))


@pytest.fixture(scope="module")
def opensta(tmp_path_factory):
    program = shutil.which("sta")
    if program is None:
        pytest.fail("sta (OpenSTA) is not on PATH")
    folder = tmp_path_factory.mktemp("opensta")

    # merged subset
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", kit.KIT)
        kit_file = kit.liberty(CORNER)
        subset_file = folder / f"{SUBSET_LIBRARY}.lib"
        subset_file.write_text(merged_subset())

    # OpenSTA checks pulse widths only at pins that a clock reaches, so the
    # reset gets a clock of its own to have RESET_B checked as well.
    script = folder / "pair.tcl"
    script.write_text("\n".join([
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
    ]) + "\n")

    # run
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


INSTANCES = {"first": "sg13g2_dfrbp_1", "second": "sg13g2_dfrbpq_2"}
LEVELS    = {"high": "rise_constraint", "low": "fall_constraint"}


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
        assert index[-2] < 2.0 < index[-1] and index[0] < 0.3 < index[-1]
        assert 0.3 not in index and 2.0 not in index
        expected = float(np.interp(slew, index, values))
        assert width == pytest.approx(expected, abs=PRINTED), (pin_path, level, slew, width)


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
    assert required_widths(found[0.3]) == {("first/CLK", "high"): 0.3}
    with pytest.raises(OutputError, match="markers"):
        by_transition("head\n" + text.split(f"{MARKER} 2.0")[0])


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
