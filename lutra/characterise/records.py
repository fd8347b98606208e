# ---------------------------------------------------------------------------
# records.py  Result records of a run, per cell
# ---------------------------------------------------------------------------
import json
import math
from dataclasses import asdict
from pathlib import Path

from lutra import kit, pulse
from lutra.characterise.base import CharacterisationError, Context, _cell, workers, write_atomic
from lutra.characterise.grid import DELAY_GRID, DELAY_TABLES, delay_key
from lutra.characterise.schedule import Outcome
from lutra.characterise.worker import SEARCHES


def ceil_resolution(value: float) -> float:
    """A constraint value up to the 0.1 ps resolution, so it never undercuts the search."""
    return round(math.ceil(value * 1e4 - 1e-6) / 1e4, 4)


def record(ctx: Context, cell_name: str, outcome: Outcome, *, delay_points=None,
           delay_outputs=None, digest: str, delays_too: bool = True, grids=None) -> dict:
    """delays_too=False: the run had no delay or capacitance jobs, so none is left out.

    grids gives the refined grids of delay and slew tables by delay_key;
    with delay_points, each table keeps those of its points that were run.
    """
    cell = _cell(cell_name)
    left_out = []
    groups = {}
    for result in outcome.searches:
        if result["cell"] != cell_name:
            continue
        width = result["timing_type"] == pulse.MIN_PULSE_WIDTH
        group = groups.setdefault((result["pin"], result["timing_type"], result["when"]), {
            "pin": result["pin"], "related_pin": result["pin"] if width else next(
                c.related_pin for c in cell.constraints if c.pin == result["pin"]),
            "timing_type": result["timing_type"], "when": result["when"],
            "class": result["cls"], "grids": {}, "tables": {}, "errors": []})
        where = f"{result['table']} at ({result['related_slew']}, {result['constrained_slew']})"
        if "error" in result:
            group["errors"].append(f"{where} side {result['side']}: {result['error']}")
            continue
        if not result["good"]:
            group["errors"].append(f"{where} side {result['side']}: "
                                   f"{'; '.join(result['problems'])}")
            continue
        grid = (list(result["index_1"]), list(result["index_2"]))
        if group["grids"].setdefault(result["table"], grid) != grid:
            raise CharacterisationError(f"{cell_name}/{result['pin']}/{result['timing_type']}"
                                        f" {result['table']}: results on two grids")
        table = group["tables"].setdefault(result["table"], {})
        point = (result["row"], result["col"])
        # the largest margin over side states is the binding one
        table[point] = max(table.get(point, result["value"]), result["value"])

    constraints = []
    pulses = []
    for (pin, timing_type, _), group in sorted(groups.items()):
        complete = group["tables"] and all(
            len(values) == len(group["grids"][name][0]) * len(group["grids"][name][1])
            for name, values in group["tables"].items())
        if group["errors"] or not complete:
            reason = group["errors"][0] if group["errors"] else "incomplete table"
            left_out.append({"group": f"{cell_name}/{pin}/{timing_type}", "reason": reason})
            continue
        entry = {k: group[k] for k in ("pin", "related_pin", "timing_type", "when")}
        if timing_type == pulse.MIN_PULSE_WIDTH:
            # one axis, each table's own: the values of the placeholder column
            entry["grids"] = {}
            for name in ("rise_constraint", "fall_constraint"):
                values = group["tables"].get(name)
                if values is None:
                    entry[name] = None
                    continue
                rows = group["grids"][name][0]
                entry.setdefault("index_1", rows)
                entry["grids"][name] = rows
                entry[name] = [ceil_resolution(values[(a, 0)]) for a in range(len(rows))]
            pulses.append(entry)
            continue
        present = [name for name in ("rise_constraint", "fall_constraint")
                   if name in group["tables"]]
        entry["index_1"], entry["index_2"] = group["grids"][present[0]]
        entry["grids"] = {name: group["grids"][name] for name in present}
        for name in ("rise_constraint", "fall_constraint"):
            values = group["tables"].get(name)
            if values is None:
                entry[name] = None
                continue
            rows, cols = group["grids"][name]
            entry[name] = [[ceil_resolution(values[(a, b)]) for b in range(len(cols))]
                           for a in range(len(rows))]
        constraints.append(entry)

    # delay arcs, each table on its own grid from the points of its output
    delay_entries = []
    for arc in cell.delays if delays_too else ():
        if delay_points and arc.related_pin != cell.clock:
            continue
        if delay_outputs and arc.pin not in delay_outputs:
            continue
        source = "clock" if arc.related_pin == cell.clock else arc.related_pin
        tables = {}
        errors = []
        run = set()
        for result in outcome.delays:
            if result["cell"] != cell_name or result["output"] != arc.pin:
                continue
            if "error" in result:
                errors.append(result["error"])
                continue
            point = (round(result["slew"], 6), round(result["load"], 6))
            run.add(point)
            for item in result["found"]:
                if item["arc"] != source:
                    continue
                delay_name = "cell_rise" if item["direction"] == "rise" else "cell_fall"
                slew_name = "rise_transition" if item["direction"] == "rise" else "fall_transition"
                for name, value in ((delay_name, item["delay"]), (slew_name, item["transition"])):
                    table = tables.setdefault(name, {})
                    table[point] = max(table.get(point, value), value)
        entry = dict(pin=arc.pin, related_pin=arc.related_pin, timing_type=arc.timing_type,
                     timing_sense=arc.timing_sense, when=arc.when, grids={})
        missing = None
        for name in DELAY_TABLES:
            values = tables.get(name)
            if values is None:
                entry[name] = None
                continue
            own = (grids or {}).get(delay_key(cell_name, arc.pin, arc.related_pin,
                                              arc.timing_type, name, arc.when), DELAY_GRID)
            axis_1, axis_2 = (list(axis) for axis in own)
            if delay_points:
                axis_1 = [x for x in axis_1 if any(abs(x - p[0]) < 1e-9 for p in run)]
                axis_2 = [y for y in axis_2 if any(abs(y - p[1]) < 1e-9 for p in run)]
            keys = [[(round(x, 6), round(y, 6)) for y in axis_2] for x in axis_1]
            if not axis_1 or not axis_2 or any(k not in values for row in keys for k in row):
                missing = missing or f"incomplete table {name}"
                continue
            entry["grids"][name] = (axis_1, axis_2)
            entry.setdefault("index_1", axis_1)
            entry.setdefault("index_2", axis_2)
            entry[name] = [[round(values[k], 4) for k in row] for row in keys]
        if errors or not tables or missing:
            left_out.append({"group": f"{cell_name}/{arc.pin}/{arc.related_pin}/{arc.timing_type}",
                             "reason": errors[0] if errors else missing or "incomplete table"})
            continue
        delay_entries.append(entry)

    # capacitance, the largest over the other pins' states
    capacitance = {}
    for result in outcome.capacitances:
        if result["cell"] != cell_name:
            continue
        if "error" in result:
            left_out.append({"group": f"{cell_name}/{result['pin']}/capacitance",
                             "reason": result["error"]})
            continue
        pin = capacitance.setdefault(result["pin"], {"rise": 0.0, "fall": 0.0})
        for name in ("rise", "fall"):
            pin[name] = round(max(pin[name], result[name]), 5)

    searches = [r for r in outcome.searches if r["cell"] == cell_name]
    # ngspice transients that each search ran, cache hits excluded
    first = [r["simulations"] for r in searches if r.get("prediction") is None]
    seeded = [r["simulations"] for r in searches if r.get("prediction") is not None]
    stats = {
        "searches": len(searches),
        "simulations_first": first,
        "simulations_seeded": seeded,
        "hits": sum(r.get("hits", 0) for r in searches),
        "runs_first": [r.get("runs", 0) for r in searches if r.get("prediction") is None],
        "runs_seeded": [r.get("runs", 0) for r in searches if r.get("prediction") is not None],
        "search": sorted({r.get("search", SEARCHES[0]) for r in searches}),
        "fine_step": [{k: r.get(k) for k in ("pin", "timing_type", "table", "when", "side",
                                             "related_slew", "constrained_slew",
                                             "problems_first", "value_first",
                                             "passfail_first", "value", "passfail")}
                      for r in searches if r.get("fine_step")],
        "search_cpu": sum(r["cpu"] for r in searches),
        "delay_simulations": sum(r["simulations"] for r in outcome.delays if r["cell"] == cell_name),
        "delay_cpu": sum(r["cpu"] for r in outcome.delays if r["cell"] == cell_name),
        "capacitance_cpu": sum(r["cpu"] for r in outcome.capacitances if r["cell"] == cell_name),
        "passfail_gap": [r["value"] - r["passfail"] for r in searches if "value" in r],
        "points": [{k: r.get(k) for k in ("pin", "timing_type", "table", "when", "side_index",
                                          "related_slew", "constrained_slew", "value",
                                          "passfail", "samples", "simulations", "runs", "hits",
                                          "cpu", "prediction", "gap", "trend",
                                          "fine_step")}
                   for r in searches if "value" in r],
        # each delay simulation's measures under its side state, so that a
        # study can tell where the worst side state of a table changes
        "delay_points": [dict({k: r.get(k) for k in ("output", "slew", "load", "side_index")},
                              found=r["found"])
                         for r in outcome.delays if r["cell"] == cell_name and "found" in r],
        "wall": outcome.wall,
        "workers": outcome.workers or workers(),
    }
    return {"cell": cell_name, "corner": ctx.corner, "kit_digest": digest,
            "settings": ctx.settings.text, "ngspice": kit.ngspice_version(),
            "constraints": constraints, "pulses": pulses, "delays": delay_entries,
            "capacitance": capacitance, "left_out": left_out,
            "stats": stats}


def save_record(build_dir: Path, rec: dict) -> Path:
    path = Path(build_dir) / "results" / rec["corner"] / f"{rec['cell']}.json"
    write_atomic(path, json.dumps(rec, indent=1, default=_plain))
    return path


def _plain(value):
    if hasattr(value, "__dataclass_fields__"):
        return asdict(value)
    raise TypeError(f"cannot write {type(value).__name__}")
