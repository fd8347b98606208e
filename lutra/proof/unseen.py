# ---------------------------------------------------------------------------
# unseen.py  Direct searches at fixed off-grid points
# ---------------------------------------------------------------------------
import json
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lutra import arcs, cells, pulse
from lutra.characterise import base, schedule
from lutra.characterise import settings as transient
from lutra.liberty import LibertyError, parser, tables
from lutra.proof import lookup

POINT_KEYS = {"cell", "pin", "timing_type", "table", "related", "constrained", "where"}
OPTIONAL_KEYS = {"when"}
# a pulse width point has one transition, its pin's own
PULSE_KEYS = {"cell", "pin", "timing_type", "table", "transition", "where"}
PLACES = ("inside", "last interval")
# a quarter of the way into the cell of largest spread against its bound,
# placed by quarter_point on the committed table
QUARTER = "quarter"
LEVELS = {table: level for level, table in cells.PULSE_TABLES.items()}

# setup-like and hold-like checks of each class
FAMILY = {"setup": "setup", "recovery": "setup", "hold": "hold", "removal": "hold"}


class UnseenError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    pin: str
    timing_type: str
    table: str
    related: float           # library time units
    constrained: float
    where: str               # inside or last interval
    when: str = ""           # the constraint group, where a pin has several

    @property
    def width(self) -> bool:
        return self.timing_type == pulse.MIN_PULSE_WIDTH

    @property
    def name(self) -> str:
        at = f"({self.constrained})" if self.width else f"({self.related}, {self.constrained})"
        return f"{self.cell}/{self.pin}/{self.timing_type}/{self.table} at {at}"


# ---------------------------------------------------------------------------
# Point list
# ---------------------------------------------------------------------------
def load_points(path: Path, corner: str) -> list[Point]:
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except OSError as error:
        raise UnseenError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise UnseenError(f"{path}: {error}") from None
    entries = data.get(corner, {}).get("point")
    if not entries:
        raise UnseenError(f"{path} lists no point for {corner}")
    points = []
    for number, entry in enumerate(entries, 1):
        where = f"{path}: {corner} point {number}"
        if entry.get("timing_type") == pulse.MIN_PULSE_WIDTH:
            if set(entry) != PULSE_KEYS:
                raise UnseenError(f"{where}: keys {sorted(entry)} of a pulse width point are"
                                  f" not {sorted(PULSE_KEYS)}")
            numbers = ("transition",)
        else:
            if not POINT_KEYS <= set(entry) <= POINT_KEYS | OPTIONAL_KEYS:
                raise UnseenError(f"{where}: keys {sorted(entry)} are not {sorted(POINT_KEYS)}"
                                  f" and optionally {sorted(OPTIONAL_KEYS)}")
            numbers = ("related", "constrained")
        if not all(isinstance(entry[k], (int, float)) and not isinstance(entry[k], bool)
                   for k in numbers):
            raise UnseenError(f"{where}: {' and '.join(numbers)} must be numbers")
        if entry["where"] not in PLACES + (QUARTER,):
            raise UnseenError(f"{where}: where {entry['where']!r} is not one of"
                              f" {PLACES + (QUARTER,)}")
        if entry["table"] not in ("rise_constraint", "fall_constraint"):
            raise UnseenError(f"{where}: {entry['table']} is not a constraint table")
        if entry["timing_type"] not in arcs.CHECK_KIND and \
                entry["timing_type"] != pulse.MIN_PULSE_WIDTH:
            raise UnseenError(f"{where}: {entry['timing_type']} is not a constraint")
        if "transition" in numbers:
            entry = dict(entry)
            transition = entry.pop("transition")
            entry.update(related=transition, constrained=transition)
        points.append(Point(**entry))
    return points


