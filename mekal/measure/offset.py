# ============================================================================
# offset.py : pair offset from bench runs and wiring resistance
# ============================================================================

import re
from dataclasses import dataclass

import numpy

from mekal.measure.spice import MeasureError

# hand figures: gmb/gm = 0.2, gds/gm under 1/50
BODY_FACTOR = 1.2
DRAIN_RATIO = 1 / 50

SIDE_OF_GATE  = {"INP": "A", "INN": "B"}
DRAIN_OF_SIDE = {"A": "OUTP", "B": "OUTN"}
DUMMY_GATE    = "B"
TAIL          = "TAIL"


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------


@dataclass(frozen=True)
class Resistor:
    name: str
    first: str
    second: str
    ohms: float


@dataclass(frozen=True)
class Finger:
    name: str
    side: str
    drain: str
    source: str


NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?$", re.I)
SCALE = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a SPICE number")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def net_of(node):
    """Net of an extracted node (TAIL__label2xt3 is on TAIL)."""
    return node.split("__")[0]


def logical_lines(text):
    """Numbered lines with continuation lines joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def read_extracted(text):
    """Resistors and real fingers of an extracted pair netlist."""
    resistors = []
    fingers = []
    for number, line in logical_lines(text):
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        if tokens[0].lower() in (".subckt", ".ends", ".end"):
            continue
        kind = tokens[0][0].upper()
        where = f"line {number}: '{line.strip()}'"

        # resistors and capacitors
        if kind in "RC":
            if len(tokens) != 4:
                raise MeasureError(f"{where} is not 'name node node value'")
            try:
                value = spice_number(tokens[3])
            except ValueError as error:
                raise MeasureError(f"{where}: {error}") from None
            if kind == "R":
                if value <= 0:
                    raise MeasureError(f"{where}: a resistor must be above 0 ohm")
                resistors.append(Resistor(tokens[0], tokens[1], tokens[2], value))
            continue
        if kind != "X":
            raise MeasureError(f"{where} is not a resistor, capacitor or device")

        # devices
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) != 5 or any("=" not in token for token in tokens[6:]):
            raise MeasureError(f"{where} is not 'name drain gate source body model ...'")
        first, gate, second = positional[0], positional[1], positional[2]
        if net_of(gate) == DUMMY_GATE:
            continue
        if net_of(gate) not in SIDE_OF_GATE:
            raise MeasureError(f"{where}: gate net {net_of(gate)} is neither input nor B")
        side = SIDE_OF_GATE[net_of(gate)]
        on_tail = [node for node in (first, second) if net_of(node) == TAIL]
        if len(on_tail) != 1:
            raise MeasureError(f"{where}: exactly one diffusion must be on {TAIL}")
        source = on_tail[0]
        drain = second if source == first else first
        if net_of(drain) != DRAIN_OF_SIDE[side]:
            raise MeasureError(f"{where}: drain {drain} is not on {DRAIN_OF_SIDE[side]}")
        fingers.append(Finger(tokens[0], side, drain, source))
    return resistors, fingers


# ----------------------------------------------------------------------------
# Wiring networks
# ----------------------------------------------------------------------------


def net_resistors(resistors, net):
    chosen = []
    for resistor in resistors:
        ends = (net_of(resistor.first) == net, net_of(resistor.second) == net)
        if all(ends):
            chosen.append(resistor)
        elif any(ends):
            raise MeasureError(f"{resistor.name} joins {resistor.first} to {resistor.second}")
    return chosen


def solve_network(resistors, port, currents):
    """Node voltages with the port at 0 V and currents driven into nodes."""
    neighbours = {}
    for resistor in resistors:
        neighbours.setdefault(resistor.first, []).append(resistor.second)
        neighbours.setdefault(resistor.second, []).append(resistor.first)

    # nodes that reach the port
    reached = {port}
    waiting = [port]
    while waiting:
        node = waiting.pop()
        for other in neighbours.get(node, []):
            if other not in reached:
                reached.add(other)
                waiting.append(other)
    floating = sorted(node for node in currents if node not in reached)
    if floating:
        raise MeasureError(f"{', '.join(floating)} has no resistive path to {port}")

    # nodal equations
    nodes = sorted(reached - {port})
    index = {node: i for i, node in enumerate(nodes)}
    conductance = numpy.zeros((len(nodes), len(nodes)))
    driven = numpy.zeros(len(nodes))
    for resistor in resistors:
        if resistor.first not in reached:
            continue
        g = 1.0 / resistor.ohms
        ends = [index.get(resistor.first), index.get(resistor.second)]
        for i in ends:
            if i is not None:
                conductance[i, i] += g
        if None not in ends:
            conductance[ends[0], ends[1]] -= g
            conductance[ends[1], ends[0]] -= g
    for node, current in currents.items():
        if node != port:
            driven[index[node]] += current
    voltages = {port: 0.0}
    if nodes:
        solution = numpy.linalg.solve(conductance, driven)
        voltages.update(zip(nodes, solution.tolist()))
    return voltages


def wiring_offset(text, itail=20e-6, body_factor=BODY_FACTOR, drain_ratio=DRAIN_RATIO):
    """Hand estimate of a pair's offset from its extracted wiring, in volts.

    The currents flow as in an n pair, out of the sources into the tail and
    out of the drain ports into the drains. Node voltages are taken against
    their port, so the drain nodes sit below 0 V.
    """
    resistors, fingers = read_extracted(text)
    sides = {side: [f for f in fingers if f.side == side] for side in ("A", "B")}
    if not sides["A"] or len(sides["A"]) != len(sides["B"]):
        raise MeasureError(f"the sides have {len(sides['A'])} and {len(sides['B'])} fingers")
    current = itail / (2 * len(sides["A"]))

    # source network
    sinks = {}
    for finger in fingers:
        sinks[finger.source] = sinks.get(finger.source, 0.0) + current
    tail = solve_network(net_resistors(resistors, TAIL), TAIL, sinks)
    sources = {side: numpy.mean([tail[f.source] for f in group])
               for side, group in sides.items()}

    # drain networks
    drains = {}
    for side, group in sides.items():
        port = DRAIN_OF_SIDE[side]
        draws = {}
        for finger in group:
            draws[finger.drain] = draws.get(finger.drain, 0.0) - current
        voltages = solve_network(net_resistors(resistors, port), port, draws)
        drains[side] = numpy.mean([voltages[f.drain] for f in group])

    delta_s = float(sources["A"] - sources["B"])
    delta_d = float(drains["A"] - drains["B"])
    return {
        "fingers":  len(sides["A"]),
        "current":  current,
        "delta_s":  delta_s,
        "delta_d":  delta_d,
        "vos_hand": body_factor * delta_s - drain_ratio * delta_d,
    }
