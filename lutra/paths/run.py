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
def _task(build: str, bench: transistor.Bench, kind: str, argument, reference: dict):
    runner = Runner(Path(build), bench.elec.section)
    if kind == "relaxed":
        found = transistor.captures(transistor.simulate(runner, bench, bench.period), bench,
                                    bench.period)
    elif kind == "period":
        found = transistor.smallest_period(runner, bench, reference, argument)
    else:
        register, guess = argument
        found = transistor.largest_skew(runner, bench, reference, register, guess)
    return found, runner.count + runner.hits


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

    # ngspice: the relaxed run first, since it gives every clock-to-output reference
    tasks = [("period", period * to_s)]
    tasks += [("hold", (path.endpoint.split("/")[0], path.slack * to_s)) for path in holds]
    started = time.time()
    with ProcessPoolExecutor(max_workers=jobs or base.workers()) as pool:
        relaxed, runs = pool.submit(_task, str(build), bench, "relaxed", None, {}).result()
        reference = transistor.references(relaxed)
        futures = [pool.submit(_task, str(build), bench, kind, argument, reference)
                   for kind, argument in tasks]
        results = []
        for future in futures:
            found, count = future.result()
            results.append(found)
            runs += count
    wall = time.time() - started
    period_bracket, hold_brackets = results[0], results[1:]

    # figures
    arrivals = compare.arrival_figures(paths, transistor.arrivals(relaxed, bench), to_s)
    period_figure = compare.Figure("period", f"{critical.launch} -> {critical.endpoint}",
                                   period, period_bracket[0] / to_s)
    hold_figures = [compare.Figure("hold", f"{path.launch} -> {path.endpoint}", path.slack,
                                   bracket[0] / to_s)
                    for path, bracket in zip(holds, hold_brackets)]
    figures = arrivals + [period_figure] + hold_figures
    text = report_text(corner, netlist, arrivals, period_figure, period_bracket, hold_figures,
                       hold_brackets, to_s)
    print(f"{corner}: {runs} ngspice runs in {wall:.0f} s on {jobs or base.workers()} workers")
    return text, all(figure.passed for figure in figures)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def _row(figure: compare.Figure) -> str:
    mark = "" if figure.passed else "  MISS"
    return (f"  {figure.where:<34} {figure.sta:>8.4f} {figure.spice:>8.4f}"
            f" {100 * figure.error:>+7.2f}{mark}")


def report_text(corner, netlist, arrivals, period, period_bracket, holds, hold_brackets,
                to_s) -> str:
    figures = arrivals + [period] + holds
    lines = [
        f"# timed_paths.{corner}.txt  generated by {COMMAND.format(corner=corner)}",
        f"# design {netlist.top}: {len(netlist.instances)} registers mapped by Yosys to the"
        f" merged subset, timed by OpenSTA",
        f"# with sta/lutra_paths.sdc and simulated by ngspice with the kit's subcircuits",
        f"# every figure within {100 * compare.LIMIT:.0f} % of ngspice's value; times in ns",
        "",
        "arrival at each capturing D pin, clock edge to the pin's 50 % crossing",
        f"  {'endpoint, edge, path':<34} {'OpenSTA':>8} {'ngspice':>8} {'error %':>7}",
        *[_row(figure) for figure in arrivals],
        "",
        "smallest clock period at which every register captures",
        f"  {'critical path':<34} {'OpenSTA':>8} {'ngspice':>8} {'error %':>7}",
        _row(period),
        f"  ngspice passes at {period_bracket[0] / to_s:.4f} and fails at"
        f" {period_bracket[1] / to_s:.4f}",
        "",
        "hold: OpenSTA's hold slack against the largest clock skew of the capturing register",
        f"  {'path':<34} {'OpenSTA':>8} {'ngspice':>8} {'error %':>7}",
    ]
    for figure, (passing, failing) in zip(holds, hold_brackets):
        lines.append(_row(figure))
        lines.append(f"  ngspice passes at a skew of {passing / to_s:.4f} and fails at"
                     f" {failing / to_s:.4f}")
    misses = [figure for figure in figures if not figure.passed]
    lines += ["", "worst error of each figure"]
    for kind, group in (("arrival", arrivals), ("period", [period]), ("hold", holds)):
        found = compare.worst(group)
        lines.append(f"  {kind:<8} {100 * found.error:+.2f} % at {found.where}")
    lines += ["", f"{len(figures) - len(misses)} of {len(figures)} figures within"
                  f" {100 * compare.LIMIT:.0f} %" + (f", {len(misses)} missed" if misses else "")]
    return "\n".join(lines) + "\n"
