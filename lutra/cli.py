# ---------------------------------------------------------------------------
# cli.py  The lutra command
# ---------------------------------------------------------------------------
import argparse
import json
import sys
from pathlib import Path

from lutra import characterise as chz
from lutra import corners, kit
from lutra.liberty import LibertyError, parser
from lutra.liberty.merge import check_digest, merge as merge_files

ROOT = chz.ROOT


# ---------------------------------------------------------------------------
# Liberty back to a record
# ---------------------------------------------------------------------------
def _numbers(text):
    return [float(part) for part in text.strip('"').split(",")]


def record_from_liberty(path: Path, cell_name: str) -> dict:
    library = parser.parse_file(path)
    cell = library.find("cell", cell_name)
    if cell is None:
        raise chz.CharacterisationError(f"{path} holds no cell {cell_name}")
    rec = {"cell": cell_name, "constraints": [], "delays": [], "capacitance": {}}
    for pin in cell.groups("pin"):
        rise, fall = pin.attr("rise_capacitance"), pin.attr("fall_capacitance")
        if rise is not None and fall is not None:
            rec["capacitance"][pin.name] = {"rise": float(rise), "fall": float(fall)}
        for timing in pin.groups("timing"):
            entry = {"pin": pin.name, "related_pin": timing.attr("related_pin"),
                     "timing_type": timing.attr("timing_type"), "when": timing.attr("when") or ""}
            if timing.attr("timing_sense"):
                entry["timing_sense"] = timing.attr("timing_sense")
            for table in timing.groups():
                entry["index_1"] = _numbers(table.complex("index_1").values[0])
                entry["index_2"] = _numbers(table.complex("index_2").values[0])
                entry[table.kind] = [_numbers(row) for row in table.complex("values").values]
            kind = "constraints" if entry["timing_type"] in chz.arcs.CHECK_KIND else "delays"
            rec[kind].append(entry)
    return rec


def sample_record(full: dict) -> dict:
    """The CI sample's groups cut from a full record at each table's corners.

    The corners are taken from the table's own indices, so points added
    inside a table leave the sample unchanged.
    """
    out = {"cell": full["cell"], "capacitance": full["capacitance"], "constraints": [],
           "delays": []}
    tables = ("rise_constraint", "fall_constraint", "cell_rise", "rise_transition",
              "cell_fall", "fall_transition")
    for kind in ("constraints", "delays"):
        for entry in full[kind]:
            first = (0, len(entry["index_1"]) - 1)
            second = (0, len(entry["index_2"]) - 1)
            if kind == "constraints" and entry["pin"] != chz.SAMPLE_PIN:
                continue
            if kind == "delays" and entry["related_pin"] != "CLK":
                continue
            if kind == "delays" and entry["pin"] != "Q":
                continue
            cut = {k: v for k, v in entry.items() if k not in tables}
            cut["index_1"] = [entry["index_1"][i] for i in first]
            cut["index_2"] = [entry["index_2"][j] for j in second]
            for name in tables:
                if entry.get(name) is not None:
                    cut[name] = [[entry[name][i][j] for j in second] for i in first]
            out[kind].append(cut)
    return out


def sample_points():
    rows, cols = len(chz.CONSTRAINT_GRID[0]) - 1, len(chz.CONSTRAINT_GRID[1]) - 1
    slews, loads = len(chz.DELAY_GRID[0]) - 1, len(chz.DELAY_GRID[1]) - 1
    return ([(0, 0), (0, cols), (rows, 0), (rows, cols)],
            [(0, 0), (0, loads), (slews, 0), (slews, loads)])


# ---------------------------------------------------------------------------
# Commands
# ---------------------------------------------------------------------------
def cmd_corners(args):
    path = corners.write_file()
    print(f"wrote {path.relative_to(ROOT)}")


