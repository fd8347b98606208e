# ---------------------------------------------------------------------------
# test_liberty.py  Liberty parser, writer, header, builder and merge
# ---------------------------------------------------------------------------
import copy
import json
import re
from pathlib import Path

import pytest

from lutra import cli, kit
from lutra.liberty import (Attribute, Complex, Group, LibertyError, cell_group, check_digest,
                           check_size, check_tables, kit_header, library_text, merge, parse,
                           parse_file, stamp, subset, thresholds, write)
from lutra.liberty.build import SIZE_LIMIT
from lutra.liberty.header import DROPPED, DROPPED_ATTRIBUTES, comment_digest, comment_settings

CASES = Path(__file__).parent / "cases"
CORNER = "typ_1p20V_25C"

CONSTRAINT_GRID = ([0.02, 0.1, 0.4, 1.2, 2.5], [0.03, 0.3, 1.0, 2.4])
DELAY_GRID = ([0.02, 0.05, 0.1, 0.2, 0.4, 0.8, 1.6, 2.5],
              [0.001, 0.005, 0.01, 0.02, 0.04, 0.08, 0.16, 0.3])

DESCRIPTION = {
    "cell":      "sg13g2_dfrbp_1",
    "inputs":    ["CLK", "D", "RESET_B"],
    "outputs":   ["Q", "Q_N"],
    "clock":     "CLK",
    "storage":   {"kind": "ff", "names": ["IQ", "IQN"], "clocked_on": "CLK",
                  "next_state": "D", "clear": "!RESET_B"},
    "functions": {"Q": "IQ", "Q_N": "IQN"},
}


def record():
    return json.loads((CASES / "liberty_record_dfrbp.json").read_text())


@pytest.fixture(scope="module")
def header():
    group = kit_header(CORNER, constraint_grid=CONSTRAINT_GRID, delay_grid=DELAY_GRID)
    stamp(group, "0123456789abcdef", "20e-12/1e-5", "ngspice-test")
    return group


# ---------------------------------------------------------------------------
# Parser
# ---------------------------------------------------------------------------
def test_small_case_tree():
    library = parse_file(CASES / "liberty_small.lib")
    assert library.kind == "library" and library.args == ["small_lib"]
    assert library.attribute("comment").value == r'"quoted \"inner\" text"'
    assert library.attr("time_unit") == "1ns"
    assert library.attribute("delay_model").value == "table_lookup"
    assert library.attr("nom_voltage") == "1.20"
    assert library.complex("capacitive_load_unit").values == ["1", "pf"]
    assert library.complex("define").values == ["drive_strength", "cell", "integer"]
    assert library.find("wire_load", "Zero").attr("slope") == "1.27008e+06"

    cell = library.find("cell", "inv_small")
    assert [child.kind for child in cell.groups()] == ["statetable", "pin", "pin"]
    assert cell.find("statetable").args == ['"A B"', '"int_Q"']
    assert "\\\n" in cell.find("statetable").attribute("table").value
    table = cell.find("pin", "Y").find("timing").find("cell_rise")
    assert table.complex("index_2").values == ['"0.001, \\\n0.002"']
    assert table.complex("values").values == ['"0.0100, 0.0200"', '"0.0300, 0.0400"']
    assert cell.find("pin", "A").attr("direction") == "input"


def test_comments_are_dropped():
    text = write(parse_file(CASES / "liberty_small.lib"))
    assert "comment" not in text.replace("comment :", "")
    assert "/*" not in text and "//" not in text


@pytest.mark.parametrize("text, where", [
    ("library (a) {\n  x : : 2;\n}\n", ":2:7:"),
    ("library (a) {\n  x : 1;\n  g (b) {\n", "end of file"),
    ("library (a) {\n  x : @{;\n}\n", ":2:8:"),
    ("library (a) {\n  x : \"open;\n}\n", ":2:7:"),
    ("library (a) {\n  x (1, 2 }\n", ":2:11:"),
    ("library (a) {\n  x : \"two\nlines\";\n}\n", ":2:7:"),
])
def test_garbled_input_raises(text, where):
    with pytest.raises(LibertyError, match="expected") as error:
        parse(text, "bad.lib")
    assert "bad.lib" in str(error.value) and where in str(error.value)


