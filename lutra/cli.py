# ---------------------------------------------------------------------------
# cli.py  The lutra command
# ---------------------------------------------------------------------------
import argparse
import fnmatch
import sys
import time
from pathlib import Path

from lutra import arcs, corners, kit, liberty, pulse
from lutra.characterise import base, grid, output, records, schedule, startup, worker
from lutra.characterise import settings as transient
from lutra.paths import design as path_design, run as path_run, split as setup_split
from lutra.proof import (classes, convergence, gridfile, interval, lookup, report, rulecheck,
                         sidebyside, study, study_report, unseen)
from lutra.liberty import LibertyError, parser
from lutra.liberty.merge import check_digest, merge as merge_files

ROOT = base.ROOT


# ---------------------------------------------------------------------------
# Liberty back to a record
# ---------------------------------------------------------------------------
def record_from_liberty(path: Path, cell_name: str, settings: str | None = None) -> dict:
    """settings: STEP/RELTOL for a file written before its comment named them;
    a file that names its own is refused them."""
    library = parser.parse_file(path)
    if settings is None:
        settings = liberty.comment_settings(library)
    else:
        try:
            found = liberty.comment_settings(library)
        except LibertyError:
            found = None
        if found is not None:
            raise base.CharacterisationError(
                f"{path} names its transient settings, {found}; --settings is for a file"
                f" written before the settings stood in the comment")
    cell = library.find("cell", cell_name)
    if cell is None:
        raise base.CharacterisationError(f"{path} holds no cell {cell_name}")
    known = liberty.tables.templates(library, str(path))
    rec = {"cell": cell_name, "constraints": [], "delays": [], "pulses": [], "capacitance": {},
           "settings": settings}
    for pin in cell.groups("pin"):
        rise, fall = pin.attr("rise_capacitance"), pin.attr("fall_capacitance")
        if rise is not None and fall is not None:
            rec["capacitance"][pin.name] = {"rise": float(rise), "fall": float(fall)}
        for timing in pin.groups("timing"):
            entry = {"pin": pin.name, "related_pin": timing.attr("related_pin"),
                     "timing_type": timing.attr("timing_type"), "when": timing.attr("when") or ""}
            if timing.attr("timing_sense"):
                entry["timing_sense"] = timing.attr("timing_sense")
            kind = "constraints" if entry["timing_type"] in arcs.CHECK_KIND else "delays"
            if entry["timing_type"] == pulse.MIN_PULSE_WIDTH:
                kind = "pulses"
            for group in timing.groups():
                table = liberty.table(group, known, str(path))
                if kind == "pulses":
                    if len(table.indices) != 1:
                        raise base.CharacterisationError(
                            f"{path}: {cell_name}/{pin.name} {group.kind} of"
                            f" {pulse.MIN_PULSE_WIDTH} is not one-dimensional")
                    # each table on its own index, the first one's also the entry's
                    entry.setdefault("index_1", table.axis(1))
                    entry.setdefault("grids", {})[group.kind] = table.axis(1)
                    entry[group.kind] = table.values()[0]
                    continue
                if "index_1" not in entry:
                    entry["index_1"], entry["index_2"] = table.axis(1), table.axis(2)
                entry.setdefault("grids", {})[group.kind] = (table.axis(1), table.axis(2))
                entry[group.kind] = table.values()
            rec[kind].append(entry)
    return rec


def sample_record(full: dict) -> dict:
    """The CI sample's groups cut from a full record at each table's corners.

    The corners are taken from the table's own indices, so points added
    inside a table leave the sample unchanged.
    """
    out = {"cell": full["cell"], "capacitance": full["capacitance"], "constraints": [],
           "delays": [], "settings": full["settings"]}
    tables = ("rise_constraint", "fall_constraint", "cell_rise", "rise_transition",
              "cell_fall", "fall_transition")
    for kind in ("constraints", "delays"):
        for entry in full[kind]:
            if kind == "constraints" and entry["pin"] != grid.SAMPLE_PIN:
                continue
            if kind == "delays" and entry["related_pin"] != "CLK":
                continue
            if kind == "delays" and entry["pin"] != "Q":
                continue
            cut = {k: v for k, v in entry.items() if k not in tables and k != "grids"}
            grids = {}
            for name in tables:
                if entry.get(name) is None:
                    continue
                points_1, points_2 = (entry.get("grids") or {}).get(name) or \
                    (entry["index_1"], entry["index_2"])
                first, second = (0, len(points_1) - 1), (0, len(points_2) - 1)
                grids[name] = ([points_1[i] for i in first], [points_2[j] for j in second])
                cut[name] = [[entry[name][i][j] for j in second] for i in first]
            cut["index_1"], cut["index_2"] = next(iter(grids.values()))
            cut["grids"] = grids
            out[kind].append(cut)
    return out


