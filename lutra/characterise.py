# ---------------------------------------------------------------------------
# characterise.py  Table points over a process pool
# ---------------------------------------------------------------------------
import json
import math
import os
import re
import shutil
import sys
import time
import tomllib
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import asdict, dataclass, field
from functools import lru_cache
from pathlib import Path

from tqdm import tqdm

from lutra import arcs, cells, corners, delays, kit, method, search, spice
from lutra.liberty import LibertyError, build, header, parser, tables

ROOT = Path(__file__).resolve().parent.parent

# starting grids, library units (ns, pF)
CONSTRAINT_GRID = ([0.0186, 0.1, 0.4, 1.2, 2.5074],
                   [0.0186, 0.3, 1.0, 2.5074])
DELAY_GRID = ([0.0186, 0.05, 0.1, 0.2, 0.4, 0.8, 1.5, 2.5074],
              [0.001, 0.005, 0.0117, 0.0234, 0.05, 0.1, 0.18, 0.3])

# refined constraint grids, one file per corner
GRIDS = ROOT / "grids"

# the CI sample: grid corners of the D tables and the CLK to Q arc
SAMPLE_CELL = "sg13g2_dfrbp_1"
SAMPLE_CORNER = "typ_1p20V_25C"
SAMPLE_PIN = "D"


class CharacterisationError(RuntimeError):
    pass


def workers() -> int:
    return len(os.sched_getaffinity(0))


def cpu_seconds() -> float:
    """This process and its finished ngspice children."""
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


# ---------------------------------------------------------------------------
# Corner context
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Context:
    corner: str
    build: str
    elec: method.Electrical
    time_unit: float
    capacitance_unit: float


def context(corner_name: str, build_dir: Path) -> Context:
    table = corners.load()
    if corner_name not in table:
        raise CharacterisationError(f"corner {corner_name} not in corners.toml")
    corner = table[corner_name]
    limits = header.thresholds(header.kit_library(corner_name))
    if abs(limits.nom_voltage - corner.vdd) > 1e-9 or \
            abs(limits.nom_temperature - corner.temperature) > 1e-9:
        raise CharacterisationError(f"corners.toml and the kit header of {corner_name} disagree")
    return Context(corner_name, str(build_dir), method.electrical(corner, limits),
                   limits.time_unit, limits.capacitance_unit)


@lru_cache(maxsize=None)
def _cell(name: str):
    return cells.load(name)


_RUNNERS = {}


def _runner(ctx: Context) -> spice.Runner:
    key = (ctx.build, ctx.elec.section)
    if key not in _RUNNERS:
        _RUNNERS[key] = spice.Runner(Path(ctx.build), ctx.elec.section)
    return _RUNNERS[key]


def _vectors(cell, currents=()) -> list[str]:
    return [f"v({pin.lower()})" for pin in cell.inputs + cell.outputs] + \
        [f"i(v{pin.lower()})" for pin in currents]


def _deck_fields(ctx: Context, cell, waveforms, loads: dict, title=None) -> dict:
    fields = dict(title or {})
    fields.setdefault("check", "")
    fields.setdefault("pin", "")
    fields.setdefault("related_pin", "")
    fields.update(
        corner=ctx.corner, section=ctx.elec.section, temperature=ctx.elec.temperature,
        vdd=ctx.elec.vdd, sources=method.sources(waveforms, ctx.elec),
        ports=" ".join(kit.subcircuit_ports(cell.name)),
        loads="\n".join(f"c{out.lower()} {out} 0 {loads[out]:.6e}" for out in cell.outputs),
        step="1e-12", max_step="20e-12")
    return fields


def _simulate(ctx: Context, kind: str, cell, waveforms, stop: float, loads: dict,
              currents=(), title=None):
    fields = dict(title or {})
    fields.setdefault("check", kind)
    return _runner(ctx).run(kind, cell.name, _vectors(cell, currents), stop,
                            **_deck_fields(ctx, cell, waveforms, loads, fields))


# ---------------------------------------------------------------------------
# Jobs, run in the pool
# ---------------------------------------------------------------------------
FAILURES = (method.MethodError, spice.SimulationError, cells.CellError, ValueError)


SEARCHES = ("interpolation", "bisection")