def test_forms_that_opensta_reads():
    # semicolons are optional, complex values may be separated by blanks, names carry bus ranges
    text = ("library (a) {\n  x : 1\n  y : 2;;\n  c (1, 2 3)\n  bus (D[3:0]) {\n"
            "    pin (D[0]) { }\n  };\n  s : \"one \\\ntwo\";\n}\n")
    library = parse(text)
    assert library.attr("x") == "1" and library.attr("y") == "2"
    assert library.complex("c").values == ["1", "2", "3"]
    assert library.find("bus").args == ["D[3:0]"] and library.find("bus").find("pin").name == "D[0]"
    assert library.attribute("s").value == '"one \\\ntwo"'
    assert parse(write(library)) == library


@pytest.mark.parametrize("text", [
    "library (a) {\n  function : A & B;\n}\n",
    "library (a) {\n  k = 1.0;\n}\n",
])
def test_expressions_and_variables_are_refused(text):
    # OpenSTA reads both; no kit file holds either, and the parser refuses them
    with pytest.raises(LibertyError, match="expected"):
        parse(text, "opensta.lib")


def test_missing_file_raises(tmp_path):
    with pytest.raises(LibertyError, match="cannot read"):
        parse_file(tmp_path / "absent.lib")


def test_empty_input_raises():
    with pytest.raises(LibertyError, match="end of file"):
        parse("", "empty.lib")


# ---------------------------------------------------------------------------
# Table count
# ---------------------------------------------------------------------------
COUNT_CASE = CASES / "liberty_table_count.lib"
FLOP_B_CELL_FALL = """        cell_fall (delay_2) {
          values ("0.1700, 0.3100", "0.2800, 0.4200");
        }
"""


def stated_count(text: str) -> int:
    return int(re.search(r"/\* (\d+) tables:", text).group(1))


def parse_line(path, capsys) -> str:
    capsys.readouterr()
    assert cli.main(["lib", "parse", str(path)]) == 0
    return capsys.readouterr().out.strip()


def test_table_count_held_against_the_hand_count(capsys):
    text = COUNT_CASE.read_text()
    assert stated_count(text) == 7
    assert check_tables(parse_file(COUNT_CASE)) == 7
    assert parse_line(COUNT_CASE, capsys) == f"{COUNT_CASE}: 2 cells, 7 tables"


def test_table_count_one_table_fewer(tmp_path, capsys):
    text = COUNT_CASE.read_text()
    assert text.count(FLOP_B_CELL_FALL) == 1
    fewer = tmp_path / "fewer.lib"
    fewer.write_text(text.replace(FLOP_B_CELL_FALL, ""))
    assert check_tables(parse_file(fewer)) == 6
    assert parse_line(fewer, capsys) == f"{fewer}: 2 cells, 6 tables"


def test_table_count_of_a_garbled_table_fails(tmp_path, capsys):
    library = parse_file(COUNT_CASE)
    table = library.find("cell", "flop_b").find("pin", "Q").find("timing").find("cell_fall")
    table.complex("values").values[0] = '"0.1700"'
    with pytest.raises(LibertyError, match="values row 1 holds 1 numbers"):
        check_tables(library)

    garbled = tmp_path / "garbled.lib"
    garbled.write_text(COUNT_CASE.read_text().replace('"0.1700, 0.3100"', '"0.1700"'))
    capsys.readouterr()
    assert cli.main(["lib", "parse", str(garbled)]) == 2
    assert "values row 1 holds 1 numbers" in capsys.readouterr().err


# ---------------------------------------------------------------------------
# Writer invariants
# ---------------------------------------------------------------------------
def test_round_trip_small_case():
    tree = parse_file(CASES / "liberty_small.lib")
    text = write(tree)
    assert parse(text) == tree
    assert write(parse(text)) == text


