# ---------------------------------------------------------------------------
# output.py  Liberty files from result records
# ---------------------------------------------------------------------------
from pathlib import Path
import tomllib

from lutra import corners, kit
from lutra.characterise import settings as transient
from lutra.characterise.base import ROOT, CharacterisationError, write_atomic
from lutra.characterise.grid import CONSTRAINT_GRID, DELAY_GRID
from lutra.liberty import build, header, merge_checked, parser


def description(cell_name: str) -> dict:
    with open(ROOT / "cells" / f"{cell_name}.toml", "rb") as handle:
        return tomllib.load(handle)


def library_header(corner: str, settings: str):
    """settings: STEP/RELTOL of the transient runs that made the values."""
    lib_header = header.kit_header(corner, constraint_grid=CONSTRAINT_GRID, delay_grid=DELAY_GRID)
    section = corners.load()[corner].section
    header.stamp(lib_header, kit.kit_digest(section), settings, kit.ngspice_version())
    return lib_header


def records_settings(records: list[dict]) -> str:
    """The one set of transient settings that made every record's values."""
    found = {rec.get("settings") for rec in records}
    if not records or None in found or len(found) != 1:
        names = ", ".join(f"{rec.get('cell')} {rec.get('settings') or 'none'}" for rec in records)
        raise CharacterisationError(f"one file holds the values of one set of transient"
                                    f" settings, not of these records: {names or 'none'}")
    return found.pop()


def write_liberty(corner: str, records: list[dict], path: Path) -> str:
    lib_header = library_header(corner, records_settings(records))
    groups = [build.cell_group(description(rec["cell"]), rec, kit.cell_area(rec["cell"]))
              for rec in records]
    text = build.library_text(corner, lib_header, groups)
    build.check_size(text)
    header.match_header(parser.parse(text, str(path)), header.kit_library(corner), str(path))
    write_atomic(path, text)
    return text


def corner_merge(corner: str, files: list[Path]) -> str:
    """The per-cell files of a corner merged, each checked against the kit's
    header and digest and the corner's chosen transient settings."""
    known = corners.load()
    if corner not in known:
        raise header.LibertyError(f"corner {corner} is not in corners.toml"
                                  f" (known: {', '.join(known)})")
    try:
        settings = transient.chosen(corner).text
    except transient.SettingsError as error:
        raise header.LibertyError(str(error)) from None
    return merge_checked(files, header.kit_library(corner), kit.kit_digest(known[corner].section),
                         settings)
