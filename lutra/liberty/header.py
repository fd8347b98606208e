# ---------------------------------------------------------------------------
# header.py  Library header taken from the kit Liberty file
# ---------------------------------------------------------------------------
import copy
import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from functools import lru_cache
from pathlib import Path

from .. import kit
from .parser import parse
from .tree import (CAPACITANCE_PLACES, TIME_PLACES, Attribute, Complex, Group,
                   LibertyError, axis_text, quote)
from .writer import write

DROPPED = {"lu_table_template", "power_lut_template", "wire_load", "wire_load_selection"}

# the kit library's own date and revision, and names of wire-load groups
# that are not carried over
DROPPED_ATTRIBUTES = {"date", "revision", "default_wire_load", "default_wire_load_selection"}
# the transient settings (largest step/reltol) stand in the comment, so a
# file of other settings differs in its header and the merge refuses it
COMMENT = "lutra kit digest {digest}; transient {settings}; {version}"

TIME_UNITS        = {name: Decimal(f"1e{power}") for name, power in
                     (("fs", -15), ("ps", -12), ("ns", -9), ("us", -6), ("ms", -3), ("s", 0))}
CAPACITANCE_UNITS = {name: Decimal(f"1e{power}") for name, power in
                     (("ff", -15), ("pf", -12), ("nf", -9), ("uf", -6))}


# ---------------------------------------------------------------------------
# Kit header
# ---------------------------------------------------------------------------
def read_header(path) -> Group:
    """Library group of a Liberty file up to its first cell.

    The kit files hold every library-level attribute ahead of their first
    cell, so the 1.7 MB file need not be parsed for its header.
    """
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise LibertyError(f"cannot read {path}: {error.strerror}") from None
    first_cell = re.search(r"^\s*cell\s*\(", text, re.M)
    if first_cell:
        text = text[:first_cell.start()] + "\n}\n"
    library = parse(text, str(path))
    if library.kind != "library":
        raise LibertyError(f"{path}: top group is {library.kind}, not library")
    return library


@lru_cache(maxsize=None)
def _kit_library(path: Path) -> Group:
    return read_header(path)


def kit_library(corner: str) -> Group:
    """The kit's header of corner, one parsed object a process.

    kit_header copies it into every written file, and thresholds() of the same
    object drives the stimulus and the measurements.
    """
    return _kit_library(kit.liberty(corner))


def _template(name, variables, grid, places, what) -> Group:
    if len(grid) != len(variables):
        raise LibertyError(f"{what} grid must hold {len(variables)} indices")
    children = [Attribute(f"variable_{n + 1}", variable) for n, variable in enumerate(variables)]
    children += [Complex(f"index_{n + 1}", [axis_text(points, places[n], f"{what} index_{n + 1}")])
                 for n, points in enumerate(grid)]
    return Group("lu_table_template", [name], children)


def kit_header(corner: str, *, constraint_grid, delay_grid) -> Group:
    """Header of the kit library for corner, with LUTRA's own templates.

    constraint_grid is (related transitions, constrained transitions) in ns and
    delay_grid is (input transitions in ns, loads in pF).
    """
    if len(constraint_grid) == 2 and len(constraint_grid[0]) == len(constraint_grid[1]):
        raise LibertyError("constraint axes must differ in point count, so an exchanged "
                           "table is wrong in shape")
    library = copy.deepcopy(kit_library(corner))
    library.args = [f"lutra_{corner}"]

    # templates in place of the kit's own
    position = next((n for n, child in enumerate(library.children)
                     if isinstance(child, Group) and child.kind in DROPPED), len(library.children))
    library.remove(lambda child: isinstance(child, Group) and child.kind in DROPPED)
    library.remove(lambda child: isinstance(child, Attribute) and child.name in DROPPED_ATTRIBUTES)
    templates = [
        _template("lutra_constraint", ["related_pin_transition", "constrained_pin_transition"],
                  constraint_grid, (TIME_PLACES, TIME_PLACES), "constraint"),
        _template("lutra_delay", ["input_net_transition", "total_output_net_capacitance"],
                  delay_grid, (TIME_PLACES, CAPACITANCE_PLACES), "delay"),
        # pulse widths, on the delay grid's transitions
        _template("lutra_pulse", ["constrained_pin_transition"], delay_grid[:1], (TIME_PLACES,),
                  "pulse"),
    ]
    library.children[position:position] = templates

    # supply rails
    vdd = library.attr("nom_voltage")
    if vdd is None:
        raise LibertyError(f"kit library for {corner} has no nom_voltage")
    library.insert_after("voltage_unit", Complex("voltage_map", ["VSS", "0.0"]))
    library.insert_after("voltage_unit", Complex("voltage_map", ["VDD", vdd]))
    return library


def stamp(header: Group, digest: str, settings: str, ngspice_version: str) -> None:
    """settings: STEP/RELTOL of the transient runs that made the values, 20e-12/1e-5."""
    if not re.fullmatch(r"[^\s;/]+/[^\s;/]+", settings or ""):
        raise LibertyError(f"transient settings {settings!r} are not STEP/RELTOL")
    header.set_attr("comment", quote(COMMENT.format(digest=digest, settings=settings,
                                                    version=ngspice_version)))


