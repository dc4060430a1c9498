# ------------------------------------------------------------------
# model_fit.py: RCPF model network, core reduction and R fit
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
from scipy import optimize

import bands
from datafile import MeasureError
import superposition
from superposition import sequences

PHASES     = 4
STAGES     = 3
SUBSTRATE  = 16
BANK       = 17
NODES      = 29
TONE       = bands.BANDS[1].spot
NOTCHES    = 3
BANDS      = tuple(bands.BANDS)

# Nets joined by less than this are one net, and resistors above the
# second limit are the extractor's floating-node ties, so open.
SHORT_OHM  = 1.0
OPEN_OHM   = 1e12

RESISTORS  = ("rppd",)
CAPACITORS = ("cap_cmim", "cparasitic")
MOSFETS    = ("sg13_lv_pmos", "sg13_lv_nmos")


def node(level, phase):
    return PHASES * level + phase


def bank_node(stage, phase):
    return BANK + PHASES * (stage - 1) + phase


def main_cap_nodes(stage, phase):
    return node(stage - 1, (phase + PHASES - 1) % PHASES), node(stage, phase)


# ------------------------------------------------------------------
# Model network and its parameter file
# ------------------------------------------------------------------

# Nodes 0 to 15 are the core's levels, 16 its substrate and 17 to 28
# the bank plates, one a stage and phase. A stage with cb at zero has
# no bank, and its plate node stays unused.
class Network:

    def __init__(self):
        self.band = 1
        self.r = np.zeros((STAGES, PHASES))
        self.c = np.zeros((STAGES, PHASES))
        self.cb = np.zeros((STAGES, PHASES))
        self.ron = np.zeros((STAGES, PHASES))
        self.roff = np.zeros((STAGES, PHASES))
        self.rhold = np.zeros((STAGES, PHASES))
        self.cg = np.zeros(NODES)
        self.cc = {}
        self.rout = np.zeros(PHASES)
        self.gbuf = np.ones(2)
        self.fhp = np.zeros(2)
        self.cin = np.zeros(PHASES)
        self.gout = np.ones(2)
        self.step = 0.5e-9
        self.freq = TONE
        self.settle = 0
        self.window = 0

    def copy(self):
        other = Network()
        for name, value in vars(self).items():
            if isinstance(value, dict):
                value = dict(value)
            elif isinstance(value, np.ndarray):
                value = np.copy(value)
            setattr(other, name, value)
        return other

    def scaled(self, scales):
        other = self.copy()
        other.r = self.r * np.asarray(scales, dtype=float)[:, None]
        return other

    def add_cc(self, a, b, value):
        if a == b:
            return
        key = (min(a, b), max(a, b))
        self.cc[key] = self.cc.get(key, 0.0) + value


SINGLE = ("band", "step", "freq", "settle", "window")
TABLES = {
    "r":     ("r", (STAGES, PHASES), 1),
    "c":     ("c", (STAGES, PHASES), 1),
    "cb":    ("cb", (STAGES, PHASES), 1),
    "ron":   ("ron", (STAGES, PHASES), 1),
    "roff":  ("roff", (STAGES, PHASES), 1),
    "rhold": ("rhold", (STAGES, PHASES), 1),
    "rout":  ("rout", (PHASES,), 0),
    "gbuf":  ("gbuf", (2,), 0),
    "fhp":   ("fhp", (2,), 0),
    "cin":   ("cin", (PHASES,), 0),
    "gout":  ("gout", (2,), 0),
}

# The switch conducts in band 1, the hold and the off switch's leakage
# in band 2. A file holds only its own band's entries.
SWITCHED = {1: ("ron",), 2: ("roff", "rhold")}


def band_of(value, where):
    if value not in BANDS:
        raise MeasureError(f"{where}: band {value} is neither 1 nor 2")
    return int(value)


def parameter_lines(network):
    band = band_of(network.band, "network")
    lines = [f"band 0 0 {band:.12e}"]
    lines += [f"{name} 0 0 {float(getattr(network, name)):.12e}" for name in SINGLE[1:]]
    for name in ("r", "c", "cb") + SWITCHED[band]:
        table = getattr(network, name)
        for stage in range(1, STAGES + 1):
            for phase in range(PHASES):
                lines.append(f"{name} {stage} {phase} {table[stage - 1, phase]:.12e}")
    for index in range(NODES):
        if network.cg[index] != 0:
            lines.append(f"cg {index} 0 {network.cg[index]:.12e}")
    for (a, b), value in sorted(network.cc.items()):
        if value != 0:
            lines.append(f"cc {a} {b} {value:.12e}")
    for name in ("rout", "gbuf", "fhp", "cin", "gout"):
        for index, value in enumerate(getattr(network, name)):
            lines.append(f"{name} {index} 0 {value:.12e}")
    return lines


