# ---------------------------------------------------------------------------
# grid.py  Grids, table points, predictions and seeds
# ---------------------------------------------------------------------------
import math
import tomllib
from pathlib import Path

from lutra import arcs, cells, pulse
from lutra.characterise.base import ROOT, CharacterisationError, _cell
from lutra.liberty import LibertyError, parser, tables
from lutra.liberty.tree import CAPACITANCE_PLACES, TIME_PLACES


# starting grids, library units (ns, pF)
CONSTRAINT_GRID = ([0.0186, 0.1, 0.4, 1.2, 2.5074],
                   [0.0186, 0.3, 1.0, 2.5074])
DELAY_GRID = ([0.0186, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5074],
              [0.001, 0.005, 0.0117, 0.0234, 0.05, 0.1, 0.18, 0.3])
DELAY_TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# a pulse width table has one axis, the delay grid's transitions; its second
# axis holds one placeholder point so that the scheduling and predictions of
# two-dimensional tables run along index_1
PULSE_AXIS = (0.0,)

# refined constraint grids, one file per corner
GRIDS = ROOT / "grids"

# the CI sample: grid corners of the D tables and the CLK to Q arc
SAMPLE_CELL = "sg13g2_dfrbp_1"
SAMPLE_CORNER = "typ_1p20V_25C"
SAMPLE_PIN = "D"


# ---------------------------------------------------------------------------
# Table points
# ---------------------------------------------------------------------------
def table_key(cell: str, pin: str, timing_type: str, table: str, when: str = "") -> str:
    key = f"{cell}/{pin}/{timing_type}/{table}"
    return f"{key}[{when}]" if when else key


def delay_key(cell: str, pin: str, related_pin: str, timing_type: str, table: str,
              when: str = "") -> str:
    """A delay or slew table: the output, then the pin the arc starts from."""
    key = f"{cell}/{pin}/{related_pin}/{timing_type}/{table}"
    return f"{key}[{when}]" if when else key


def _table_keys(cell_name: str) -> dict[str, tuple]:
    """Every table of the cell that may carry its own grid, with its starting grid.

    A pulse width table has one axis, so its starting grid holds one.
    """
    cell = _cell(cell_name)
    keys = {}
    for constraint in cell.constraints:
        inactive = cell.async_inactive()
        asserted = 1 - inactive[constraint.pin] if constraint.pin in inactive else None
        for timing_type in constraint.checks:
            for table in arcs.table_edges(timing_type, asserted):
                keys[table_key(cell_name, constraint.pin, timing_type, table,
                               constraint.when)] = CONSTRAINT_GRID
    for entry in cell.pulses:
        for level in entry.levels:
            keys[table_key(cell_name, entry.pin, pulse.MIN_PULSE_WIDTH,
                           cells.PULSE_TABLES[level])] = (DELAY_GRID[0],)
    for arc in cell.delays:
        for table in delay_tables_of(arc.timing_type):
            keys[delay_key(cell_name, arc.pin, arc.related_pin, arc.timing_type, table,
                           arc.when)] = DELAY_GRID
    return keys


def delay_tables_of(timing_type: str) -> tuple[str, ...]:
    """The delay and slew tables an arc writes: a clear only falls, a preset only rises."""
    if timing_type == "clear":
        return ("cell_fall", "fall_transition")
    if timing_type == "preset":
        return ("cell_rise", "rise_transition")
    return DELAY_TABLES


def _on_resolution(value: float, places: int = TIME_PLACES) -> bool:
    scale = 10 ** places
    return abs(value * scale - round(value * scale)) < 1e-6


def places_of(key: str, number: int) -> int:
    """Decimal places of a table's written index: 0.1 ps, and 0.01 fF for loads."""
    return CAPACITANCE_PLACES if number == 2 and key.count("/") >= 4 else TIME_PLACES


