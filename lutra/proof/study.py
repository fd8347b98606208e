# ---------------------------------------------------------------------------
# study.py  Interpolation study and grid refinement
# ---------------------------------------------------------------------------
import json
import time
import tomllib
from pathlib import Path

from lutra import arcs, cells
from lutra.characterise import base, grid, schedule, worker
from lutra.liberty import LibertyError, parser, tables
from lutra.proof import lookup

STUDY = "study"


class StudyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Tables of a written file
# ---------------------------------------------------------------------------
def written_tables(path: Path, cell_name: str) -> list[dict]:
    """Every constraint table of a per-cell file, with its own grid."""
    try:
        library = parser.parse_file(path)
    except (LibertyError, OSError) as error:
        raise StudyError(f"{path}: {error}") from None
    known = tables.templates(library, str(path))
    cell = cells.load(cell_name)
    group = library.find("cell", cell_name)
    if group is None:
        raise StudyError(f"{path} holds no cell {cell_name}")
    found = []
    for constraint in cell.constraints:
        pin = group.find("pin", constraint.pin)
        if pin is None:
            raise StudyError(f"{path}: {cell_name} has no pin {constraint.pin}")
        inactive = cell.async_inactive()
        asserted = 1 - inactive[constraint.pin] if constraint.pin in inactive else None
        for timing in pin.groups("timing"):
            timing_type = timing.attr("timing_type")
            if timing_type not in constraint.checks or \
                    timing.attr("related_pin") != constraint.related_pin or \
                    (timing.attr("when") or "") != constraint.when:
                continue
            for name, edge in arcs.table_edges(timing_type, asserted).items():
                table_group = timing.find(name)
                if table_group is None:
                    continue
                table = tables.table(table_group, known, str(path))
                if table.variables != [lookup.RELATED, lookup.CONSTRAINED]:
                    raise StudyError(f"{table.where}: variables {table.variables}")
                found.append(dict(cell=cell_name, pin=constraint.pin,
                                  related_pin=constraint.related_pin, timing_type=timing_type,
                                  table=name, edge=edge, cls=constraint.cls,
                                  when=constraint.when,
                                  sides=cell.side_states(constraint), index_1=table.axis(1),
                                  index_2=table.axis(2), values=table.values()))
    return found


# ---------------------------------------------------------------------------
# Oversampled points
# ---------------------------------------------------------------------------
def midpoints(axis: list[float]) -> list[float]:
    """Interval midpoints at the 0.1 ps resolution of the written index."""
    return [round((a + b) / 2, 4) for a, b in zip(axis, axis[1:])]


def key_of(table: dict) -> str:
    return grid.table_key(table["cell"], table["pin"], table["timing_type"], table["table"],
                          table.get("when", ""))


def oversampled(index_1: list[float], index_2: list[float]) -> list[tuple]:
    """Off-grid points of the grid with every interval halved in both axes.

    Each is (related, constrained, kind): kind is axis_1 or axis_2 where
    only that axis is off the grid, and centre where both are.
    """
    mids_1, mids_2 = midpoints(index_1), midpoints(index_2)
    points = []
    for x in sorted(index_1 + mids_1):
        for y in sorted(index_2 + mids_2):
            off_1, off_2 = x in mids_1, y in mids_2
            if off_1 and off_2:
                points.append((x, y, "centre"))
            elif off_1:
                points.append((x, y, "axis_1"))
            elif off_2:
                points.append((x, y, "axis_2"))
    return points


def point_key(table: dict, related: float, constrained: float) -> str:
    return f"{key_of(table)}@{related:.6f},{constrained:.6f}"


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def study_jobs(found: list[dict], done: dict) -> list[dict]:
    jobs = []
    for table in found:
        for related, constrained, kind in oversampled(table["index_1"], table["index_2"]):
            key = point_key(table, related, constrained)
            if key in done:
                continue
            # a table on a new grid starts from the file it was refined from
            before = table.get("before") or (table["index_1"], table["index_2"], table["values"])
            prediction = lookup.interpolate(*before, related, constrained)
            for side_index, side in enumerate(table["sides"]):
                jobs.append(dict(cell=table["cell"], pin=table["pin"],
                                 timing_type=table["timing_type"], table=table["table"],
                                 when=table.get("when", ""),
                                 edge=table["edge"], side=side, side_index=side_index,
                                 related_slew=related, constrained_slew=constrained,
                                 prediction=prediction, key=key, kind=kind))
    return jobs


def load_run(build: Path, corner: str, name: str) -> dict:
    path = Path(build) / STUDY / corner / f"{name}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read study run {path}: {error}") from None


def measured(run: dict) -> dict:
    """Largest value over side states per point; None where a search failed."""
    values = {}
    for result in run["results"]:
        key = result["key"]
        if "error" in result or not result.get("good"):
            values[key] = None
            continue
        if key in values and values[key] is None:
            continue
        values[key] = max(values.get(key, result["value"]), result["value"])
    return values


