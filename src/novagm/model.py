"""Ladder model from block simulations"""

import ast
import math
import operator
import re
from dataclasses import dataclass

import numpy as np
from scipy import integrate

from . import response

LADDER_SUBCKT = "ladder"
CELL_SUBCKT = "gm_cell"
CELL_PINS = 4
SWITCH_SUBCKT = "range_switch"
CAPACITOR = "cap_cmim"
TRANSISTORS = ("sg13_hv_nmos", "sg13_hv_pmos")
WIRE_LOAD = "cparasitic"
NOISE_LOW_HZ = 100.0
NOISE_HIGH_HZ = 10e3

# cmim_core of the kit at cap_typ: area and edge terms
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18

# a unit may follow the scale (2pF, 50um), other letters void the number
NUMBER_TEXT = r"((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:f|m|hz|ohm|v|a|s)?"
NUMBER = re.compile(r"(?<![\w.])" + NUMBER_TEXT + r"(?![\w.])")
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv,
             ast.Pow: operator.pow, ast.USub: operator.neg, ast.UAdd: operator.pos}


class ModelError(Exception):
    """The ladder or a cell's parameters cannot make a model."""


@dataclass
class Cell:
    """One gm_cell, in differential terms: current into the positive output per volt across the input.

    Noise is input-referred, S(f) = noise_white + noise_flicker / f in V^2/Hz.
    """

    gm: float
    adc: float
    pole_hz: float = math.inf
    cin: float = 0.0
    cout: float = 0.0
    noise_white: float = 0.0
    noise_flicker: float = 0.0

    def transconductance(self, s):
        # parasitic pole, "Optimisation Method for Continuous CMOS Filters", section 2.3.2
        return self.gm / (1 + s / (2 * math.pi * self.pole_hz))

    def output_conductance(self):
        # finite DC gain, same thesis, section 2.3.1
        return self.gm / self.adc

    def noise(self, freq):
        return self.noise_white + self.noise_flicker / np.asarray(freq, dtype=float)


@dataclass
class Unit:
    """A gm_cell in the ladder: its input and output nodes with the side that is positive."""

    name: str
    input_node: str
    input_sign: int
    output_node: str
    output_sign: int


@dataclass
class Ladder:
    """Differential nodes, the units between them, and each node's capacitance to the rest."""

    nodes: tuple
    units: tuple
    capacitance: dict
    input_node: str = "in"
    output_node: str = "out"


@dataclass
class Capacitor:
    """One cap_cmim between two nets, its sides in um."""

    name: str
    plus: str
    minus: str
    width_um: float
    length_um: float
    multiplier: int = 1

    def capacitance(self):
        area = self.width_um * self.length_um
        edge = 2 * (self.width_um + self.length_um)
        return self.multiplier * (CMIM_AREA_F_PER_UM2 * area + CMIM_EDGE_F_PER_UM * edge)

    def line(self):
        return (f"{self.name} {self.plus} {self.minus} {CAPACITOR} w={self.width_um:.9g}u l={self.length_um:.9g}u"
                + (f" m={self.multiplier}" if self.multiplier != 1 else ""))


@dataclass
class Passives:
    """The ladder's floating capacitors by node, fixed and switched, and the loads left to simulation.

    The switches are taken as ideal. While range is low a unit's section sits
    on its node, and while range is high the unit adds nothing. By hand at tt,
    a real unit's open switches put 3.3 fF across a node (0.1 % of node 3 in
    the 20 kHz range) and its closed ones 22 fF beside its 7.8 pF section.
    """

    nodes: tuple
    fixed: dict
    switched: dict
    section: tuple
    loads: tuple

    def section_capacitance(self):
        return sum(capacitor.capacitance() for capacitor in self.section)

    def floating(self, range_level):
        """Floating capacitance on each node in F at range 0 or 1, kit values at cap_typ."""
        switched_on = range_on(range_level)
        return {node: sum(capacitor.capacitance() for capacitor in self.fixed[node])
                + switched_on * len(self.switched[node]) * self.section_capacitance()
                for node in self.nodes}