def run_search(ctx: Context, job: dict) -> dict:
    started = cpu_seconds()
    cell = _cell(job["cell"])
    constraint = next(c for c in cell.constraints if c.pin == job["pin"]
                      and job["timing_type"] in c.checks and c.when == job.get("when", ""))
    check = method.Check(cell, constraint, job["timing_type"], job["edge"],
                         job["related_slew"] * ctx.time_unit,
                         job["constrained_slew"] * ctx.time_unit, job["side"])
    elec = ctx.elec
    criterion = "excursion" if check.kind == "removal" else "delay"
    loads = {out: method.CONSTRAINT_LOAD for out in cell.outputs}
    runner = _runner(ctx)
    before, batches, hits = runner.count, runner.runs, runner.hits
    title = {"check": job["timing_type"], "pin": check.pin, "related_pin": check.related_pin}

    def settings(chosen, margins):
        return [method.plan(chosen, elec, margin) for margin in margins]

    def simulate(chosen, margins):
        plans = settings(chosen, margins)
        found = runner.run_many("constraint", cell.name, _vectors(cell), [
            dict(_deck_fields(ctx, cell, setting.waveforms, loads, title), stop=setting.stop)
            for setting in plans])
        return [method.evaluate(data, chosen, elec, setting, margin)
                for data, setting, margin in zip(found, plans, margins)]

    def pushes(sample, reference):
        return method.pushout_passes(sample, reference, elec, criterion)

    kind = job.get("search", SEARCHES[0])
    if kind == "bisection":
        finder = search.Search(lambda margin: simulate(check, [margin])[0], pushes,
                               check.window(elec), criterion)
    elif kind == "interpolation":
        finder = search.Interpolation(
            lambda margins: simulate(check, margins), pushes,
            lambda sample, reference: method.pushout_metric(sample, reference, elec, criterion),
            check.window(elec), criterion)
    else:
        raise CharacterisationError(f"unknown search {kind!r}")
    prediction = job.get("prediction")
    prediction = None if prediction is None else prediction * ctx.time_unit
    out = dict(job)
    try:
        if kind == "bisection":
            result = finder.run(prediction)
        else:
            gap = job.get("gap")
            result = finder.run(prediction, gap=None if gap is None else gap * ctx.time_unit)
    except (search.SearchError,) + FAILURES as error:
        out.update(error=f"{type(error).__name__}: {error}", samples=len(finder.samples))
    else:
        out.update(value=result.value / ctx.time_unit, passfail=result.passfail / ctx.time_unit,
                   samples=result.simulations, good=result.good, problems=result.problems)
    # ngspice transients and processes of this search; cache hits are counted apart
    out.update(simulations=runner.count - before, runs=runner.runs - batches,
               hits=runner.hits - hits, cpu=cpu_seconds() - started)
    return out


def _accounted(ctx: Context, job: dict, measure) -> dict:
    """Run measure(cell) for one job, with its error, count and CPU time."""
    started = cpu_seconds()
    runner = _runner(ctx)
    before = runner.count
    out = dict(job)
    try:
        out.update(measure(_cell(job["cell"])))
    except FAILURES as error:
        out.update(error=f"{type(error).__name__}: {error}")
    out.update(simulations=runner.count - before, cpu=cpu_seconds() - started)
    return out


def run_delay(ctx: Context, job: dict) -> dict:
    def measure(cell):
        smallest = DELAY_GRID[1][0] * ctx.capacitance_unit
        loads = {name: smallest for name in cell.outputs}
        loads[job["output"]] = job["load"] * ctx.capacitance_unit
        plan = delays.plan_delays(cell, ctx.elec, job["slew"] * ctx.time_unit,
                                  loads[job["output"]], job["output"], job["side"],
                                  asynchronous=job.get("asynchronous", True))
        data = _simulate(ctx, "delay", cell, plan.waveforms, plan.stop, loads,
                         title={"pin": job["output"], "related_pin": "all"})
        found = delays.evaluate_delays(data, plan, ctx.elec)
        return {"found": [dict(item, delay=item["delay"] / ctx.time_unit,
                               transition=item["transition"] / ctx.time_unit)
                          for item in found]}

    return _accounted(ctx, job, measure)


def run_capacitance(ctx: Context, job: dict) -> dict:
    def measure(cell):
        smallest = DELAY_GRID[1][0] * ctx.capacitance_unit
        waveforms, windows, stop = delays.plan_capacitance(cell, ctx.elec, job["pin"],
                                                           job["side"], job.get("stored"))
        data = _simulate(ctx, "capacitance", cell, waveforms, stop,
                         {name: smallest for name in cell.outputs}, currents=[job["pin"]],
                         title={"pin": job["pin"]})
        found = {}
        for name, (start, end) in windows.items():
            charge = delays.charge(data, f"v{job['pin'].lower()}", start, end)
            found[name] = abs(charge) / ctx.elec.vdd / ctx.capacitance_unit
        return found

    return _accounted(ctx, job, measure)


JOBS = {"search": run_search, "delay": run_delay, "capacitance": run_capacitance}


def _dispatch(ctx: Context, kind: str, job: dict) -> dict:
    return JOBS[kind](ctx, job)


