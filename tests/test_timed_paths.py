# ---------------------------------------------------------------------------
# test_timed_paths.py  Path figures worked by hand from the subset's tables
# ---------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from lutra import kit, liberty
from lutra.characterise import base, output
from lutra.liberty import scale
from lutra.paths import compare, design, opensta, transistor
from lutra.proof.lookup import interpolate
from lutra.spice import Runner

ROOT    = Path(__file__).resolve().parent.parent
CORNER  = "typ_1p20V_25C"
CELLS   = ["sg13g2_dfrbp_1", "sg13g2_dfrbpq_2"]
# the report prints 4 digits: half its last digit, and the float rounding of a half
PRINTED = 0.5e-4 + 1e-9
# ngspice against the delay table at one grid-free load
SECOND_OPINION = 0.02

# hand-worked endpoints of the design
ARRIVAL = {"endpoint": "bank0/D", "driver": ("tap_reg", "sg13g2_dfrbpq_2", "Q"),
           "port": "tap", "receivers": [("dout_reg", "sg13g2_dfrbpq_2"),
                                        ("bank0", "sg13g2_dfrbp_1")]}
HOLD    = {"endpoint": "bank1/D", "driver": ("bank0", "sg13g2_dfrbp_1", "Q_N"),
           "receivers": [("bank1", "sg13g2_dfrbp_1")]}
TABLES  = {"rise": ("cell_rise", "rise_transition", "rise_capacitance", "rise_constraint"),
           "fall": ("cell_fall", "fall_transition", "fall_capacitance", "fall_constraint")}


# ---------------------------------------------------------------------------
# Subset tables
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def subset(tmp_path_factory):
    folder = tmp_path_factory.mktemp("timed")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PDK", kit.KIT)
        files = [ROOT / "lib" / CORNER / f"{cell}.lib" for cell in CELLS]
        path = folder / f"lutra_{CORNER}.lib"
        path.write_text(output.corner_merge(CORNER, files))
    return path


@pytest.fixture(scope="module")
def library(subset):
    return liberty.parse_file(subset)


def lookup(library, cell, pin, related, timing_type, kind, first, second) -> float:
    """A subset table at (first, second), in the order of the template's variables."""
    known = liberty.tables.templates(library)
    timings = [timing for timing in library.find("cell", cell).find("pin", pin).groups("timing")
               if timing.attr("timing_type") == timing_type and
               timing.attr("related_pin").strip('"') == related]
    assert len(timings) == 1, (cell, pin, related, timing_type)
    table = liberty.table(timings[0].find(kind), known)
    return interpolate(table.axis(1), table.axis(2), table.values(), first, second)


def pin_capacitance(library, cell, pin, attribute) -> float:
    return float(library.find("cell", cell).find("pin", pin).attr(attribute))


def load(library, case, edge) -> float:
    sdc = design.read_sdc(opensta.SDC)
    total = sdc.loads.get(case.get("port"), 0.0)
    return total + sum(pin_capacitance(library, cell, "D", TABLES[edge][2])
                       for _, cell in case["receivers"])


def clock_to_output(library, case, edge, table=0) -> float:
    _, cell, output = case["driver"]
    clock = design.read_sdc(opensta.SDC).clock_transition
    return lookup(library, cell, output, "CLK", "rising_edge", TABLES[edge][table], clock,
                  load(library, case, edge))


def check_time(library, case, edge, timing_type) -> float:
    cell = dict(case["receivers"])[case["endpoint"].split("/")[0]]
    clock = design.read_sdc(opensta.SDC).clock_transition
    data = clock_to_output(library, case, edge, table=1)
    return lookup(library, cell, "D", "CLK", timing_type, TABLES[edge][3], clock, data)


# ---------------------------------------------------------------------------
# OpenSTA run
# ---------------------------------------------------------------------------
@pytest.fixture(scope="module")
def timed(subset, tmp_path_factory):
    folder = tmp_path_factory.mktemp("sta")
    verilog, netlist = opensta.synthesise(subset, folder)
    paths, covered = opensta.read_report(opensta.timing(subset, verilog, folder))
    return paths, covered, netlist


def reported(paths, endpoint, edge, kind):
    found = [path for path in paths if (path.endpoint, path.edge, path.kind) ==
             (endpoint, edge, kind)]
    assert len(found) == 1, (endpoint, edge, kind)
    return found[0]


def test_every_subset_cell_is_on_a_reported_path(timed):
    _, covered, _ = timed
    assert covered == set(CELLS)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_arrival_is_the_clock_to_q_table_at_the_nets_load(timed, library, edge):
    paths, _, _ = timed
    hand = clock_to_output(library, ARRIVAL, edge)
    other = clock_to_output(library, ARRIVAL, "fall" if edge == "rise" else "rise")
    for kind in ("max", "min"):
        assert reported(paths, ARRIVAL["endpoint"], edge, kind).arrival == \
            pytest.approx(hand, abs=PRINTED)
    # rise and fall differ by far more than the report's rounding
    assert abs(other - hand) > 100 * PRINTED


def test_period_is_the_critical_arrival_plus_its_setup_time(timed, library):
    paths, _, _ = timed
    period, critical = compare.sta_period(paths)
    assert (critical.launch, critical.endpoint) == ("tap_reg/Q", ARRIVAL["endpoint"])
    hand = clock_to_output(library, ARRIVAL, critical.edge) + \
        check_time(library, ARRIVAL, critical.edge, "setup_rising")
    assert period == pytest.approx(hand, abs=2 * PRINTED)