def write_parameters(path, network):
    Path(path).write_text("\n".join(parameter_lines(network)) + "\n")


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: parameter file not found")
    network = Network()
    seen = set()
    text = path.read_text()
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last line is not complete")
    for number, line in enumerate(text[:-1].split("\n"), start=1):
        fields = line.split(" ")
        if len(fields) != 4:
            raise MeasureError(f"{path}: line {number} is not NAME I J VALUE")
        name, first, second, text = fields
        try:
            i, j, value = int(first), int(second), float(text)
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a field that is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")
        key = (name, i, j)
        if key in seen:
            raise MeasureError(f"{path}: line {number} repeats {name} {i} {j}")
        seen.add(key)

        if name in SINGLE:
            if i or j:
                raise MeasureError(f"{path}: line {number}: {name} takes indices 0 0")
            if name == "band":
                value = band_of(value, f"{path}: line {number}")
            setattr(network, name, value)
        elif name == "cg":
            if not (0 <= i < NODES and j == 0):
                raise MeasureError(f"{path}: line {number}: cg node {i} {j} out of range")
            network.cg[i] = value
        elif name == "cc":
            if not (0 <= i < j < NODES):
                raise MeasureError(f"{path}: line {number}: cc needs nodes a < b within 0 to {NODES - 1}")
            network.cc[(i, j)] = value
        elif name in TABLES:
            attribute, shape, offset = TABLES[name]
            table = getattr(network, attribute)
            if len(shape) == 2:
                if not (1 <= i <= shape[0] and 0 <= j < shape[1]):
                    raise MeasureError(f"{path}: line {number}: {name} {i} {j} out of range")
                table[i - offset, j] = value
            else:
                if not (0 <= i < shape[0] and j == 0):
                    raise MeasureError(f"{path}: line {number}: {name} {i} {j} out of range")
                table[i] = value
        else:
            raise MeasureError(f"{path}: line {number}: unknown name {name}")

    missing = [name for name in SINGLE if (name, 0, 0) not in seen]
    if missing:
        raise MeasureError(f"{path}: missing entries: {', '.join(missing)}")
    band = network.band
    others = [name for switched in SWITCHED.values() for name in switched if name not in SWITCHED[band]]
    for name, (_, shape, offset) in TABLES.items():
        if len(shape) == 2:
            keys = [(name, i + offset, j) for i in range(shape[0]) for j in range(shape[1])]
        else:
            keys = [(name, i, 0) for i in range(shape[0])]
        if name in others:
            if any(key in seen for key in keys):
                raise MeasureError(f"{path}: {name} is no entry of band {band}")
            continue
        missing += [" ".join(map(str, key)) for key in keys if key not in seen]
    if missing:
        raise MeasureError(f"{path}: missing entries: {', '.join(missing[:6])}")
    check_banks(network, path)
    return network


def check_banks(network, where):
    for stage in range(STAGES):
        for phase in range(PHASES):
            if network.cb[stage, phase] < 0:
                raise MeasureError(f"{where}: stage {stage + 1} phase {90 * phase}: negative bank capacitance")
            if network.cb[stage, phase] == 0:
                continue
            for name in SWITCHED[network.band]:
                if not getattr(network, name)[stage, phase] > 0:
                    raise MeasureError(f"{where}: stage {stage + 1} phase {90 * phase} has a bank "
                                       f"but {name} is not positive")


# ------------------------------------------------------------------
# Nodal analysis
# ------------------------------------------------------------------

def matrices(network, ports):
    conductance = np.zeros((NODES, NODES))
    capacitance = np.zeros((NODES, NODES))

    def branch(matrix, a, b, value):
        matrix[a, a] += value
        matrix[b, b] += value
        matrix[a, b] -= value
        matrix[b, a] -= value

    band = band_of(network.band, "network")
    for stage in range(1, STAGES + 1):
        for phase in range(PHASES):
            index = (stage - 1, phase)
            source, output = main_cap_nodes(stage, phase)
            branch(conductance, node(stage - 1, phase), output, 1 / network.r[index])
            branch(capacitance, source, output, network.c[index])
            if network.cb[index] == 0:
                continue

            # bank: in series with the on switch in band 1; in band 2 its
            # plate is held to vdd and leaks through the off switch
            plate = bank_node(stage, phase)
            branch(capacitance, source, plate, network.cb[index])
            if band == 1:
                branch(conductance, plate, output, 1 / network.ron[index])
            else:
                branch(conductance, plate, output, 1 / network.roff[index])
                conductance[plate, plate] += 1 / network.rhold[index]
    for index in range(NODES):
        capacitance[index, index] += network.cg[index]
    for (a, b), value in network.cc.items():
        branch(capacitance, a, b, value)
    if ports:
        for phase in range(PHASES):
            conductance[phase, phase] += 1 / network.rout[phase]
            capacitance[node(STAGES, phase), node(STAGES, phase)] += network.cin[phase]

    # A node that nothing touches (the substrate of an ideal network, a
    # stage's plate without a bank) is held at zero, as the
    # SystemVerilog model holds it.
    for index in range(NODES):
        if conductance[index, index] == 0 and capacitance[index, index] == 0:
            conductance[index, index] = 1.0
    return conductance, capacitance


