# ---------------------------------------------------------------------------
# test_search_decks.py  Both searches, batches and start-up on the kit's flop
# ---------------------------------------------------------------------------
from pathlib import Path

import pytest

from lutra import method, spice
from lutra.characterise import base, startup, worker

CELL = "sg13g2_dfrbp_1"
CORNER = "typ_1p20V_25C"


@pytest.fixture
def ctx(tmp_path, monkeypatch):
    monkeypatch.setattr(worker, "_RUNNERS", {})
    return base.context(CORNER, tmp_path / "build")


def setup_job(search, prediction=None, related=0.0186, constrained=0.0186, gap=None):
    cell = base._cell(CELL)
    constraint = next(c for c in cell.constraints if c.pin == "D")
    job = dict(cell=CELL, pin="D", timing_type="setup_rising", table="rise_constraint",
               edge="rise", side=cell.side_states(constraint)[0], side_index=0, when="",
               cls=constraint.cls, i=0, j=0, related_slew=related, constrained_slew=constrained,
               search=search)
    if prediction is not None:
        job["prediction"] = prediction
    if gap is not None:
        job["gap"] = gap
    return job


# ---------------------------------------------------------------------------
# The new search against the bisection, on the same deck
# ---------------------------------------------------------------------------
@pytest.mark.sim
def test_interpolation_agrees_with_bisection_on_the_same_deck(ctx):
    # D setup rise at 18.6 ps on both pins: 122.7 ps pushout and 94 ps pass-fail, so
    # a factor of 2 or the two criteria exchanged is far outside the bounds below
    old = worker.run_search(ctx, setup_job("bisection", prediction=0.1227))
    new = worker.run_search(ctx, setup_job("interpolation", prediction=0.1227))
    assert old["good"] and new["good"], (old["problems"], new["problems"])
    assert abs(new["value"] - old["value"]) <= 0.5e-3
    assert abs(new["passfail"] - old["passfail"]) <= 1e-3
    assert new["value"] - new["passfail"] > 0.02
    # counts: every margin a search took is a fresh transient or a cache hit; the
    # bisection runs one margin a run, the interpolating search batches them, and
    # the reference deck at the reference margin is the same for both
    assert (old["simulations"], old["runs"], old["hits"]) == (old["samples"], old["samples"], 0)
    assert new["hits"] >= 1
    assert new["simulations"] + new["hits"] == new["samples"]
    assert new["runs"] < new["simulations"]
    # every new margin lies on its lattice
    assert round(new["value"] / 0.25e-3, 6) == round(new["value"] / 0.25e-3)
    assert round(new["passfail"] / 1e-3, 6) == round(new["passfail"] / 1e-3)


@pytest.mark.sim
def test_the_value_alone_is_the_whole_search_value_on_the_deck(ctx):
    # D setup rise at (0.25, 0.0593) ns, a midpoint of the typ study, seeded at 100 ps,
    # about 14 ps above its value: the value alone takes the whole search's first
    # margins (7 of its 19 in the run that wrote this) and stops at the same value
    whole = worker.run_search(ctx, setup_job("interpolation", prediction=0.1,
                                             related=0.25, constrained=0.0593))
    alone = worker.run_search(ctx, dict(setup_job("interpolation", prediction=0.1,
                                                  related=0.25, constrained=0.0593),
                                        value_only=True))
    assert whole["good"] and alone["good"], (whole["problems"], alone["problems"])
    assert alone["value"] == whole["value"]
    assert alone["passfail"] is None and alone["problems"] == []
    # the whole search's margins were simulated first, so the value alone is all hits
    assert alone["samples"] < whole["samples"]
    assert alone["simulations"] == 0 and alone["hits"] == alone["samples"]


# ---------------------------------------------------------------------------
# Batches on the flop's constraint deck
# ---------------------------------------------------------------------------
@pytest.mark.sim
def test_batch_of_flop_decks_equals_lone_runs(ctx, tmp_path):
    cell = base._cell(CELL)
    constraint = next(c for c in cell.constraints if c.pin == "D")
    check = method.Check(cell, constraint, "setup_rising", "rise", 18.6e-12, 18.6e-12,
                         cell.side_states(constraint)[0])
    loads = {out: method.CONSTRAINT_LOAD for out in cell.outputs}
    vectors = worker._vectors(cell)
    margins = [100e-12, 122.5e-12, 300e-12]
    plans = [method.plan(check, ctx.elec, margin) for margin in margins]
    items = [dict(worker._deck_fields(ctx, cell, p.waveforms, loads), stop=p.stop) for p in plans]
    runner = worker._runner(ctx)
    together = runner.run_many("constraint", CELL, vectors, items)
    assert (runner.runs, runner.count) == (1, 3)
    lone = spice.Runner(tmp_path / "lone", ctx.elec.section)
    for item, data in zip(items, together):
        fields = dict(item)
        single = lone.run("constraint", CELL, vectors, fields.pop("stop"), **fields)
        for name in ["time"] + vectors:
            assert list(single[name]) == list(data[name]), name


# ---------------------------------------------------------------------------
# Start-up share
# ---------------------------------------------------------------------------
@pytest.mark.sim
def test_startup_share_agrees_with_the_batch_saving(ctx):
    found = startup.startup_share(ctx, repeats=5)
    assert 0 < found["startup"] < found["whole"]
    # two measures of the same cost: a deck cut to 1 ps, and the whole deck less
    # the transient time that ngspice reports for it in the same run
    assert 0.5 < found["before_transient"] / found["startup"] < 2.0
    # the batch saving is a difference of two noisy sums, so only its sign is held
    assert found["batch"] < found["lone"]


def test_transient_time_is_read_from_the_rusage_report():
    log = "Total analysis time (seconds) = 0.785016\nTransient analysis time = 0.771005\n"
    assert [float(x) for x in startup.TRANSIENT_TIME.findall(log)] == [0.771005]
    assert startup.TRANSIENT_TIME.findall("Transient load time = 0.7\n") == []


def test_startup_share_without_a_rusage_report_fails(ctx, monkeypatch):
    monkeypatch.setattr(spice.Runner, "_ngspice", lambda self, kind, cell, deck: "")
    with pytest.raises(base.CharacterisationError, match="0 transient analysis times"):
        startup.startup_share(ctx, repeats=1)


def test_startup_share_needs_a_repeat(ctx):
    with pytest.raises(base.CharacterisationError, match="repeat"):
        startup.startup_share(ctx, repeats=0)


def test_startup_share_needs_a_round(ctx):
    with pytest.raises(base.CharacterisationError, match="round"):
        startup.startup_share(ctx, repeats=1, rounds=0)
