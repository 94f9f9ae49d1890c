"""Behavioural model of tsuga-lna: nodal equations of the RF path on its board."""
import math
from dataclasses import dataclass, field

import numpy as np
import skrf

from tsuga_lna.nf import BOLTZMANN, T0

KELVIN = 273.15
Z0 = 50.0
CENTRE_HZ = 2.14e9

# van der Ziel's long-channel values: gate noise twice the drain's gamma,
# correlation 0.395j between gate and drain noise
GATE_NOISE_RATIO = 2.0
GATE_DRAIN_CORRELATION = 0.395j

# nodes of the RF path; the supply, vss and the bias lines are AC ground
NODES = ("in", "rfin", "g", "g1", "ls", "x", "g2", "g2i", "vb2", "ld", "src", "out", "vb3", "m4gate")

# net names that the extraction keeps, by model node
EXTRACTED_NETS = {
    "rfin": "rfin", "xinput_g": "g", "ls": "ls", "x": "x", "xcascode_g2": "g2",
    "vb2": "vb2", "ld": "ld", "xbuffer_src": "src", "rfout": "out", "vb3": "vb3",
    "xmirror_m4gate": "m4gate",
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
class Coil:
    inductance: float
    q: float

    @property
    def resistance(self):
        # series loss fixed at its 2.14 GHz value, as on the board model
        return 2 * math.pi * CENTRE_HZ * self.inductance / self.q

    def impedance(self, frequency):
        return self.resistance + 2j * math.pi * frequency * self.inductance


@dataclass
class Board:
    lg: Coil
    ls: Coil
    ld: Coil
    pad_in: float
    pad_out: float
    load_resistance: float = 50.0
    load_capacitance: float = 0.2e-12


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


class Circuit:
    """Node admittance matrix at one frequency; None is AC ground."""

    def __init__(self, nodes, frequency):
        self.nodes = tuple(nodes)
        self.frequency = frequency
        self.omega = 2 * math.pi * frequency
        self.y = np.zeros((len(self.nodes), len(self.nodes)), complex)

    def index(self, name):
        return None if name is None else self.nodes.index(name)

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

    def mos(self, device, gate, drain, source):
        # charge matrix (cxy = -dQx/dVy), bulk on ground
        terminals = [self.index(gate), self.index(drain), self.index(source)]
        charge = np.array([
            [device.cgg, -device.cgd, -device.cgs],
            [-device.cdg, device.cdd, -device.cds],
            [-device.csg, -device.csd, device.css],
        ])
        conduction = np.zeros((3, 3))
        conduction[1] = [device.gm, device.gds, -(device.gm + device.gds + device.gmb)]
        conduction[2] = -conduction[1]
        block = conduction + 1j * self.omega * charge
        for row, i in enumerate(terminals):
            for column, j in enumerate(terminals):
                if i is not None and j is not None:
                    self.y[i, j] += block[row, column]
        self.capacitor(gate, source, device.cgsol)
        self.capacitor(gate, drain, device.cgdol)
        self.capacitor(source, None, device.cjs)
        self.capacitor(drain, None, device.cjd)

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

    # the RF path, block by block

    def add_board(self, circuit, terminated=True):
        board = self.board
        circuit.branch("in", "rfin", 1 / board.lg.impedance(circuit.frequency))
        circuit.capacitor("rfin", None, board.pad_in)
        circuit.branch("ls", None, 1 / board.ls.impedance(circuit.frequency))
        circuit.branch("ld", None, 1 / board.ld.impedance(circuit.frequency))
        circuit.capacitor("out", None, board.pad_out)
        if terminated:
            circuit.branch("in", None, 1 / Z0)
            self.add_load(circuit)

    def add_load(self, circuit):
        board = self.board
        circuit.branch("out", None, 1 / board.load_resistance)
        circuit.capacitor("out", None, board.load_capacitance)

    def add_input(self, circuit):
        circuit.capacitor("rfin", "g", self.cin, self.cin_r)
        circuit.branch("g", None, 1 / self.rb)
        circuit.branch("g", "g1", 1 / self.m1.rg)
        circuit.mos(self.m1, "g1", "x", "ls")

    def add_cascode(self, circuit):
        circuit.branch("g2", "g2i", 1 / self.m2.rg)
        circuit.mos(self.m2, "g2i", "ld", "x")
        circuit.branch("g2", "vb2", 1 / self.rg)
        circuit.capacitor("vb2", None, self.cb, self.cb_r)
        circuit.capacitor("ld", None, self.ct, self.ct_r)
        circuit.branch("ld", None, 1 / self.rt)

    def add_buffer(self, circuit):
        circuit.mos(self.m3, "ld", None, "src")
        circuit.mos(self.m4, "vb3", "src", None)
        circuit.capacitor("src", "out", self.cout, self.cout_r)

    def add_vb3_filter(self, circuit):
        # M4's gate line is only as quiet as the mirror's filter: its own plate,
        # then the filter resistor to the loop's hold capacitor
        circuit.capacitor("vb3", None, self.vb3_filter_c)
        circuit.branch("vb3", "m4gate", 1 / self.vb3_filter_r)
        circuit.capacitor("m4gate", None, self.vb3_hold_c)

    def circuit(self, frequency, terminated=True):
        circuit = Circuit(NODES, frequency)
        self.add_board(circuit, terminated)
        self.add_input(circuit)
        self.add_cascode(circuit)
        self.add_buffer(circuit)
        self.add_vb3_filter(circuit)
        for a, b, capacitance in self.parasitics:
            circuit.capacitor(a, b, capacitance)
        return circuit

    def matrix(self, frequency):
        return self.circuit(frequency).y

    def response(self, frequency):
        """Node voltages for a 1 V source EMF behind 50 ohm."""
        drive = np.zeros(len(NODES), complex)
        drive[NODES.index("in")] = 1 / Z0
        return np.linalg.solve(self.matrix(frequency), drive)

    def s21(self, frequency):
        return 2 * self.response(frequency)[NODES.index("out")]

    def s11(self, frequency):
        return 2 * self.response(frequency)[NODES.index("in")] - 1

    # each block alone, as its own AC run holds it

    def input_block(self, frequency=CENTRE_HZ):
        """Current into x for 1 V at rfin, with ls and x held."""
        circuit = Circuit(("rfin", "g", "g1", "ls", "x"), frequency)
        self.add_input(circuit)
        return circuit.held({"rfin": 1.0, "ls": 0.0, "x": 0.0})["x"]

    def cascode_block(self, frequency=CENTRE_HZ):
        """LD voltage for 1 A drawn from x, with Ld to the supply."""
        circuit = Circuit(("x", "g2", "g2i", "vb2", "ld"), frequency)
        self.add_cascode(circuit)
        circuit.branch("ld", None, 1 / self.board.ld.impedance(frequency))
        drive = np.zeros(len(circuit.nodes), complex)
        drive[circuit.index("x")] = -1.0
        return np.linalg.solve(circuit.y, drive)[circuit.index("ld")]

    def buffer_block(self, frequency=CENTRE_HZ):
        """Output voltage for 1 V at LD, into the pad and the load."""
        circuit = Circuit(("ld", "src", "out", "vb3"), frequency)
        self.add_buffer(circuit)
        circuit.capacitor("out", None, self.board.pad_out)
        self.add_load(circuit)
        return circuit.solve_held({"ld": 1.0, "vb3": 0.0})["out"]

    # noise

    def noise_sources(self, frequency):
        """(from, to, PSD in A^2/Hz) of each uncorrelated source, and the correlated MOS pairs."""
        kt4 = 4 * BOLTZMANN * (self.temperature + KELVIN)
        board = self.board
        omega = 2 * math.pi * frequency
        single = []

        def coil(a, b, coil_model):
            # series loss as its Norton current across the whole coil
            z = coil_model.impedance(frequency)
            single.append((a, b, kt4 * coil_model.resistance / abs(z) ** 2))

        coil("in", "rfin", board.lg)
        coil("ls", None, board.ls)
        coil("ld", None, board.ld)
        single.append(("g", None, kt4 / self.rb))
        single.append(("g", "g1", kt4 / self.m1.rg))
        single.append(("g2", "g2i", kt4 / self.m2.rg))
        single.append(("g2", "vb2", kt4 / self.rg))
        single.append(("ld", None, kt4 / self.rt))
        single.append(("src", None, self.m4.sid))
        single.append(("vb3", "m4gate", kt4 / self.vb3_filter_r))

        correlated = []
        for device, gate, drain, source in ((self.m1, "g1", "x", "ls"),
                                             (self.m2, "g2i", "ld", "x"),
                                             (self.m3, "ld", None, "src")):
            # 4 k T delta w^2 Cgs^2 / (5 gm), with delta = GATE_NOISE_RATIO gamma and sid = 4 k T gamma gm
            cgs = device.cgs + device.cgsol
            gate_psd = GATE_NOISE_RATIO * device.sid * (omega * cgs / device.gm) ** 2 / 5
            correlated.append(((drain, source, device.sid), (gate, source, gate_psd)))
        return single, correlated

    def noise_factor(self, frequency):
        single, correlated = self.noise_sources(frequency)
        return network_noise_factor(self.matrix(frequency), NODES, single, correlated, "in", "out", Z0)

    def nf_db(self, frequency):
        return 10 * math.log10(self.noise_factor(frequency))

    def injected(self, frequency, a, b):
        """Node voltages for 1 A flowing from node a to node b through a source between them."""
        drive = np.zeros(len(NODES), complex)
        drive[NODES.index(a)] -= 1
        drive[NODES.index(b)] += 1
        return np.linalg.solve(self.matrix(frequency), drive)

    def intercept(self, input_series, follower_series, frequency=CENTRE_HZ, spacing=1e6):
        """The chain's a1, a2, a3 referred to the source EMF, from two tones spacing apart.

        M1's drain current and the follower carry the power series, and the
        network carries everything else. M1's second-order current is sent
        through the network at 2f and at the spacing, and its gate and LD
        responses mix again with the tones. That keeps the degeneration's
        feedback on M1's own distortion, and the follower's product of
        LD's tone with LD's second harmonic.
        """
        g1, g2, g3 = input_series
        c1, c2, c3 = follower_series
        gate, ld, out = NODES.index("g1"), NODES.index("ls"), NODES.index("out")
        tank = NODES.index("ld")

        def gate_voltage(v):
            return v[gate] - v[ld]

        tone = self.response(frequency)
        vgs, vld = gate_voltage(tone), tone[tank]
        stage = tone[out] / vld

        # second order: at 2f and at the spacing
        second = self.injected(2 * frequency, "x", "ls")
        beat = self.injected(spacing, "x", "ls")
        current_2f = 0.5 * g2 * vgs ** 2
        current_beat = g2 * vgs * np.conj(vgs)
        vgs_2f, vld_2f = gate_voltage(second) * current_2f, second[tank] * current_2f
        vgs_beat, vld_beat = gate_voltage(beat) * current_beat, beat[tank] * current_beat

        # third order at 2 f1 - f2
        current_3 = 0.75 * g3 * vgs ** 2 * np.conj(vgs) + g2 * (vgs_2f * np.conj(vgs) + vgs_beat * vgs)
        vld_3 = self.injected(frequency, "x", "ls")[tank] * current_3
        out_3 = stage * (vld_3 + c2 / c1 * (vld_2f * np.conj(vld) + vld_beat * vld)
                         + 0.75 * c3 / c1 * vld ** 2 * np.conj(vld))
        out_2f = second[out] * current_2f + stage * 0.5 * c2 / c1 * vld ** 2

        # signs: a3 against a1 is negative where the products compress the tone
        a1 = abs(tone[out])
        a3 = 4 / 3 * abs(out_3) * np.sign((out_3 / tone[out]).real)
        a2 = 2 * abs(out_2f)
        return Cubic(a1, a2, a3)

    def network(self, frequencies):
        """The board two-port between in and out, 50 ohm ports, the next stage's 0.2 pF left out."""
        s = np.zeros((len(frequencies), 2, 2), complex)
        ports = [NODES.index("in"), NODES.index("out")]
        inner = [k for k in range(len(NODES)) if k not in ports]
        for k, frequency in enumerate(frequencies):
            y = self.circuit(frequency, terminated=False).y
            # the inner nodes folded into the ports
            reduced = y[np.ix_(ports, ports)] - y[np.ix_(ports, inner)] @ np.linalg.solve(
                y[np.ix_(inner, inner)], y[np.ix_(inner, ports)])
            s[k] = skrf.network.y2s(reduced[np.newaxis], z0=Z0)[0]
        return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=Z0,
                            name="tsuga_lna_model")