def range_on(range_level):
    """1 where the switched sections are connected (range low), 0 where they are open."""
    if range_level not in (0, 1):
        raise ModelError(f"range must be 0 or 1 for the model, got {range_level:g}")
    return 1 - int(range_level)


def spice_value(text, params=None):
    """A SPICE number with its scale suffix, or a {} expression of numbers and parameters."""
    params = params or {}
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        text = text[1:-1]
    elif text.startswith("'") and text.endswith("'"):
        text = text[1:-1]
    else:
        return spice_number(text)

    # write each scaled number out, since 1u is not Python
    plain = NUMBER.sub(lambda match: repr(spice_number(match.group(0))), text.lower())
    try:
        tree = ast.parse(plain, mode="eval")
    except SyntaxError:
        raise ModelError(f"expression {text!r} does not parse") from None
    return _evaluate(tree.body, {name.lower(): value for name, value in params.items()}, text)


def spice_number(text):
    match = re.fullmatch(r"[-+]?" + NUMBER_TEXT, text.lower())
    if not match:
        raise ModelError(f"{text!r} is not a number")
    sign = -1.0 if text.startswith("-") else 1.0
    return sign * float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def _evaluate(node, params, text):
    if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
        return float(node.value)
    if isinstance(node, ast.Name):
        if node.id in params:
            return params[node.id]
        raise ModelError(f"unknown parameter {node.id!r} in {text!r}")
    if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.left, params, text), _evaluate(node.right, params, text))
    if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
        return OPERATORS[type(node.op)](_evaluate(node.operand, params, text))
    raise ModelError(f"expression {text!r} holds more than numbers, parameters and + - * /")


def thesis_gm(gm2sat, x):
    """Gm = 0.5 gm2sat (1 - sqrt(x)), x = ID0/ID2sat, same thesis, section 3.2."""
    if not 0 <= x < 1:
        raise ModelError(f"x = {x:g} is outside 0 to 1")
    return 0.5 * gm2sat * (1 - math.sqrt(x))


def differential_net(net):
    """Node name and side of a net that ends in p or n (n1p -> n1, +1)."""
    match = re.fullmatch(r"(\w+?)([pn])", net)
    if not match:
        raise ModelError(f"net {net!r} is not one side of a differential node")
    return match.group(1), 1 if match.group(2) == "p" else -1


def subcircuit(text, name):
    """Instance lines of one .subckt, with continuation lines joined."""
    lines = []
    inside = False
    for raw in text.splitlines():
        line = raw.strip()
        lower = line.lower()
        if lower.startswith(".subckt") and len(lower.split()) > 1 and lower.split()[1] == name:
            inside = True
            continue
        if inside and lower.startswith(".ends"):
            return lines
        if not inside or not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError(f"continuation line before any instance in {name}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    raise ModelError(f".subckt {name} not found or not closed")


def units_from_netlist(text):
    """Each gm_cell of the ladder with its input and output node."""
    units = []
    for line in subcircuit(text, LADDER_SUBCKT):
        tokens = line.split()
        if tokens[0][0].lower() != "x" or tokens[-1] != CELL_SUBCKT:
            continue
        inp, inn, outp, outn = tokens[1:1 + CELL_PINS]
        in_node, in_sign = differential_net(inp)
        out_node, out_sign = differential_net(outp)
        if differential_net(inn) != (in_node, -in_sign) or differential_net(outn) != (out_node, -out_sign):
            raise ModelError(f"{tokens[0]}: pins {inp} {inn} {outp} {outn} are not two differential pairs")
        units.append(Unit(tokens[0], in_node, in_sign, out_node, out_sign))
    if not units:
        raise ModelError(f"no {CELL_SUBCKT} in .subckt {LADDER_SUBCKT}")
    return tuple(units)


def subcircuit_pins(text, name):
    """Pin names of one .subckt, from its first line."""
    for raw in text.splitlines():
        tokens = raw.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1].lower() == name:
            pins = [token.lower() for token in tokens[2:] if "=" not in token]
            if not pins:
                raise ModelError(f".subckt {name} has no pins")
            return tuple(pins)
    raise ModelError(f".subckt {name} not found")


