# ---------------------------------------------------------------------------
# test_corner_deck.py  Corner facts of the characterisation's constraint deck
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest
from test_second_opinion import CORNERS, TYPICAL, Corner

from lutra import method, spice
from lutra.characterise import base, worker

CELL      = "sg13g2_dfrbp_1"
MODELS    = "cornerMOSlv.lib"
SLEW      = 0.0186                   # ns, first grid point of both axes
MARGIN    = 100e-12                  # any margin, the corner lines do not depend on it
TOLERANCE = 1e-9
SLOW      = "slow_1p08V_125C"


class DeckError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Deck as the characterisation writes it
# ---------------------------------------------------------------------------
def constraint_deck(corner: str, build: Path) -> str:
    """D setup_rising deck of the flop at its first grid point, as run alone.

    A batch of margins differs only in its .control block, so it carries
    the same corner lines.
    """
    ctx = base.context(corner, build)
    cell = base._cell(CELL)
    constraint = next(item for item in cell.constraints
                      if item.pin == "D" and "setup_rising" in item.checks)
    job = dict(cell=CELL, pin="D", timing_type="setup_rising", edge="rise", when="",
               side=cell.side_states(constraint)[0], related_slew=SLEW, constrained_slew=SLEW)
    steps = worker._constraint_steps(ctx, cell, job)
    setting = steps.plan(steps.check, ctx.elec, MARGIN)
    loads = {out: method.CONSTRAINT_LOAD for out in cell.outputs}
    fields = worker._deck_fields(ctx, cell, setting.waveforms, loads, steps.title)
    runner = spice.Runner(build, ctx.elec.section)
    deck, _, _ = runner._deck(steps.deck, CELL, worker._vectors(cell), setting.stop, fields)
    return deck


@pytest.fixture(scope="module")
def decks(tmp_path_factory):
    return {corner: constraint_deck(corner, tmp_path_factory.mktemp(corner))
            for corner in CORNERS}


# ---------------------------------------------------------------------------
# Corner checker
# ---------------------------------------------------------------------------
PWL_SOURCE = re.compile(r"^v\S*\s+(\S+)\s+0\s+pwl\((.*)\)\s*$", re.I | re.M)


def _number(text: str, what: str) -> float:
    try:
        return float(text)
    except ValueError:
        raise DeckError(f"{what} reads {text!r}") from None


def _only(lines: list, what: str) -> list:
    if len(lines) != 1:
        raise DeckError(f"{len(lines)} {what} lines, expected one")
    return lines[0]


def check_corner(deck: str, corner: Corner) -> None:
    """Raise DeckError unless deck loads, heats and drives exactly corner."""
    lines = [line.lower().split() for line in deck.splitlines() if line.strip()]

    # model section
    fields = _only([fields for fields in lines if fields[0] == ".lib"], ".lib")
    if len(fields) != 3 or Path(fields[1]).name != MODELS.lower():
        raise DeckError(f".lib line {' '.join(fields)!r} does not load {MODELS} with a section")
    if fields[2] != corner.section:
        raise DeckError(f"section {fields[2]}, expected {corner.section}")

    # temperature
    fields = _only([fields for fields in lines if fields[0] == ".temp"], ".temp")
    if len(fields) != 2:
        raise DeckError(f".temp line {' '.join(fields)!r} holds no single value")
    temperature = _number(fields[1], ".temp")
    if abs(temperature - corner.temperature) > TOLERANCE:
        raise DeckError(f".temp {temperature:g}, expected {corner.temperature:g}")

    # supply
    fields = _only([fields for fields in lines
                    if fields[0].startswith("v") and fields[1:3] == ["vdd", "0"]], "VDD supply")
    if len(fields) != 4:
        raise DeckError(f"supply line {' '.join(fields)!r} is not a plain DC source")
    vdd = _number(fields[3], "VDD")
    if abs(vdd - corner.vdd) > TOLERANCE:
        raise DeckError(f"VDD {vdd:g} V, expected {corner.vdd:g} V")

    # stimulus
    swings = {}
    for node, body in PWL_SOURCE.findall(deck):
        values = body.split()
        if not values or len(values) % 2:
            raise DeckError(f"PWL of {node} does not hold time and value pairs")
        levels = [_number(value, f"PWL level of {node}") for value in values[1::2]]
        for level in levels:
            if min(abs(level), abs(level - corner.vdd)) > TOLERANCE:
                raise DeckError(f"{node} is driven to {level:g} V, not 0 or {corner.vdd:g} V")
        swings[node.upper()] = (min(levels), max(levels))
    for node in ("CLK", "D"):
        if node not in swings:
            raise DeckError(f"no PWL source on {node}")
        low, high = swings[node]
        if abs(low) > TOLERANCE or abs(high - corner.vdd) > TOLERANCE:
            raise DeckError(f"{node} swings {low:g} V to {high:g} V, not 0 to {corner.vdd:g} V")


