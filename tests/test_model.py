import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from tsuga_lna import model_bench
from tsuga_lna.model import (BOLTZMANN, T0, Board, Circuit, Cubic, Intermodulation, Lna, Mos, Series,
                             intermodulation, network_noise_factor, polynomial_series)
from tsuga_lna.spicedata import MeasurementError
from tsuga_lna.tone import TONE_HZ

OMEGA = 2 * math.pi * TONE_HZ
ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PORTS = ROOT / "fixture" / "ports.spice"
BOARD = CASES / "board_returns.spice"


def plain_mos(gm=0.0, cgs=0.0, gds=0.0, sid=1e-24):
    """A MOS with only gm, Cgs and gds."""
    return Mos(gm=gm, gmb=0.0, gds=gds, cgg=cgs, cgs=cgs, cgd=0.0, cdg=0.0, cdd=0.0, cds=0.0,
               csg=cgs, csd=0.0, css=cgs, cgsol=0.0, cgdol=0.0, cjs=0.0, cjd=0.0, rg=1e-3, sid=sid)


def plain_board(lg, ls, ld):
    """Lossless coils straight to the core, no package and no pads."""
    elements = [("lg", "L", "in", "rfin", lg), ("ls", "L", "ls", "0", ls), ("ld", "L", "vdd", "ld", ld)]
    core = {"rfin": "rfin", "ls": "ls", "ld": "ld", "rfout": "out", "en": "0", "vdd": "vdd", "vss": "0",
            "vss_out": "0"}
    return Board(elements=elements, couplings=[], core=core)


def matched_lna(ls=0.7e-9, cgs=200e-15):
    """Lossless coils, M1 with Re(Zin) = gm Ls / Cgs = 50 ohm, Lg tuned to 2.14 GHz."""
    gm = 50 * cgs / ls
    lg = 1 / (OMEGA ** 2 * cgs) - ls
    follower = plain_mos(gm=0.03, cgs=50e-15)
    return Lna(board=plain_board(lg, ls, 4e-9), m1=plain_mos(gm=gm, cgs=cgs), m2=plain_mos(gm=0.04, cgs=50e-15),
               m3=follower, m4=plain_mos(gds=1e-3), cin=1e-9, cin_r=0.0, rb=1e12, cb=1e-9, cb_r=0.0, rg=1.0,
               ct=1e-12, ct_r=0.0, rt=100.0, cout=1e-9, cout_r=0.0, vb3_filter_c=1e-9, vb3_filter_r=1.0,
               vb3_hold_c=1e-9, temperature=27.0)


def lg_element(lna):
    return next(item for item in lna.board.elements if item[0] == "lg")


# match and gain

def test_lossless_match_reflects_below_40_db():
    lna = matched_lna()
    assert 20 * math.log10(abs(lna.s11(TONE_HZ))) < -40


def test_detuned_match_reflects():
    lna = matched_lna()
    name, kind, a, b, value = lg_element(lna)
    lna.board.elements[0] = (name, kind, a, b, 1.3 * value)
    assert 20 * math.log10(abs(lna.s11(TONE_HZ))) > -15


def test_matched_input_gain_follows_q():
    # at resonance the gate-source voltage is Q = 1 / (2 w Cgs Rs) times the EMF
    lna = matched_lna()
    cgs = lna.m1.cgs
    circuit, solution = lna.response(TONE_HZ)
    gate = circuit.voltage(solution, "g1") - circuit.voltage(solution, "ls")
    assert abs(gate) == pytest.approx(1 / (2 * OMEGA * cgs * 50), rel=1e-3)


def test_mos_with_its_bulk_on_a_node_conserves_charge():
    rng = np.random.default_rng(3)
    values = dict(zip(("cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css", "cgsol", "cgdol", "cjs", "cjd"),
                      rng.uniform(1e-15, 1e-13, 13)))
    device = Mos(gm=0.04, gmb=0.006, gds=0.003, rg=1.0, sid=0.0, **values)
    circuit = Circuit(("g", "d", "s", "b"), TONE_HZ)
    circuit.mos(device, "g", "d", "s", "b")
    # the same voltage on every terminal drives nothing, and what flows in flows out
    assert np.abs(circuit.y @ np.ones(4)).max() < 1e-15
    assert np.abs(np.ones(4) @ circuit.y).max() < 1e-15
    grounded = Circuit(("g", "d", "s"), TONE_HZ)
    grounded.mos(device, "g", "d", "s")
    assert circuit.y[:3, :3] == pytest.approx(grounded.y, abs=1e-18)
    assert circuit.y[1, 3] == pytest.approx(device.gmb + 1j * OMEGA * (device.cdg - device.cdd + device.cds)
                                            - 1j * OMEGA * values["cjd"], abs=1e-12)


