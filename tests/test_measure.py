# ---------------------------------------------------------------------------
# test_measure.py  Crossing, transition and settling measurements
# ---------------------------------------------------------------------------
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from lutra import kit, measure
from lutra.measure import (MeasureError, crossing, excursion, final_level, settled,
                           transition)
from lutra.rawfile import read

CASES = Path(__file__).parent / "cases"
VDD = 1.2
TAU = 50e-12


def ramp(points=101):
    time = np.linspace(0, 1e-9, points)
    return time, VDD * time / 1e-9


def charging():
    time = np.linspace(0, 10 * TAU, 60) ** 1.3 / (10 * TAU) ** 0.3
    return time, VDD * (1 - np.exp(-time / TAU))


def pulse(first):
    """Trapezoid that rises at 200 ps and falls at 600 ps, or the inverse."""
    time = np.linspace(0, 1e-9, 201)
    shape = np.interp(time, [0, 150e-12, 250e-12, 550e-12, 650e-12, 1e-9], [0, 0, 1, 1, 0, 0])
    return time, VDD * (shape if first == "rise" else 1 - shape)


# ---------------------------------------------------------------------------
# Crossing
# ---------------------------------------------------------------------------
def test_ramp_crossing():
    time, values = ramp()
    assert crossing(time, values, 0.6, "rise") == pytest.approx(0.5e-9, abs=1e-18)
    assert crossing(time, values, 0.3, "rise") == pytest.approx(0.25e-9, abs=1e-18)
    with pytest.raises(MeasureError, match="no fall crossing"):
        crossing(time, values, 0.6, "fall")


def test_exponential_crossings():
    time, values = charging()
    assert crossing(time, values, VDD / 2, "rise") == pytest.approx(TAU * math.log(2), abs=0.05e-12)
    assert crossing(time, VDD - values, VDD / 2, "fall") == pytest.approx(TAU * math.log(2), abs=0.05e-12)
    level = VDD * (1 - math.exp(-3))
    assert crossing(time, values, level, "rise") == pytest.approx(3 * TAU, abs=0.1e-12)


def test_crossing_needs_one_neighbour_either_side_of_the_pair(monkeypatch):
    # PCHIP slopes come from adjacent samples, so a wider window changes nothing
    generator = np.random.default_rng(7)
    found = {}
    for neighbours in (1, 3, 6):
        monkeypatch.setattr(measure, "NEIGHBOURS", neighbours)
        found[neighbours] = []
        for _ in range(100):
            time = np.cumsum(generator.uniform(0.1, 1.0, 40))
            values = np.cumsum(generator.uniform(-0.5, 1.0, 40))
            level = float(values[0] + values[-1]) / 2
            found[neighbours] += [crossing(time, values, level, "rise"),
                                  crossing(time, -values, -level, "fall")]
        generator = np.random.default_rng(7)
    assert found[1] == found[3] == found[6]


def test_crossing_on_a_sample():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert crossing(time, [0, 0.5, 1, 1], 0.5, "rise") == 1.0
    assert crossing(time, [1, 0.5, 0, 0], 0.5, "fall") == 1.0


def test_after_limit():
    time, values = ramp()
    just = 1e-18
    assert crossing(time, values, 0.6, "rise", after=0.5e-9 - just) == pytest.approx(0.5e-9, abs=1e-18)
    with pytest.raises(MeasureError):
        crossing(time, values, 0.6, "rise", after=0.5e-9 + 1e-15)


def test_after_skips_to_next_edge():
    time, values = pulse("rise")
    second = np.concatenate((time, time[1:] + 1e-9))
    twice = np.concatenate((values, values[1:]))
    assert crossing(second, twice, 0.6, "rise") == pytest.approx(200e-12, abs=1e-18)
    assert crossing(second, twice, 0.6, "rise", after=201e-12) == pytest.approx(1.2e-9, abs=1e-18)


def test_before_limit():
    time, values = ramp()
    assert crossing(time, values, 0.6, "rise", before=0.5e-9 + 1e-15) == pytest.approx(0.5e-9)
    with pytest.raises(MeasureError):
        crossing(time, values, 0.6, "rise", before=0.5e-9 - 1e-15)


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_direction_on_pulse(first):
    time, values = pulse(first)
    second = "fall" if first == "rise" else "rise"
    assert crossing(time, values, 0.6, first) == pytest.approx(200e-12, abs=1e-18)
    assert crossing(time, values, 0.6, second) == pytest.approx(600e-12, abs=1e-18)