def load_grids(corner: str, folder: Path = GRIDS) -> dict:
    """Own indices of refined tables, by table_key or delay_key.

    A pulse width table's entry has index_1 alone and comes back with
    the placeholder second axis of PULSE_AXIS.
    """
    path = Path(folder) / f"{corner}.toml"
    if not path.is_file():
        return {}
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    if set(data) - {"table"}:
        raise CharacterisationError(f"{path}: unknown section {sorted(set(data) - {'table'})[0]}")
    grids = {}
    for key, entry in data.get("table", {}).items():
        cell_name = key.split("/", 1)[0]
        if not isinstance(entry, dict) or set(entry) - {"index_1", "index_2", "added", "stopped"}:
            raise CharacterisationError(f"{path}: {key} holds keys other than index_1, index_2,"
                                        f" added and stopped")
        try:
            known = _table_keys(cell_name)
        except cells.CellError as error:
            raise CharacterisationError(f"{path}: {key}: {error}") from None
        if key not in known:
            raise CharacterisationError(f"{path}: {key} names no table of {cell_name}")
        starting = known[key]
        if len(starting) == 1 and "index_2" in entry:
            raise CharacterisationError(f"{path}: {key} is one-dimensional but has an index_2")
        axes = []
        for number, start in enumerate(starting, 1):
            points = entry.get(f"index_{number}")
            if not isinstance(points, list) or not all(
                    isinstance(x, (int, float)) and not isinstance(x, bool)
                    and math.isfinite(x) for x in points):
                raise CharacterisationError(f"{path}: {key} has no list index_{number} of"
                                            f" finite numbers")
            if any(b <= a for a, b in zip(points, points[1:])):
                raise CharacterisationError(f"{path}: {key} index_{number} is not increasing")
            missing = [x for x in start if not any(abs(x - y) < 1e-9 for y in points)]
            if missing:
                raise CharacterisationError(f"{path}: {key} index_{number} drops the starting"
                                            f" point {missing[0]}")
            outside = [x for x in points if x < start[0] - 1e-9 or x > start[-1] + 1e-9]
            if outside:
                raise CharacterisationError(f"{path}: {key} index_{number} point {outside[0]}"
                                            f" lies beyond the starting grid")
            fine = [x for x in points if not _on_resolution(x, places_of(key, number))]
            if fine:
                raise CharacterisationError(f"{path}: {key} index_{number} point {fine[0]} is"
                                            f" finer than the written resolution")
            axes.append([float(x) for x in points])
        if len(axes) == 1:
            axes.append(list(PULSE_AXIS))
        grids[key] = tuple(axes)
    return grids


def delay_axes(cell, output: str, grids: dict | None) -> tuple[list, list]:
    """Transitions and loads at which one output's delays are simulated.

    One simulation gives every delay and slew table of the output, so the
    points are the union of those tables' own grids.
    """
    slews, loads = set(DELAY_GRID[0]), set(DELAY_GRID[1])
    for arc in cell.delays:
        if arc.pin != output:
            continue
        for table in DELAY_TABLES:
            axes = (grids or {}).get(delay_key(cell.name, arc.pin, arc.related_pin,
                                               arc.timing_type, table, arc.when))
            if axes is not None:
                slews |= set(axes[0])
                loads |= set(axes[1])
    return sorted(slews), sorted(loads)


def constraint_tables(cell, pins=None, points=None, grids=None):
    """Every (pin, timing_type, table, edge, side) with its own grid.

    points holds (i, j) positions in each table's own grid, negative
    ones counted from the end, or None for the whole grid.
    """
    tables = []
    for constraint in cell.constraints:
        if pins is not None and constraint.pin not in pins:
            continue
        inactive = cell.async_inactive()
        asserted = 1 - inactive[constraint.pin] if constraint.pin in inactive else None
        for timing_type in constraint.checks:
            for table, edge in arcs.table_edges(timing_type, asserted).items():
                axes = (grids or {}).get(table_key(cell.name, constraint.pin, timing_type, table,
                                                   constraint.when), CONSTRAINT_GRID)
                for side_index, side in enumerate(cell.side_states(constraint)):
                    tables.append(dict(pin=constraint.pin, timing_type=timing_type,
                                       table=table, edge=edge, side=side,
                                       side_index=side_index, when=constraint.when,
                                       cls=constraint.cls, axes=axes,
                                       points=_positions(axes, points)))
    return tables


