# ---------------------------------------------------------------------------
# interval.py  Errors judged over the interval or cell they stand for
# ---------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy.optimize import linprog

from lutra.proof import lookup

# samples of the error model along each axis of a piece
SAMPLES = 32

# quarter points are searched where the bounds at an interval's ends differ
# by more than this share of the smaller one
BOUND_SPREAD = 0.25

# a pulse width that reads more than this below the direct width gains a
# point, within the bound or not: the width is concave in the transition,
# so a straight line between points reads low, on the side that lets STA
# accept too narrow a pulse
PULSE_LOW_PS = 2.0

# a constraint or delay value that reads lower than the direct value by
# more than this share of the bound gains a point: a lower setup, hold,
# recovery or removal time or a lower delay lets STA pass what fails
LOW_SHARE = 0.5

# an index point is never added closer than this to another (ns, pF)
SPACING = {"time": 0.001, "load": 0.0001}


class IntervalError(RuntimeError):
    pass


@dataclass(frozen=True)
class Verdict:
    meets: bool              # within the bound less the simulation error everywhere
    low: bool                # reads low enough somewhere to gain a point
    bends: bool              # measured errors that no one sign of curvature fits
    share: float             # largest |error| over (bound - simulation error)
    error_ps: float          # signed error where the share is largest
    bound_ps: float          # bound there
    at: tuple                # where, as fractions of the piece
    largest_ps: float        # largest |error| over the piece


# ---------------------------------------------------------------------------
# Error models
# ---------------------------------------------------------------------------
def _quadratic(nodes, t):
    """Lagrange quadratic through three (t, e) nodes."""
    (t0, e0), (t1, e1), (t2, e2) = nodes
    return (e0 * (t - t1) * (t - t2) / ((t0 - t1) * (t0 - t2))
            + e1 * (t - t0) * (t - t2) / ((t1 - t0) * (t1 - t2))
            + e2 * (t - t0) * (t - t1) / ((t2 - t0) * (t2 - t1)))


def _nodes(inner: list[tuple[float, float]]) -> list[tuple[float, float]]:
    """The measured nodes of an interval with its two zero ends."""
    nodes = [(0.0, 0.0)] + sorted(inner) + [(1.0, 0.0)]
    if len(nodes) not in (3, 5):
        raise IntervalError(f"an interval holds a midpoint, or a midpoint and both quarter"
                            f" points, not {len(inner)} measured points")
    for (t, e), (t_next, _) in zip(nodes, nodes[1:]):
        if not t_next > t:
            raise IntervalError(f"measured points at {[t for t, _ in nodes]} are not in order"
                                f" inside the interval")
        if e is None or not np.isfinite(e):
            raise IntervalError(f"measured error {e!r} at {t}")
    return nodes


def axis_model(inner: list[tuple[float, float]]):
    """Error along an interval, zero at both grid points.

    One quadratic through the midpoint, or with both quarter points one
    quadratic on each half, through the quarter point of that half.
    """
    nodes = _nodes(inner)
    if len(nodes) == 3:
        return lambda t: _quadratic(nodes, t)
    left, right = nodes[:3], nodes[2:]
    split = nodes[2][0]
    return lambda t: np.where(t <= split, _quadratic(left, t), _quadratic(right, t))


def _curvature_rows(nodes) -> list[list[float]]:
    """Coefficients of each scaled second difference on the inner errors."""
    rows = []
    inner = len(nodes) - 2
    for k in range(1, len(nodes) - 1):
        (ta, _), (tb, _), (tc, _) = nodes[k - 1], nodes[k], nodes[k + 1]
        scale = (tc - ta) / 2
        row = [0.0] * inner
        weights = ((k - 1, scale / (tb - ta)), (k, -scale / (tc - tb) - scale / (tb - ta)),
                   (k + 1, scale / (tc - tb)))
        for index, weight in weights:
            if 1 <= index <= inner:
                row[index - 1] += weight
        rows.append(row)
    return rows


def curvatures(inner: list[tuple[float, float]]) -> list[float]:
    """Second differences of consecutive measured errors, as on an even step."""
    nodes = _nodes(inner)
    return [sum(weight * e for weight, (_, e) in zip(row, nodes[1:-1]))
            for row in _curvature_rows(nodes)]


def bends(inner: list[tuple[float, float]], error_ps: float) -> bool:
    """Three errors inside one interval that fit no one sign of curvature.

    A kink or an S-shape between the grid points: no set of errors, each
    within the simulation error of its measured one, has second
    differences of one sign. The grid points themselves carry no error.
    """
    if len(inner) < 3:
        return False
    nodes = _nodes(inner)
    rows = _curvature_rows(nodes)
    limits = [(e - error_ps, e + error_ps) for _, e in nodes[1:-1]]
    for sign in (1.0, -1.0):
        # sign * second difference <= 0 at every inner node
        found = linprog(np.zeros(len(limits)), A_ub=sign * np.array(rows),
                        b_ub=np.zeros(len(rows)), bounds=limits, method="highs")
        if found.status == 0:
            return False
        if found.status != 2:
            raise IntervalError(f"curvature fit of {inner} ended with status {found.status}")
    return True


