# ---------------------------------------------------------------------------
# test_editor.py  Liberty editor invariants, limits and refusals
# ---------------------------------------------------------------------------
import copy
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from lutra import cli, corners, kit
from lutra.characterise import settings as transient
from lutra.liberty import (Complex, Group, LibertyError, check_file, convert, kit_library, match_header,
                           merge, merge_checked, parse, parse_file, read_header, scale, subset,
                           write)
from lutra.liberty.edit import TABLE_QUANTITY, scaled
from lutra.liberty.header import comment_digest, comment_settings
from lutra.liberty.tables import TABLE_KINDS, numbers, table_groups, templates
from lutra.liberty.tree import quote

ROOT = Path(__file__).resolve().parent.parent
CORNER = "typ_1p20V_25C"
SETTINGS = transient.chosen(CORNER).text
COMMITTED = sorted(path for folder in ("lib", "tests") for path in (ROOT / folder).rglob("*.lib"))
ALL_FILES = sorted((ROOT / "lib").glob("*_*/*.lib"))
# the files of CORNER, whose header the kit's tests below read
CELL_FILES = sorted((ROOT / "lib" / CORNER).glob("*.lib"))
KIT_CORNERS = list(corners.load())
FACTORS = [("10", "0.1"), ("0.1", "10"), ("1000", "0.001"), ("0.001", "1000"),
           ("1.25", "0.8"), ("0.8", "1.25")]


def _name(path: Path) -> str:
    return str(path.relative_to(ROOT))


def _time_kinds(library: Group) -> list[str]:
    return sorted({group.kind for group in table_groups(library)
                   if TABLE_QUANTITY.get(group.kind) == "time"})


def _canonical_lists(text: str) -> str:
    """The text with every index and values list in the editor's own layout."""
    library = parse(text)
    groups = list(table_groups(library)) + list(templates(library).values())
    for group in groups:
        for child in group.children:
            if isinstance(child, Complex) and (child.name == "values"
                                               or child.name.startswith("index_")):
                child.values = [quote(", ".join(numbers(value, "list"))) for value in child.values]
    return write(library)


# ---------------------------------------------------------------------------
# Parse and write on every committed file and every kit file
# ---------------------------------------------------------------------------
def test_committed_files_are_found():
    assert len(COMMITTED) >= 4 and len(CELL_FILES) >= 2


@pytest.mark.parametrize("path", COMMITTED, ids=_name)
def test_round_trip_committed_file(path):
    tree = parse_file(path)
    text = write(tree)
    assert parse(text) == tree
    assert write(parse(text)) == text


@pytest.mark.parametrize("corner", KIT_CORNERS)
def test_round_trip_kit_file(corner):
    path = kit.liberty(corner)
    tree = parse_file(path)
    assert len(tree.groups("cell")) > 50
    text = write(tree)
    again = parse(text)
    assert again == tree
    assert write(again) == text

    # the header read stops at the first cell and loses nothing
    header = copy.deepcopy(tree)
    header.remove_groups("cell")
    assert read_header(path) == header


# ---------------------------------------------------------------------------
# Merge and subset
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("folder", sorted({path.parent for path in ALL_FILES}), ids=_name)
def test_merge_then_subset_returns_each_file(folder):
    files = sorted(folder.glob("*.lib"))
    merged = merge(files)
    for path in files:
        assert subset(merged, path.stem) == path.read_text()
    names = [path.stem for path in files]
    assert subset(merged, list(reversed(names))) == merged


@pytest.mark.parametrize("corner", sorted({path.parent.name for path in ALL_FILES}))
def test_committed_files_merge_against_the_kit(corner):
    files = sorted((ROOT / "lib" / corner).glob("*.lib"))
    expected = kit.kit_digest(corners.load()[corner].section)
    text = merge_checked(files, kit_library(corner), expected, transient.chosen(corner).text)
    assert [cell.name for cell in parse(text).groups("cell")] == [path.stem for path in files]