def sample_points():
    """Table corners; positions count from each table's and each output's own end."""
    corners = [(0, 0), (0, -1), (-1, 0), (-1, -1)]
    return corners, corners


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------
def cmd_corners(args):
    path = corners.write_file()
    print(f"wrote {path.relative_to(ROOT)}")


GROUP_NAMES = {"pulses": "pulse widths", "delays": "delay and slew tables"}


def cmd_characterise(args):
    given = convergence.parse_settings(args.settings) if args.settings else None
    ctx = base.context(args.corner, Path(args.build), given)
    digest = kit.kit_digest(ctx.elec.section)
    grids = grid.load_grids(args.corner)
    # a run of some pins or of the constraints alone writes its records and no
    # Liberty file, since the file would lack the groups that were not run
    partial = args.pins is not None or args.constraints_only
    whole = not (args.constraints_only or args.pulses_only or args.delays_only)
    # a run of one group kind writes the committed file again with that kind
    alone = {"pulses": args.pulses_only, "delays": args.delays_only}
    kind_alone = next((kind for kind, chosen in alone.items() if chosen), None)
    if kind_alone and not partial:
        # the groups read back must come from the kit on this machine
        for name in args.cells:
            target = Path(args.out) / args.corner / f"{name}.lib"
            if not target.is_file():
                raise base.CharacterisationError(f"no {target} to add the"
                                                 f" {GROUP_NAMES[kind_alone]} to")
            try:
                check_digest(target, digest)
                # one file holds the values of one set of transient settings
                liberty.check_settings(target, ctx.settings.text)
            except LibertyError as error:
                raise base.CharacterisationError(str(error)) from None
    seeds = None
    if args.seed_committed:
        seeds = {}
        for name in args.cells:
            seeds.update(grid.committed_values(ROOT / "lib" / args.corner / f"{name}.lib", name))
    outcome = schedule.run_all(ctx, args.cells, jobs=args.jobs, grids=grids, seeds=seeds,
                               strict_seeds=False,
                               pins=args.pins, search_kind=args.search,
                               delays_too=whole or args.delays_only,
                               capacitance=not args.delays_only,
                               constraints=whole or args.constraints_only,
                               pulses=whole or args.pulses_only)
    misses = []
    for name in args.cells:
        rec = records.record(ctx, name, outcome, digest=digest,
                             delays_too=whole or args.delays_only, grids=grids)
        saved = records.save_record(Path(args.build), rec)
        target = Path(args.out) / args.corner / f"{name}.lib"
        if partial:
            wrote = f"wrote the record {saved}, and no Liberty file for a partial run"
        elif kind_alone:
            # every group but this kind from the file as it stands
            written = record_from_liberty(target, name)
            written[kind_alone] = rec[kind_alone]
            output.write_liberty(args.corner, [written], target)
            wrote = f"wrote {target} with the {GROUP_NAMES[kind_alone]} of this run"
        else:
            output.write_liberty(args.corner, [rec], target)
            wrote = f"wrote {target}"
        stats = rec["stats"]
        print(f"{name}: {stats['searches']} searches by {args.search}, first points"
              f" {_mean(stats['simulations_first'])} and seeded"
              f" {_mean(stats['simulations_seeded'])} simulations, in"
              f" {_mean(stats['runs_first'])} and {_mean(stats['runs_seeded'])} ngspice runs,"
              f" {stats['hits']} from the cache, {stats['delay_simulations']} delay simulations,"
              f" {stats['search_cpu'] + stats['delay_cpu']:.0f} s CPU,"
              f" {len(stats.get('fine_step', []))} searches run again on the fine step; {wrote}")
        misses += rec["left_out"]
    _report_misses(misses)


def cmd_sample(args):
    corner = args.corner
    ctx = base.context(corner, Path(args.build))
    digest = kit.kit_digest(ctx.elec.section)
    committed = ROOT / "lib" / corner / f"{grid.SAMPLE_CELL}.lib"
    seeds = grid.committed_values(committed, grid.SAMPLE_CELL)
    points, delay_points = sample_points()
    outcome = schedule.run_all(ctx, [grid.SAMPLE_CELL], seeds=seeds, pins=[grid.SAMPLE_PIN],
                               points=points, delay_points=delay_points, delay_outputs=["Q"],
                               asynchronous=False, jobs=args.jobs,
                               grids=grid.load_grids(corner), search_kind=args.search)
    rec = records.record(ctx, grid.SAMPLE_CELL, outcome, delay_points=delay_points,
                         delay_outputs=["Q"], digest=digest,
                         grids=grid.load_grids(corner))
    records.save_record(Path(args.build) / "sample", rec)
    target = Path(args.out) / corner / f"{grid.SAMPLE_CELL}.lib"
    output.write_liberty(corner, [rec], target)
    stats = rec["stats"]
    print(f"sample at {corner}: {stats['searches']} searches by {args.search},"
          f" {_mean(stats['simulations_seeded'])} simulations in"
          f" {_mean(stats['runs_seeded'])} ngspice runs each, {stats['wall']:.0f} s on"
          f" {stats['workers']} workers; wrote {target}")
    # a group left out is missing from the built file, which the rebuilt comparison fails
    _report_misses(rec["left_out"])


