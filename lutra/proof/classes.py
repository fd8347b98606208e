# ---------------------------------------------------------------------------
# classes.py  Class-bound gate on kit reference errors
# ---------------------------------------------------------------------------
import csv
import json
import itertools
import math
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from lutra import cells, liberty
from lutra.arcs import CHECK_KIND
from lutra.pulse import MIN_PULSE_WIDTH

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")

# constraint classes first, then the delay groups and the pulse widths of the
# report; the specification bounds only the constraint classes
CONSTRAINT_CLASSES = ("data", "scan", "async", "latch", "gate")
DELAY_GROUPS = {"cell_rise": "delay", "cell_fall": "delay",
                "rise_transition": "transition", "fall_transition": "transition"}
PULSE_GROUP = "pulse"
ORDER = CONSTRAINT_CLASSES + ("delay", "transition", PULSE_GROUP)

CONSTRAINT_TABLES = {"rise_constraint", "fall_constraint"}
TABLE_KINDS       = CONSTRAINT_TABLES | set(DELAY_GROUPS)
BOUND_KEYS = {"bound_ps", "reason", "run"}

# cap on a bound: twice the plain 25 % bound, taken in ps
PLAIN_BOUND = 0.25
CAP_FACTOR  = 2.0

# slack on float comparisons, far below the 0.1 ps table resolution
SLACK_PS = 1e-9


class ClassError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Reference rows
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Entry:
    cell:        str
    arc:         str
    timing_type: str
    table:       str
    index:       str
    own_ps:      float
    kit_ps:      float
    cls:         str
    line:        int = field(default=0, compare=False)

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.cell, self.arc, self.timing_type, self.table)

    @property
    def error_ps(self) -> float:
        return self.own_ps - self.kit_ps