def test_subset_refuses_absent_or_repeated_cells():
    merged = merge(CELL_FILES[:1])
    with pytest.raises(LibertyError, match="0 cells named nocell"):
        subset(merged, "nocell")
    with pytest.raises(LibertyError, match="0 cells named nocell"):
        subset(merged, [CELL_FILES[0].stem, "nocell"])
    with pytest.raises(LibertyError, match="named twice"):
        subset(merged, [CELL_FILES[0].stem, CELL_FILES[0].stem])
    with pytest.raises(LibertyError, match="no cell named"):
        subset(merged, [])


def test_merge_refuses_two_cells_of_one_name(tmp_path):
    first = CELL_FILES[0]
    copied = tmp_path / "copy.lib"
    shutil.copy(first, copied)
    with pytest.raises(LibertyError, match=f"cell {first.stem} in both"):
        merge([first, copied])


# ---------------------------------------------------------------------------
# Header match and the checked merge
# ---------------------------------------------------------------------------
def _edited(path: Path, tmp_path: Path, old: str, new: str) -> Path:
    text = path.read_text()
    assert old in text
    target = tmp_path / path.name
    target.write_text(text.replace(old, new, 1))
    return target


@pytest.mark.parametrize("old, new, named", [
    ("  slew_lower_threshold_pct_rise : 20;\n", "", "slew_lower_threshold_pct_rise"),
    ("  input_threshold_pct_fall : 50;\n", "", "input_threshold_pct_fall"),
    ("slew_derate_from_library : 1;", "slew_derate_from_library : 0.5;",
     "slew_derate_from_library"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit"),
    ("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, ff);", "capacitive_load_unit"),
    ("nom_temperature : 25;", "nom_temperature : 26;", "nom_temperature"),
    ("    temperature : 25;\n", "    temperature : 125;\n", "operating_conditions"),
])
def test_header_that_differs_from_the_kit_is_refused(tmp_path, old, new, named):
    path = _edited(CELL_FILES[0], tmp_path, old, new)
    reference = kit_library(CORNER)
    with pytest.raises(LibertyError, match=named):
        match_header(parse_file(path), reference, str(path))
    expected = comment_digest(parse_file(path))
    with pytest.raises(LibertyError, match=named):
        merge_checked([CELL_FILES[0], path], reference, expected, SETTINGS)


def test_header_match_in_both_directions():
    reference = kit_library(CORNER)
    written = parse_file(CELL_FILES[0])
    match_header(written, reference)
    fewer = copy.deepcopy(reference)
    fewer.remove(lambda child: getattr(child, "name", None) == "nom_process")
    with pytest.raises(LibertyError, match="nom_process is '1', .* has missing"):
        match_header(written, fewer)
    with pytest.raises(LibertyError, match="nom_process is missing"):
        match_header(fewer, written)


def test_header_matching_to_a_number_of_another_form_is_refused():
    reference = kit_library(CORNER)
    written = parse_file(CELL_FILES[0])
    written.set_attr("nom_voltage", "1.20")
    with pytest.raises(LibertyError, match="nom_voltage is '1.20'"):
        match_header(written, reference)


def test_checked_merge_refuses_a_foreign_digest(tmp_path):
    reference = kit_library(CORNER)
    digest = comment_digest(parse_file(CELL_FILES[0]))
    path = _edited(CELL_FILES[0], tmp_path, f"digest {digest}", "digest 0123456789abcdef")
    with pytest.raises(LibertyError, match="0123456789abcdef"):
        check_file(path, reference, digest, SETTINGS)
    with pytest.raises(LibertyError, match="0123456789abcdef"):
        merge_checked([path], reference, digest, SETTINGS)
    with pytest.raises(LibertyError, match="nothing"):
        merge_checked([], reference, digest, SETTINGS)


@pytest.mark.parametrize("found, expected", [("20e-12/1e-4", "20e-12/1e-5"),
                                             ("20e-12/1e-5", "20e-12/1e-4"),
                                             ("10e-12/1e-5", "20e-12/1e-5")])
def test_checked_merge_refuses_a_file_of_other_transient_settings(tmp_path, found, expected):
    reference = kit_library(CORNER)
    digest = comment_digest(parse_file(CELL_FILES[0]))
    stamped = comment_settings(parse_file(CELL_FILES[0]))
    path = _edited(CELL_FILES[0], tmp_path, f"transient {stamped};", f"transient {found};")
    message = f"under transient settings {found}, the corner's are {expected}"
    with pytest.raises(LibertyError, match=message):
        check_file(path, reference, digest, expected)
    with pytest.raises(LibertyError, match=message):
        merge_checked([path], reference, digest, expected)


def test_merge_refuses_files_of_two_transient_settings(tmp_path):
    stamped = comment_settings(parse_file(CELL_FILES[0]))
    other = "20e-12/1e-4" if stamped != "20e-12/1e-4" else "20e-12/1e-5"
    path = _edited(CELL_FILES[1], tmp_path, f"transient {stamped};", f"transient {other};")
    for files in ([CELL_FILES[0], path], [path, CELL_FILES[0]]):
        with pytest.raises(LibertyError, match=f"header line 2: .*transient"):
            merge(files)


@pytest.mark.parametrize("comment, named", [
    ("lutra kit digest {digest}; ngspice-45", "names no transient settings"),
    ("lutra kit digest {digest}; transient 20e-12; ngspice-45", "names no transient settings"),
    ("lutra kit digest {digest}; transient 20e-12/1e-5", "names no transient settings"),
    ("", "no kit digest")])
def test_a_file_that_names_no_transient_settings_is_refused(tmp_path, comment, named):
    digest = comment_digest(parse_file(CELL_FILES[0]))
    library = parse_file(CELL_FILES[0])
    library.set_attr("comment", quote(comment.format(digest=digest)))
    path = tmp_path / CELL_FILES[0].name
    path.write_text(write(library))
    with pytest.raises(LibertyError, match=named):
        check_file(path, kit_library(CORNER), digest, SETTINGS)


# ---------------------------------------------------------------------------
# Scale and convert invariants on every committed file
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("path", COMMITTED, ids=_name)
def test_scale_by_k_then_one_over_k(path):
    original = parse_file(path)
    kinds = _time_kinds(original)
    if not kinds:
        return
    text = write(original)
    for forward, back in FACTORS:
        library = parse(text)
        scale(library, kinds, forward)
        middle = write(library)
        assert middle != text
        library = parse(middle)
        scale(library, kinds, back)
        assert write(library) == text, (forward, back)


@pytest.mark.parametrize("path", COMMITTED, ids=_name)
def test_convert_and_back(path):
    original = parse_file(path)
    if original.kind != "library" or original.attr("time_unit") is None:
        return
    text = _canonical_lists(write(original))
    for there, back in [({"time": "ps"}, {"time": "ns"}),
                        ({"capacitance": "ff"}, {"capacitance": "pf"}),
                        ({"time": "1ps", "capacitance": "1ff"}, {"time": "1ns", "capacitance": "1pf"})]:
        library = parse(text)
        convert(library, **there)
        middle = write(library)
        assert middle != text
        library = parse(middle)
        convert(library, **back)
        assert write(library) == text, there


def test_only_the_lexer_case_has_lists_out_of_layout():
    changed = [_name(path) for path in COMMITTED
               if _canonical_lists(path.read_text()) != write(parse_file(path))]
    assert changed == ["tests/cases/liberty_small.lib"]


def test_convert_and_scale_round_trip_on_a_kit_file_in_shortest_form():
    text = write(parse_file(kit.liberty(CORNER)))
    library = parse(text)
    convert(library, time="ps", capacitance="ff", minimal=True)
    converted = write(library)
    library = parse(converted)
    convert(library, time="ns", capacitance="pf", minimal=True)
    assert write(library) == text

    library = parse(converted)
    kinds = ["cell_rise", "fall_constraint", "rise_power"]
    scale(library, kinds, "1.25", minimal=True)
    scale(library, kinds, "0.8", minimal=True)
    assert write(library) == converted


def test_every_table_kind_has_a_quantity():
    assert set(TABLE_QUANTITY) == TABLE_KINDS


# ---------------------------------------------------------------------------
# Values worked by hand
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("text, by, before, after, expected", [
    ("0.1227", "1.25", 4, 4, "0.153375"),
    ("0.1200", "1.25", 4, 4, "0.1500"),
    ("0.1200", "1000", 4, 1, "120.0"),
    ("120.0", "0.001", 1, 4, "0.1200"),
    ("0.0186", "1000", 4, 1, "18.6"),
    ("0.0180", "1000", 4, 1, "18.0"),
    ("0.018", "1000", 4, 1, "18"),
    ("0.3", "1000", 5, 2, "300"),
    ("0.006", "1000", 5, 2, "6"),
    ("0.00210", "1000", 5, 2, "2.10"),
    ("5", "10", None, None, "50"),
    ("50", "0.1", None, None, "5"),
    ("-0.0000", "10", 4, 4, "0.0000"),
    ("-0.0123", "0.1", 4, 4, "-0.00123"),
    ("-6.29038e-05", "1000", None, None, "-6.29038e-02"),
    ("-6.29038e-02", "0.001", None, None, "-6.29038e-05"),
    ("1.27008e+06", "10", None, None, "1.27008e+07"),
    ("0.1789", "0.8", None, None, "0.14312"),
])
def test_scaled_values_by_hand(text, by, before, after, expected):
    assert scaled(text, Decimal(by), before, after) == expected


def test_coarse_number_whose_product_reaches_the_resolution_comes_back_padded():
    # the limit stated in the editor: 0.001 ns is coarser than 0.1 ps
    middle = scaled("0.001", Decimal("1.25"), 4, 4)
    assert middle == "0.00125"
    assert scaled(middle, Decimal("0.8"), 4, 4) == "0.0010"
    assert scaled(scaled("0.001", Decimal("1.25")), Decimal("0.8")) == "0.001"


def test_convert_writes_new_units_and_values():
    library = parse_file(CELL_FILES[0])
    convert(library, time="ps", capacitance="ff")
    assert library.attr("time_unit") == "1ps"
    assert library.complex("capacitive_load_unit").values == ["1", "ff"]
    template = library.find("lu_table_template", "lutra_constraint")
    assert template.complex("index_1").values[0].startswith('"18.6, 100.0, ')
    delay = library.find("lu_table_template", "lutra_delay")
    assert delay.complex("index_2").values[0].startswith('"1.00, 5.00, 11.70, ')
    clock = library.find("cell", CELL_FILES[0].stem).find("pin", "CLK")
    before = parse_file(CELL_FILES[0]).find("cell", CELL_FILES[0].stem).find("pin", "CLK")
    assert Decimal(clock.attr("rise_capacitance")) == Decimal(before.attr("rise_capacitance")) * 1000
    assert library.attr("default_max_transition") == "2507.4"


def test_convert_scales_internal_energy_with_capacitance_only():
    text = """library (e) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  power_lut_template (p) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.2");
  }
  cell (c) {
    pin (A) {
      internal_power () {
        rise_power (p) {
          values ("0.0012, 3.4e-05");
        }
      }
    }
  }
}
"""
    library = parse(text)
    convert(library, time="ps")
    power = library.find("cell", "c").find("pin", "A").find("internal_power").find("rise_power")
    assert power.complex("values").values == ['"0.0012, 3.4e-05"']
    assert library.find("power_lut_template", "p").complex("index_1").values == ['"100, 200"']
    convert(library, capacitance="ff")
    assert power.complex("values").values == ['"1.2, 3.4e-02"']


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------
ONE_ROW = """library (one) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (t) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  cell (c) {
    pin (D) {
      timing () {
        rise_constraint (t) {
          index_1 ("0.0186");
          index_2 ("0.0186, 0.3000, 1.0000");
          values ("0.1000, 0.2000, 0.3000");
        }
      }
    }
  }
}
"""


def test_table_with_one_row():
    library = parse(ONE_ROW)
    scale(library, ["rise_constraint"], "1.25")
    table = library.find("cell", "c").find("pin", "D").find("timing").find("rise_constraint")
    assert table.complex("values").values == ['"0.1250, 0.2500, 0.3750"']
    assert parse(write(library)) == library
    with pytest.raises(LibertyError, match="values hold 2 rows, the indices call for 1"):
        parse(ONE_ROW.replace('values ("0.1000, 0.2000, 0.3000");',
                              'values ("0.1000, 0.2000, 0.3000", "0.1, 0.2, 0.3");'))


def test_empty_groups():
    text = "library (e) {\n  cell (c) {\n  }\n  cell (d) {\n  }\n}\n"
    library = parse(text)
    assert write(library) == text
    assert subset(text, "d") == "library (e) {\n  cell (d) {\n  }\n}\n"
    assert parse("library (e) {\n}\n").children == []


def _nested(depth: int) -> str:
    opening = "".join(f"{'  ' * level}g{level} (n{level}) {{\n" for level in range(1, depth))
    closing = "".join(f"{'  ' * level}}}\n" for level in reversed(range(1, depth)))
    return f"library (deep) {{\n{opening}{'  ' * depth}x : 1;\n{closing}}}\n"


@pytest.mark.parametrize("depth", [5, 6, 40])
def test_nesting_as_deep_as_the_kit_and_deeper(depth):
    text = _nested(depth)
    library = parse(text)
    assert write(library) == text
    found, level = library, 0
    while found.groups():
        found, level = found.groups()[0], level + 1
    assert level == depth - 1 and found.attr("x") == "1"


def test_kit_nesting_depth_is_five():
    def depth(group):
        return 1 + max((depth(child) for child in group.groups()), default=0)
    assert depth(parse_file(kit.liberty(CORNER))) == 5


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    ('values ("0.1000, 0.2000, 0.3000");', 'values ("0.1000, 0.2000");',
     r"one:14:19: rise_constraint \(t\): values row 1 holds 2 numbers, index_2 calls for 3"),
    ('values ("0.1000, 0.2000, 0.3000");', 'values ("0.1000, 0.2000, 0.3000, 0.4");',
     "values row 1 holds 4 numbers, index_2 calls for 3"),
    ('values ("0.1000, 0.2000, 0.3000");', 'values ("0.1000, x, 0.3000");', "'x'"),
    ('index_2 ("0.0186, 0.3000, 1.0000");', 'index_2 ("0.0186, 0.3000, 0.3000");',
     "not increasing"),
    ('index_2 ("0.0186, 0.3000, 1.0000");', 'index_2 ("0.0186, 1.0000, 0.3000");',
     "not increasing"),
    ("rise_constraint (t)", "rise_constraint (u)", "template u is not defined"),
    ('index_1 ("0.0186");', 'index_1 ("0.0186");\n          index_3 ("1, 2");',
     "index_3 with a 2-variable"),
    ('index_1 ("0.0186");', 'index_1 ("0.0186");\n          index_1 ("0.0186");',
     "index_1 given 2 times"),
    ('          values ("0.1000, 0.2000, 0.3000");\n', "", "values given 0 times"),
    ("  cell (c) {\n", "  cell (c) {\n    pin (E) {\n", "end of file"),
])
def test_garbled_tables_fail(old, new, message):
    assert old in ONE_ROW
    with pytest.raises(LibertyError, match=message):
        parse(ONE_ROW.replace(old, new, 1), "one")


