# ---------------------------------------------------------------------------
# tables.py  Lookup tables, their templates and shapes
# ---------------------------------------------------------------------------
import re
from dataclasses import dataclass

from .tree import Complex, Group, LibertyError, unquote

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
CONTINUED = re.compile(r"\\[ \t]*\r?\n")
SCALAR = "scalar"

# group kinds that are lookup tables, and so must hold values
TABLE_KINDS = {
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint", "retaining_rise", "retaining_fall",
    "rise_power", "fall_power", "power",
}


def numbers(text: str, where: str) -> list[str]:
    """Decimal texts of a quoted, comma-separated list."""
    body = CONTINUED.sub(" ", unquote(text))
    parts = [part.strip() for part in body.split(",")]
    bad = [part for part in parts if not NUMBER.fullmatch(part)]
    if bad:
        raise LibertyError(f"{where}: {bad[0]!r} in {text.strip()!r} is not a number")
    return parts


def floats(text: str, where: str) -> list[float]:
    return [float(part) for part in numbers(text, where)]


@dataclass
class Table:
    group: Group
    variables: list[str]
    indices: list[list[str]]    # decimal texts, own index or the template's
    rows: list[list[str]]       # decimal texts of each values row
    where: str

    def axis(self, number: int) -> list[float]:
        return [float(value) for value in self.indices[number - 1]]

    def values(self) -> list[list[float]]:
        return [[float(value) for value in row] for row in self.rows]


# ---------------------------------------------------------------------------
# Templates
# ---------------------------------------------------------------------------
def templates(library: Group) -> dict[str, Group]:
    found = {}
    for group in library.groups():
        if group.kind.endswith("_template") and group.name is not None:
            found[group.name] = group
    return found


def variables(template: Group) -> list[str]:
    found, number = [], 1
    while (variable := template.attr(f"variable_{number}")) is not None:
        found.append(variable)
        number += 1
    return found


def _increasing(points: list[str], where: str, name: str) -> None:
    values = [float(point) for point in points]
    if any(b <= a for a, b in zip(values, values[1:])):
        raise LibertyError(f"{where}: {name} {', '.join(points)} is not increasing")


def _index(group: Group, number: int, where: str) -> list[str] | None:
    own = group.complexes(f"index_{number}")
    if len(own) > 1:
        raise LibertyError(f"{where}: index_{number} given {len(own)} times")
    if not own:
        return None
    if len(own[0].values) != 1:
        raise LibertyError(f"{where}: index_{number} must hold one quoted list")
    points = numbers(own[0].values[0], where)
    _increasing(points, where, f"index_{number}")
    return points


def check_template(template: Group, source: str = "") -> None:
    where = f"{template.where(source)}: {template.kind} ({template.name})"
    count = len(variables(template))
    for number in range(1, count + 1):
        _index(template, number, where)
    extra = template.complex(f"index_{count + 1}")
    if extra is not None:
        raise LibertyError(f"{where}: index_{count + 1} with {count} variables")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def table(group: Group, known: dict[str, Group], source: str = "") -> Table:
    """The table of a group holding values, checked against its indices."""
    template_name = group.name
    where = f"{group.where(source)}: {group.kind} ({template_name})"
    values = group.complexes("values")
    if len(values) != 1:
        raise LibertyError(f"{where}: values given {len(values)} times")
    if template_name is None:
        raise LibertyError(f"{where}: table names no template")

    if template_name == SCALAR:
        names, template = [], None
    elif template_name in known:
        template = known[template_name]
        names = variables(template)
    else:
        raise LibertyError(f"{where}: template {template_name} is not defined in the library")

    indices = []
    for number in range(1, len(names) + 1):
        points = _index(group, number, where)
        if points is None and template is not None:
            points = _index(template, number, f"{where} template")
        if points is None:
            raise LibertyError(f"{where}: no index_{number} in the table or its template")
        indices.append(points)
    if group.complex(f"index_{len(names) + 1}") is not None:
        raise LibertyError(f"{where}: index_{len(names) + 1} with a "
                           f"{len(names)}-variable template")

    rows = [numbers(row, where) for row in values[0].values]
    if not indices:
        want_rows, want_length = 1, 1
    elif len(indices) == 1:
        want_rows, want_length = 1, len(indices[0])
    else:
        want_rows = 1
        for points in indices[:-1]:
            want_rows *= len(points)
        want_length = len(indices[-1])
    if len(rows) != want_rows:
        raise LibertyError(f"{where}: values hold {len(rows)} rows, the indices call for "
                           f"{want_rows}")
    for number, row in enumerate(rows, 1):
        if len(row) != want_length:
            last = f"index_{len(indices)}" if indices else "a scalar"
            raise LibertyError(f"{where}: values row {number} holds {len(row)} numbers, "
                               f"{last} calls for {want_length}")
    return Table(group, names, indices, rows, where)


def table_groups(group: Group):
    """Every table below group, depth first: a group of a table kind or with values."""
    for child in group.children:
        if isinstance(child, Group):
            if child.kind in TABLE_KINDS or \
                    any(isinstance(item, Complex) and item.name == "values"
                        for item in child.children):
                yield child
            yield from table_groups(child)


def check_tables(library: Group, source: str = "") -> int:
    known = templates(library)
    for template in known.values():
        check_template(template, source)
    count = 0
    for group in table_groups(library):
        table(group, known, source)
        count += 1
    return count
