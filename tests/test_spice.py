# ---------------------------------------------------------------------------
# test_spice.py  Cache key, deck rendering, stimulus and ngspice runner
# ---------------------------------------------------------------------------
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lutra import kit, rawfile, spice
from lutra.spice import Runner, SimulationError, Waveform

ROOT = Path(__file__).resolve().parent.parent
PS = 1e-12
SECTION = "mos_tt"
CELL = "sg13g2_dfrbp_1"


# ---------------------------------------------------------------------------
# Cache key
# ---------------------------------------------------------------------------
@pytest.fixture
def environment(tmp_path, monkeypatch):
    """Kit files copied into tmp_path, so single bytes can be changed."""
    copies = {}
    for group, paths in (("osdi", kit.osdi_files()), ("models", kit.section_model_files(SECTION)),
                         ("init", [kit.spiceinit()])):
        folder = tmp_path / group
        folder.mkdir()
        copies[group] = [Path(shutil.copy(path, folder / path.name)) for path in paths]
    monkeypatch.setattr(kit, "osdi_files", lambda: list(copies["osdi"]))
    monkeypatch.setattr(kit, "section_model_files", lambda section: list(copies["models"]))
    monkeypatch.setattr(kit, "spiceinit", lambda: copies["init"][0])
    monkeypatch.setattr(kit, "ngspice_version", lambda: "ngspice-45 : fixed for tests")
    spice._environment_digest.cache_clear()
    yield copies
    spice._environment_digest.cache_clear()


def key(deck="* deck\n.end\n", subcircuit=".subckt cell a b\n.ends\n"):
    spice._environment_digest.cache_clear()
    return spice.cache_key(deck, subcircuit, SECTION)


def flip(path, position):
    blob = bytearray(path.read_bytes())
    blob[position] ^= 0x01
    path.write_bytes(bytes(blob))


@pytest.mark.parametrize("group, index", [("osdi", 0), ("osdi", -1), ("models", 0),
                                          ("models", -1), ("init", 0)])
def test_key_follows_one_byte_of_kit_file(environment, group, index):
    path = environment[group][index]
    before = key()
    assert key() == before
    middle = path.stat().st_size // 2
    flip(path, middle)
    changed = key()
    flip(path, middle)
    assert changed != before
    assert key() == before


def test_key_follows_ngspice_version(environment, monkeypatch):
    before = key()
    monkeypatch.setattr(kit, "ngspice_version", lambda: "ngspice-46 : fixed for tests")
    assert key() != before


def test_key_follows_deck_and_subcircuit(environment):
    deck, subcircuit = "* deck\nr1 a 0 1k\n.end\n", ".subckt cell a b\nr1 a b 1k\n.ends\n"
    before = key(deck, subcircuit)
    assert key(deck.replace("1k", "2k"), subcircuit) != before
    assert key(deck, subcircuit.replace("1k", "2k")) != before
    assert key(deck + " ", subcircuit) != before
    assert key(deck, subcircuit) == before


# ---------------------------------------------------------------------------
# Rendering
# ---------------------------------------------------------------------------
CONSTRAINT_FIELDS = dict(check="setup_rising", pin="D", related_pin="CLK", cell=CELL,
                         corner="typ_1p20V_25C", section=SECTION, subcircuit="cell.sp",
                         temperature=25, vdd=1.2, sources="vd D 0 0", ports="CLK D Q Q_N RESET_B VDD VSS",
                         loads="cq Q 0 5e-15", step="1e-12", stop="5e-9", max_step="20e-12",
                         raw="out.raw", vectors="v(q)")


def test_render_constraint_deck():
    deck = spice.render("constraint", **CONSTRAINT_FIELDS)
    assert deck.startswith("* lutra constraint: setup_rising of D to CLK on sg13g2_dfrbp_1")
    assert f".lib cornerMOSlv.lib {SECTION}" in deck
    assert spice.OPTIONS in deck
    assert "{" not in deck


@pytest.mark.parametrize("missing", ["sources", "stop", "section"])
def test_render_missing_field(missing):
    fields = {name: value for name, value in CONSTRAINT_FIELDS.items() if name != missing}
    with pytest.raises(SimulationError, match=missing):
        spice.render("constraint", **fields)


def test_render_unknown_template():
    with pytest.raises(SimulationError, match="no deck template"):
        spice.render("nokind")


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def ramp(slew):
    return slew / 0.6


def half(direction):
    return 0.5


def test_edge_without_level_change():
    wave = Waveform(1)
    wave.add(1e-9, 1, 60 * PS)
    with pytest.raises(SimulationError, match="does not change the level"):
        wave.pwl(1.2, ramp, half)

    wave = Waveform(0)
    wave.add(1e-9, 1, 60 * PS)
    wave.add(2e-9, 1, 60 * PS)
    with pytest.raises(SimulationError, match="does not change the level"):
        wave.pwl(1.2, ramp, half)