def cmd_startup(args):
    ctx = base.context(grid.SAMPLE_CORNER, Path(args.build))
    found = startup.startup_share(ctx, args.repeats)
    print(f"startup: one constraint deck of {grid.SAMPLE_CELL}, medians of {found['repeats']}:"
          f" whole {found['whole']:.3f} CPU s, cut to a 1 ps transient"
          f" {found['startup']:.3f} CPU s, share {100 * found['share']:.0f} %")
    print(f"startup: whole deck less ngspice's own transient analysis time"
          f" {found['before_transient']:.3f} CPU s (median)")
    print(f"startup: {found['repeats']} margins in one batch run, {found['rounds']} rounds,"
          f" {found['batch']:.3f} CPU s against {found['lone']:.3f} CPU s alone, saving"
          f" {found['saving_per_margin']:.3f} CPU s per added margin")


def cmd_side_by_side(args):
    paths = [Path(args.first), Path(args.second)]
    records = [sidebyside.load(path) for path in paths]
    text = sidebyside.report_text(args.names or paths, records,
                                  "lutra side-by-side " + " ".join(args.names or map(str, paths)))
    if args.out:
        base.write_atomic(Path(args.out), text)
        print(f"wrote {args.out}")
    else:
        print(text)


def cmd_extract_sample(args):
    full = ROOT / "lib" / args.corner / f"{grid.SAMPLE_CELL}.lib"
    rec = sample_record(record_from_liberty(full, grid.SAMPLE_CELL))
    target = ROOT / "lib" / "sample" / args.corner / f"{grid.SAMPLE_CELL}.lib"
    output.write_liberty(args.corner, [rec], target)
    print(f"wrote {target.relative_to(ROOT)} from {full.relative_to(ROOT)}")


# ---------------------------------------------------------------------------
# Interpolation study
# ---------------------------------------------------------------------------
def _study_tables(corner, names, group, only=None):
    found = []
    for name in names:
        found += study.written_tables(ROOT / "lib" / corner / f"{name}.lib", name, group)
    if only:
        found = [table for table in found if fnmatch.fnmatchcase(study.key_of(table), only)]
        if not found:
            raise study.StudyError(f"no {group} table matches {only}")
    return found


