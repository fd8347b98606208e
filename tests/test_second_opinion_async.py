# ---------------------------------------------------------------------------
# test_second_opinion_async.py  Separate recovery and removal deck
# ---------------------------------------------------------------------------
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from test_second_opinion import (CASES, CELL, LIBERTY, NS, PS, PUSHOUT, VDD, SecondOpinionError,
                                 _ps, check_reference, constraint_value, measurements, pwl,
                                 run_deck, within_pushout)

TEMPLATE = CASES / "second_opinion_async.sp"

# ---------------------------------------------------------------------------
# Stimulus and criteria
# ---------------------------------------------------------------------------
# Both transitions are the grid's fastest, 18.6 ps, the first entry of each
# table. RESET_B has no when, and the method keeps only D = 1 as side state,
# the one level at which the release can change Q.
SLEW        = 0.0186                 # ns, 20-80 %
RAMP        = SLEW * NS / 0.6        # full straight ramp, 31 ps
INIT_RISE   = 0.2e-9                 # loading pulse, 50 % crossings
INIT_FALL   = 0.6e-9
CLOCK       = 3.0e-9                 # measured CLK crossing
RETURN_GAP  = 1.0e-9
OBSERVE     = 2.0e-9
LARGE       = 2.0e-9 + 2 * RAMP      # reference margin
NUDGE       = 1e-12                  # either side of the committed value
EXCURSION   = 0.10                   # of VDD, g
BAND        = 0.10                   # of VDD, settled level
PLANNED_TOL = 0.01e-12

CHECKS = {
    # name: timing_type, all rise_constraint (RESET_B released)
    "recovery": "recovery_rising",
    "removal":  "removal_rising",
}
RELEASES = ("rise", "fall")          # fall is the reversed edge


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------
def stimulus(check: str, margin: float, release: str = "rise") -> dict:
    """Timed waveforms of one sample, with the margin signed as the method signs it.

    Recovery releases RESET_B the margin before the CLK crossing, removal
    the margin after it. With release "fall" the measured RESET_B edge is
    reversed and asserts the clear instead.
    """
    if check == "recovery":
        release_at = CLOCK - margin
    elif check == "removal":
        release_at = CLOCK + margin
    else:
        raise SecondOpinionError(f"unknown check {check!r}")
    if release not in RELEASES:
        raise SecondOpinionError(f"unknown release edge {release!r}")
    if release_at - RAMP / 2 <= INIT_FALL + RAMP / 2:
        raise SecondOpinionError(f"{check} margin {margin / PS:.1f} ps reaches the loading pulse")

    clock_return = CLOCK + RAMP + RETURN_GAP
    clock, clock_end = pwl(0, [(INIT_RISE, 1), (INIT_FALL, 0), (CLOCK, 1), (clock_return, 0)])
    start = 0 if release == "rise" else 1
    reset, reset_end = pwl(start, [(release_at, 1 - start)])
    return {"clock": clock, "reset": reset, "release_at": release_at,
            "window": min(CLOCK, release_at) - RAMP / 2,
            "stop": max(clock_end, reset_end) + OBSERVE}


def render(check: str, margin: float, timing: dict, release: str = "rise") -> str:
    return TEMPLATE.read_text().format(
        check=check, margin_ps=f"{margin / PS:.3f}", clock=timing["clock"],
        reset=timing["reset"], reset_edge=release, stop=f"{timing['stop'] / PS:.3f}p",
        watch=f"{(CLOCK - RAMP) / PS:.3f}p", window=f"{timing['window'] / PS:.3f}p",
        end=f"{(timing['stop'] - 5 * PS) / PS:.3f}p")


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------
MEASURES = ("clock_at", "reset_at", "delay", "delay_qn", "q_end", "qn_end",
            "q_max", "q_min", "qn_max", "qn_min")