def run_study(ctx, found: list[dict], name: str, reuse: list[str] = (), jobs=None,
              search_kind: str = worker.SEARCHES[0]) -> dict:
    """Run the study, or read it back when a run of that name has finished."""
    path = Path(ctx.build) / STUDY / ctx.corner / f"{name}.json"
    if path.is_file():
        return load_run(Path(ctx.build), ctx.corner, name)
    done = {}
    for earlier in reuse:
        done.update({k: v for k, v in measured(load_run(Path(ctx.build), ctx.corner,
                                                          earlier)).items() if v is not None})
    searches = [dict(job, search=search_kind) for job in study_jobs(found, done)]
    started, wall = base.cpu_seconds(), time.time()
    results = schedule.run_searches(ctx, searches, jobs=jobs, label=name) if searches else []
    run = {"name": name, "corner": ctx.corner, "search": search_kind,
           "reused": list(reuse), "done": done,
           "results": results, "searches": len(results),
           "simulations": sum(r.get("simulations", 0) for r in results),
           "cpu": sum(r.get("cpu", 0.0) for r in results),
           "parent_cpu": base.cpu_seconds() - started, "wall": time.time() - wall,
           "workers": jobs or base.workers()}
    base.write_atomic(path, json.dumps(run, indent=1))
    return run


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------
def judge(found: list[dict], run: dict, to_ps: float) -> list[dict]:
    """One row per table and off-grid point: table value against the bisection."""
    values = dict(run.get("done", {}))
    values.update(measured(run))
    rows = []
    for table in found:
        for related, constrained, kind in oversampled(table["index_1"], table["index_2"]):
            key = point_key(table, related, constrained)
            if key not in values:
                raise StudyError(f"{key} was not simulated in run {run['name']}")
            simulated = values[key]
            interpolated = lookup.interpolate(table["index_1"], table["index_2"],
                                              table["values"], related, constrained)
            row = dict(table=key_of(table),
                       related=related, constrained=constrained, kind=kind,
                       table_ps=interpolated * to_ps, simulated_ps=None, error_ps=None,
                       bound_ps=None, meets=False)
            if simulated is not None:
                row.update(simulated_ps=simulated * to_ps,
                           error_ps=(interpolated - simulated) * to_ps,
                           bound_ps=lookup.bound_ps(simulated * to_ps),
                           meets=lookup.within(interpolated * to_ps, simulated * to_ps))
            rows.append(row)
    return rows


def refinement(table: dict, rows: list[dict]) -> tuple[list[float], list[float]]:
    """Midpoints to add to index_1 and index_2 of one table.

    A measured miss off the grid in one axis splits that axis's interval,
    and one at a centre splits both. A point whose search failed adds
    nothing, since a grid point there would fail the same way.
    """
    key = key_of(table)
    misses = [row for row in rows if row["table"] == key and not row["meets"]
              and row["error_ps"] is not None]
    add_1, add_2 = set(), set()
    for row in misses:
        if row["kind"] in ("axis_1", "centre"):
            add_1.add(row["related"])
        if row["kind"] in ("axis_2", "centre"):
            add_2.add(row["constrained"])
    return sorted(add_1), sorted(add_2)


# ---------------------------------------------------------------------------
# Grid file
# ---------------------------------------------------------------------------
def _number(value: float) -> str:
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _numbers(values: list[float]) -> str:
    return "[" + ", ".join(_number(value) for value in values) + "]"


def refined_grids(found: list[dict], rows: list[dict], run_name: str,
                  earlier: dict) -> dict:
    """Every table's grid with the midpoints that missed, by table key.

    Tables of the earlier file that this run did not judge keep their
    entry, and each index is the union of the earlier one, the written
    one and the new points.
    """
    grids = {key: {"index_1": list(entry["index_1"]), "index_2": list(entry["index_2"]),
                   "added": [dict(item) for item in entry.get("added", [])]}
             for key, entry in earlier.items()}
    for table in found:
        key = key_of(table)
        add_1, add_2 = refinement(table, rows)
        if not add_1 and not add_2 and key not in grids:
            continue
        entry = grids.setdefault(key, {"index_1": [], "index_2": [], "added": []})
        entry["index_1"] = sorted(set(entry["index_1"]) | set(table["index_1"]) | set(add_1))
        entry["index_2"] = sorted(set(entry["index_2"]) | set(table["index_2"]) | set(add_2))
        entry["added"] = [item for item in entry["added"] if item["run"] != run_name]
        if add_1 or add_2:
            entry["added"].append({"run": run_name, "index_1": add_1, "index_2": add_2})
    return grids


