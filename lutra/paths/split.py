# ---------------------------------------------------------------------------
# split.py  Setup time in place split into table and waveform parts
# ---------------------------------------------------------------------------
import json
import re
from dataclasses import dataclass
from pathlib import Path

from lutra import arcs, cells, liberty
from lutra.characterise import base, schedule
from lutra.liberty import LibertyError, tables
from lutra.paths import design, opensta
from lutra.paths.design import PathError
from lutra.proof import lookup

COMMAND  = "bin/lutra setup-split --corner {corner}"
ENDPOINT = "bank0/D"
EDGE     = "rise"
DIGITS   = 6             # of the OpenSTA reports read here
# the timed-path report prints 4 digits, so OpenSTA's column there lies
# within half its last digit of the unrounded table value
PRINTED  = 0.5e-4 + 1e-9
# two values of the 6-digit reports, each rounded by half its last digit
AGREED   = 1e-6 + 1e-12
SYMBOLS  = {"rise": "^", "fall": "v"}
VALUE    = opensta.VALUE


@dataclass(frozen=True)
class Check:
    cell: str
    related: float           # transition at the clock pin, library time unit
    constrained: float       # transition at the data pin
    table: float             # OpenSTA's own table value
    setup: float             # library setup time on the path


@dataclass(frozen=True)
class InPlace:
    sta: float               # library setup time, as the timed-path report prints it
    spice: float             # ngspice's period less its arrival
    passing: float           # ngspice's period bisection, both ends
    failing: float


@dataclass(frozen=True)
class Split:
    table: float             # library time unit, interpolated as OpenSTA does
    direct: float            # direct search, largest over side states
    sta: float               # in place, both sides
    spice: float

    @property
    def table_part(self) -> float:
        return self.table - self.direct

    @property
    def waveform_part(self) -> float:
        return self.direct - self.spice

    @property
    def in_place(self) -> float:
        return self.sta - self.spice

    @property
    def residual(self) -> float:
        """The parts' sum less the in-place difference: the table value less its print."""
        return self.table_part + self.waveform_part - self.in_place

    @property
    def adds_up(self) -> bool:
        return abs(self.residual) <= PRINTED


# ---------------------------------------------------------------------------
# OpenSTA: transitions of the check
# ---------------------------------------------------------------------------
def script_text(endpoint: str, related_pin: str, edge: str) -> str:
    instance = endpoint.split("/")[0]
    return "\n".join([
        "# setup_split.tcl  OpenSTA: transitions of one setup check",
        "read_liberty $::env(LUTRA_LIBERTY)",
        "read_verilog $::env(LUTRA_NETLIST)",
        f"link_design {opensta.TOP}",
        f"read_sdc {{{opensta.SDC}}}",
        'puts "lutra split path"',
        f"report_checks -path_delay max -{edge}_to {endpoint} -fields {{slew}} -digits {DIGITS}",
        'puts "lutra split check"',
        f"report_dcalc -from {instance}/{related_pin} -to {endpoint} -max -digits {DIGITS}",
    ]) + "\n"


def _one(pattern: str, text: str, what: str) -> tuple:
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise PathError(f"OpenSTA printed {len(found)} lines of {what}, not one")
    return found[0] if isinstance(found[0], tuple) else (found[0],)