def simulate(folder: Path, check: str, margin: float, release: str = "rise") -> dict:
    timing = stimulus(check, margin, release)
    name = f"{check}_{release}_{margin / PS:+.3f}ps"
    found = measurements(run_deck(folder, name, render(check, margin, timing, release)), MEASURES)

    # the stimulus must cross where it was planned
    for measure, planned in (("clock_at", CLOCK), ("reset_at", timing["release_at"])):
        if found[measure] is None or abs(found[measure] - planned) > PLANNED_TOL:
            raise SecondOpinionError(f"{measure} at {found[measure]}, planned {planned:.4e} s")
    return found


# ---------------------------------------------------------------------------
# Pass criteria
# ---------------------------------------------------------------------------
def _level(sample: dict, name: str) -> float:
    value = sample.get(name)
    if value is None or not math.isfinite(value):
        raise SecondOpinionError(f"no usable {name} in {sample}")
    return value


def settled(sample: dict, q: int) -> bool:
    """Q ends at q and Q_N at its complement, each within the band."""
    high, low = ("q_end", "qn_end") if q else ("qn_end", "q_end")
    return _level(sample, high) >= (1 - BAND) * VDD and _level(sample, low) <= BAND * VDD


def excursions(sample: dict) -> dict:
    """Largest distance of each output from its reset level, either way."""
    return {"Q":   max(abs(_level(sample, "q_max")), abs(_level(sample, "q_min"))),
            "Q_N": max(abs(_level(sample, "qn_max") - VDD), abs(_level(sample, "qn_min") - VDD))}


def recovery_passes(sample: dict, reference: dict) -> bool:
    """Q captures D = 1 and both outputs stay within the pushout of the reference."""
    check_reference(reference)
    return settled(sample, 1) and within_pushout(sample, reference)


def removal_passes(sample: dict) -> bool:
    """Q holds the reset level and neither output moves g or more from it."""
    return settled(sample, 0) and max(excursions(sample).values()) < EXCURSION * VDD


# ---------------------------------------------------------------------------
# Committed values: table kind
# ---------------------------------------------------------------------------
def _lookup(path, check, table="rise_constraint"):
    return constraint_value(path, CELL, "RESET_B", "CLK", CHECKS[check], table, SLEW, SLEW)


@pytest.mark.parametrize("check", list(CHECKS))
def test_committed_release_table_is_read(check):
    assert math.isfinite(_lookup(LIBERTY, check))


@pytest.mark.parametrize("check", list(CHECKS))
def test_swapped_table_kind_is_refused(tmp_path, check):
    """Only the release edge is constrained, so a value filed under the other kind is refused.

    The committed file has no fall_constraint in either RESET_B group, and a
    copy whose RESET_B tables are filed as fall_constraint yields no release
    value at all.
    """
    with pytest.raises(SecondOpinionError):
        _lookup(LIBERTY, check, "fall_constraint")

    text = LIBERTY.read_text()
    head, reset_pin = text.split("pin (RESET_B)", 1)
    assert reset_pin.count("rise_constraint (") == 2
    swapped = tmp_path / LIBERTY.name
    swapped.write_text(head + "pin (RESET_B)" + reset_pin.replace("rise_constraint (",
                                                                  "fall_constraint ("))
    assert _lookup(swapped, check, "fall_constraint") == _lookup(LIBERTY, check)
    with pytest.raises(SecondOpinionError):
        _lookup(swapped, check)


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("check, sign", [("recovery", -1), ("removal", 1)])
def test_release_is_placed_by_the_signed_margin(check, sign):
    for margin in (120 * PS, -80 * PS):
        timing = stimulus(check, margin)
        assert timing["release_at"] == pytest.approx(CLOCK + sign * margin)
        assert timing["window"] == pytest.approx(min(CLOCK, CLOCK + sign * margin) - RAMP / 2)


@pytest.mark.parametrize("release, start, end", [("rise", "0 ", " 1.2"), ("fall", "1.2 ", " 0")])
def test_release_edge_direction(release, start, end):
    reset = stimulus("recovery", 100 * PS, release)["reset"]
    assert reset.startswith("0.000p " + start)
    assert reset.endswith(end)
    assert f"v(reset_b)=0.6 {release}=1" in render("recovery", 100 * PS,
                                                   stimulus("recovery", 100 * PS, release),
                                                   release)