# noise

def attenuator(loss_db, temperature):
    """Matched pi attenuator between 50 ohm source and load; the resistors at temperature."""
    k = 10 ** (loss_db / 20)
    shunt = 50 * (k + 1) / (k - 1)
    series = 50 * (k ** 2 - 1) / (2 * k)
    circuit = Circuit(("in", "out"), TONE_HZ)
    circuit.branch("in", None, 1 / 50)
    circuit.branch("out", None, 1 / 50)
    circuit.branch("in", None, 1 / shunt)
    circuit.branch("in", "out", 1 / series)
    circuit.branch("out", None, 1 / shunt)
    kt4 = 4 * BOLTZMANN * temperature
    single = [("in", None, kt4 / shunt), ("in", "out", kt4 / series), ("out", None, kt4 / shunt)]
    return circuit, single


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_attenuator_noise_figure_equals_its_loss(loss_db):
    circuit, single = attenuator(loss_db, T0)
    factor = network_noise_factor(circuit, single, [], "in", "out", 50)
    assert 10 * math.log10(factor) == pytest.approx(loss_db, abs=0.01)


def test_hot_attenuator_noise_follows_its_temperature():
    circuit, single = attenuator(10.0, 358.15)
    factor = network_noise_factor(circuit, single, [], "in", "out", 50)
    assert factor == pytest.approx(1 + 9 * 358.15 / T0, rel=1e-6)


def test_noise_taken_at_the_input_node_fails_on_no_path():
    circuit = Circuit(("in", "out"), TONE_HZ)
    circuit.branch("in", None, 1 / 50)
    circuit.branch("out", None, 1 / 50)
    with pytest.raises(ValueError):
        network_noise_factor(circuit, [("in", None, 1e-22)], [], "in", "out", 50)


def test_model_noise_counts_the_source_once():
    # the circuit at 0 K with silent channels adds nothing, while the source stays at 290 K
    lna = matched_lna()
    lna.m1.sid = lna.m2.sid = lna.m3.sid = lna.m4.sid = 0.0
    lna.temperature = -273.15
    assert lna.nf_db(TONE_HZ) == pytest.approx(0.0, abs=0.01)


# nonlinearity

def test_cubic_intercept_of_a_known_series():
    cubic = Cubic(a1=10.0, a2=0.0, a3=-40.0)
    emf = math.sqrt(4 / 3 * 10 / 40)
    assert cubic.iip3_dbm() == pytest.approx(10 * math.log10(emf ** 2 / 400 / 1e-3), abs=1e-9)


def gate_source_series(g1, g2, g3):
    """i = g1 v + g2 v^2 + g3 v^3 in v = u_gate - u_source, as monomials of the three terminals."""
    return Series.from_monomials({
        (1, 0, 0): g1, (0, 0, 1): -g1,
        (2, 0, 0): g2, (1, 0, 1): -2 * g2, (0, 0, 2): g2,
        (3, 0, 0): g3, (2, 0, 1): -3 * g3, (1, 0, 2): 3 * g3, (0, 0, 3): -g3,
    })


def degenerated_stage(g1, g2, g3, degeneration, load):
    """A transconductor with its source through a resistor, gate held at 1 V a tone, drain into a load."""
    def circuit_at(frequency):
        circuit = Circuit(("in", "s", "out"), frequency)
        circuit.branch("in", None, 1e3)
        circuit.branch("s", None, 1 / degeneration)
        circuit.branch("out", None, 1 / load)
        circuit.mos(plain_mos(gm=g1), "in", "out", "s")
        return circuit
    devices = {"m": (("in", "out", "s", None), gate_source_series(g1, g2, g3))}
    return circuit_at, devices


