# ---------------------------------------------------------------------------
# run.py  Timed paths of one corner: Yosys, OpenSTA, ngspice, verdict
# ---------------------------------------------------------------------------
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from lutra import liberty
from lutra.characterise import base
from lutra.paths import compare, design, opensta, transistor
from lutra.spice import Runner

COMMAND = "bin/lutra paths --corner {corner}"


# ---------------------------------------------------------------------------
# ngspice tasks, one a worker
# ---------------------------------------------------------------------------
def _task(build: str, bench: transistor.Bench, kind: str, argument, latest: dict):
    runner = Runner(Path(build), bench.elec.section)
    if kind == "relaxed":
        found = transistor.captures(transistor.simulate(runner, bench, bench.period), bench,
                                    bench.period)
    elif kind == "period":
        found = transistor.smallest_period(runner, bench, latest, argument)
    else:
        register, guess = argument
        found = transistor.largest_skew(runner, bench, latest, register, guess)
    return found, runner.count, runner.hits


def subset_cells(path: Path) -> set:
    library = liberty.parse_file(path)
    return {cell.name for cell in library.groups("cell")}


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------
def run(corner: str, build: Path, jobs: int | None = None) -> tuple[str, bool]:
    """Report text of one corner and whether every figure is within the bound."""
    build = Path(build)
    subset = build / "lib" / corner / f"lutra_{corner}.lib"
    if not subset.is_file():
        raise design.PathError(f"no merged subset {subset}: run make lib first")
    folder = build / "paths" / corner
    context = base.context(corner, build)
    to_s = context.time_unit

    # Yosys and OpenSTA
    verilog, netlist_json = opensta.synthesise(subset, folder)
    output = opensta.timing(subset, verilog, folder)
    (folder / "sta.txt").write_text(output)
    paths, covered = opensta.read_report(output)
    cells = subset_cells(subset)
    if covered != cells:
        raise design.PathError(f"the coverage step found {sorted(covered)}, not {sorted(cells)}")
    netlist = design.read_netlist(netlist_json, opensta.TOP, cells)
    bench = transistor.bench(netlist, design.read_sdc(opensta.SDC), context)
    period, critical = compare.sta_period(paths)
    cell_of = {instance.name: instance.cell for instance in netlist.instances}
    holds = compare.hold_endpoints(paths, cell_of)
    compare.coverage(cells, cell_of, paths, holds)

    # ngspice: the relaxed runs first, at the design's loads and at the
    # characterisation's, since they give every clock-to-output limit
    tasks = [("period", period * to_s)]
    tasks += [("hold", (path.endpoint.split("/")[0], path.slack * to_s)) for path in holds]
    started = time.time()
    runs = hits = 0
    with ProcessPoolExecutor(max_workers=jobs or base.workers()) as pool:
        relaxed_runs = [pool.submit(_task, str(build), each, "relaxed", None, {})
                        for each in (bench, transistor.light(bench))]
        found = []
        for future in relaxed_runs:
            captured, count, cached = future.result()
            found.append(captured)
            runs, hits = runs + count, hits + cached
        relaxed = found[0]
        latest = transistor.limits(transistor.references(found[0]),
                                   transistor.references(found[1]))
        futures = [pool.submit(_task, str(build), bench, kind, argument, latest)
                   for kind, argument in tasks]
        results = []
        for future in futures:
            bracket, count, cached = future.result()
            results.append(bracket)
            runs, hits = runs + count, hits + cached
    wall = time.time() - started
    period_bracket, hold_brackets = results[0], results[1:]

    # figures
    measured = transistor.arrivals(relaxed, bench)
    arrivals = compare.arrival_figures(paths, measured, to_s)
    period_figure = compare.Figure("period", f"{critical.launch} -> {critical.endpoint}",
                                   period, period_bracket[0] / to_s)
    hold_figures = [compare.Figure("hold", f"{path.launch} -> {path.endpoint}", path.slack,
                                   bracket[0] / to_s)
                    for path, bracket in zip(holds, hold_brackets)]
    times = compare.in_place(period_figure, critical, measured, holds, hold_figures, to_s)
    figures = arrivals + [period_figure] + hold_figures + times
    text = report_text(corner, netlist, arrivals, period_figure, period_bracket, hold_figures,
                       hold_brackets, times, to_s)
    print(f"{corner}: {runs} ngspice runs and {hits} cached in {wall:.0f} s on"
          f" {jobs or base.workers()} workers")
    return text, all(figure.passed for figure in figures)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def _row(figure: compare.Figure) -> str:
    mark = "" if figure.passed else "  MISS"
    return (f"  {figure.where:<34} {figure.sta:>8.4f} {figure.spice:>8.4f}"
            f" {1000 * (figure.sta - figure.spice):>+8.1f} {1000 * figure.bound:>6.1f}{mark}")


HEADER = f"{'OpenSTA':>8} {'ngspice':>8} {'diff ps':>8} {'bound':>6}"


def report_text(corner, netlist, arrivals, period, period_bracket, holds, hold_brackets,
                times, to_s) -> str:
    figures = arrivals + [period] + holds + times
    lines = [
        f"# timed_paths.{corner}.txt  generated by {COMMAND.format(corner=corner)}",
        f"# design {netlist.top}: {len(netlist.instances)} registers mapped by Yosys to the"
        f" merged subset, timed by OpenSTA",
        "# with sta/lutra_paths.sdc and simulated by ngspice with the kit's subcircuits",
        f"# times in ns; bound in ps, {100 * compare.LIMIT:.0f} % of ngspice's value, and at"
        f" least {1e12 * compare.FLOOR:.0f} ps for setup and hold times",
        "",
        "arrival at each capturing D pin, clock edge to the pin's 50 % crossing",
        f"  {'endpoint, edge, path':<34} {HEADER}",
        *[_row(figure) for figure in arrivals],
        "",
        "smallest clock period at which every register captures",
        f"  {'critical path':<34} {HEADER}",
        _row(period),
        f"  ngspice passes at {period_bracket[0] / to_s:.4f} and fails at"
        f" {period_bracket[1] / to_s:.4f}",
        "",
        "hold: OpenSTA's hold slack against the largest clock skew of the capturing register",
        f"  {'path':<34} {HEADER}",
    ]
    for figure, (passing, failing) in zip(holds, hold_brackets):
        lines.append(_row(figure))
        lines.append(f"  ngspice passes at a skew of {passing / to_s:.4f} and fails at"
                     f" {failing / to_s:.4f}")
    lines += [
        "",
        "setup and hold times in place: the library's against ngspice's period less its",
        "arrival, and its arrival less its largest skew",
        f"  {'endpoint, edge':<34} {HEADER}",
        *[_row(figure) for figure in times],
    ]
    misses = [figure for figure in figures if not figure.passed]
    lines += ["", "worst error of each figure, relative to its bound"]
    for kind, group in (("arrival", arrivals), ("period", [period]), ("hold", holds),
                        ("in place", times)):
        found = compare.worst(group)
        lines.append(f"  {kind:<8} {1000 * (found.sta - found.spice):+.1f} ps"
                     f" ({100 * found.error:+.2f} %) against {1000 * found.bound:.1f} ps"
                     f" at {found.where}")
    lines += ["", f"{len(figures) - len(misses)} of {len(figures)} figures within their bounds"
                  + (f", {len(misses)} missed" if misses else "")]
    return "\n".join(lines) + "\n"
