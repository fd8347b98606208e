# ---------------------------------------------------------------------------
# lookup.py  Constraint lookup as OpenSTA performs it
# ---------------------------------------------------------------------------
from bisect import bisect_right
from dataclasses import dataclass

from lutra import cells
from lutra.liberty import LibertyError, tables

RELATED = "related_pin_transition"
CONSTRAINED = "constrained_pin_transition"

# unseen-points bound: the larger of the two
UNSEEN_PS       = 2.0
UNSEEN_FRACTION = 0.05


class LookupFailure(LibertyError):
    pass


def bound_ps(simulated_ps: float) -> float:
    return max(UNSEEN_PS, UNSEEN_FRACTION * abs(simulated_ps))


def within(table_ps: float, simulated_ps: float, error_ps: float) -> bool:
    """Within the bound less the simulation error of the corner's settings,
    so that a point which the settings alone could push over the bound misses."""
    if error_ps < 0:
        raise LookupFailure(f"simulation error {error_ps} ps is negative")
    return abs(table_ps - simulated_ps) <= bound_ps(simulated_ps) - error_ps + 1e-9


# ---------------------------------------------------------------------------
# Interpolation
# ---------------------------------------------------------------------------
def _interval(axis: list[float], value: float) -> int:
    """Lower point of the interval used, clamped so ends extrapolate."""
    if len(axis) < 2:
        return 0
    return min(max(bisect_right(axis, value) - 1, 0), len(axis) - 2)


def _fraction(axis: list[float], low: int, value: float) -> float:
    if len(axis) < 2:
        return 0.0
    return (value - axis[low]) / (axis[low + 1] - axis[low])


def interpolate(index_1: list[float], index_2: list[float], rows: list[list[float]],
                first: float, second: float) -> float:
    """Bilinear inside the table, linear beyond its ends, as OpenSTA."""
    if len(rows) != len(index_1) or any(len(row) != len(index_2) for row in rows):
        raise LookupFailure(f"table of {len(rows)} rows does not match {len(index_1)} by "
                           f"{len(index_2)} indices")
    i, j = _interval(index_1, first), _interval(index_2, second)
    u, v = _fraction(index_1, i, first), _fraction(index_2, j, second)
    i2 = min(i + 1, len(index_1) - 1)
    j2 = min(j + 1, len(index_2) - 1)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i2][j]
            + (1 - u) * v * rows[i][j2] + u * v * rows[i2][j2])


def table_value(table: tables.Table, related: float, constrained: float) -> float:
    """Value of a constraint table, its axes mapped by variable name."""
    if sorted(table.variables) != sorted([RELATED, CONSTRAINED]):
        raise LookupFailure(f"{table.where}: variables {table.variables} are not the two "
                           f"transitions of a constraint")
    point = {RELATED: related, CONSTRAINED: constrained}
    first, second = (point[name] for name in table.variables)
    return interpolate(table.axis(1), table.axis(2), table.values(), first, second)


def pulse_value(table: tables.Table, transition: float) -> float:
    """Value of a one-dimensional pulse width table: linear inside, beyond its ends."""
    if table.variables != [CONSTRAINED]:
        raise LookupFailure(f"{table.where}: variables {table.variables} are not the pin's own"
                            f" transition of a pulse width")
    values = table.values()
    if len(values) != 1:
        raise LookupFailure(f"{table.where}: a pulse width table holds one row, not"
                            f" {len(values)}")
    return interpolate(table.axis(1), [0.0], [[value] for value in values[0]], transition, 0.0)


# ---------------------------------------------------------------------------
# Arc selection
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Probe:
    cell: str
    pin: str
    related_pin: str
    timing_type: str
    table: str               # rise_constraint or fall_constraint
    side: dict               # side state of the simulation
    related: float           # library time units
    constrained: float


def applies(when: str | None, side: dict, where: str) -> bool:
    if not when:
        return True
    unknown = cells.names(when) - set(side)
    if unknown:
        raise LookupFailure(f"{where}: when {when!r} names {', '.join(sorted(unknown))}, "
                           f"which the side state does not set")
    try:
        return bool(cells.evaluate(when, side))
    except cells.CellError as error:
        raise LookupFailure(f"{where}: when {when!r}: {error}") from None


def sta_value(library, probe: Probe, source: str = "") -> float:
    """The largest table value of every arc that applies at the side state."""
    return max(value for _, value in sta_arcs(library, probe, source))


def sta_arcs(library, probe: Probe, source: str = "") -> list[tuple[str, float]]:
    """Where and value of every arc that applies at the side state."""
    known = tables.templates(library, source)
    cell = library.find("cell", probe.cell)
    if cell is None:
        raise LookupFailure(f"{source}: no cell {probe.cell}")
    pin = cell.find("pin", probe.pin)
    if pin is None:
        raise LookupFailure(f"{source}: {probe.cell} has no pin {probe.pin}")
    found = []
    for timing in pin.groups("timing"):
        related = timing.attr("related_pin") or ""
        if related != probe.related_pin or timing.attr("timing_type") != probe.timing_type:
            continue
        where = f"{timing.where(source)}: {probe.cell}/{probe.pin} {probe.timing_type}"
        if not applies(timing.attr("when"), probe.side, where):
            continue
        group = timing.find(probe.table)
        if group is None:
            continue
        found.append((timing.where(source), table_value(tables.table(group, known, source),
                                                        probe.related, probe.constrained)))
    if not found:
        raise LookupFailure(f"{source}: no {probe.table} of {probe.cell}/{probe.pin} "
                           f"{probe.timing_type} from {probe.related_pin} applies at "
                           f"{probe.side}")
    return found