def _number(text: str | None, where: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ClassError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ClassError(f"{where}: {text!r} is not a finite number")
    return value


def _description(name: str, known: dict) -> cells.Cell:
    if name not in known:
        try:
            known[name] = cells.load(name)
        except cells.CellError as error:
            raise ClassError(f"no description of cell {name!r}: {error}") from None
    return known[name]


def classify(cell: cells.Cell, related_pin: str, pin: str, timing_type: str, table: str,
             where: str) -> str:
    """Arc class of a constraint row, delay or transition for a delay row, pulse for a width."""
    if timing_type == MIN_PULSE_WIDTH:
        level = {"rise_constraint": "high", "fall_constraint": "low"}.get(table)
        if level is None:
            raise ClassError(f"{where}: {table!r} is not a pulse width table")
        if related_pin == pin and any(entry.pin == pin and level in entry.levels
                                      for entry in cell.pulses):
            return PULSE_GROUP
        raise ClassError(f"{where}: {cell.name} has no {level} pulse width on {pin}"
                         f" related to {related_pin}")
    if timing_type in CHECK_KIND:
        if table not in CONSTRAINT_TABLES:
            raise ClassError(f"{where}: {table!r} is not a constraint table")
        for constraint in cell.constraints:
            if (constraint.pin == pin and constraint.related_pin == related_pin
                    and timing_type in constraint.checks):
                return constraint.cls
        raise ClassError(f"{where}: {cell.name} has no {timing_type} constraint on {pin} "
                         f"related to {related_pin}")
    if timing_type not in cells.DELAY_TYPES:
        raise ClassError(f"{where}: unknown timing_type {timing_type!r}")
    if table not in DELAY_GROUPS:
        raise ClassError(f"{where}: {table!r} is not a delay or transition table")
    if not any(delay.pin == pin and delay.related_pin == related_pin
               and delay.timing_type == timing_type for delay in cell.delays):
        raise ClassError(f"{where}: {cell.name} has no {timing_type} arc from {related_pin} "
                         f"to {pin}")
    return DELAY_GROUPS[table]


def read_reference(csv_path: str | Path) -> list[Entry]:
    """Rows of a reference CSV, each with the arc class of its cell description."""
    path = Path(csv_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ClassError(f"cannot read {path}: {error.strerror}") from None

    reader = csv.DictReader(text.splitlines())
    header = reader.fieldnames
    if not header:
        raise ClassError(f"{path}: empty file, no header")
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise ClassError(f"{path}: missing column {', '.join(missing)}")
    extra = [name for name in header if name not in COLUMNS]
    if extra or len(header) != len(COLUMNS):
        raise ClassError(f"{path}: unexpected column in header {header}")

    known = {}
    entries = []
    for number, row in enumerate(reader, 2):
        where = f"{path}:{number}"
        if None in row or None in row.values():
            raise ClassError(f"{where}: row does not hold the {len(COLUMNS)} columns")
        fields = {name: row[name].strip() for name in COLUMNS}
        if not all(fields[name] for name in COLUMNS[:5]):
            raise ClassError(f"{where}: empty field in {list(fields.values())}")
        if not re.fullmatch(r"\w+-\w+", fields["arc"]):
            raise ClassError(f"{where}: arc {fields['arc']!r} is not RELATED-PIN")
        if not re.fullmatch(r"\d+( \d+)*", fields["index"]):
            raise ClassError(f"{where}: index {fields['index']!r} is not a list of integers")
        related_pin, pin = fields["arc"].split("-")
        cell = _description(fields["cell"], known)
        cls = classify(cell, related_pin, pin, fields["timing_type"], fields["table"], where)
        entries.append(Entry(fields["cell"], fields["arc"], fields["timing_type"],
                             fields["table"], fields["index"],
                             _number(row["own_ps"], f"{where} own_ps"),
                             _number(row["kit_ps"], f"{where} kit_ps"), cls, number))
    if not entries:
        raise ClassError(f"{path}: no rows")
    return entries


def check_corner(csv_path: str | Path, corner: str) -> None:
    """Refuse a sign-off file written for another corner."""
    match = re.fullmatch(r"reference\.(.+)\.csv", Path(csv_path).name)
    if match and match.group(1) != corner:
        raise ClassError(f"{csv_path} holds corner {match.group(1)}, not {corner}")


# ---------------------------------------------------------------------------
# Library tables and coverage
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Grid:
    cell:        str
    arc:         str
    timing_type: str
    table:       str
    cls:         str
    shape:       tuple[int, ...]
    source:      Path

    @property
    def key(self) -> tuple[str, str, str, str]:
        return (self.cell, self.arc, self.timing_type, self.table)

    @property
    def points(self) -> set[str]:
        """Index texts of every entry, in the form of the index column."""
        return {" ".join(str(number) for number in point)
                for point in itertools.product(*(range(size) for size in self.shape))}


def label(key: tuple[str, str, str, str]) -> str:
    return ",".join(key)


def liberty_files(lib_dir: str | Path, corner: str) -> list[Path]:
    lib_dir = Path(lib_dir)
    if lib_dir.name != corner:
        raise ClassError(f"{lib_dir} is not the Liberty folder of {corner}")
    files = sorted(lib_dir.glob("*.lib"))
    if not files:
        raise ClassError(f"no per-cell Liberty file in {lib_dir}")
    return files


def library_tables(lib_dir: str | Path, corner: str) -> dict[tuple, Grid]:
    """Constraint and delay tables of the per-cell files, keyed as the CSV names them."""
    known_cells = {}
    found = {}
    for path in liberty_files(lib_dir, corner):
        try:
            library = liberty.parse_file(path)
            templates = liberty.tables.templates(library, str(path))
        except liberty.LibertyError as error:
            raise ClassError(f"cannot read {path}: {error}") from None
        names = [group.name for group in library.groups("cell")]
        if names != [path.stem]:
            raise ClassError(f"{path}: holds cells {names}, not just {path.stem}")
        cell = _description(path.stem, known_cells)

        for pin in library.find("cell", path.stem).groups("pin"):
            for timing in pin.groups("timing"):
                related_pin, timing_type = timing.attr("related_pin"), timing.attr("timing_type")
                where = f"{path}: timing of pin {pin.name}"
                if not (related_pin and timing_type):
                    raise ClassError(f"{where}: no related_pin or timing_type")
                for group in timing.groups():
                    if group.kind not in TABLE_KINDS:
                        continue
                    key = (cell.name, f"{related_pin}-{pin.name}", timing_type, group.kind)
                    # the CSV names no when, so two such tables could not be told apart
                    if key in found:
                        raise ClassError(f"{path}: table {label(key)} is given twice")
                    cls = classify(cell, related_pin, pin.name, timing_type, group.kind, where)
                    try:
                        shape = liberty.table(group, templates, str(path))
                    except liberty.LibertyError as error:
                        raise ClassError(str(error)) from None
                    sizes = tuple(len(shape.axis(number))
                                  for number in range(1, len(shape.variables) + 1))
                    found[key] = Grid(*key, cls, sizes, path)
    return found


def check_coverage(entries: list[Entry], grids: dict[tuple, Grid], csv_path: str | Path,
                   lib_dir: str | Path) -> None:
    """Refuse a CSV that does not hold exactly the entries of the library's tables."""
    problems = []

    # duplicates and tables the library lacks
    first_line, counts, indices = {}, {}, {}
    for entry in entries:
        where = f"{csv_path}:{entry.line}"
        point = entry.key + (entry.index,)
        if point in first_line:
            problems.append(f"{where}: {label(entry.key)} at {entry.index} repeats line "
                            f"{first_line[point]}")
        else:
            first_line[point] = entry.line
        if entry.key not in grids and entry.key not in counts:
            problems.append(f"{where}: {label(entry.key)} is not a table of {lib_dir}")
        counts[entry.key] = counts.get(entry.key, 0) + 1
        indices.setdefault(entry.key, set()).add(entry.index)

    # every entry of a table, and no more
    for key, grid in grids.items():
        count = counts.get(key, 0)
        if count == 0:
            # a delay table the kit lacks has no rows, and delays are not judged
            if grid.table in CONSTRAINT_TABLES:
                problems.append(f"{label(key)}: no rows for this table of {grid.source}")
            continue
        points = grid.points
        outside = sorted(indices[key] - points)
        absent = sorted(points - indices[key])
        if count != len(points) or outside or absent:
            shape = " x ".join(str(size) for size in grid.shape)
            detail = [f"{count} rows for the {len(points)} entries of its {shape} grid "
                      f"in {grid.source}"]
            if outside:
                detail.append(f"{outside[0]} is off the grid")
            if absent:
                detail.append(f"{absent[0]} has no row")
            problems.append(f"{label(key)}: {', '.join(detail)}")

    if problems:
        raise ClassError(f"{csv_path} does not cover {lib_dir} exactly:\n  "
                         + "\n  ".join(problems))


# ---------------------------------------------------------------------------
# Bounds file
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Bound:
    bound_ps: float
    reason:   str
    run:      str


def read_bounds(bounds_path: str | Path) -> dict[str, dict[str, Bound]]:
    """Bounds by corner and class."""
    path = Path(bounds_path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise ClassError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise ClassError(f"{path}: {error}") from None

    bounds = {}
    for corner, classes in data.items():
        if not isinstance(classes, dict):
            raise ClassError(f"{path}: {corner!r} must be a table of classes")
        bounds[corner] = {}
        for cls, table in classes.items():
            where = f"{path}: [{corner}.{cls}]"
            if cls not in CONSTRAINT_CLASSES:
                raise ClassError(f"{where}: unknown class {cls!r}")
            if not isinstance(table, dict):
                raise ClassError(f"{where}: must be a table")
            extra = sorted(set(table) - BOUND_KEYS)
            if extra:
                raise ClassError(f"{where}: unknown key {extra[0]!r}")
            absent = sorted(BOUND_KEYS - set(table))
            if absent:
                raise ClassError(f"{where}: missing key {absent[0]!r}")
            value = table["bound_ps"]
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ClassError(f"{where}: bound_ps must be a number")
            if not (math.isfinite(value) and value > 0):
                raise ClassError(f"{where}: bound_ps must be positive, not {value}")
            for key in ("reason", "run"):
                if not (isinstance(table[key], str) and table[key].strip()):
                    raise ClassError(f"{where}: {key} must be a non-empty string")
            bounds[corner][cls] = Bound(float(value), table["reason"].strip(),
                                        table["run"].strip())
    return bounds


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
def median(values) -> float:
    ordered = sorted(float(value) for value in values)
    if not ordered:
        raise ClassError("median of no values")
    if any(not math.isfinite(value) for value in ordered):
        raise ClassError("median of a value that is not finite")
    middle = len(ordered) // 2
    if len(ordered) % 2:
        return ordered[middle]
    return (ordered[middle - 1] + ordered[middle]) / 2


def cap_ps(kit_values) -> float:
    return CAP_FACTOR * PLAIN_BOUND * median(abs(value) for value in kit_values)


# ---------------------------------------------------------------------------
# Gate
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class ClassResult:
    cls:             str
    entries:         int
    median_error_ps: float
    median_kit_ps:   float
    cap_ps:          float
    bound_ps:        float | None
    passed:          bool
    reason:          str


def judge(entries: list[Entry], grids: dict[tuple, Grid], bounds: dict[str, dict[str, Bound]],
          corner: str, bounds_path: str | Path = "the bounds file") -> list[ClassResult]:
    """Verdicts on the constraint classes of the library, from rows that cover it."""
    present = {grid.cls for grid in grids.values() if grid.cls in CONSTRAINT_CLASSES}
    if not present:
        raise ClassError(f"no constraint table in the library of {corner}, nothing to judge")
    given = bounds.get(corner, {})

    results = []
    for cls in CONSTRAINT_CLASSES:
        if cls not in present:
            continue
        members = [entry for entry in entries if entry.cls == cls]
        if not members:
            raise ClassError(f"class {cls} is in the library of {corner} but has no rows")
        error = median(abs(entry.error_ps) for entry in members)
        kit = median(abs(entry.kit_ps) for entry in members)
        cap = cap_ps(entry.kit_ps for entry in members)
        bound = given.get(cls)
        if bound is None:
            results.append(ClassResult(cls, len(members), error, kit, cap, None, False,
                                       f"no bound for [{corner}.{cls}] in {bounds_path}"))
            continue
        # a bound looser than the cap is a fault of the file, never a miss of the class
        if bound.bound_ps > cap + SLACK_PS:
            raise ClassError(f"{bounds_path}: [{corner}.{cls}] bound_ps {bound.bound_ps:g} "
                             f"is above the cap of {cap:.2f} ps (2 x 25 % of the median "
                             f"kit value {kit:.2f} ps)")
        passed = error <= bound.bound_ps + SLACK_PS
        reason = bound.reason if passed else (f"median error {error:.2f} ps above the "
                                              f"bound {bound.bound_ps:g} ps")
        results.append(ClassResult(cls, len(members), error, kit, cap, bound.bound_ps,
                                   passed, reason))
    return results


def check(csv_path: str | Path, bounds_path: str | Path, corner: str,
          lib_dir: str | Path) -> list[ClassResult]:
    check_corner(csv_path, corner)
    bounds = read_bounds(bounds_path)
    entries = read_reference(csv_path)
    if not any(entry.cls in CONSTRAINT_CLASSES for entry in entries):
        raise ClassError(f"no constraint row for {corner}, nothing to judge")
    grids = library_tables(lib_dir, corner)
    check_coverage(entries, grids, csv_path, lib_dir)
    return judge(entries, grids, bounds, corner, bounds_path)


def main(csv_path: str | Path, bounds_path: str | Path, corner: str, lib_dir: str | Path) -> int:
    try:
        results = check(csv_path, bounds_path, corner, lib_dir)
        given = read_bounds(bounds_path).get(corner, {})
    except ClassError as error:
        print(f"lutra check classes: {error}")
        return 1

    print(f"{corner} from {csv_path} over {lib_dir}")
    print(f"{'class':<10} {'entries':>7} {'median error':>14} {'bound':>10} {'cap':>10}  verdict")
    for result in results:
        bound = "none" if result.bound_ps is None else f"{result.bound_ps:.2f} ps"
        verdict = "PASS" if result.passed else "MISS"
        print(f"{result.cls:<10} {result.entries:>7} {result.median_error_ps:>11.2f} ps"
              f" {bound:>10} {result.cap_ps:>7.2f} ps  {verdict}  {result.reason}")
    judged = {result.cls for result in results}
    for cls in CONSTRAINT_CLASSES:
        if cls in given and cls not in judged:
            print(f"{cls:<10} not present")
    return 0 if all(result.passed for result in results) else 1


# ---------------------------------------------------------------------------
# Measured reasons: the two criteria against the kit
# ---------------------------------------------------------------------------
def _axes(lib_dir: str | Path, corner: str) -> tuple[dict, float]:
    """Each constraint table's own axes by CSV key, and ps per library time unit."""
    found, to_ps = {}, None
    for path in liberty_files(lib_dir, corner):
        try:
            library = liberty.parse_file(path)
            templates = liberty.tables.templates(library, str(path))
            unit = float(liberty.header.time_unit(library)) / 1e-12
        except liberty.LibertyError as error:
            raise ClassError(f"cannot read {path}: {error}") from None
        if to_ps not in (None, unit):
            raise ClassError(f"{path}: time unit differs from the other files")
        to_ps = unit
        for pin in library.find("cell", path.stem).groups("pin"):
            for timing in pin.groups("timing"):
                timing_type = timing.attr("timing_type")
                if timing_type not in CHECK_KIND:
                    continue
                for group in timing.groups():
                    if group.kind not in CONSTRAINT_TABLES:
                        continue
                    table = liberty.table(group, templates, str(path))
                    key = (path.stem, f"{timing.attr('related_pin')}-{pin.name}", timing_type,
                           group.kind)
                    found[key] = (table.axis(1), table.axis(2))
    return found, to_ps


def _record_points(record_paths) -> dict:
    """Pushout and pass-fail values per grid point, the largest over side states."""
    points = {}
    for path in record_paths:
        try:
            record = json.loads(Path(path).read_text())
            items = record["stats"]["points"]
            cell = record["cell"]
        except (OSError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise ClassError(f"cannot read the points of record {path}: {error}") from None
        for item in items:
            key = (cell, item["pin"], item["timing_type"], item["table"],
                   round(item["related_slew"], 6), round(item["constrained_slew"], 6))
            value, passfail = points.get(key, (item["value"], item["passfail"]))
            points[key] = (max(value, item["value"]), max(passfail, item["passfail"]))
    return points


def criteria_reasons(csv_path, corner: str, lib_dir, record_paths) -> dict[str, dict]:
    """Per class: the pushout to pass-fail gap and the kit's distance from each criterion."""
    check_corner(csv_path, corner)
    axes, to_ps = _axes(lib_dir, corner)
    points = _record_points(record_paths)
    gathered = {}
    for entry in read_reference(csv_path):
        if entry.cls not in CONSTRAINT_CLASSES:
            continue
        key = (entry.cell, entry.arc, entry.timing_type, entry.table)
        if key not in axes:
            raise ClassError(f"{label(key)} is not a table of {lib_dir}")
        first, second = (int(part) for part in entry.index.split())
        pin = entry.arc.split("-", 1)[1]
        related, constrained = axes[key][0][first], axes[key][1][second]
        point = points.get((entry.cell, pin, entry.timing_type, entry.table,
                            round(related, 6), round(constrained, 6)))
        if point is None:
            raise ClassError(f"no record point for {label(key)} at {entry.index}")
        pushout, passfail = (value * to_ps for value in point)
        mine = gathered.setdefault(entry.cls, {"gap": [], "kit_passfail": [], "kit_pushout": []})
        mine["gap"].append(pushout - passfail)
        mine["kit_passfail"].append(abs(entry.kit_ps - passfail))
        mine["kit_pushout"].append(abs(entry.kit_ps - entry.own_ps))
    return {cls: {name: median(values) for name, values in figures.items()} | {
            "entries": len(figures["gap"])} for cls, figures in gathered.items()}