def cell_model(u_mid: float, v_mid: float, edges: dict, centre: float):
    """Biquadratic error of a cell, zero at its four corners.

    edges: the errors at the edge midpoints, u0 and u1 along the first
    axis at the cell's first and second line of the second axis, v0 and
    v1 along the second axis at the first and second line of the first.
    """
    for name in ("u0", "u1", "v0", "v1"):
        if edges.get(name) is None or not np.isfinite(edges[name]):
            raise IntervalError(f"edge midpoint {name} of a cell has no error")
    if centre is None or not np.isfinite(centre):
        raise IntervalError("the centre of a cell has no error")
    grid = np.array([[0.0, edges["v0"], 0.0],
                     [edges["u0"], centre, edges["u1"]],
                     [0.0, edges["v1"], 0.0]])
    u_nodes, v_nodes = (0.0, u_mid, 1.0), (0.0, v_mid, 1.0)

    def basis(nodes, t):
        return [_quadratic([(x, 1.0 if k == j else 0.0) for k, x in enumerate(nodes)], t)
                for j in range(3)]

    def model(u, v):
        bu, bv = basis(u_nodes, u), basis(v_nodes, v)
        return sum(grid[a][b] * bu[a] * bv[b] for a in range(3) for b in range(3))
    return model


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------
def _verdict(errors, directs, places, error_ps: float, width: bool, bent=False) -> Verdict:
    bounds = np.maximum(lookup.UNSEEN_PS, lookup.UNSEEN_FRACTION * np.abs(directs))
    room = bounds - error_ps
    shares = np.abs(errors) / room
    worst = int(np.argmax(shares))
    # how far each place reads below the low rule's limit
    limit = np.full_like(bounds, PULSE_LOW_PS) if width else LOW_SHARE * bounds
    below = np.maximum(errors + limit, errors + error_ps)
    return Verdict(meets=bool(np.all(np.abs(errors) <= room + 1e-9)),
                   low=bool(np.min(below) < 0), bends=bent, share=float(shares[worst]),
                   error_ps=float(errors[worst]), bound_ps=float(bounds[worst]),
                   at=tuple(float(p[worst]) for p in places),
                   largest_ps=float(np.max(np.abs(errors))))


def judge_axis(ends_ps: tuple[float, float], inner: list[tuple[float, float]],
               error_ps: float, width: bool = False) -> Verdict:
    """One interval along an axis, its grid values ends_ps and measured errors inner.

    The direct value along the interval is the straight line between the
    grid values less the modelled error, and the bound is taken from it.
    """
    if error_ps < 0:
        raise IntervalError(f"simulation error {error_ps} ps is negative")
    model = axis_model(inner)
    t = np.union1d(np.linspace(0.0, 1.0, SAMPLES + 1), [p for p, _ in inner])
    errors = model(t)
    directs = ends_ps[0] + t * (ends_ps[1] - ends_ps[0]) - errors
    return _verdict(errors, directs, (t,), error_ps, width, bends(inner, error_ps))


def judge_cell(corners_ps: list[list[float]], u_mid: float, v_mid: float, edges: dict,
               centre: float, error_ps: float) -> Verdict:
    """One cell, its grid values corners_ps[first][second] and measured errors."""
    if error_ps < 0:
        raise IntervalError(f"simulation error {error_ps} ps is negative")
    model = cell_model(u_mid, v_mid, edges, centre)
    axis_u = np.union1d(np.linspace(0.0, 1.0, SAMPLES + 1), [u_mid])
    axis_v = np.union1d(np.linspace(0.0, 1.0, SAMPLES + 1), [v_mid])
    u, v = (grid.ravel() for grid in np.meshgrid(axis_u, axis_v, indexing="ij"))
    errors = model(u, v)
    (a, c), (b, d) = corners_ps
    table = (1 - u) * (1 - v) * a + (1 - u) * v * c + u * (1 - v) * b + u * v * d
    return _verdict(errors, table - errors, (u, v), error_ps, False)


