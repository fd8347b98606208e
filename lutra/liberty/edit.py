# ---------------------------------------------------------------------------
# edit.py  Table scaling and unit conversion
# ---------------------------------------------------------------------------
"""Scaling and unit conversion on decimal text.

Every product is exact (decimal arithmetic, never binary floating point),
so no digit is lost and no value is rounded. A plain number written at the
project's resolution or finer (0.1 ps for time, 0.01 fF for capacitance, in
the library's unit) keeps at least that resolution in its new value or
unit, with more places where the exact product needs them. A plain number
written more coarsely, as the kit's header defaults are, is written in its
shortest form. A number written with an exponent keeps the style of its
exponent; a power of ten moves only the exponent, any other factor gives the
shortest mantissa. With minimal=True every plain number takes its shortest
form, which suits files written that way throughout, as the kit's are.
A product or quotient that would need rounding is refused.

Scaling by k and then by 1/k returns the same text for every k whose
reciprocal is a finite decimal (powers of ten, 1.25 and 0.8) on the
project's own files, and on files in the shortest form with minimal=True.
Text alone cannot tell how many trailing zeros a number had before an
exact product, so a number coarser than the resolution whose product falls
at or below it (0.001 ns times 1.25) comes back padded.
"""
import re
from decimal import Context, Decimal, Inexact, InvalidOperation

from .header import CAPACITANCE_UNITS, TIME_UNITS, capacitance_unit, time_unit
from .tables import NUMBER, numbers, table, table_groups, templates, variables
from .tree import Attribute, Complex, Group, LibertyError, quote

# a quotient or product that would need rounding raises Inexact
EXACT = Context(prec=200, traps=[InvalidOperation, Inexact])

# smallest step written, in seconds and farads
TIME_RESOLUTION        = Decimal("1e-13")
CAPACITANCE_RESOLUTION = Decimal("1e-17")

# quantities of table values, by table kind (tables.TABLE_KINDS)
TABLE_QUANTITY = {
    "cell_rise": "time", "cell_fall": "time",
    "rise_transition": "time", "fall_transition": "time",
    "rise_constraint": "time", "fall_constraint": "time",
    "retaining_rise": "time", "retaining_fall": "time",
    "rise_power": "energy", "fall_power": "energy", "power": "energy",
}

# quantities of template variables
VARIABLE_QUANTITY = {
    "input_net_transition": "time", "input_transition_time": "time",
    "related_pin_transition": "time", "constrained_pin_transition": "time",
    "total_output_net_capacitance": "capacitance",
    "related_out_total_output_net_capacitance": "capacitance",
    "equal_or_opposite_output_net_capacitance": "capacitance",
}

# simple and complex attributes that carry a unit, wherever they stand
ATTRIBUTE_QUANTITY = {
    "default_max_transition": "time", "max_transition": "time", "min_transition": "time",
    "min_period": "time", "min_pulse_width_high": "time", "min_pulse_width_low": "time",
    "capacitance": "capacitance", "rise_capacitance": "capacitance",
    "fall_capacitance": "capacitance", "min_capacitance": "capacitance",
    "max_capacitance": "capacitance", "default_max_capacitance": "capacitance",
    "default_inout_pin_cap": "capacitance", "default_input_pin_cap": "capacitance",
    "default_output_pin_cap": "capacitance", "default_wire_load_capacitance": "capacitance",
    "rise_capacitance_range": "capacitance", "fall_capacitance_range": "capacitance",
    "constraint": "time", "constraint_high": "time", "constraint_low": "time",
    "max_time_borrow": "time",
}

# names that suggest a unit; one of them outside both lists is refused
UNIT_LIKE = re.compile(r"transition|capacitance|_cap\b|_cap_|pulse_width|period|borrow|"
                       r"constraint|slew|delay|_time\b|time_")
UNITLESS = {
    "time_unit", "capacitive_load_unit", "slew_derate_from_library", "default_max_fanout",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
}


# ---------------------------------------------------------------------------
# Numbers
# ---------------------------------------------------------------------------
def _decimal(text: str) -> Decimal:
    try:
        value = Decimal(text)
    except InvalidOperation:
        raise LibertyError(f"{text!r} is not a number") from None
    if not value.is_finite():
        raise LibertyError(f"{text!r} is not a finite number")
    return value


def factor(text) -> Decimal:
    """A positive, finite scale factor."""
    value = _decimal(str(text).strip())
    if value <= 0:
        raise LibertyError(f"scale factor {text} must be positive")
    return value


