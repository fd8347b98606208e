# ---------------------------------------------------------------------------
# output.py  Liberty files from result records
# ---------------------------------------------------------------------------
from pathlib import Path
import tomllib

from lutra import corners, kit
from lutra.characterise.base import ROOT, write_atomic
from lutra.characterise.grid import CONSTRAINT_GRID, DELAY_GRID
from lutra.liberty import build, header, parser


def description(cell_name: str) -> dict:
    with open(ROOT / "cells" / f"{cell_name}.toml", "rb") as handle:
        return tomllib.load(handle)


def library_header(corner: str):
    lib_header = header.kit_header(corner, constraint_grid=CONSTRAINT_GRID, delay_grid=DELAY_GRID)
    section = corners.load()[corner].section
    header.stamp(lib_header, kit.kit_digest(section), kit.ngspice_version())
    return lib_header


def write_liberty(corner: str, records: list[dict], path: Path) -> str:
    lib_header = library_header(corner)
    groups = [build.cell_group(description(rec["cell"]), rec, kit.cell_area(rec["cell"]))
              for rec in records]
    text = build.library_text(corner, lib_header, groups)
    build.check_size(text)
    header.match_header(parser.parse(text, str(path)), header.kit_library(corner), str(path))
    write_atomic(path, text)
    return text
