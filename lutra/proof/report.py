# ---------------------------------------------------------------------------
# report.py  Per-cell accuracy pages with error histograms
# ---------------------------------------------------------------------------
import math
import re
from dataclasses import dataclass
from pathlib import Path

from lutra import cells, liberty
from lutra.pulse import MIN_PULSE_WIDTH
from lutra.proof.classes import (CONSTRAINT_CLASSES, ORDER, SLACK_PS, ClassError, Entry,
                                 check_coverage, check_corner, liberty_files, library_tables,
                                 median, read_bounds, read_reference)

ROOT = Path(__file__).resolve().parent.parent.parent

# bin edges, symmetric about zero so that both signs show
PS_EDGES      = (-math.inf, -50, -20, -10, -5, -2, -1, 0, 1, 2, 5, 10, 20, 50, math.inf)
PERCENT_EDGES = (-math.inf, -50, -25, -10, -5, -2, 0, 2, 5, 10, 25, 50, math.inf)
BAR_WIDTH     = 40

PENDING_KEY = re.compile(r"^[\w*-]+:[\w*-]+(:\S+)?$")
LEFT_OUT    = "arc:left-out:"
UNLISTED    = "not in signoff/pending"


class ReportError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Histograms
# ---------------------------------------------------------------------------
def histogram(values, edges) -> list[int]:
    """Counts over the bins [edges[i], edges[i + 1])."""
    edges = [float(edge) for edge in edges]
    if len(edges) < 2 or any(high <= low for low, high in zip(edges, edges[1:])):
        raise ReportError(f"bin edges {edges} must hold two or more increasing values")
    counts = [0] * (len(edges) - 1)
    for value in values:
        value = float(value)
        placed = False
        for position, (low, high) in enumerate(zip(edges, edges[1:])):
            if low <= value < high:
                counts[position] += 1
                placed = True
                break
        if not placed:
            raise ReportError(f"value {value} lies outside the bins {edges[0]} to {edges[-1]}")
    return counts


def percent_errors(pairs) -> list[float]:
    """Errors own - kit in percent of |kit|; a kit value of zero has no percent."""
    found = []
    for own, kit in pairs:
        if kit == 0:
            raise ReportError(f"kit value 0 has no percent error (own {own})")
        found.append(100.0 * (own - kit) / abs(kit))
    return found


def edge_text(edge: float) -> str:
    if math.isinf(edge):
        return "-inf" if edge < 0 else "inf"
    return f"{edge:g}"


def histogram_text(counts: list[int], edges, unit: str) -> list[str]:
    """One line per bin, with the count and a bar scaled to the fullest bin."""
    fullest = max(counts) if counts else 0
    lines = [f"{'error (' + unit + ')':>18} {'count':>6}"]
    for position, count in enumerate(counts):
        low, high = edge_text(edges[position]), edge_text(edges[position + 1])
        label = f"[{low:>5}, {high:>5})"
        bar = "#" * math.ceil(BAR_WIDTH * count / fullest) if count else ""
        lines.append(f"{label:>18} {count:>6}  {bar}".rstrip())
    return lines


def write_png(path: Path, title: str, ps_counts: list[int], percent_counts: list[int]) -> None:
    # imported here so that the command line starts without matplotlib
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    figure, (left, right) = pyplot.subplots(1, 2, figsize=(10, 3.6))
    for axes, counts, edges, unit in ((left, ps_counts, PS_EDGES, "ps"),
                                      (right, percent_counts, PERCENT_EDGES, "% of |kit|")):
        labels = [f"{edge_text(low)}..{edge_text(high)}" for low, high in zip(edges, edges[1:])]
        axes.bar(range(len(counts)), counts, color="#4a6fa5")
        axes.set_xticks(range(len(counts)), labels, rotation=60, fontsize=7)
        axes.set_xlabel(f"own - kit ({unit})")
        axes.set_ylabel("entries")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
    figure.suptitle(title)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