def read_check(output: str, endpoint: str, related_pin: str, edge: str,
               clock_edge: str) -> Check:
    """Transitions and values of the setup check at one endpoint and edge.

    The path's slew at the endpoint and its library setup time must agree
    with the check that report_dcalc shows, so both reports are read.
    """
    parts = re.split(r"^lutra split (path|check)$", output, flags=re.M)
    if len(parts) != 5 or parts[1] != "path" or parts[3] != "check" or parts[0].strip():
        raise PathError("the OpenSTA output is not a path report followed by a check report")
    path, check = parts[2], parts[4]
    pin = endpoint.split("/")[1]
    symbol = re.escape(SYMBOLS[edge])

    # path report
    slew, _, _, cell = _one(rf"^\s*{VALUE}\s+{VALUE}\s+{VALUE}\s+{symbol} "
                            rf"{re.escape(endpoint)} \((\S+)\)$", path, f"{endpoint} {edge}")
    setup = -float(_one(rf"^\s*{VALUE}\s+{VALUE}\s+library setup time$", path,
                        "library setup time")[0])

    # check report: the setup block of the arc to the constrained edge
    cells_named = set(re.findall(r"^Cell: (\S+)$", check, flags=re.M))
    if cells_named != {cell}:
        raise PathError(f"the check report names cells {sorted(cells_named)}, not {cell}")
    blocks = [block for block in re.split(r"^Arc type: ", check, flags=re.M)[1:]
              if block.startswith("setup\n")]
    if len(blocks) != 1:
        raise PathError(f"the check report holds {len(blocks)} setup blocks, not one")
    arc = (rf"^{re.escape(related_pin)} {re.escape(SYMBOLS[clock_edge])} -> {re.escape(pin)}"
           rf" {symbol}$")
    arcs_found = re.split(arc, blocks[0], flags=re.M)
    if len(arcs_found) != 2:
        raise PathError(f"the check report holds {len(arcs_found) - 1} arcs"
                        f" {related_pin} {clock_edge} -> {pin} {edge}, not one")
    body = arcs_found[1].split("\n....", 1)[0]
    related = float(_one(rf"related_pin_transition = {VALUE}", body, "the related transition")[0])
    constrained = float(_one(rf"constrained_pin_transition = {VALUE}$", body,
                             "the constrained transition")[0])
    table = float(_one(rf"^Table value = {VALUE}$", body, "the table value")[0])
    value = float(_one(rf"^Check = {VALUE}$", body, "the check value")[0])

    # cross-checks
    if abs(constrained - float(slew)) > AGREED:
        raise PathError(f"the check reads a {pin} transition of {constrained}, the path"
                        f" {slew}")
    if abs(value - table) > AGREED or abs(value - setup) > AGREED:
        raise PathError(f"check {value}, table value {table} and library setup time {setup}"
                        f" differ, so the table alone is not what OpenSTA applies")
    return Check(cell, related, constrained, table, setup)


# ---------------------------------------------------------------------------
# Timed-path report: the in-place figures
# ---------------------------------------------------------------------------
def _section(text: str, title: str, where: str) -> list[str]:
    for paragraph in re.split(r"\n\s*\n", text):
        lines = paragraph.strip("\n").splitlines()
        if lines and lines[0].startswith(title):
            return lines
    raise PathError(f"{where}: no section '{title}'")


def check_corner(text: str, corner: str, where: str) -> None:
    if not text.startswith(f"# timed_paths.{corner}.txt "):
        raise PathError(f"{where} is not a timed-path report of {corner}")


def read_in_place(text: str, endpoint: str, edge: str, where: str) -> InPlace:
    """The setup row of the in-place section and the period's bisection."""
    row = rf"^  {{}}\s+{VALUE}\s+{VALUE}\s+[+-]\d+\.\d\s+\d+\.\d(?:  MISS)?$"
    period = _section(text, "smallest clock period", where)
    critical = [re.match(row.format(r"\S+ -> (\S+)"), line) for line in period]
    critical = [match for match in critical if match]
    if len(critical) != 1:
        raise PathError(f"{where}: {len(critical)} critical path rows, not one")
    if critical[0].group(1) != endpoint:
        raise PathError(f"{where}: the critical path ends at {critical[0].group(1)}, so the"
                        f" setup time in place is not at {endpoint}")
    bisection = [re.fullmatch(rf"\s+ngspice passes at {VALUE} and fails at {VALUE}", line)
                 for line in period]
    bisection = [match for match in bisection if match]
    if len(bisection) != 1:
        raise PathError(f"{where}: {len(bisection)} period bisection lines, not one")

    rows = [re.match(row.format(r"(\S+ (?:rise|fall))"), line)
            for line in _section(text, "setup and hold times in place", where)]
    rows = [match for match in rows if match]
    if not rows or rows[0].group(1) != f"{endpoint} {edge}":
        raise PathError(f"{where}: the in-place section does not begin with {endpoint} {edge}")
    return InPlace(float(rows[0].group(2)), float(rows[0].group(3)),
                   *map(float, bisection[0].groups()))


# ---------------------------------------------------------------------------
# Table value and direct search
# ---------------------------------------------------------------------------
def setup_constraint(cell, pin: str) -> tuple:
    """The one constraint group of a pin with a setup check, and that check."""
    found = [(constraint, check) for constraint in cell.constraints if constraint.pin == pin
             for check in constraint.checks if arcs.check_kind(check) == "setup"]
    if len(found) != 1:
        raise PathError(f"{cell.name}/{pin} has {len(found)} setup checks, not one")
    constraint, check = found[0]
    if constraint.when:
        raise PathError(f"{cell.name}/{pin} setup holds only when {constraint.when}, and"
                        f" OpenSTA's choice among such groups is not modelled here")
    return constraint, check