def instance(line):
    """Name, nets, model and parameters of one instance line, names in lower case."""
    tokens = line.lower().replace(" = ", "=").split()
    positional = [token for token in tokens if "=" not in token]
    if len(positional) < 3 or any("=" in token for token in tokens[:len(positional)]):
        raise ModelError(f"line not understood: {line}")
    params = {}
    for token in tokens[len(positional):]:
        key, _, value = token.partition("=")
        if not key or not value:
            raise ModelError(f"parameter {token!r} not understood: {line}")
        params[key] = value
    return positional[0], positional[1:-1], positional[-1], params


def line_params(lines):
    """Values of the .param lines among a subcircuit's lines."""
    values = {}
    for line in lines:
        tokens = line.lower().replace(" = ", "=").split()
        if tokens[0] != ".param":
            continue
        for token in tokens[1:]:
            key, _, value = token.partition("=")
            if not key or not value:
                raise ModelError(f"parameter {token!r} not understood: {line}")
            values[key] = spice_value(value, values)
    return values


def capacitor(line, params):
    """The cap_cmim of one instance line, with w and l evaluated."""
    name, nets, _, values = instance(line)
    if len(nets) != 2:
        raise ModelError(f"{name}: {CAPACITOR} has {len(nets)} nets: {line}")
    unknown = set(values) - {"w", "l", "m"}
    if unknown or not {"w", "l"} <= set(values):
        raise ModelError(f"{name}: {CAPACITOR} needs w and l and takes m only: {line}")
    try:
        width, length = (spice_value(values[key], params) * 1e6 for key in ("w", "l"))
        multiplier = spice_value(values.get("m", "1"), params)
    except ModelError as error:
        raise ModelError(f"{name}: {error}: {line}") from None
    if not (width > 0 and length > 0) or multiplier < 1 or multiplier != int(multiplier):
        raise ModelError(f"{name}: w {width:g} um, l {length:g} um, m {multiplier:g}: {line}")
    return Capacitor(name, nets[0], nets[1], width, length, int(multiplier))


def switched_section(cells_text):
    """The range_switch's capacitors with their inner plates on p and n, as if its switches were closed.

    Each plate must reach exactly one of p and n through a transistor channel.
    """
    pins = subcircuit_pins(cells_text, SWITCH_SUBCKT)
    if len(pins) < 2:
        raise ModelError(f"{SWITCH_SUBCKT} has fewer than two pins")
    outer = pins[:2]
    lines = subcircuit(cells_text, SWITCH_SUBCKT)
    params = line_params(lines)

    # sort the lines into capacitors and transistors
    capacitors, channels = [], []
    for line in lines:
        if line.lower().startswith(".param"):
            continue
        name, nets, device, _ = instance(line)
        if not name.startswith("x"):
            raise ModelError(f"{SWITCH_SUBCKT}: line not understood: {line}")
        if device == CAPACITOR:
            capacitors.append(capacitor(line, params))
        elif device in TRANSISTORS and len(nets) == 4:
            channels.append((nets[0], nets[2]))
        else:
            raise ModelError(f"{SWITCH_SUBCKT}: {name} is neither {CAPACITOR} nor a transistor: {line}")
    if not capacitors:
        raise ModelError(f"{SWITCH_SUBCKT}: no {CAPACITOR}")

    # every capacitor between the same two plates, neither of them a pin
    plates = {capacitors[0].plus, capacitors[0].minus}
    for item in capacitors:
        if {item.plus, item.minus} != plates or plates & set(pins) or len(plates) != 2:
            raise ModelError(f"{SWITCH_SUBCKT}: {item.name} is on {item.plus} {item.minus}, "
                             f"not between two inner plates shared by every capacitor")

    # the pin that each plate is switched to
    reached = {}
    for plate in plates:
        ends = {other for a, b in channels for this, other in ((a, b), (b, a)) if this == plate} & set(outer)
        if len(ends) != 1:
            raise ModelError(f"{SWITCH_SUBCKT}: plate {plate} is switched to {sorted(ends) or 'no pin'}, "
                             f"expected one of {outer[0]} and {outer[1]}")
        reached[plate] = ends.pop()
    if len(set(reached.values())) != 2:
        raise ModelError(f"{SWITCH_SUBCKT}: both plates are switched to {reached[next(iter(plates))]}")
    side = {outer[0]: "p", outer[1]: "n"}
    return tuple(Capacitor(item.name, side[reached[item.plus]], side[reached[item.minus]],
                           item.width_um, item.length_um, item.multiplier) for item in capacitors)