def check_off_grid(point: Point, table: tables.Table) -> None:
    """A point must lie strictly inside a grid interval in every axis."""
    value = {lookup.RELATED: point.related, lookup.CONSTRAINED: point.constrained}
    for number, variable in enumerate(table.variables, 1):
        axis = table.axis(number)
        inside = axis[0] < value[variable] < axis[-1]
        on_grid = any(abs(value[variable] - x) < 1e-9 for x in axis)
        if not inside or on_grid:
            raise UnseenError(f"{point.name}: {variable} {value[variable]} is not between "
                              f"two points of {axis}")
        last = axis[-2] < value[variable] < axis[-1]
        if point.where != QUARTER and (point.where == "last interval") != last:
            raise UnseenError(f"{point.name}: {variable} {value[variable]} is"
                              f"{'' if last else ' not'} in the last interval of {axis},"
                              f" against where = {point.where!r}")


def quarter_point(found: list[tuple[str, tables.Table]], to_ps: float) -> tuple:
    """(table, related, constrained) a quarter of the way into the cell of widest spread.

    Over every cell of the given tables, the cell whose four values spread
    most against the bound at its value of smallest magnitude, where the
    interpolation error is most likely to reach the bound. The point lies
    a quarter of the way in from that corner along both axes, at the
    written resolution. The first cell found wins a tie.
    """
    best = None
    for name, table in found:
        index_1, index_2, values = table.axis(1), table.axis(2), table.values()
        for i in range(len(index_1) - 1):
            for j in range(len(index_2) - 1):
                corners = {(a, b): values[i + a][j + b] * to_ps for a in (0, 1) for b in (0, 1)}
                spread = max(corners.values()) - min(corners.values())
                (a, b), small = min(corners.items(), key=lambda item: abs(item[1]))
                share = spread / lookup.bound_ps(small)
                if best is None or share > best[0]:
                    x0, x1 = (index_1[i], index_1[i + 1])[::1 - 2 * a]
                    y0, y1 = (index_2[j], index_2[j + 1])[::1 - 2 * b]
                    best = (share, name, round(x0 + (x1 - x0) / 4, 4),
                            round(y0 + (y1 - y0) / 4, 4))
    if best is None:
        raise UnseenError("no table of two points in both axes to place a quarter point in")
    return best[1:]


# ---------------------------------------------------------------------------
# Jobs
# ---------------------------------------------------------------------------
def _constraints(cell, point: Point) -> list:
    found = [c for c in cell.constraints if c.pin == point.pin
             and point.timing_type in c.checks and (not point.when or c.when == point.when)]
    if not found:
        raise UnseenError(f"{point.name}: {point.cell} has no such constraint"
                          + (f" when {point.when}" if point.when else ""))
    return found


def _timings(library, point: Point, related_pin: str) -> list:
    """The timing groups of the point's pin, type and related pin that hold its table."""
    group = library.find("cell", point.cell)
    pin = None if group is None else group.find("pin", point.pin)
    return [] if pin is None else [
        t for t in pin.groups("timing") if t.attr("timing_type") == point.timing_type
        and t.attr("related_pin") == related_pin and t.find(point.table)]


def _pulse_jobs(library, known, number: int, point: Point, source: str) -> list[dict]:
    """One search per side state of a pulse width point, judged together.

    The table holds the widest pulse over the side states, and STA reads
    the one table of the pin and level.
    """
    cell = cells.load(point.cell)
    level = LEVELS[point.table]
    if not any(entry.pin == point.pin and level in entry.levels for entry in cell.pulses):
        raise UnseenError(f"{point.name}: {point.cell} has no {level} pulse on {point.pin}")
    timings = _timings(library, point, point.pin)
    if len(timings) != 1:
        raise UnseenError(f"{source}: {len(timings)} {point.name.split(' at ')[0]} tables")
    table = tables.table(timings[0].find(point.table), known, source)
    check_off_grid(point, table)
    prediction = lookup.pulse_value(table, point.constrained)
    where = timings[0].where(source)
    return [dict(cell=point.cell, pin=point.pin, when="", timing_type=point.timing_type,
                 table=point.table, level=level, cls="pulse", side=side,
                 side_index=side_index, related_slew=point.related,
                 constrained_slew=point.constrained, prediction=prediction, arcs=[where],
                 number=number, where=point.where)
            for side_index, side in enumerate(cell.pulse_side_states(point.pin, level))]


