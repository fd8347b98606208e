# ---------------------------------------------------------------------------
# compare.py  OpenSTA's path figures against ngspice's, and their bounds
# ---------------------------------------------------------------------------
from dataclasses import dataclass

from lutra.paths.design import PathError

LIMIT = 0.10             # of the ngspice value, every figure
# setup and hold in place: a floor for times near zero, the period's
# bisection interval of about 4 ps plus 1 ps
FLOOR = 5e-12            # seconds


@dataclass(frozen=True)
class Figure:
    kind: str            # arrival, period, hold, setup time or hold time
    where: str
    sta: float           # library time unit
    spice: float
    floor: float = 0.0   # library time unit

    @property
    def error(self) -> float:
        """Relative to ngspice's value; a figure with a floor may sit at zero."""
        if self.spice <= 0 and not self.floor:
            raise PathError(f"{self.kind} at {self.where}: ngspice gives {self.spice}, which"
                            f" is not positive")
        if self.spice == 0:
            return float("inf") if self.sta != self.spice else 0.0
        return (self.sta - self.spice) / abs(self.spice)

    @property
    def bound(self) -> float:
        if self.spice <= 0 and not self.floor:
            raise PathError(f"{self.kind} at {self.where}: ngspice gives {self.spice}, which"
                            f" is not positive")
        return max(LIMIT * abs(self.spice), self.floor)

    @property
    def passed(self) -> bool:
        return abs(self.sta - self.spice) <= self.bound + 1e-12


def worst(figures: list) -> Figure:
    """The figure whose difference is the largest share of its bound, the first of equals."""
    if not figures:
        raise PathError("no figure to judge")
    found = figures[0]
    for figure in figures[1:]:
        if abs(figure.sta - figure.spice) / figure.bound > \
                abs(found.sta - found.spice) / found.bound:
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


def in_place(period: Figure, critical, measured: dict, holds: list, hold_figures: list,
             to_unit: float) -> list:
    """Setup and hold times as the design sees them, both sides.

    ngspice's setup time is its smallest period less its latest arrival on
    OpenSTA's critical path, and its hold time the earliest arrival at a
    hold endpoint less the largest skew there. OpenSTA's are the library
    times on the same paths. The slacks alone hardly move with the
    constraint tables, since clock-to-output makes up most of them.
    """
    floor = FLOOR / to_unit
    arrival = max(measured[(critical.endpoint, critical.edge)]) / to_unit
    figures = [Figure("setup time", f"{critical.endpoint} {critical.edge}",
                      -critical.check_time, period.spice - arrival, floor)]
    for path, figure in zip(holds, hold_figures):
        arrival = min(measured[(path.endpoint, path.edge)]) / to_unit
        figures.append(Figure("hold time", f"{path.endpoint} {path.edge}", path.check_time,
                              arrival - figure.spice, floor))
    return figures


def coverage(cells: set, cell_of: dict, paths: list, holds: list) -> None:
    """Every subset cell launches and captures a register path and has a hold figure.

    arrival_figures compares every register path, so these are the cells
    of compared figures.
    """
    registered = register_paths(paths)
    roles = {
        "launches":          {cell_of[path.launch.split("/")[0]] for path in registered},
        "captures":          {cell_of[path.endpoint.split("/")[0]] for path in registered},
        "has a hold figure": {cell_of[path.endpoint.split("/")[0]] for path in holds},
    }
    missing = [f"{cell} {role}" for role, found in roles.items() for cell in sorted(cells - found)]
    if missing:
        raise PathError("no compared register path where " + ", ".join(missing))
