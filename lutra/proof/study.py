# ---------------------------------------------------------------------------
# study.py  Interpolation study and grid refinement
# ---------------------------------------------------------------------------
import json
import time
from pathlib import Path

from lutra import arcs, cells, delays, pulse
from lutra.characterise import base, grid, schedule, worker
from lutra.characterise.records import ceil_resolution
from lutra.liberty import LibertyError, parser, tables
from lutra.proof import interval, lookup

STUDY = "study"

# table groups the study judges, each with its own direct runs
GROUPS = ("constraint", "pulse", "delay")

# axes of a delay or slew table
DELAY_SLEW = "input_net_transition"
DELAY_LOAD = "total_output_net_capacitance"


class StudyError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Tables of a written file
# ---------------------------------------------------------------------------
def _library(path: Path, cell_name: str):
    try:
        library = parser.parse_file(path)
    except (LibertyError, OSError) as error:
        raise StudyError(f"{path}: {error}") from None
    group = library.find("cell", cell_name)
    if group is None:
        raise StudyError(f"{path} holds no cell {cell_name}")
    return library, tables.templates(library, str(path)), group


def written_tables(path: Path, cell_name: str, kind: str = "constraint") -> list[dict]:
    """Every table of one group kind of a per-cell file, with its own grid.

    kind is constraint, pulse (min_pulse_width, one axis, the second
    index a placeholder) or delay (delay and slew tables by input
    transition and load).
    """
    if kind not in GROUPS:
        raise StudyError(f"unknown table group {kind!r}, not one of {GROUPS}")
    library, known, group = _library(path, cell_name)
    cell = cells.load(cell_name)
    if kind == "pulse":
        return _pulse_tables(path, known, group, cell)
    if kind == "delay":
        return _delay_tables(path, known, group, cell)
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
                found.append(dict(group="constraint", cell=cell_name, pin=constraint.pin,
                                  related_pin=constraint.related_pin, timing_type=timing_type,
                                  table=name, edge=edge, cls=constraint.cls,
                                  when=constraint.when,
                                  sides=cell.side_states(constraint), index_1=table.axis(1),
                                  index_2=table.axis(2), values=table.values()))
    return found


def _pulse_tables(path, known, group, cell) -> list[dict]:
    found = []
    for entry in cell.pulses:
        pin = group.find("pin", entry.pin)
        timings = [] if pin is None else [t for t in pin.groups("timing")
                                          if t.attr("timing_type") == pulse.MIN_PULSE_WIDTH]
        if len(timings) != 1:
            raise StudyError(f"{path}: {cell.name}/{entry.pin} holds {len(timings)}"
                             f" {pulse.MIN_PULSE_WIDTH} groups")
        for level in entry.levels:
            name = cells.PULSE_TABLES[level]
            table_group = timings[0].find(name)
            if table_group is None:
                raise StudyError(f"{path}: {cell.name}/{entry.pin} has no {name} of"
                                 f" {pulse.MIN_PULSE_WIDTH}")
            table = tables.table(table_group, known, str(path))
            if table.variables != [lookup.CONSTRAINED]:
                raise StudyError(f"{table.where}: variables {table.variables}")
            found.append(dict(group="pulse", cell=cell.name, pin=entry.pin,
                              related_pin=entry.pin, timing_type=pulse.MIN_PULSE_WIDTH,
                              table=name, level=level, cls="pulse", when="",
                              sides=cell.pulse_side_states(entry.pin, level),
                              index_1=table.axis(1), index_2=list(grid.PULSE_AXIS),
                              values=[[value] for value in table.values()[0]]))
    return found


def _delay_tables(path, known, group, cell) -> list[dict]:
    found = []
    for arc in cell.delays:
        pin = group.find("pin", arc.pin)
        timings = [] if pin is None else [
            t for t in pin.groups("timing") if t.attr("related_pin") == arc.related_pin
            and t.attr("timing_type") == arc.timing_type and (t.attr("when") or "") == arc.when]
        if len(timings) != 1:
            raise StudyError(f"{path}: {cell.name}/{arc.pin} holds {len(timings)}"
                             f" {arc.timing_type} groups from {arc.related_pin}")
        for name in grid.delay_tables_of(arc.timing_type):
            table_group = timings[0].find(name)
            if table_group is None:
                raise StudyError(f"{path}: {cell.name}/{arc.pin} {arc.timing_type} from"
                                 f" {arc.related_pin} has no {name}")
            table = tables.table(table_group, known, str(path))
            if table.variables != [DELAY_SLEW, DELAY_LOAD]:
                raise StudyError(f"{table.where}: variables {table.variables}")
            found.append(dict(group="delay", cell=cell.name, pin=arc.pin,
                              related_pin=arc.related_pin, timing_type=arc.timing_type,
                              table=name, when=arc.when, cls="delay",
                              source="clock" if arc.related_pin == cell.clock
                              else arc.related_pin,
                              direction="rise" if name in ("cell_rise", "rise_transition")
                              else "fall", measure="delay" if name.startswith("cell_")
                              else "transition",
                              index_1=table.axis(1), index_2=table.axis(2),
                              values=table.values()))
    return found