@pytest.mark.parametrize("g2, g3", [(0.2, 0.0), (0.0, -0.5), (0.2, -0.5)])
@pytest.mark.parametrize("tones", [(2.13e9, 2.14e9), (2.14e9, 2.13e9)])
def test_degenerated_stage_has_the_textbook_products(g2, g3, tones):
    # i = a1 x + a2 x^2 + a3 x^3 with a1 = g1/(1 + g1 R), a2 = g2/(1 + g1 R)^3 and
    # a3 = (g3 (1 + g1 R) - 2 g2^2 R)/(1 + g1 R)^5, as the second order fed back makes a third
    g1, degeneration, load = 0.04, 20.0, 50.0
    loop = 1 + g1 * degeneration
    a1, a2, a3 = g1 / loop, g2 / loop ** 3, (g3 * loop - 2 * g2 ** 2 * degeneration) / loop ** 5
    circuit_at, devices = degenerated_stage(g1, g2, g3, degeneration, load)
    products = intermodulation(circuit_at, devices, {"in": 1e3}, "out", *tones)
    assert products.fundamental == pytest.approx(-load * a1, rel=1e-6)
    assert products.harmonic == pytest.approx(-load * a2 / 2, rel=1e-6)
    assert products.product == pytest.approx(-load * 0.75 * a3, rel=1e-6)


def parallel_stages(g3_first, g3_second):
    """Two transconductors side by side from a held gate into one load, each with its own cubic term."""
    def circuit_at(frequency):
        circuit = Circuit(("in", "out"), frequency)
        circuit.branch("in", None, 1e3)
        circuit.branch("out", None, 1 / 50)
        circuit.mos(plain_mos(gm=0.02), "in", "out", None)
        circuit.mos(plain_mos(gm=0.02), "in", "out", None)
        return circuit
    devices = {"first": (("in", "out", None, None), gate_source_series(0.02, 0.0, g3_first)),
               "second": (("in", "out", None, None), gate_source_series(0.02, 0.0, g3_second))}
    return intermodulation(circuit_at, devices, {"in": 1e3}, "out", 2.13e9, 2.14e9)


def test_im3_shares_follow_each_device_cubic_term():
    # without second order each part is -50 ohm * 0.75 g3 for 1 V a tone
    products = parallel_stages(-0.3, -0.1)
    assert products.parts["first"] == pytest.approx(-50 * 0.75 * -0.3, rel=1e-6)
    assert products.shares() == pytest.approx({"first": 0.75, "second": 0.25}, rel=1e-6)


def test_a_device_that_cancels_gets_a_negative_share():
    products = parallel_stages(-0.4, 0.2)
    assert products.shares() == pytest.approx({"first": 2.0, "second": -1.0}, rel=1e-6)
    assert sum(products.shares().values()) == pytest.approx(1.0, rel=1e-12)


def test_shares_project_each_part_on_the_whole_product():
    # the whole is 1 + 2j, which the part 2j lies mostly along and the part 1 less so
    products = Intermodulation(fundamental=1.0, harmonic=0.0, parts={"m1": 2j, "m3": 1 + 0j})
    assert products.product == 1 + 2j
    assert products.shares() == pytest.approx({"m1": 0.8, "m3": 0.2}, rel=1e-12)


def test_no_product_has_no_shares():
    products = Intermodulation(fundamental=1.0, harmonic=0.0, parts={"m1": 0j, "m3": 0j})
    with pytest.raises(ValueError, match="no third-order product"):
        products.shares()


def test_worse_side_sets_the_intercept_and_its_shares():
    # M3 alone is nonlinear, so it holds the whole product on either side
    lna = matched_lna()
    lna.series = {"m3": gate_source_series(0.03, 0.0, -0.2)}
    products = lna.intermodulation()
    assert products.shares() == pytest.approx({"m3": 1.0})
    assert lna.intercept().iip3_emf() == pytest.approx(products.cubic().iip3_emf())
    assert lna.intercept().iip3_emf() <= min(lna.products(2.13e9, 2.14e9).cubic().iip3_emf(),
                                             lna.products(2.14e9, 2.13e9).cubic().iip3_emf())