# ---------------------------------------------------------------------------
# Work list
# ---------------------------------------------------------------------------
def table_key(cell: str, pin: str, timing_type: str, table: str, when: str = "") -> str:
    key = f"{cell}/{pin}/{timing_type}/{table}"
    return f"{key}[{when}]" if when else key


def _table_keys(cell_name: str) -> set[str]:
    cell = _cell(cell_name)
    keys = set()
    for constraint in cell.constraints:
        inactive = cell.async_inactive()
        asserted = 1 - inactive[constraint.pin] if constraint.pin in inactive else None
        for timing_type in constraint.checks:
            for table in arcs.table_edges(timing_type, asserted):
                keys.add(table_key(cell_name, constraint.pin, timing_type, table,
                                   constraint.when))
    return keys


def _on_resolution(value: float) -> bool:
    return abs(value * 1e4 - round(value * 1e4)) < 1e-6


def load_grids(corner: str, folder: Path = GRIDS) -> dict:
    """Own index_1 and index_2 of refined tables, by table_key."""
    path = Path(folder) / f"{corner}.toml"
    if not path.is_file():
        return {}
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path}: {error}") from None
    grids = {}
    for key, entry in data.get("table", {}).items():
        cell_name = key.split("/", 1)[0]
        try:
            known = _table_keys(cell_name)
        except cells.CellError as error:
            raise CharacterisationError(f"{path}: {key}: {error}") from None
        if key not in known:
            raise CharacterisationError(f"{path}: {key} names no constraint table of "
                                        f"{cell_name}")
        axes = []
        for number, start in ((1, CONSTRAINT_GRID[0]), (2, CONSTRAINT_GRID[1])):
            points = entry.get(f"index_{number}")
            if not isinstance(points, list) or not all(
                    isinstance(x, (int, float)) for x in points):
                raise CharacterisationError(f"{path}: {key} has no list index_{number}")
            if any(b <= a for a, b in zip(points, points[1:])):
                raise CharacterisationError(f"{path}: {key} index_{number} is not increasing")
            missing = [x for x in start if not any(abs(x - y) < 1e-9 for y in points)]
            if missing:
                raise CharacterisationError(f"{path}: {key} index_{number} drops the starting"
                                            f" point {missing[0]}")
            outside = [x for x in points if x < start[0] - 1e-9 or x > start[-1] + 1e-9]
            if outside:
                raise CharacterisationError(f"{path}: {key} index_{number} point {outside[0]}"
                                            f" lies beyond the starting grid")
            fine = [x for x in points if not _on_resolution(x)]
            if fine:
                raise CharacterisationError(f"{path}: {key} index_{number} point {fine[0]} is"
                                            f" finer than the 0.1 ps resolution")
            axes.append([float(x) for x in points])
        grids[key] = tuple(axes)
    return grids


def constraint_tables(cell, pins=None, points=None, grids=None):
    """Every (pin, timing_type, table, edge, side) with its own grid.

    points holds (i, j) positions in each table's own grid, negative
    ones counted from the end, or None for the whole grid.
    """
    tables = []
    for constraint in cell.constraints:
        if pins is not None and constraint.pin not in pins:
            continue
        inactive = cell.async_inactive()
        asserted = 1 - inactive[constraint.pin] if constraint.pin in inactive else None
        for timing_type in constraint.checks:
            for table, edge in arcs.table_edges(timing_type, asserted).items():
                axes = (grids or {}).get(table_key(cell.name, constraint.pin, timing_type, table,
                                                   constraint.when), CONSTRAINT_GRID)
                for side_index, side in enumerate(cell.side_states(constraint)):
                    tables.append(dict(pin=constraint.pin, timing_type=timing_type,
                                       table=table, edge=edge, side=side,
                                       side_index=side_index, when=constraint.when,
                                       cls=constraint.cls, axes=axes,
                                       points=_positions(axes, points)))
    return tables


def _positions(axes, points):
    rows, cols = len(axes[0]), len(axes[1])
    if points is None:
        return [(i, j) for i in range(rows) for j in range(cols)]
    return sorted({(i % rows, j % cols) for i, j in points})