def test_values_layout():
    table = Group("cell_rise", ["t"], [Complex("index_1", ['"1, 2"']),
                                       Complex("values", ['"0.1000, 0.2000"', '"0.3000, 0.4000"'])])
    assert write(table) == (
        "cell_rise (t) {\n"
        '  index_1 ("1, 2");\n'
        "  values ( \\\n"
        '    "0.1000, 0.2000", \\\n'
        '    "0.3000, 0.4000" \\\n'
        "  );\n"
        "}\n")


def test_tree_helpers():
    group = Group("pin", ["A"], [Attribute("direction", '"input"'), Group("timing", [])])
    assert group.attr("direction") == "input" and group.attr("clock") is None
    group.set_attr("direction", '"output"')
    group.set_attr("clock", "true")
    assert [child.name for child in group.children if not isinstance(child, Group)] \
        == ["direction", "clock"]
    assert group.attr("direction") == "output"
    assert group.find("timing") is group.groups("timing")[0]
    assert group.find("timing", "x") is None


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------
def test_kit_header_changes_only_what_it_should(header):
    raw = parse_file(kit.liberty(CORNER))
    assert header.name == f"lutra_{CORNER}"
    assert not header.groups("cell")
    assert not [group for group in header.groups() if group.kind in DROPPED
                and group.name not in ("lutra_constraint", "lutra_delay", "lutra_pulse")]
    assert header.complexes("voltage_map") == [Complex("voltage_map", ["VDD", "1.2"]),
                                               Complex("voltage_map", ["VSS", "0.0"])]

    constraint = header.find("lu_table_template", "lutra_constraint")
    assert constraint.attr("variable_1") == "related_pin_transition"
    assert constraint.attr("variable_2") == "constrained_pin_transition"
    assert constraint.complex("index_1").values == ['"0.0200, 0.1000, 0.4000, 1.2000, 2.5000"']
    assert constraint.complex("index_2").values == ['"0.0300, 0.3000, 1.0000, 2.4000"']
    delay = header.find("lu_table_template", "lutra_delay")
    assert delay.complex("index_2").values[0].startswith('"0.00100, 0.00500,')
    width = header.find("lu_table_template", "lutra_pulse")
    assert width.attr("variable_1") == "constrained_pin_transition"
    assert width.attr("variable_2") is None and width.complex("index_2") is None
    assert width.complex("index_1").values == [
        '"0.0200, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.6000, 2.5000"']

    def kept(group):
        return [child for child in group.children
                if not (isinstance(child, Group) and child.kind in DROPPED | {"cell"})
                and getattr(child, "name", None) not in ("comment", "voltage_map")
                and getattr(child, "name", None) not in DROPPED_ATTRIBUTES]
    assert kept(header) == kept(raw)


def test_thresholds_read_after_writing(header):
    found = thresholds(parse(write(header)))
    assert found == thresholds(parse_file(kit.liberty(CORNER)))
    assert found.nom_voltage == 1.2 and found.nom_temperature == 25
    assert found.time_unit == 1e-9 and found.capacitance_unit == 1e-12
    assert found.slew_lower_threshold_pct_rise == 20 and found.slew_upper_threshold_pct_fall == 80


def _with(header, name, value):
    changed = copy.deepcopy(header)
    changed.set_attr(name, value)
    return changed


def test_thresholds_missing_attribute_raises(header):
    for name in ("nom_process", "slew_derate_from_library", "output_threshold_pct_fall"):
        changed = copy.deepcopy(header)
        changed.remove(lambda child, name=name: getattr(child, "name", None) == name)
        with pytest.raises(LibertyError, match=name):
            thresholds(changed)
    changed = copy.deepcopy(header)
    changed.remove(lambda child: getattr(child, "name", None) == "capacitive_load_unit")
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        thresholds(changed)


@pytest.mark.parametrize("name, value", [
    ("input_threshold_pct_rise", "0"), ("input_threshold_pct_rise", "100"),
    ("nom_voltage", "high"), ("time_unit", '"1 parsec"'), ("slew_derate_from_library", "0"),
    ("slew_lower_threshold_pct_rise", "80"), ("slew_upper_threshold_pct_fall", "19.9"),
])
def test_thresholds_garbled_or_past_limit_raise(header, name, value):
    with pytest.raises(LibertyError):
        thresholds(_with(header, name, value))


