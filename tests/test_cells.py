# ---------------------------------------------------------------------------
# test_cells.py  Cell descriptions, expressions and side states
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from lutra import kit
from lutra.cells import CHECKS, PULSE_TABLES, CellError, evaluate, load

FLOPS = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"]
CASES = Path(__file__).parent / "cases"
CELLS = Path(__file__).parent.parent / "cells"


# ---------------------------------------------------------------------------
# Kit Liberty scan
# ---------------------------------------------------------------------------
def kit_cell(name: str) -> dict:
    """Function strings, ff group and arc names of one cell of the typical Liberty."""
    lines = kit.liberty("typ_1p20V_25C").read_text().splitlines()
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"\s*cell\s*\(\s*\"?{name}\"?\s*\)\s*{{", line)), None)
    if start is None:
        raise AssertionError(f"{name} not in the kit Liberty")
    found = {"functions": {}, "ff": {}, "ff_names": None, "arcs": set(), "checks": set(),
             "pulses": set()}
    groups, timing = [], {}
    for line in lines[start:]:
        opening = re.match(r"\s*(\w+)\s*\(([^)]*)\)\s*{", line)
        attribute = re.match(r"\s*(\w+)\s*:\s*\"?([^\";]*)\"?\s*;", line)
        if opening:
            if groups and groups[-1][0] == "timing" and opening.group(1).endswith("_constraint"):
                timing.setdefault("tables", []).append(opening.group(1))
            groups.append((opening.group(1), opening.group(2).strip().strip('"')))
            if opening.group(1) == "ff":
                found["ff_names"] = opening.group(2).replace(" ", "")
            if opening.group(1) == "timing":
                timing = {}
        elif line.strip().startswith("}"):
            kind, _ = groups.pop()
            if kind == "timing" and "timing_sense" in timing:
                found["arcs"].add((groups[-1][1], timing["related_pin"],
                                   timing["timing_type"], timing["timing_sense"]))
            elif kind == "timing" and timing.get("timing_type") in CHECKS:
                found["checks"].add((groups[-1][1], timing["related_pin"], timing["timing_type"]))
            elif kind == "timing" and timing.get("timing_type") == "min_pulse_width":
                for table in timing.get("tables", []):
                    found["pulses"].add((groups[-1][1], timing["related_pin"], table))
            if not groups:
                return found
        elif attribute and groups:
            key, value = attribute.groups()
            kind, argument = groups[-1]
            if kind == "pin" and key == "function":
                found["functions"][argument] = value
            elif kind == "ff":
                found["ff"][key] = value
            elif kind == "timing":
                timing[key] = value.strip()
    raise AssertionError(f"{name} group is not closed")


# ---------------------------------------------------------------------------
# Descriptions against the kit
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", FLOPS)
def test_functions_match_kit(name):
    cell, reference = load(name), kit_cell(name)
    assert cell.functions == reference["functions"]
    assert ",".join(cell.storage.names) == reference["ff_names"]
    storage = {key: getattr(cell.storage, key) for key in reference["ff"]}
    assert storage == reference["ff"]
    assert set(reference["ff"]) == {"clear", "clocked_on", "next_state"}


@pytest.mark.parametrize("name", FLOPS)
def test_pins_match_netlist(name):
    cell = load(name)
    ports = [port for port in kit.subcircuit_ports(name) if port not in ("VDD", "VSS")]
    assert cell.outputs + cell.inputs == ports


@pytest.mark.parametrize("name", FLOPS)
def test_delay_arcs_match_kit(name):
    cell = load(name)
    ours = {(d.pin, d.related_pin, d.timing_type, d.timing_sense) for d in cell.delays}
    assert ours == kit_cell(name)["arcs"]


@pytest.mark.parametrize("name", FLOPS)
def test_constraint_arcs_match_kit(name):
    cell = load(name)
    ours = {(c.pin, c.related_pin, check) for c in cell.constraints for check in c.checks}
    assert ours == kit_cell(name)["checks"]


@pytest.mark.parametrize("name", FLOPS)
def test_pulse_widths_match_kit(name):
    cell = load(name)
    ours = {(p.pin, p.pin, PULSE_TABLES[level]) for p in cell.pulses for level in p.levels}
    assert ours == kit_cell(name)["pulses"]
    assert ours == {("CLK", "CLK", "rise_constraint"), ("CLK", "CLK", "fall_constraint"),
                    ("RESET_B", "RESET_B", "fall_constraint")}


def test_kit_scan_refuses_unknown_cell():
    with pytest.raises(AssertionError):
        kit_cell("sg13g2_nocell")