def _exact(operation, first: Decimal, second: Decimal) -> Decimal:
    try:
        return operation(first, second)
    except Inexact:
        raise LibertyError(f"{first} and {second} give no exact decimal result") from None


def places_for(resolution: Decimal, unit: Decimal) -> int:
    """Decimal places that show resolution in unit."""
    step = _exact(EXACT.divide, resolution, unit).normalize(EXACT)
    return max(0, -step.as_tuple().exponent)


def _places(text: str) -> int:
    return len(text.split(".", 1)[1]) if "." in text else 0


def scaled(text: str, by: Decimal, before: int | None = None, after: int | None = None) -> str:
    """text times by, exactly.

    A plain text with at least before places is written with at least after
    places; any other plain text in its shortest form.
    """
    value = _exact(EXACT.multiply, _decimal(text), by)
    if value.is_zero():
        value = abs(value)
    exponent = re.search(r"[eE]([-+]?)(\d+)$", text)
    if exponent:
        return _with_exponent(text, exponent, value, by)
    shortest = value.normalize(EXACT)
    needed = max(0, -shortest.as_tuple().exponent)
    if before is not None and after is not None and _places(text) >= before:
        needed = max(needed, after)
    return format(value, f".{needed}f")


def _with_exponent(text: str, exponent, value: Decimal, by: Decimal) -> str:
    """An exponent form in the style of text.

    A power of ten moves only the exponent, so the mantissa is kept as written;
    any other factor gives the shortest mantissa.
    """
    letter, signed, digits = text[exponent.start()], exponent.group(1) == "+", \
        len(exponent.group(2))
    ten = by.normalize(EXACT)
    if ten.as_tuple().digits == (1,) and ten > 0:
        mantissa = text[:exponent.start()]
        power = int(text[exponent.start() + 1:]) + ten.as_tuple().exponent
    elif value.is_zero():
        mantissa, power = "0", 0
    else:
        shortest = value.normalize(EXACT)
        power = shortest.adjusted()
        mantissa = format(EXACT.scaleb(shortest, -power).normalize(EXACT), "f")
    sign = "-" if power < 0 else "+" if signed else ""
    return f"{mantissa}{letter}{sign}{abs(power):0{digits}d}"


def _scaled_list(text: str, by: Decimal, before, after, where: str) -> str:
    return quote(", ".join(scaled(part, by, before, after) for part in numbers(text, where)))


# ---------------------------------------------------------------------------
# Scale
# ---------------------------------------------------------------------------
def _resolutions(time: Decimal, capacitance: Decimal, minimal: bool) -> dict:
    """Places of the project's resolution in the given units, by quantity."""
    if minimal:
        return {"time": None, "capacitance": None, "energy": None}
    return {"time": places_for(TIME_RESOLUTION, time),
            "capacitance": places_for(CAPACITANCE_RESOLUTION, capacitance),
            "energy": None}


def scale(library: Group, kinds, by, minimal: bool = False, source: str = "") -> int:
    """Multiply the values of every table of the given kinds; returns the count."""
    by = factor(by)
    kinds = list(kinds)
    unknown = [kind for kind in kinds if kind not in TABLE_QUANTITY]
    if not kinds or unknown:
        raise LibertyError(f"cannot scale table kind {', '.join(unknown) or 'none given'} "
                           f"(known: {', '.join(TABLE_QUANTITY)})")
    places = _resolutions(time_unit(library), capacitance_unit(library), minimal)
    known = templates(library, source)
    count = {kind: 0 for kind in kinds}
    for group in table_groups(library):
        if group.kind not in count:
            continue
        found = table(group, known, source)
        quantity = TABLE_QUANTITY[group.kind]
        values = group.complex("values")
        values.values = [_scaled_list(row, by, places[quantity], places[quantity], found.where)
                         for row in values.values]
        count[group.kind] += 1
    missing = [kind for kind, number in count.items() if number == 0]
    if missing:
        raise LibertyError(f"{source or 'library ' + str(library.name)} holds no "
                           f"{', '.join(missing)} table")
    return sum(count.values())