def _prediction(done: dict, i: int, j: int, axes=CONSTRAINT_GRID):
    """A point's value from finished points of its table.

    With the points before it in both axes finished, the change from row
    i - 1 to row i at column j - 1 is carried over to column j. Otherwise
    the two nearest finished points of the row, or of the first column,
    are extrapolated.
    """
    corner = [done.get(point) for point in ((i - 1, j), (i, j - 1), (i - 1, j - 1))]
    if i > 0 and j > 0 and None not in corner:
        return corner[0] + corner[1] - corner[2]
    axis_1, axis_2 = axes
    if j > 0:
        points = [(axis_2[k], done.get((i, k))) for k in (j - 1, j - 2) if k >= 0]
        target = axis_2[j]
    elif i > 0:
        points = [(axis_1[k], done.get((k, 0))) for k in (i - 1, i - 2) if k >= 0]
        target = axis_1[i]
    else:
        return None
    points = [(x, v) for x, v in points if v is not None]
    if not points:
        return None
    if len(points) == 1:
        return points[0][1]
    (x1, v1), (x2, v2) = points
    return v1 + (v2 - v1) * (target - x1) / (x2 - x1)


def _depends(i: int, j: int) -> list:
    """The points a point waits for: the one before it in each axis."""
    return [point for point in ((i - 1, j), (i, j - 1)) if min(point) >= 0]


# ---------------------------------------------------------------------------
# Progress
# ---------------------------------------------------------------------------
def progress_key(kind: str, job: dict) -> tuple:
    """The table a job belongs to: side states and points share one."""
    if kind == "search":
        when = f"[{job['when']}]" if job.get("when") else ""
        return (job["cell"], f"{job['pin']}/{job['timing_type']}{when}", job["table"])
    if kind == "delay":
        return (job["cell"], f"{job['output']} delays", "all arcs")
    if kind == "capacitance":
        return (job["cell"], job["pin"], "capacitance")
    raise CharacterisationError(f"unknown job kind {kind!r}")


class Progress:
    """A bar on a terminal; elsewhere one line per finished table."""

    def __init__(self, label: str, keys: list, unit: str, stream=None, terminal=None):
        self.stream = stream or sys.stderr
        self.terminal = self.stream.isatty() if terminal is None else terminal
        self.label = label
        self.left = {}
        for key in keys:
            self.left[key] = self.left.get(key, 0) + 1
        self.sums = {key: [0, 0, 0.0] for key in self.left}
        self.bar = tqdm(total=len(keys), desc=label, unit=unit, mininterval=5,
                        file=self.stream, disable=not self.terminal)

    def done(self, key: tuple, result: dict | None) -> None:
        """One job of the table finished; None for a job dropped unrun."""
        if self.left.get(key, 0) <= 0:
            raise CharacterisationError(f"no job of {'/'.join(key)} is outstanding")
        self.left[key] -= 1
        if result is not None:
            sums = self.sums[key]
            sums[0] += 1
            sums[1] += result.get("simulations", 0)
            sums[2] += result.get("cpu", 0.0)
        self.bar.update(1)
        if self.left[key] == 0 and not self.terminal:
            runs, simulations, cpu = self.sums[key]
            cell, group, table = key
            print(f"{self.label} {cell} {group} {table}: {runs} jobs, {simulations} simulations,"
                  f" {cpu:.0f} CPU s", file=self.stream, flush=True)

    def close(self) -> None:
        self.bar.close()


# ---------------------------------------------------------------------------
# Scheduler
# ---------------------------------------------------------------------------
@dataclass
class Outcome:
    searches: list = field(default_factory=list)
    delays: list = field(default_factory=list)
    capacitances: list = field(default_factory=list)
    wall: float = 0.0
    workers: int = 0          # the pool's size