def node_of(nets, nodes, name):
    """The ladder node whose two sides two nets are, in either order."""
    (first, first_sign), (second, second_sign) = (differential_net(net) for net in nets)
    if first != second or first_sign != -second_sign:
        raise ModelError(f"{name}: {nets[0]} {nets[1]} are not the two sides of one node")
    if first not in nodes:
        raise ModelError(f"{name}: node {first} is not one of the ladder's nodes {', '.join(nodes)}")
    return first


def ladder_passives(ladder_text, cells_text):
    """The ladder's floating capacitors by node and its other loads, from the ladder and the leaf cells."""
    units = units_from_netlist(ladder_text)
    nodes = node_order(units)
    lines = subcircuit(ladder_text, LADDER_SUBCKT)
    params = line_params(lines)
    section = switched_section(cells_text)
    switch_pins = subcircuit_pins(cells_text, SWITCH_SUBCKT)

    fixed = {node: [] for node in nodes}
    switched = {node: [] for node in nodes}
    loads = []
    for line in lines:
        if line.lower().startswith(".param"):
            loads.append(line)
            continue
        if line.startswith("."):
            raise ModelError(f"{LADDER_SUBCKT}: line not understood: {line}")
        name, nets, device, _ = instance(line)
        if not name.startswith("x"):
            raise ModelError(f"{LADDER_SUBCKT}: line not understood: {line}")
        if device == CELL_SUBCKT:
            continue
        if device == CAPACITOR:
            item = capacitor(line, params)
            fixed[node_of(nets, nodes, name)].append(item)
            loads.append(line)
        elif device == SWITCH_SUBCKT:
            if len(nets) != len(switch_pins):
                raise ModelError(f"{name}: {len(nets)} nets on {SWITCH_SUBCKT}'s {len(switch_pins)} pins")
            switched[node_of(nets[:2], nodes, name)].append(name)
        elif device in TRANSISTORS or device == WIRE_LOAD:
            loads.append(line)
        else:
            raise ModelError(f"{LADDER_SUBCKT}: {name} is a {device}, which the model does not know")
    return Passives(nodes, {node: tuple(items) for node, items in fixed.items()},
                    {node: tuple(names) for node, names in switched.items()}, section, tuple(loads))


def node_order(units, input_node="in", output_node="out"):
    nodes = []
    for unit in units:
        for node in (unit.input_node, unit.output_node):
            if node != input_node and node not in nodes:
                nodes.append(node)
    if output_node not in nodes:
        raise ModelError(f"output node {output_node!r} is not driven by any unit")
    return tuple(nodes)


def unit_counts(ladder):
    """Unit outputs and unit inputs on each node."""
    outputs = {node: 0 for node in ladder.nodes}
    inputs = {node: 0 for node in ladder.nodes}
    for unit in ladder.units:
        outputs[unit.output_node] += 1
        if unit.input_node in inputs:
            inputs[unit.input_node] += 1
    return outputs, inputs


def unit_cell(cell, unit):
    """The cell of one unit, from one Cell for all units or a mapping of unit names to cells."""
    if isinstance(cell, Cell):
        return cell
    try:
        return cell[unit.name]
    except KeyError:
        raise ModelError(f"no cell for unit {unit.name}") from None