def jobs_for(library, points: list[Point], source: str) -> list[dict]:
    """One search per point, constraint group and side state.

    Each job carries the arcs that STA applies at its side state, so that
    side states with the same arcs are judged together.
    """
    known = tables.templates(library, source)
    jobs = []
    for number, point in enumerate(points):
        if point.width:
            jobs += _pulse_jobs(library, known, number, point, source)
            continue
        cell = cells.load(point.cell)
        for constraint in _constraints(cell, point):
            inactive = cell.async_inactive()
            asserted = 1 - inactive[point.pin] if point.pin in inactive else None
            edges = arcs.table_edges(point.timing_type, asserted)
            if point.table not in edges:
                raise UnseenError(f"{point.name}: {point.timing_type} has no {point.table}")

            # grid check on every arc's own table
            timings = _timings(library, point, constraint.related_pin)
            if not timings:
                raise UnseenError(f"{source}: no {point.name.split(' at ')[0]} table")
            for timing in timings:
                check_off_grid(point, tables.table(timing.find(point.table), known, source))

            for side_index, side in enumerate(cell.side_states(constraint)):
                probe = lookup.Probe(point.cell, point.pin, constraint.related_pin,
                                     point.timing_type, point.table, side, point.related,
                                     point.constrained)
                applied = lookup.sta_arcs(library, probe, source)
                jobs.append(dict(cell=point.cell, pin=point.pin, when=constraint.when,
                                 timing_type=point.timing_type, table=point.table,
                                 edge=edges[point.table], side=side, side_index=side_index,
                                 related_slew=point.related, constrained_slew=point.constrained,
                                 prediction=max(value for _, value in applied),
                                 arcs=sorted(where for where, _ in applied),
                                 number=number, where=point.where))
    return jobs


def pulse_coverage(library, points: list[Point], source: str) -> None:
    """Every pulse width table kind needs a point inside and one in its last interval.

    A kind is a pin and level; every cell with a pulse width table needs
    a point of its own, so that each cell is probed.
    """
    needed, cells_needed = set(), set()
    for group in library.groups("cell"):
        for pin in group.groups("pin"):
            for timing in pin.groups("timing"):
                if timing.attr("timing_type") != pulse.MIN_PULSE_WIDTH:
                    continue
                for name in LEVELS:
                    if timing.find(name) is not None:
                        needed |= {(pin.name, name, place) for place in PLACES}
                        cells_needed.add(group.name)
    covered = {(p.pin, p.table, p.where) for p in points if p.width}
    missing = sorted(needed - covered)
    if missing:
        pin, name, place = missing[0]
        raise UnseenError(f"{source}: the point list has no {LEVELS[name]} pulse width point of"
                          f" {pin} {'in the ' if place == 'last interval' else ''}{place}"
                          f" ({len(missing)} such gaps)")
    unprobed = sorted(cells_needed - {p.cell for p in points if p.width})
    if unprobed:
        raise UnseenError(f"{source}: no pulse width point probes {', '.join(unprobed)}")


def coverage(library, points: list[Point], source: str) -> None:
    """Every class in the library needs a setup-like and a hold-like point in both places."""
    pulse_coverage(library, points, source)
    needed = set()
    for group in library.groups("cell"):
        try:
            cell = cells.load(group.name)
        except cells.CellError as error:
            raise UnseenError(f"{source}: {error}") from None
        for constraint in cell.constraints:
            pin = group.find("pin", constraint.pin)
            present = set() if pin is None else {t.attr("timing_type")
                                                 for t in pin.groups("timing")}
            for timing_type in set(constraint.checks) & present:
                family = FAMILY[arcs.check_kind(timing_type)]
                needed |= {(constraint.cls, family, place) for place in PLACES}
    covered = set()
    for point in points:
        if point.width:
            continue
        cell = cells.load(point.cell)
        for constraint in _constraints(cell, point):
            covered.add((constraint.cls, FAMILY[arcs.check_kind(point.timing_type)],
                         point.where))
    missing = sorted(needed - covered)
    if missing:
        cls, family, place = missing[0]
        raise UnseenError(f"{source}: the point list has no {family}-like {cls} point"
                          f" {'in the ' if place == 'last interval' else ''}{place}"
                          f" ({len(missing)} such gaps)")


