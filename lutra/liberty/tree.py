# ---------------------------------------------------------------------------
# tree.py  Liberty groups and attributes
# ---------------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field


TIME_PLACES        = 4     # ns, 0.1 ps
CAPACITANCE_PLACES = 5     # pF, 0.01 fF


class LibertyError(ValueError):
    pass


def fixed(value, places: int) -> str:
    """Decimal text at a fixed number of places, without a negative zero."""
    value = float(value)
    if not math.isfinite(value):
        raise LibertyError(f"value {value} cannot be written")
    text = f"{value:.{places}f}"
    return text[1:] if text.startswith("-") and not text.strip("-0.") else text


def number_list(values, places: int) -> str:
    return quote(", ".join(fixed(value, places) for value in values))


def axis_text(points, places: int, what: str) -> str:
    """An index as text, refusing an axis that is short or not increasing."""
    points = [float(point) for point in points]
    if len(points) < 2 or any(b <= a for a, b in zip(points, points[1:])):
        raise LibertyError(f"{what} must hold two or more increasing points, got {points}")
    return number_list(points, places)


def unquote(text: str) -> str:
    if len(text) >= 2 and text[0] == '"' and text[-1] == '"':
        return text[1:-1]
    return text


def quote(text: str) -> str:
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


@dataclass
class Attribute:
    name: str
    value: str


@dataclass
class Complex:
    name: str
    values: list[str]
    line: int | None = field(default=None, compare=False, repr=False)
    column: int | None = field(default=None, compare=False, repr=False)
    positions: list = field(default_factory=list, compare=False, repr=False)

    def where(self, source: str = "", value: int = -1) -> str:
        """source:line:column of the attribute, or of one of its values."""
        if 0 <= value < len(self.positions):
            return f"{source or '<text>'}:{self.positions[value][0]}:{self.positions[value][1]}"
        if self.line is None:
            return source or "<tree>"
        return f"{source or '<text>'}:{self.line}:{self.column}"


@dataclass
class Group:
    kind: str
    args: list[str] = field(default_factory=list)
    children: list = field(default_factory=list)
    line: int | None = field(default=None, compare=False, repr=False)
    column: int | None = field(default=None, compare=False, repr=False)

    # -----------------------------------------------------------------------
    # Lookup
    # -----------------------------------------------------------------------
    @property
    def name(self) -> str | None:
        return unquote(self.args[0]) if self.args else None

    def where(self, source: str = "") -> str:
        """source:line:column of the group, where the parser recorded it."""
        if self.line is None:
            return source or "<tree>"
        return f"{source or '<text>'}:{self.line}:{self.column}"

    def groups(self, kind: str | None = None) -> list[Group]:
        return [child for child in self.children
                if isinstance(child, Group) and (kind is None or child.kind == kind)]

    def find(self, kind: str, arg: str | None = None) -> Group | None:
        for group in self.groups(kind):
            if arg is None or group.name == arg:
                return group
        return None

    def attribute(self, name: str) -> Attribute | None:
        for child in self.children:
            if isinstance(child, Attribute) and child.name == name:
                return child
        return None

    def attr(self, name: str) -> str | None:
        found = self.attribute(name)
        return None if found is None else unquote(found.value)

    def complex(self, name: str) -> Complex | None:
        for child in self.children:
            if isinstance(child, Complex) and child.name == name:
                return child
        return None

    def complexes(self, name: str) -> list[Complex]:
        return [child for child in self.children
                if isinstance(child, Complex) and child.name == name]

    # -----------------------------------------------------------------------
    # Editing
    # -----------------------------------------------------------------------
    def set_attr(self, name: str, value: str) -> None:
        """Replace the first attribute of this name, or append one."""
        found = self.attribute(name)
        if found is None:
            self.children.append(Attribute(name, value))
        else:
            found.value = value

    def set_complex(self, name: str, values: list[str]) -> None:
        found = self.complex(name)
        if found is None:
            self.children.append(Complex(name, list(values)))
        else:
            found.values = list(values)

    def remove(self, predicate) -> int:
        kept = [child for child in self.children if not predicate(child)]
        removed = len(self.children) - len(kept)
        self.children = kept
        return removed

    def remove_groups(self, kind: str) -> int:
        return self.remove(lambda child: isinstance(child, Group) and child.kind == kind)

    def insert_after(self, name: str, child) -> None:
        """Insert after the last child called name, or append."""
        index = len(self.children)
        for position, existing in enumerate(self.children):
            if getattr(existing, "name", None) == name and not isinstance(existing, Group):
                index = position + 1
        self.children.insert(index, child)