def test_unclosed_group_names_line_column_and_what_was_expected():
    with pytest.raises(LibertyError) as error:
        parse("library (a) {\n  x : 1;\n  g (b) {\n", "open.lib")
    assert str(error.value) == ("open.lib:4:1: unexpected end of file, expected "
                                "'}', a name or value")


def test_unexpected_token_names_what_was_expected():
    with pytest.raises(LibertyError) as error:
        parse("library (a) {\n  x : : 2;\n}\n", "bad.lib")
    assert str(error.value) == "bad.lib:2:7: unexpected :, expected a name or value, a quoted string"
    with pytest.raises(LibertyError) as error:
        parse("library (a) {\n  x (1, 2 }\n}\n", "bad.lib")
    assert str(error.value) == ("bad.lib:2:11: unexpected }, expected ')', ',', "
                                "a name or value, a quoted string")


def test_row_errors_name_the_row():
    text = ONE_ROW.replace('values ("0.1000, 0.2000, 0.3000");',
                           'values ( \\\n            "0.1000, 0.2000, 0.3000", \\\n'
                           '            "0.1000, 0.2000" \\\n          );')
    text = text.replace('index_1 ("0.0186");', 'index_1 ("0.0186, 0.1000");')
    with pytest.raises(LibertyError, match=r"^row.lib:16:13: rise_constraint \(t\): values row 2 "
                                           r"holds 2 numbers"):
        parse(text, "row.lib")
    with pytest.raises(LibertyError, match=r"^row.lib:13:20: rise_constraint \(t\): index_2 "):
        parse(text.replace("0.3000, 1.0000\")", "1.0000, 0.3000\")"), "row.lib")


