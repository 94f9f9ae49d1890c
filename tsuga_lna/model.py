"""Behavioural model of tsuga-lna, the nodal equations of its RF path in the package on the board."""
import math
from dataclasses import dataclass, field
from itertools import permutations

import numpy as np
import skrf

from tsuga_lna.nf import BOLTZMANN, T0

KELVIN = 273.15
Z0 = 50.0
CENTRE_HZ = 2.14e9
TONES_HZ = (2.13e9, 2.14e9)

# van der Ziel's long-channel values, gate noise twice the drain's gamma and
# correlated 0.395j with the drain noise
GATE_NOISE_RATIO = 2.0
GATE_DRAIN_CORRELATION = 0.395j

# the board's ground and the regulator, an ideal source in every bench, are AC ground
BOARD_GROUND = ("0", "vdd")
SOURCE, LOAD = "in", "out"

# nodes inside the core; its ports are board nets through the core's instance
CORE_NODES = ("g", "g1", "x", "g2", "g2i", "vb2", "src", "vb3", "m4gate")
CORE_PORTS = ("rfin", "ls", "ld", "rfout", "en", "vdd", "vss", "vss_out")
# the enable buffer is not in the model, so nothing of the core sits on en
STAMPED_PORTS = ("rfin", "ls", "ld", "rfout", "vdd", "vss", "vss_out")

# each RF device's gate, drain, source and bulk
TERMINALS = {
    "m1": ("g1", "x", "ls", "vss"),
    "m2": ("g2i", "ld", "x", "vss"),
    "m3": ("ld", "vdd", "src", "vss"),
    "m4": ("vb3", "src", "vss", "vss"),
}

# net names that the extraction keeps, by core node
EXTRACTED_NETS = {
    "rfin": "rfin", "xinput_g": "g", "ls": "ls", "x": "x", "xcascode_g2": "g2",
    "vb2": "vb2", "ld": "ld", "xbuffer_src": "src", "rfout": "rfout", "vb3": "vb3",
    "xmirror_m4gate": "m4gate", "vdd": "vdd", "vss": "vss", "vss_out": "vss_out",
}


@dataclass
class Mos:
    """Small-signal view of one MOS at its operating point (PSP operating-point names)."""
    gm: float
    gmb: float
    gds: float
    cgg: float
    cgs: float
    cgd: float
    cdg: float
    cdd: float
    cds: float
    csg: float
    csd: float
    css: float
    cgsol: float
    cgdol: float
    cjs: float
    cjd: float
    rg: float
    sid: float


@dataclass
class Series:
    """Drain current about the bias in u = (gate, drain, source) voltages over the bulk.

    i(u) = gradient . u + sum K2[i, j] u_i u_j + sum K3[i, j, k] u_i u_j u_k,
    with K2 and K3 symmetric.
    """
    gradient: np.ndarray
    quadratic: np.ndarray
    cubic: np.ndarray

    @classmethod
    def from_monomials(cls, coefficients):
        """From {(p, q, r): c} of the monomials u_g^p u_d^q u_s^r, degrees 1 to 3."""
        gradient = np.zeros(3)
        quadratic = np.zeros((3, 3))
        cubic = np.zeros((3, 3, 3))
        for powers, value in coefficients.items():
            indices = tuple(axis for axis, power in enumerate(powers) for _ in range(power))
            orders = set(permutations(indices))
            target = {1: gradient, 2: quadratic, 3: cubic}.get(len(indices))
            if target is None:
                continue
            for order in orders:
                target[order] += value / len(orders)
        return cls(gradient, quadratic, cubic)


@dataclass
class Coil:
    inductance: float
    q: float
    series: float = None

    @property
    def resistance(self):
        # series loss fixed at its 2.14 GHz value unless the board gives it, as in the coil subcircuit
        if self.series is not None:
            return self.series
        return 2 * math.pi * CENTRE_HZ * self.inductance / self.q

    def impedance(self, frequency):
        return self.resistance + 2j * math.pi * frequency * self.inductance


