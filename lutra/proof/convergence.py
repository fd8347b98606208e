# ---------------------------------------------------------------------------
# convergence.py  Searches at a fixed point list under several transient settings
# ---------------------------------------------------------------------------
import fnmatch
import json
import time
from dataclasses import replace
from pathlib import Path

from lutra.characterise import base, schedule, settings
from lutra.proof import lookup, study

CONVERGENCE = "convergence"

# the settings every corner is compared with: fine, and the reference that
# shows the fine settings converged (method datasheet, section 4)
FINE = settings.Settings("2e-12", "1e-5")
REFERENCE = settings.Settings("1e-12", "1e-6")


class ConvergenceError(RuntimeError):
    pass


def parse_settings(text: str) -> settings.Settings:
    """'20e-12/1e-4' as largest step and reltol."""
    step, sep, reltol = text.partition("/")
    try:
        if not sep or float(step) <= 0 or not 0 < float(reltol) < 1:
            raise ValueError
    except ValueError:
        raise ConvergenceError(f"settings {text!r} are not STEP/RELTOL, as 20e-12/1e-4") from None
    return settings.Settings(step, reltol)


# ---------------------------------------------------------------------------
# Point list
# ---------------------------------------------------------------------------
def corner_points(table: dict) -> list[tuple[float, float]]:
    """The fastest and slowest transition of each axis; a pulse table has one axis."""
    first, last = table["index_1"], table["index_2"]
    if table.get("group") == "pulse":
        return [(first[0], first[0]), (first[-1], first[-1])]
    return [(a, b) for a in (first[0], first[-1]) for b in (last[0], last[-1])]


def point_list(lib_folder: Path, cell_names: list[str], only: str | None = None) -> list[dict]:
    """One entry per table and corner point of every constraint and pulse width table."""
    points = []
    for cell_name in cell_names:
        path = Path(lib_folder) / f"{cell_name}.lib"
        for kind in ("constraint", "pulse"):
            for table in study.written_tables(path, cell_name, kind):
                for related, constrained in corner_points(table):
                    key = study.point_key(table, related, constrained)
                    if only and not fnmatch.fnmatch(key, only):
                        continue
                    points.append(dict(table=table, related=related, constrained=constrained,
                                       key=key))
    if not points:
        raise ConvergenceError(f"no table of {', '.join(cell_names)} in {lib_folder}"
                               + (f" matches {only!r}" if only else ""))
    return points


def points_at(lib_folder: Path, cell_names: list[str], keys: list[str]) -> list[dict]:
    """The points named as TABLE@RELATED,CONSTRAINED, each inside its table's grid.

    A corner's list holds the grid corners; named points add the inner ones
    where a change of settings moved the written values most.
    """
    tables = {}
    for cell_name in cell_names:
        path = Path(lib_folder) / f"{cell_name}.lib"
        for kind in ("constraint", "pulse"):
            for table in study.written_tables(path, cell_name, kind):
                tables[study.key_of(table)] = table
    points = []
    for text in keys:
        name, sep, where = text.partition("@")
        table = tables.get(name)
        if not sep or table is None:
            raise ConvergenceError(f"point {text!r} names no table of {', '.join(cell_names)}")
        try:
            related, constrained = (float(part) for part in where.split(","))
        except ValueError:
            raise ConvergenceError(f"point {text!r} is not TABLE@RELATED,CONSTRAINED") from None
        second = table["index_1"] if table.get("group") == "pulse" else table["index_2"]
        if not (table["index_1"][0] <= related <= table["index_1"][-1]
                and second[0] <= constrained <= second[-1]):
            raise ConvergenceError(f"point {text!r} lies outside the grid of its table")
        points.append(dict(table=table, related=related, constrained=constrained,
                           key=study.point_key(table, related, constrained)))
    if not points:
        raise ConvergenceError("no point named")
    return points


def jobs_for(points: list[dict]) -> list[dict]:
    """One search per point and side state, seeded from the written value."""
    jobs = []
    for point in points:
        table = point["table"]
        width = table.get("group") == "pulse"
        prediction = lookup.interpolate(table["index_1"], table["index_2"], table["values"],
                                        point["related"], point["constrained"])
        for side_index, side in enumerate(table["sides"]):
            job = dict(cell=table["cell"], pin=table["pin"], timing_type=table["timing_type"],
                       table=table["table"], when=table.get("when", ""), side=side,
                       side_index=side_index, related_slew=point["related"],
                       constrained_slew=point["constrained"], prediction=prediction,
                       key=point["key"])
            if width:
                job.update(level=table["level"], cls="pulse")
            else:
                job.update(edge=table["edge"])
            jobs.append(job)
    return jobs


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def values_of(results: list[dict]) -> dict:
    """Largest value over side states per point; None where any search failed."""
    values = {}
    for result in results:
        key = result["key"]
        if "error" in result or not result.get("good"):
            values[key] = None
        elif values.get(key, 0.0) is not None:
            values[key] = max(values.get(key, result["value"]), result["value"])
    return values