def comment_digest(library: Group) -> str:
    comment = library.attr("comment") or ""
    match = re.match(r"lutra kit digest (\w+);", comment)
    if not match:
        raise LibertyError(f"library {library.name} carries no kit digest (comment {comment!r})")
    return match.group(1)


def comment_settings(library: Group) -> str:
    """The transient settings STEP/RELTOL that the comment names."""
    comment = library.attr("comment") or ""
    match = re.match(r"lutra kit digest \w+; transient ([^\s;/]+/[^\s;/]+);", comment)
    if not match:
        raise LibertyError(f"library {library.name} names no transient settings"
                           f" (comment {comment!r})")
    return match.group(1)


# ---------------------------------------------------------------------------
# Thresholds and units
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Thresholds:
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_voltage: float
    nom_temperature: float
    nom_process: float
    time_unit: float            # seconds per library time unit
    capacitance_unit: float     # farads per library capacitance unit


def _number(header: Group, name: str) -> float:
    text = header.attr(name)
    if text is None:
        raise LibertyError(f"header {header.name} has no {name}")
    try:
        return float(text)
    except ValueError:
        raise LibertyError(f"header {header.name}: {name} is {text!r}, not a number") from None


def time_unit(header: Group) -> Decimal:
    """Seconds per time unit, exactly."""
    text = header.attr("time_unit")
    match = re.fullmatch(r"\s*([0-9.]+)\s*([a-z]+)\s*", (text or "").lower())
    if not match or match.group(2) not in TIME_UNITS:
        raise LibertyError(f"header {header.name}: time_unit {text!r} not understood")
    return _positive(match.group(1), f"header {header.name}: time_unit {text!r}") \
        * TIME_UNITS[match.group(2)]


def capacitance_unit(header: Group) -> Decimal:
    """Farads per capacitance unit, exactly."""
    unit = header.complex("capacitive_load_unit")
    values = [value.strip().strip('"').lower() for value in unit.values] if unit else []
    if len(values) != 2 or values[1] not in CAPACITANCE_UNITS:
        raise LibertyError(f"header {header.name}: capacitive_load_unit {values} not understood")
    return _positive(values[0], f"header {header.name}: capacitive_load_unit {values}") \
        * CAPACITANCE_UNITS[values[1]]


def _positive(text: str, what: str) -> Decimal:
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise LibertyError(f"{what} not understood") from None
    if not value.is_finite() or value <= 0:
        raise LibertyError(f"{what} not understood")
    return value


def thresholds(header: Group) -> Thresholds:
    names = [name for name in Thresholds.__dataclass_fields__
             if name not in ("time_unit", "capacitance_unit")]
    values = {name: _number(header, name) for name in names}
    for name, value in values.items():
        if "_pct_" in name and not 0 < value < 100:
            raise LibertyError(f"header {header.name}: {name} is {value}, outside 0 to 100")
    for edge in ("rise", "fall"):
        lower = values[f"slew_lower_threshold_pct_{edge}"]
        upper = values[f"slew_upper_threshold_pct_{edge}"]
        if lower >= upper:
            raise LibertyError(f"header {header.name}: slew thresholds for {edge} are "
                               f"{lower} and {upper}, lower not below upper")
    if values["slew_derate_from_library"] <= 0:
        raise LibertyError(f"header {header.name}: slew_derate_from_library must be positive")
    return Thresholds(**values, time_unit=float(time_unit(header)),
                      capacitance_unit=float(capacitance_unit(header)))


# ---------------------------------------------------------------------------
# Header match
# ---------------------------------------------------------------------------
MATCHED = (
    "time_unit", "voltage_unit", "current_unit", "capacitive_load_unit",
    "leakage_power_unit", "pulling_resistance_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
    "nom_process", "nom_voltage", "nom_temperature", "default_operating_conditions",
)


def _entries(library: Group, name: str) -> list:
    found = []
    for child in library.children:
        if isinstance(child, Attribute) and child.name == name:
            found.append(child.value.strip().strip('"'))
        elif isinstance(child, Complex) and child.name == name:
            found.append(tuple(value.strip().strip('"') for value in child.values))
    return found


def _conditions(library: Group) -> list[str]:
    return [write(group) for group in library.groups("operating_conditions")]


def match_header(library: Group, reference: Group, source: str = "") -> None:
    """Refuse a header whose units, thresholds or conditions differ from reference."""
    where = source or library.name
    for name in MATCHED:
        mine, theirs = _entries(library, name), _entries(reference, name)
        if mine != theirs:
            raise LibertyError(f"{where}: {name} is {_shown(mine)}, "
                               f"{reference.name} has {_shown(theirs)}")
    mine, theirs = _conditions(library), _conditions(reference)
    if mine != theirs:
        raise LibertyError(f"{where}: operating_conditions differ from {reference.name}: "
                           f"{_shown(mine)} against {_shown(theirs)}")


def _shown(entries: list) -> str:
    if not entries:
        return "missing"
    return " and ".join(repr(entry) for entry in entries)