@dataclass
class Board:
    """The board, the package and the pad ring's passives around the core.

    elements holds (name, kind, a, b, value) with kind R, L or C on board nets,
    couplings (first, second, k) by inductor name, core each lna_core port's
    board net, pad_devices the pad ring's other instance lines, and parameters
    the values of the board's .param names that the elements were taken at.
    """
    elements: list
    couplings: list
    core: dict
    pad_devices: list = field(default_factory=list)
    coils: dict = field(default_factory=dict)
    parameters: dict = field(default_factory=dict)
    load_resistance: float = 50.0
    load_capacitance: float = 0.2e-12

    def nets(self):
        """Every board net that carries an element or a core port the model stamps on."""
        named = {net for _, _, a, b, _ in self.elements for net in (a, b)} | {SOURCE, LOAD}
        named |= {net for port, net in self.core.items() if port in STAMPED_PORTS}
        return sorted(named - set(BOARD_GROUND))

    def element(self, name):
        for item in self.elements:
            if item[0] == name:
                return item
        raise KeyError(name)


@dataclass
class Admittance:
    """A block's admittance matrix among the nodes nets, taken at frequency, held as G and C."""
    nets: tuple
    admittance: np.ndarray
    frequency: float

    def stamp(self, circuit):
        # conductance held, susceptance scaled as a capacitance
        scaled = self.admittance.real + 1j * self.admittance.imag * circuit.frequency / self.frequency
        for row, a in enumerate(self.nets):
            for column, b in enumerate(self.nets):
                i, j = circuit.index(a), circuit.index(b)
                if i is not None and j is not None:
                    circuit.y[i, j] += scaled[row, column]


@dataclass
class Decap:
    """The core's supply decoupling as a series R and C, its plates between the core nets a and b."""
    a: str
    b: str
    capacitance: float
    resistance: float


@dataclass
class Cubic:
    """y = a1 x + a2 x^2 + a3 x^3 at the tone, x the source EMF."""
    a1: float
    a2: float
    a3: float

    def iip3_emf(self):
        if self.a3 == 0:
            raise ValueError("a3 is zero: no third-order intercept")
        return math.sqrt(4 / 3 * abs(self.a1 / self.a3))

    def iip3_dbm(self, source_resistance=Z0):
        # available power of an EMF of peak amplitude A is A^2 / (8 R)
        emf = self.iip3_emf()
        return 10 * math.log10(emf ** 2 / (8 * source_resistance) / 1e-3)


@dataclass
class Intermodulation:
    """Output phasors for 1 V of EMF a tone.

    parts holds, by device, what that device's own third-order current leaves
    at the output, so the product is their sum.
    """
    fundamental: complex
    harmonic: complex
    parts: dict

    @property
    def product(self):
        return sum(self.parts.values(), 0j)

    def cubic(self):
        # signs: a3 against a1 is negative where the products compress the tone
        sign = np.sign((self.product / self.fundamental).real)
        return Cubic(abs(self.fundamental), 2 * abs(self.harmonic), 4 / 3 * abs(self.product) * sign)

    def shares(self):
        """Each device's part projected on the whole product, so that the shares add up to 1.

        A device whose part runs against the others' gets a negative share.
        """
        whole = self.product
        if whole == 0:
            raise ValueError("no third-order product to share")
        return {name: (part * np.conj(whole)).real / abs(whole) ** 2 for name, part in self.parts.items()}