def test_bad_direction():
    time, values = ramp()
    with pytest.raises(MeasureError, match="direction"):
        crossing(time, values, 0.6, "up")
    with pytest.raises(MeasureError, match="direction"):
        transition(time, values, 0.24, 0.96, "up")


# ---------------------------------------------------------------------------
# Transition
# ---------------------------------------------------------------------------
def test_transition_ramp_and_exponential():
    time, values = ramp()
    assert transition(time, values, 0.2 * VDD, 0.8 * VDD, "rise") == pytest.approx(0.6e-9, abs=1e-18)
    time, values = charging()
    assert transition(time, values, 0.2 * VDD, 0.8 * VDD, "rise") == pytest.approx(TAU * math.log(4), abs=0.1e-12)
    assert transition(time, VDD - values, 0.2 * VDD, 0.8 * VDD, "fall") == pytest.approx(TAU * math.log(4), abs=0.1e-12)


@pytest.mark.parametrize("first", ["rise", "fall"])
def test_transition_on_pulse(first):
    time, values = pulse(first)
    second = "fall" if first == "rise" else "rise"
    assert transition(time, values, 0.24, 0.96, first) == pytest.approx(60e-12, abs=1e-18)
    assert transition(time, values, 0.24, 0.96, second) == pytest.approx(60e-12, abs=1e-18)
    with pytest.raises(MeasureError):
        transition(time, values, 0.24, 0.96, second, after=700e-12)


def test_transition_levels_in_order():
    time, values = ramp()
    with pytest.raises(MeasureError, match="not below"):
        transition(time, values, 0.96, 0.24, "rise")


# ---------------------------------------------------------------------------
# Settling, excursion and final level
# ---------------------------------------------------------------------------
def step_to(final):
    time = np.linspace(0, 4e-9, 401)
    return time, np.where(time < 1e-9, 0.0, final)


@pytest.mark.parametrize("fraction, expected", [(0.099, True), (0.101, False)])
@pytest.mark.parametrize("sign", [1, -1])
def test_settle_band(fraction, expected, sign):
    time, values = step_to(VDD + sign * fraction * VDD)
    assert settled(time, values, VDD, VDD, 0, 4e-9) is expected


@pytest.mark.parametrize("at, expected", [(2.9e-9, True), (3.1e-9, False), (3.98e-9, False)])
def test_settle_glitch(at, expected):
    time, values = step_to(VDD)
    values = values.copy()
    values[np.argmin(abs(time - at))] = 0.5 * VDD
    assert settled(time, values, VDD, VDD, 0, 4e-9) is expected


def test_settle_judged_at_end_between_samples():
    time = np.array([0, 1e-9, 2e-9, 3e-9, 4e-9])
    values = np.array([0, 0, 1.2, 1.2, 0])
    assert settled(time, values, VDD, VDD, 0, 3.05e-9) is True
    assert settled(time, values, VDD, VDD, 0, 3.2e-9) is False


def test_settle_needs_cover():
    time, values = step_to(VDD)
    with pytest.raises(MeasureError, match="does not cover"):
        settled(time, values, VDD, VDD, 0, 4.1e-9)
    with pytest.raises(MeasureError, match="does not cover"):
        settled(time, values, VDD, VDD, -1e-12, 4e-9)


@pytest.mark.parametrize("bump, dip", [(0.3, 0.2), (0.2, 0.3)])
def test_excursion_picks_larger_side(bump, dip):
    time = np.linspace(0, 1e-9, 11)
    values = np.zeros(11)
    values[3], values[7] = bump, -dip
    assert excursion(time, values, 0.0, 0, 1e-9) == pytest.approx(max(bump, dip))
    assert excursion(time, values, 0.0, 0.5e-9, 1e-9) == pytest.approx(dip)


def test_excursion_interpolated_ends():
    time, values = ramp(11)
    assert excursion(time, values, 0.0, 0.25e-9, 0.75e-9) == pytest.approx(0.75 * VDD)
    assert excursion(time, values, VDD, 0.25e-9, 0.75e-9) == pytest.approx(0.75 * VDD)
    with pytest.raises(MeasureError):
        excursion(time, values, 0.0, 0.5e-9, 1.5e-9)
    with pytest.raises(MeasureError, match="empty window"):
        excursion(time, values, 0.0, 0.5e-9, 0.5e-9)