def table_value(library, cell_name: str, pin: str, related_pin: str, timing_type: str,
                kind: str, related: float, constrained: float, source: str = "") -> float:
    """The one constraint table of the arc, interpolated as OpenSTA."""
    group = library.find("cell", cell_name)
    pin_group = None if group is None else group.find("pin", pin)
    if pin_group is None:
        raise PathError(f"{source}: no pin {cell_name}/{pin}")
    timings = [timing for timing in pin_group.groups("timing")
               if timing.attr("timing_type") == timing_type
               and timing.attr("related_pin") == related_pin and timing.find(kind)]
    if len(timings) != 1 or timings[0].attr("when"):
        raise PathError(f"{source}: {len(timings)} {cell_name}/{pin} {timing_type} {kind}"
                        f" tables from {related_pin}, not one without a condition")
    known = tables.templates(library, source)
    table = tables.table(timings[0].find(kind), known, source)
    return lookup.table_value(table, related, constrained)


def search_jobs(cell, constraint, timing_type: str, edge: str, related: float,
                constrained: float, prediction: float) -> list[dict]:
    """One direct search per side state, as for an unseen point."""
    kind = f"{edge}_constraint"
    edges = arcs.table_edges(timing_type, None)
    return [dict(cell=cell.name, pin=constraint.pin, when=constraint.when,
                 timing_type=timing_type, table=kind, edge=edges[kind], side=side,
                 side_index=side_index, related_slew=related, constrained_slew=constrained,
                 prediction=prediction)
            for side_index, side in enumerate(cell.side_states(constraint))]


def largest(results: list[dict]) -> dict:
    """The side state of the largest value; the table holds the worst of them."""
    if not results:
        raise PathError("no direct search ran")
    failed = [result for result in results if "error" in result or not result.get("good")]
    if failed:
        first = failed[0]
        problem = first.get("error") or "; ".join(first.get("problems") or ["failed its checks"])
        raise PathError(f"the direct search at side state {first['side']} failed: {problem}")
    return max(results, key=lambda result: result["value"])