# ---------------------------------------------------------------------------
# Expression evaluator
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("expr, values, expected", [
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, 1),
    ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, 0),
    ("A+B*C", {"A": 0, "B": 1, "C": 1}, 1),
    ("A B", {"A": 1, "B": 1}, 1),
    ("A B", {"A": 1, "B": 0}, 0),
    ("A (B|C)", {"A": 1, "B": 0, "C": 1}, 1),
    ("A^B&C", {"A": 1, "B": 1, "C": 0}, 0),
    ("A^B&C", {"A": 1, "B": 0, "C": 1}, 1),
    ("A&B^C", {"A": 0, "B": 1, "C": 0}, 0),
    ("!A&B", {"A": 0, "B": 0}, 0),
    ("!(A&B)", {"A": 0, "B": 0}, 1),
    ("A'", {"A": 1}, 0),
    ("(A&B)'", {"A": 1, "B": 0}, 1),
    ("A''", {"A": 1}, 1),
    ("A'B", {"A": 0, "B": 1}, 1),
    ("!A'", {"A": 1}, 1),
    ("0|1", {}, 1),
    ("1&0", {}, 0),
    ("!0", {}, 1),
    ("(D&!SE)|(SI&SE)", {"D": 1, "SE": 1, "SI": 0}, 0),
    ("(D&!SE)|(SI&SE)", {"D": 1, "SE": 0, "SI": 0}, 1),
])
def test_evaluate(expr, values, expected):
    assert evaluate(expr, values) == expected


@pytest.mark.parametrize("expr", ["", "   ", "A&", "&A", "(A", "A)", "A||B", "A$B", "!", "A 2",
                                  "()", "10"])
def test_evaluate_garbled_raises(expr):
    with pytest.raises(CellError):
        evaluate(expr, {"A": 1, "B": 0})


def test_evaluate_unknown_name_raises():
    with pytest.raises(CellError, match="unknown name 'C'"):
        evaluate("A&C", {"A": 1})


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------
def test_unknown_cell_raises():
    with pytest.raises(CellError, match="nocell"):
        load("sg13g2_nocell")


def test_path_like_name_raises():
    with pytest.raises(CellError):
        load("../cells/sg13g2_dfrbp_1")


def _variant(tmp_path, old: str, new: str, name: str = "sg13g2_dfrbp_1") -> Path:
    text = (CELLS / f"{name}.toml").read_text()
    assert old in text
    (tmp_path / f"{name}.toml").write_text(text.replace(old, new, 1))
    return tmp_path


def test_missing_storage_raises(tmp_path):
    folder = _variant(tmp_path, "[storage]", "[memory]")
    with pytest.raises(CellError, match=r"sg13g2_dfrbp_1\.toml"):
        load("sg13g2_dfrbp_1", folder)


@pytest.mark.parametrize("old, new", [
    ('next_state = "D"', 'next_state = "D&"'),
    ('next_state = "D"', 'next_state = "E"'),
    ('next_state = "D"\n', ""),
    ('clock   = "CLK"', 'clock   = "CLOCK"'),
    ('class       = "data"', 'class       = "fast"'),
    ('checks      = ["setup_rising", "hold_rising"]', 'checks      = ["setup_rise"]'),
    ('timing_sense = "non_unate"', 'timing_sense = "unate"'),
    ('Q   = "IQ"', 'Q   = "IQX"'),
    ('Q   = "IQ"\n', ""),
    ('cell    = "sg13g2_dfrbp_1"', 'cell    = "sg13g2_dfrbp_2"'),
    ('kind       = "ff"', 'kind       = "ff"\nedge       = "rise"'),
    ('inputs  = ["CLK", "D", "RESET_B"]', 'inputs  = "CLK"'),
    ('[[constraint]]', '[[constraint]]\nwhen        = "!D ^"'),
    ('[[delay]]', '[[delay]]\nwhen         = "Q"'),
    ('cell    = ', 'cell    == '),
    ('levels = ["low"]', 'levels = ["high"]'),
    ('levels = ["low"]', 'levels = ["down"]'),
    ('levels = ["low"]', 'levels = []'),
    ('levels = ["low"]', 'levels = "low"'),
    ('levels = ["low"]', 'levels = ["low", "low"]'),
    ('pin    = "RESET_B"', 'pin    = "D"'),
    ('pin    = "RESET_B"', 'pin    = "CLK"'),
    ('pin    = "RESET_B"', 'pin    = "Q"'),
    ('[[pulse]]\npin    = "CLK"', '[[pulse]]\npin    = "CLK"\nwidth  = 1'),
    ('[[pulse]]\npin    = "CLK"', 'pulse = "CLK"\n[[other]]\npin    = "CLK"'),
])
def test_garbled_description_raises(tmp_path, old, new):
    folder = _variant(tmp_path, old, new)
    with pytest.raises(CellError, match=r"sg13g2_dfrbp_1\.toml"):
        load("sg13g2_dfrbp_1", folder)


