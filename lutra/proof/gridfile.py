# ---------------------------------------------------------------------------
# gridfile.py  Own table grids of a corner and their refinement
# ---------------------------------------------------------------------------
import tomllib
from pathlib import Path

from lutra.characterise import grid
from lutra.proof import interval


class GridFileError(RuntimeError):
    pass


def _number(value: float, places: int = 4) -> str:
    return f"{value:.{places}f}".rstrip("0").rstrip(".")


def _numbers(values: list[float], places: int = 4) -> str:
    return "[" + ", ".join(_number(value, places) for value in values) + "]"


def _errors(values: list[float]) -> str:
    return "[" + ", ".join(f"{value:.2f}" for value in values) + "]"


# ---------------------------------------------------------------------------
# Refinement
# ---------------------------------------------------------------------------
def refined_grids(tables: list[tuple[str, bool, list, list, list]], run_name: str,
                  earlier: dict) -> tuple[dict, list[dict]]:
    """Every table's grid with the midpoints its pieces call for, by table key.

    tables holds (key, width, index_1, index_2, pieces) of each judged
    table. Tables of the earlier file that this run did not judge keep
    their entry, and each index is the union of the earlier one, the
    written one and the new points. A midpoint that stops (too close to a
    point, or an interval that an earlier halving did not shrink) is not
    added and comes back in the second list.
    """
    grids = {key: {"index_1": list(entry["index_1"]),
                   # a pulse width table has index_1 alone
                   "index_2": None if entry.get("index_2") is None else list(entry["index_2"]),
                   "added": [dict(item) for item in entry.get("added", [])],
                   "stopped": [dict(item) for item in entry.get("stopped", [])]}
             for key, entry in earlier.items()}
    stopped = []
    for key, width, index_1, index_2, pieces in tables:
        wanted = interval.splits(pieces)
        if not wanted[1] and not wanted[2] and key not in grids:
            continue
        entry = grids.setdefault(key, {"index_1": [], "index_2": None if width else [],
                                       "added": [], "stopped": []})
        entry["added"] = [item for item in entry["added"] if item["run"] != run_name]
        entry["stopped"] = [item for item in entry["stopped"] if item["run"] != run_name]
        axes = {1: sorted(set(entry["index_1"]) | set(index_1)),
                2: None if width else sorted(set(entry["index_2"]) | set(index_2))}
        item = {"run": run_name}
        for number in (1, 2):
            points, errors = [], []
            if axes[number] is None:
                continue
            spacing = interval.SPACING["load" if grid.places_of(key, number) == 5 else "time"]
            for point, error in sorted(wanted[number].items()):
                reason = interval.stop_reason(axes[number], point, error, entry["added"],
                                              number, spacing)
                if reason is not None:
                    stopped.append(dict(table=key, axis=number, point=point, error_ps=error,
                                        reason=reason))
                    entry["stopped"].append(dict(run=run_name, axis=number, point=point,
                                                 error_ps=round(error, 2), reason=reason))
                    continue
                points.append(point)
                errors.append(round(error, 2))
            axes[number] = sorted(set(axes[number]) | set(points))
            item[f"index_{number}"], item[f"error_{number}"] = points, errors
        entry["index_1"], entry["index_2"] = axes[1], axes[2]
        if item.get("index_1") or item.get("index_2"):
            entry["added"].append(item)
    for entry in grids.values():
        if not entry.get("stopped"):
            entry.pop("stopped", None)
    return grids, stopped


def seeded_grids(earlier: dict, source: str) -> dict:
    """Another corner's grids as a corner's starting grids.

    Each added point keeps its run, named with the corner that ran it,
    so that the corner's own study runs stay apart from the source's.
    """
    grids = {}
    for key, entry in earlier.items():
        added = []
        for item in entry.get("added", []):
            run = item["run"] if " " in item["run"] else f"{source} {item['run']}"
            added.append(dict(item, run=run))
        grids[key] = {"index_1": list(entry["index_1"]),
                      "index_2": None if entry.get("index_2") is None else list(entry["index_2"]),
                      "added": added}
    return grids


# ---------------------------------------------------------------------------
# File
# ---------------------------------------------------------------------------
def grid_text(corner: str, grids: dict, command: str) -> str:
    lines = [f"# generated by {command}; do not edit",
             f"# own table grids at {corner}, transitions in ns and loads in pF, with the study"
             f" runs that added points and the largest error in ps of the pieces each split", ""]
    for key in sorted(grids):
        entry = grids[key]
        places = grid.places_of(key, 2)
        lines.append(f'[table."{key}"]')
        lines.append(f"index_1 = {_numbers(entry['index_1'])}")
        if entry.get("index_2") is not None:
            lines.append(f"index_2 = {_numbers(entry['index_2'], places)}")
        lines.append("added = [")
        for added in entry.get("added", []):
            text = f'  {{run = "{added["run"]}", index_1 = {_numbers(added.get("index_1", []))}'
            if entry.get("index_2") is not None:
                text += f", index_2 = {_numbers(added.get('index_2', []), places)}"
            for number in (1, 2):
                if f"error_{number}" in added:
                    text += f", error_{number} = {_errors(added[f'error_{number}'])}"
            lines.append(text + "},")
        lines.append("]")
        if entry.get("stopped"):
            # a table whose refinement stopped stays out of the written library
            lines.append("stopped = [")
            for item in entry["stopped"]:
                places_here = places if item["axis"] == 2 else 4
                lines.append(f'  {{run = "{item["run"]}", axis = {item["axis"]}, point ='
                             f' {_number(item["point"], places_here)}, error_ps ='
                             f' {item["error_ps"]:.2f}, reason = "{item["reason"]}"}},')
            lines.append("]")
        lines.append("")
    return "\n".join(lines)


def read_grid_file(path: Path) -> dict:
    if not Path(path).is_file():
        return {}
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle).get("table", {})
    except tomllib.TOMLDecodeError as error:
        raise GridFileError(f"{path}: {error}") from None