def test_thresholds_just_inside_limits_and_units(header):
    changed = _with(header, "input_threshold_pct_rise", "99.9")
    changed.set_attr("slew_lower_threshold_pct_rise", "79.9")
    changed.set_attr("time_unit", '"1ps"')
    changed.set_complex("capacitive_load_unit", ["1", "ff"])
    found = thresholds(changed)
    assert found.input_threshold_pct_rise == 99.9
    assert found.time_unit == 1e-12 and found.capacitance_unit == 1e-15


def test_kit_header_refuses_bad_grids():
    with pytest.raises(LibertyError, match="point count"):
        kit_header(CORNER, constraint_grid=([0.1, 0.2], [0.1, 0.2]), delay_grid=DELAY_GRID)
    with pytest.raises(LibertyError, match="increasing"):
        kit_header(CORNER, constraint_grid=([0.1, 0.3, 0.2], [0.1, 0.2]), delay_grid=DELAY_GRID)
    with pytest.raises(LibertyError, match="increasing"):
        kit_header(CORNER, constraint_grid=CONSTRAINT_GRID, delay_grid=([0.1, 0.1], [0.1, 0.2]))


def test_kit_header_wrong_corner_raises():
    with pytest.raises(kit.KitError):
        kit_header("nominal_1p20V_25C", constraint_grid=CONSTRAINT_GRID, delay_grid=DELAY_GRID)


# ---------------------------------------------------------------------------
# Cell building
# ---------------------------------------------------------------------------
def _rows(table):
    return [[float(value) for value in row.strip('"').split(",")]
            for row in table.complex("values").values]


def test_cell_group_layout():
    cell = cell_group(DESCRIPTION, record(), 52.6176)
    assert cell.attr("area") == "52.6176"
    assert [(group.kind, group.name) for group in cell.groups()] == [
        ("pg_pin", "VDD"), ("pg_pin", "VSS"), ("ff", "IQ"),
        ("pin", "Q"), ("pin", "Q_N"), ("pin", "CLK"), ("pin", "D"), ("pin", "RESET_B")]
    assert cell.find("pg_pin", "VSS").attr("pg_type") == "primary_ground"
    assert cell.find("ff").args == ["IQ", "IQN"]
    assert cell.find("ff").attr("clear") == "!RESET_B"
    assert cell.find("ff").attr("preset") is None

    clock = cell.find("pin", "CLK")
    assert clock.attr("clock") == "true"
    assert (clock.attr("capacitance"), clock.attr("rise_capacitance"),
            clock.attr("fall_capacitance")) == ("0.00210", "0.00212", "0.00208")
    assert cell.find("pin", "D").attr("clock") is None
    assert cell.find("pin", "Q").attr("function") == "IQ"


def test_constraint_table_keeps_its_shape():
    cell = cell_group(DESCRIPTION, record(), 52.6176)
    timing = cell.find("pin", "D").find("timing")
    assert timing.attr("timing_type") == "setup_rising" and timing.attr("related_pin") == "CLK"
    assert timing.attr("when") is None and timing.attr("sdf_cond") is None
    assert timing.attr("timing_sense") is None
    table = timing.find("rise_constraint", "lutra_constraint")
    assert table.complex("index_1").values == ['"0.0200, 0.1000, 0.4000, 1.2000, 2.5000"']
    assert table.complex("index_2").values == ['"0.0300, 0.3000, 1.0000, 2.4000"']
    rows = _rows(table)
    assert len(rows) == 5 and {len(row) for row in rows} == {4}
    assert rows[3][0] == -0.012 and rows[4][3] == 0.0
    assert table.complex("values").values[4].endswith(', 0.0000"')


def test_exchanged_table_raises():
    changed = record()
    arc = changed["constraints"][0]
    arc["rise_constraint"] = [list(column) for column in zip(*arc["rise_constraint"])]
    with pytest.raises(LibertyError, match="do not match 5 by 4"):
        cell_group(DESCRIPTION, changed, 52.6176)
    changed = record()
    changed["constraints"][0]["fall_constraint"][2].append(0.1)
    with pytest.raises(LibertyError, match="do not match"):
        cell_group(DESCRIPTION, changed, 52.6176)