def grid_text(corner: str, grids: dict, command: str) -> str:
    lines = [f"# generated by {command}; do not edit",
             f"# own constraint grids at {corner}, ns, with the study runs that added points",
             ""]
    for key in sorted(grids):
        entry = grids[key]
        lines.append(f'[table."{key}"]')
        lines.append(f"index_1 = {_numbers(entry['index_1'])}")
        lines.append(f"index_2 = {_numbers(entry['index_2'])}")
        lines.append("added = [")
        for added in entry.get("added", []):
            lines.append(f'  {{run = "{added["run"]}", index_1 = {_numbers(added["index_1"])},'
                         f' index_2 = {_numbers(added["index_2"])}}},')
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
        raise StudyError(f"{path}: {error}") from None


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report_text(run: dict, found: list[dict], rows: list[dict], command: str,
                source: str) -> str:
    misses = [row for row in rows if not row["meets"]]
    # runs before the interpolating search have no search field and were bisections
    kind = run.get("search", "bisection")
    if kind == "bisection":
        verb, noun, value, unit = "bisected", "bisection", "bisected value", "ngspice runs"
    else:
        verb, noun, value, unit = (f"searched ({kind})", "direct search", "searched value",
                                   "simulations")
    lines = [f"<!-- generated by {command}; do not edit -->",
             f"# Interpolation study {run['name']}, {run['corner']}", "",
             f"Run {run['name']} {verb} every off-grid point of each constraint table in"
             f" {source} with every interval halved in both axes, the last interval included,"
             f" and compared the {noun} with bilinear interpolation of the written table."
             f" The bound is {lookup.UNSEEN_PS:g} ps or {lookup.UNSEEN_FRACTION:.0%} of the"
             f" {value}, whichever is larger.", ""]

    lines += ["## 1 Cost", "", "The cost of the run is given below. Points measured by an"
              " earlier run at the same slews are read from it and cost nothing here.", "",
              "| Figure | Value |", "|---|---|",
              f"| searches | {run['searches']} |",
              f"| off-grid points judged | {len(rows)} |",
              f"| of these, read from {', '.join(run['reused']) or 'no earlier run'} |"
              f" {len(rows) - len({result['key'] for result in run['results']})} |",
              f"| {unit} | {run['simulations']} |",
              f"| CPU time of the searches | {run['cpu'] / 60:.1f} min |",
              f"| wall time | {run['wall'] / 60:.1f} min on {run['workers']} workers |", ""]
    if run["searches"]:
        lines += [f"That is {run['simulations'] / run['searches']:.1f} {unit} and"
                  f" {run['cpu'] / run['searches']:.1f} CPU seconds per search.", ""]

    lines += ["## 2 Tables", "", "Each table's worst point is the one whose error takes the"
              f" largest share of its bound. Errors are table minus {noun}.", "",
              "| Table | Grid | Points | Outside | Worst error (ps) | Bound (ps) | At (ns) |",
              "|---|---|---|---|---|---|---|"]
    for table in found:
        key = key_of(table)
        mine = [row for row in rows if row["table"] == key]
        measured_rows = [row for row in mine if row["error_ps"] is not None]
        outside = sum(not row["meets"] for row in mine)
        grid = f"{len(table['index_1'])} by {len(table['index_2'])}"
        if measured_rows:
            top = max(measured_rows, key=lambda row: abs(row["error_ps"]) / row["bound_ps"])
            worst_text = (f"{top['error_ps']:+.2f} | {top['bound_ps']:.2f} |"
                          f" {top['related']:g}, {top['constrained']:g}")
        else:
            worst_text = "none measured | | "
        lines.append(f"| {key} | {grid} | {len(mine)} | {outside} | {worst_text} |")
    lines.append("")

    lines += ["## 3 Points outside the bound", ""]
    if not misses:
        lines += ["Every off-grid point meets the bound.", ""]
    else:
        lines += [f"{len(misses)} points miss the bound. A point whose search failed has no"
                  f" error.", "",
                  "| Table | Related (ns) | Constrained (ns) | Off the grid in | Table (ps) |"
                  f" {noun.capitalize()} (ps) | Error (ps) | Bound (ps) |",
                  "|---|---|---|---|---|---|---|---|"]
        for row in misses:
            simulated = "failed" if row["simulated_ps"] is None else f"{row['simulated_ps']:.2f}"
            error = "" if row["error_ps"] is None else f"{row['error_ps']:+.2f}"
            bound = "" if row["bound_ps"] is None else f"{row['bound_ps']:.2f}"
            lines.append(f"| {row['table']} | {row['related']:g} | {row['constrained']:g} |"
                         f" {row['kind'].replace('_', ' ')} | {row['table_ps']:.2f} |"
                         f" {simulated} | {error} | {bound} |")
        lines.append("")
    return "\n".join(lines)


def on_grids(found: list[dict], grids: dict) -> list[dict]:
    """The tables on their grids of the grid file, predicted from the written ones."""
    out = []
    for table in found:
        axes = grids.get(key_of(table))
        if axes is None:
            out.append(table)
            continue
        out.append(dict(table, index_1=list(axes[0]), index_2=list(axes[1]), values=None,
                        before=(table["index_1"], table["index_2"], table["values"])))
    return out
