# ---------------------------------------------------------------------------
# merge.py  Merge, subset and digest check of per-cell files
# ---------------------------------------------------------------------------
from pathlib import Path

from .header import comment_digest, comment_settings, match_header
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


def subset(text: str, names, source: str = "<merged>") -> str:
    """The library with only the named cells, in the library's own order."""
    names = [names] if isinstance(names, str) else list(names)
    if not names:
        raise LibertyError(f"{source}: no cell named for the subset")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise LibertyError(f"{source}: cells named twice: {', '.join(repeated)}")
    header, cells = _split(parse(text, source), source)
    for name in names:
        count = sum(1 for group in cells if group.name == name)
        if count != 1:
            raise LibertyError(f"{source}: library {header.name} holds {count} cells named {name}")
    header.children += [group for group in cells if group.name in names]
    return write(header)


def check_digest(path, expected_digest: str, library: Group | None = None) -> None:
    digest = comment_digest(library if library is not None else parse_file(path))
    if digest != expected_digest:
        raise LibertyError(f"{path} was built with kit digest {digest}, "
                           f"the kit here gives {expected_digest}")


def check_settings(path, expected_settings: str, library: Group | None = None) -> None:
    """The file's values were made under the transient settings STEP/RELTOL given."""
    found = comment_settings(library if library is not None else parse_file(path))
    if found != expected_settings:
        raise LibertyError(f"{path} was characterised under transient settings {found}, "
                           f"the corner's are {expected_settings}")


def check_file(path, reference: Group, expected_digest: str, expected_settings: str) -> Group:
    """A per-cell file in canonical form, holding the cell it is named after,
    whose header matches reference, whose digest is the kit's and whose
    transient settings are the corner's."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    library = parse(text, str(path))
    if library.kind != "library":
        raise LibertyError(f"{path}: top group is {library.kind}, not library")
    names = [cell.name for cell in library.groups("cell")]
    if names != [path.stem]:
        raise LibertyError(f"{path}: holds cells {names or 'none'}, expected {path.stem} alone")
    if write(library) != text:
        raise LibertyError(f"{path}: not in the writer's canonical form; rewrite it with "
                           f"lutra lib write")
    match_header(library, reference, str(path))
    check_digest(path, expected_digest, library)
    check_settings(path, expected_settings, library)
    return library


def merge_checked(paths, reference: Group, expected_digest: str, expected_settings: str) -> str:
    """Merge per-cell files after matching each header and digest with the kit's
    and their transient settings with the corner's."""
    paths = [Path(path) for path in paths]
    if not paths:
        raise LibertyError("nothing to merge")
    for path in paths:
        check_file(path, reference, expected_digest, expected_settings)
    text = merge(paths)
    match_header(parse(text, "<merged>"), reference, "<merged>")
    return text
