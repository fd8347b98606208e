# ---------------------------------------------------------------------------
# transistor.py  The mapped design in ngspice: arrivals, period, hold skew
# ---------------------------------------------------------------------------
import dataclasses
from dataclasses import dataclass, field

from lutra import cells, kit, measure
from lutra.method import CONSTRAINT_LOAD, EXCURSION, PUSHOUT
from lutra.paths.design import (Netlist, PathError, expand_ports, expected_states, node,
                                registers)
from lutra.spice import Runner, Waveform, pwl_text

STEP         = "1e-12"
START        = 1.0e-9        # first clock edge
RESET_LEAD   = 0.5e-9        # the reset is released this long before it
CYCLES       = 6             # clock edges a run
TAIL         = 0.2e-9        # after the last sample
SKEW_NODE    = "clk_skew"
PLANNED      = 1e-12         # measured clock crossing against its plan

# bisections: each starts from OpenSTA's figure plus and minus BRACKET, both
# ends simulated, and halves the interval a fixed count of times
BRACKET      = 0.25
PERIOD_STEPS = 6
SKEW_STEPS   = 6

# hold runs, in SDC periods
HOLD_PERIOD  = 2.0


@dataclass
class Bench:
    """Everything a run of the design needs, in seconds and farads."""
    netlist: Netlist
    corner: object           # characterise.base.Context
    clock: str               # clock port
    reset: str               # reset port
    period: float            # the SDC's, the relaxed period
    clock_transition: float
    input_transition: dict   # port -> seconds
    loads: dict              # output port -> farads
    data_ports: list = field(default_factory=list)

    @property
    def elec(self):
        return self.corner.elec


def reset_port(netlist: Netlist) -> str:
    """The one input port that drives every asynchronous pin."""
    nets = set()
    for instance in netlist.instances:
        cell = cells.load(instance.cell)
        nets |= {instance.pins.get(pin) for pin in cell.async_pins}
    ports = [port for port, net in netlist.inputs.items() if net in nets]
    if len(nets) != 1 or len(ports) != 1:
        raise PathError(f"the asynchronous pins of {netlist.top} are not all on one input port")
    return ports[0]


def bench(netlist: Netlist, constraints, context) -> Bench:
    to_s, to_f = context.time_unit, context.capacitance_unit
    reset = reset_port(netlist)
    if constraints.clock not in netlist.inputs:
        raise PathError(f"{netlist.top} has no clock port {constraints.clock}")
    transitions = expand_ports(constraints.input_transition, netlist, "input")
    loads = expand_ports(constraints.loads, netlist, "output")
    data = [port for port in netlist.inputs if port not in (constraints.clock, reset)]
    for port in data + [reset]:
        if port not in transitions:
            raise PathError(f"the SDC gives input port {port} no transition")
    return Bench(netlist, context, constraints.clock, reset, constraints.period * to_s,
                 constraints.clock_transition * to_s,
                 {port: value * to_s for port, value in transitions.items()},
                 {port: value * to_f for port, value in loads.items()}, data)


# ---------------------------------------------------------------------------
# Stimulus
# ---------------------------------------------------------------------------
def data_levels(bench: Bench) -> list:
    """Level of each input port before each edge: the data toggles every cycle."""
    return [{**{port: (edge + 1) % 2 for port in bench.data_ports}, bench.reset: 1}
            for edge in range(CYCLES)]


def edge_times(period: float) -> list:
    return [START + edge * period for edge in range(CYCLES)]


def _clock(bench: Bench, period: float, delay: float) -> Waveform:
    wave = Waveform(0)
    for time in edge_times(period):
        wave.add(time + delay, 1, bench.clock_transition)
        wave.add(time + delay + period / 2, 0, bench.clock_transition)
    return wave


def sources(bench: Bench, period: float, skew: float | None = None) -> str:
    """PWL sources; a skew gives a second clock, delayed by it."""
    elec = bench.elec
    waves = {node(bench.netlist.inputs[bench.clock]): _clock(bench, period, 0.0)}
    if skew is not None:
        waves[SKEW_NODE] = _clock(bench, period, skew)
    reset = Waveform(0)
    reset.add(START - RESET_LEAD, 1, bench.input_transition[bench.reset])
    waves[node(bench.netlist.inputs[bench.reset])] = reset

    # each data level is set half a period before its edge
    levels = data_levels(bench)
    for port in bench.data_ports:
        wave = Waveform(levels[0][port])
        for time, before, after in zip(edge_times(period), levels, levels[1:]):
            if after[port] != before[port]:
                wave.add(time + period / 2, after[port], bench.input_transition[port])
        waves[node(bench.netlist.inputs[port])] = wave
    return "\n".join(pwl_text(name, wave.pwl(elec.vdd, elec.ramp, elec.input_threshold))
                     for name, wave in waves.items())