def test_polynomial_series_reads_every_term_in_its_place():
    rng = np.random.default_rng(1)
    centre = np.array([0.6, 0.3, 0.1])
    u = rng.uniform(-0.06, 0.06, size=(600, 3))
    g, d, s = u.T
    current = (1e-3 + 0.04 * g + 0.003 * d - 0.05 * s + 0.1 * g ** 2 - 0.02 * g * s + 0.15 * s ** 2 + 0.01 * g * d
               + 0.3 * g ** 3 - 0.07 * g ** 2 * s + 0.05 * g * d * s + 0.5 * g ** 4)
    series = polynomial_series(centre + u, current, centre)
    assert series.gradient == pytest.approx([0.04, 0.003, -0.05], rel=1e-6)
    assert series.quadratic[0, 0] == pytest.approx(0.1, rel=1e-6)
    assert series.quadratic[2, 2] == pytest.approx(0.15, rel=1e-6)
    assert series.quadratic[0, 2] == series.quadratic[2, 0] == pytest.approx(-0.01, rel=1e-6)
    assert series.quadratic[0, 1] == pytest.approx(0.005, rel=1e-6)
    assert series.cubic[0, 0, 0] == pytest.approx(0.3, rel=1e-6)
    assert series.cubic[0, 2, 0] == pytest.approx(-0.07 / 3, rel=1e-6)
    assert series.cubic[2, 1, 0] == pytest.approx(0.05 / 6, rel=1e-6)


def test_linear_model_has_no_intercept():
    lna = matched_lna()
    with pytest.raises(ValueError, match="no third-order intercept"):
        lna.intercept().iip3_dbm()


# reading the block runs

def test_printed_values_reads_names_and_numbers(tmp_path):
    log = tmp_path / "input.log"
    log.write_text("Circuit: x\nm1_gm = 3.7e-02\nm1_gds               = 3.0e-03\n")
    assert model_bench.printed_values(log) == {"m1_gm": 0.037, "m1_gds": 0.003}


def test_garbled_block_output_fails(tmp_path):
    log = tmp_path / "input.log"
    log.write_text("m1_gm = 3.7e-0x2\n")
    with pytest.raises(MeasurementError, match="m1_gm"):
        model_bench.printed_values(log)


def test_missing_block_value_fails():
    with pytest.raises(MeasurementError, match="m1_sid"):
        model_bench.need({"m1_gm": 0.04}, ("m1_gm", "m1_sid"), "input.sp")


def write_sweep(path, gate_slope=0.02):
    """M4's sweep: gate and drain about 0.55 V and 0.4 V, the source on the bulk."""
    gate, drain = np.meshgrid(np.linspace(-0.06, 0.06, 13), np.linspace(-0.1, 0.1, 17))
    gate, drain = gate.ravel(), drain.ravel()
    current = 2e-3 + gate_slope * gate + 1.5e-3 * drain + 0.04 * gate ** 2 - 0.02 * gate ** 3
    rows = np.column_stack([0.55 + gate, 0.4 + drain, 0 * gate, current])
    np.savetxt(path, rows, fmt="%.10e", header=" v(g4) v(xbuffer.src) source id", comments="")


def m4_operating_point(gm=0.02):
    return Mos(gm=gm, gmb=0.0, gds=1.5e-3, cgg=0, cgs=0, cgd=0, cdg=0, cdd=0, cds=0, csg=0, csd=0, css=0,
               cgsol=0, cgdol=0, cjs=0, cjd=0, rg=1, sid=0)


BIAS = {"bias_vb3": 0.55, "bias_src": 0.4}


def test_sweep_gives_the_device_series(tmp_path):
    write_sweep(tmp_path / "m4_sweep_1.dat")
    series = model_bench.device_series(tmp_path, "m4", BIAS, m4_operating_point())
    assert series.gradient == pytest.approx([0.02, 1.5e-3, 0.0], abs=1e-9)
    assert series.quadratic[0, 0] == pytest.approx(0.04, rel=1e-6)
    assert series.cubic[0, 0, 0] == pytest.approx(-0.02, rel=1e-6)


def test_sweep_that_misses_the_operating_point_fails(tmp_path):
    write_sweep(tmp_path / "m4_sweep_1.dat", gate_slope=0.018)
    with pytest.raises(MeasurementError, match="miss the operating point"):
        model_bench.device_series(tmp_path, "m4", BIAS, m4_operating_point())


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no sweep files of m4"):
        model_bench.device_series(tmp_path, "m4", BIAS, m4_operating_point())


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "m4_sweep_1.dat"
    write_sweep(path)
    lines = path.read_text().splitlines()
    lines[20] = lines[20].replace("e-0", "e-O", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="m4_sweep_1.dat:21: cannot read"):
        model_bench.device_series(tmp_path, "m4", BIAS, m4_operating_point())


# the package and the pad ring