def _files_at(folder: str) -> str:
    """The folder with the commit of its files, and whether they differ from it."""
    import subprocess
    last = subprocess.run(["git", "log", "-1", "--format=%h", "--", folder], cwd=ROOT,
                          capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", folder], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    if not last:
        return f"{folder} (not committed)"
    return f"{folder} of commit {last}" + (", with changes not committed" if changed else "")


def _same_settings(ctx, names):
    """A study judges files made under the settings that its searches run with."""
    for name in names:
        liberty.check_settings(ROOT / "lib" / ctx.corner / f"{name}.lib", ctx.settings.text)


def _quartered(ctx, args, found):
    """The tables with their quarter points: a run's own, or chosen from the records."""
    done = Path(args.build) / study.STUDY / args.corner / f"{args.name}.json"
    if done.is_file():
        return study.with_quarters(found, study.load_run(Path(args.build), args.corner,
                                                         args.name))
    sides = study.sides_of(Path(args.build), args.corner, found)
    return study.choose_quarters(found, sides, ctx.time_unit / 1e-12)


def cmd_study(args):
    ctx = base.context(args.corner, Path(args.build))
    _same_settings(ctx, args.cells)
    found = _study_tables(args.corner, args.cells, args.group, args.only)
    if args.grids:
        # search on the grid file's grids before the files are written on
        # them, at the midpoints alone: quarter points are chosen on values
        ahead = study.on_grids(found, grid.load_grids(args.corner))
        study.run_study(ctx, ahead, args.name, reuse=args.reuse or [], jobs=args.jobs,
                        search_kind=args.search, only=args.only,
                        value_only=not args.whole_search, ahead=True)
        print(f"{args.name}: searched on the grid file's grids; judge it once the files"
              f" are written on them")
        return 0
    error_ps = transient.simulation_error(args.corner)
    to_ps = ctx.time_unit / 1e-12
    found = _quartered(ctx, args, found)
    run = study.run_study(ctx, found, args.name, reuse=args.reuse or [], jobs=args.jobs,
                          search_kind=args.search, only=args.only,
                          value_only=not args.whole_search)
    found = study.with_quarters(found, run)
    rows = study.judge(found, run, to_ps, error_ps)
    pieces = study.judge_pieces(found, run, to_ps, error_ps)
    judged = [piece for mine in pieces.values() for piece in mine]
    outside = [piece for piece in judged if piece["verdict"] is None or
               not piece["verdict"].meets]
    refined = [piece for piece in judged if piece["verdict"] is not None and
               (piece["verdict"].low or piece["verdict"].bends)]
    print(f"{args.name}: {len(rows)} off-grid points, {run['searches']} direct runs,"
          f" {run['simulations']} simulations, {run['cpu']:.0f} s CPU, {run['wall']:.0f} s"
          f" on {run['workers']} workers; {len(judged)} intervals and cells, {len(outside)}"
          f" outside the bound, {len(refined)} more reading low or bending")
    command = f"lutra study {' '.join(args.cells)} --corner {args.corner} --name {args.name}"
    if args.group != study.GROUPS[0]:
        command += f" --group {args.group}"
    command += "".join(f" --reuse {name}" for name in args.reuse or [])
    if args.only:
        command += f" --only '{args.only}'"
    out = ROOT / "reports" / args.corner / f"study_{args.name}.md"
    base.write_atomic(out, study_report.report_text(run, found, rows, pieces, command,
                                                    _files_at(f"lib/{args.corner}"),
                                                    error_ps))
    print(f"wrote {out.relative_to(ROOT)}")


def cmd_refine(args):
    ctx = base.context(args.corner, Path(args.build))
    run = study.same_settings(study.load_run(Path(args.build), args.corner, args.run), ctx)
    _same_settings(ctx, args.cells)
    found = study.studied(_study_tables(args.corner, args.cells,
                                        run.get("group", study.GROUPS[0]), run.get("only")), run)
    if not found:
        raise study.StudyError(f"run {args.run} studied no table of {' '.join(args.cells)}")
    found = study.with_quarters(found, run)
    pieces = study.judge_pieces(found, run, ctx.time_unit / 1e-12,
                                transient.simulation_error(args.corner))
    path = grid.GRIDS / f"{args.corner}.toml"
    judged = [(study.key_of(table), table.get("group") == "pulse", table["index_1"],
               table["index_2"], pieces[study.key_of(table)]) for table in found]
    grids, stopped = gridfile.refined_grids(judged, args.run, gridfile.read_grid_file(path))
    command = f"lutra refine {' '.join(args.cells)} --corner {args.corner} --run {args.run}"
    base.write_atomic(path, gridfile.grid_text(args.corner, grids, command))
    grid.load_grids(args.corner)
    for key, entry in sorted(grids.items()):
        second = "" if entry.get("index_2") is None else f" by {len(entry['index_2'])}"
        print(f"{key}: {len(entry['index_1'])}{second}")
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path}")
    for item in stopped:
        print(f"stopped: {item['table']} index_{item['axis']} {item['point']:g},"
              f" {item['error_ps']:.2f} ps: {item['reason']}")
    # a failed search leaves its pieces unjudged, which no grid point mends
    unjudged = [(key, piece) for key, mine in pieces.items() for piece in mine
                if piece["verdict"] is None]
    for key, piece in unjudged:
        print(f"unjudged: {key} {piece['kind']} from {piece['low']} to {piece['high']}:"
              f" a direct search failed")
    return 1 if stopped or unjudged else 0


def cmd_rule_check(args):
    ctx = base.context(args.corner, Path(args.build))
    _same_settings(ctx, args.cells)
    to_ps = ctx.time_unit / 1e-12
    error_ps = transient.simulation_error(args.corner)
    found = _study_tables(args.corner, args.cells, study.GROUPS[0])
    sides = study.sides_of(Path(args.build), args.corner, found)
    chosen = rulecheck.outside(found, sides, to_ps, study.places_2, study.key_of)
    picked = {item["table"] for item in chosen}
    found = [dict(table, quarters=[
        (*interval._point(item["axis"], item["line"], along), f"quarter_{item['axis']}", "check")
        for item in chosen if item["table"] == study.key_of(table) for along in item["quarters"]])
        for table in found if study.key_of(table) in picked]
    run = study.run_study(ctx, found, args.name, reuse=args.reuse, jobs=args.jobs)
    values = dict(run.get("done", {}))
    values.update(study.measured(run, found))
    by_key = {study.key_of(table): table for table in found}

    def error_at(key, x, y):
        table = by_key[key]
        direct = values.get(study.point_key(table, x, y))
        if direct is None:
            return None
        return (lookup.interpolate(table["index_1"], table["index_2"], table["values"], x, y)
                - direct) * to_ps

    rows = rulecheck.compare(chosen, error_at, error_ps)
    command = (f"lutra rule-check {' '.join(args.cells)} --corner {args.corner} --name"
               f" {args.name}" + "".join(f" --reuse {name}" for name in args.reuse))
    out = ROOT / "reports" / args.corner / f"rule_check_{args.name}.md"
    base.write_atomic(out, rulecheck.report_text(args.name, args.corner, rows, command,
                                                 _files_at(f"lib/{args.corner}"), error_ps,
                                                 run))
    misses = sum(row["miss"] for row in rows)
    print(f"{args.name}: {misses} of {len(rows)} quarter points miss the rule; wrote"
          f" {out.relative_to(ROOT)}")
    return 1 if misses else 0