# ---------------------------------------------------------------------------
# Where a midpoint cannot speak for its interval
# ---------------------------------------------------------------------------
def needs_quarters(ends_ps: tuple[float, float], sides: tuple | None = None) -> str | None:
    """Why an interval gains its quarter points, or None.

    The bound at its ends differs by more than BOUND_SPREAD, an end is at
    the bound's floor, or the side state that gives the largest value
    differs between its ends.
    """
    bounds = [lookup.bound_ps(value) for value in ends_ps]
    if min(bounds) <= lookup.UNSEEN_PS:
        return "floor"
    if max(bounds) > (1 + BOUND_SPREAD) * min(bounds):
        return "bound"
    if sides is not None and None not in sides and sides[0] != sides[1]:
        return "side state"
    return None


def midpoints(axis: list[float], places: int = 4) -> list[float]:
    """Interval midpoints at the resolution of the written index.

    Times have 4 places in ns (0.1 ps) and loads 5 in pF (0.01 fF). An
    interval too narrow to hold a point of that resolution has no
    midpoint, so refinement cannot add a point that the grid holds.
    """
    found = []
    for a, b in zip(axis, axis[1:]):
        middle = _inside(a, b, (a + b) / 2, places)
        if middle is not None:
            found.append(middle)
    return found


def _inside(a: float, b: float, point: float, places: int) -> float | None:
    point = round(point, places)
    half = 0.5 * 10 ** -places
    return point if a + half < point < b - half else None


def quarters(a: float, b: float, places: int = 4) -> tuple[float, float] | None:
    """Both quarter points of an interval, or None where the resolution merges them."""
    middle = _inside(a, b, (a + b) / 2, places)
    if middle is None:
        return None
    # the midpoints of the halves, where a halving of the interval puts them
    first = _inside(a, middle, (a + middle) / 2, places)
    third = _inside(middle, b, (middle + b) / 2, places)
    if first is None or third is None:
        return None
    return first, third


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def _intervals(table: dict, places_2: int):
    """Every axis interval of a table: (axis, line, low, high, midpoint).

    Axis 1 intervals run along index_1 at each point of index_2, and
    axis 2 intervals along index_2 at each point of index_1. A pulse width
    table has the one placeholder point in index_2 and no axis 2.
    """
    index_1, index_2 = table["index_1"], table["index_2"]
    for line in index_2:
        for a, b in zip(index_1, index_1[1:]):
            middle = _inside(a, b, (a + b) / 2, 4)
            if middle is not None:
                yield 1, line, a, b, middle
    if len(index_2) < 2:
        return
    for line in index_1:
        for a, b in zip(index_2, index_2[1:]):
            middle = _inside(a, b, (a + b) / 2, places_2)
            if middle is not None:
                yield 2, line, a, b, middle


def _point(axis: int, line: float, along: float) -> tuple[float, float]:
    return (along, line) if axis == 1 else (line, along)


def _grid_value(table: dict, x: float, y: float) -> float:
    i = table["index_1"].index(x)
    j = table["index_2"].index(y)
    return table["values"][i][j]


def quarter_points(table: dict, places_2: int, to_ps: float,
                   sides_at: dict | None = None) -> list[tuple]:
    """Quarter points that the study searches, as (first, second, kind, reason).

    sides_at gives the side state of the largest value at each grid point
    by (first, second), where the records hold it.
    """
    found = []
    for axis, line, a, b, _ in _intervals(table, places_2):
        places = 4 if axis == 1 else places_2
        pair = quarters(a, b, places)
        if pair is None:
            continue
        ends = [_point(axis, line, end) for end in (a, b)]
        values = tuple(in_ps(_grid_value(table, *end), to_ps) for end in ends)
        sides = None if sides_at is None else tuple(sides_at.get(_rounded(end)) for end in ends)
        reason = needs_quarters(values, sides)
        if reason is None:
            continue
        for along in pair:
            found.append((*_point(axis, line, along), f"quarter_{axis}", reason))
    return found


def in_ps(value: float, to_ps: float) -> float:
    """A table value in ps, rounded so that the unit's conversion adds no digits."""
    return round(value * to_ps, 6)


def _rounded(point: tuple[float, float]) -> tuple[float, float]:
    return round(point[0], 6), round(point[1], 6)