def test_board_file_gives_its_package():
    # in the model's names the board's ground is 0, the die's vss vss_die and the probed pins in and out
    board = model_bench.read_board(BOARD, PORTS)
    assert board.parameters == {"lvss": pytest.approx(0.5e-9), "lvdd": pytest.approx(1e-9)}
    assert ("lbond_vss2", "L", "vss_die", "bond_vss2", pytest.approx(1e-9)) in board.elements
    assert ("lbond_out_gnd3", "L", "vss_out", "bond_out_gnd3", pytest.approx(1e-9)) in board.elements
    assert ("lbond_vdd", "L", "vdd_pin", "vdd_die", pytest.approx(1e-9)) in board.elements
    assert ("xls.r1", "R", "xls.mid", "0", 0.5) in board.elements
    assert ("cpad_in", "C", "rfin", "ls", pytest.approx(100e-15)) in board.elements
    assert ("cshield_in", "C", "ls", "vss_die", pytest.approx(240e-15)) in board.elements
    lg_loss = next(item[4] for item in board.elements if item[0] == "xlg.r1")
    assert lg_loss == pytest.approx(2 * math.pi * 2.14e9 * 12e-9 / 10, rel=1e-9)
    assert ("lbond_vss1", "lbond_vss3", 0.25) in board.couplings
    assert ("lbond_out_gnd1", "lbond_out_gnd2", 0.25) in board.couplings
    assert board.core == {"rfin": "rfin", "ls": "ls", "ld": "ld", "rfout": "rfout", "en": "en_pad",
                          "vdd": "vdd_die", "vss": "vss_die", "vss_out": "vss_out"}
    assert board.pad_devices == ["Xesd_in_up vdd_die rfin vss_die diodevdd_2kv"]
    assert model_bench.board_parameters(board)["pad_out_c"] == pytest.approx(120e-15)
    assert board.load_resistance == 50 and board.load_capacitance == pytest.approx(0.2e-12)


def test_board_parameters_can_be_overridden():
    board = model_bench.read_board(BOARD, PORTS, {"lvss": 0.25e-9, "lvdd": 2e-9})
    assert board.parameters == {"lvss": 0.25e-9, "lvdd": 2e-9}
    assert board.element("lbond_vss1")[4] == pytest.approx(0.5e-9)
    assert board.element("lbond_out_gnd2")[4] == pytest.approx(0.5e-9)
    assert board.element("lbond_vdd")[4] == pytest.approx(2e-9)
    # the parts that no parameter reaches stay
    assert board.element("ltrace")[4] == pytest.approx(2e-9)


def test_override_of_a_parameter_the_board_lacks_fails():
    with pytest.raises(MeasurementError, match="no parameter lvsss"):
        model_bench.read_board(BOARD, PORTS, {"lvsss": 1e-9})


@pytest.mark.parametrize("text, value", [
    ("0.5n", 0.5e-9),
    ("{2*lvss}", 1e-9),
    ("{lvss/2}", 0.25e-9),
    ("{-(lvss - 2n) * 2}", 3e-9),
    ("{1.5e-9 + lvss}", 2e-9),
    ("{2meg * 1p}", 2e-6),
])
def test_spice_values_and_expressions(text, value):
    assert model_bench.spice_value(text, {"lvss": 0.5e-9}, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    ("{2*lvdd}", "no parameter lvdd"),
    ("{2**lvss}", "cannot read the expression"),
    ("{2*}", "cannot read the expression"),
    ("{lvss/0}", "cannot read the expression"),
    ("{sqrt(lvss)}", "cannot read the expression"),
    ("2x", "cannot read the SPICE number"),
])
def test_expression_the_model_cannot_take_fails(text, message):
    with pytest.raises(MeasurementError, match=message):
        model_bench.spice_value(text, {"lvss": 0.5e-9}, "here")


def test_parameter_made_from_another_follows_its_override(tmp_path):
    board = tmp_path / "lna_board.spice"
    text = BOARD.read_text().replace(".param lvss=0.5n lvdd = 1n", ".param lvss=0.5n\n.param lvdd={2*lvss}")
    board.write_text(text)
    assert model_bench.read_board(board, PORTS).element("lbond_vdd")[4] == pytest.approx(1e-9)
    assert model_bench.read_board(board, PORTS, {"lvss": 1e-9}).element("lbond_vdd")[4] == pytest.approx(2e-9)


def impedance_to_ground(board, node, frequency=TONE_HZ):
    lna = matched_lna()
    lna.board = board
    nets = sorted({net for item in board.elements for net in item[2:4]} - {"0", "vdd"})
    circuit = Circuit(nets, frequency, ground=("0", "vdd"))
    lna.add_board(circuit, terminated=False)
    return circuit.voltage(circuit.solve({node: 1.0}), node)