# nonlinearity

def cubic_fit(x, y, order=3):
    """Power-series coefficients c1..c3 of y(x) about x = 0, y(0) removed."""
    x = np.asarray(x, float)
    y = np.asarray(y, float)
    if len(x) < order + 3:
        raise ValueError(f"{len(x)} points are too few for a cubic fit")
    coefficients = np.polynomial.polynomial.polyfit(x, y - np.interp(0.0, x, y), order + 2)
    return coefficients[1:4]


def describing_fit(amplitude, fundamental):
    """c1 and c3 from the fundamental's amplitude: |Y1| = c1 A + 3/4 c3 A^3."""
    amplitude = np.asarray(amplitude, float)
    fundamental = np.asarray(fundamental, float)
    if len(amplitude) < 3:
        raise ValueError("a describing fit needs three drive levels or more")
    basis = np.column_stack([amplitude, 0.75 * amplitude ** 3])
    (c1, c3), *_ = np.linalg.lstsq(basis, fundamental, rcond=None)
    return c1, c3


def network_noise_factor(y, nodes, single, correlated, source, output, source_resistance):
    """Noise factor with the source resistance at 290 K.

    y holds the source's own conductance at node source. single lists
    (from, to, PSD) of uncorrelated noise currents, correlated lists MOS
    pairs ((drain source PSD), (gate source PSD)) with the gate noise
    leading the drain noise by GATE_DRAIN_CORRELATION.
    """
    z = np.linalg.inv(y)
    out = nodes.index(output)

    def transfer(a, b):
        # output voltage for 1 A flowing from node a to node b through the source
        value = 0j
        if b is not None:
            value += z[out, nodes.index(b)]
        if a is not None:
            value -= z[out, nodes.index(a)]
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