def test_when_null_tables_and_delays():
    cell = cell_group(DESCRIPTION, record(), 52.6176)
    recovery = cell.find("pin", "RESET_B").find("timing")
    assert recovery.attr("when") == "D" and recovery.attr("sdf_cond") == "D"
    assert recovery.find("rise_constraint") and recovery.find("fall_constraint") is None

    delay = cell.find("pin", "Q").find("timing")
    assert delay.attr("timing_sense") == "non_unate"
    assert [group.kind for group in delay.groups()] == ["cell_rise", "rise_transition", "cell_fall"]
    rise = delay.find("cell_rise", "lutra_delay")
    assert rise.complex("index_2").values == ['"0.00100, 0.05000, 0.30000"']
    assert rise.complex("values").values[0] == '"0.2012, 0.2500, 0.6100"'


PULSES = [
    {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width", "when": "",
     "index_1": DELAY_GRID[0], "rise_constraint": [0.108 + 0.01 * n for n in range(8)],
     "fall_constraint": [0.1355 + 0.02 * n for n in range(8)]},
    {"pin": "RESET_B", "related_pin": "RESET_B", "timing_type": "min_pulse_width", "when": "",
     "index_1": DELAY_GRID[0], "rise_constraint": None,
     "fall_constraint": [0.0965 + 0.03 * n for n in range(8)]},
]


def with_pulses():
    return record() | {"pulses": copy.deepcopy(PULSES)}


def test_pulse_width_tables_have_one_axis():
    cell = cell_group(DESCRIPTION, with_pulses(), 52.6176)
    timings = {pin: [t for t in cell.find("pin", pin).groups("timing")
                     if t.attr("timing_type") == "min_pulse_width"] for pin in ("CLK", "RESET_B")}
    assert [len(found) for found in timings.values()] == [1, 1]
    clock, reset = timings["CLK"][0], timings["RESET_B"][0]
    assert clock.attr("related_pin") == "CLK" and reset.attr("related_pin") == "RESET_B"
    assert [group.kind for group in clock.groups()] == ["rise_constraint", "fall_constraint"]
    assert [group.kind for group in reset.groups()] == ["fall_constraint"]
    rise = clock.find("rise_constraint", "lutra_pulse")
    assert rise.complex("index_2") is None
    assert rise.complex("index_1").values == [
        '"0.0200, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.6000, 2.5000"']
    assert _rows(rise) == [[round(0.108 + 0.01 * n, 4) for n in range(8)]]
    assert _rows(clock.find("fall_constraint"))[0][7] == 0.2755
    assert clock.attr("timing_sense") is None and clock.attr("when") is None


def test_pulse_width_tables_read_back(tmp_path, header):
    from lutra import cli
    path = tmp_path / "sg13g2_dfrbp_1.lib"
    path.write_text(library_text(CORNER, header, [cell_group(DESCRIPTION, with_pulses(), 52.6)]))
    back = cli.record_from_liberty(path, "sg13g2_dfrbp_1")
    assert [(entry["pin"], entry["related_pin"], entry["timing_type"])
            for entry in back["pulses"]] == [("CLK", "CLK", "min_pulse_width"),
                                             ("RESET_B", "RESET_B", "min_pulse_width")]
    clock = next(entry for entry in back["pulses"] if entry["pin"] == "CLK")
    assert clock["rise_constraint"] == [round(0.108 + 0.01 * n, 4) for n in range(8)]
    assert clock["index_1"] == DELAY_GRID[0]
    reset = next(entry for entry in back["pulses"] if entry["pin"] == "RESET_B")
    assert "rise_constraint" not in reset and len(reset["fall_constraint"]) == 8
    assert all(entry["timing_type"] != "min_pulse_width"
               for entry in back["constraints"] + back["delays"])


