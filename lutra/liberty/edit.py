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
shortest form. A number written with an exponent keeps an exponent and the
shortest mantissa. With minimal=True every plain number takes its shortest
form, which suits files written that way throughout, as the kit's are.

Scaling by k and then by 1/k returns the same text for every k whose
reciprocal is a finite decimal (powers of ten, 1.25 and 0.8) on the
project's own files, and on files in the shortest form with minimal=True.
Text alone cannot tell how many trailing zeros a number had before an
exact product, so a number coarser than the resolution whose product falls
at or below it (0.001 ns times 1.25) comes back padded.
"""
import re
from decimal import Context, Decimal, InvalidOperation

from .header import CAPACITANCE_UNITS, TIME_UNITS, capacitance_unit, time_unit
from .tables import numbers, table, table_groups, templates, variables
from .tree import Attribute, Complex, Group, LibertyError, quote

EXACT = Context(prec=200)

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


def places_for(resolution: Decimal, unit: Decimal) -> int:
    """Decimal places that show resolution in unit."""
    step = EXACT.divide(resolution, unit).normalize(EXACT)
    return max(0, -step.as_tuple().exponent)


def _places(text: str) -> int:
    return len(text.split(".", 1)[1]) if "." in text else 0


def scaled(text: str, by: Decimal, before: int | None = None, after: int | None = None) -> str:
    """text times by, exactly.

    A plain text with at least before places is written with at least after
    places; any other plain text in its shortest form.
    """
    value = EXACT.multiply(_decimal(text), by)
    if value.is_zero():
        value = abs(value)
    exponent = re.search(r"[eE]([-+]?)(\d+)$", text)
    if exponent:
        return _with_exponent(value, text[exponent.start()], len(exponent.group(2)))
    shortest = value.normalize(EXACT)
    needed = max(0, -shortest.as_tuple().exponent)
    if before is not None and after is not None and _places(text) >= before:
        needed = max(needed, after)
    return format(value, f".{needed}f")


def _with_exponent(value: Decimal, letter: str, digits: int) -> str:
    if value.is_zero():
        return f"0{letter}+{'0' * digits}"
    shortest = value.normalize(EXACT)
    power = shortest.adjusted()
    mantissa = EXACT.scaleb(shortest, -power).normalize(EXACT)
    sign = "-" if power < 0 else "+"
    return f"{format(mantissa, 'f')}{letter}{sign}{abs(power):0{digits}d}"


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


def scale(library: Group, kinds, by, minimal: bool = False) -> int:
    """Multiply the values of every table of the given kinds; returns the count."""
    by = factor(by)
    kinds = list(kinds)
    unknown = [kind for kind in kinds if kind not in TABLE_QUANTITY]
    if not kinds or unknown:
        raise LibertyError(f"cannot scale table kind {', '.join(unknown) or 'none given'} "
                           f"(known: {', '.join(TABLE_QUANTITY)})")
    places = _resolutions(time_unit(library), capacitance_unit(library), minimal)
    known = templates(library)
    count = {kind: 0 for kind in kinds}
    for group in table_groups(library):
        if group.kind not in count:
            continue
        found = table(group, known)
        quantity = TABLE_QUANTITY[group.kind]
        values = group.complex("values")
        values.values = [_scaled_list(row, by, places[quantity], places[quantity], found.where)
                         for row in values.values]
        count[group.kind] += 1
    missing = [kind for kind, number in count.items() if number == 0]
    if missing:
        raise LibertyError(f"library {library.name} holds no {', '.join(missing)} table")
    return sum(count.values())


# ---------------------------------------------------------------------------
# Unit conversion
# ---------------------------------------------------------------------------
def _unit(text: str, table: dict, what: str) -> tuple[str, Decimal]:
    match = re.fullmatch(r"\s*([0-9.]*)\s*([a-zA-Z]+)\s*", text or "")
    name = match.group(2).lower() if match else ""
    if name not in table:
        raise LibertyError(f"{what} unit {text!r} not understood (known: {', '.join(table)})")
    number = match.group(1) or "1"
    value = _decimal(number)
    if value <= 0:
        raise LibertyError(f"{what} unit {text!r} not understood")
    return number, value * table[name]


def convert(library: Group, time: str | None = None, capacitance: str | None = None,
            minimal: bool = False) -> None:
    """Rewrite every time and capacitance value in new units, in place."""
    old_time, old_capacitance = time_unit(library), capacitance_unit(library)
    new_time, new_capacitance = old_time, old_capacitance
    if time is not None:
        number, new_time = _unit(time, TIME_UNITS, "time")
        unit_text = f"{number}{re.sub(r'[^a-zA-Z]', '', time).lower()}"
    if capacitance is not None:
        cap_number, new_capacitance = _unit(capacitance, CAPACITANCE_UNITS, "capacitance")
        cap_name = re.sub(r"[^a-zA-Z]", "", capacitance).lower()
    factors = {
        "time": EXACT.divide(old_time, new_time),
        "capacitance": EXACT.divide(old_capacitance, new_capacitance),
        # internal energy is in capacitance times voltage squared
        "energy": EXACT.divide(old_capacitance, new_capacitance),
    }
    steps = {"factors": factors,
             "before": _resolutions(old_time, old_capacitance, minimal),
             "after": _resolutions(new_time, new_capacitance, minimal)}

    known = templates(library)
    for template in known.values():
        _convert_indices(template, variables(template), steps,
                         f"{template.kind} ({template.name})")
    for group in table_groups(library):
        found = table(group, known)
        quantity = TABLE_QUANTITY.get(group.kind)
        if quantity is None:
            raise LibertyError(f"{found.where}: no unit known for table kind {group.kind}")
        _convert_indices(group, found.variables, steps, found.where)
        values = group.complex("values")
        values.values = [_scaled_list(row, *_step(steps, quantity), found.where)
                         for row in values.values]
    _convert_attributes(library, steps)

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


def _convert_attributes(group: Group, steps) -> None:
    for child in group.children:
        if isinstance(child, Group):
            _convert_attributes(child, steps)
            continue
        quantity = ATTRIBUTE_QUANTITY.get(child.name)
        if quantity is None:
            continue
        where = f"{group.where()}: {group.kind} {child.name}"
        if isinstance(child, Attribute):
            text = scaled(_single(child.value, where), *_step(steps, quantity))
            child.value = quote(text) if child.value.startswith('"') else text
        elif isinstance(child, Complex):
            child.values = [scaled(_single(value, where), *_step(steps, quantity))
                            for value in child.values]


def _single(text: str, where: str) -> str:
    parts = numbers(text, where)
    if len(parts) != 1:
        raise LibertyError(f"{where}: {text!r} is not one number")
    return parts[0]