@pytest.mark.parametrize("kinds, by, message", [
    (["rise_constraint"], "0", "positive"),
    (["rise_constraint"], "-1.25", "positive"),
    (["rise_constraint"], "1.2.5", "not a number"),
    (["rise_constraint"], "inf", "not a finite number"),
    (["leakage"], "2", "cannot scale table kind leakage"),
    ([], "2", "none given"),
    (["cell_rise"], "2", "holds no cell_rise table"),
])
def test_scale_refusals(kinds, by, message):
    with pytest.raises(LibertyError, match=message):
        scale(parse(ONE_ROW), kinds, by)


@pytest.mark.parametrize("arguments, message", [
    ({"time": "parsec"}, "time unit 'parsec' not understood"),
    ({"capacitance": "0ff"}, "not understood"),
    ({"time": "ns", "capacitance": "farad"}, "capacitance unit 'farad'"),
])
def test_convert_refuses_unknown_units(arguments, message):
    with pytest.raises(LibertyError, match=message):
        convert(parse(ONE_ROW), **arguments)


def test_convert_refuses_an_unknown_table_or_variable():
    with pytest.raises(LibertyError, match="no unit known for table kind ocv_sigma_cell_rise"):
        convert(parse(ONE_ROW.replace("rise_constraint (t)", "ocv_sigma_cell_rise (t)")),
                time="ps")
    with pytest.raises(LibertyError, match="no unit known for variable fanout_number"):
        convert(parse(ONE_ROW.replace("variable_2 : constrained_pin_transition",
                                      "variable_2 : fanout_number")), time="ps")
    with pytest.raises(LibertyError, match="time_unit"):
        convert(parse(ONE_ROW.replace('  time_unit : "1ns";\n', "")), time="ps")


