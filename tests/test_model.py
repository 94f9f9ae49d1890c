import math

import numpy as np
import pytest

from tsuga_lna import model_bench
from tsuga_lna.model import (BOLTZMANN, T0, Board, Circuit, Coil, Cubic, Lna, Mos, cubic_fit, describing_fit,
                             network_noise_factor)
from tsuga_lna.spicedata import MeasurementError
from tsuga_lna.tone import TONE_HZ, phasor

OMEGA = 2 * math.pi * TONE_HZ


def plain_mos(gm=0.0, cgs=0.0, gds=0.0, sid=1e-24):
    """A MOS with only gm, Cgs and gds."""
    return Mos(gm=gm, gmb=0.0, gds=gds, cgg=cgs, cgs=cgs, cgd=0.0, cdg=0.0, cdd=0.0, cds=0.0,
               csg=cgs, csd=0.0, css=cgs, cgsol=0.0, cgdol=0.0, cjs=0.0, cjd=0.0, rg=1e-3, sid=sid)


def matched_lna(ls=0.7e-9, cgs=200e-15):
    """Lossless coils, M1 with Re(Zin) = gm Ls / Cgs = 50 ohm, Lg tuned to 2.14 GHz."""
    gm = 50 * cgs / ls
    lg = 1 / (OMEGA ** 2 * cgs) - ls
    board = Board(lg=Coil(lg, math.inf), ls=Coil(ls, math.inf), ld=Coil(4e-9, math.inf),
                  pad_in=0.0, pad_out=0.0)
    follower = plain_mos(gm=0.03, cgs=50e-15)
    return Lna(board=board, m1=plain_mos(gm=gm, cgs=cgs), m2=plain_mos(gm=0.04, cgs=50e-15), m3=follower,
               m4=plain_mos(gds=1e-3), cin=1e-9, cin_r=0.0, rb=1e12, cb=1e-9, cb_r=0.0, rg=1.0,
               ct=1e-12, ct_r=0.0, rt=100.0, cout=1e-9, cout_r=0.0, vb3_filter_c=1e-9, vb3_filter_r=1.0,
               vb3_hold_c=1e-9, temperature=27.0)


# match and gain

def test_lossless_match_reflects_below_40_db():
    lna = matched_lna()
    assert 20 * math.log10(abs(lna.s11(TONE_HZ))) < -40


def test_detuned_match_reflects():
    lna = matched_lna()
    lna.board.lg.inductance *= 1.3
    assert 20 * math.log10(abs(lna.s11(TONE_HZ))) > -15


def test_matched_input_gain_follows_q():
    # at resonance the gate-source voltage is Q = 1 / (2 w Cgs Rs) times the EMF
    lna = matched_lna()
    cgs = lna.m1.cgs
    response = lna.response(TONE_HZ)
    gate = response[3] - response[4]
    assert abs(gate) == pytest.approx(1 / (2 * OMEGA * cgs * 50), rel=1e-3)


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
    factor = network_noise_factor(circuit.y, circuit.nodes, single, [], "in", "out", 50)
    assert 10 * math.log10(factor) == pytest.approx(loss_db, abs=0.01)


def test_hot_attenuator_noise_follows_its_temperature():
    circuit, single = attenuator(10.0, 358.15)
    factor = network_noise_factor(circuit.y, circuit.nodes, single, [], "in", "out", 50)
    assert factor == pytest.approx(1 + 9 * 358.15 / T0, rel=1e-6)


def test_noise_taken_at_the_input_node_fails_on_no_path():
    circuit = Circuit(("in", "out"), TONE_HZ)
    circuit.branch("in", None, 1 / 50)
    circuit.branch("out", None, 1 / 50)
    with pytest.raises(ValueError):
        network_noise_factor(circuit.y, circuit.nodes, [("in", None, 1e-22)], [], "in", "out", 50)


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


def test_pure_cubic_tones_give_their_intercept_within_0p1_db():
    a1, a3 = 4.0, -30.0
    time = np.arange(0, 20e-9, 5e-12)
    swings = [0.01, 0.02, 0.04, 0.06, 0.08]
    fundamentals = []
    for swing in swings:
        x = swing * np.cos(2 * math.pi * TONE_HZ * time)
        y = a1 * x + a3 * x ** 3
        fundamentals.append(abs(phasor(time, y, 10e-9, 20e-9)))
    c1, c3 = describing_fit(swings, fundamentals)
    fitted = Cubic(c1, 0.0, c3).iip3_dbm()
    assert fitted == pytest.approx(Cubic(a1, 0.0, a3).iip3_dbm(), abs=0.1)
    assert c3 < 0


def test_cubic_fit_reads_a_polynomial_sweep():
    x = np.linspace(-0.06, 0.06, 61)
    g1, g2, g3 = 0.04, 0.1, -0.3
    y = 1e-3 + g1 * x + g2 * x ** 2 + g3 * x ** 3
    assert cubic_fit(x, y) == pytest.approx([g1, g2, g3], rel=1e-6)


def test_follower_alone_sets_the_chain_intercept():
    # with M1 linear the intercept is the follower's own, referred back to the EMF by LD's gain
    lna = matched_lna()
    c1, c3 = 0.5, -2.0
    cubic = lna.intercept((lna.m1.gm, 0.0, 0.0), (c1, 0.0, c3))
    ld = abs(lna.response(TONE_HZ)[9])
    assert cubic.iip3_emf() == pytest.approx(math.sqrt(4 / 3 * abs(c1 / c3)) / ld, rel=1e-6)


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


def test_missing_drive_run_fails(tmp_path):
    with pytest.raises(MeasurementError, match="no such output file"):
        model_bench.input_series(tmp_path, 0.6)


def test_garbled_drive_run_fails(tmp_path):
    (tmp_path / "input_drive.dat").write_text(" v-sweep id\n 0.60 2.1e-03\n 0.61 nan\n")
    with pytest.raises(MeasurementError):
        model_bench.input_series(tmp_path, 0.6)


def test_short_drive_run_fails(tmp_path):
    (tmp_path / "input_drive.dat").write_text(" v-sweep id\n 0.60 2.1e-03\n 0.61 2.5e-03\n")
    with pytest.raises(ValueError):
        model_bench.input_series(tmp_path, 0.6)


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