def outputs(voltages, gain):
    out_i = gain[0] * (voltages[..., node(STAGES, 0)] - voltages[..., node(STAGES, 2)])
    out_q = gain[1] * (voltages[..., node(STAGES, 1)] - voltages[..., node(STAGES, 3)])
    return out_i, out_q


# The core alone, as the core deck drives it: ideal sources on the
# four inputs (plus and minus half of each port's unit EMF) and open
# outputs.
def core_response(network, frequency):
    conductance, capacitance = matrices(network, ports=False)
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    admittance = conductance[None] + s[:, None, None] * capacitance[None]
    inner = slice(PHASES, NODES)
    drives = np.array([[0.5, 0, -0.5, 0], [0, 0.5, 0, -0.5]], dtype=complex).T
    right = -admittance[:, inner, :PHASES] @ drives
    inside = np.linalg.solve(admittance[:, inner, inner], right)
    voltages = np.concatenate([np.broadcast_to(drives, (len(s), PHASES, 2)), inside], axis=1)
    (t11, t12), (t21, t22) = [(value[:, 0], value[:, 1]) for value in
                              outputs(np.swapaxes(voltages, 1, 2), np.ones(2))]
    return t11, t21, t12, t22


# The whole model: each port's buffer as an open-circuit voltage of
# plus and minus gbuf/2 behind a first-order high-pass and rout, and
# the output stages as cin and gout.
def model_response(network, frequency):
    conductance, capacitance = matrices(network, ports=True)
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    admittance = conductance[None] + s[:, None, None] * capacitance[None]
    currents = np.zeros((len(s), NODES, 2), dtype=complex)
    for port in (0, 1):
        source = network.gbuf[port] / 2 * s / (s + 2 * np.pi * network.fhp[port])
        currents[:, port, port] = source / network.rout[port]
        currents[:, port + 2, port] = -source / network.rout[port + 2]
    voltages = np.linalg.solve(admittance, currents)
    (t11, t12), (t21, t22) = [(value[:, 0], value[:, 1]) for value in
                              outputs(np.swapaxes(voltages, 1, 2), network.gout)]
    return t11, t21, t12, t22


def figures_at_tone(t11, t21, t12, t22):
    wanted, image = sequences(complex(t11), complex(t21), complex(t12), complex(t22))
    result = {}
    for port in (0, 1):
        if not abs(image[port]) > 0 or not abs(wanted[port]) > 0:
            raise MeasureError(f"port {port + 1}: zero wanted or image response at the tone")
        result[f"irr_port{port + 1}_db"] = 20 * math.log10(abs(wanted[port]) / abs(image[port]))
        result[f"gain_port{port + 1}_db"] = 20 * math.log10(abs(wanted[port]))
    result["irr_db"] = min(result["irr_port1_db"], result["irr_port2_db"])
    result["gain_min_db"] = min(result["gain_port1_db"], result["gain_port2_db"])
    result["gain_max_db"] = max(result["gain_port1_db"], result["gain_port2_db"])
    return result


# ------------------------------------------------------------------
# Image notches
# ------------------------------------------------------------------

def images(t11, t21, t12, t22):
    return sequences(t11, t21, t12, t22)[1]


def local_minima(magnitude):
    inner = np.arange(1, len(magnitude) - 1)
    return inner[(magnitude[inner] < magnitude[inner - 1]) & (magnitude[inner] <= magnitude[inner + 1])]


def checked_minima(frequency, image, where):
    minima = local_minima(np.abs(image))
    if len(minima) != NOTCHES:
        found = ", ".join(f"{frequency[i] / 1e6:.4g}" for i in minima) or "none"
        raise MeasureError(f"{where}: {len(minima)} image notches (at {found} MHz), {NOTCHES} expected")
    return minima


# A sampled notch is placed by a cubic through the complex image
# response around the lowest sample, whose magnitude is then minimised
# between the neighbouring samples.
def sampled_notches(frequency, image, where="block"):
    axis = np.log(frequency)
    notches = []
    for index in checked_minima(frequency, image, where):
        low, high = max(index - 3, 0), min(index + 4, len(axis))
        if high - low < 5:
            raise MeasureError(f"{where}: image notch at {frequency[index] / 1e6:.4g} MHz lies on the sweep's end")
        shift = axis[low:high] - axis[index]
        real = np.polyfit(shift, image[low:high].real, 3)
        imaginary = np.polyfit(shift, image[low:high].imag, 3)
        found = optimize.minimize_scalar(
            lambda x: np.polyval(real, x) ** 2 + np.polyval(imaginary, x) ** 2,
            bounds=(axis[index - 1] - axis[index], axis[index + 1] - axis[index]),
            method="bounded", options={"xatol": 1e-12})
        notches.append(math.exp(axis[index] + found.x))
    return np.array(notches)