class Circuit:
    """Node admittance matrix at one frequency; None and the ground names are AC ground.

    aliases renames nodes before they are looked up, so that a block can be
    stamped in its own port names (see view).
    """

    def __init__(self, nodes, frequency, ground=(), aliases=None):
        self.nodes = tuple(nodes)
        self.frequency = frequency
        self.omega = 2 * math.pi * frequency
        self.ground = frozenset(ground)
        self.aliases = dict(aliases or {})
        self.y = np.zeros((len(self.nodes), len(self.nodes)), complex)

    def view(self, aliases):
        """The same matrix seen through other names."""
        other = Circuit.__new__(Circuit)
        other.__dict__.update(self.__dict__)
        other.aliases = dict(aliases)
        return other

    def index(self, name):
        name = self.aliases.get(name, name)
        if name is None or name in self.ground:
            return None
        return self.nodes.index(name)

    def branch(self, a, b, admittance):
        i, j = self.index(a), self.index(b)
        if i is not None:
            self.y[i, i] += admittance
        if j is not None:
            self.y[j, j] += admittance
        if i is not None and j is not None:
            self.y[i, j] -= admittance
            self.y[j, i] -= admittance

    def capacitor(self, a, b, capacitance, resistance=0.0):
        admittance = 1j * self.omega * capacitance
        self.branch(a, b, admittance / (1 + admittance * resistance))

    def inductors(self, branches, inductance):
        """Inductors (a, b) with the inductance matrix given, mutual terms included."""
        admittance = np.linalg.inv(1j * self.omega * np.asarray(inductance))
        ends = [(self.index(a), self.index(b)) for a, b in branches]
        for row, (a, b) in enumerate(ends):
            for column, (c, d) in enumerate(ends):
                value = admittance[row, column]
                for i, sign_i in ((a, 1), (b, -1)):
                    for j, sign_j in ((c, 1), (d, -1)):
                        if i is not None and j is not None:
                            self.y[i, j] += sign_i * sign_j * value

    def mos(self, device, gate, drain, source, bulk=None):
        # charge matrix (cxy = -dQx/dVy), with the bulk's row and column closing each sum to zero
        terminals = [self.index(gate), self.index(drain), self.index(source), self.index(bulk)]
        charge = np.zeros((4, 4))
        charge[:3, :3] = [
            [device.cgg, -device.cgd, -device.cgs],
            [-device.cdg, device.cdd, -device.cds],
            [-device.csg, -device.csd, device.css],
        ]
        charge[:3, 3] = -charge[:3, :3].sum(axis=1)
        charge[3] = -charge[:3].sum(axis=0)
        conduction = np.zeros((4, 4))
        conduction[1] = [device.gm, device.gds, -(device.gm + device.gds + device.gmb), device.gmb]
        conduction[2] = -conduction[1]
        block = conduction + 1j * self.omega * charge
        for row, i in enumerate(terminals):
            for column, j in enumerate(terminals):
                if i is not None and j is not None:
                    self.y[i, j] += block[row, column]
        self.capacitor(gate, source, device.cgsol)
        self.capacitor(gate, drain, device.cgdol)
        self.capacitor(source, bulk, device.cjs)
        self.capacitor(drain, bulk, device.cjd)

    def solve(self, currents):
        """Node voltages for currents (node: amperes into it)."""
        drive = np.zeros(len(self.nodes), complex)
        for name, value in currents.items():
            index = self.index(name)
            if index is not None:
                drive[index] += value
        return np.linalg.solve(self.y, drive)

    def voltage(self, solution, name):
        index = self.index(name)
        return 0j if index is None else solution[index]

    def solve_held(self, held):
        """Node voltages with the nodes in held forced to their values."""
        fixed = [self.index(name) for name in held]
        free = [k for k in range(len(self.nodes)) if k not in fixed]
        voltage = np.zeros(len(self.nodes), complex)
        for name, value in held.items():
            voltage[self.index(name)] = value
        rhs = -self.y[np.ix_(free, fixed)] @ voltage[fixed]
        voltage[free] = np.linalg.solve(self.y[np.ix_(free, free)], rhs)
        return dict(zip(self.nodes, voltage))

    def held(self, held):
        """Current that each held node's source drives into the circuit."""
        voltage = self.solve_held(held)
        vector = np.array([voltage[name] for name in self.nodes])
        current = self.y @ vector
        return {name: current[self.index(name)] for name in held}