def cmd_characterise(args):
    ctx = chz.context(args.corner, Path(args.build))
    digest = kit.kit_digest(ctx.elec.section)
    outcome = chz.run_all(ctx, args.cells, jobs=args.jobs)
    misses = []
    for name in args.cells:
        rec = chz.record(ctx, name, outcome, digest=digest)
        chz.save_record(Path(args.build), rec)
        target = ROOT / "lib" / args.corner / f"{name}.lib"
        chz.write_liberty(args.corner, [rec], target)
        stats = rec["stats"]
        print(f"{name}: {stats['searches']} searches, first points "
              f"{_mean(stats['simulations_first'])} and seeded {_mean(stats['simulations_seeded'])}"
              f" simulations, {stats['search_cpu'] + stats['delay_cpu']:.0f} s CPU;"
              f" wrote {target.relative_to(ROOT)}")
        misses += rec["left_out"]
    _report_misses(misses)


def cmd_sample(args):
    ctx = chz.context(chz.SAMPLE_CORNER, Path(args.build))
    digest = kit.kit_digest(ctx.elec.section)
    committed = ROOT / "lib" / chz.SAMPLE_CORNER / f"{chz.SAMPLE_CELL}.lib"
    seeds = chz.committed_values(committed, chz.SAMPLE_CELL)
    points, delay_points = sample_points()
    outcome = chz.run_all(ctx, [chz.SAMPLE_CELL], seeds=seeds, pins=[chz.SAMPLE_PIN],
                          points=points, delay_points=delay_points, delay_outputs=["Q"],
                          asynchronous=False, jobs=args.jobs)
    rec = chz.record(ctx, chz.SAMPLE_CELL, outcome, points=points, delay_points=delay_points,
                     delay_outputs=["Q"], digest=digest)
    chz.save_record(Path(args.build) / "sample", rec)
    target = Path(args.out) / chz.SAMPLE_CORNER / f"{chz.SAMPLE_CELL}.lib"
    chz.write_liberty(chz.SAMPLE_CORNER, [rec], target)
    stats = rec["stats"]
    print(f"sample: {stats['searches']} searches, {_mean(stats['simulations_seeded'])} simulations"
          f" each, {stats['wall']:.0f} s on {stats['workers']} workers; wrote {target}")
    # a group left out is missing from the built file, which the rebuilt comparison fails
    _report_misses(rec["left_out"])


def cmd_extract_sample(args):
    full = ROOT / "lib" / chz.SAMPLE_CORNER / f"{chz.SAMPLE_CELL}.lib"
    rec = sample_record(record_from_liberty(full, chz.SAMPLE_CELL))
    target = ROOT / "lib" / "sample" / chz.SAMPLE_CORNER / f"{chz.SAMPLE_CELL}.lib"
    chz.write_liberty(chz.SAMPLE_CORNER, [rec], target)
    print(f"wrote {target.relative_to(ROOT)} from {full.relative_to(ROOT)}")


def cmd_merge(args):
    files = sorted((ROOT / "lib" / args.corner).glob("*.lib"))
    if not files:
        raise SystemExit(f"no per-cell files in lib/{args.corner}")
    expected = kit.kit_digest(corners.load()[args.corner].section)
    for path in files:
        check_digest(path, expected)
    text = merge_files(files)
    target = Path(args.out) / args.corner / f"lutra_{args.corner}.lib"
    chz.write_atomic(target, text)
    print(f"merged {len(files)} cells into {target}")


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

    sample = commands.add_parser("sample", help="re-characterise the CI sample")
    sample.add_argument("--build", default="build")
    sample.add_argument("--out", default="build/sample")
    sample.add_argument("--jobs", type=int)

    commands.add_parser("extract-sample", help="cut the committed sample from the full file")

    merged = commands.add_parser("merge", help="merge the per-cell files of one corner")
    merged.add_argument("--corner", default="typ_1p20V_25C")
    merged.add_argument("--out", default="build/lib")

    args = top.parse_args(argv)
    handler = {"corners": cmd_corners, "characterise": cmd_characterise, "sample": cmd_sample,
               "extract-sample": cmd_extract_sample, "merge": cmd_merge}[args.command]
    try:
        return handler(args) or 0
    except (chz.CharacterisationError, kit.KitError, LibertyError) as error:
        print(f"lutra: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