def test_hold_slack_is_the_earliest_arrival_less_the_hold_time(timed, library):
    paths, _, _ = timed
    slack = compare.hold_slacks(paths)[HOLD["endpoint"]]
    assert slack.launch == "bank0/Q_N"
    hand = min(clock_to_output(library, HOLD, edge) -
               check_time(library, HOLD, edge, "hold_rising") for edge in ("rise", "fall"))
    assert slack.slack == pytest.approx(hand, abs=2 * PRINTED)


# ---------------------------------------------------------------------------
# ngspice against the table
# ---------------------------------------------------------------------------
def test_ngspice_arrival_agrees_with_the_clock_to_q_table(timed, library, tmp_path,
                                                         monkeypatch):
    monkeypatch.setenv("PDK", kit.KIT)
    _, _, netlist_json = timed
    context = base.context(CORNER, tmp_path)
    netlist = design.read_netlist(netlist_json, opensta.TOP, set(CELLS))
    bench = transistor.bench(netlist, design.read_sdc(opensta.SDC), context)
    runner = Runner(tmp_path, context.elec.section)
    found = transistor.captures(transistor.simulate(runner, bench, bench.period), bench,
                                bench.period)
    measured = transistor.arrivals(found, bench)
    for edge in ("rise", "fall"):
        spice = max(measured[(ARRIVAL["endpoint"], edge)]) / context.time_unit
        hand = clock_to_output(library, ARRIVAL, edge)
        other = clock_to_output(library, ARRIVAL, "fall" if edge == "rise" else "rise")
        assert spice == pytest.approx(hand, rel=SECOND_OPINION), edge
        # a swapped edge would be caught
        assert abs(spice - other) > 2 * SECOND_OPINION * hand, edge


# ---------------------------------------------------------------------------
# Planted library faults against the committed ngspice figures
# ---------------------------------------------------------------------------
COMMITTED = ROOT / "reports" / f"timed_paths.{CORNER}.txt"
ROW       = re.compile(r"  (\S+(?: \S+)*?)\s+(-?\d+\.\d{4})\s+(-?\d+\.\d{4})\s+[-+]\d+\.\d"
                       r"\s+\d+\.\d(?:  MISS)?")


def committed_figures() -> dict:
    """ngspice's side of the committed report: rows by section and place."""
    found, section = {}, None
    for line in COMMITTED.read_text().splitlines():
        if line and not line.startswith((" ", "#")):
            section = line.split()[0]
            continue
        match = ROW.fullmatch(line)
        if match:
            found[(section, match.group(1))] = float(match.group(3))
    return found


def figures_of(library_path: Path, folder: Path) -> list:
    """Every compared figure of an OpenSTA run on a library, ngspice's side committed."""
    verilog, netlist_json = opensta.synthesise(library_path, folder)
    paths, _ = opensta.read_report(opensta.timing(library_path, verilog, folder))
    spice = committed_figures()
    measured = {}
    for (section, where), value in spice.items():
        if section == "arrival":
            endpoint, edge, _ = where.split()
            measured.setdefault((endpoint, edge), []).append(value * 1e-9)
    arrivals = compare.arrival_figures(paths, measured, 1e-9)
    period, critical = compare.sta_period(paths)
    period_figure = compare.Figure("period", "", period,
                                   spice[("smallest", f"{critical.launch} -> {critical.endpoint}")])
    slacks = compare.hold_slacks(paths)
    holds, hold_figures = [], []
    for (section, where), value in spice.items():
        if section == "hold:":
            path = slacks[where.split(" -> ")[1]]
            holds.append(path)
            hold_figures.append(compare.Figure("hold", where, path.slack, value))
    times = compare.in_place(period_figure, critical, measured, holds, hold_figures, 1e-9)
    return arrivals + [period_figure] + hold_figures + times


def swap_constraints(library) -> None:
    for cell in library.groups("cell"):
        for pin in cell.groups("pin"):
            for timing in pin.groups("timing"):
                if timing.attr("timing_type") in ("setup_rising", "hold_rising"):
                    for table in timing.groups():
                        table.kind = {"rise_constraint": "fall_constraint",
                                      "fall_constraint": "rise_constraint"}.get(table.kind,
                                                                                table.kind)


def test_committed_figures_pass_on_the_subset(subset, tmp_path):
    figures = figures_of(subset, tmp_path)
    assert len(figures) == 26
    assert all(figure.passed for figure in figures)


@pytest.mark.parametrize("fault", ["constraints times 1.3", "rise and fall swapped"])
def test_a_wrong_constraint_table_misses_a_time_in_place(subset, tmp_path, fault):
    library = liberty.parse_file(subset)
    if fault == "constraints times 1.3":
        scale(library, ["rise_constraint", "fall_constraint"], "1.3")
    else:
        swap_constraints(library)
    planted = tmp_path / subset.name
    planted.write_text(liberty.write(library))
    missed = [figure for figure in figures_of(planted, tmp_path) if not figure.passed]
    assert any(figure.kind in ("setup time", "hold time") for figure in missed), fault