@dataclass
class Lna:
    board: Board
    m1: Mos
    m2: Mos
    m3: Mos
    m4: Mos
    cin: float
    cin_r: float
    rb: float
    cb: float
    cb_r: float
    rg: float
    ct: float
    ct_r: float
    rt: float
    cout: float
    cout_r: float
    vb3_filter_c: float
    vb3_filter_r: float
    vb3_hold_c: float
    temperature: float
    parasitics: list = field(default_factory=list)
    pad_ring: Admittance = None
    # the reference and the mirror across the die's supply
    supply: Admittance = None
    decap: Decap = None
    # drain-current series by device name; a device without one is linear
    series: dict = field(default_factory=dict)

    def nodes(self):
        board = self.board.nets()
        clash = sorted(set(board) & set(CORE_NODES))
        if clash:
            raise ValueError(f"board nets {', '.join(clash)} share a name with a node inside the core")
        return tuple(board) + CORE_NODES

    # the board and the package

    def add_board(self, circuit, terminated=True):
        board = self.board
        inductors = [item for item in board.elements if item[1] == "L"]
        for name, kind, a, b, value in board.elements:
            if kind == "R":
                circuit.branch(a, b, 1 / value)
            elif kind == "C":
                circuit.capacitor(a, b, value)
        if inductors:
            position = {item[0]: k for k, item in enumerate(inductors)}
            matrix = np.diag([item[4] for item in inductors])
            for first, second, coupling in board.couplings:
                i, j = position[first], position[second]
                matrix[i, j] = matrix[j, i] = coupling * math.sqrt(matrix[i, i] * matrix[j, j])
            circuit.inductors([(item[2], item[3]) for item in inductors], matrix)
        if self.pad_ring is not None:
            self.pad_ring.stamp(circuit)
        if terminated:
            circuit.branch(SOURCE, None, 1 / Z0)
            self.add_load(circuit)

    def add_load(self, circuit):
        board = self.board
        circuit.branch(LOAD, None, 1 / board.load_resistance)
        circuit.capacitor(LOAD, None, board.load_capacitance)

    # the core, block by block, in the core's own names

    def add_input(self, circuit):
        circuit.capacitor("rfin", "g", self.cin, self.cin_r)
        circuit.branch("g", "vss", 1 / self.rb)
        circuit.branch("g", "g1", 1 / self.m1.rg)
        circuit.mos(self.m1, *TERMINALS["m1"])

    def add_cascode(self, circuit):
        circuit.branch("g2", "g2i", 1 / self.m2.rg)
        circuit.mos(self.m2, *TERMINALS["m2"])
        circuit.branch("g2", "vb2", 1 / self.rg)
        circuit.capacitor("vb2", "vss", self.cb, self.cb_r)
        circuit.capacitor("ld", "vdd", self.ct, self.ct_r)
        circuit.branch("ld", "vdd", 1 / self.rt)

    def add_buffer(self, circuit):
        circuit.mos(self.m3, *TERMINALS["m3"])
        circuit.mos(self.m4, *TERMINALS["m4"])
        circuit.capacitor("src", "rfout", self.cout, self.cout_r)

    def add_vb3_filter(self, circuit):
        # M4's gate line is only as quiet as the mirror's filter, which is its
        # own plate and then the filter resistor to the loop's hold capacitor
        circuit.capacitor("vb3", "vss", self.vb3_filter_c)
        circuit.branch("vb3", "m4gate", 1 / self.vb3_filter_r)
        circuit.capacitor("m4gate", "vss", self.vb3_hold_c)

    def circuit(self, frequency, terminated=True):
        """The whole RF path at frequency, looked up in the core's names and the board's."""
        board = Circuit(self.nodes(), frequency, ground=BOARD_GROUND)
        self.add_board(board, terminated)
        core = board.view(self.board.core)
        self.add_input(core)
        self.add_cascode(core)
        self.add_buffer(core)
        self.add_vb3_filter(core)
        if self.supply is not None:
            self.supply.stamp(core)
        if self.decap is not None:
            core.capacitor(self.decap.a, self.decap.b, self.decap.capacitance, self.decap.resistance)
        for a, b, capacitance in self.parasitics:
            core.capacitor(a, b, capacitance)
        return core

    def response(self, frequency):
        """The circuit and its node voltages for a 1 V source EMF behind 50 ohm."""
        circuit = self.circuit(frequency)
        return circuit, circuit.solve({SOURCE: 1 / Z0})

    def s21(self, frequency):
        circuit, solution = self.response(frequency)
        return 2 * circuit.voltage(solution, LOAD)

    def s11(self, frequency):
        circuit, solution = self.response(frequency)
        return 2 * circuit.voltage(solution, SOURCE) - 1

    # each block alone, as its own AC run holds it

    def input_block(self, frequency=CENTRE_HZ):
        """Current into x for 1 V at rfin, with ls and x held."""
        circuit = Circuit(("rfin", "g", "g1", "ls", "x"), frequency, ground=("vss", "vdd"))
        self.add_input(circuit)
        return circuit.held({"rfin": 1.0, "ls": 0.0, "x": 0.0})["x"]

    def cascode_block(self, tank, frequency=CENTRE_HZ):
        """LD voltage for 1 A drawn from x, with the coil tank from LD to the supply."""
        circuit = Circuit(("x", "g2", "g2i", "vb2", "ld"), frequency, ground=("vss", "vdd"))
        self.add_cascode(circuit)
        circuit.branch("ld", None, 1 / tank.impedance(frequency))
        return circuit.voltage(circuit.solve({"x": -1.0}), "ld")

    def buffer_block(self, pad, frequency=CENTRE_HZ):
        """Output voltage for 1 V at LD, into a pad of capacitance pad and the load."""
        circuit = Circuit(("ld", "src", "rfout", "vb3"), frequency, ground=("vss", "vdd"), aliases={LOAD: "rfout"})
        self.add_buffer(circuit)
        circuit.capacitor("rfout", None, pad)
        self.add_load(circuit)
        return circuit.solve_held({"ld": 1.0, "vb3": 0.0})["rfout"]

    # noise

    def noise_sources(self, frequency):
        """(from, to, PSD in A^2/Hz) of each uncorrelated source, and the correlated MOS pairs."""
        kt4 = 4 * BOLTZMANN * (self.temperature + KELVIN)
        omega = 2 * math.pi * frequency
        single = [(a, b, kt4 / value) for _, kind, a, b, value in self.board.elements if kind == "R"]
        single.append(("g", "vss", kt4 / self.rb))
        single.append(("g", "g1", kt4 / self.m1.rg))
        single.append(("g2", "g2i", kt4 / self.m2.rg))
        single.append(("g2", "vb2", kt4 / self.rg))
        single.append(("ld", "vdd", kt4 / self.rt))
        single.append(("src", "vss", self.m4.sid))
        single.append(("vb3", "m4gate", kt4 / self.vb3_filter_r))
        if self.decap is not None:
            # series loss as its Norton current across the whole branch
            impedance = self.decap.resistance + 1 / (1j * omega * self.decap.capacitance)
            single.append((self.decap.a, self.decap.b, kt4 * self.decap.resistance / abs(impedance) ** 2))

        correlated = []
        for name, device in (("m1", self.m1), ("m2", self.m2), ("m3", self.m3)):
            gate, drain, source, _ = TERMINALS[name]
            # 4 k T delta w^2 Cgs^2 / (5 gm), with delta = GATE_NOISE_RATIO gamma and sid = 4 k T gamma gm
            cgs = device.cgs + device.cgsol
            gate_psd = GATE_NOISE_RATIO * device.sid * (omega * cgs / device.gm) ** 2 / 5
            correlated.append(((drain, source, device.sid), (gate, source, gate_psd)))
        return single, correlated

    def noise_factor(self, frequency):
        single, correlated = self.noise_sources(frequency)
        return network_noise_factor(self.circuit(frequency), single, correlated, SOURCE, LOAD, Z0)

    def nf_db(self, frequency):
        return 10 * math.log10(self.noise_factor(frequency))

    # nonlinearity

    def products(self, first, second):
        """Intermodulation of first and second for 1 V of EMF a tone."""
        devices = {name: (TERMINALS[name], series) for name, series in self.series.items()}
        return intermodulation(self.circuit, devices, {SOURCE: 1 / Z0}, LOAD, first, second)

    def intermodulation(self, tones=TONES_HZ):
        """Intermodulation on the side (2 f1 - f2 or 2 f2 - f1) that sets the lower intercept."""
        lower, upper = sorted(tones)
        sides = [self.products(first, second) for first, second in ((lower, upper), (upper, lower))]
        return min(sides, key=lambda side: side.cubic().iip3_emf())

    def intercept(self, tones=TONES_HZ):
        """The chain's a1, a2, a3 against the source EMF, from the worse of the two third-order products."""
        return self.intermodulation(tones).cubic()

    def network(self, frequencies):
        """The board two-port between in and out, 50 ohm ports, the next stage's 0.2 pF left out."""
        s = np.zeros((len(frequencies), 2, 2), complex)
        for k, frequency in enumerate(frequencies):
            circuit = self.circuit(frequency, terminated=False)
            ports = [circuit.index(SOURCE), circuit.index(LOAD)]
            inner = [n for n in range(len(circuit.nodes)) if n not in ports]
            y = circuit.y
            # the inner nodes folded into the ports
            reduced = y[np.ix_(ports, ports)] - y[np.ix_(ports, inner)] @ np.linalg.solve(
                y[np.ix_(inner, inner)], y[np.ix_(inner, ports)])
            s[k] = skrf.network.y2s(reduced[np.newaxis], z0=Z0)[0]
        return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=Z0,
                            name="tsuga_lna_model")