def run_all(ctx: Context, cell_names: list[str], *, seeds=None, pins=None, points=None,
            delay_points=None, delay_outputs=None, asynchronous=True, jobs=None,
            grids=None, search_kind=SEARCHES[0], delays_too=True) -> Outcome:
    """Run every job; seeds maps seed_key(...) to a value.

    search_kind names the constraint search; delays_too=False leaves out
    the delay and capacitance jobs.
    """
    if search_kind not in SEARCHES:
        raise CharacterisationError(f"unknown search {search_kind!r}")
    started = time.time()
    outcome = Outcome()
    pending = []          # (kind, job) ready to submit
    waiting = {}          # table key -> list of (i, j) not yet ready
    finished = {}         # table key -> {(i, j): value of the point's own side state}
    gaps = {}             # table key -> {(i, j): value less pass-fail value}
    failed = set()

    for name in cell_names:
        cell = _cell(name)
        for table in constraint_tables(cell, pins, points, grids):
            key = (name, table["pin"], table["timing_type"], table["table"], table["side_index"])
            finished[key] = {}
            gaps[key] = {}
            waiting[key] = []
            axes, chosen = table.pop("axes"), table.pop("points")
            rows = sorted({i for i, _ in chosen})
            cols = sorted({j for _, j in chosen})
            for i, j in chosen:
                job = dict(table, cell=name, i=i, j=j, axes=axes,
                           row=rows.index(i), col=cols.index(j),
                           index_1=[axes[0][k] for k in rows],
                           index_2=[axes[1][k] for k in cols],
                           related_slew=axes[0][i], constrained_slew=axes[1][j],
                           search=search_kind)
                key_seed = seed_key(name, table["pin"], table["timing_type"], table["table"],
                                    axes[0][i], axes[1][j], table["when"])
                if seeds is not None:
                    if key_seed not in seeds:
                        raise CharacterisationError(f"no committed value to seed {key_seed}")
                    job["prediction"] = seeds[key_seed]
                    pending.append(("search", job))
                elif not _depends(i, j) or points is not None:
                    pending.append(("search", job))
                else:
                    waiting[key].append(job)

        if not delays_too:
            continue
        slews = range(len(DELAY_GRID[0]))
        loads = range(len(DELAY_GRID[1]))
        for output in delay_outputs or cell.outputs:
            for i, j in delay_points or [(i, j) for i in slews for j in loads]:
                states = delays.delay_side_states(cell)
                if not asynchronous:
                    states = states[:1]
                for side_index, side in enumerate(states):
                    pending.append(("delay", dict(cell=name, output=output, i=i, j=j,
                                                  slew=DELAY_GRID[0][i], load=DELAY_GRID[1][j],
                                                  side=side, side_index=side_index,
                                                  asynchronous=asynchronous)))
        for pin in cell.inputs:
            others = [p for p in cell.inputs if p != pin]
            for levels in range(2 ** len(others)):
                side = {p: (levels >> n) & 1 for n, p in enumerate(others)}
                for stored in (0, 1):
                    pending.append(("capacitance", dict(cell=name, pin=pin, side=side,
                                                        stored=stored)))

    keys = [progress_key(kind, job) for kind, job in pending] + \
        [progress_key("search", job) for jobs_left in waiting.values() for job in jobs_left]
    bar = Progress(ctx.corner, keys, "job")
    size = jobs or workers()
    outcome.workers = size
    # searches first, since they form the longest chains
    pending.sort(key=lambda item: item[0] != "search")
    with ProcessPoolExecutor(max_workers=size) as pool:
        running = {}

        def fill():
            # a short queue, so a newly ready search never waits behind the rest
            while pending and len(running) < size + 2:
                kind, job = pending.pop(0)
                running[pool.submit(_dispatch, ctx, kind, job)] = kind

        fill()
        while running:
            done, _ = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                kind = running.pop(future)
                result = future.result()
                bar.done(progress_key(kind, result), result)
                if kind == "delay":
                    outcome.delays.append(result)
                    continue
                if kind == "capacitance":
                    outcome.capacitances.append(result)
                    continue
                outcome.searches.append(result)
                key = (result["cell"], result["pin"], result["timing_type"], result["table"],
                       result["side_index"])
                if "error" in result or not result.get("good"):
                    failed.add(key[:3])
                else:
                    finished[key][(result["i"], result["j"])] = result["value"]
                    gaps[key][(result["i"], result["j"])] = result["value"] - result["passfail"]
                for job in list(waiting[key]):
                    if (result["cell"], job["pin"], job["timing_type"]) in failed:
                        waiting[key].remove(job)
                        bar.done(progress_key("search", job), None)
                        continue
                    if all(point in finished[key] for point in _depends(job["i"], job["j"])):
                        waiting[key].remove(job)
                        job["prediction"] = _prediction(finished[key], job["i"], job["j"],
                                                        job["axes"])
                        job["gap"] = _prediction(gaps[key], job["i"], job["j"], job["axes"])
                        pending.insert(0, ("search", job))
            fill()
    bar.close()
    outcome.wall = time.time() - started
    return outcome


# ---------------------------------------------------------------------------
# Records
# ---------------------------------------------------------------------------
def ceil_resolution(value: float) -> float:
    """A constraint value up to the 0.1 ps resolution, so it never undercuts the search."""
    return round(math.ceil(value * 1e4 - 1e-6) / 1e4, 4)


