# ---------------------------------------------------------------------------
# test_kit.py  Kit paths, model files and digests
# ---------------------------------------------------------------------------
import os
import shutil
from pathlib import Path

import pytest

from lutra import kit, spice


@pytest.fixture
def kit_copy(tmp_path, monkeypatch):
    """The files the digest reads, copied to a folder of their own."""
    source = kit.kit_root()
    target = tmp_path / kit.KIT
    for part in ("libs.tech/ngspice/models", "libs.tech/ngspice/osdi"):
        shutil.copytree(source / part, target / part)
    shutil.copy(source / "libs.tech/ngspice/.spiceinit", target / "libs.tech/ngspice/.spiceinit")
    netlist = target / "libs.ref" / kit.LIBRARY / "spice"
    netlist.mkdir(parents=True)
    shutil.copy(kit.stdcell_netlist(), netlist)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    kit._netlist_text.cache_clear()
    spice._environment_digest.cache_clear()
    yield target
    kit._netlist_text.cache_clear()
    spice._environment_digest.cache_clear()


def flip_byte(path: Path) -> None:
    data = bytearray(path.read_bytes())
    position = data.index(b"0.", len(data) // 2)
    data[position] = ord("1")
    path.write_bytes(bytes(data))


def test_section_follows_includes_to_the_parameter_file():
    names = [path.name for path in kit.section_model_files("mos_tt")]
    assert names[0] == "cornerMOSlv.lib"
    assert "sg13g2_moslv_parm.lib" in names


@pytest.mark.parametrize("name", ["sg13g2_moslv_parm.lib", "sg13g2_moslv_mod.lib",
                                  "cornerMOSlv.lib"])
def test_model_byte_moves_digest_and_cache_key(kit_copy, name):
    before = kit.kit_digest("mos_tt"), spice.cache_key("deck", "cell", "mos_tt")
    flip_byte(kit_copy / "libs.tech/ngspice/models" / name)
    spice._environment_digest.cache_clear()
    after = kit.kit_digest("mos_tt"), spice.cache_key("deck", "cell", "mos_tt")
    assert before[0] != after[0]
    assert before[1] != after[1]


def test_netlist_byte_moves_digest(kit_copy):
    before = kit.kit_digest("mos_tt")
    flip_byte(kit_copy / "libs.ref" / kit.LIBRARY / "spice" / f"{kit.LIBRARY}.spice")
    kit._netlist_text.cache_clear()
    assert kit.kit_digest("mos_tt") != before


def test_missing_included_model_fails(kit_copy):
    os.remove(kit_copy / "libs.tech/ngspice/models/sg13g2_moslv_parm.lib")
    with pytest.raises(kit.KitError):
        kit.section_model_files("mos_tt")


def test_unknown_section_and_kit_fail():
    with pytest.raises(kit.KitError):
        kit.section_model_files("mos_nokit")
    with pytest.raises(kit.KitError):
        kit.kit_root("nokit")


def test_cell_area_from_lef_and_unknown_cell():
    assert kit.cell_area("sg13g2_dfrbp_1") == pytest.approx(13.92 * 3.78)
    with pytest.raises(kit.KitError):
        kit.cell_area("sg13g2_nocell")