def pulse_tables(cell, pins=None, points=None, grids=None):
    """Every (pin, level, table, side) of the cell's pulse widths, on its own grid.

    The starting grid is the delay grid's transitions. The level alone
    sets a pulse's edges, so a job carries no edge.
    """
    tables = []
    for entry in cell.pulses:
        if pins is not None and entry.pin not in pins:
            continue
        for level in entry.levels:
            name = cells.PULSE_TABLES[level]
            axes = (grids or {}).get(table_key(cell.name, entry.pin, pulse.MIN_PULSE_WIDTH, name),
                                     (list(DELAY_GRID[0]), list(PULSE_AXIS)))
            for side_index, side in enumerate(cell.pulse_side_states(entry.pin, level)):
                tables.append(dict(pin=entry.pin, timing_type=pulse.MIN_PULSE_WIDTH,
                                   table=name, level=level,
                                   side=side, side_index=side_index, when="", cls="pulse",
                                   axes=axes, points=_positions(axes, points)))
    return tables


def _positions(axes, points):
    rows, cols = len(axes[0]), len(axes[1])
    if points is None:
        return [(i, j) for i in range(rows) for j in range(cols)]
    return sorted({(i % rows, j % cols) for i, j in points})


def _prediction(done: dict, i: int, j: int, axes=CONSTRAINT_GRID):
    """A point's value from finished points of its table.

    With the points before it in both axes finished, the change from row
    i - 1 to row i at column j - 1 is carried over to column j. Otherwise
    the two nearest finished points of the row, or of the first column,
    are extrapolated.
    """
    corner = [done.get(point) for point in ((i - 1, j), (i, j - 1), (i - 1, j - 1))]
    if i > 0 and j > 0 and None not in corner:
        return corner[0] + corner[1] - corner[2]
    axis_1, axis_2 = axes
    if j > 0:
        points = [(axis_2[k], done.get((i, k))) for k in (j - 1, j - 2) if k >= 0]
        target = axis_2[j]
    elif i > 0:
        points = [(axis_1[k], done.get((k, 0))) for k in (i - 1, i - 2) if k >= 0]
        target = axis_1[i]
    else:
        return None
    points = [(x, v) for x, v in points if v is not None]
    if not points:
        return None
    if len(points) == 1:
        return points[0][1]
    (x1, v1), (x2, v2) = points
    return v1 + (v2 - v1) * (target - x1) / (x2 - x1)


def _depends(i: int, j: int) -> list:
    """The points a point waits for: the one before it in each axis."""
    return [point for point in ((i - 1, j), (i, j - 1)) if min(point) >= 0]


# ---------------------------------------------------------------------------
# Seeds from a committed file
# ---------------------------------------------------------------------------
def seed_key(cell: str, pin: str, timing_type: str, table: str, related: float,
             constrained: float, when: str = "") -> tuple:
    return (cell, pin, timing_type, table, round(related, 6), round(constrained, 6), when)


def committed_values(path: Path, cell_name: str) -> dict:
    """Constraint values of a Liberty file, keyed by seed_key."""
    try:
        library = parser.parse_file(path)
    except LibertyError as error:
        raise CharacterisationError(str(error)) from None
    cell = library.find("cell", cell_name)
    if cell is None:
        raise CharacterisationError(f"{path} holds no cell {cell_name}")
    known = tables.templates(library, str(path))
    values = {}
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            timing_type = timing.attr("timing_type")
            if timing_type not in arcs.CHECK_KIND and timing_type != pulse.MIN_PULSE_WIDTH:
                continue
            for group in timing.groups():
                if group.kind not in ("rise_constraint", "fall_constraint"):
                    continue
                table = tables.table(group, known, str(path))
                rows = table.values()
                if timing_type == pulse.MIN_PULSE_WIDTH:
                    if len(table.indices) != 1:
                        raise CharacterisationError(f"{path}: {cell_name}/{pin.name}"
                                                    f" {group.kind} of {timing_type} is not"
                                                    f" one-dimensional")
                    for a, x in enumerate(table.axis(1)):
                        key = seed_key(cell_name, pin.name, timing_type, group.kind, x,
                                       PULSE_AXIS[0])
                        values[key] = rows[0][a]
                    continue
                for a, x in enumerate(table.axis(1)):
                    for b, y in enumerate(table.axis(2)):
                        key = seed_key(cell_name, pin.name, timing_type, group.kind, x, y,
                                       timing.attr("when") or "")
                        values[key] = rows[a][b]
    return values
