# ---------------------------------------------------------------------------
# merge.py  Merge, subset and digest check of per-cell files
# ---------------------------------------------------------------------------
from pathlib import Path

from .header import comment_digest
from .parser import parse, parse_file
from .tree import Group, LibertyError
from .writer import write


def _split(library: Group, source) -> tuple[Group, list[Group]]:
    if library.kind != "library":
        raise LibertyError(f"{source}: top group is {library.kind}, not library")
    header = Group(library.kind, list(library.args),
                   [child for child in library.children
                    if not (isinstance(child, Group) and child.kind == "cell")])
    return header, library.groups("cell")


def _first_difference(first: str, other: str) -> str:
    first_lines, other_lines = first.splitlines(), other.splitlines()
    for number, (a, b) in enumerate(zip(first_lines, other_lines), 1):
        if a != b:
            return f"header line {number}: {a.strip()!r} against {b.strip()!r}"
    number = min(len(first_lines), len(other_lines)) + 1
    return f"header line {number}: one header ends before the other"


def merge(paths) -> str:
    paths = [Path(path) for path in paths]
    if not paths:
        raise LibertyError("nothing to merge")
    header_text, cells, origin = None, [], {}
    for path in paths:
        header, found = _split(parse_file(path), path)
        text = write(header)
        if header_text is None:
            header_text, merged = text, header
        elif text != header_text:
            raise LibertyError(f"{path} and {paths[0]} differ in "
                               f"{_first_difference(header_text, text)}")
        for cell in found:
            if cell.name in origin:
                raise LibertyError(f"cell {cell.name} in both {origin[cell.name]} and {path}")
            origin[cell.name] = path
            cells.append(cell)
    merged.children += cells
    return write(merged)


def subset(text: str, cell: str) -> str:
    header, cells = _split(parse(text), "<merged>")
    chosen = [group for group in cells if group.name == cell]
    if len(chosen) != 1:
        raise LibertyError(f"library {header.name} holds {len(chosen)} cells named {cell}")
    header.children += chosen
    return write(header)


def check_digest(path, expected_digest: str) -> None:
    digest = comment_digest(parse_file(path))
    if digest != expected_digest:
        raise LibertyError(f"{path} was built with kit digest {digest}, "
                           f"the kit here gives {expected_digest}")