def test_reference_release_clears_the_loading_pulse():
    assert stimulus("recovery", LARGE)["release_at"] == pytest.approx(CLOCK - LARGE)
    limit = CLOCK - INIT_FALL - RAMP
    assert stimulus("recovery", limit - PS)["release_at"] == pytest.approx(INIT_FALL + RAMP + PS)
    with pytest.raises(SecondOpinionError):
        stimulus("recovery", limit + PS)


@pytest.mark.parametrize("check, release", [("setup", "rise"), ("recovery", "both")])
def test_unknown_check_or_edge_raises(check, release):
    with pytest.raises(SecondOpinionError):
        stimulus(check, 100 * PS, release)


@pytest.mark.parametrize("check", list(CHECKS))
def test_rendered_deck_is_complete(check):
    deck = render(check, 50 * PS, stimulus(check, 50 * PS))
    assert deck.startswith("* second opinion: ")
    assert "{" not in deck and "}" not in deck


# ---------------------------------------------------------------------------
# ngspice output
# ---------------------------------------------------------------------------
GOOD_OUTPUT = """No. of Data Rows : 3321
clock_at            =  3.000000e-09
reset_at            =  2.867700e-09
delay               =  2.147450e-10 targ=  3.214745e-09 trig=  3.000000e-09
delay_qn            =  1.861830e-10 targ=  3.186183e-09 trig=  3.000000e-09
q_end               =  1.200000e+00
qn_end              =  2.310000e-07
q_max               =  1.200210e+00 at=  4.050000e-09
q_min               = -1.052000e-02 at=  2.870000e-09
qn_max              =  1.210520e+00 at=  2.870000e-09
qn_min              = -2.100000e-04 at=  4.050000e-09
"""
FAILED_DELAY = """Error: measure  delay  trig(TARG) : out of interval
 meas tran delay    trig v(clk) val=0.6 rise=2 targ v(q)   val=0.6 rise=1 td=2969.000p failed!
"""


def test_output_is_read():
    found = measurements(GOOD_OUTPUT, MEASURES)
    assert found["delay"] == pytest.approx(214.745e-12)
    assert found["q_min"] == pytest.approx(-10.52e-3)
    assert found["qn_max"] == pytest.approx(1.21052)


def test_failed_delay_reads_as_none_and_fails():
    text = GOOD_OUTPUT.replace(GOOD_OUTPUT.splitlines()[3] + "\n", FAILED_DELAY)
    found = measurements(text, MEASURES)
    assert found["delay"] is None
    assert not recovery_passes(found, REFERENCE_SAMPLE)


@pytest.mark.parametrize("text", [
    "",
    GOOD_OUTPUT.replace("qn_min", "qn_low"),
    GOOD_OUTPUT.replace("1.200210e+00", "garbage"),
    GOOD_OUTPUT + "doAnalyses: TRAN:  Timestep too small; time = 3e-09\n",
    GOOD_OUTPUT + "Error: no such vector v(reset_b)\n",
    "Fatal error: cannot open sg13g2_dfrbp_1.sp\n" + GOOD_OUTPUT,
])
def test_garbled_output_raises(text):
    with pytest.raises(SecondOpinionError):
        measurements(text, MEASURES)


# ---------------------------------------------------------------------------
# Recovery criterion
# ---------------------------------------------------------------------------
REFERENCE_SAMPLE = {"delay": 210.0e-12, "delay_qn": 180.0e-12}


def captured(delay=210.0e-12, delay_qn=180.0e-12, q_end=VDD, qn_end=0.0):
    return {"delay": delay, "delay_qn": delay_qn, "q_end": q_end, "qn_end": qn_end}


def test_pushout_limit_passes_and_just_past_fails():
    limit = (1 + PUSHOUT) * REFERENCE_SAMPLE["delay"]
    assert recovery_passes(captured(delay=limit), REFERENCE_SAMPLE)
    assert not recovery_passes(captured(delay=limit * (1 + 1e-9)), REFERENCE_SAMPLE)