@pytest.mark.parametrize("gap, overlaps", [(-1e-15, True), (1e-15, False)])
def test_overlapping_edges(gap, overlaps):
    # first ramp runs from 0.95 ns to 1.05 ns, the second starts 50 ps before its edge
    wave = Waveform(0)
    wave.add(1.0e-9, 1, 60 * PS)
    wave.add(1.1e-9 + gap, 0, 60 * PS)
    if overlaps:
        with pytest.raises(SimulationError, match="overlap"):
            wave.pwl(1.2, ramp, half)
    else:
        assert len(wave.pwl(1.2, ramp, half)) == 5


@pytest.mark.parametrize("gap, overlaps", [(-1e-15, True), (1e-15, False)])
def test_edge_before_time_zero(gap, overlaps):
    wave = Waveform(0)
    wave.add(50 * PS + gap, 1, 60 * PS)
    if overlaps:
        with pytest.raises(SimulationError, match="overlap"):
            wave.pwl(1.2, ramp, half)
    else:
        assert wave.pwl(1.2, ramp, half)[1][0] == pytest.approx(gap, abs=1e-20)


def test_edges_sorted_by_time():
    forward, backward = Waveform(0), Waveform(0)
    forward.add(1e-9, 1, 60 * PS)
    forward.add(2e-9, 0, 60 * PS)
    backward.add(2e-9, 0, 60 * PS)
    backward.add(1e-9, 1, 60 * PS)
    assert forward.pwl(1.2, ramp, half) == backward.pwl(1.2, ramp, half)


def test_pwl_text():
    text = spice.pwl_text("RESET_B", [(0.0, 1.2), (1e-9, 1.2), (1.1e-9, 0.0)])
    assert text == "vreset_b RESET_B 0 pwl(0.000000e+00 1.2 1.000000e-09 1.2 1.100000e-09 0)"


# ---------------------------------------------------------------------------
# Runner
# ---------------------------------------------------------------------------
SMALL_DECK = """\
* lutra runner case on {cell} ({subcircuit})
va a 0 pwl(0 0 100p 1.2)
ra a b 1k
cb b 0 10f
{extra}
.control
set filetype=binary
tran 1e-12 {stop}
write {raw} {written}
.endc
.end
"""


@pytest.fixture
def runner(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "small.sp").write_text(SMALL_DECK)
    monkeypatch.setattr(spice, "DECKS", decks)
    spice.template.cache_clear()
    yield Runner(tmp_path / "build", SECTION)
    spice.template.cache_clear()


def cached_files(runner):
    return sorted(runner.cache.glob("*/*.raw"))


@pytest.mark.sim
@pytest.mark.parametrize("extra", [".foo bar", "rb b"], ids=["unknown_card", "short_instance"])
def test_runner_syntax_error(runner, extra):
    with pytest.raises(SimulationError, match="ngspice"):
        runner.run("small", CELL, ["v(a)", "v(b)"], 1e-9, extra=extra, written="v(a) v(b)")
    assert cached_files(runner) == []


@pytest.mark.sim
def test_runner_missing_vector(runner):
    with pytest.raises(SimulationError, match="v\\(b\\)"):
        runner.run("small", CELL, ["v(a)", "v(b)"], 1e-9, extra="", written="v(a)")
    assert cached_files(runner) == []