# ---------------------------------------------------------------------------
# Rendered decks
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("corner", list(CORNERS))
def test_rendered_deck_follows_its_corner(decks, corner):
    deck = decks[corner]
    assert deck.splitlines()[0] == \
        f"* lutra constraint: setup_rising of D to CLK on {CELL}, {corner}"
    check_corner(deck, CORNERS[corner])


@pytest.mark.parametrize("deck_corner, checker_corner", [(TYPICAL, SLOW), (SLOW, TYPICAL)])
def test_deck_of_the_other_corner_is_refused(decks, deck_corner, checker_corner):
    with pytest.raises(DeckError):
        check_corner(decks[deck_corner], CORNERS[checker_corner])


def _edit(deck: str, start: str, edit) -> str:
    """deck with its one line that begins with start passed through edit."""
    found = [line for line in deck.splitlines() if line.startswith(start)]
    assert len(found) == 1, f"{len(found)} lines begin with {start!r}"
    changed = deck.replace(found[0], edit(found[0]))
    assert changed != deck
    return changed


def _sources_to(deck: str, level: str) -> str:
    """Every PWL level of 1.08 V moved to level, the supply left alone."""
    changed = PWL_SOURCE.sub(
        lambda match: re.sub(r"(?<=\s)1\.08(?=[\s)])", level, match.group(0)), deck)
    assert changed != deck
    return changed


# each line alone at its typical value
@pytest.mark.parametrize("change, message", [
    (lambda deck: _edit(deck, ".lib", lambda line: line.replace("mos_ss", "mos_tt")),
     "section mos_tt"),
    (lambda deck: _edit(deck, ".temp", lambda line: ".temp 25"), ".temp 25"),
    (lambda deck: _edit(deck, "vvdd", lambda line: "vvdd VDD 0 1.2"), "VDD 1.2 V"),
    (lambda deck: _sources_to(deck, "1.2"), "driven to 1.2 V"),
], ids=["section", "temperature", "supply", "stimulus"])
def test_slow_deck_with_one_typical_line_is_refused(decks, change, message):
    with pytest.raises(DeckError, match=re.escape(message)):
        check_corner(change(decks[SLOW]), CORNERS[SLOW])


# ---------------------------------------------------------------------------
# Missing and garbled decks
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("start, edit", [
    (".lib",  lambda line: ""),
    (".temp", lambda line: ""),
    ("vvdd",  lambda line: ""),
    ("vclk",  lambda line: ""),
    ("vd ",   lambda line: ""),
    (".temp", lambda line: f"{line}\n{line}"),
    (".temp", lambda line: ".temp"),
    (".temp", lambda line: ".temp hot"),
    (".lib",  lambda line: ".lib cornerMOSlv.lib"),
    (".lib",  lambda line: line.replace("cornerMOSlv", "cornerRES")),
    ("vvdd",  lambda line: "vvdd VDD 0 pwl(0 0 1n 1.08)"),
    ("vd ",   lambda line: line.replace(")", " 3e-09)")),
    ("vd ",   lambda line: line.replace(" 1.08)", " 0.54)")),
], ids=["no-lib", "no-temp", "no-supply", "no-clock", "no-data", "two-temp", "empty-temp",
        "word-temp", "no-section", "other-models", "pwl-supply", "odd-pwl", "half-swing"])
def test_missing_or_garbled_deck_is_refused(decks, start, edit):
    with pytest.raises(DeckError):
        check_corner(_edit(decks[SLOW], start, edit), CORNERS[SLOW])


def test_empty_deck_is_refused():
    with pytest.raises(DeckError):
        check_corner("", CORNERS[SLOW])