# ---------------------------------------------------------------------------
# Verdict
# ---------------------------------------------------------------------------
def verdict(results: list[dict], points: list[Point], to_ps: float,
            error_ps: float) -> tuple[list[dict], int]:
    """One row per point and set of applied arcs, and the number of misses.

    A point meets the bound less error_ps, the simulation error of the
    corner's settings.

    Side states under which STA applies the same arcs are one row, judged
    against the largest of their bisections, since the table holds the
    worst of them.
    """
    rows, misses = [], 0
    seen = {result["number"] for result in results}
    for number, point in enumerate(points):
        if number not in seen:
            rows.append(dict(point=point.name, where=point.where, side=None, meets=False,
                             error_ps=None, problem="not simulated"))
            misses += 1
    groups = {}
    for result in sorted(results, key=lambda r: (r["number"], r["side_index"])):
        key = (result["number"], tuple(result.get("arcs", ())))
        groups.setdefault(key, []).append(result)
    for (number, _), members in sorted(groups.items()):
        point = points[number]
        sides = [member["side"] for member in members]
        row = dict(point=point.name, where=point.where, side=sides if len(sides) > 1 else sides[0],
                   table_ps=members[0]["prediction"] * to_ps, simulated_ps=None,
                   error_ps=None, bound_ps=None, meets=False, problem=None)
        failed = [m for m in members if "error" in m or not m.get("good")]
        if failed:
            first = failed[0]
            row["problem"] = first.get("error") or "; ".join(
                first.get("problems") or ["search failed its checks"])
        else:
            simulated = max(member["value"] for member in members) * to_ps
            row.update(simulated_ps=simulated, error_ps=row["table_ps"] - simulated,
                       bound_ps=lookup.bound_ps(simulated),
                       meets=lookup.within(row["table_ps"], simulated, error_ps))
        misses += not row["meets"]
        rows.append(row)
    return rows, misses


def worst(rows: list[dict]) -> dict | None:
    """The row whose error takes the largest share of its bound."""
    measured = [row for row in rows if row.get("error_ps") is not None]
    if not measured:
        return None
    return max(measured, key=lambda row: abs(row["error_ps"]) / row["bound_ps"])


def run(ctx, library_path: Path, points_path: Path, jobs=None) -> int:
    points = load_points(points_path, ctx.corner)
    try:
        library = parser.parse_file(library_path)
    except (LibertyError, OSError) as error:
        raise UnseenError(f"{library_path}: {error}") from None
    coverage(library, points, str(library_path))
    searches = jobs_for(library, points, str(library_path))
    results = schedule.run_searches(ctx, searches, jobs=jobs, label="unseen points")
    error_ps = transient.simulation_error(ctx.corner)
    rows, misses = verdict(results, points, ctx.time_unit / 1e-12, error_ps)

    for row in rows:
        if row.get("error_ps") is None:
            print(f"MISS  {row['point']} side {row['side']}: {row['problem']}")
            continue
        print(f"{'PASS' if row['meets'] else 'MISS'}  {row['point']} side {row['side']}:"
              f" table {row['table_ps']:.2f} ps, direct search {row['simulated_ps']:.2f} ps,"
              f" error {row['error_ps']:+.2f} ps, bound {row['bound_ps']:.2f} ps less"
              f" {error_ps:.2f} ps")
    top = worst(rows)
    if top is not None:
        print(f"worst: {top['point']}, {top['error_ps']:+.2f} ps against {top['bound_ps']:.2f} ps")
    simulations = sum(r.get("simulations", 0) for r in results)
    outside = sum(1 for row in rows if row.get("error_ps") is not None and not row["meets"])
    unmeasured = sum(1 for row in rows if row.get("error_ps") is None)
    if outside:
        print(f"unseen points: {outside} of {len(rows)} outside the bound")
    if unmeasured:
        print(f"unseen points: {unmeasured} of {len(rows)} not measured")
    if not misses:
        print(f"unseen points: all {len(rows)} within the bound")
    print(f"{simulations} simulations")
    out = Path(ctx.build) / "unseen" / f"{ctx.corner}.json"
    base.write_atomic(out, json.dumps({"rows": rows, "results": results}, indent=1))
    return 1 if misses else 0