def network_notches(network, frequency, where="model"):
    frequency = np.asarray(frequency, dtype=float)
    result = []
    for port in (0, 1):
        image = images(*core_response(network, frequency))[port]
        axis = np.log(frequency)
        for index in checked_minima(frequency, image, f"{where} port {port + 1}"):
            found = optimize.minimize_scalar(
                lambda x: abs(images(*core_response(network, math.exp(x)))[port][0]) ** 2,
                bounds=(axis[index - 1], axis[index + 1]), method="bounded", options={"xatol": 1e-12})
            result.append(math.exp(found.x))
    return np.array(result)


def block_notches(frequency, t11, t21, t12, t22):
    image = images(t11, t21, t12, t22)
    return np.concatenate([sampled_notches(frequency, image[port], f"block port {port + 1}")
                           for port in (0, 1)])


# ------------------------------------------------------------------
# R fit
# ------------------------------------------------------------------

# One scale per stage on that stage's four resistors, fitted to the
# block's six image notches. The grid only brackets the model's
# notches, which are then placed exactly.
def fit_stage_scales(network, target, grid):
    target = np.asarray(target, dtype=float)

    def residual(logarithm):
        notches = network_notches(network.scaled(np.exp(logarithm)), grid)
        return np.log(notches / target)

    start = residual(np.zeros(STAGES))
    result = optimize.least_squares(residual, np.zeros(STAGES), diff_step=1e-7,
                                    xtol=1e-14, ftol=1e-14, gtol=1e-14, max_nfev=100)
    scales = np.exp(result.x)
    error = 100 * np.max(np.abs(np.expm1(residual(result.x))))
    return scales, error, 100 * np.max(np.abs(np.expm1(start)))


# ------------------------------------------------------------------
# Core netlist
# ------------------------------------------------------------------

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER   = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$")