# ---------------------------------------------------------------------------
# Oversampled points
# ---------------------------------------------------------------------------
midpoints = interval.midpoints


def key_of(table: dict) -> str:
    if table.get("group") == "delay":
        return grid.delay_key(table["cell"], table["pin"], table["related_pin"],
                              table["timing_type"], table["table"], table.get("when", ""))
    return grid.table_key(table["cell"], table["pin"], table["timing_type"], table["table"],
                          table.get("when", ""))


def oversampled(index_1: list[float], index_2: list[float], places_2: int) -> list[tuple]:
    """Off-grid points of the grid with every interval halved in both axes.

    Each is (related, constrained, kind): kind is axis_1 or axis_2 where
    only that axis is off the grid, and centre where both are. A second
    axis of one point, the placeholder of a pulse width table, adds no
    midpoint.
    """
    mids_1, mids_2 = midpoints(index_1), midpoints(index_2, places_2)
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


def places_2(table: dict) -> int:
    """Places of the second index: loads have their own resolution."""
    return 5 if table.get("group") == "delay" else 4


def table_points(table: dict) -> list[tuple]:
    """The oversampled points of one table, and the quarter points chosen for it."""
    points = oversampled(table["index_1"], table["index_2"], places_2(table))
    return points + [(x, y, kind) for x, y, kind, *_ in table.get("quarters", ())]


def point_key(table: dict, related: float, constrained: float) -> str:
    return f"{key_of(table)}@{related:.6f},{constrained:.6f}"


def kind_of(found: list[dict]) -> str:
    """The one group kind of a study's tables."""
    kinds = {table.get("group", "constraint") for table in found}
    if len(kinds) != 1:
        raise StudyError(f"a study run judges one group kind, not {sorted(kinds)}")
    return kinds.pop()


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------
def study_jobs(found: list[dict], done: dict) -> list[dict]:
    """One search per off-grid point and side state of constraint or pulse tables."""
    jobs = []
    for table in found:
        for related, constrained, kind in table_points(table):
            key = point_key(table, related, constrained)
            if key in done:
                continue
            # a table on a new grid starts from the file it was refined from
            before = table.get("before") or (table["index_1"], table["index_2"], table["values"])
            prediction = lookup.interpolate(*before, related, constrained)
            width = table.get("group") == "pulse"
            for side_index, side in enumerate(table["sides"]):
                job = dict(cell=table["cell"], pin=table["pin"],
                           timing_type=table["timing_type"], table=table["table"],
                           when=table.get("when", ""), side=side, side_index=side_index,
                           related_slew=related,
                           # a pulse has one transition, its pin's own
                           constrained_slew=related if width else constrained,
                           prediction=prediction, key=key, kind=kind)
                if width:
                    job.update(level=table["level"], cls="pulse")
                else:
                    job.update(edge=table["edge"])
                jobs.append(job)
    return jobs


def delay_jobs(found: list[dict], done: dict) -> list[dict]:
    """One delay simulation per output, off-grid point and side state.

    One simulation gives every table of its output, so a point runs once
    for all of them, and it is left out only where every table of the
    output that needs it has it from an earlier run.
    """
    needed = {}
    for table in found:
        for related, constrained, _ in table_points(table):
            if point_key(table, related, constrained) in done:
                continue
            needed.setdefault((table["cell"], table["pin"]), set()).add((related, constrained))
    jobs = []
    for (cell_name, output), points in sorted(needed.items()):
        cell = cells.load(cell_name)
        for slew, load in sorted(points):
            for side_index, side in enumerate(delays.delay_side_states(cell)):
                jobs.append(dict(cell=cell_name, output=output, slew=slew, load=load,
                                 side=side, side_index=side_index, asynchronous=True))
    return jobs


def settings_of(ctx) -> dict:
    return {"max_step": ctx.settings.max_step, "reltol": ctx.settings.reltol}


def same_settings(run: dict, ctx) -> dict:
    """A run read back or reused must have searched under the corner's settings."""
    if run.get("settings") != settings_of(ctx):
        raise StudyError(f"study run {run.get('name')} searched under settings"
                         f" {run.get('settings', 'not recorded')}, not the corner's"
                         f" {settings_of(ctx)}")
    return run


def load_run(build: Path, corner: str, name: str) -> dict:
    path = Path(build) / STUDY / corner / f"{name}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read study run {path}: {error}") from None