def test_a_pulse_on_a_latch_enable_is_refused(tmp_path):
    text = (CASES / "cell_latch.toml").read_text()
    (tmp_path / "cell_latch.toml").write_text(text + '\n[[pulse]]\npin    = "G"\n'
                                                     'levels = ["high", "low"]\n')
    with pytest.raises(CellError, match="needs a flip-flop"):
        load("cell_latch", tmp_path)
    assert load("cell_latch", CASES).pulses == []


def test_description_without_pulses_loads(tmp_path):
    text = (CELLS / "sg13g2_dfrbp_1.toml").read_text()
    (tmp_path / "sg13g2_dfrbp_1.toml").write_text(text[:text.index("# Pulse widths")])
    assert load("sg13g2_dfrbp_1", tmp_path).pulses == []


@pytest.mark.parametrize("name", FLOPS)
def test_flops_load(name):
    cell = load(name)
    assert cell.name == name and cell.clock == "CLK"
    assert [c.cls for c in cell.constraints] == ["data", "async"]


# ---------------------------------------------------------------------------
# Storage functions
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", FLOPS)
def test_async_inactive(name):
    assert load(name).async_inactive() == {"RESET_B": 1}


def test_async_inactive_with_preset():
    assert load("cell_setflop", CASES).async_inactive() == {"RN": 1, "SN": 1}


def test_async_inactive_impossible_raises(tmp_path):
    folder = _variant(tmp_path, 'clear      = "!RESET_B"',
                      'clear      = "!RESET_B"\npreset     = "RESET_B"')
    with pytest.raises(CellError, match="release"):
        load("sg13g2_dfrbp_1", folder).async_inactive()


def test_output_values():
    cell = load("sg13g2_dfrbp_1")
    assert [cell.output_value("Q", s) for s in (0, 1)] == [0, 1]
    assert [cell.output_value("Q_N", s) for s in (0, 1)] == [1, 0]
    with pytest.raises(CellError):
        load("sg13g2_dfrbpq_2").output_value("Q_N", 1)


def test_next_state_of_latch(tmp_path):
    text = (CELLS / "sg13g2_dfrbp_1.toml").read_text()
    # a latch takes no clock pulse table
    text = text[:text.index("# Pulse widths")]
    text = text.replace('kind       = "ff"', 'kind       = "latch"')
    text = text.replace('clocked_on = "CLK"\nnext_state = "D"',
                        'enable     = "CLK"\ndata_in    = "!D"')
    (tmp_path / "sg13g2_dfrbp_1.toml").write_text(text)
    cell = load("sg13g2_dfrbp_1", tmp_path)
    assert [cell.next_state({"D": d}) for d in (0, 1)] == [1, 0]


# ---------------------------------------------------------------------------
# Side states and old and new values
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("name", FLOPS)
def test_flop_side_states(name):
    cell = load(name)
    data, reset = cell.constraints
    assert cell.side_states(data) == [{"RESET_B": 1}]
    assert cell.side_states(reset) == [{"D": 1}]


@pytest.mark.parametrize("name", FLOPS)
@pytest.mark.parametrize("check", ["setup_rising", "hold_rising"])
def test_flop_old_new(name, check):
    cell = load(name)
    data = cell.constraints[0]
    assert cell.old_new(data, check, {"RESET_B": 1}, "rise") == (0, 1)
    assert cell.old_new(data, check, {"RESET_B": 1}, "fall") == (1, 0)


@pytest.mark.parametrize("level", ["high", "low"])
def test_clock_pulse_captures_either_value(level):
    states = load("sg13g2_dfrbp_1").pulse_side_states("CLK", level)
    assert states == [{"inputs": {"D": 1, "RESET_B": 1}, "old": 0, "new": 1},
                      {"inputs": {"D": 0, "RESET_B": 1}, "old": 1, "new": 0}]


def test_clear_pulse_clears_a_stored_one_under_every_clock_and_data_level():
    states = load("sg13g2_dfrbpq_2").pulse_side_states("RESET_B", "low")
    assert [s["inputs"] for s in states] == [{"CLK": c, "D": d} for c in (0, 1) for d in (0, 1)]
    assert all((s["old"], s["new"]) == (1, 0) for s in states)


def test_preset_pulse_sets_a_stored_zero():
    states = load("cell_setflop", CASES).pulse_side_states("SN", "low")
    assert [s["inputs"] for s in states] == [{"CK": c, "D": d, "RN": 1}
                                             for c in (0, 1) for d in (0, 1)]
    assert all((s["old"], s["new"]) == (0, 1) for s in states)


