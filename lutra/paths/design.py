# ---------------------------------------------------------------------------
# design.py  Mapped netlist, constraints and the design's logic
# ---------------------------------------------------------------------------
import json
import re
from dataclasses import dataclass
from pathlib import Path

from lutra import cells


class PathError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Netlist from the Yosys JSON
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    pins: dict               # pin -> net


@dataclass
class Netlist:
    top: str
    inputs: dict             # port -> net
    outputs: dict
    instances: list

    def instance(self, name: str) -> Instance:
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise PathError(f"no instance {name} in {self.top}")

    def drivers(self) -> dict:
        """Net -> (instance, output pin) of every register output."""
        found = {}
        for instance in self.instances:
            cell = cells.load(instance.cell)
            for pin in cell.outputs:
                net = instance.pins.get(pin)
                if net is None:
                    continue
                if net in found or net in self.inputs.values():
                    raise PathError(f"net {net} has more than one driver")
                found[net] = (instance, pin)
        return found


def _bit_names(module: dict) -> dict:
    """Net name of each bit, ports first, then the shortest public name."""
    named = {}
    for port, entry in sorted(module["ports"].items()):
        for index, bit in enumerate(entry["bits"]):
            named.setdefault(bit, port if len(entry["bits"]) == 1 else f"{port}[{index}]")
    candidates = []
    for name, entry in module.get("netnames", {}).items():
        if name.startswith("$") or entry.get("hide_name"):
            continue
        for index, bit in enumerate(entry["bits"]):
            label = name if len(entry["bits"]) == 1 else f"{name}[{index}]"
            candidates.append((len(label), label, bit))
    for _, label, bit in sorted(candidates):
        named.setdefault(bit, label)
    return named


def node(net: str) -> str:
    """SPICE node of a net name."""
    text = re.sub(r"\[(\d+)\]", r"_\1", net).lower()
    if not re.fullmatch(r"[a-z_][a-z0-9_]*", text):
        raise PathError(f"net {net!r} has no plain SPICE node name")
    return text


def read_netlist(path: Path, top: str, subset_cells: set) -> Netlist:
    try:
        module = json.loads(Path(path).read_text())["modules"][top]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise PathError(f"{path}: no module {top} in a Yosys JSON netlist ({error!r})") from None
    if not isinstance(module, dict) or not {"ports", "cells"} <= set(module):
        raise PathError(f"{path}: module {top} lacks its ports or cells")
    names = _bit_names(module)

    def net(bit, where):
        if isinstance(bit, str):
            raise PathError(f"{where} is tied to the constant {bit!r}")
        if bit not in names:
            names[bit] = f"n{bit}"
        return names[bit]

    inputs, outputs = {}, {}
    for port, entry in sorted(module["ports"].items()):
        side = {"input": inputs, "output": outputs}.get(entry["direction"])
        if side is None:
            raise PathError(f"port {port} is {entry['direction']}")
        for index, bit in enumerate(entry["bits"]):
            label = port if len(entry["bits"]) == 1 else f"{port}[{index}]"
            side[label] = net(bit, f"port {label}")

    instances = []
    for name, entry in sorted(module["cells"].items()):
        if entry["type"] not in subset_cells:
            raise PathError(f"instance {name} is a {entry['type']}, which is not a cell of"
                            f" the subset")
        pins = {}
        for pin, bits in entry["connections"].items():
            if len(bits) != 1:
                raise PathError(f"pin {name}/{pin} has {len(bits)} bits")
            pins[pin] = net(bits[0], f"pin {name}/{pin}")
        instances.append(Instance(name, entry["type"], pins))
    if not instances:
        raise PathError(f"{top} holds no instance")
    nodes = {node(net) for net in set(names.values())}
    if len(nodes) != len(set(names.values())):
        raise PathError(f"two nets of {top} share a SPICE node name")
    return Netlist(top, inputs, outputs, instances)


# ---------------------------------------------------------------------------
# Constraints shared with OpenSTA
# ---------------------------------------------------------------------------
@dataclass
class Constraints:
    clock: str               # port
    period: float            # library time unit
    clock_transition: float
    input_delay: dict        # port -> delay
    input_transition: dict   # port -> transition
    loads: dict              # port -> capacitance, library unit


NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE]-?\d+)?)"
PORTS  = r"\[(?:get_ports \{?([\w\s\[\]]+?)\}?|all_outputs)\]"
SDC_LINES = {
    "clock":      re.compile(rf"create_clock -name (\w+) -period {NUMBER} \[get_ports (\w+)\]"),
    "transition": re.compile(rf"set_clock_transition {NUMBER} \[get_clocks (\w+)\]"),
    "input":      re.compile(rf"set_input_delay {NUMBER} -clock (\w+) {PORTS}"),
    "slew":       re.compile(rf"set_input_transition {NUMBER} {PORTS}"),
    "output":     re.compile(rf"set_output_delay {NUMBER} -clock (\w+) {PORTS}"),
    "load":       re.compile(rf"set_load {NUMBER} {PORTS}"),
}