# ---------------------------------------------------------------------------
# lutra lib
# ---------------------------------------------------------------------------
def test_lib_verbs(tmp_path, capsys):
    source = CELL_FILES[0]
    merged, single = tmp_path / "merged.lib", tmp_path / "single.lib"
    assert cli.main(["lib", "merge", *map(str, CELL_FILES[:2]), "-o", str(merged)]) == 0
    assert cli.main(["lib", "subset", str(merged), source.stem, "-o", str(single)]) == 0
    assert single.read_text() == source.read_text()

    scaled_file, back = tmp_path / "scaled.lib", tmp_path / "back.lib"
    assert cli.main(["lib", "scale", str(source), "--table", "rise_constraint",
                     "--factor", "1.25", "-o", str(scaled_file)]) == 0
    assert cli.main(["lib", "scale", str(scaled_file), "--table", "rise_constraint",
                     "--factor", "0.8", "-o", str(back)]) == 0
    assert back.read_text() == source.read_text()

    converted = tmp_path / "converted.lib"
    assert cli.main(["lib", "convert", str(source), "--time", "ps", "-o", str(converted)]) == 0
    assert cli.main(["lib", "convert", str(converted), "--time", "ns", "-o", str(back)]) == 0
    assert back.read_text() == source.read_text()

    capsys.readouterr()
    assert cli.main(["lib", "write", str(source)]) == 0
    assert capsys.readouterr().out == source.read_text()
    assert cli.main(["lib", "parse", str(source), "--time"]) == 0
    out = capsys.readouterr().out
    count = len(list(table_groups(parse_file(source))))
    assert f"{source}: 1 cells, {count} tables, parsed in" in out
    assert cli.main(["lib", "match", str(source), "--corner", CORNER]) == 0
    assert "matches" in capsys.readouterr().out