def return_path(board, prefix):
    """The board's bonds of one ground return alone, with their couplings."""
    names = {f"lbond_{prefix}{k}" for k in (1, 2, 3)} | {f"rbond_{prefix}{k}" for k in (1, 2, 3)}
    return Board(elements=[item for item in board.elements if item[0] in names],
                 couplings=[item for item in board.couplings if item[0] in names], core={})


@pytest.mark.parametrize("lvss", [0.25e-9, 0.5e-9, 1e-9])
@pytest.mark.parametrize("prefix, die_net", [("vss", "vss_die"), ("out_gnd", "vss_out")])
def test_each_ground_return_is_lvss_and_fifty_milliohm(lvss, prefix, die_net):
    # three wires of 2 lvss coupled 0.25 to each other make 2 lvss (1 + 2 k) / 3 = lvss, and 0.15 ohm / 3
    board = model_bench.read_board(ROOT / "fixture" / "lna_board.spice", PORTS, {"lvss": lvss})
    impedance = impedance_to_ground(return_path(board, prefix), die_net)
    assert impedance == pytest.approx(0.05 + 1j * OMEGA * lvss, rel=1e-9)


def test_fixture_source_coil_is_0p7_nh_at_q_10():
    board = model_bench.read_board(ROOT / "fixture" / "lna_board.spice", PORTS)
    names = ("lbond_ls1", "lbond_ls2", "rbond_ls1", "rbond_ls2", "xls.l1", "xls.r1")
    path = Board(elements=[item for item in board.elements if item[0] in names],
                 couplings=[item for item in board.couplings if item[0] == "lbond_ls1"], core={})
    impedance = impedance_to_ground(path, "ls")
    assert impedance.imag / OMEGA == pytest.approx(0.7e-9, rel=1e-3)
    assert impedance.imag / impedance.real == pytest.approx(10, rel=1e-2)


@pytest.mark.parametrize("line, message", [
    ("Xcore rfin ls ld rfout en_pad vdd_die 0 vss_out lna_core", "no lna_core instance"),
    ("Kbond_vss14 Lbond_vss1 Lbond_vss4 0.25", "not both inductors"),
    ("Ebuffer out 0 rfout 0 2", "cannot read"),
    ("Xls ls board_gnd coil l=0.7n", "needs l and either q or r"),
    ("Eprobe_out out 0 out_pin board_gnd 1", "nothing on the board net out"),
    (".param", "cannot read"),
    (".include other.spice", "cannot read"),
    ("Lbond_vss4 0 bond_vss4 {2*lvsss}", "no parameter lvsss"),
])
def test_board_the_model_cannot_take_fails(tmp_path, line, message):
    text = BOARD.read_text()
    if line.startswith(("Xcore", "Eprobe")):
        text = text.replace(line + "\n", "")
    elif line.startswith("Xls"):
        text = text.replace("Xls ls board_gnd coil l=0.7n r=0.5", line)
    else:
        text += line + "\n"
    board = tmp_path / "lna_board.spice"
    board.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        model_bench.read_board(board, PORTS)


def test_board_with_the_core_of_seven_pins_fails():
    # the board from before vss_out
    with pytest.raises(MeasurementError, match="lna_core has 8 ports, the instance 7"):
        model_bench.read_board(CASES / "board_package.spice", PORTS)


def test_board_without_the_tank_coil_fails():
    board = model_bench.read_board(BOARD, PORTS)
    del board.coils["xld"]
    with pytest.raises(MeasurementError, match="xld"):
        model_bench.board_parameters(board)


def test_range_ends_move_only_the_ground_returns(tmp_path):
    shutil.copy(ROOT / "fixture" / "lna_board.spice", tmp_path / "lna_board.spice")
    shutil.copy(PORTS, tmp_path / "ports.spice")
    lna = matched_lna()
    lna.board = model_bench.read_board(tmp_path / "lna_board.spice", tmp_path / "ports.spice")
    ends = model_bench.range_ends(lna, tmp_path)
    assert list(ends) == ["0p25n", "1n"]
    assert ends["0p25n"].board.element("lbond_vss1")[4] == pytest.approx(0.5e-9)
    assert ends["1n"].board.element("lbond_out_gnd1")[4] == pytest.approx(2e-9)
    assert ends["1n"].board.element("lbond_vdd")[4] == pytest.approx(1e-9)
    assert lna.board.element("lbond_vss1")[4] == pytest.approx(1e-9)
    assert ends["1n"].m1 is lna.m1