@pytest.mark.parametrize("pin, level", [("RESET_B", "high"), ("D", "low"), ("CLK", "middle")])
def test_pulse_that_asserts_nothing_raises(pin, level):
    with pytest.raises(CellError):
        load("sg13g2_dfrbp_1").pulse_side_states(pin, level)


def test_flop_recovery_old_new():
    cell = load("sg13g2_dfrbp_1")
    reset = cell.constraints[1]
    assert cell.old_new(reset, "recovery_rising", {"D": 1}, "rise") == (0, 1)
    with pytest.raises(CellError, match="asserts"):
        cell.old_new(reset, "removal_rising", {"D": 1}, "fall")


def test_old_new_refuses_bad_arguments():
    cell = load("sg13g2_dfrbp_1")
    data = cell.constraints[0]
    with pytest.raises(CellError):
        cell.old_new(data, "setup_falling", {"RESET_B": 1}, "rise")
    with pytest.raises(CellError):
        cell.old_new(data, "setup_rising", {"RESET_B": 1}, "up")
    with pytest.raises(CellError, match="unknown name"):
        cell.old_new(data, "setup_rising", {}, "rise")


def test_when_leaves_two_states():
    cell = load("cell_muxflop", CASES)
    assert cell.side_states(cell.constraints[0]) == [
        {"SE": 0, "SI": 0, "RN": 1}, {"SE": 0, "SI": 1, "RN": 1}]


@pytest.mark.parametrize("index, edge, expected", [
    (1, "rise", (1, 0)),
    (1, "fall", (0, 1)),
    (2, "rise", (0, 1)),
    (2, "fall", (1, 0)),
])
def test_scan_enable_old_new(index, edge, expected):
    cell = load("cell_muxflop", CASES)
    constraint = cell.constraints[index]
    (state,) = cell.side_states(constraint)
    assert state == ({"D": 1, "SI": 0, "RN": 1} if index == 1 else {"D": 0, "SI": 1, "RN": 1})
    assert cell.old_new(constraint, "setup_rising", state, edge) == expected
    old, new = expected
    assert cell.next_state(cell.loading_vector(1 - new, state)) == 1 - new


def test_data_edge_that_changes_nothing_raises():
    cell = load("cell_muxflop", CASES)
    with pytest.raises(CellError, match="leaves"):
        cell.old_new(cell.constraints[0], "setup_rising", {"SE": 1, "SI": 0, "RN": 1}, "rise")


def test_when_allowing_nothing_raises(tmp_path):
    text = (CASES / "cell_muxflop.toml").read_text().replace('when        = "!SE"',
                                                              'when        = "SE&!SE"')
    (tmp_path / "cell_muxflop.toml").write_text(text)
    cell = load("cell_muxflop", tmp_path)
    with pytest.raises(CellError, match="no side state"):
        cell.side_states(cell.constraints[0])


def test_recovery_side_states_with_mux():
    cell = load("cell_muxflop", CASES)
    states = cell.side_states(cell.constraints[3])
    assert states == [{"D": 0, "SE": 1, "SI": 1}, {"D": 1, "SE": 0, "SI": 0},
                      {"D": 1, "SE": 0, "SI": 1}, {"D": 1, "SE": 1, "SI": 1}]


def test_recovery_data_for_clear_and_preset():
    cell = load("cell_setflop", CASES)
    clear, preset = cell.constraints
    assert cell.side_states(clear) == [{"D": 1, "SN": 1}]
    assert cell.side_states(preset) == [{"D": 0, "RN": 1}]
    assert cell.old_new(preset, "recovery_rising", {"D": 0, "RN": 1}, "rise") == (1, 0)


# ---------------------------------------------------------------------------
# Loading vectors
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("target", [0, 1])
def test_flop_loading_vector(target):
    cell = load("sg13g2_dfrbp_1")
    assert cell.loading_vector(target, {"RESET_B": 1}) == {"D": target, "RESET_B": 1}


def test_loading_vector_keeps_side_state():
    cell = load("cell_muxflop", CASES)
    assert cell.loading_vector(1, {"SE": 1, "RN": 1}) == {"D": 0, "SE": 1, "SI": 1, "RN": 1}
    assert cell.loading_vector(0, {"SE": 0, "RN": 1}) == {"D": 0, "SE": 0, "SI": 0, "RN": 1}


def test_loading_vector_impossible_raises():
    cell = load("sg13g2_dfrbp_1")
    with pytest.raises(CellError, match="no data vector"):
        cell.loading_vector(0, {"D": 1, "RESET_B": 1})
    with pytest.raises(CellError):
        cell.loading_vector(2, {"RESET_B": 1})
