# ---------------------------------------------------------------------------
# base.py  Corner context and cell cache shared by every stage
# ---------------------------------------------------------------------------
import os
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from lutra import cells, corners, method
from lutra.characterise import settings as transient
from lutra.liberty import header


ROOT = Path(__file__).resolve().parents[2]


class CharacterisationError(RuntimeError):
    pass


def workers() -> int:
    return len(os.sched_getaffinity(0))


def cpu_seconds() -> float:
    """This process and its finished ngspice children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# ---------------------------------------------------------------------------
# Corner context
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Context:
    corner: str
    build: str
    elec: method.Electrical
    time_unit: float
    capacitance_unit: float
    settings: transient.Settings


def context(corner_name: str, build_dir: Path, chosen=None) -> Context:
    """The corner's context, with its chosen transient settings unless given."""
    table = corners.load()
    if corner_name not in table:
        raise CharacterisationError(f"corner {corner_name} not in corners.toml")
    corner = table[corner_name]
    limits = header.thresholds(header.kit_library(corner_name))
    if abs(limits.nom_voltage - corner.vdd) > 1e-9 or \
            abs(limits.nom_temperature - corner.temperature) > 1e-9:
        raise CharacterisationError(f"corners.toml and the kit header of {corner_name} disagree")
    try:
        chosen = chosen or transient.chosen(corner_name)
    except transient.SettingsError as error:
        raise CharacterisationError(str(error)) from None
    return Context(corner_name, str(build_dir), method.electrical(corner, limits),
                   limits.time_unit, limits.capacitance_unit, chosen)


@lru_cache(maxsize=None)
def _cell(name: str):
    return cells.load(name)


# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------
def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    staged = path.with_name(path.name + ".part")
    try:
        staged.write_text(text)
        os.replace(staged, path)
    except BaseException:
        staged.unlink(missing_ok=True)
        raise