def test_worse_output_decides_recovery_in_both_orders():
    limit_q = (1 + PUSHOUT) * REFERENCE_SAMPLE["delay"]
    limit_qn = (1 + PUSHOUT) * REFERENCE_SAMPLE["delay_qn"]
    assert recovery_passes(captured(delay=limit_q, delay_qn=limit_qn), REFERENCE_SAMPLE)
    assert not recovery_passes(captured(delay=limit_q, delay_qn=limit_qn * 1.001),
                               REFERENCE_SAMPLE)
    assert not recovery_passes(captured(delay=limit_q * 1.001, delay_qn=limit_qn),
                               REFERENCE_SAMPLE)


@pytest.mark.parametrize("change", [
    {"q_end": (1 - BAND) * VDD - 1e-6},
    {"qn_end": BAND * VDD + 1e-6},
    {"q_end": 0.0, "qn_end": VDD},
    {"delay": None},
    {"delay_qn": None},
])
def test_missed_capture_fails(change):
    assert recovery_passes(captured(q_end=(1 - BAND) * VDD, qn_end=BAND * VDD), REFERENCE_SAMPLE)
    assert not recovery_passes(captured(**change), REFERENCE_SAMPLE)


@pytest.mark.parametrize("reference", [{"delay": None, "delay_qn": 180e-12},
                                       {"delay": 210e-12, "delay_qn": 0.0},
                                       {"delay": float("nan"), "delay_qn": 180e-12}, {}])
def test_unusable_reference_raises(reference):
    with pytest.raises(SecondOpinionError):
        recovery_passes(captured(), reference)


@pytest.mark.parametrize("change", [{"q_end": None}, {"qn_end": float("nan")}])
def test_missing_final_level_raises(change):
    with pytest.raises(SecondOpinionError):
        recovery_passes(captured(**change), REFERENCE_SAMPLE)


# ---------------------------------------------------------------------------
# Removal criterion
# ---------------------------------------------------------------------------
def held(q=0.0, qn=0.0, q_end=0.0, qn_end=VDD):
    """Sample with Q peaking q above 0 and Q_N dipping qn below VDD."""
    return {"q_max": q, "q_min": 0.0, "qn_max": VDD, "qn_min": VDD - qn,
            "q_end": q_end, "qn_end": qn_end}


def test_excursion_just_under_g_passes_and_at_g_fails():
    bound = EXCURSION * VDD
    assert removal_passes(held(q=bound * (1 - 1e-9)))
    assert not removal_passes(held(q=bound))
    assert not removal_passes(held(q=bound * (1 + 1e-9)))


def test_worse_output_decides_removal_in_both_orders():
    bound = EXCURSION * VDD
    assert removal_passes(held(q=0.5 * bound, qn=0.9 * bound))
    assert not removal_passes(held(q=0.5 * bound, qn=1.01 * bound))
    assert not removal_passes(held(q=1.01 * bound, qn=0.5 * bound))


def test_excursion_counts_either_direction():
    sample = {**held(), "q_min": -0.13, "qn_max": VDD + 0.02}
    assert excursions(sample) == pytest.approx({"Q": 0.13, "Q_N": 0.02})
    assert not removal_passes(sample)


def test_lost_reset_level_fails():
    assert not removal_passes(held(q_end=BAND * VDD + 1e-6))
    assert not removal_passes(held(qn_end=(1 - BAND) * VDD - 1e-6))


@pytest.mark.parametrize("name", ["q_max", "q_min", "qn_max", "qn_min", "q_end", "qn_end"])
def test_missing_removal_measure_raises(name):
    with pytest.raises(SecondOpinionError):
        removal_passes({**held(), name: None})


