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
POWER_KINDS = {"rise_power", "fall_power", "power"}
TABLE_KINDS = {
    "cell_rise", "cell_fall", "rise_transition", "fall_transition",
    "rise_constraint", "fall_constraint", "retaining_rise", "retaining_fall",
} | POWER_KINDS


def numbers(text: str, where: str) -> list[str]:
    """Decimal texts of a quoted, comma-separated list."""
    body = CONTINUED.sub(" ", unquote(text))
    parts = [part.strip() for part in body.split(",")]
    bad = [part for part in parts if not NUMBER.fullmatch(part)]
    if bad:
        raise LibertyError(f"{where}: {bad[0]!r} in {text.strip()!r} is not a number")
    return parts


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
def templates(library: Group, source: str = "") -> dict[tuple[str, str], Group]:
    """Templates by kind and name, which OpenSTA keeps apart as well."""
    found = {}
    for group in library.groups():
        if not group.kind.endswith("_template") or group.name is None:
            continue
        key = (group.kind, group.name)
        if key in found:
            raise LibertyError(f"{group.where(source)}: {group.kind} {group.name} "
                               f"defined twice")
        found[key] = group
    return found


def template_kind(table_kind: str) -> str:
    return "power_lut_template" if table_kind in POWER_KINDS else "lu_table_template"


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


def _index(group: Group, number: int, label: str, source: str) -> list[str] | None:
    own = group.complexes(f"index_{number}")
    if len(own) > 1:
        raise LibertyError(f"{own[1].where(source)}: {label}: index_{number} given "
                           f"{len(own)} times")
    if not own:
        return None
    index = own[0]
    where = f"{index.where(source, 0)}: {label}"
    if len(index.values) != 1:
        raise LibertyError(f"{where}: index_{number} must hold one quoted list")
    points = numbers(index.values[0], where)
    _increasing(points, where, f"index_{number}")
    return points


def check_template(template: Group, source: str = "") -> None:
    label = f"{template.kind} ({template.name})"
    count = len(variables(template))
    for number in range(1, count + 1):
        _index(template, number, label, source)
    extra = template.complex(f"index_{count + 1}")
    if extra is not None:
        raise LibertyError(f"{extra.where(source)}: {label}: index_{count + 1} with "
                           f"{count} variables")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def table(group: Group, known: dict, source: str = "") -> Table:
    """The table of a group holding values, checked against its indices."""
    template_name = group.name
    label = f"{group.kind} ({template_name})"
    where = f"{group.where(source)}: {label}"
    values = group.complexes("values")
    if len(values) != 1:
        raise LibertyError(f"{where}: values given {len(values)} times")
    if template_name is None:
        raise LibertyError(f"{where}: table names no template")

    if template_name == SCALAR:
        names, template = [], None
    else:
        template = known.get((template_kind(group.kind), template_name))
        if template is None:
            raise LibertyError(f"{where}: {template_kind(group.kind)} {template_name} is not "
                               f"defined in the library")
        names = variables(template)

    indices = []
    for number in range(1, len(names) + 1):
        points = _index(group, number, label, source)
        if points is None and template is not None:
            points = _index(template, number, f"{label} template", source)
        if points is None:
            raise LibertyError(f"{where}: no index_{number} in the table or its template")
        indices.append(points)
    extra = group.complex(f"index_{len(names) + 1}")
    if extra is not None:
        raise LibertyError(f"{extra.where(source)}: {label}: index_{len(names) + 1} with a "
                           f"{len(names)}-variable template")

    table_values = values[0]
    rows = [numbers(row, f"{table_values.where(source, number)}: {label}")
            for number, row in enumerate(table_values.values)]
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
        raise LibertyError(f"{table_values.where(source)}: {label}: values hold {len(rows)} "
                           f"rows, the indices call for {want_rows}")
    for number, row in enumerate(rows):
        if len(row) != want_length:
            last = f"index_{len(indices)}" if indices else "a scalar"
            raise LibertyError(f"{table_values.where(source, number)}: {label}: values row "
                               f"{number + 1} holds {len(row)} numbers, {last} calls for "
                               f"{want_length}")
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
    known = templates(library, source)
    for template in known.values():
        check_template(template, source)
    count = 0
    for group in table_groups(library):
        table(group, known, source)
        count += 1
    return count