def judge_table(table: dict, measured, places_2: int, to_ps: float, error_ps: float,
                width: bool = False) -> list[dict]:
    """Every interval and cell of a table, judged by its error model.

    measured(first, second) gives the direct value at an off-grid point,
    None where its search failed, and raises KeyError where it was not
    run. A piece with a failed point is not judged and does not meet.
    """
    quartered = {(x, y) for x, y, *_ in table.get("quarters", ())}

    def error_at(x, y):
        direct = measured(x, y)
        if direct is None:
            return None
        if isinstance(direct, bool) or not isinstance(direct, (int, float)) or \
                not np.isfinite(direct):
            raise IntervalError(f"direct value {direct!r} at ({x}, {y})")
        return (lookup.interpolate(table["index_1"], table["index_2"], table["values"], x, y)
                - direct) * to_ps

    pieces = []
    middles = {}
    for axis, line, a, b, middle in _intervals(table, places_2):
        places = 4 if axis == 1 else places_2
        middles[(axis, a)] = middle
        inner_points = [middle]
        pair = quarters(a, b, places)
        if pair and all(_point(axis, line, q) in quartered for q in pair):
            inner_points = [pair[0], middle, pair[1]]
        errors = [error_at(*_point(axis, line, along)) for along in inner_points]
        piece = dict(kind=f"axis_{axis}", line=line, low=a, high=b, middle=middle,
                     quarters=len(inner_points) == 3, verdict=None)
        if None not in errors:
            ends = tuple(in_ps(_grid_value(table, *_point(axis, line, end)), to_ps)
                         for end in (a, b))
            inner = [((along - a) / (b - a), error) for along, error in zip(inner_points, errors)]
            piece["verdict"] = judge_axis(ends, inner, error_ps, width)
        pieces.append(piece)

    index_1, index_2 = table["index_1"], table["index_2"]
    for i, (x0, x1) in enumerate(zip(index_1, index_1[1:])):
        for j, (y0, y1) in enumerate(zip(index_2, index_2[1:])):
            xm, ym = middles.get((1, x0)), middles.get((2, y0))
            if xm is None or ym is None:
                continue
            errors = dict(u0=error_at(xm, y0), u1=error_at(xm, y1), v0=error_at(x0, ym),
                          v1=error_at(x1, ym), centre=error_at(xm, ym))
            piece = dict(kind="cell", line=None, low=(x0, y0), high=(x1, y1),
                         middle=(xm, ym), quarters=False, verdict=None)
            if None not in errors.values():
                corners = [[in_ps(table["values"][i + a][j + b], to_ps) for b in (0, 1)]
                           for a in (0, 1)]
                centre = errors.pop("centre")
                piece["verdict"] = judge_cell(corners, (xm - x0) / (x1 - x0),
                                              (ym - y0) / (y1 - y0), errors, centre, error_ps)
            pieces.append(piece)
    return pieces


def splits(pieces: list[dict]) -> dict[int, dict[float, float]]:
    """Midpoints to add to each axis, with the largest error of the pieces they split.

    An interval outside its bound, reading low or bending gains its
    midpoint. A cell outside its bound or reading low gains both where
    none of its four edges gains a point: a cell's edge is the quadratic
    of its axis interval, and a failing edge spreads into the cell, whose
    halves the next study judges again. A piece with a failed search adds
    nothing, since a grid point there would fail in the same way.
    """
    found = {1: {}, 2: {}}

    def add(axis, point, error):
        found[axis][point] = max(found[axis].get(point, 0.0), error)

    def gains(verdict):
        return verdict is not None and (not verdict.meets or verdict.low or verdict.bends)

    gaining = {(piece["kind"], piece["line"], piece["low"]) for piece in pieces
               if piece["kind"] != "cell" and gains(piece["verdict"])}
    for piece in pieces:
        verdict = piece["verdict"]
        if not gains(verdict):
            continue
        if piece["kind"] == "cell":
            (x0, y0), (x1, y1) = piece["low"], piece["high"]
            edges = {("axis_1", y0, x0), ("axis_1", y1, x0), ("axis_2", x0, y0),
                     ("axis_2", x1, y0)}
            if edges & gaining:
                continue
            add(1, piece["middle"][0], verdict.largest_ps)
            add(2, piece["middle"][1], verdict.largest_ps)
        else:
            add(int(piece["kind"][-1]), piece["middle"], verdict.largest_ps)
    return found


def stop_reason(axis: list[float], point: float, error: float, added: list[dict],
                number: int, spacing: float) -> str | None:
    """Why a midpoint is not added, or None.

    It lies within spacing of a point of the axis, or its interval came
    from an earlier halving whose largest error the interval has not
    shrunk below.
    """
    lower = max((x for x in axis if x < point), default=None)
    upper = min((x for x in axis if x > point), default=None)
    if lower is None or upper is None:
        raise IntervalError(f"midpoint {point} lies outside the axis {axis}")
    if min(point - lower, upper - point) < spacing - 1e-12:
        return f"closer than {spacing:g} to a point of the axis"
    before = None
    for item in added:
        # a point seeded from another corner's run carries that corner's name
        if " " in item["run"]:
            continue
        points = item.get(f"index_{number}") or []
        errors = item.get(f"error_{number}")
        if errors is None:
            continue
        for x, largest in zip(points, errors):
            if any(abs(x - end) < 1e-9 for end in (lower, upper)):
                before = (item["run"], x, largest)
    if before is not None and error >= before[2]:
        return (f"the halving at {before[1]:g} by {before[0]} left its largest error at"
                f" {error:.2f} ps against {before[2]:.2f} ps before")
    return None