# ---------------------------------------------------------------------------
# Committed values against the separate deck
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every simulated sample, by check and purpose, with the committed values."""
    folder = tmp_path_factory.mktemp("async")
    values = {check: _lookup(LIBERTY, check) * NS for check in CHECKS}
    recovery, removal = values["recovery"], values["removal"]
    plan = {
        ("recovery", "reference"): ("recovery", LARGE, "rise"),
        ("recovery", "above"):     ("recovery", recovery + NUDGE, "rise"),
        ("recovery", "below"):     ("recovery", recovery - NUDGE, "rise"),
        ("removal", "above"):      ("removal", removal + NUDGE, "rise"),
        ("removal", "below"):      ("removal", removal - NUDGE, "rise"),
        ("recovery", "reversed"):  ("recovery", recovery + NUDGE, "fall"),
        ("removal", "reversed"):   ("removal", removal + NUDGE, "fall"),
        ("recovery", "mirrored"):  ("recovery", -(recovery + NUDGE), "rise"),
        ("removal", "mirrored"):   ("removal", -(removal - NUDGE), "rise"),
    }
    with ThreadPoolExecutor(max_workers=len(plan)) as pool:
        found = dict(zip(plan, pool.map(lambda args: simulate(folder, *args), plan.values())))
    return values, found


def _recovery_report(value, reference, above, below):
    return (f"recovery value {_ps(value)}: reference Q {_ps(reference['delay'])}"
            f" (Q_N {_ps(reference['delay_qn'])}), at +1 ps Q {_ps(above['delay'])}"
            f" (Q_N {_ps(above['delay_qn'])}, Q ends {above['q_end']:.3f} V), at -1 ps"
            f" Q {_ps(below['delay'])} (Q_N {_ps(below['delay_qn'])},"
            f" Q ends {below['q_end']:.3f} V), limits {_ps((1 + PUSHOUT) * reference['delay'])}"
            f" (Q_N {_ps((1 + PUSHOUT) * reference['delay_qn'])})")


def _removal_report(value, above, below):
    return (f"removal value {_ps(value)}: excursion at +1 ps"
            f" Q {excursions(above)['Q']:.4f} V, Q_N {excursions(above)['Q_N']:.4f} V,"
            f" at -1 ps Q {excursions(below)['Q']:.4f} V, Q_N {excursions(below)['Q_N']:.4f} V,"
            f" bound {EXCURSION * VDD:.3f} V")


@pytest.mark.sim
def test_recovery_against_separate_deck(runs):
    values, found = runs
    reference, above, below = (found["recovery", purpose]
                               for purpose in ("reference", "above", "below"))
    report = _recovery_report(values["recovery"], reference, above, below)
    print(report)

    assert settled(reference, 1), report
    assert recovery_passes(above, reference), report
    assert not recovery_passes(below, reference), report


@pytest.mark.sim
def test_removal_against_separate_deck(runs):
    values, found = runs
    above, below = found["removal", "above"], found["removal", "below"]
    report = _removal_report(values["removal"], above, below)
    print(report)

    assert removal_passes(above), report
    assert not removal_passes(below), report


@pytest.mark.sim
def test_swapped_release_does_not_pass_the_same_checks(runs):
    """A deck with the release edge reversed or on the other side of CLK fails the pair.

    Reversed, RESET_B falls where it should rise. At the committed value
    plus 1 ps this clears the flop instead of releasing it, so recovery
    never captures and removal sees Q leave the loaded 1. Mirrored, the
    margin's sign is swapped, which puts the release on the other side of
    the CLK edge. Recovery then releases after the clock and does not
    capture at +1 ps, and removal holds the reset level at -1 ps, where the
    committed value must fail. Either way the +1 ps pass and -1 ps fail
    that the committed values meet do not both hold. A swap of the table
    kind is refused on reading (test_swapped_table_kind_is_refused).
    """
    _, found = runs
    reference = found["recovery", "reference"]
    report = "; ".join(
        f"{check} {purpose}: delay Q {_ps(found[check, purpose]['delay'])},"
        f" Q ends {found[check, purpose]['q_end']:.3f} V,"
        f" worst excursion {max(excursions(found[check, purpose]).values()):.4f} V"
        for check in CHECKS for purpose in ("reversed", "mirrored"))
    print(report)

    assert not recovery_passes(found["recovery", "reversed"], reference), report
    assert not removal_passes(found["removal", "reversed"]), report
    assert not recovery_passes(found["recovery", "mirrored"], reference), report
    assert removal_passes(found["removal", "mirrored"]), report