def record(ctx: Context, cell_name: str, outcome: Outcome, *, delay_points=None,
           delay_outputs=None, digest: str, delays_too: bool = True) -> dict:
    """delays_too=False: the run had no delay or capacitance jobs, so none is left out."""
    cell = _cell(cell_name)
    left_out = []
    groups = {}
    for result in outcome.searches:
        if result["cell"] != cell_name:
            continue
        group = groups.setdefault((result["pin"], result["timing_type"], result["when"]), {
            "pin": result["pin"], "related_pin": next(
                c.related_pin for c in cell.constraints if c.pin == result["pin"]),
            "timing_type": result["timing_type"], "when": result["when"],
            "class": result["cls"], "grids": {}, "tables": {}, "errors": []})
        where = f"{result['table']} at ({result['related_slew']}, {result['constrained_slew']})"
        if "error" in result:
            group["errors"].append(f"{where} side {result['side']}: {result['error']}")
            continue
        if not result["good"]:
            group["errors"].append(f"{where} side {result['side']}: "
                                   f"{'; '.join(result['problems'])}")
            continue
        grid = (list(result["index_1"]), list(result["index_2"]))
        if group["grids"].setdefault(result["table"], grid) != grid:
            raise CharacterisationError(f"{cell_name}/{result['pin']}/{result['timing_type']}"
                                        f" {result['table']}: results on two grids")
        table = group["tables"].setdefault(result["table"], {})
        point = (result["row"], result["col"])
        # the largest margin over side states is the binding one
        table[point] = max(table.get(point, result["value"]), result["value"])

    constraints = []
    for (pin, timing_type, _), group in sorted(groups.items()):
        complete = group["tables"] and all(
            len(values) == len(group["grids"][name][0]) * len(group["grids"][name][1])
            for name, values in group["tables"].items())
        if group["errors"] or not complete:
            reason = group["errors"][0] if group["errors"] else "incomplete table"
            left_out.append({"group": f"{cell_name}/{pin}/{timing_type}", "reason": reason})
            continue
        entry = {k: group[k] for k in ("pin", "related_pin", "timing_type", "when")}
        present = [name for name in ("rise_constraint", "fall_constraint")
                   if name in group["tables"]]
        entry["index_1"], entry["index_2"] = group["grids"][present[0]]
        entry["grids"] = {name: group["grids"][name] for name in present}
        for name in ("rise_constraint", "fall_constraint"):
            values = group["tables"].get(name)
            if values is None:
                entry[name] = None
                continue
            rows, cols = group["grids"][name]
            entry[name] = [[ceil_resolution(values[(a, b)]) for b in range(len(cols))]
                           for a in range(len(rows))]
        constraints.append(entry)

    # delay arcs
    slews = sorted({i for i, _ in delay_points}) if delay_points else list(range(8))
    loads = sorted({j for _, j in delay_points}) if delay_points else list(range(8))
    delay_entries = []
    for arc in cell.delays if delays_too else ():
        if delay_points and arc.related_pin != cell.clock:
            continue
        if delay_outputs and arc.pin not in delay_outputs:
            continue
        source = "clock" if arc.related_pin == cell.clock else arc.related_pin
        tables = {}
        errors = []
        for result in outcome.delays:
            if result["cell"] != cell_name or result["output"] != arc.pin:
                continue
            if "error" in result:
                errors.append(result["error"])
                continue
            for item in result["found"]:
                if item["arc"] != source:
                    continue
                point = (slews.index(result["i"]), loads.index(result["j"]))
                delay_name = "cell_rise" if item["direction"] == "rise" else "cell_fall"
                slew_name = "rise_transition" if item["direction"] == "rise" else "fall_transition"
                for name, value in ((delay_name, item["delay"]), (slew_name, item["transition"])):
                    table = tables.setdefault(name, {})
                    table[point] = max(table.get(point, value), value)
        if errors or not tables or any(len(t) != len(slews) * len(loads) for t in tables.values()):
            left_out.append({"group": f"{cell_name}/{arc.pin}/{arc.related_pin}/{arc.timing_type}",
                             "reason": errors[0] if errors else "incomplete table"})
            continue
        entry = dict(pin=arc.pin, related_pin=arc.related_pin, timing_type=arc.timing_type,
                     timing_sense=arc.timing_sense, when=arc.when,
                     index_1=[DELAY_GRID[0][i] for i in slews],
                     index_2=[DELAY_GRID[1][j] for j in loads])
        for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            values = tables.get(name)
            entry[name] = None if values is None else [
                [round(values[(a, b)], 4) for b in range(len(loads))] for a in range(len(slews))]
        delay_entries.append(entry)

    # capacitance, the largest over the other pins' states
    capacitance = {}
    for result in outcome.capacitances:
        if result["cell"] != cell_name:
            continue
        if "error" in result:
            left_out.append({"group": f"{cell_name}/{result['pin']}/capacitance",
                             "reason": result["error"]})
            continue
        pin = capacitance.setdefault(result["pin"], {"rise": 0.0, "fall": 0.0})
        for name in ("rise", "fall"):
            pin[name] = round(max(pin[name], result[name]), 5)

    searches = [r for r in outcome.searches if r["cell"] == cell_name]
    # ngspice transients that each search ran, cache hits excluded
    first = [r["simulations"] for r in searches if r.get("prediction") is None]
    seeded = [r["simulations"] for r in searches if r.get("prediction") is not None]
    stats = {
        "searches": len(searches),
        "simulations_first": first,
        "simulations_seeded": seeded,
        "hits": sum(r.get("hits", 0) for r in searches),
        "runs_first": [r.get("runs", 0) for r in searches if r.get("prediction") is None],
        "runs_seeded": [r.get("runs", 0) for r in searches if r.get("prediction") is not None],
        "search": sorted({r.get("search", SEARCHES[0]) for r in searches}),
        "search_cpu": sum(r["cpu"] for r in searches),
        "delay_simulations": sum(r["simulations"] for r in outcome.delays if r["cell"] == cell_name),
        "delay_cpu": sum(r["cpu"] for r in outcome.delays if r["cell"] == cell_name),
        "capacitance_cpu": sum(r["cpu"] for r in outcome.capacitances if r["cell"] == cell_name),
        "passfail_gap": [r["value"] - r["passfail"] for r in searches if "value" in r],
        "points": [{k: r.get(k) for k in ("pin", "timing_type", "table", "side_index",
                                          "related_slew", "constrained_slew", "value",
                                          "passfail", "samples", "simulations", "runs", "hits",
                                          "cpu", "prediction", "gap")}
                   for r in searches if "value" in r],
        "wall": outcome.wall,
        "workers": outcome.workers or workers(),
    }
    return {"cell": cell_name, "corner": ctx.corner, "kit_digest": digest,
            "ngspice": kit.ngspice_version(), "constraints": constraints,
            "delays": delay_entries, "capacitance": capacitance, "left_out": left_out,
            "stats": stats}


