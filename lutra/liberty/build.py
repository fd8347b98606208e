# ---------------------------------------------------------------------------
# build.py  Cell groups and libraries from result records
# ---------------------------------------------------------------------------
from .tree import (CAPACITANCE_PLACES, TIME_PLACES, Attribute, Complex, Group,
                   LibertyError, axis_text, fixed, number_list, quote)
from .writer import write

SIZE_LIMIT = 50 * 1024     # bytes per cell file

CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
DELAY_TABLES      = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
STORAGE_KEYS      = ("clocked_on", "next_state", "enable", "data_in", "clear", "preset",
                     "clear_preset_var1", "clear_preset_var2")


# ---------------------------------------------------------------------------
# Tables
# ---------------------------------------------------------------------------
def _table(name, template, arc, second_places) -> Group:
    where = f"{arc['pin']} from {arc['related_pin']} {arc['timing_type']} {name}"
    points_1, points_2 = (arc.get("grids") or {}).get(name) or (arc["index_1"], arc["index_2"])
    index_1 = axis_text(points_1, TIME_PLACES, f"{where} index_1")
    index_2 = axis_text(points_2, second_places, f"{where} index_2")
    rows = arc[name]
    if len(rows) != len(points_1) or any(len(row) != len(points_2) for row in rows):
        shape = [len(row) for row in rows]
        raise LibertyError(f"{where}: rows {shape} do not match "
                           f"{len(points_1)} by {len(points_2)} indices")
    return Group(name, [template], [
        Complex("index_1", [index_1]),
        Complex("index_2", [index_2]),
        Complex("values", [number_list(row, TIME_PLACES) for row in rows]),
    ])


def _pulse_table(name, arc) -> Group:
    """A one-dimensional table on the pin's own transition, on its own index."""
    where = f"{arc['pin']} {arc['timing_type']} {name}"
    points = (arc.get("grids") or {}).get(name) or arc["index_1"]
    index_1 = axis_text(points, TIME_PLACES, f"{where} index_1")
    values = arc[name]
    if not isinstance(values, list) or len(values) != len(points) or \
            any(isinstance(value, list) for value in values):
        raise LibertyError(f"{where}: values are not one row of {len(points)} numbers")
    return Group(name, ["lutra_pulse"], [
        Complex("index_1", [index_1]),
        Complex("values", [number_list(values, TIME_PLACES)]),
    ])


def _pulse_timing(arc) -> Group:
    if arc["related_pin"] != arc["pin"] or arc["timing_type"] != "min_pulse_width":
        raise LibertyError(f"{arc['pin']}: a pulse width relates to its own pin, not"
                           f" {arc['related_pin']} as {arc['timing_type']}")
    present = [name for name in CONSTRAINT_TABLES if arc.get(name) is not None]
    if not present:
        raise LibertyError(f"{arc['pin']} min_pulse_width holds no table")
    return Group("timing", [], [
        Attribute("related_pin", quote(arc["related_pin"])),
        Attribute("timing_type", arc["timing_type"]),
        *[_pulse_table(name, arc) for name in present],
    ])


def _timing(arc, tables, template, second_places, with_sense) -> Group:
    timing = Group("timing", [], [
        Attribute("related_pin", quote(arc["related_pin"])),
        Attribute("timing_type", arc["timing_type"]),
    ])
    if with_sense:
        timing.children.append(Attribute("timing_sense", arc["timing_sense"]))
    if arc.get("when"):
        timing.children.append(Attribute("when", quote(arc["when"])))
        timing.children.append(Attribute("sdf_cond", quote(arc["when"])))
    present = [name for name in tables if arc.get(name) is not None]
    if not present:
        raise LibertyError(f"{arc['pin']} from {arc['related_pin']} {arc['timing_type']} "
                           f"holds no table")
    timing.children += [_table(name, template, arc, second_places) for name in present]
    return timing


# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------
def _storage(description) -> Group:
    storage = description["storage"]
    if storage["kind"] not in ("ff", "latch"):
        raise LibertyError(f"{description['cell']}: storage kind {storage['kind']!r} not supported")
    return Group(storage["kind"], list(storage["names"]),
                 [Attribute(key, quote(storage[key])) for key in STORAGE_KEYS if storage.get(key)])


def cell_group(description: dict, record: dict, area: float) -> Group:
    name = description["cell"]
    if record["cell"] != name:
        raise LibertyError(f"record for {record['cell']} given with description of {name}")
    inputs, outputs = list(description["inputs"]), list(description["outputs"])
    pins = {pin: Group("pin", [pin]) for pin in outputs + inputs}

    # outputs
    for pin in outputs:
        function = description["functions"].get(pin)
        if function is None:
            raise LibertyError(f"{name}: output {pin} has no function")
        pins[pin].children += [Attribute("direction", '"output"'),
                               Attribute("function", quote(function))]

    # inputs
    capacitance = record.get("capacitance") or {}
    for pin in inputs:
        if pin not in capacitance:
            raise LibertyError(f"{name}: no capacitance for input {pin}")
        rise, fall = capacitance[pin]["rise"], capacitance[pin]["fall"]
        pins[pin].children.append(Attribute("direction", '"input"'))
        if pin == description.get("clock"):
            pins[pin].children.append(Attribute("clock", "true"))
        pins[pin].children += [
            Attribute("capacitance", fixed((rise + fall) / 2, CAPACITANCE_PLACES)),
            Attribute("rise_capacitance", fixed(rise, CAPACITANCE_PLACES)),
            Attribute("fall_capacitance", fixed(fall, CAPACITANCE_PLACES)),
        ]

    # timing arcs
    for arc in record.get("constraints") or []:
        if arc["pin"] not in inputs or arc["related_pin"] not in inputs:
            raise LibertyError(f"{name}: constraint {arc['pin']} from {arc['related_pin']} "
                               f"names a pin that is not an input")
        pins[arc["pin"]].children.append(
            _timing(arc, CONSTRAINT_TABLES, "lutra_constraint", TIME_PLACES, False))
    for arc in record.get("pulses") or []:
        if arc["pin"] not in inputs:
            raise LibertyError(f"{name}: pulse width on {arc['pin']}, which is not an input")
        pins[arc["pin"]].children.append(_pulse_timing(arc))
    for arc in record.get("delays") or []:
        if arc["pin"] not in outputs or arc["related_pin"] not in inputs:
            raise LibertyError(f"{name}: delay {arc['related_pin']} to {arc['pin']} "
                               f"does not run from an input to an output")
        pins[arc["pin"]].children.append(
            _timing(arc, DELAY_TABLES, "lutra_delay", CAPACITANCE_PLACES, True))

    return Group("cell", [name], [
        Attribute("area", fixed(area, 4)),
        Group("pg_pin", ["VDD"], [Attribute("voltage_name", "VDD"),
                                  Attribute("pg_type", "primary_power")]),
        Group("pg_pin", ["VSS"], [Attribute("voltage_name", "VSS"),
                                  Attribute("pg_type", "primary_ground")]),
        _storage(description),
        *pins.values(),
    ])


# ---------------------------------------------------------------------------
# Library
# ---------------------------------------------------------------------------
def library_text(corner: str, header: Group, cells: list[Group]) -> str:
    if header.kind != "library" or header.name != f"lutra_{corner}":
        raise LibertyError(f"header {header.kind} {header.name} is not lutra_{corner}")
    if header.groups("cell"):
        raise LibertyError(f"header lutra_{corner} already holds cells")
    names = [cell.name for cell in cells]
    repeated = sorted({cell for cell in names if names.count(cell) > 1})
    if repeated:
        raise LibertyError(f"cells given twice: {', '.join(repeated)}")
    return write(Group(header.kind, list(header.args), header.children + list(cells)))


def check_size(text: str) -> None:
    size = len(text.encode())
    if size >= SIZE_LIMIT:
        raise LibertyError(f"library text is {size} bytes, limit is below {SIZE_LIMIT}")
