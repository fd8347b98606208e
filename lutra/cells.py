# ---------------------------------------------------------------------------
# cells.py  Cell descriptions and their boolean functions
# ---------------------------------------------------------------------------
import itertools
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

CLASSES = {"data", "scan", "async", "latch", "gate"}
PULSE_LEVELS = ("high", "low")
# table of each pulse level: a high pulse begins with a rise
PULSE_TABLES = {"high": "rise_constraint", "low": "fall_constraint"}
CHECKS = {"setup_rising", "hold_rising", "setup_falling", "hold_falling",
          "recovery_rising", "removal_rising", "recovery_falling", "removal_falling"}
ASYNC_CHECKS = {"recovery_rising", "removal_rising", "recovery_falling", "removal_falling"}
SENSES = {"positive_unate", "negative_unate", "non_unate"}
DELAY_TYPES = {"rising_edge", "falling_edge", "clear", "preset", "combinational",
               "combinational_rise", "combinational_fall"}


class CellError(ValueError):
    pass


# ---------------------------------------------------------------------------
# Boolean expressions
# ---------------------------------------------------------------------------
_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])(?![A-Za-z0-9_])|([!'&*|+^()]))")


def _tokens(expr: str) -> list[str]:
    tokens, position = [], 0
    expr = expr.rstrip()
    while position < len(expr):
        match = _TOKEN.match(expr, position)
        if not match:
            raise CellError(f"garbled expression {expr!r} at column {position + 1}")
        tokens.append(match.group(match.lastindex))
        position = match.end()
    if not tokens:
        raise CellError("empty expression")
    return tokens


def _is_operand(token) -> bool:
    return token is not None and (token[0].isalnum() or token[0] == "_")


def names(expr: str) -> set[str]:
    return {token for token in _tokens(expr) if _is_operand(token) and token not in ("0", "1")}


class _Parser:
    """Recursive descent in Liberty precedence: ' and !, then ^, then AND, then OR."""

    def __init__(self, expr: str, values: dict[str, int]):
        self.expr, self.values = expr, values
        self.tokens, self.position = _tokens(expr), 0

    def fail(self, reason: str):
        raise CellError(f"garbled expression {self.expr!r}: {reason}")

    def peek(self):
        return self.tokens[self.position] if self.position < len(self.tokens) else None

    def take(self):
        token = self.peek()
        self.position += 1
        return token

    def run(self) -> int:
        value = self.disjunction()
        if self.peek() is not None:
            self.fail(f"unexpected {self.peek()!r}")
        return value

    def disjunction(self) -> int:
        value = self.conjunction()
        while self.peek() in ("|", "+"):
            self.take()
            value |= self.conjunction()
        return value

    def conjunction(self) -> int:
        value = self.exclusive()
        while True:
            token = self.peek()
            if token in ("&", "*"):
                self.take()
            elif not (token in ("(", "!") or _is_operand(token)):
                return value
            value &= self.exclusive()

    def exclusive(self) -> int:
        value = self.unary()
        while self.peek() == "^":
            self.take()
            value ^= self.unary()
        return value

    def unary(self) -> int:
        if self.peek() == "!":
            self.take()
            return 1 - self.unary()
        value = self.primary()
        while self.peek() == "'":
            self.take()
            value = 1 - value
        return value

    def primary(self) -> int:
        token = self.take()
        if token == "(":
            value = self.disjunction()
            if self.take() != ")":
                self.fail("unbalanced parentheses")
            return value
        if token in ("0", "1"):
            return int(token)
        if not _is_operand(token):
            self.fail("missing operand" if token is None else f"unexpected {token!r}")
        if token not in self.values:
            raise CellError(f"unknown name {token!r} in {self.expr!r}")
        return 1 if self.values[token] else 0


def evaluate(expr: str, values: dict[str, int]) -> int:
    return _Parser(expr, values).run()


def _assignments(pins: list[str]):
    for levels in itertools.product((0, 1), repeat=len(pins)):
        yield dict(zip(pins, levels))


# ---------------------------------------------------------------------------
# Description records
# ---------------------------------------------------------------------------
@dataclass
class Storage:
    kind:       str
    names:      list[str]
    clocked_on: str = ""
    next_state: str = ""
    enable:     str = ""
    data_in:    str = ""
    clear:      str = ""
    preset:     str = ""


@dataclass
class Constraint:
    pin:         str
    related_pin: str
    cls:         str
    checks:      list[str]
    when:        str = ""


@dataclass
class Pulse:
    pin:    str
    levels: list[str]         # "high", "low" or both


@dataclass
class Delay:
    pin:          str
    related_pin:  str
    timing_type:  str
    timing_sense: str
    when:         str = ""


@dataclass
class Cell:
    name:        str
    inputs:      list[str]
    outputs:     list[str]
    clock:       str
    storage:     Storage
    functions:   dict[str, str]
    constraints: list[Constraint] = field(default_factory=list)
    delays:      list[Delay] = field(default_factory=list)
    pulses:      list[Pulse] = field(default_factory=list)

    # Asynchronous inputs
    @property
    def async_pins(self) -> list[str]:
        used = set()
        for expr in (self.storage.clear, self.storage.preset):
            used |= names(expr) if expr else set()
        return [pin for pin in self.inputs if pin in used]

    def _asserted(self, values: dict[str, int]) -> tuple[int, int]:
        clear, preset = self.storage.clear, self.storage.preset
        return (evaluate(clear, values) if clear else 0,
                evaluate(preset, values) if preset else 0)

    def async_inactive(self) -> dict[str, int]:
        for levels in _assignments(self.async_pins):
            if self._asserted(levels) == (0, 0):
                return levels
        raise CellError(f"{self.name}: no input levels release both clear and preset")

    def _release_target(self, pin: str) -> int:
        """Stored value that makes the release of an asynchronous pin visible."""
        clears = pin in (names(self.storage.clear) if self.storage.clear else set())
        presets = pin in (names(self.storage.preset) if self.storage.preset else set())
        if clears == presets:
            raise CellError(f"{self.name}: {pin} must drive exactly one of clear and preset")
        return 1 if clears else 0

    def _ordered(self, values: dict[str, int]) -> dict[str, int]:
        return {pin: values[pin] for pin in self.inputs if pin in values}

    # Storage function
    def next_state(self, values: dict[str, int]) -> int:
        expr = self.storage.next_state if self.storage.kind == "ff" else self.storage.data_in
        return evaluate(expr, values)

    def stored(self, values: dict[str, int]) -> int:
        clear, preset = self._asserted(values)
        if clear and preset:
            raise CellError(f"{self.name}: clear and preset both asserted by {values}")
        if clear or preset:
            return 0 if clear else 1
        return self.next_state(values)

    def output_value(self, output: str, stored: int) -> int:
        if output not in self.functions:
            raise CellError(f"{self.name}: no output {output!r}")
        true_name, inverted_name = self.storage.names
        return evaluate(self.functions[output], {true_name: stored, inverted_name: 1 - stored})

    # Side states and sequences
    def side_states(self, constraint: Constraint) -> list[dict[str, int]]:
        fixed = {constraint.pin, constraint.related_pin, self.clock}
        held = {pin: level for pin, level in self.async_inactive().items() if pin not in fixed}
        free = [pin for pin in self.inputs if pin not in fixed and pin not in held]
        releasing = constraint.pin in self.async_pins
        if releasing:
            target = self._release_target(constraint.pin)
            released = {constraint.pin: self.async_inactive()[constraint.pin]}

        states = []
        for levels in _assignments(free):
            state = self._ordered({**held, **levels})
            if constraint.when and not evaluate(constraint.when, state):
                continue
            # Recovery data is set by the method, so only a state that shows the release is kept
            if releasing and self.next_state({**state, **released}) != target:
                continue
            states.append(state)
        if not states:
            raise CellError(f"{self.name}: no side state for {constraint.pin} "
                            f"when {constraint.when!r}")
        return states

    def old_new(self, constraint: Constraint, check: str, side_state: dict[str, int],
                constrained_edge: str) -> tuple[int, int]:
        if check not in constraint.checks:
            raise CellError(f"{self.name}: {constraint.pin} has no {check} check")
        if constrained_edge not in ("rise", "fall"):
            raise CellError(f"constrained edge must be rise or fall, not {constrained_edge!r}")
        before, after = (0, 1) if constrained_edge == "rise" else (1, 0)
        old = self.stored({**side_state, constraint.pin: before})
        new_values = {**side_state, constraint.pin: after}
        if check in ASYNC_CHECKS and self._asserted(new_values) != (0, 0):
            raise CellError(f"{self.name}: {check} on {constraint.pin} {constrained_edge} "
                            "asserts instead of releasing")
        new = self.stored(new_values)
        if old == new:
            raise CellError(f"{self.name}: {constraint.pin} {constrained_edge} under "
                            f"{side_state} leaves the stored value at {old}")
        return old, new

    def asserted_level(self, pin: str) -> int:
        """Level of an asynchronous pin that clears or presets."""
        if pin not in self.async_pins:
            raise CellError(f"{self.name}: {pin} is not an asynchronous pin")
        return 1 - self.async_inactive()[pin]

    def pulse_side_states(self, pin: str, level: str) -> list[dict[str, int]]:
        """Levels of the other inputs during a measured pulse, with its stored values.

        A clock pulse captures a new value over a stored old one, each way,
        from the first data vector that stores it. An asynchronous pulse
        changes the stored value that it clears or presets, under every
        level of the clock and the data.
        """
        if level not in PULSE_LEVELS:
            raise CellError(f"pulse level must be high or low, not {level!r}")
        inactive = self.async_inactive()
        states = []
        if pin == self.clock:
            for new in (1, 0):
                vector = self.loading_vector(new, inactive)
                states.append({"inputs": {p: v for p, v in vector.items() if p != pin},
                               "old": 1 - new, "new": new})
            return states
        asserted = self.asserted_level(pin)
        if level != ("high" if asserted else "low"):
            raise CellError(f"{self.name}: a {level} pulse of {pin} does not assert it")
        free = [p for p in self.inputs if p not in self.async_pins]
        for levels in _assignments(free):
            state = {**inactive, **levels}
            old = 1 - self.stored({**state, pin: asserted})
            states.append({"inputs": self._ordered({p: v for p, v in state.items() if p != pin}),
                           "old": old, "new": 1 - old})
        return states

    def loading_vector(self, target: int, side_state: dict[str, int]) -> dict[str, int]:
        if target not in (0, 1):
            raise CellError(f"target level must be 0 or 1, not {target!r}")
        expr = self.storage.next_state if self.storage.kind == "ff" else self.storage.data_in
        free = [pin for pin in self.inputs if pin in names(expr) and pin not in side_state]
        for levels in _assignments(free):
            vector = {**side_state, **levels}
            if self.next_state(vector) == target:
                return self._ordered(vector)
        raise CellError(f"{self.name}: no data vector stores {target} under {side_state}")


# ---------------------------------------------------------------------------
# Loading
# ---------------------------------------------------------------------------
def _check_keys(table: dict, allowed: set[str], where: str):
    extra = sorted(set(table) - allowed)
    if extra:
        raise CellError(f"{where}: unknown key {extra[0]!r}")


def _string(table: dict, key: str, where: str, required: bool = True) -> str:
    if key not in table:
        if required:
            raise CellError(f"{where}: missing key {key!r}")
        return ""
    if not isinstance(table[key], str):
        raise CellError(f"{where}: {key!r} must be a string")
    return table[key]


def _strings(table: dict, key: str, where: str) -> list[str]:
    value = table.get(key)
    if value is None:
        raise CellError(f"{where}: missing key {key!r}")
    if not (isinstance(value, list) and value and all(isinstance(item, str) for item in value)):
        raise CellError(f"{where}: {key!r} must be a non-empty list of strings")
    if len(set(value)) != len(value):
        raise CellError(f"{where}: {key!r} repeats a name")
    return value


def _tables(data: dict, key: str) -> list[dict]:
    value = data.get(key)
    if not (isinstance(value, list) and value and all(isinstance(item, dict) for item in value)):
        raise CellError(f"missing or garbled [[{key}]] tables")
    return value


def _parses(expr: str, known: list[str], where: str):
    try:
        evaluate(expr, dict.fromkeys(known, 0))
    except CellError as error:
        raise CellError(f"{where}: {error}") from None


def _pin(table: dict, key: str, pins: list[str], where: str) -> str:
    pin = _string(table, key, where)
    if pin not in pins:
        raise CellError(f"{where}: {key} {pin!r} is not one of {pins}")
    return pin


def _build(data: dict, stem: str) -> Cell:
    _check_keys(data, {"cell", "inputs", "outputs", "clock", "storage", "functions",
                       "constraint", "delay", "pulse"}, "top level")
    name = _string(data, "cell", "top level")
    if name != stem:
        raise CellError(f"cell {name!r} does not match the file name")
    inputs = _strings(data, "inputs", "top level")
    outputs = _strings(data, "outputs", "top level")
    if set(inputs) & set(outputs):
        raise CellError("a pin is both input and output")
    clock = _pin(data, "clock", inputs, "top level")

    # Storage group
    table = data.get("storage")
    if not isinstance(table, dict):
        raise CellError("missing or garbled [storage] table")
    _check_keys(table, {"kind", "names", "clocked_on", "next_state", "enable", "data_in",
                        "clear", "preset"}, "storage")
    kind = _string(table, "kind", "storage")
    if kind not in ("ff", "latch"):
        raise CellError(f"storage: kind must be ff or latch, not {kind!r}")
    state_names = _strings(table, "names", "storage")
    if len(state_names) != 2:
        raise CellError("storage: names must hold two names")
    required = {"clocked_on", "next_state"} if kind == "ff" else {"enable", "data_in"}
    values = {key: _string(table, key, "storage", key in required)
              for key in ("clocked_on", "next_state", "enable", "data_in", "clear", "preset")}
    for key, expr in values.items():
        if expr:
            _parses(expr, inputs, f"storage {key}")
    storage = Storage(kind, state_names, **values)

    # Output functions
    functions = data.get("functions")
    if not isinstance(functions, dict):
        raise CellError("missing or garbled [functions] table")
    if set(functions) != set(outputs):
        raise CellError(f"functions: keys {sorted(functions)} differ from outputs {outputs}")
    for output in outputs:
        _parses(_string(functions, output, "functions"), state_names, f"function of {output}")

    # Constraint and delay arcs
    constraints = []
    for index, table in enumerate(_tables(data, "constraint"), 1):
        where = f"constraint {index}"
        _check_keys(table, {"pin", "related_pin", "class", "checks", "when"}, where)
        cls = _string(table, "class", where)
        if cls not in CLASSES:
            raise CellError(f"{where}: unknown class {cls!r}")
        checks = _strings(table, "checks", where)
        if not set(checks) <= CHECKS:
            raise CellError(f"{where}: unknown check in {checks}")
        when = _string(table, "when", where, required=False)
        if when:
            _parses(when, inputs, f"{where} when")
        constraints.append(Constraint(_pin(table, "pin", inputs, where),
                                      _pin(table, "related_pin", inputs, where),
                                      cls, checks, when))
    delays = []
    for index, table in enumerate(_tables(data, "delay"), 1):
        where = f"delay {index}"
        _check_keys(table, {"pin", "related_pin", "timing_type", "timing_sense", "when"}, where)
        timing_type = _string(table, "timing_type", where)
        timing_sense = _string(table, "timing_sense", where)
        if timing_type not in DELAY_TYPES or timing_sense not in SENSES:
            raise CellError(f"{where}: unknown timing type or sense")
        when = _string(table, "when", where, required=False)
        if when:
            _parses(when, inputs, f"{where} when")
        delays.append(Delay(_pin(table, "pin", outputs, where),
                            _pin(table, "related_pin", inputs, where),
                            timing_type, timing_sense, when))

    # Pulse widths, optional
    pulses = []
    raw = data.get("pulse", [])
    if not isinstance(raw, list):
        raise CellError("garbled [[pulse]] tables")
    for index, table in enumerate(raw, 1):
        where = f"pulse {index}"
        if not isinstance(table, dict):
            raise CellError(f"{where}: garbled [[pulse]] table")
        _check_keys(table, {"pin", "levels"}, where)
        pin = _pin(table, "pin", inputs, where)
        levels = _strings(table, "levels", where)
        if not set(levels) <= set(PULSE_LEVELS):
            raise CellError(f"{where}: levels {levels} are not high or low")
        if any(pulse.pin == pin for pulse in pulses):
            raise CellError(f"{where}: {pin} has a pulse table already")
        pulses.append(Pulse(pin, levels))

    cell = Cell(name, inputs, outputs, clock, storage, functions, constraints, delays, pulses)
    for pulse in pulses:
        if pulse.pin != clock and pulse.pin not in cell.async_pins:
            raise CellError(f"pulse of {pulse.pin}: neither the clock nor an asynchronous pin")
        # a latch's enable needs sequences of its own, not built yet
        if pulse.pin == clock and storage.kind != "ff":
            raise CellError(f"pulse of {pulse.pin}: a clock pulse needs a flip-flop")
        for level in pulse.levels:
            cell.pulse_side_states(pulse.pin, level)
    return cell


def load(name: str, folder: str | Path = "cells") -> Cell:
    folder = Path(folder)
    if not folder.is_absolute():
        folder = ROOT / folder
    path = folder / f"{name}.toml"
    if not re.fullmatch(r"\w+", name) or not path.is_file():
        raise CellError(f"unknown cell {name!r}: no {path}")
    try:
        return _build(tomllib.loads(path.read_text()), name)
    except (CellError, tomllib.TOMLDecodeError) as error:
        raise CellError(f"{path}: {error}") from None