# ---------------------------------------------------------------------------
# One corner
# ---------------------------------------------------------------------------
def run(corner: str, build: Path, paths_report: Path, command: str,
        jobs: int | None = None, shown: str | None = None) -> tuple[str, bool]:
    """Report text of one corner and whether the parts add up to the in-place figure."""
    build = Path(build)
    subset = build / "lib" / corner / f"lutra_{corner}.lib"
    if not subset.is_file():
        raise PathError(f"no merged subset {subset}: run make lib first")
    try:
        report = Path(paths_report).read_text()
    except OSError as error:
        raise PathError(f"cannot read {paths_report}: {error.strerror}") from None
    check_corner(report, corner, str(paths_report))
    in_place = read_in_place(report, ENDPOINT, EDGE, str(paths_report))
    folder = build / "setup_split" / corner
    ctx = base.context(corner, build)

    # Yosys and OpenSTA
    library = liberty.parse_file(subset)
    names = {group.name for group in library.groups("cell")}
    verilog, netlist_json = opensta.synthesise(subset, folder)
    netlist = design.read_netlist(netlist_json, opensta.TOP, names)
    instance = netlist.instance(ENDPOINT.split("/")[0])
    try:
        cell = cells.load(instance.cell)
    except cells.CellError as error:
        raise PathError(str(error)) from None
    constraint, timing_type = setup_constraint(cell, ENDPOINT.split("/")[1])
    clock_edge = "fall" if timing_type.endswith("_falling") else "rise"
    script = folder / "setup_split.tcl"
    script.write_text(script_text(ENDPOINT, constraint.related_pin, EDGE))
    output = opensta.timing(subset, verilog, folder, script.resolve())
    (folder / "sta.txt").write_text(output)
    check = read_check(output, ENDPOINT, constraint.related_pin, EDGE, clock_edge)
    if check.cell != cell.name:
        raise PathError(f"OpenSTA times {ENDPOINT} as {check.cell}, the netlist as {cell.name}")

    # table value, checked against OpenSTA's own
    kind = f"{EDGE}_constraint"
    try:
        table = table_value(library, cell.name, constraint.pin, constraint.related_pin,
                            timing_type, kind, check.related, check.constrained, str(subset))
    except LibertyError as error:
        raise PathError(str(error)) from None
    if abs(table - check.table) > AGREED:
        raise PathError(f"the lookup gives {table:.6f} where OpenSTA gives {check.table}")

    # direct search on linear ramps
    searches = search_jobs(cell, constraint, timing_type, EDGE, check.related,
                           check.constrained, table)
    results = schedule.run_searches(ctx, searches, jobs=jobs, label="setup split")
    top = largest(results)
    base.write_atomic(folder / "searches.json", json.dumps(results, indent=1))

    split = Split(table, top["value"], in_place.sta, in_place.spice)
    text = report_text(corner, command, shown or str(paths_report), cell.name, timing_type,
                       kind, constraint.related_pin, check, in_place, split, results, top,
                       ctx.time_unit / 1e-12)
    return text, split.adds_up


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def report_text(corner, command, source, cell_name, timing_type, kind, related_pin, check,
                in_place, split, results, top, to_ps) -> str:
    instance = ENDPOINT.split("/")[0]
    sides = len(results)
    samples = sum(result.get("samples", 0) for result in results)
    interval = (in_place.passing - in_place.failing) * to_ps
    # the residual is the table value less its print by construction, so this
    # checks that the timed-path report read the same table, not the parts
    verdict = ("within" if split.adds_up else "OUTSIDE") + \
        f" the {PRINTED * to_ps:.2f} ps of OpenSTA's rounding to 4 digits: the table lookup" \
        f" {'matches' if split.adds_up else 'does not match'} the timed-path report"
    side = ", ".join(f"{pin}={level}" for pin, level in top["side"].items())
    lines = [
        f"# setup_split.{corner}.txt  generated by {command}",
        f"# setup time in place at {ENDPOINT} {EDGE} ({cell_name} {timing_type} {kind}"
        f" from {related_pin}),",
        "# split into the table's reading and what the design's waveforms add",
        f"# in-place figures read from {source}",
        "# times in ns, parts in ps",
        "",
        "transitions that OpenSTA applies to the check",
        f"  {related_pin + ' at ' + instance + '/' + related_pin + ', related':<38}"
        f" {check.related:>9.6f}",
        f"  {ENDPOINT.split('/')[1] + ' at ' + ENDPOINT + ', constrained':<38}"
        f" {check.constrained:>9.6f}",
        "",
        "setup time",
        f"  {'table, interpolated as OpenSTA does':<38} {split.table:>9.6f}",
        f"  {'direct search on linear ramps':<38} {split.direct:>9.6f}",
        f"  {'in place, OpenSTA':<38} {in_place.sta:>9.4f}",
        f"  {'in place, ngspice':<38} {in_place.spice:>9.4f}",
        f"  the direct value is the largest of {sides} side state{'s' if sides > 1 else ''}"
        f" ({side}), {samples} simulations, cached ones included",
        "",
        "split",
        f"  {'table part, table less direct':<38} {split.table_part * to_ps:>+9.2f}",
        f"  {'waveform part, direct less ngspice':<38} {split.waveform_part * to_ps:>+9.2f}",
        f"  {'sum of the parts':<38} {(split.table_part + split.waveform_part) * to_ps:>+9.2f}",
        f"  {'in place, OpenSTA less ngspice':<38} {split.in_place * to_ps:>+9.2f}",
        f"  {'sum less in place':<38} {split.residual * to_ps:>+9.2f}  {verdict}",
        "",
        "The direct search is the characterisation's own: the flop alone at its",
        "constraint load, driven by linear ramps of the two transitions, and judged",
        "by the clock-to-output pushout. The waveform part holds everything else in",
        "ngspice's in-place figure: the shape of D as the design drives it, the",
        "design's loads on the flop's outputs, capture judged at a clock period for",
        "every register against each output's relaxed clock-to-output plus the",
        "pushout at the characterisation's load, and the period's bisection.",
        f"ngspice passes at a period of {in_place.passing:.4f} and fails at"
        f" {in_place.failing:.4f}, so its figure",
        f"may lie up to {interval:.1f} ps above the true setup time in place.",
    ]
    return "\n".join(lines) + "\n"


def _shown(path: Path, root: Path) -> str:
    try:
        return str(path.resolve().relative_to(root.resolve()))
    except ValueError:
        return str(path)


def command(args, root: Path) -> int:
    root = Path(root)
    paths_report = Path(args.paths) if args.paths else \
        root / "reports" / f"timed_paths.{args.corner}.txt"
    text = COMMAND.format(corner=args.corner)
    if args.paths:
        text += f" --paths {args.paths}"
    report, adds_up = run(args.corner, Path(args.build), paths_report, text, jobs=args.jobs,
                          shown=_shown(paths_report, root))
    target = Path(args.out or root / "reports") / f"setup_split.{args.corner}.txt"
    base.write_atomic(target, report)
    print(report, end="")
    print(f"wrote {target}")
    if not adds_up:
        print(f"lutra setup-split: the parts do not add up to the in-place figure of"
              f" {paths_report}, which may come from other tables: run bin/lutra paths"
              f" --corner {args.corner} and pass its report with --paths")
        return 1
    return 0