def test_lib_verbs_fail_on_bad_input(tmp_path, capsys):
    source = CELL_FILES[0]
    converted = tmp_path / "converted.lib"
    cli.main(["lib", "convert", str(source), "--time", "ps", "-o", str(converted)])
    capsys.readouterr()
    assert cli.main(["lib", "match", str(converted), "--corner", CORNER]) == 2
    assert "time_unit is '1ps'" in capsys.readouterr().err
    assert cli.main(["lib", "subset", str(source), "nocell"]) == 2
    assert cli.main(["lib", "parse", str(tmp_path / "absent.lib")]) == 2
    assert cli.main(["lib", "convert", str(source)]) == 2
    assert cli.main(["lib", "merge"]) == 2
    assert cli.main(["lib", "merge", str(source), "--corner", CORNER]) == 2
    assert not list(tmp_path.glob("*.part"))


# ---------------------------------------------------------------------------
# Cases from the review of the editor
# ---------------------------------------------------------------------------
TWO_TEMPLATES = """library (two) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (T) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.002, 0.004");
  }
  power_lut_template (T) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.001, 0.002");
  }
  cell (c) {
    pin (Y) {
      timing () {
        cell_rise (T) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6");
        }
      }
      internal_power () {
        rise_power (T) {
          values ("0.01, 0.02");
        }
      }
    }
  }
}
"""