def measured(run: dict, found: list[dict] | None = None) -> dict:
    """Largest value over side states per point; None where a run failed.

    Searches carry their point's key. Delay simulations are read into
    the points of the delay tables in found.
    """
    if run.get("group") == "delay":
        return delay_values(found or [], run["results"])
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


def studied(found: list[dict], run: dict) -> list[dict]:
    """The tables of found that the run searched or read any point of.

    A table written after the run, such as a group that the run's files
    left out, has no point in it and is not judged.
    """
    keys = set(run.get("done", {})) | set(measured(run, found))
    tables = {key.split("@")[0] for key in keys}
    return [table for table in found if key_of(table) in tables]


def delay_values(found: list[dict], results: list[dict]) -> dict:
    """Each delay table's value at each simulated point, the largest over side states.

    A point at which a simulation of the output failed, or at which no
    side state gave the table a value, is None.
    """
    failed = {(r["cell"], r["output"], r["slew"], r["load"]) for r in results if "error" in r}
    collected = {}
    for table in found:
        for result in results:
            if (result["cell"], result["output"]) != (table["cell"], table["pin"]):
                continue
            bucket = collected.setdefault(point_key(table, result["slew"], result["load"]), [])
            if (result["cell"], result["output"], result["slew"], result["load"]) in failed:
                bucket.append(None)
                continue
            # a side state under which the arc does not switch adds nothing
            bucket += [item[table["measure"]] for item in result["found"]
                       if item["arc"] == table["source"]
                       and item["direction"] == table["direction"]]
    return {key: None if not bucket or None in bucket else max(bucket)
            for key, bucket in collected.items()}


def run_study(ctx, found: list[dict], name: str, reuse: list[str] = (), jobs=None,
              search_kind: str = worker.SEARCHES[0], only: str | None = None,
              value_only: bool = True, ahead: bool = False) -> dict:
    """Run the study, or read it back when a run of that name has finished.

    only: the pattern that chose the tables, kept so that refine reads the
    same ones. value_only: each interpolating search stops at the pushout
    value, which the whole search returns too; its pass-fail bracket and
    checks decide whether a written value stands, which a midpoint is not.
    """
    path = Path(ctx.build) / STUDY / ctx.corner / f"{name}.json"
    if path.is_file():
        return same_settings(load_run(Path(ctx.build), ctx.corner, name), ctx)
    group = kind_of(found)
    done = {}
    for earlier in reuse:
        older = same_settings(load_run(Path(ctx.build), ctx.corner, earlier), ctx)
        done.update({k: v for k, v in measured(older, found).items() if v is not None})
    started, wall = base.cpu_seconds(), time.time()
    if group == "delay":
        pending = delay_jobs(found, done)
        results = schedule.run_jobs(ctx, "delay", pending, jobs=jobs, label=name) \
            if pending else []
        search_kind = "direct simulation"
    else:
        value_only = value_only and search_kind == "interpolation"
        pending = [dict(job, search=search_kind, value_only=value_only)
                   for job in study_jobs(found, done)]
        results = schedule.run_searches(ctx, pending, jobs=jobs, label=name) if pending else []
    run = {"name": name, "corner": ctx.corner, "group": group, "search": search_kind,
           # a run ahead of the files has no values to choose quarter points on
           "quarters": None if ahead else {
               key_of(table): [list(point) for point in table["quarters"]]
               for table in found if table.get("quarters")},
           "value_only": group != "delay" and value_only,
           "settings": settings_of(ctx),
           "only": only, "reused": list(reuse), "done": done,
           "results": results, "searches": len(results),
           "simulations": sum(r.get("simulations", 0) for r in results),
           "cpu": sum(r.get("cpu", 0.0) for r in results),
           "parent_cpu": base.cpu_seconds() - started, "wall": time.time() - wall,
           "workers": jobs or base.workers()}
    base.write_atomic(path, json.dumps(run, indent=1))
    return run


# ---------------------------------------------------------------------------
# Quarter points
# ---------------------------------------------------------------------------
def load_record(build: Path, corner: str, cell_name: str) -> dict:
    path = Path(build) / "results" / corner / f"{cell_name}.json"
    try:
        return json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise StudyError(f"cannot read the characterisation record {path}: {error}") from None


