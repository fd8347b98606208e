# ---------------------------------------------------------------------------
# compare.py  OpenSTA's path figures against ngspice's, within 10 %
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from lutra.paths.design import PathError

LIMIT = 0.10             # of the ngspice value, every figure


@dataclass(frozen=True)
class Figure:
    kind: str            # arrival, period or hold
    where: str
    sta: float           # library time unit
    spice: float

    @property
    def error(self) -> float:
        if self.spice <= 0:
            raise PathError(f"{self.kind} at {self.where}: ngspice gives {self.spice}, which"
                            f" is not positive")
        return (self.sta - self.spice) / self.spice

    @property
    def passed(self) -> bool:
        return abs(self.error) <= LIMIT


def worst(figures: list) -> Figure:
    """The figure of the largest error magnitude, the first of equals."""
    if not figures:
        raise PathError("no figure to judge")
    found = figures[0]
    for figure in figures[1:]:
        if abs(figure.error) > abs(found.error):
            found = figure
    return found


# ---------------------------------------------------------------------------
# OpenSTA's side
# ---------------------------------------------------------------------------
def register_paths(paths: list) -> list:
    """Setup and hold paths that a register launches."""
    return [path for path in paths if path.check in ("setup", "hold") and
            "/" in path.launch and path.startpoint == path.launch.split("/")[0]]


def sta_period(paths: list) -> tuple[float, object]:
    """Smallest period of the register paths: latest arrival plus setup time."""
    setups = [path for path in register_paths(paths) if path.check == "setup"]
    if not setups:
        raise PathError("OpenSTA reports no register-to-register setup path")
    critical = max(setups, key=lambda path: (path.arrival - path.check_time, path.endpoint,
                                             path.edge))
    return critical.arrival - critical.check_time, critical


def hold_slacks(paths: list) -> dict:
    """Least hold slack of each register-driven endpoint, with its path."""
    found = {}
    for path in register_paths(paths):
        if path.check != "hold":
            continue
        if path.endpoint not in found or path.slack < found[path.endpoint].slack:
            found[path.endpoint] = path
    return found


def hold_endpoints(paths: list, cell_of: dict) -> list:
    """The endpoint of least hold slack for each capturing cell, by name on a tie."""
    chosen = {}
    for endpoint, path in sorted(hold_slacks(paths).items()):
        cell = cell_of[endpoint.split("/")[0]]
        if cell not in chosen or path.slack < chosen[cell].slack:
            chosen[cell] = path
    return [chosen[cell] for cell in sorted(chosen)]


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def arrival_figures(paths: list, measured: dict, to_unit: float) -> list:
    """Latest and earliest arrival of each endpoint and edge, both sides.

    measured maps (endpoint, edge) to every arrival ngspice saw, in
    seconds. An endpoint on one side only fails.
    """
    reported = {}
    for path in register_paths(paths):
        reported.setdefault((path.endpoint, path.edge), {})[path.kind] = path.arrival
    missing = sorted(set(reported) ^ set(measured))
    if missing:
        sides = ["ngspice" if key in reported else "OpenSTA" for key in missing]
        raise PathError("endpoints missing from one side: " + ", ".join(
            f"{endpoint} {edge} (no {side})" for (endpoint, edge), side in zip(missing, sides)))
    figures = []
    for (endpoint, edge), kinds in sorted(reported.items()):
        if sorted(kinds) != ["max", "min"] or not measured[(endpoint, edge)]:
            raise PathError(f"{endpoint} {edge}: a latest and an earliest arrival are needed")
        times = [value / to_unit for value in measured[(endpoint, edge)]]
        figures.append(Figure("arrival", f"{endpoint} {edge} max", kinds["max"], max(times)))
        figures.append(Figure("arrival", f"{endpoint} {edge} min", kinds["min"], min(times)))
    return figures