def instance_lines(bench: Bench, skewed: str | None) -> str:
    clock_net = bench.netlist.inputs[bench.clock]
    lines = []
    for instance in bench.netlist.instances:
        nodes = []
        for port in kit.subcircuit_ports(instance.cell):
            if port in ("VDD", "VSS"):
                nodes.append(port)
            elif port not in instance.pins:
                nodes.append(node(f"{instance.name}_{port}"))
            elif instance.name == skewed and instance.pins[port] == clock_net:
                nodes.append(SKEW_NODE)
            else:
                nodes.append(node(instance.pins[port]))
        lines.append(f"x{node(instance.name)} {' '.join(nodes)} {instance.cell}")
    return "\n".join(lines)


def load_lines(bench: Bench) -> str:
    return "\n".join(f"cload_{node(port)} {node(bench.netlist.outputs[port])} 0 {value:.6e}"
                     for port, value in sorted(bench.loads.items()))


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------
def simulate(runner: Runner, bench: Bench, period: float, skewed: str | None = None,
             skew: float = 0.0):
    netlist = bench.netlist
    names = tuple(sorted({instance.cell for instance in netlist.instances}))
    instances = instance_lines(bench, skewed)
    nodes = {name for line in instances.splitlines() for name in line.split()[1:-1]}
    vectors = [f"v({name})" for name in sorted(nodes - {"VDD", "VSS"})]
    stop = START + CYCLES * period + skew + TAIL
    return runner.run("paths", names, vectors, stop, design=netlist.top,
                      corner=bench.corner.corner, section=bench.elec.section,
                      temperature=bench.elec.temperature, vdd=bench.elec.vdd,
                      sources=sources(bench, period, skew if skewed else None),
                      instances=instances, loads=load_lines(bench),
                      step=STEP, max_step=bench.corner.settings.max_step,
                      options=bench.corner.settings.options)


def _clock_crossings(data, bench: Bench, period: float, name: str, delay: float) -> list:
    """Measured crossing of each edge of one clock node, checked against its plan."""
    elec = bench.elec
    wave = data[f"v({name})"]
    found = []
    for time in edge_times(period):
        crossing = measure.crossing(data.time, wave, elec.input_threshold("rise") * elec.vdd,
                                    "rise", after=time + delay - 5e-12)
        if abs(crossing - time - delay) > PLANNED:
            raise PathError(f"{name} crosses at {crossing:.4e} s, planned"
                            f" {time + delay:.4e} s")
        found.append(crossing)
    return found


@dataclass
class Capture:
    """One register output after one clock edge."""
    register: str
    pin: str
    edge: int
    expected: int            # level before the next edge
    direction: str | None   # None where the output holds its level
    delay: float | None     # clock to the output's threshold crossing
    sampled: int             # level just before the next edge
    excursion: float         # largest distance from the held level, volts


def captures(data, bench: Bench, period: float, skewed: str | None = None,
             skew: float = 0.0) -> list:
    """Every output of every register at every edge of a run."""
    elec = bench.elec
    netlist = bench.netlist
    regs = registers(netlist, netlist.inputs[bench.clock], netlist.inputs[bench.reset])
    states = expected_states(netlist, regs, data_levels(bench))
    clock_node = node(netlist.inputs[bench.clock])
    clocks = {None: _clock_crossings(data, bench, period, clock_node, 0.0)}
    if skewed:
        clocks[skewed] = _clock_crossings(data, bench, period, SKEW_NODE, skew)
    found = []
    for reg in regs:
        name = reg.instance.name
        edges = clocks[name if name == skewed else None]
        for pin in reg.cell.outputs:
            net = reg.instance.pins.get(pin, f"{name}_{pin}")
            wave = data[f"v({node(net)})"]
            before = reg.cell.output_value(pin, reg.cell.stored(
                {**{p: 0 for p in reg.cell.inputs},
                 **{p: reg.cell.asserted_level(p) for p in reg.cell.async_pins}}))
            for edge, start in enumerate(edges):
                level = reg.cell.output_value(pin, states[edge][name])
                end = start + period
                direction = delay = None
                if level != before:
                    direction = "rise" if level else "fall"
                    threshold = elec.output_threshold(direction) * elec.vdd
                    try:
                        delay = measure.crossing(data.time, wave, threshold, direction,
                                                 after=start, before=end) - start
                    except measure.MeasureError:
                        delay = None
                    excursion = 0.0
                else:
                    excursion = measure.excursion(data.time, wave, level * elec.vdd, start, end)
                sampled = int(measure.final_level(data.time, wave, end) > elec.vdd / 2)
                found.append(Capture(name, pin, edge, level, direction, delay, sampled,
                                     excursion))
                before = level
    return found


def references(found: list) -> dict:
    """Latest clock-to-output of each register output and direction in a relaxed run."""
    table = {}
    for capture in found:
        if capture.direction is None:
            continue
        if capture.delay is None or capture.sampled != capture.expected:
            raise PathError(f"{capture.register}/{capture.pin} misses edge {capture.edge}"
                            f" at the relaxed period")
        key = (capture.register, capture.pin, capture.direction)
        table[key] = max(table.get(key, 0.0), capture.delay)
    return table