# ---------------------------------------------------------------------------
# Liberty output
# ---------------------------------------------------------------------------
def description(cell_name: str) -> dict:
    with open(ROOT / "cells" / f"{cell_name}.toml", "rb") as handle:
        return tomllib.load(handle)


def library_header(corner: str):
    lib_header = header.kit_header(corner, constraint_grid=CONSTRAINT_GRID, delay_grid=DELAY_GRID)
    section = corners.load()[corner].section
    header.stamp(lib_header, kit.kit_digest(section), kit.ngspice_version())
    return lib_header


def write_atomic(path: Path, text: str) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    staged = path.with_name(path.name + ".part")
    try:
        staged.write_text(text)
        os.replace(staged, path)
    except BaseException:
        staged.unlink(missing_ok=True)
        raise


def write_liberty(corner: str, records: list[dict], path: Path) -> str:
    lib_header = library_header(corner)
    groups = [build.cell_group(description(rec["cell"]), rec, kit.cell_area(rec["cell"]))
              for rec in records]
    text = build.library_text(corner, lib_header, groups)
    build.check_size(text)
    header.match_header(parser.parse(text, str(path)), header.kit_library(corner), str(path))
    write_atomic(path, text)
    return text


# ---------------------------------------------------------------------------
# Seeds from a committed file
# ---------------------------------------------------------------------------
def seed_key(cell: str, pin: str, timing_type: str, table: str, related: float,
             constrained: float, when: str = "") -> tuple:
    return (cell, pin, timing_type, table, round(related, 6), round(constrained, 6), when)


def committed_values(path: Path, cell_name: str) -> dict:
    """Constraint values of a Liberty file, keyed by seed_key."""
    try:
        library = parser.parse_file(path)
    except LibertyError as error:
        raise CharacterisationError(str(error)) from None
    cell = library.find("cell", cell_name)
    if cell is None:
        raise CharacterisationError(f"{path} holds no cell {cell_name}")
    known = tables.templates(library, str(path))
    values = {}
    for pin in cell.groups("pin"):
        for timing in pin.groups("timing"):
            timing_type = timing.attr("timing_type")
            if timing_type not in arcs.CHECK_KIND:
                continue
            for group in timing.groups():
                if group.kind not in ("rise_constraint", "fall_constraint"):
                    continue
                table = tables.table(group, known, str(path))
                rows = table.values()
                for a, x in enumerate(table.axis(1)):
                    for b, y in enumerate(table.axis(2)):
                        key = seed_key(cell_name, pin.name, timing_type, group.kind, x, y,
                                       timing.attr("when") or "")
                        values[key] = rows[a][b]
    return values


def save_record(build_dir: Path, rec: dict) -> Path:
    path = Path(build_dir) / "results" / rec["corner"] / f"{rec['cell']}.json"
    write_atomic(path, json.dumps(rec, indent=1, default=_plain))
    return path


def _plain(value):
    if hasattr(value, "__dataclass_fields__"):
        return asdict(value)
    raise TypeError(f"cannot write {type(value).__name__}")