def cmd_seed_grids(args):
    """Start a corner's grid file from another corner's refined grids."""
    known = corners.load()
    for name in (args.corner, args.source):
        if name not in known:
            raise base.CharacterisationError(f"corner {name} is not in corners.toml")
    if args.corner == args.source:
        raise base.CharacterisationError(f"{args.corner} can't start from its own grids")
    path = grid.GRIDS / f"{args.corner}.toml"
    if path.is_file():
        raise base.CharacterisationError(f"{path} exists; its own study refines it")
    source = grid.GRIDS / f"{args.source}.toml"
    if not source.is_file():
        raise base.CharacterisationError(f"no grid file {source}")
    grid.load_grids(args.source, grid.GRIDS)
    grids = gridfile.seeded_grids(gridfile.read_grid_file(source), args.source)
    command = f"lutra seed-grids --corner {args.corner} --from {args.source}"
    base.write_atomic(path, gridfile.grid_text(args.corner, grids, command))
    grid.load_grids(args.corner, grid.GRIDS)
    print(f"wrote {path}: {len(grids)} tables from {args.source}")


def cmd_rewrite(args):
    """Write each per-cell file of a corner again from its own values."""
    files = sorted((ROOT / "lib" / args.corner).glob("*.lib"))
    if not files:
        raise base.CharacterisationError(f"no per-cell files in lib/{args.corner}")
    given = convergence.parse_settings(args.settings).text if args.settings else None
    for path in files:
        rec = record_from_liberty(path, path.stem, given)
        output.write_liberty(args.corner, [rec], path)
        print(f"rewrote {path.relative_to(ROOT)}")


# ---------------------------------------------------------------------------
# Accuracy gates
# ---------------------------------------------------------------------------
def cmd_check_unseen(args):
    ctx = base.context(args.corner, Path(args.build))
    library = Path(args.lib or f"build/lib/{args.corner}/lutra_{args.corner}.lib")
    return unseen.run(ctx, library, Path(args.points), jobs=args.jobs)


def _reference(corner):
    return f"build/signoff/lutra/models/reference.{corner}.csv"


def cmd_check_classes(args):
    csv_path = args.csv or _reference(args.corner)
    if args.reasons:
        try:
            figures = classes.criteria_reasons(csv_path, args.corner, f"lib/{args.corner}",
                                               args.reasons)
        except classes.ClassError as error:
            print(f"lutra check classes: {error}")
            return 1
        for cls, found in figures.items():
            print(f"{cls}: {found['entries']} entries, median pushout minus pass-fail"
                  f" {found['gap']:.2f} ps, median |kit - pass-fail| {found['kit_passfail']:.2f}"
                  f" ps, median |kit - pushout| {found['kit_pushout']:.2f} ps")
        return 0
    return classes.main(csv_path, args.bounds, args.corner, f"lib/{args.corner}")


def cmd_report(args):
    return report.main(args.corner, args.csv or _reference(args.corner), args.bounds,
                       f"lib/{args.corner}", "signoff/pending", args.out or f"reports/{args.corner}",
                       f"build/reports/{args.corner}")


# ---------------------------------------------------------------------------
# Timed paths
# ---------------------------------------------------------------------------
def cmd_paths(args):
    text, passed = path_run.run(args.corner, Path(args.build), jobs=args.jobs)
    target = Path(args.out) / f"timed_paths.{args.corner}.txt"
    base.write_atomic(target, text)
    print(text, end="")
    print(f"wrote {target}")
    if not passed:
        print(f"lutra paths: a figure of {args.corner} is more than 10 % off ngspice's")
        return 1
    return 0


# ---------------------------------------------------------------------------
# lutra lib: the Liberty editor
# ---------------------------------------------------------------------------
def _emit(text: str, out) -> None:
    if out:
        base.write_atomic(Path(out), text)
        print(f"wrote {out}", file=sys.stderr)
    else:
        sys.stdout.write(text)