def test_pulse_tables_on_two_indices_keep_their_own_on_reading_and_writing(tmp_path, header):
    """A refined pulse table has its own index; reading and writing keep each one."""
    from lutra import cli
    from lutra.liberty import parser
    text = library_text(CORNER, header, [cell_group(DESCRIPTION, with_pulses(), 52.6)])
    start = text.index("fall_constraint (lutra_pulse)")
    own = '"0.0200, 0.0500, 0.1000, 0.2000, 0.4000, 0.8000, 1.6000, 2.5000"'
    refined = '"0.0200, 0.0500, 0.1000, 0.2000, 0.4000, 0.6000, 0.8000, 1.6000, 2.5000"'
    old_values = text[start:].split("values", 1)[1].split(";", 1)[0]
    numbers = [float(x) for x in old_values.replace('"', " ").replace("(", " ").replace(
        ")", " ").replace("\\", " ").replace(",", " ").split()]
    added = numbers[:5] + [0.5] + numbers[5:]
    new_values = ' ( \\\n            "' + ", ".join(f"{x:.4f}" for x in added) + '" \\\n          )'
    changed = text[start:].replace(own, refined, 1).replace(old_values, new_values, 1)
    path = tmp_path / "sg13g2_dfrbp_1.lib"
    path.write_text(text[:start] + changed)
    rec = cli.record_from_liberty(path, "sg13g2_dfrbp_1")
    clock = next(entry for entry in rec["pulses"] if entry["pin"] == "CLK")
    assert clock["grids"]["rise_constraint"] == DELAY_GRID[0]
    assert clock["grids"]["fall_constraint"] == DELAY_GRID[0][:5] + [0.6] + DELAY_GRID[0][5:]
    assert clock["fall_constraint"] == added
    again = library_text(CORNER, header, [cell_group(DESCRIPTION, rec, 52.6)])
    parsed = parser.parse(again, "again")
    pin = parsed.find("cell", "sg13g2_dfrbp_1").find("pin", "CLK")
    widths = next(t for t in pin.groups("timing") if t.attr("timing_type") == "min_pulse_width")
    assert widths.find("fall_constraint").complex("index_1").values == [refined]
    assert widths.find("rise_constraint").complex("index_1").values == [own]


@pytest.mark.parametrize("edit, message", [
    (lambda p: p[0].update(related_pin="D"), "relates to its own pin"),
    (lambda p: p[0].update(timing_type="setup_rising"), "relates to its own pin"),
    (lambda p: p[0]["rise_constraint"].pop(), "one row of 8"),
    (lambda p: p[0].update(rise_constraint=[[0.1] * 8]), "one row of 8"),
    (lambda p: p[1].update(fall_constraint=None), "holds no table"),
    (lambda p: p[1].update(pin="Q", related_pin="Q"), "not an input"),
    (lambda p: p[0].update(index_1=[0.02, 0.02] + DELAY_GRID[0][2:]), "increasing"),
])
def test_bad_pulse_width_raises(edit, message):
    changed = with_pulses()
    edit(changed["pulses"])
    with pytest.raises(LibertyError, match=message):
        cell_group(DESCRIPTION, changed, 52.6176)


@pytest.mark.parametrize("edit, message", [
    (lambda r: r.update(cell="sg13g2_dfrbp_2"), "description of"),
    (lambda r: r["capacitance"].pop("D"), "no capacitance"),
    (lambda r: r["constraints"][0].update(pin="Q"), "not an input"),
    (lambda r: r["delays"][0].update(pin="D"), "input to an output"),
    (lambda r: r["delays"][0].update(cell_rise=None, rise_transition=None, cell_fall=None),
     "no table"),
    (lambda r: r["delays"][0]["cell_fall"][0].__setitem__(0, float("nan")), "cannot be written"),
])
def test_bad_record_raises(edit, message):
    changed = record()
    edit(changed)
    with pytest.raises(LibertyError, match=message):
        cell_group(DESCRIPTION, changed, 52.6176)