# ---------------------------------------------------------------------------
# Unit conversion
# ---------------------------------------------------------------------------
def _unit(text: str, table: dict, what: str, multipliers) -> tuple[str, Decimal]:
    """A new unit as Liberty allows it: 1, 10 or 100 of a time unit, 1 of the others."""
    match = re.fullmatch(r"\s*([0-9]*)\s*([a-zA-Z]+)\s*", text or "")
    name = match.group(2).lower() if match else ""
    number = (match.group(1) or "1") if match else ""
    if name not in table or number not in multipliers:
        raise LibertyError(f"{what} unit {text!r} not understood (known: "
                           f"{' '.join(multipliers)} times {', '.join(table)})")
    return number, Decimal(number) * table[name]


def convert(library: Group, time: str | None = None, capacitance: str | None = None,
            minimal: bool = False, source: str = "") -> None:
    """Rewrite every time and capacitance value in new units, in place."""
    old_time, old_capacitance = time_unit(library), capacitance_unit(library)
    new_time, new_capacitance = old_time, old_capacitance
    if time is not None:
        number, new_time = _unit(time, TIME_UNITS, "time", ("1", "10", "100"))
        unit_text = f"{number}{re.sub(r'[^a-zA-Z]', '', time).lower()}"
    if capacitance is not None:
        cap_number, new_capacitance = _unit(capacitance, CAPACITANCE_UNITS, "capacitance",
                                            ("1",))
        cap_name = re.sub(r"[^a-zA-Z]", "", capacitance).lower()
    capacitance_factor = _exact(EXACT.divide, old_capacitance, new_capacitance)
    factors = {
        "time": _exact(EXACT.divide, old_time, new_time),
        "capacitance": capacitance_factor,
        # internal energy is in capacitance times voltage squared
        "energy": capacitance_factor,
    }
    steps = {"factors": factors,
             "before": _resolutions(old_time, old_capacitance, minimal),
             "after": _resolutions(new_time, new_capacitance, minimal)}

    known = templates(library, source)
    for template in known.values():
        _convert_indices(template, variables(template), steps,
                         f"{template.where(source)}: {template.kind} ({template.name})")
    for group in table_groups(library):
        found = table(group, known, source)
        quantity = TABLE_QUANTITY.get(group.kind)
        if quantity is None:
            raise LibertyError(f"{found.where}: no unit known for table kind {group.kind}")
        _convert_indices(group, found.variables, steps, found.where)
        values = group.complex("values")
        values.values = [_scaled_list(row, *_step(steps, quantity), found.where)
                         for row in values.values]
    _convert_attributes(library, steps, source)

    if time is not None:
        quoted = library.attribute("time_unit").value.startswith('"')
        library.set_attr("time_unit", quote(unit_text) if quoted else unit_text)
    if capacitance is not None:
        library.set_complex("capacitive_load_unit", [cap_number, cap_name])


def _step(steps: dict, quantity: str) -> tuple:
    return steps["factors"][quantity], steps["before"][quantity], steps["after"][quantity]


def _convert_indices(group: Group, names, steps, where) -> None:
    for number, variable in enumerate(names, 1):
        index = group.complex(f"index_{number}")
        if index is None:
            continue
        quantity = VARIABLE_QUANTITY.get(variable)
        if quantity is None:
            raise LibertyError(f"{where}: no unit known for variable {variable}")
        index.values = [_scaled_list(text, *_step(steps, quantity), where)
                        for text in index.values]


def _convert_attributes(group: Group, steps, source: str) -> None:
    for child in group.children:
        if isinstance(child, Group):
            _convert_attributes(child, steps, source)
            continue
        where = f"{group.where(source)}: {group.kind} {child.name}"
        quantity = ATTRIBUTE_QUANTITY.get(child.name)
        if quantity is None:
            _unit_free(child, where)
            continue
        if isinstance(child, Attribute):
            text = scaled(_single(child.value, where), *_step(steps, quantity))
            child.value = quote(text) if child.value.startswith('"') else text
        elif isinstance(child, Complex):
            child.values = [scaled(_single(value, where), *_step(steps, quantity))
                            for value in child.values]


def _unit_free(child, where: str) -> None:
    """Refuse a number under a name that suggests a unit the converter does not know."""
    if child.name in UNITLESS or not UNIT_LIKE.search(child.name):
        return
    texts = [child.value] if isinstance(child, Attribute) else child.values
    if any(NUMBER.fullmatch(text.strip().strip('"')) for text in texts):
        raise LibertyError(f"{where}: no unit known for attribute {child.name}")


def _single(text: str, where: str) -> str:
    parts = numbers(text, where)
    if len(parts) != 1:
        raise LibertyError(f"{where}: {text!r} is not one number")
    return parts[0]