def light(bench: Bench) -> Bench:
    """The same design with every output port at the characterisation's load."""
    return dataclasses.replace(bench, loads=dict.fromkeys(bench.loads, CONSTRAINT_LOAD))


def limits(relaxed: dict, lightly_loaded: dict) -> dict:
    """Latest clock-to-output that still passes, for each output and direction.

    The characterisation lets clock-to-output grow by PUSHOUT of its value
    at CONSTRAINT_LOAD. The growth of a marginal capture comes from inside
    the cell and hardly depends on the load, so each output may grow by
    that much over its relaxed value at the design's own load.
    """
    if set(relaxed) != set(lightly_loaded):
        raise PathError("the relaxed runs at the design's and the characterisation's loads"
                        " measured different outputs")
    return {key: relaxed[key] + PUSHOUT * lightly_loaded[key] for key in relaxed}


def failures(found: list, latest: dict, vdd: float) -> list:
    """Captures that break the characterisation's own criteria.

    An output that changes must cross its threshold by its latest
    clock-to-output (see limits) and stand beyond half VDD at the next
    edge. An output that holds must stay within EXCURSION of VDD of its
    level.
    """
    wrong = []
    for capture in found:
        where = f"{capture.register}/{capture.pin} edge {capture.edge}"
        if capture.sampled != capture.expected:
            wrong.append(f"{where}: holds {capture.sampled}, not {capture.expected}")
        elif capture.direction is None:
            if capture.excursion >= EXCURSION * vdd:
                wrong.append(f"{where}: moves {capture.excursion:.3f} V off its level")
        else:
            key = (capture.register, capture.pin, capture.direction)
            if key not in latest:
                raise PathError(f"no relaxed clock-to-output for {key}")
            if capture.delay is None or capture.delay > latest[key]:
                wrong.append(f"{where}: clock to output {capture.delay} s against"
                             f" {latest[key]:.4e} s")
    return wrong


def arrivals(found: list, bench: Bench) -> dict:
    """Clock-to-D arrivals of every register-driven D pin, by endpoint and edge."""
    netlist = bench.netlist
    drivers = netlist.drivers()
    by_output = {}
    for capture in found:
        if capture.direction is not None:
            by_output.setdefault((capture.register, capture.pin, capture.direction),
                                 []).append(capture.delay)
    table = {}
    for instance in netlist.instances:
        cell = cells.load(instance.cell)
        for pin in cell.inputs:
            net = instance.pins.get(pin)
            if pin == cell.clock or pin in cell.async_pins or net not in drivers:
                continue
            driver, output = drivers[net]
            for direction in ("rise", "fall"):
                delays = by_output.get((driver.name, output, direction), [])
                if None in delays:
                    raise PathError(f"{driver.name}/{output} misses a {direction}")
                if delays:
                    table[(f"{instance.name}/{pin}", direction)] = delays
    if not table:
        raise PathError(f"{netlist.top} has no register-to-register path")
    return table


# ---------------------------------------------------------------------------
# Bisections
# ---------------------------------------------------------------------------
def bisect(passes, passing: float, failing: float, steps: int) -> tuple[float, float]:
    """Narrow a passing and a failing value to the edge between them.

    Both ends are simulated first and must pass and fail as named; each
    step then halves the interval, so the result is within
    |failing - passing| / 2**steps.
    """
    ends = f"between {passing:.4e} (must pass) and {failing:.4e} (must fail)"
    if not passes(passing):
        raise PathError(f"the design fails at {passing:.4e}, {ends}")
    if passes(failing):
        raise PathError(f"the design passes at {failing:.4e}, {ends}")
    for _ in range(steps):
        middle = (passing + failing) / 2
        if passes(middle):
            passing = middle
        else:
            failing = middle
    return passing, failing


def smallest_period(runner: Runner, bench: Bench, latest: dict,
                    guess: float) -> tuple[float, float]:
    """Smallest period at which every register captures, within BRACKET of a guess."""
    def passes(period):
        found = captures(simulate(runner, bench, period), bench, period)
        return not failures(found, latest, bench.elec.vdd)
    return bisect(passes, guess * (1 + BRACKET), guess * (1 - BRACKET), PERIOD_STEPS)


def largest_skew(runner: Runner, bench: Bench, latest: dict, register: str,
                 guess: float) -> tuple[float, float]:
    """Largest delay of one register's clock at which every register still captures.

    The delayed clock also launches the register's own output late, which
    takes setup slack from the paths it starts. The runs therefore take
    HOLD_PERIOD times the SDC's period, so that only the hold decides.
    """
    period = HOLD_PERIOD * bench.period
    failing = guess * (1 + BRACKET)
    if failing >= period / 2:
        raise PathError(f"a skew of {failing:.4e} s reaches half the period")

    def passes(skew):
        data = simulate(runner, bench, period, register, skew)
        found = captures(data, bench, period, register, skew)
        return not failures(found, latest, bench.elec.vdd)
    return bisect(passes, guess * (1 - BRACKET), failing, SKEW_STEPS)