def grid_sides(record: dict, table: dict) -> dict:
    """The side state of the largest value at each grid point of a table.

    The record must be of the file studied: its largest value over side
    states at every grid point, at the written resolution, is the table's.
    """
    best = {}
    if table.get("group") == "delay":
        for point in record["stats"].get("delay_points", []):
            if point["output"] != table["pin"]:
                continue
            for item in point["found"]:
                if item["arc"] == table["source"] and item["direction"] == table["direction"]:
                    at = (round(point["slew"], 6), round(point["load"], 6))
                    best.setdefault(at, []).append((item[table["measure"]], point["side_index"]))
        written = lambda value: round(value, 4)  # noqa: E731
    else:
        for point in record["stats"]["points"]:
            if (point["pin"], point["timing_type"], point["table"], point.get("when", "")) != \
                    (table["pin"], table["timing_type"], table["table"], table.get("when", "")):
                continue
            second = 0.0 if table.get("group") == "pulse" else point["constrained_slew"]
            at = (round(point["related_slew"], 6), round(second, 6))
            best.setdefault(at, []).append((point["value"], point["side_index"]))
        written = ceil_resolution
    sides = {}
    for i, x in enumerate(table["index_1"]):
        for j, y in enumerate(table["index_2"]):
            found = best.get((round(x, 6), round(y, 6)))
            if not found:
                raise StudyError(f"{key_of(table)}: the record holds no value at ({x}, {y})")
            largest = max(value for value, _ in found)
            if abs(written(largest) - table["values"][i][j]) > 1e-6:
                raise StudyError(f"{key_of(table)}: the record's {written(largest)} at ({x}, {y})"
                                 f" is not the file's {table['values'][i][j]}")
            sides[(round(x, 6), round(y, 6))] = min(side for value, side in found
                                                   if value == largest)
    return sides


def sides_of(build: Path, corner: str, found: list[dict]) -> dict:
    """Each table's grid_sides from its cell's characterisation record, by table key."""
    sides = {}
    for cell_name in sorted({table["cell"] for table in found}):
        record = load_record(build, corner, cell_name)
        sides.update({key_of(table): grid_sides(record, table)
                      for table in found if table["cell"] == cell_name})
    return sides


def choose_quarters(found: list[dict], sides: dict, to_ps: float) -> list[dict]:
    """The tables with the quarter points the study searches in them.

    sides gives each table's grid_sides by table key; a table without one
    is chosen on its bounds alone.
    """
    return [dict(table, quarters=interval.quarter_points(table, places_2(table), to_ps,
                                                          sides.get(key_of(table))))
            for table in found]


def with_quarters(found: list[dict], run: dict) -> list[dict]:
    """The tables with the quarter points that a run chose for them.

    A run made before the rule chose quarter points has none. A run
    searched ahead of the files on the grid file's grids cannot be judged
    by the rule: a run that reuses it searches the quarter points.
    """
    if "quarters" in run and run["quarters"] is None:
        raise StudyError(f"run {run.get('name')} searched ahead of the files and chose no"
                         f" quarter points; judge the files with a run that reuses it")
    chosen = run.get("quarters") or {}
    return [dict(table, quarters=[tuple(point) for point in chosen.get(key_of(table), [])])
            for table in found]


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------
def judge(found: list[dict], run: dict, to_ps: float, error_ps: float) -> list[dict]:
    """One row per table and off-grid point: table value against the direct run.

    A point meets the bound less error_ps, the simulation error of the
    corner's settings.
    """
    values = dict(run.get("done", {}))
    values.update(measured(run, found))
    rows = []
    for table in found:
        for related, constrained, kind in table_points(table):
            key = point_key(table, related, constrained)
            if key not in values:
                raise StudyError(f"{key} was not simulated in run {run['name']}")
            simulated = values[key]
            interpolated = lookup.interpolate(table["index_1"], table["index_2"],
                                              table["values"], related, constrained)
            row = dict(table=key_of(table), key=key,
                       related=related, constrained=constrained, kind=kind,
                       table_ps=interpolated * to_ps, simulated_ps=None, error_ps=None,
                       bound_ps=None, meets=False)
            if simulated is not None:
                row.update(simulated_ps=simulated * to_ps,
                           error_ps=(interpolated - simulated) * to_ps,
                           bound_ps=lookup.bound_ps(simulated * to_ps),
                           meets=lookup.within(interpolated * to_ps, simulated * to_ps,
                                               error_ps))
            rows.append(row)
    return rows


def judge_pieces(found: list[dict], run: dict, to_ps: float, error_ps: float) -> dict:
    """Every interval and cell of each table by its error model, by table key."""
    values = dict(run.get("done", {}))
    values.update(measured(run, found))
    out = {}
    for table in found:
        def at(x, y, table=table):
            return values[point_key(table, x, y)]
        try:
            out[key_of(table)] = interval.judge_table(
                table, at, places_2(table), to_ps, error_ps, table.get("group") == "pulse")
        except KeyError as error:
            raise StudyError(f"{error.args[0]} was not simulated in run {run['name']}") from None
        except interval.IntervalError as error:
            raise StudyError(f"{key_of(table)}: {error}") from None
    return out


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
