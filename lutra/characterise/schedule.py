# ---------------------------------------------------------------------------
# schedule.py  Job list and scheduler over a process pool
# ---------------------------------------------------------------------------
import time
from concurrent.futures import FIRST_COMPLETED, ProcessPoolExecutor, wait
from dataclasses import dataclass, field

from lutra import delays, pulse
from lutra.characterise import worker
from lutra.characterise.base import CharacterisationError, Context, _cell, workers
from lutra.characterise.grid import (_depends, _prediction, _positions, constraint_tables,
                                     delay_axes, pulse_tables, seed_key)
from lutra.characterise.progress import Progress, progress_key
from lutra.characterise.worker import SEARCHES


@dataclass
class Outcome:
    searches: list = field(default_factory=list)
    delays: list = field(default_factory=list)
    capacitances: list = field(default_factory=list)
    wall: float = 0.0
    workers: int = 0          # the pool's size


def run_all(ctx: Context, cell_names: list[str], *, seeds=None, pins=None, points=None,
            delay_points=None, delay_outputs=None, asynchronous=True, jobs=None,
            grids=None, search_kind=SEARCHES[0], delays_too=True, constraints=True,
            pulses=True, capacitance=True, strict_seeds=True) -> Outcome:
    """Run every job; seeds maps seed_key(...) to a value.

    With strict_seeds every searched point needs a seed; without, a point
    that has none, one that a refined grid added, is predicted from its
    finished neighbours.

    points and delay_points hold (i, j) positions in each table's own
    grid and in each output's delay points, negative ones counted from
    the end, or None for all of them.

    search_kind names the constraint search; delays_too=False leaves out
    the delay and capacitance jobs, capacitance=False the capacitance jobs
    alone, constraints=False the
    constraint searches and pulses=False the pulse width searches.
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
        tables = constraint_tables(cell, pins, points, grids) if constraints else []
        tables += pulse_tables(cell, pins, points, grids) if pulses else []
        for table in tables:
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
                if table["timing_type"] == pulse.MIN_PULSE_WIDTH:
                    # a pulse has one transition, its pin's own
                    job["constrained_slew"] = axes[0][i]
                key_seed = seed_key(name, table["pin"], table["timing_type"], table["table"],
                                    axes[0][i], axes[1][j], table["when"])
                if seeds is not None and key_seed in seeds:
                    job["prediction"] = seeds[key_seed]
                    pending.append(("search", job))
                elif seeds is not None and strict_seeds:
                    raise CharacterisationError(f"no committed value to seed {key_seed}")
                elif not _depends(i, j) or points is not None:
                    pending.append(("search", job))
                else:
                    waiting[key].append(job)

        if not delays_too:
            continue
        for output in delay_outputs or cell.outputs:
            # one simulation gives every table of the output, on the union of their grids
            axes = delay_axes(cell, output, grids)
            for i, j in _positions(axes, delay_points):
                states = delays.delay_side_states(cell)
                if not asynchronous:
                    states = states[:1]
                for side_index, side in enumerate(states):
                    pending.append(("delay", dict(cell=name, output=output, i=i, j=j,
                                                  slew=axes[0][i], load=axes[1][j],
                                                  side=side, side_index=side_index,
                                                  asynchronous=asynchronous)))
        for pin in cell.inputs if capacitance else ():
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
                running[pool.submit(worker._dispatch, ctx, kind, job)] = kind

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
# Independent searches at given points
# ---------------------------------------------------------------------------
def run_searches(ctx: Context, searches: list[dict], *, jobs=None, label="searches") -> list[dict]:
    """Run search jobs that need no finished neighbour, in the pool."""
    return run_jobs(ctx, "search", searches, jobs=jobs, label=label)


def run_jobs(ctx: Context, kind: str, items: list[dict], *, jobs=None,
             label="jobs") -> list[dict]:
    """Run independent jobs of one kind (search, delay or capacitance) in the pool."""
    if kind not in worker.JOBS:
        raise CharacterisationError(f"unknown job kind {kind!r}")
    bar = Progress(f"{ctx.corner} {label}", [progress_key(kind, job) for job in items], kind)
    results = []
    with ProcessPoolExecutor(max_workers=jobs or workers()) as pool:
        running = {pool.submit(worker._dispatch, ctx, kind, job) for job in items}
        while running:
            done, running = wait(running, return_when=FIRST_COMPLETED)
            for future in done:
                result = future.result()
                results.append(result)
                bar.done(progress_key(kind, result), result)
    bar.close()
    return results
