# ---------------------------------------------------------------------------
# writer.py  Canonical Liberty text from a tree
# ---------------------------------------------------------------------------
from .tree import Attribute, Complex, Group, LibertyError

INDENT = "  "


def _lines(group: Group, depth: int, out: list[str]) -> None:
    pad = INDENT * depth
    out.append(f"{pad}{group.kind} ({', '.join(group.args)}) {{")
    inner = pad + INDENT
    for child in group.children:
        if isinstance(child, Group):
            _lines(child, depth + 1, out)
        elif isinstance(child, Attribute):
            out.append(f"{inner}{child.name} : {child.value};")
        elif isinstance(child, Complex):
            if child.name == "values" and child.values:
                rows = [f"{inner}{INDENT}{value}, \\" for value in child.values]
                rows[-1] = rows[-1][:-3] + " \\"
                out.append(f"{inner}values ( \\")
                out.extend(rows)
                out.append(f"{inner});")
            else:
                out.append(f"{inner}{child.name} ({', '.join(child.values)});")
        else:
            raise LibertyError(f"cannot write {type(child).__name__} in {group.kind}")
    out.append(f"{pad}}}")


def write(group: Group) -> str:
    out: list[str] = []
    _lines(group, 0, out)
    return "\n".join(out) + "\n"