def write_pad_runs(folder, matrix):
    nets = tuple(model_bench.PAD_SOURCES)
    names = [model_bench.PAD_SOURCES[net] for net in nets]
    header = " frequency" + "".join(f" i({name}) i({name})" for name in names)
    for column, net in enumerate(nets):
        values = "".join(f" {-matrix[row, column].real:.10e} {-matrix[row, column].imag:.10e}"
                         for row in range(len(nets)))
        (folder / f"pads_{model_bench.PAD_SOURCES[net]}.dat").write_text(f"{header}\n 2.14e9{values}\n")


def test_pad_ring_matrix_keeps_rows_and_columns(tmp_path):
    board = model_bench.read_board(BOARD, PORTS)
    rng = np.random.default_rng(2)
    matrix = rng.normal(size=(5, 5)) * 1e-6 + 1j * rng.normal(size=(5, 5)) * 1e-3
    write_pad_runs(tmp_path, matrix)
    ring = model_bench.pad_ring(tmp_path, board)
    assert ring.nets == tuple(model_bench.PAD_SOURCES)
    assert ring.admittance == pytest.approx(matrix, rel=1e-9)


def test_missing_pad_run_fails(tmp_path):
    board = model_bench.read_board(BOARD, PORTS)
    write_pad_runs(tmp_path, np.eye(5) * 1e-3j)
    (tmp_path / "pads_vvss.dat").unlink()
    with pytest.raises(MeasurementError, match="pads_vvss.dat: no such output file"):
        model_bench.pad_ring(tmp_path, board)


def test_pad_device_on_a_net_the_deck_does_not_hold_fails(tmp_path):
    board = model_bench.read_board(BOARD, PORTS)
    board.pad_devices.append("Xesd_ls vdd_die ls vss_die diodevss_2kv")
    with pytest.raises(MeasurementError, match="touches ls"):
        model_bench.pad_ring(tmp_path, board)


def write_decap_run(folder, impedance):
    frequency = np.array([2.11e9, 2.14e9, 2.17e9])
    z = impedance(2 * math.pi * frequency)
    rows = "".join(f" {f:.10e} 0 {v.real:.10e} {v.imag:.10e}\n" for f, v in zip(frequency, z))
    (folder / "decap.dat").write_text(" frequency frequency z z\n" + rows)


def test_decap_fit_gives_series_r_and_c(tmp_path):
    write_decap_run(tmp_path, lambda omega: 2.0 + 1 / (1j * omega * 20e-12))
    decap = model_bench.decap_fit(tmp_path, ("vdd", "vss"))
    assert (decap.a, decap.b) == ("vdd", "vss")
    assert decap.capacitance == pytest.approx(20e-12, rel=1e-9)
    assert decap.resistance == pytest.approx(2.0, rel=1e-9)


@pytest.mark.parametrize("impedance", [
    lambda omega: 1j * omega * 1e-9,
    # 20 pF with 0.3 nH of wiring is no longer a plain R and C across the band
    lambda omega: 2.0 + 1j * omega * 0.3e-9 + 1 / (1j * omega * 20e-12),
])
def test_decap_that_is_no_series_rc_fails(tmp_path, impedance):
    write_decap_run(tmp_path, impedance)
    with pytest.raises(MeasurementError, match="decap"):
        model_bench.decap_fit(tmp_path, ("vdd", "vss"))


def test_decap_instance_found_in_the_core(tmp_path):
    core = tmp_path / "lna_core.spice"
    core.write_text(".subckt lna_core rfin ls ld rfout en vdd vss vss_out\n"
                    "Xinput rfin vb1 ls x vss lna_input\n.ends lna_core\n")
    assert model_bench.core_decap(tmp_path) is None
    text = core.read_text()
    # the plates sit between the instance's first two nets and the strips' bodies on the third
    core.write_text(text.replace(".ends", "Xdecap vdd vss_out vss lna_decap\n.ends"))
    assert model_bench.core_decap(tmp_path) == ("vdd", "vss_out")
    core.write_text(text.replace(".ends", "Xdecap vdd vss vss lna_decap\n.ends"))
    assert model_bench.core_decap(tmp_path) == ("vdd", "vss")