def cmd_lib_parse(args):
    slow = []
    for path in args.files:
        start = time.perf_counter()
        library = liberty.parse_file(path)
        elapsed = time.perf_counter() - start
        cells = len(library.groups("cell"))
        # the count of the check that every table passed at parse time
        tables = liberty.check_tables(library, str(path))
        line = f"{path}: {cells} cells, {tables} tables"
        if args.time or args.limit is not None:
            line += f", parsed in {elapsed:.2f} s"
        print(line)
        if args.limit is not None and elapsed > args.limit:
            slow.append(f"{path} ({elapsed:.2f} s)")
    if slow:
        raise LibertyError(f"parse time above {args.limit} s: {', '.join(slow)}")


def cmd_lib_write(args):
    _emit(liberty.write(liberty.parse_file(args.file)), args.out)


def cmd_lib_merge(args):
    if args.corner:
        if args.files:
            raise LibertyError("give either --corner or files to merge, not both")
        files = sorted((ROOT / "lib" / args.corner).glob("*.lib"))
        if not files and args.corner in corners.load():
            raise LibertyError(f"no per-cell files in lib/{args.corner}")
        text = output.corner_merge(args.corner, files)
        out = args.out or Path("build/lib") / args.corner / f"lutra_{args.corner}.lib"
        base.write_atomic(Path(out), text)
        print(f"merged {len(files)} cells into {out}")
        return
    if not args.files:
        raise LibertyError("nothing to merge")
    _emit(merge_files(args.files), args.out)


def cmd_lib_subset(args):
    path = Path(args.file)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    _emit(liberty.subset(text, args.cells, str(path)), args.out)


def cmd_lib_scale(args):
    library = liberty.parse_file(args.file)
    count = liberty.scale(library, args.table, args.factor, minimal=args.minimal,
                          source=args.file)
    print(f"scaled {count} tables by {args.factor}", file=sys.stderr)
    _emit(liberty.write(library), args.out)


def cmd_lib_convert(args):
    if args.time is None and args.capacitance is None:
        raise LibertyError("name a --time or --capacitance unit to convert to")
    library = liberty.parse_file(args.file)
    liberty.convert(library, time=args.time, capacitance=args.capacitance,
                    minimal=args.minimal, source=args.file)
    _emit(liberty.write(library), args.out)


def cmd_lib_match(args):
    reference = liberty.kit_library(args.corner)
    for path in args.files:
        liberty.match_header(liberty.parse_file(path), reference, str(path))
        print(f"{path}: header matches {reference.name}")


def _lib_commands(commands) -> None:
    top = commands.add_parser("lib", help="parse, write, merge, subset, scale and convert Liberty")
    verbs = top.add_subparsers(dest="verb", required=True)

    parsed = verbs.add_parser("parse", help="parse files and check every table")
    parsed.add_argument("files", nargs="+")
    parsed.add_argument("--time", action="store_true", help="print the parse time")
    parsed.add_argument("--limit", type=float, help="fail when a file takes longer, seconds")

    written = verbs.add_parser("write", help="write a file in canonical form")
    written.add_argument("file")
    written.add_argument("-o", "--out")

    merged = verbs.add_parser("merge", help="merge per-cell files into one library")
    merged.add_argument("files", nargs="*")
    merged.add_argument("--corner", help="the files of lib/CORNER, checked against the kit")
    merged.add_argument("-o", "--out")

    subset = verbs.add_parser("subset", help="keep the named cells of a library")
    subset.add_argument("file")
    subset.add_argument("cells", nargs="+")
    subset.add_argument("-o", "--out")

    scaled = verbs.add_parser("scale", help="multiply the values of table kinds by a factor")
    scaled.add_argument("file")
    scaled.add_argument("--table", action="append", required=True,
                        help="table kind, for example rise_constraint; may repeat")
    scaled.add_argument("--factor", required=True)
    scaled.add_argument("--minimal", action="store_true",
                        help="shortest text, no padding to the project's resolution")
    scaled.add_argument("-o", "--out")

    converted = verbs.add_parser("convert", help="rewrite time and capacitance in other units")
    converted.add_argument("file")
    converted.add_argument("--time", help="new time unit, for example ps")
    converted.add_argument("--capacitance", help="new capacitance unit, for example ff")
    converted.add_argument("--minimal", action="store_true",
                           help="shortest text, no padding to the project's resolution")
    converted.add_argument("-o", "--out")

    matched = verbs.add_parser("match", help="compare headers with the kit's of a corner")
    matched.add_argument("files", nargs="+")
    matched.add_argument("--corner", required=True)


LIB_VERBS = {"parse": cmd_lib_parse, "write": cmd_lib_write, "merge": cmd_lib_merge,
             "subset": cmd_lib_subset, "scale": cmd_lib_scale, "convert": cmd_lib_convert,
             "match": cmd_lib_match}


CHECKS = {"unseen": cmd_check_unseen, "classes": cmd_check_classes}


def _mean(values):
    return f"{sum(values) / len(values):.1f}" if values else "no"