def test_templates_of_one_name_and_two_kinds_stay_apart():
    library = parse(TWO_TEMPLATES)
    convert(library, time="ps", capacitance="ff", minimal=True)
    delay = library.find("lu_table_template", "T")
    power = library.find("power_lut_template", "T")
    assert delay.complex("index_1").values == ['"100, 200"']
    assert delay.complex("index_2").values == ['"1, 2, 4"']
    assert power.complex("index_1").values == ['"1, 2"']
    with pytest.raises(LibertyError, match="power_lut_template T is not defined"):
        parse(TWO_TEMPLATES.replace("power_lut_template (T)", "power_lut_template (P)"))
    with pytest.raises(LibertyError, match="lu_table_template T defined twice"):
        parse(TWO_TEMPLATES.replace("power_lut_template (T)", "lu_table_template (T)"))


@pytest.mark.parametrize("unit", ["3ps", "0.3ns", "7ps", "10ff", "1parsec"])
def test_convert_refuses_a_unit_liberty_does_not_allow(unit):
    arguments = {"capacitance": unit} if unit.endswith("ff") else {"time": unit}
    with pytest.raises(LibertyError, match="not understood"):
        convert(parse(ONE_ROW), **arguments)


def test_convert_to_ten_picoseconds():
    library = parse(ONE_ROW)
    convert(library, time="10ps")
    assert library.attr("time_unit") == "10ps"
    table = library.find("cell", "c").find("pin", "D").find("timing").find("rise_constraint")
    assert table.complex("index_2").values == ['"1.86, 30.00, 100.00"']
    assert table.complex("values").values == ['"10.00, 20.00, 30.00"']