def test_library_text_and_size(header):
    cell = cell_group(DESCRIPTION, record(), 52.6176)
    text = library_text(CORNER, header, [cell])
    check_size(text)
    library = parse(text)
    assert library.name == f"lutra_{CORNER}" and library.find("cell", "sg13g2_dfrbp_1") == cell
    with pytest.raises(LibertyError, match="given twice"):
        library_text(CORNER, header, [cell, cell])
    with pytest.raises(LibertyError, match="not lutra_"):
        library_text("slow_1p08V_125C", header, [cell])


def test_check_size_limit():
    check_size("x" * (SIZE_LIMIT - 1))
    with pytest.raises(LibertyError, match="limit"):
        check_size("x" * SIZE_LIMIT)
    with pytest.raises(LibertyError, match="limit"):
        check_size("\u00b5" * (SIZE_LIMIT // 2))


# ---------------------------------------------------------------------------
# Merge, subset and digest
# ---------------------------------------------------------------------------
def _cell_files(tmp_path, header):
    second = copy.deepcopy(DESCRIPTION) | {"cell": "sg13g2_dfrbp_2"}
    files = []
    for description in (DESCRIPTION, second):
        changed = record() | {"cell": description["cell"]}
        text = library_text(CORNER, header, [cell_group(description, changed, 54.4320)])
        path = tmp_path / f"{description['cell']}.lib"
        path.write_text(text)
        files.append(path)
    return files


def test_merge_and_subset_are_inverse(tmp_path, header):
    files = _cell_files(tmp_path, header)
    merged = merge(files)
    assert [cell.name for cell in parse(merged).groups("cell")] == ["sg13g2_dfrbp_1",
                                                                    "sg13g2_dfrbp_2"]
    for path in files:
        assert subset(merged, path.stem) == path.read_text()
    with pytest.raises(LibertyError, match="0 cells"):
        subset(merged, "sg13g2_dlhrq_1")


def test_merge_refuses_different_headers(tmp_path, header):
    files = _cell_files(tmp_path, header)
    other = copy.deepcopy(header)
    stamp(other, "fedcba9876543210", "20e-12/1e-5", "ngspice-test")
    files[1].write_text(library_text(CORNER, other, parse_file(files[1]).groups("cell")))
    with pytest.raises(LibertyError, match="comment"):
        merge(files)
    with pytest.raises(LibertyError, match="comment"):
        merge(list(reversed(files)))


def test_merge_refuses_repeated_cell_and_nothing(tmp_path, header):
    files = _cell_files(tmp_path, header)
    with pytest.raises(LibertyError, match="cell sg13g2_dfrbp_1 in both"):
        merge([files[0], files[1], files[0]])
    with pytest.raises(LibertyError, match="nothing"):
        merge([])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(files[0].read_text()[:-3])
    with pytest.raises(LibertyError, match="end of file"):
        merge([files[0], garbled])


def test_check_digest(tmp_path, header):
    path = _cell_files(tmp_path, header)[0]
    check_digest(path, "0123456789abcdef")
    with pytest.raises(LibertyError, match="fedcba9876543210"):
        check_digest(path, "fedcba9876543210")
    plain = copy.deepcopy(header)
    plain.set_attr("comment", '"no digest here"')
    path.write_text(library_text(CORNER, plain, []))
    with pytest.raises(LibertyError, match="no kit digest"):
        check_digest(path, "0123456789abcdef")


def test_stamp_names_the_transient_settings(header):
    assert comment_settings(header) == "20e-12/1e-5"
    assert comment_digest(header) == "0123456789abcdef"
    other = copy.deepcopy(header)
    stamp(other, "0123456789abcdef", "2e-12/1e-6", "ngspice-test")
    assert comment_settings(other) == "2e-12/1e-6"


@pytest.mark.parametrize("settings", ["", "20e-12", "20e-12/", "/1e-5", "20e-12/1e-5; x",
                                      "20 ps/1e-5", None])
def test_stamp_refuses_settings_that_are_not_step_and_reltol(header, settings):
    other = copy.deepcopy(header)
    with pytest.raises(LibertyError, match="not STEP/RELTOL"):
        stamp(other, "0123456789abcdef", settings, "ngspice-test")
