# ---------------------------------------------------------------------------
# startup.py  ngspice start-up share of a constraint run
# ---------------------------------------------------------------------------
import os
import re
import shutil
from pathlib import Path

from lutra import method, spice
from lutra.characterise import worker
from lutra.characterise.base import CharacterisationError, Context, _cell
from lutra.characterise.grid import CONSTRAINT_GRID, SAMPLE_CELL, SAMPLE_PIN


TRANSIENT_TIME = re.compile(r"^\s*Transient analysis time\s*=\s*([0-9.eE+-]+)", re.M)


def _child_cpu() -> float:
    times = os.times()
    return times.children_user + times.children_system


def startup_share(ctx: Context, repeats: int = 5, margin: float = 200e-12,
                  rounds: int = 4) -> dict:
    """CPU seconds of one constraint deck, whole and cut to a 1 ps transient.

    The deck is the CI sample's D setup at its first grid point. The cut
    deck parses the netlist, loads the models and solves the operating
    point, which is what every run pays before its transient: its median
    over the whole deck's median is the start-up share. The second
    measure comes from the whole runs themselves: each one's CPU less the
    transient analysis time that ngspice's rusage reports for it. Last,
    `repeats` margins in one batch run are set against as many lone runs,
    `rounds` times, which gives what batching saves per added margin; that
    difference of two sums is the noisiest of the three.
    """
    if repeats < 1:
        raise CharacterisationError("the start-up share needs at least one repeat")
    if rounds < 1:
        raise CharacterisationError("the start-up share needs at least one round")
    cell = _cell(SAMPLE_CELL)
    constraint = next(c for c in cell.constraints if c.pin == SAMPLE_PIN
                      and "setup_rising" in c.checks)
    slew = CONSTRAINT_GRID[0][0] * ctx.time_unit
    check = method.Check(cell, constraint, "setup_rising", "rise", slew,
                         CONSTRAINT_GRID[1][0] * ctx.time_unit, cell.side_states(constraint)[0])
    loads = {out: method.CONSTRAINT_LOAD for out in cell.outputs}
    title = {"check": "setup_rising", "pin": check.pin, "related_pin": check.related_pin}
    runner = worker._runner(ctx)
    vectors = worker._vectors(cell)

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
        fields = worker._deck_fields(ctx, cell, setting.waveforms, loads, title)
        return runner._deck("constraint", cell.name, vectors, stop, fields)[0]

    setting = method.plan(check, ctx.elec, margin)
    whole = sorted(timed(deck(setting, setting.stop)) for _ in range(repeats))
    cut = sorted(timed(deck(setting, 1e-12)) for _ in range(repeats))
    before = sorted(before_transient(deck(setting, setting.stop)) for _ in range(repeats))
    margins = [margin + n * 1e-12 for n in range(repeats)]
    items = [dict(worker._deck_fields(ctx, cell, s.waveforms, loads, title), stop=s.stop)
             for s in (method.plan(check, ctx.elec, m) for m in margins)]

    def lone_runs() -> float:
        return sum(timed(deck(s, s.stop)) for s in (method.plan(check, ctx.elec, m)
                                                    for m in margins))

    def batch_run() -> float:
        # a build folder of its own, emptied first, so no margin comes from a cache
        folder = Path(ctx.build) / "startup"
        shutil.rmtree(folder, ignore_errors=True)
        batcher = spice.Runner(folder, ctx.elec.section)
        started = _child_cpu()
        batcher.run_many("constraint", cell.name, vectors, items)
        spent = _child_cpu() - started
        if batcher.runs != 1 or batcher.count != repeats:
            raise CharacterisationError(f"the batch took {batcher.runs} runs for"
                                        f" {batcher.count} margins, not one run for {repeats}")
        return spent

    # lone runs and batches alternate in order round by round, so that a
    # change of the machine's load during the measure falls on both sums
    lone = batch = 0.0
    for number in range(rounds):
        if number % 2:
            batch += batch_run()
            lone += lone_runs()
        else:
            lone += lone_runs()
            batch += batch_run()
    middle = repeats // 2
    return {"repeats": repeats, "rounds": rounds, "whole": whole[middle],
            "startup": cut[middle], "share": cut[middle] / whole[middle],
            "before_transient": before[middle],
            "saving_per_margin": (lone - batch) / (rounds * max(1, repeats - 1)),
            "lone": lone, "batch": batch}