def intermodulation(circuit_at, devices, drive, output, first, second):
    """Intermodulation of first and second, for drive at each of the two tones.

    circuit_at(frequency) gives the linear circuit, devices maps a name to its
    (gate, drain, source, bulk) nodes and its Series, and drive holds the
    currents into nodes at each tone. This is the usual nonlinear-current
    method: each device's second-order current is sent through the whole
    network at 2 first and at first - second, and the voltages it leaves there
    mix with the tones again in every device. The third-order current of each
    device then goes through the network on its own, so the product at
    2 first - second comes out as one part a device.
    """
    def controls(circuit, solution):
        result = {}
        for name, (terminals, _) in devices.items():
            gate, drain, source, bulk = (circuit.voltage(solution, node) for node in terminals)
            result[name] = np.array([gate - bulk, drain - bulk, source - bulk])
        return result

    def driven(frequency, currents):
        # each current runs into its device's drain and out of its source
        injected = {}
        for name, current in currents.items():
            _, drain, source, _ = devices[name][0]
            injected[drain] = injected.get(drain, 0) - current
            injected[source] = injected.get(source, 0) + current
        circuit = circuit_at(frequency)
        return circuit, circuit.solve(injected)

    circuit = circuit_at(first)
    solution = circuit.solve(drive)
    tone_a = controls(circuit, solution)
    fundamental = circuit.voltage(solution, output)
    circuit = circuit_at(second)
    tone_b = {name: np.conj(u) for name, u in controls(circuit, circuit.solve(drive)).items()}

    sum_current, beat_current = {}, {}
    for name, (_, series) in devices.items():
        sum_current[name] = 0.5 * tone_a[name] @ series.quadratic @ tone_a[name]
        beat_current[name] = tone_a[name] @ series.quadratic @ tone_b[name]
    circuit, solution = driven(2 * first, sum_current)
    harmonic = circuit.voltage(solution, output)
    at_sum = controls(circuit, solution)
    at_beat = controls(*driven(first - second, beat_current))

    # each device's third-order current alone, through the whole network
    parts = {}
    for name, (_, series) in devices.items():
        a, b = tone_a[name], tone_b[name]
        third = (0.75 * np.einsum("ijk,i,j,k", series.cubic, a, a, b)
                 + a @ series.quadratic @ at_beat[name] + b @ series.quadratic @ at_sum[name])
        circuit, solution = driven(2 * first - second, {name: third})
        parts[name] = circuit.voltage(solution, output)
    return Intermodulation(fundamental, harmonic, parts)


