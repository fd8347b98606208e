# ---------------------------------------------------------------------------
# test_corners.py  Corner list generated from the kit
# ---------------------------------------------------------------------------
import tomllib

import pytest

from lutra import corners, kit
from lutra.liberty import LibertyError


def test_wrong_kit_raises():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        corners.generate("nokit")


def test_prefix_without_section_raises(tmp_path):
    with pytest.raises(kit.KitError, match="nominal"):
        corners.section_for("nominal")
    path = tmp_path / "sg13g2_stdcell_nominal_1p20V_25C.lib"
    path.write_text(kit.liberty("typ_1p20V_25C").read_text())
    with pytest.raises(kit.KitError, match="nominal"):
        corners.corner_entry(path)


def test_section_missing_from_models_raises():
    with pytest.raises(kit.KitError, match="mos_xx"):
        corners.section_for("typ", {"typ": "mos_xx"})


def test_unknown_file_name_raises(tmp_path):
    path = tmp_path / "other_typ_1p20V_25C.lib"
    path.write_text("library (x) {\n}\n")
    with pytest.raises(kit.KitError, match="corner file name"):
        corners.corner_entry(path)


@pytest.mark.parametrize("name, vdd, temperature", [
    ("typ_1p20V_25C", 1.2, 25), ("slow_1p08V_125C", 1.08, 125)])
def test_values_come_from_the_header(tmp_path, name, vdd, temperature):
    path = tmp_path / "corners.toml"
    path.write_text(corners.generate())
    corner = corners.load(path)[name]
    conditions = corners.read_header(kit.liberty(name)).find("operating_conditions")
    assert corner.vdd == float(conditions.attr("voltage")) == vdd
    assert corner.temperature == float(conditions.attr("temperature")) == temperature
    assert corner.process == float(conditions.attr("process"))
    assert corner.liberty == kit.liberty(name).name


def test_generated_list():
    text = corners.generate()
    assert text.splitlines()[0] == corners.FIRST_LINE
    entries = tomllib.loads(text)["corner"]
    assert {entry["name"]: entry["section"] for entry in entries} == {
        "typ_1p20V_25C": "mos_tt", "typ_1p50V_25C": "mos_tt",
        "slow_1p08V_125C": "mos_ss", "slow_1p35V_125C": "mos_ss",
        "fast_1p32V_m40C": "mos_ff", "fast_1p65V_m40C": "mos_ff"}
    assert corners.load()["fast_1p32V_m40C"].temperature == -40


def test_committed_list_is_current():
    assert corners.CORNERS_FILE.read_text() == corners.generate()


def test_header_without_operating_conditions_raises(tmp_path):
    path = tmp_path / "sg13g2_stdcell_typ_1p20V_25C.lib"
    path.write_text("library (x) {\n  nom_voltage : 1.2;\n}\n")
    with pytest.raises(LibertyError, match="operating_conditions"):
        corners.corner_entry(path)
    path.write_text("library (x) {\n  operating_conditions (x) {\n    voltage : high;\n  }\n}\n")
    with pytest.raises(LibertyError, match="voltage"):
        corners.corner_entry(path)
    path.write_text("library (x) {\n  operating_conditions (x) {\n")
    with pytest.raises(LibertyError, match="end of file"):
        corners.corner_entry(path)


def test_load_refuses_edited_or_missing_file(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text(corners.generate().split("\n", 1)[1])
    with pytest.raises(kit.KitError, match="generator line"):
        corners.load(path)
    path.write_text(corners.FIRST_LINE + "\n")
    with pytest.raises(kit.KitError, match="no corner"):
        corners.load(path)
    path.write_text(corners.FIRST_LINE + "\n[[corner]]\nname = \n")
    with pytest.raises(tomllib.TOMLDecodeError):
        corners.load(path)
    with pytest.raises(FileNotFoundError):
        corners.load(tmp_path / "absent.toml")