def run(ctx, points: list[dict], chosen: list[settings.Settings], name: str,
        jobs=None) -> dict:
    """Search every point under every settings; one record for the run.

    A run of that name that has finished is read back, so its page can be
    written again without a simulation; it must hold the same points and
    settings.
    """
    path = Path(ctx.build) / CONVERGENCE / ctx.corner / f"{name}.json"
    if path.is_file():
        try:
            record = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ConvergenceError(f"cannot read convergence run {path}: {error}") from None
        held = [settings.Settings(r["max_step"], r["reltol"]) for r in record["settings"]]
        if record["points"] != [p["key"] for p in points] or held != list(chosen):
            raise ConvergenceError(f"run {name} at {ctx.corner} holds other points or settings")
        return record
    record = {"name": name, "corner": ctx.corner, "points": [p["key"] for p in points],
              "settings": []}
    for each in chosen:
        started, wall = base.cpu_seconds(), time.time()
        results = schedule.run_searches(replace(ctx, settings=each), jobs_for(points),
                                        jobs=jobs, label=f"convergence {each.name}")
        record["settings"].append({
            "max_step": each.max_step, "reltol": each.reltol, "values": values_of(results),
            "cpu": sum(r.get("cpu", 0.0) for r in results),
            "simulations": sum(r.get("simulations", 0) for r in results),
            "parent_cpu": base.cpu_seconds() - started, "wall": time.time() - wall,
            "results": results})
    base.write_atomic(path, json.dumps(record, indent=1))
    return record


def differences(record: dict, first: int, second: int, to_ps: float) -> list[dict]:
    """Value under settings number first less that under second, per point."""
    runs = record["settings"]
    if not (0 <= first < len(runs) and 0 <= second < len(runs)):
        raise ConvergenceError(f"run {record['name']} has {len(runs)} settings")
    rows = []
    for key in record["points"]:
        a, b = runs[first]["values"].get(key), runs[second]["values"].get(key)
        rows.append(dict(key=key, first_ps=None if a is None else a * to_ps,
                         second_ps=None if b is None else b * to_ps,
                         difference_ps=None if a is None or b is None else (a - b) * to_ps))
    return rows


def largest(rows: list[dict]) -> dict:
    """The row of largest absolute difference; a point without a value fails."""
    missing = [row["key"] for row in rows if row["difference_ps"] is None]
    if missing:
        raise ConvergenceError(f"{len(missing)} points have no value under both settings,"
                               f" first {missing[0]}")
    if not rows:
        raise ConvergenceError("no point to compare")
    return max(rows, key=lambda row: abs(row["difference_ps"]))


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------
def _ps(value) -> str:
    return "failed" if value is None else f"{value:.2f}"


def report_text(record: dict, to_ps: float, command: str) -> str:
    """One row per point: the value under each settings and its difference
    from the fine settings, which are compared with the reference."""
    runs = record["settings"]
    names = [settings.Settings(r["max_step"], r["reltol"]).name for r in runs]
    try:
        fine = names.index(FINE.name)
    except ValueError:
        raise ConvergenceError(f"run {record['name']} has no search at {FINE.name}") from None
    lines = [f"# Convergence run {record['name']} at {record['corner']}", "",
             f"Command: `{command}`", "",
             "Each point is searched by the characterisation's method under each settings"
             " below. A difference is the value less the value at the fine settings, in ps.",
             "", "| Settings | Searches | Simulations | CPU s | Largest difference from the"
             " fine settings | Largest difference from the reference |",
             "|---|---|---|---|---|---|"]
    reference = names.index(REFERENCE.name) if REFERENCE.name in names else None

    def top_text(number, other):
        if other is None:
            return "not run"
        try:
            top = largest(differences(record, number, other, to_ps))
        except ConvergenceError as error:
            return str(error)
        return f"{top['difference_ps']:+.2f} at {top['key']}"

    for number, run_ in enumerate(runs):
        lines.append(f"| {names[number]} | {len(run_['results'])} | {run_['simulations']} |"
                     f" {run_['cpu']:.0f} | {top_text(number, fine)} |"
                     f" {top_text(number, reference)} |")
    lines += ["", "| Point | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for key in record["points"]:
        cells_ = []
        for number, run_ in enumerate(runs):
            value = run_["values"].get(key)
            cell = _ps(None if value is None else value * to_ps)
            base_value = runs[fine]["values"].get(key)
            if number != fine and value is not None and base_value is not None:
                cell += f" ({(value - base_value) * to_ps:+.2f})"
            cells_.append(cell)
        lines.append(f"| {key} | " + " | ".join(cells_) + " |")
    return "\n".join(lines) + "\n"


def command(args, root: Path) -> int:
    chosen = [parse_settings(text) for text in args.settings]
    # a corner is converged before its settings are chosen: the first given serve
    ctx = base.context(args.corner, Path(args.build), chosen[0])
    if FINE not in chosen:
        chosen.append(FINE)
    if args.at and args.only:
        raise ConvergenceError("--at names the points, so --only has nothing to choose")
    if args.at:
        points = points_at(root / "lib" / args.corner, args.cells, args.at)
    else:
        points = point_list(root / "lib" / args.corner, args.cells, args.only)
    record = run(ctx, points, chosen, args.name, jobs=args.jobs)
    text = f"lutra converge {' '.join(args.cells)} --corner {args.corner} --name {args.name}"
    text += "".join(f" --settings {s}" for s in args.settings)
    if args.only:
        text += f" --only '{args.only}'"
    text += "".join(f" --at {key}" for key in args.at or [])
    out = root / "reports" / args.corner / f"convergence_{args.name}.md"
    base.write_atomic(out, report_text(record, ctx.time_unit / 1e-12, text))
    print(f"wrote {out.relative_to(root)}")
    return 0