def _report_misses(misses):
    if not misses:
        print("no group left out")
        return
    print(f"{len(misses)} groups left out:")
    for miss in misses:
        print(f"  {miss['group']}: {miss['reason']}")


def main(argv=None):
    top = argparse.ArgumentParser(prog="lutra")
    commands = top.add_subparsers(dest="command", required=True)

    commands.add_parser("corners", help="write corners/corners.toml from the kit")

    run = commands.add_parser("characterise", help="characterise cells at one corner")
    run.add_argument("cells", nargs="+")
    run.add_argument("--corner", default="typ_1p20V_25C")
    run.add_argument("--build", default="build")
    run.add_argument("--jobs", type=int)
    run.add_argument("--search", choices=worker.SEARCHES, default=worker.SEARCHES[0])
    run.add_argument("--pins", nargs="+", help="constrained pins, default all")
    only = run.add_mutually_exclusive_group()
    only.add_argument("--constraints-only", action="store_true",
                      help="leave out the delay, capacitance and pulse width runs")
    only.add_argument("--pulses-only", action="store_true",
                      help="run the pulse widths alone and write each cell's committed file"
                           " again with them, every other group read back from it")
    only.add_argument("--delays-only", action="store_true",
                      help="run the delay and slew tables alone and write each cell's"
                           " committed file again with them, every other group read back")
    run.add_argument("--out", default=str(ROOT / "lib"),
                     help="folder of the per-corner files of a whole run")
    run.add_argument("--settings", metavar="STEP/RELTOL",
                     help="transient settings in place of the corner's chosen ones, as"
                          " 20e-12/1e-5: a corner is characterised once before its"
                          " convergence run chooses them")
    run.add_argument("--seed-committed", action="store_true",
                     help="seed every constraint and pulse width search from the committed"
                          " file's value at its point, as the CI sample is seeded")

    sample = commands.add_parser("sample", help="re-characterise the CI sample")
    sample.add_argument("--corner", default=grid.SAMPLE_CORNER)
    sample.add_argument("--build", default="build")
    sample.add_argument("--out", default="build/sample")
    sample.add_argument("--jobs", type=int)
    sample.add_argument("--search", choices=worker.SEARCHES, default=worker.SEARCHES[0])

    extracted = commands.add_parser("extract-sample",
                                    help="cut the committed sample from the full file")
    extracted.add_argument("--corner", default=grid.SAMPLE_CORNER)

    compared = commands.add_parser("side-by-side",
                                   help="cost and agreement of two searches' result records")
    compared.add_argument("first")
    compared.add_argument("second")
    compared.add_argument("--names", nargs=2, help="how the report names the two records")
    compared.add_argument("--out")

    started = commands.add_parser("startup", help="measure ngspice's start-up share of a run")
    started.add_argument("--repeats", type=int, default=9)
    started.add_argument("--build", default="build")

    studied = commands.add_parser("study", help="search at every midpoint of the written tables")
    studied.add_argument("--search", choices=worker.SEARCHES, default=worker.SEARCHES[0])
    studied.add_argument("cells", nargs="+")
    studied.add_argument("--corner", default="typ_1p20V_25C")
    studied.add_argument("--name", required=True, help="run name, for example S1")
    studied.add_argument("--reuse", action="append", help="earlier run whose points count")
    studied.add_argument("--build", default="build")
    studied.add_argument("--jobs", type=int)
    studied.add_argument("--grids", action="store_true",
                         help="search on grids/CORNER.toml, predicted from the written tables")
    studied.add_argument("--only", metavar="PATTERN",
                         help="the tables whose key matches, for example"
                              " 'sg13g2_dfrbp_1/D/hold_rising/*'")
    studied.add_argument("--whole-search", action="store_true",
                         help="run the characterisation's whole search at every midpoint, its"
                              " pass-fail bracket and checks included, not the pushout value"
                              " alone")
    studied.add_argument("--group", choices=study.GROUPS, default=study.GROUPS[0],
                         help="the tables to study: constraint, pulse (min_pulse_width) or"
                              " delay (delay and slew)")

    refined = commands.add_parser("refine", help="add the midpoints that missed to each grid")
    refined.add_argument("cells", nargs="+")
    refined.add_argument("--corner", default="typ_1p20V_25C")
    refined.add_argument("--run", required=True, help="study run to judge")
    refined.add_argument("--build", default="build")

    checked = commands.add_parser("rule-check", help="search quarter points of intervals that"
                                                     " the interval rule leaves out")
    checked.add_argument("cells", nargs="+")
    checked.add_argument("--corner", default="typ_1p20V_25C")
    checked.add_argument("--name", required=True, help="run name, for example S40")
    checked.add_argument("--reuse", action="append", required=True,
                         help="study run holding every midpoint")
    checked.add_argument("--build", default="build")
    checked.add_argument("--jobs", type=int)

    seeded = commands.add_parser("seed-grids", help="start a corner's grid file from another"
                                                    " corner's refined grids")
    seeded.add_argument("--corner", required=True)
    seeded.add_argument("--from", dest="source", required=True, help="corner whose grids it takes")

    rewritten = commands.add_parser("rewrite", help="write lib/CORNER again from its own values")
    rewritten.add_argument("--corner", default="typ_1p20V_25C")
    rewritten.add_argument("--settings", metavar="STEP/RELTOL",
                           help="the transient settings of files whose comment names none,"
                                " as 20e-12/1e-5: the settings that made their values")

    checks = commands.add_parser("check", help="accuracy gates")
    gates = checks.add_subparsers(dest="gate", required=True)
    unseen_gate = gates.add_parser("unseen", help="direct searches at fixed off-grid points")
    unseen_gate.add_argument("--corner", default="typ_1p20V_25C")
    unseen_gate.add_argument("--lib", help="library to judge, default the merged one")
    unseen_gate.add_argument("--points", default="signoff/unseen_points.toml")
    unseen_gate.add_argument("--build", default="build")
    unseen_gate.add_argument("--jobs", type=int)

    class_gate = gates.add_parser("classes", help="median kit error of each class against its bound")
    class_gate.add_argument("--corner", default="typ_1p20V_25C")
    class_gate.add_argument("--csv", help="reference CSV, default the last signoff run's")
    class_gate.add_argument("--bounds", default="signoff/class_bounds.toml")
    class_gate.add_argument("--reasons", nargs="+", metavar="RECORD",
                            help="print the measured reasons from characterisation records")

    reported = commands.add_parser("report", help="error histograms and misses of each cell")
    reported.add_argument("--corner", default="typ_1p20V_25C")
    reported.add_argument("--csv", help="reference CSV, default the last signoff run's")
    reported.add_argument("--bounds", default="signoff/class_bounds.toml")
    reported.add_argument("--out", help="folder of the pages, default reports/CORNER")

    timed = commands.add_parser("paths", help="timed paths through the mapped design, checked"
                                              " in ngspice")
    timed.add_argument("--corner", default="typ_1p20V_25C")
    timed.add_argument("--build", default="build")
    timed.add_argument("--out", default="build/paths", help="folder of the short report")
    timed.add_argument("--jobs", type=int)

    converged = commands.add_parser("converge", help="search a fixed point list under several"
                                                     " transient settings")
    converged.add_argument("cells", nargs="+")
    converged.add_argument("--corner", default="typ_1p20V_25C")
    converged.add_argument("--name", required=True, help="run name, for example CV1")
    converged.add_argument("--settings", action="append", required=True,
                           help="largest step and reltol, as 20e-12/1e-4; the fine settings"
                                " are added")
    converged.add_argument("--only", metavar="PATTERN", help="the points whose key matches")
    converged.add_argument("--at", action="append", metavar="TABLE@RELATED,CONSTRAINED",
                           help="search this point in place of the grid corners, as"
                                " sg13g2_dfrbp_1/D/hold_rising/rise_constraint@0.4,1.7537")
    converged.add_argument("--build", default="build")
    converged.add_argument("--jobs", type=int)

    splits = commands.add_parser("setup-split", help="split the setup time in place into a table"
                                                     " and a waveform part")
    splits.add_argument("--corner", default="typ_1p20V_25C")
    splits.add_argument("--paths", help="timed-path report of the in-place figures, default"
                                        " reports/timed_paths.CORNER.txt")
    splits.add_argument("--build", default="build")
    splits.add_argument("--out", help="folder of the report, default reports")
    splits.add_argument("--jobs", type=int)

    _lib_commands(commands)

    args = top.parse_args(argv)
    if args.command == "lib":
        handler = LIB_VERBS[args.verb]
    elif args.command == "check":
        handler = CHECKS[args.gate]
    else:
        handler = {"corners": cmd_corners, "characterise": cmd_characterise,
                   "sample": cmd_sample, "extract-sample": cmd_extract_sample,
                   "startup": cmd_startup, "side-by-side": cmd_side_by_side,
                   "study": cmd_study, "refine": cmd_refine, "rule-check": cmd_rule_check,
                   "seed-grids": cmd_seed_grids, "rewrite": cmd_rewrite,
                   "report": cmd_report, "paths": cmd_paths,
                   "converge": lambda a: convergence.command(a, ROOT),
                   "setup-split": lambda a: setup_split.command(a, ROOT)}[args.command]
    try:
        return handler(args) or 0
    except (base.CharacterisationError, kit.KitError, LibertyError, study.StudyError,
            gridfile.GridFileError, interval.IntervalError, unseen.UnseenError,
            sidebyside.SideBySideError, path_design.PathError, convergence.ConvergenceError,
            transient.SettingsError) as error:
        print(f"lutra: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