def test_convert_reaches_pulse_width_period_and_borrow():
    text = ONE_ROW.replace("    pin (D) {\n", "    pin (D) {\n"
                           "      min_pulse_width () {\n        constraint_high : 0.1200;\n"
                           "        constraint_low : 0.1300;\n      }\n"
                           "      minimum_period () {\n        constraint : 0.4000;\n      }\n"
                           "      max_time_borrow : 0.2000;\n")
    library = parse(text)
    convert(library, time="ps")
    pin = library.find("cell", "c").find("pin", "D")
    assert pin.find("min_pulse_width").attr("constraint_high") == "120.0"
    assert pin.find("min_pulse_width").attr("constraint_low") == "130.0"
    assert pin.find("minimum_period").attr("constraint") == "400.0"
    assert pin.attr("max_time_borrow") == "200.0"


def test_convert_refuses_a_number_under_an_unknown_unit_like_name():
    text = ONE_ROW.replace("    pin (D) {\n", "    pin (D) {\n      setup_time_margin : 0.1;\n")
    with pytest.raises(LibertyError, match="no unit known for attribute setup_time_margin"):
        convert(parse(text), time="ps")
    library = parse(ONE_ROW.replace("    pin (D) {\n", "    pin (D) {\n      slew_control : low;\n"))
    convert(library, time="ps")


@pytest.mark.parametrize("name, text, message", [
    ("sg13g2_empty.lib", None, r"holds cells none, expected sg13g2_empty alone"),
    ("sg13g2_dlhq_1.lib", "rename", r"holds cells \['sg13g2_dfrbp_1'\], expected sg13g2_dlhq_1"),
    ("sg13g2_dfrbp_1.lib", "layout", "canonical form"),
])
def test_checked_merge_refuses_a_file_that_is_not_one_named_cell(tmp_path, name, text, message):
    source = CELL_FILES[0].read_text()
    if text is None:
        library = parse_file(CELL_FILES[0])
        library.remove_groups("cell")
        body = write(library)
    elif text == "rename":
        body = source
    else:
        body = source.replace("  delay_model : table_lookup;\n", "  delay_model:table_lookup;\n")
    path = tmp_path / name
    path.write_text(body)
    reference = kit_library(CORNER)
    digest = comment_digest(parse_file(CELL_FILES[0]))
    with pytest.raises(LibertyError, match=message):
        merge_checked([path], reference, digest, SETTINGS)


def test_lib_errors_name_the_file_and_the_corner(tmp_path, capsys):
    path = tmp_path / "ocv.lib"
    path.write_text(ONE_ROW.replace("rise_constraint (t)", "ocv_sigma_cell_rise (t)"))
    assert cli.main(["lib", "convert", str(path), "--time", "ps"]) == 2
    assert f"{path}:11:9: ocv_sigma_cell_rise" in capsys.readouterr().err
    assert cli.main(["lib", "merge", "--corner", "nocorner"]) == 2
    assert "corner nocorner is not in corners.toml" in capsys.readouterr().err


def test_parse_limit_fails_a_slow_file(capsys):
    assert cli.main(["lib", "parse", str(CELL_FILES[0]), "--limit", "100"]) == 0
    assert cli.main(["lib", "parse", str(CELL_FILES[0]), "--limit", "0"]) == 2
    assert "parse time above 0.0 s" in capsys.readouterr().err


@pytest.mark.parametrize("text, by, back", [
    ("1.0e-03", "10", "0.1"),
    ("1e5", "1000", "0.001"),
    ("12.5e-03", "10", "0.1"),
    ("-6.29038e-05", "1000", "0.001"),
])
def test_exponent_forms_return_by_powers_of_ten(text, by, back):
    middle = scaled(text, Decimal(by))
    assert middle != text
    assert scaled(middle, Decimal(back)) == text
