# ---------------------------------------------------------------------------
# worker.py  Search, delay and capacitance jobs run in the pool
# ---------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

from lutra import cells, delays, kit, method, pulse, search, spice
from lutra.characterise.base import CharacterisationError, Context, _cell, cpu_seconds
from lutra.characterise.grid import DELAY_GRID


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
        step="1e-12", max_step=ctx.settings.max_step, options=ctx.settings.options)
    return fields


def _simulate(ctx: Context, kind: str, cell, waveforms, stop: float, loads: dict,
              currents=(), title=None):
    fields = dict(title or {})
    fields.setdefault("check", kind)
    return _runner(ctx).run(kind, cell.name, _vectors(cell, currents), stop,
                            **_deck_fields(ctx, cell, waveforms, loads, fields))


FAILURES = (method.MethodError, spice.SimulationError, cells.CellError, ValueError)


SEARCHES = ("interpolation", "bisection")


@dataclass
class Steps:
    """What a search needs of its check: the deck, its criteria and its limits."""
    check: object
    deck: str                # deck template
    title: dict
    criterion: str           # "delay" or "excursion"
    plan: object             # plan(check, elec, margin)
    evaluate: object         # evaluate(data, check, elec, plan, margin)
    pushes: object           # pushes(sample, reference)
    metric: object           # metric(sample, reference)
    limits: search.Limits
    trend: bool              # whether the delay trend judges the result


def _constraint_steps(ctx: Context, cell, job: dict) -> Steps:
    constraint = next(c for c in cell.constraints if c.pin == job["pin"]
                      and job["timing_type"] in c.checks and c.when == job.get("when", ""))
    check = method.Check(cell, constraint, job["timing_type"], job["edge"],
                         job["related_slew"] * ctx.time_unit,
                         job["constrained_slew"] * ctx.time_unit, job["side"])
    title = {"check": job["timing_type"], "pin": check.pin, "related_pin": check.related_pin}
    criterion = "excursion" if check.kind == "removal" else "delay"
    elec = ctx.elec
    return Steps(check, "constraint", title, criterion, method.plan, method.evaluate,
                 lambda sample, ref: method.pushout_passes(sample, ref, elec, criterion),
                 lambda sample, ref: method.pushout_metric(sample, ref, elec, criterion),
                 search.Limits(), True)


def _pulse_steps(ctx: Context, cell, job: dict) -> Steps:
    """A pulse width search, at the pin's own transition.

    The delay trend is measured and kept but does not judge a pulse: the
    edge that ends the pulse acts on the output while it still moves, so
    the delay may fall as the width shrinks (method datasheet, section 3.1).
    More margins above the value must pass instead.
    """
    if not any(p.pin == job["pin"] and job["level"] in p.levels for p in cell.pulses):
        raise CharacterisationError(f"{cell.name} has no {job['level']} pulse on {job['pin']}")
    check = pulse.PulseCheck(cell, job["pin"], job["level"], job["related_slew"] * ctx.time_unit,
                             job["side"])
    title = {"check": f"{job['level']} {pulse.MIN_PULSE_WIDTH}", "pin": check.pin}
    elec = ctx.elec
    return Steps(check, "pulse", title, "delay", pulse.plan, pulse.evaluate,
                 lambda sample, ref: method.pushout_passes(sample, ref, elec, "delay"),
                 lambda sample, ref: method.pushout_metric(sample, ref, elec, "delay"),
                 pulse.LIMITS, False)


# largest transient step of a search run again after a failed check: with
# the usual 20 ps the step control moves clock-to-output by about 0.03 ps
# between neighbouring margins, which decides the pushout where the delay
# hardly changes with the margin (method datasheet, section 4)
FINE_STEP = "2e-12"


def fine_step(chosen) -> str:
    """The rerun's largest step: 2 ps, or the corner's own where that is finer."""
    return chosen.max_step if float(chosen.max_step) < float(FINE_STEP) else FINE_STEP


def run_search(ctx: Context, job: dict) -> dict:
    kind = job.get("search", SEARCHES[0])
    if kind not in SEARCHES:
        raise CharacterisationError(f"unknown search {kind!r}")
    # a study search stops at the pushout value (search.Interpolation.run)
    value_only = job.get("value_only", False)
    if value_only and kind != "interpolation":
        raise CharacterisationError(f"a {kind} search has no value-only form")
    started = cpu_seconds()
    cell = _cell(job["cell"])
    steps = (_pulse_steps if job["timing_type"] == pulse.MIN_PULSE_WIDTH
             else _constraint_steps)(ctx, cell, job)
    check, elec = steps.check, ctx.elec
    loads = {out: method.CONSTRAINT_LOAD for out in cell.outputs}
    runner = _runner(ctx)
    before, batches, hits = runner.count, runner.runs, runner.hits

    def simulate(chosen, margins, largest):
        plans = [steps.plan(chosen, elec, margin) for margin in margins]
        found = runner.run_many(steps.deck, cell.name, _vectors(cell), [
            dict(_deck_fields(ctx, cell, setting.waveforms, loads, steps.title),
                 stop=setting.stop, **largest) for setting in plans])
        return [steps.evaluate(data, chosen, elec, setting, margin)
                for data, setting, margin in zip(found, plans, margins)]

    prediction = job.get("prediction")
    prediction = None if prediction is None else prediction * ctx.time_unit
    gap = job.get("gap")
    gap = None if gap is None else gap * ctx.time_unit

    finders = []

    def searched(largest, judged=()):
        if kind == "bisection":
            finder = search.Search(lambda margin: simulate(check, [margin], largest)[0],
                                   steps.pushes, check.window(elec), steps.criterion,
                                   steps.limits, trend=steps.trend)
            finders.append(finder)
            return finder.run(prediction, judged=judged)
        finder = search.Interpolation(lambda margins: simulate(check, margins, largest),
                                      steps.pushes, steps.metric, check.window(elec),
                                      steps.criterion, steps.limits, trend=steps.trend)
        finders.append(finder)
        return finder.run(prediction, gap=gap, judged=judged, value_only=value_only)

    out = dict(job)
    try:
        result = searched({})
        if result.problems:
            # the whole search again on the fine step, with the margins that
            # missed a check among its own and judged by the same checks
            out.update(fine_step=True, problems_first=result.problems,
                       value_first=result.value / ctx.time_unit,
                       passfail_first=result.passfail / ctx.time_unit)
            result = searched({"max_step": fine_step(ctx.settings)}, result.flagged)
    except (search.SearchError,) + FAILURES as error:
        out.update(error=f"{type(error).__name__}: {error}",
                   samples=len(finders[-1].samples) if finders else 0)
    else:
        out.update(value=result.value / ctx.time_unit,
                   passfail=None if value_only else result.passfail / ctx.time_unit,
                   samples=result.simulations, good=result.good, problems=result.problems,
                   trend=result.trend)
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