def node_equations(ladder, cell, s):
    """Nodal matrix A and source vector b with A v = b for 1 V across the input.

    Each node k sums s C_k v_k, each unit output's s Cout + Gm/Adc, each unit
    input's s Cin, and Gm(s) from every unit that drives it (same thesis,
    sections 2.1.4 and 2.3.1).
    """
    index = {node: position for position, node in enumerate(ladder.nodes)}
    size = len(ladder.nodes)
    matrix = np.zeros((size, size), dtype=complex)
    source = np.zeros(size, dtype=complex)

    # node capacitors
    for node, capacitance in ladder.capacitance.items():
        matrix[index[node], index[node]] += s * capacitance

    # unit outputs, inputs and transconductance
    for unit in ladder.units:
        own = unit_cell(cell, unit)
        out = index[unit.output_node]
        matrix[out, out] += own.output_conductance() + s * own.cout
        drive = unit.output_sign * unit.input_sign * own.transconductance(s)
        if unit.input_node == ladder.input_node:
            source[out] += drive
        else:
            matrix[index[unit.input_node], index[unit.input_node]] += s * own.cin
            matrix[out, index[unit.input_node]] -= drive
    return matrix, source


def response_at(ladder, cell, freq):
    """Differential output over differential input at each frequency."""
    out = ladder.nodes.index(ladder.output_node)
    gains = []
    for value in np.atleast_1d(np.asarray(freq, dtype=float)):
        matrix, source = node_equations(ladder, cell, 2j * math.pi * value)
        gains.append(np.linalg.solve(matrix, source)[out])
    return np.array(gains)


def input_noise_density(ladder, cell, freq):
    """Input-referred noise density in V^2/Hz, from every unit's own noise (same thesis, section 2.2).

    A unit's input noise enters its output node as Gm(s) vn. Its transimpedance
    to the output is a column of the inverse nodal matrix.
    """
    index = {node: position for position, node in enumerate(ladder.nodes)}
    out = index[ladder.output_node]
    density = []
    for value in np.atleast_1d(np.asarray(freq, dtype=float)):
        s = 2j * math.pi * value
        matrix, source = node_equations(ladder, cell, s)
        inverse = np.linalg.inv(matrix)
        gain = (inverse @ source)[out]
        total = 0.0
        for unit in ladder.units:
            own = unit_cell(cell, unit)
            total += (abs(inverse[out, index[unit.output_node]] * own.transconductance(s)) ** 2
                      * own.noise(value))
        density.append(total / abs(gain) ** 2)
    return np.array(density)


def integrated_noise(ladder, cell, low_hz=NOISE_LOW_HZ, high_hz=NOISE_HIGH_HZ, points_per_decade=200):
    """Input-referred rms noise over a band, in V."""
    points = max(2, int(round(points_per_decade * math.log10(high_hz / low_hz))) + 1)
    freq = np.logspace(math.log10(low_hz), math.log10(high_hz), points)
    return math.sqrt(integrate.trapezoid(input_noise_density(ladder, cell, freq), freq))


def fit_noise(freq, density, low_hz=NOISE_LOW_HZ, high_hz=NOISE_HIGH_HZ):
    """White and flicker parts of S(f) = Sw + Kf/f, by least squares on relative error."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.shape != density.shape or freq.ndim != 1:
        raise ModelError("noise frequency and density must be 1-D arrays of the same length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))) or np.any(density <= 0):
        raise ModelError("noise density must be finite and positive")
    band = (freq >= low_hz) & (freq <= high_hz)
    if np.count_nonzero(band) < 3:
        raise ModelError(f"fewer than three noise points from {low_hz:g} to {high_hz:g} Hz")

    # weight each point by its own level, so that both ends of the band count
    f, d = freq[band], density[band]
    basis = np.column_stack([1 / d, 1 / (f * d)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones_like(d), rcond=None)
    if white < 0 or flicker < 0:
        raise ModelError(f"noise fit is negative (white {white:.3g}, flicker {flicker:.3g})")
    return float(white), float(flicker)


def corner_hz(ladder, cell, freq, reference_hz=response.REFERENCE_HZ):
    return response.corner_hz(freq, response_at(ladder, cell, freq), reference_hz=reference_hz)


def gain_db(ladder, cell, at_hz):
    return float(20 * np.log10(abs(response_at(ladder, cell, [at_hz])[0])))