def spice_number(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


class Card:

    def __init__(self, line):
        tokens = line.split()
        self.name = tokens[0]
        self.params = {}
        while len(tokens) > 1 and "=" in tokens[-1]:
            key, value = tokens.pop().split("=", 1)
            self.params[key] = value
        self.params = dict(reversed(list(self.params.items())))
        self.kind = self.name[0]
        if self.kind == "x":
            self.nets = tokens[1:-1]
            self.model = tokens[-1]
        elif self.kind in "rc":
            if len(tokens) != 4:
                raise MeasureError(f"{self.name}: expected two nets and a value")
            self.nets = tokens[1:3]
            self.model = None
            self.value = spice_number(tokens[3])
        else:
            raise MeasureError(f"{self.name}: the core may hold only subcircuit, R and C cards")

    def key(self):
        return (self.model, tuple(sorted(self.params.items())))


class Subcircuit:

    def __init__(self, name, ports, cards):
        self.name = name
        self.ports = ports
        self.cards = cards


def read_subcircuit(path, name):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: netlist not found")
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = raw.split("$")[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)

    inside = None
    cards = []
    for line in lines:
        tokens = line.split()
        if tokens[0] == ".subckt" and len(tokens) > 1 and tokens[1] == name:
            inside = [token for token in tokens[2:] if "=" not in token]
        elif inside is not None and tokens[0] == ".ends":
            return Subcircuit(name, inside, cards)
        elif inside is not None:
            if tokens[0].startswith("."):
                raise MeasureError(f"{path}: {tokens[0]} inside .subckt {name}")
            cards.append(Card(line))
    raise MeasureError(f"{path}: no complete .subckt {name}")


def device_keys(subcircuit):
    keys = []
    for card in subcircuit.cards:
        if card.kind != "x" or card.model in MOSFETS:
            continue
        if card.model not in RESISTORS + CAPACITORS:
            raise MeasureError(f"{card.name}: model {card.model} is neither a resistor, a capacitor "
                               f"nor a transistor the model knows")
        if card.key() not in keys:
            keys.append(card.key())
    return keys


class Reduction:

    def __init__(self, network, names, substrate, tie, counts):
        self.network = network
        self.names = names
        self.substrate = substrate
        self.tie = tie
        self.counts = counts


class UnionFind:

    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            self.parent[net] = self.parent[self.parent[net]]
            net = self.parent[net]
        return net

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


# ------------------------------------------------------------------
# Core topology
# ------------------------------------------------------------------

# One bank's plate: its stage and phase, its devices and the kind of
# device run that gives their values. Each device is (card, classes),
# with a class for each of its nets (plate, output or a rail).
class Plate:

    def __init__(self, net, output, stage, phase):
        self.net = net
        self.output = output
        self.stage = stage
        self.phase = phase
        self.devices = []

    def kind(self):
        return tuple(sorted((card.model, tuple(sorted(card.params.items())), classes)
                            for card, classes in self.devices))


class Topology:

    def __init__(self, nets, ground, ports, ties, names, chains, mids, plates, counts):
        self.nets = nets
        self.ground = ground
        self.ports = ports
        self.ties = ties
        self.names = names
        self.chains = chains
        self.mids = mids
        self.plates = plates
        self.counts = counts

    def kinds(self):
        found = []
        for plate in self.plates.values():
            if plate.kind() not in found:
                found.append(plate.kind())
        return found


# The rails are AC ground: vss, and in a banked core vdd, band and the
# band inverter's output. A transistor between two rails belongs to
# the inverter, one from a rail to a plate is a hold (gate on the
# inverter's output) and one from a plate to a stage output is a bank
# switch (gate on band, so it is on in band 1).
def rails_of(subcircuit, nets):
    ports = subcircuit.ports
    rails = {nets.find(ports[2 * PHASES]): "vss"}
    if len(ports) == 2 * PHASES + 3:
        rails[nets.find(ports[2 * PHASES + 1])] = "vdd"
        rails[nets.find(ports[2 * PHASES + 2])] = "band"
        if len(rails) != 3:
            raise MeasureError(f"{subcircuit.name}: vss, vdd and band share a net")
    transistors = [card for card in subcircuit.cards if card.kind == "x" and card.model in MOSFETS]
    if transistors and len(rails) == 1:
        raise MeasureError(f"{subcircuit.name} holds transistors but no vdd and band ports")
    for card in transistors:
        if len(card.nets) != 4:
            raise MeasureError(f"{card.name}: {card.model} needs drain, gate, source and bulk")

    supplies = {net for net, name in rails.items() if name in ("vss", "vdd")}
    band = next((net for net, name in rails.items() if name == "band"), None)
    complement = set()
    for card in transistors:
        drain, gate, source, _ = map(nets.find, card.nets)
        for end, other in ((drain, source), (source, drain)):
            if gate == band and other in supplies and end not in rails:
                complement.add(end)
    if len(complement) > 1:
        raise MeasureError(f"the band inverter drives {len(complement)} nets ({', '.join(sorted(complement))}), one expected")
    for net in complement:
        rails[net] = "complement"
    return rails, transistors


def transistor_role(card, nets, rails, bodies):
    drain, gate, source, bulk = map(nets.find, card.nets)
    if rails.get(bulk) not in ("vss", "vdd") and bulk not in bodies:
        raise MeasureError(f"{card.name}: bulk on {bulk}, neither a supply nor the substrate")
    ends = [net for net in (drain, source) if net not in rails]
    if not ends:
        if rails[gate] != "band":
            raise MeasureError(f"{card.name}: joins two rails with its gate on {gate}, not on band")
        return "inverter"
    held = rails.get(drain) or rails.get(source)
    if len(ends) == 1 and rails[gate] == "complement" and held in ("vss", "vdd"):
        return "hold"
    if len(ends) == 2 and rails.get(gate) == "band":
        return "switch"
    raise MeasureError(f"{card.name}: joins {drain} and {source} with its gate on {gate}, "
                       f"neither a bank switch (gate on band) nor a hold to a supply")


def core_topology(subcircuit):
    if len(subcircuit.ports) not in (2 * PHASES + 1, 2 * PHASES + 3):
        raise MeasureError(f"{subcircuit.name} has {len(subcircuit.ports)} ports, 9 or 11 expected")
    nets = UnionFind()
    nets.join("0", nets.find(subcircuit.ports[2 * PHASES]))
    ties = []
    for card in subcircuit.cards:
        if card.kind == "r":
            if card.value <= SHORT_OHM:
                a, b = card.nets
                if nets.find(a) == nets.find("0") or nets.find(b) == nets.find("0"):
                    ties.append(card)
                else:
                    nets.join(a, b)
            elif card.value < OPEN_OHM:
                raise MeasureError(f"{card.name}: a {card.value:.4g} ohm resistor is neither a tie nor open")

    # Transistors, classed before the rails become one AC ground. An
    # extracted NMOS can have its bulk on the substrate net of the rppd
    # bodies, which the device run ties to vss.
    rails, transistors = rails_of(subcircuit, nets)
    bodies = {nets.find(card.nets[2]) for card in subcircuit.cards
              if card.kind == "x" and card.model in RESISTORS and len(card.nets) == 3} - set(rails)
    roles = {card.name: transistor_role(card, nets, rails, bodies) for card in transistors}
    classes = {card.name: [rails.get(net) or ("substrate" if net in bodies else None)
                           for net in map(nets.find, card.nets)] for card in transistors}
    for net in rails:
        nets.join(net, "0")

    ground = nets.find("0")
    ports = [nets.find(net) for net in subcircuit.ports[:2 * PHASES]]
    if len(set(ports + [ground])) != len(ports) + 1:
        raise MeasureError(f"{subcircuit.name}: two ports share a net")

    resistors = []
    for card in subcircuit.cards:
        if card.kind == "x" and card.model in RESISTORS:
            joined = [nets.find(net) for net in card.nets]
            if len(joined) != 3:
                raise MeasureError(f"{card.name}: {card.model} needs two ends and a body")
            resistors.append((card, joined))
    working = [(card, joined) for card, joined in resistors if joined[0] != joined[1]]
    for card, joined in resistors:
        if joined[0] == joined[1] and joined[0] != ground:
            raise MeasureError(f"{card.name}: resistor with both ends on {joined[0]}, not a dummy on vss")
        if ground in joined[:2] and joined[0] != joined[1]:
            raise MeasureError(f"{card.name}: resistor from {joined[0]} to {joined[1]} reaches ground")
    plated = {nets.find(net) for card in subcircuit.cards
              if card.kind == "x" and card.model in CAPACITORS for net in card.nets}
    plated |= {nets.find(net) for card in transistors for net in card.nets}

    touching = {}
    for entry in working:
        for net in entry[1][:2]:
            touching.setdefault(net, []).append(entry)

    # resistor chains from the ports
    names = {}
    chains = {}
    mids = {}
    used = set()
    for phase in range(PHASES):
        here = ports[phase]
        names[here] = node(0, phase)
        arrived = None
        for stage in range(1, STAGES + 1):
            path, middle, position = [], [], []
            current = here
            while True:
                onward = [entry for entry in touching.get(current, []) if entry[0] is not arrived]
                if len(onward) != 1:
                    raise MeasureError(f"stage {stage} phase {90 * phase}: {len(onward)} resistors leave {current}, one expected")
                card, joined = onward[0]
                if card.name in used:
                    raise MeasureError(f"{card.name}: resistor reached twice from the ports")
                used.add(card.name)
                path.append(card)
                current = joined[1] if joined[0] == current else joined[0]
                arrived = card
                if current in ports or current in plated or len(touching.get(current, [])) != 2:
                    break
                middle.append(current)
                position.append(len(path))
            chains[(stage, phase)] = (here, current, path)
            for net, upto in zip(middle, position):
                mids[net] = (here, current, path[:upto])
            if current in names and names[current] != node(stage, phase):
                raise MeasureError(f"stage {stage} phase {90 * phase}: chain ends on {current}, already a model node")
            names[current] = node(stage, phase)
            here = current
        if here != ports[PHASES + phase]:
            raise MeasureError(f"phase {90 * phase}: the resistor chain ends on {here}, not on port {subcircuit.ports[PHASES + phase]}")

    unused = [card.name for card, _ in working if card.name not in used]
    if unused:
        raise MeasureError(f"resistors outside the port chains: {', '.join(unused)}")

    # bank plates from the switches, then their holds
    plates = {}
    for card in transistors:
        if roles[card.name] != "switch":
            continue
        ends = [nets.find(card.nets[0]), nets.find(card.nets[2])]
        outputs = [net for net in ends if names.get(net, -1) >= PHASES]
        if len(outputs) != 1 or ends[0] == ends[1] or any(net in names or net in mids for net in ends if net not in outputs):
            raise MeasureError(f"{card.name}: switch from {ends[0]} to {ends[1]}, not from a bank plate to a stage output")
        output = outputs[0]
        net = ends[1] if ends[0] == output else ends[0]
        stage, phase = divmod(names[output], PHASES)
        plate = plates.setdefault(net, Plate(net, output, stage, phase))
        if plate.output != output:
            raise MeasureError(f"{card.name}: plate {net} switched to {output} and to {plate.output}")
    for card in transistors:
        if roles[card.name] != "hold":
            continue
        net = next(net for net in map(nets.find, (card.nets[0], card.nets[2])) if net != ground)
        if net not in plates:
            raise MeasureError(f"{card.name}: holds {net}, which no switch joins to a stage output")
    for card in transistors:
        if roles[card.name] == "inverter":
            continue
        plate = plates[next(net for net in map(nets.find, (card.nets[0], card.nets[2])) if net in plates)]
        named = tuple(found or ("plate" if nets.find(net) == plate.net else "output")
                      for found, net in zip(classes[card.name], card.nets))
        plate.devices.append((card, named))
    for plate in plates.values():
        if not any(roles[card.name] == "hold" for card, _ in plate.devices):
            raise MeasureError(f"bank plate {plate.net} has no hold, so it floats in band 2")
        names[plate.net] = bank_node(plate.stage, plate.phase)
    if len({names[net] for net in plates}) != len(plates):
        raise MeasureError("two bank plates switch to one stage output")

    counts = {"resistors": len(working), "dummy_resistors": len(resistors) - len(working),
              "switches": sum(1 for role in roles.values() if role == "switch"),
              "holds": sum(1 for role in roles.values() if role == "hold"),
              "inverter": sum(1 for role in roles.values() if role == "inverter")}
    return Topology(nets, ground, ports, ties, names, chains, mids, plates, counts)


# ------------------------------------------------------------------
# Core reduction
# ------------------------------------------------------------------

# A bank's devices are linearised together in their band's state, by
# admittances at the device run's tone: kk at the plate and oo at the
# output, each with the other end held, and ko from the plate into the
# output. The model is reciprocal, so the devices' branch is the
# conductance of ko; the output's own conductance, which differs from
# it only by the off switch's leakage, is not kept. The branch's
# susceptance is left in each end's capacitance to ground, so every
# node's total is the devices'. It must be small beside what it sits
# across: the on switch's conductance in band 1 (the channel gives
# about -C/6 there), the fixed capacitor in band 2.
BRANCH_SLACK = 1e-3


def bank_elements(plate, values, band, fixed, omega):
    where = f"bank of stage {plate.stage} phase {90 * plate.phase}"
    if not values["ko"].real > 0:
        raise MeasureError(f"{where}: the switch passes no current from the plate ({values['ko']:.4g} S)")
    beside = values["ko"].real if band == 1 else omega * fixed
    if abs(values["ko"].imag) > BRANCH_SLACK * beside:
        raise MeasureError(f"{where}: the switch couples {values['ko'].imag / omega * 1e15:.4g} fF from the "
                           f"plate to the output in band {band}, against {beside:.4g} S across it")
    branch = values["ko"].real
    hold = values["kk"].real - branch
    if band == 1 and abs(hold) > BRANCH_SLACK * branch:
        raise MeasureError(f"{where}: the plate leaks {hold:.4g} S to ground with the switch on")
    if band == 2 and not hold > 0:
        raise MeasureError(f"{where}: the hold conducts {hold:.4g} S in band 2")
    plate_cap, output_cap = values["kk"].imag / omega, values["oo"].imag / omega
    if plate_cap < 0 or output_cap < 0:
        raise MeasureError(f"{where}: negative capacitance at the plate or the output")
    return branch, hold, plate_cap, output_cap


# Device values are a dict by card key: resistors give r, c1 and c2
# (each end to the body), capacitors give c. Banks give kk, ko and oo
# by plate kind and band. The substrate tie enters as the capacitor of
# equal admittance at the tone, so node 16 sits at ground as in the
# extraction and the model stays a capacitive net.
def reduce_core(subcircuit, devices, band=1, banks=None, tone=TONE, tie_ohm=1e-3, device_tone=TONE):
    band = band_of(band, subcircuit.name)
    topology = core_topology(subcircuit)
    nets, ground, names, mids = topology.nets, topology.ground, topology.names, topology.mids

    # devices
    resistors, capacitors = [], []
    for card in subcircuit.cards:
        if card.kind != "x" or card.model in MOSFETS:
            continue
        if card.key() not in devices:
            raise MeasureError(f"{card.name}: no simulated value for {card.model} {card.params}")
        values = devices[card.key()]
        joined = [nets.find(net) for net in card.nets]
        if card.model in RESISTORS:
            resistors.append((card, joined, values))
        else:
            if len(joined) != 2:
                raise MeasureError(f"{card.name}: {card.model} needs two plates")
            capacitors.append((card, joined, values))

    bodies = {body for _, (_, _, body), _ in resistors if body != ground}
    if len(bodies) > 1:
        raise MeasureError(f"resistor bodies lie on {len(bodies)} nets ({', '.join(sorted(bodies))}), one substrate expected")
    substrate = bodies.pop() if bodies else None

    # capacitance between every pair of nets
    pairs = []
    for card in subcircuit.cards:
        if card.kind == "c":
            pairs.append((nets.find(card.nets[0]), nets.find(card.nets[1]), card.value))
    for card, joined, values in resistors:
        pairs.append((joined[0], joined[2], values["c1"]))
        pairs.append((joined[1], joined[2], values["c2"]))
    network = Network()
    network.band = band
    mains = np.zeros((STAGES, PHASES), dtype=int)
    units = np.zeros((STAGES, PHASES), dtype=int)
    places = {}
    for stage in range(1, STAGES + 1):
        for phase in range(PHASES):
            places[frozenset(main_cap_nodes(stage, phase))] = ("main", stage - 1, phase)
            places[frozenset((main_cap_nodes(stage, phase)[0], bank_node(stage, phase)))] = ("bank", stage - 1, phase)
    for card, joined, values in capacitors:
        if joined[0] == joined[1]:
            continue
        place = places.get(frozenset(names.get(net) for net in joined))
        if place is None:
            raise MeasureError(f"{card.name}: {card.model} joins {joined[0]} and {joined[1]}, where no stage has its capacitor")
        kind, stage, phase = place
        (mains if kind == "main" else units)[stage, phase] += 1
        pairs.append((joined[0], joined[1], values["c"]))
    if np.any(mains == 0):
        stage, phase = np.argwhere(mains == 0)[0]
        raise MeasureError(f"stage {stage + 1} phase {90 * phase}: no capacitor")
    for plate in topology.plates.values():
        if units[plate.stage - 1, plate.phase] == 0:
            raise MeasureError(f"bank plate {plate.net}: no bank capacitor from stage {plate.stage}'s input phase")

    # floating nets, removed exactly from the capacitance matrix
    known = set(names) | set(mids) | {ground} | ({substrate} if substrate else set())
    floating = sorted({net for a, b, _ in pairs for net in (a, b)} - known)
    terminals = {net for card in subcircuit.cards if card.kind == "x" for net in map(nets.find, card.nets)}
    stray = [net for net in floating if net in terminals]
    if stray:
        raise MeasureError(f"nets {', '.join(stray)} hold device terminals but are no model node")
    pairs = eliminate(pairs, floating, ground)

    # mapping onto the model's nodes; a mid net's share follows the
    # resistance on each side of it
    for (stage, phase), (_, _, path) in topology.chains.items():
        network.r[stage - 1, phase] = sum(devices[card.key()]["r"] for card in path)

    def spread(net):
        if net == ground:
            return [(None, 1.0)]
        if net == substrate:
            return [(SUBSTRATE, 1.0)]
        if net in names:
            return [(names[net], 1.0)]
        start, end, path = mids[net]
        fraction = sum(devices[card.key()]["r"] for card in path) / network.r[names[end] // PHASES - 1, names[end] % PHASES]
        return [(names[start], 1 - fraction), (names[end], fraction)]

    for a, b, value in pairs:
        for first, weight_a in spread(a):
            for second, weight_b in spread(b):
                share = value * weight_a * weight_b
                if first == second:
                    continue
                place = places.get(frozenset((first, second)))
                if first is None or second is None:
                    network.cg[second if first is None else first] += share
                elif place is None:
                    network.add_cc(first, second, share)
                elif place[0] == "main":
                    network.c[place[1:]] += share
                else:
                    network.cb[place[1:]] += share

    # banks in this band's state
    omega = 2 * np.pi * device_tone
    for plate in topology.plates.values():
        if banks is None or plate.kind() not in banks:
            raise MeasureError(f"bank plate {plate.net}: no device run of its switch and hold")
        index = (plate.stage - 1, plate.phase)
        branch, hold, plate_cap, output_cap = bank_elements(
            plate, banks[plate.kind()][band], band, network.c[index], omega)
        if band == 1:
            network.ron[index] = 1 / branch
        else:
            network.roff[index] = 1 / branch
            network.rhold[index] = 1 / hold
        network.cg[names[plate.net]] += plate_cap
        network.cg[names[plate.output]] += output_cap

    tie = 0.0
    for card in topology.ties:
        tied = [net for net in map(nets.find, card.nets) if net != ground]
        if not tied:
            continue
        if tied[0] != substrate:
            raise MeasureError(f"{card.name}: ties {tied[0]} to ground, which is no substrate net")
        tie += 1 / (max(card.value, 1e-9) * 2 * np.pi * tone)
    if substrate is None:
        tie = 1 / (tie_ohm * 2 * np.pi * tone)
    network.cg[SUBSTRATE] += tie

    counts = dict(topology.counts)
    counts.update({"capacitors": int(mains.sum()), "bank_capacitors": int(units.sum()),
                   "dummy_capacitors": sum(1 for _, joined, _ in capacitors if joined[0] == joined[1]),
                   "c_lines": sum(1 for card in subcircuit.cards if card.kind == "c"),
                   "mid_nets": len(mids), "floating_nets": len(floating)})
    return Reduction(network, names, substrate, tie, counts)


# Nets joined to the rest by capacitance alone are removed by a Kron
# reduction of the capacitance matrix, which is exact at any frequency.
# Only the capacitors that touch them take part, to keep the small
# couplings clear of the main capacitors' rounding.
def eliminate(pairs, floating, ground):
    pairs = [(a, b, value) for a, b, value in pairs if a != b]
    if not floating:
        return pairs
    floating = set(floating)
    kept = [pair for pair in pairs if pair[0] not in floating and pair[1] not in floating]
    touching = [pair for pair in pairs if pair[0] in floating or pair[1] in floating]
    order = sorted({net for a, b, _ in touching for net in (a, b)} - {ground})
    index = {net: position for position, net in enumerate(order)}
    matrix = np.zeros((len(order), len(order)))
    for a, b, value in touching:
        for net in (a, b):
            if net != ground:
                matrix[index[net], index[net]] += value
        if a != ground and b != ground:
            matrix[index[a], index[b]] -= value
            matrix[index[b], index[a]] -= value
    drop = [index[net] for net in order if net in floating]
    keep = [index[net] for net in order if net not in floating]
    reduced = matrix[np.ix_(keep, keep)] - matrix[np.ix_(keep, drop)] @ np.linalg.solve(
        matrix[np.ix_(drop, drop)], matrix[np.ix_(drop, keep)])
    for row, first in enumerate(keep):
        to_ground = reduced[row].sum()
        if to_ground > 0:
            kept.append((order[first], ground, to_ground))
        for column in range(row + 1, len(keep)):
            if reduced[row, column] < 0:
                kept.append((order[first], order[keep[column]], -reduced[row, column]))
    return kept


# ------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------

def read_pair(folder, prefix, sweep=None):
    return superposition.read_ac_pair(folder, sweep=sweep, prefix=prefix)