def test_final_level():
    time, values = ramp(11)
    assert final_level(time, values, 0.55e-9) == pytest.approx(0.55 * VDD)
    assert final_level(time, values, 1e-9) == pytest.approx(VDD)
    with pytest.raises(MeasureError):
        final_level(time, values, 1.01e-9)


def test_final_level_at_and_before_the_first_point():
    time, values = ramp(11)
    assert final_level(time, values, time[0]) == pytest.approx(values[0])
    assert final_level(time, values, 0.5 * (time[0] + time[1])) == \
        pytest.approx(0.5 * (values[0] + values[1]))
    with pytest.raises(MeasureError, match="outside waveform"):
        final_level(time, values, time[0] - 0.01e-9)


# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------
def _garbled():
    time, values = ramp(11)
    swapped = time.copy()
    swapped[[4, 5]] = swapped[[5, 4]]
    repeated = time.copy()
    repeated[5] = repeated[4]
    with_nan = values.copy()
    with_nan[3] = np.nan
    time_nan = time.copy()
    time_nan[3] = np.nan
    return {
        "short values": (time, values[:-1]),
        "swapped time": (swapped, values),
        "repeated time": (repeated, values),
        "nan value": (time, with_nan),
        "nan time": (time_nan, values),
        "one point": (time[:1], values[:1]),
        "two-dimensional": (time.reshape(1, -1), values.reshape(1, -1)),
    }


CALLS = {
    "crossing": lambda t, v: crossing(t, v, 0.6, "rise"),
    "transition": lambda t, v: transition(t, v, 0.24, 0.96, "rise"),
    "settled": lambda t, v: settled(t, v, VDD, VDD, 0, 1e-9),
    "excursion": lambda t, v: excursion(t, v, 0.0, 0, 1e-9),
    "final_level": lambda t, v: final_level(t, v, 1e-9),
}


@pytest.mark.parametrize("case", list(_garbled()))
@pytest.mark.parametrize("call", list(CALLS))
def test_garbled_input(case, call):
    time, values = _garbled()[case]
    with pytest.raises(MeasureError):
        CALLS[call](time, values)


# ---------------------------------------------------------------------------
# Second opinion against ngspice's own meas
# ---------------------------------------------------------------------------
@pytest.mark.sim
def test_inverter_against_ngspice_meas(tmp_path):
    shutil.copy(CASES / "raw_inverter.sp", tmp_path / "deck.sp")
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True,
                         text=True, stdin=subprocess.DEVNULL, timeout=120,
                         env={**os.environ, "PDK": kit.KIT})
    assert run.returncode == 0, run.stdout + run.stderr
    meas = {name: float(value) for name, value in
            re.findall(r"^(\w+)\s+=\s+(\S+)", run.stdout, re.M)}
    names = ["in_rise", "in_fall", "out_fall", "out_rise",
             "delay_hl", "delay_lh", "slew_fall", "slew_rise"]
    assert set(names) <= set(meas), run.stdout

    data = read(tmp_path / "binary.raw", vectors=["in", "out"], end_time=2e-9)
    time, vin, vout = data.time, data["in"], data["out"]
    half = VDD / 2
    found = {
        "in_rise": crossing(time, vin, half, "rise"),
        "in_fall": crossing(time, vin, half, "fall"),
        "out_fall": crossing(time, vout, half, "fall"),
        "out_rise": crossing(time, vout, half, "rise"),
    }
    found["delay_hl"] = found["out_fall"] - found["in_rise"]
    found["delay_lh"] = found["out_rise"] - found["in_fall"]
    for name in names[:6]:
        assert found[name] == pytest.approx(meas[name], abs=0.5e-12), name

    slews = {
        "slew_fall": transition(time, vout, 0.2 * VDD, 0.8 * VDD, "fall"),
        "slew_rise": transition(time, vout, 0.2 * VDD, 0.8 * VDD, "rise"),
    }
    for name, value in slews.items():
        assert value == pytest.approx(meas[name], abs=1e-12), name
    assert slews["slew_fall"] != pytest.approx(slews["slew_rise"], abs=0.5e-12)