@pytest.mark.sim
def test_runner_cache_and_broken_entry(runner):
    first = runner.run("small", CELL, ["v(a)", "v(b)"], 1e-9, extra="", written="v(a) v(b)")
    assert (runner.count, runner.hits) == (1, 0)
    assert first.time[-1] >= 1e-9 * (1 - 1e-9)
    [entry] = cached_files(runner)
    size = entry.stat().st_size

    again = runner.run("small", CELL, ["v(a)", "v(b)"], 1e-9, extra="", written="v(a) v(b)")
    assert (runner.count, runner.hits) == (1, 1)
    assert list(again["v(b)"]) == list(first["v(b)"])

    # truncated entry is replaced by a new run
    entry.write_bytes(entry.read_bytes()[: size // 2])
    third = runner.run("small", CELL, ["v(a)", "v(b)"], 1e-9, extra="", written="v(a) v(b)")
    assert (runner.count, runner.hits) == (2, 1)
    assert cached_files(runner) == [entry]
    assert entry.stat().st_size == size
    assert list(rawfile.read(entry, vectors=["v(b)"])["v(b)"]) == list(third["v(b)"])


# ---------------------------------------------------------------------------
# Batches of decks in one ngspice run
# ---------------------------------------------------------------------------
BATCH_DECK = """\
* lutra batch case on {cell} ({subcircuit})
{sources}
ra a b 1k
cb b 0 10f
.control
set filetype=binary
tran {step} {stop} 0 {max_step}
write {raw} {vectors}
.endc
.end
"""


@pytest.fixture
def batch_runner(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "batch.sp").write_text(BATCH_DECK)
    monkeypatch.setattr(spice, "DECKS", decks)
    spice.template.cache_clear()
    yield lambda name: Runner(tmp_path / name, SECTION)
    spice.template.cache_clear()


def batch_item(start, stop=1e-9):
    sources = f"va a 0 pwl(0 0 {start:.6e} 0 {start + 50 * PS:.6e} 1.2)\nvz z 0 pwl(0 0.6)"
    return dict(sources=sources, step="1e-12", max_step="20e-12", stop=stop)


VECTORS = ["v(a)", "v(b)"]


@pytest.mark.sim
def test_batch_equals_lone_runs(batch_runner):
    items = [batch_item(100 * PS), batch_item(250 * PS, 1.2e-9), batch_item(400 * PS)]
    together = batch_runner("together")
    found = together.run_many("batch", CELL, VECTORS, items)
    assert (together.runs, together.count, together.hits) == (1, 3, 0)

    alone = batch_runner("alone")
    for item, data in zip(items, found):
        fields = dict(item)
        single = alone.run("batch", CELL, VECTORS, fields.pop("stop"), **fields)
        assert list(single.time) == list(data.time)
        assert list(single["v(b)"]) == list(data["v(b)"])
    assert alone.runs == 3
    # each raw file sits under the key of its lone deck
    assert sorted(p.name for p in cached_files(together)) == \
        sorted(p.name for p in cached_files(alone))
    # the edges moved with their items
    crossings = [data.time[next(n for n, v in enumerate(data["v(a)"]) if v > 0.6)]
                 for data in found]
    assert crossings[0] < crossings[1] < crossings[2]


@pytest.mark.sim
def test_batch_reads_cached_decks_back(batch_runner):
    runner = batch_runner("build")
    first = batch_item(100 * PS)
    runner.run_many("batch", CELL, VECTORS, [first])
    assert (runner.runs, runner.count) == (1, 1)
    runner.run_many("batch", CELL, VECTORS, [first, batch_item(200 * PS), batch_item(300 * PS)])
    assert (runner.runs, runner.count, runner.hits) == (2, 3, 1)


def test_batch_of_decks_that_differ_beyond_sources_is_refused(batch_runner):
    runner = batch_runner("build")
    other = dict(batch_item(200 * PS), step="2e-12")
    with pytest.raises(SimulationError, match="differ beyond their sources"):
        runner.run_many("batch", CELL, VECTORS, [batch_item(100 * PS), other])
    assert runner.runs == 0


def test_batch_of_decks_with_other_sources_is_refused(batch_runner):
    runner = batch_runner("build")
    other = batch_item(200 * PS)
    other["sources"] = other["sources"].replace("vz z", "vy y")
    with pytest.raises(SimulationError, match="differ beyond their sources"):
        runner.run_many("batch", CELL, VECTORS, [batch_item(100 * PS), other])


@pytest.mark.parametrize("line", ["va a 0 1.2", "va a 0 pwl(0 0", "ra a b 1k"])
def test_alter_lines_refuse_a_line_that_is_not_a_pwl_source(line):
    with pytest.raises(SimulationError, match="not a PWL source"):
        spice.alter_lines(line)


def test_alter_lines_set_every_source():
    assert spice.alter_lines("va a 0 pwl(0 0 1e-10 1.2)\nvz z 0 pwl(0 0.6)") == [
        "alter @va[pwl] = [ 0 0 1e-10 1.2 ]", "alter @vz[pwl] = [ 0 0.6 ]"]


@pytest.mark.sim
def test_failing_batch_runs_its_decks_alone(batch_runner):
    runner = batch_runner("build")
    broken = batch_item(200 * PS, stop=-1e-9)
    with pytest.raises(SimulationError):
        runner.run_many("batch", CELL, VECTORS, [batch_item(100 * PS), broken])
    # the batch, then the first deck alone, then the broken one alone
    assert runner.runs == 3
    assert len(cached_files(runner)) == 1


# ---------------------------------------------------------------------------
# Worker count
# ---------------------------------------------------------------------------
def test_workers_follow_affinity_mask():
    run = subprocess.run(["taskset", "-c", "0,1", sys.executable, "-c",
                          "from lutra.characterise.base import workers; print(workers())"],
                         cwd=ROOT, capture_output=True, text=True, check=True)
    assert run.stdout.strip() == "2"