def polynomial_series(voltages, current, centre, degree=5):
    """Series of current about centre, from a least-squares polynomial of total degree.

    voltages holds one column per terminal (gate, drain, source over the bulk);
    a column that never moves gives no terms.
    """
    voltages = np.asarray(voltages, float)
    current = np.asarray(current, float)
    centre = np.asarray(centre, float)
    moving = [axis for axis in range(3) if np.ptp(voltages[:, axis]) > 0]
    if not moving:
        raise ValueError("no terminal voltage moves in the sweep")
    scale = np.array([np.ptp(voltages[:, axis]) / 2 if axis in moving else 1.0 for axis in range(3)])
    shifted = (voltages - centre) / scale
    powers = [p for p in np.ndindex(degree + 1, degree + 1, degree + 1)
              if sum(p) <= degree and all(p[axis] == 0 for axis in range(3) if axis not in moving)]
    if len(current) < 2 * len(powers):
        raise ValueError(f"{len(current)} points are too few for {len(powers)} terms")
    basis = np.column_stack([np.prod(shifted ** np.array(p), axis=1) for p in powers])
    fitted, *_ = np.linalg.lstsq(basis, current, rcond=None)
    coefficients = {p: value / np.prod(scale ** np.array(p)) for p, value in zip(powers, fitted) if 1 <= sum(p) <= 3}
    return Series.from_monomials(coefficients)


def network_noise_factor(circuit, single, correlated, source, output, source_resistance):
    """Noise factor with the source resistance at 290 K.

    circuit holds the source's own conductance at node source. single lists
    (from, to, PSD) of uncorrelated noise currents, correlated lists MOS
    pairs ((drain source PSD), (gate source PSD)) with the gate noise
    leading the drain noise by GATE_DRAIN_CORRELATION.
    """
    z = np.linalg.inv(circuit.y)
    out = circuit.index(output)

    def transfer(a, b):
        # output voltage for 1 A flowing from node a to node b through the source
        value = 0j
        i, j = circuit.index(a), circuit.index(b)
        if j is not None:
            value += z[out, j]
        if i is not None:
            value -= z[out, i]
        return value

    total = sum(abs(transfer(a, b)) ** 2 * psd for a, b, psd in single)
    for (drain, drain_to, drain_psd), (gate, gate_to, gate_psd) in correlated:
        hd, hg = transfer(drain, drain_to), transfer(gate, gate_to)
        cross = GATE_DRAIN_CORRELATION * math.sqrt(drain_psd * gate_psd)
        total += abs(hd) ** 2 * drain_psd + abs(hg) ** 2 * gate_psd + 2 * (hg * np.conj(hd) * cross).real
    reference = abs(transfer(None, source)) ** 2 * 4 * BOLTZMANN * T0 / source_resistance
    if reference == 0:
        raise ValueError("no path from the source to the output")
    return 1 + total / reference