def read_sdc(path: Path) -> Constraints:
    """The SDC's commands, each of a form both sides read; any other line fails."""
    found = {key: [] for key in SDC_LINES}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        for key, pattern in SDC_LINES.items():
            match = pattern.fullmatch(text)
            if match:
                found[key].append(match.groups())
                break
        else:
            raise PathError(f"{path}:{number}: unread SDC line {text!r}")
    if len(found["clock"]) != 1 or len(found["transition"]) != 1:
        raise PathError(f"{path}: one create_clock and one set_clock_transition are needed")
    name, period, port = found["clock"][0]
    transition, clocked = found["transition"][0]
    if clocked != name:
        raise PathError(f"{path}: the transition is set on clock {clocked}, not {name}")

    def ports(text, command):
        if text is None:
            raise PathError(f"{path}: {command} on all_outputs is not read")
        return text.split()

    input_delay, input_transition, loads = {}, {}, {}
    # ngspice moves the inputs half a period after the clock
    for value, clock, names in found["input"]:
        if clock != name or abs(float(value) - float(period) / 2) > 1e-9:
            raise PathError(f"{path}: input delay {value} on clock {clock} is not half the"
                            f" period of {name}")
        input_delay.update(dict.fromkeys(ports(names, "set_input_delay"), float(value)))
    for value, names in found["slew"]:
        input_transition.update(dict.fromkeys(ports(names, "set_input_transition"),
                                              float(value)))
    for value, names in found["load"]:
        loads.update(dict.fromkeys(ports(names, "set_load"), float(value)))
    return Constraints(port, float(period), float(transition), input_delay, input_transition,
                       loads)


def expand_ports(names: dict, netlist: Netlist, side: str) -> dict:
    """SDC port names, buses included, as the netlist's port bits."""
    ports = netlist.inputs if side == "input" else netlist.outputs
    expanded = {}
    for name, value in names.items():
        bits = [port for port in ports if port == name or port.startswith(name + "[")]
        if not bits:
            raise PathError(f"the SDC names {side} port {name}, which {netlist.top} lacks")
        expanded.update(dict.fromkeys(bits, value))
    return expanded


# ---------------------------------------------------------------------------
# Logic
# ---------------------------------------------------------------------------
@dataclass(frozen=True)
class Register:
    instance: Instance
    cell: object
    output: str              # output pin that shows the stored value


def registers(netlist: Netlist, clock_net: str, reset_net: str) -> list:
    """Every instance, each clocked by the clock port and cleared by the reset port."""
    found = []
    for instance in netlist.instances:
        cell = cells.load(instance.cell)
        if instance.pins.get(cell.clock) != clock_net:
            raise PathError(f"{instance.name}/{cell.clock} is not on the clock port")
        for pin in cell.async_pins:
            if instance.pins.get(pin) != reset_net:
                raise PathError(f"{instance.name}/{pin} is not on the reset port")
        true = [pin for pin in cell.outputs if cell.output_value(pin, 1) == 1]
        if not true:
            raise PathError(f"{instance.cell} has no output that shows the stored value")
        found.append(Register(instance, cell, true[0]))
    return found


def expected_states(netlist: Netlist, regs: list, inputs: list) -> list:
    """Stored value of each register after each clock edge.

    inputs holds the level of each input port before each edge; every
    register starts cleared by the reset.
    """
    state = {}
    for reg in regs:
        asserted = {pin: reg.cell.asserted_level(pin) for pin in reg.cell.async_pins}
        state[reg.instance.name] = reg.cell.stored({**{p: 0 for p in reg.cell.inputs},
                                                     **asserted})
    drivers = netlist.drivers()
    history = []
    for levels in inputs:
        nets = {net: levels[port] for port, net in netlist.inputs.items() if port in levels}
        for net, (instance, pin) in drivers.items():
            nets[net] = cells.load(instance.cell).output_value(pin, state[instance.name])
        updated = {}
        for reg in regs:
            values = {reg.cell.clock: 1}
            for pin in reg.cell.inputs:
                if pin == reg.cell.clock:
                    continue
                net = reg.instance.pins.get(pin)
                if net not in nets:
                    raise PathError(f"{reg.instance.name}/{pin} has no level")
                values[pin] = nets[net]
            updated[reg.instance.name] = reg.cell.stored(values)
        state = updated
        history.append(dict(state))
    return history