# ---------------------------------------------------------------------------
# Pending list and Liberty groups
# ---------------------------------------------------------------------------
def read_pending(pending_path: str | Path) -> list[tuple[str, str]]:
    path = Path(pending_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None
    return pending_rows(text, str(path))


def pending_rows(text: str, source: str = "pending") -> list[tuple[str, str]]:
    """Key and reason of each row of a pending list."""
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2 or not PENDING_KEY.match(parts[0]):
            raise ReportError(f"{source}:{number}: not a key and a reason: {line!r}")
        rows.append((parts[0], parts[1].strip()))
    return rows


def pending_key(cell: str, corner: str, *path: str) -> str:
    """Key of a left-out group: CELL/CORNER/PIN/TIMING_TYPE, or with RELATED_PIN for a delay."""
    return LEFT_OUT + "/".join((cell, corner) + path)


def reasons(pending: list[tuple[str, str]], key: str) -> str:
    found = [reason for name, reason in pending if name == key]
    return "; ".join(found) if found else UNLISTED


@dataclass(frozen=True)
class LeftOut:
    group:       str
    related_pin: str
    reason:      str


def _present(timings: list, related_pin: str, timing_type: str) -> bool:
    return any(timing.attr("timing_type") == timing_type
               and timing.attr("related_pin") == related_pin for timing in timings)


def left_out(description: cells.Cell, lib_path: Path, corner: str,
             pending: list[tuple[str, str]]) -> list[LeftOut]:
    """Constraint groups and delay arcs of the description that the Liberty file lacks."""
    try:
        library = liberty.parse_file(lib_path)
    except liberty.LibertyError as error:
        raise ReportError(f"cannot read {lib_path}: {error}") from None
    cell_group = library.find("cell", description.name)
    if cell_group is None:
        raise ReportError(f"{lib_path}: no cell {description.name}")
    name = description.name

    def timings(pin: str) -> list:
        pin_group = cell_group.find("pin", pin)
        return pin_group.groups("timing") if pin_group is not None else []

    missing = []
    for constraint in description.constraints:
        for timing_type in constraint.checks:
            if _present(timings(constraint.pin), constraint.related_pin, timing_type):
                continue
            key = pending_key(name, corner, constraint.pin, timing_type)
            missing.append(LeftOut(f"{name}/{constraint.pin}/{timing_type}",
                                   constraint.related_pin, reasons(pending, key)))

    # pulse widths, one group per pin holding a table per level
    for entry in description.pulses:
        if _present(timings(entry.pin), entry.pin, MIN_PULSE_WIDTH):
            continue
        key = pending_key(name, corner, entry.pin, MIN_PULSE_WIDTH)
        missing.append(LeftOut(f"{name}/{entry.pin}/{MIN_PULSE_WIDTH}", entry.pin,
                               reasons(pending, key)))

    # delay arcs are named with their related pin, as the characterisation record names them
    for delay in description.delays:
        if _present(timings(delay.pin), delay.related_pin, delay.timing_type):
            continue
        key = pending_key(name, corner, delay.pin, delay.related_pin, delay.timing_type)
        missing.append(LeftOut(f"{name}/{delay.pin}/{delay.related_pin}/{delay.timing_type}",
                               delay.related_pin, reasons(pending, key)))
    return missing


# ---------------------------------------------------------------------------
# Page
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Summary:
    cls:                 str
    entries:             list[Entry]
    ps_counts:           list[int]
    percent_counts:      list[int]
    median_error_ps:     float
    median_absolute_ps:  float
    bound_ps:            float | None


def summarise(cls: str, entries: list[Entry], bound_ps: float | None) -> Summary:
    errors = [entry.error_ps for entry in entries]
    percents = percent_errors((entry.own_ps, entry.kit_ps) for entry in entries)
    return Summary(cls, entries, histogram(errors, PS_EDGES),
                   histogram(percents, PERCENT_EDGES), median(errors),
                   median(abs(error) for error in errors), bound_ps)


def misses(summaries: list[Summary]) -> list[Entry]:
    return [entry for summary in summaries if summary.bound_ps is not None
            for entry in summary.entries
            if abs(entry.error_ps) > summary.bound_ps + SLACK_PS]


def page(cell: str, corner: str, csv_path, bounds_path, lib_path, summaries: list[Summary],
         groups: list[LeftOut]) -> str:
    lines = [f"<!-- generated by lutra report from {csv_path} and {bounds_path}; do not edit -->",
             f"# {cell} at {corner}", "",
             f"Accuracy of {cell} at corner {corner} against the kit's Liberty tables, point by "
             f"point. An error is the LUTRA value minus the kit value at the same table point.",
             ""]

    # summary table
    lines += ["## 1 Arc classes", "",
              "The table below gives the figures of every arc class of the cell. Constraint "
              f"classes are bound by {bounds_path}.", "",
              "| Class | Entries | Median error (ps) | Median absolute error (ps) | Bound (ps) |",
              "|---|---:|---:|---:|---:|"]
    for summary in summaries:
        if summary.cls not in CONSTRAINT_CLASSES:
            bound = "n/a"
        elif summary.bound_ps is None:
            bound = "none"
        else:
            bound = f"{summary.bound_ps:.2f}"
        lines.append(f"| {summary.cls} | {len(summary.entries)} | "
                     f"{summary.median_error_ps:.2f} | {summary.median_absolute_ps:.2f} | "
                     f"{bound} |")
    lines.append("")

    # histograms
    lines += ["## 2 Error histograms", "",
              "Each class is counted by its error in ps and in percent of the kit value. "
              "A bin holds the values from its lower edge up to, but not including, its upper "
              "edge.", ""]
    for number, summary in enumerate(summaries, 1):
        lines += [f"### 2.{number} {summary.cls}", "", "```text"]
        lines += histogram_text(summary.ps_counts, PS_EDGES, "ps")
        lines += [""]
        lines += histogram_text(summary.percent_counts, PERCENT_EDGES, "%")
        lines += ["```", ""]

    # misses
    found = misses(summaries)
    lines += ["## 3 Misses", ""]
    if found:
        lines += ["The constraint entries below exceed the bound of their class.", "",
                  "| Cell | Arc | Timing type | Table | Index | Own (ps) | Kit (ps) "
                  "| Error (ps) |",
                  "|---|---|---|---|---|---:|---:|---:|"]
        for entry in found:
            lines.append(f"| {entry.cell} | {entry.arc} | {entry.timing_type} | {entry.table} "
                         f"| {entry.index} | {entry.own_ps:.2f} | {entry.kit_ps:.2f} "
                         f"| {entry.error_ps:.2f} |")
    else:
        lines.append("No constraint entry exceeds the bound of its class.")
    lines.append("")

    # groups left out
    lines += ["## 4 Groups left out", ""]
    if groups:
        lines += [f"The constraint groups, delay arcs and pulse widths below are called for by the cell "
                  f"description but are not in {lib_path}.", "",
                  "| Group | Related pin | Reason |", "|---|---|---|"]
        for group in groups:
            lines.append(f"| {group.group} | {group.related_pin} | {group.reason} |")
    else:
        lines.append(f"Every constraint group of the cell description is in {lib_path}, "
                     f"and so is every delay arc and pulse width.")
    lines.append("")
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Reports
# ---------------------------------------------------------------------------
def _inside(path: Path, folder: Path) -> bool:
    return path == folder or folder in path.parents


def write_reports(corner: str, csv_path, bounds_path, lib_dir, pending_path, out_dir,
                  png_dir) -> list[Path]:
    lib_dir, out_dir, png_dir = Path(lib_dir), Path(out_dir), Path(png_dir)

    # images are build products, so a folder in the repository outside build/ is refused
    resolved = png_dir.resolve()
    if _inside(resolved, ROOT) and not _inside(resolved, ROOT / "build"):
        raise ReportError(f"{png_dir} is in the repository; images go under build/")
    try:
        libs = liberty_files(lib_dir, corner)
        check_corner(csv_path, corner)
        entries = read_reference(csv_path)
        bounds = read_bounds(bounds_path).get(corner, {})
        descriptions = {path.stem: cells.load(path.stem) for path in libs}
    except (ClassError, cells.CellError) as error:
        raise ReportError(str(error)) from None
    pending = read_pending(pending_path)

    # the rows must cover the library, or a class or table could drop out of the pages unseen
    for lib_path in libs:
        if not any(entry.cell == lib_path.stem for entry in entries):
            raise ReportError(f"{csv_path}: no row for {lib_path.stem}, which has {lib_path}")
    try:
        check_coverage(entries, library_tables(lib_dir, corner), csv_path, lib_dir)
    except ClassError as error:
        raise ReportError(str(error)) from None

    # every page is written before an open problem is raised, so all of them can be read
    written, problems = [], []
    for lib_path in libs:
        cell = lib_path.stem
        mine = [entry for entry in entries if entry.cell == cell]

        summaries = []
        for cls in ORDER:
            members = [entry for entry in mine if entry.cls == cls]
            if not members:
                continue
            bound = bounds.get(cls)
            if cls in CONSTRAINT_CLASSES and bound is None:
                problems.append(f"{cell}: no bound for [{corner}.{cls}] in {bounds_path}")
            try:
                summary = summarise(cls, members, bound.bound_ps if bound else None)
            except (ClassError, ReportError) as error:
                raise ReportError(f"{cell} {cls}: {error}") from None
            summaries.append(summary)
            write_png(png_dir / f"{cell}_{cls}.png", f"{cell} {cls} at {corner}",
                      summary.ps_counts, summary.percent_counts)

        groups = left_out(descriptions[cell], lib_path, corner, pending)
        problems += [f"{group.group} is left out of {lib_path} and {UNLISTED}"
                     for group in groups if group.reason == UNLISTED]

        target = out_dir / f"{cell}.md"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(page(cell, corner, csv_path, bounds_path, lib_path, summaries, groups))
        written.append(target)

    if problems:
        raise ReportError("; ".join(problems))
    return written


def main(corner: str, csv_path, bounds_path, lib_dir, pending_path, out_dir, png_dir) -> int:
    try:
        written = write_reports(corner, csv_path, bounds_path, lib_dir, pending_path, out_dir,
                                png_dir)
    except ReportError as error:
        print(f"lutra report: {error}")
        return 1
    for path in written:
        print(f"wrote {path}")
    return 0