# ---------------------------------------------------------------------------
# Independent searches at given points
# ---------------------------------------------------------------------------
def run_searches(ctx: Context, searches: list[dict], *, jobs=None, label="searches") -> list[dict]:
    """Run search jobs that need no finished neighbour, in the pool."""
    bar = Progress(f"{ctx.corner} {label}", [progress_key("search", job) for job in searches],
                   "search")
    results = []
    with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
        running = {pool.submit(_dispatch, ctx, "search", job) for job in searches}
        while running:
            done, running = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                result = future.result()
                results.append(result)
                bar.done(progress_key("search", result), result)
    bar.close()
    return results


# ---------------------------------------------------------------------------
# ngspice start-up share
# ---------------------------------------------------------------------------
TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", re.M)


def _child_cpu() -> float:
    times = os.times()
    return times.children_user + times.children_system


def startup_share(ctx: Context, repeats: int = 5, margin: float = 200e-12) -> dict:
    """CPU seconds of one constraint deck, whole and cut to a 1 ps transient.

    The deck is the CI sample's D setup at its first grid point. The cut
    deck parses the netlist, loads the models and solves the operating
    point, which is what every run pays before its transient: its median
    over the whole deck's median is the start-up share. The second
    measure comes from the whole runs themselves: each one's CPU less the
    transient analysis time that ngspice's rusage reports for it. Last,
    `repeats` margins in one batch run are set against as many lone runs,
    which gives what batching saves per added margin; that difference of
    two sums is the noisiest of the three.
    """
    if repeats < 1:
        raise CharacterisationError("the start-up share needs at least one repeat")
    cell = _cell(SAMPLE_CELL)
    constraint = next(c for c in cell.constraints if c.pin == SAMPLE_PIN
                      and "setup_rising" in c.checks)
    slew = CONSTRAINT_GRID[0][0] * ctx.time_unit
    check = method.Check(cell, constraint, "setup_rising", "rise", slew,
                         CONSTRAINT_GRID[1][0] * ctx.time_unit, cell.side_states(constraint)[0])
    loads = {out: method.CONSTRAINT_LOAD for out in cell.outputs}
    title = {"check": "setup_rising", "pin": check.pin, "related_pin": check.related_pin}
    runner = _runner(ctx)
    vectors = _vectors(cell)

    def timed(deck: str) -> float:
        started = _child_cpu()
        runner._ngspice("constraint", cell.name, deck)
        return _child_cpu() - started

    def before_transient(deck: str) -> float:
        """CPU of the run less ngspice's own transient analysis time."""
        head, found, tail = deck.rpartition(".endc")
        if not found:
            raise CharacterisationError("the constraint deck has no .endc to add rusage to")
        started = _child_cpu()
        log = runner._ngspice("constraint", cell.name, head + "rusage all\n" + found + tail)
        spent = _child_cpu() - started
        analysis = TRANSIENT_TIME.findall(log)
        if len(analysis) != 1:
            raise CharacterisationError(f"ngspice reported {len(analysis)} transient analysis"
                                        f" times, not one")
        return spent - float(analysis[0])

    def deck(setting, stop):
        fields = _deck_fields(ctx, cell, setting.waveforms, loads, title)
        return runner._deck("constraint", cell.name, vectors, stop, fields)[0]

    setting = method.plan(check, ctx.elec, margin)
    whole = sorted(timed(deck(setting, setting.stop)) for _ in range(repeats))
    cut = sorted(timed(deck(setting, 1e-12)) for _ in range(repeats))
    before = sorted(before_transient(deck(setting, setting.stop)) for _ in range(repeats))
    margins = [margin + n * 1e-12 for n in range(repeats)]
    items = [dict(_deck_fields(ctx, cell, s.waveforms, loads, title), stop=s.stop)
             for s in (method.plan(check, ctx.elec, m) for m in margins)]
    lone = sum(timed(deck(s, s.stop)) for s in (method.plan(check, ctx.elec, m)
                                                 for m in margins))
    # a build folder of its own, emptied first, so no margin comes from a cache
    folder = Path(ctx.build) / "startup"
    shutil.rmtree(folder, ignore_errors=True)
    batcher = spice.Runner(folder, ctx.elec.section)
    started = _child_cpu()
    batcher.run_many("constraint", cell.name, vectors, items)
    batch = _child_cpu() - started
    if batcher.runs != 1 or batcher.count != repeats:
        raise CharacterisationError(f"the batch took {batcher.runs} runs for {batcher.count}"
                                    f" margins, not one run for {repeats}")
    middle = repeats // 2
    return {"repeats": repeats, "whole": whole[middle], "startup": cut[middle],
            "share": cut[middle] / whole[middle], "before_transient": before[middle],
            "saving_per_margin": (lone - batch) / max(1, repeats - 1),
            "lone": lone, "batch": batch}