def test_decap_instance_of_two_nets_fails(tmp_path):
    (tmp_path / "lna_core.spice").write_text(
        ".subckt lna_core rfin ls ld rfout en vdd vss vss_out\nXdecap vdd vss lna_decap\n.ends lna_core\n")
    with pytest.raises(MeasurementError, match="lna_decap takes three nets"):
        model_bench.core_decap(tmp_path)


def test_drawn_fingers_must_match_the_schematic():
    netlist = ("X1 x xinput_g ls vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0\n"
               "X2 ls xinput_g x vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0\n")
    drawn = model_bench.drawn_fingers(netlist)
    line = model_bench.as_drawn("XM1 x g ls vss sg13_lv_nmos w=4u l=0.13u ng=2", drawn)
    assert "m=2" in line and "ng=1" in line and "ad=3.8e-13" in line
    with pytest.raises(MeasurementError, match="2 fingers"):
        model_bench.as_drawn("XM1 x g ls vss sg13_lv_nmos w=6u l=0.13u ng=3", drawn)


def test_two_port_matches_the_terminated_model():
    lna = matched_lna()
    lna.board.load_capacitance = 0.0
    network = lna.network([2.0e9, TONE_HZ])
    assert network.s[1, 0, 0] == pytest.approx(lna.s11(TONE_HZ), abs=1e-9)
    assert network.s[1, 1, 0] == pytest.approx(lna.s21(TONE_HZ), abs=1e-9)
    # the cascode leaves almost nothing of the output at the input
    assert abs(network.s[1, 0, 1]) < 0.1 * abs(network.s[1, 1, 0])


def test_extraction_without_an_rf_net_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt lna_core rfin ls ld rfout en vdd vss\nCw0 rfin vss 1f\n.ends lna_core\n")
    with pytest.raises(MeasurementError, match="xinput_g"):
        model_bench.read_parasitics(netlist)


def test_supply_block_sits_between_the_die_supplies():
    ring = model_bench.supply_block({"supply_held_ua": 0.01, "supply_y_re": 2e-3, "supply_y_im": 5e-3})
    circuit = Circuit(("vdd", "vss"), TONE_HZ)
    ring.stamp(circuit)
    assert circuit.y == pytest.approx(np.array([[2e-3 + 5e-3j, -2e-3 - 5e-3j], [-2e-3 - 5e-3j, 2e-3 + 5e-3j]]))
    # at twice the frequency the susceptance doubles, as a capacitance's would
    circuit = Circuit(("vdd", "vss"), 2 * TONE_HZ)
    ring.stamp(circuit)
    assert circuit.y[0, 0] == pytest.approx(2e-3 + 10e-3j)


def test_supply_block_off_its_bias_fails():
    with pytest.raises(MeasurementError, match="carry 12 uA"):
        model_bench.supply_block({"supply_held_ua": 12.0, "supply_y_re": 2e-3, "supply_y_im": 5e-3})


def test_extraction_capacitors_go_where_their_nets_follow(tmp_path):
    netlist = tmp_path / "cells.spice"
    lines = [f"C{k} {net} vss 1f" for k, net in enumerate(model_bench.EXTRACTED_NETS) if net != "vss"]
    lines += ["Cw1 ld pbias 2f", "Cw2 vdd pbias 3f", "Cw3 vss xbias_nbias 4f", "Cw4 pbias xbias_nbias 5f",
              "Cw5 vdd vss 6f", "Cw6 vss_out pbias 7f", "Cw7 rfout vss_out 8f", "Cw8 vdd vss_out 9f"]
    netlist.write_text(".subckt lna_core rfin ls ld rfout en vdd vss vss_out\n" + "\n".join(lines)
                       + "\n.ends lna_core\n")
    parasitics = model_bench.read_parasitics(netlist)
    # an RF net's capacitor to a bias net goes to vss, and a supply's or a return's is left out
    assert ("ld", "vss", pytest.approx(2e-15)) in parasitics
    assert ("vdd", "vss", pytest.approx(6e-15)) in parasitics
    assert ("rfout", "vss_out", pytest.approx(8e-15)) in parasitics
    assert ("vdd", "vss_out", pytest.approx(9e-15)) in parasitics
    assert sum(value for _, _, value in parasitics) == pytest.approx(
        (len(model_bench.EXTRACTED_NETS) - 1 + 2 + 6 + 8 + 9) * 1e-15)
