import math
import shutil
import subprocess
import sys

import numpy as np
import pytest
import skrf

from tsuga_lna.spicedata import MeasurementError
from tsuga_lna.touchstone import Z0, fit_noise, two_port

TWO_PORTS = ("series", "shunt", "attenuator", "amplifier", "amplifier_coil")


@pytest.fixture(scope="module")
def runs(run_case, tmp_path_factory):
    return {name: run_case(f"twoport_{name}.sp", tmp_path_factory.mktemp(name)) for name in TWO_PORTS}


def at(frequency, values, hz=2.14e9):
    return values[np.flatnonzero(np.isclose(frequency, hz))[0]]


def db(value):
    return 10 * math.log10(value)


def test_series_resistor(runs):
    frequency, s, fmin, gamma_opt, rn, f_50 = two_port(runs["series"])
    assert np.allclose(s[:, 1, 0], 100 / 120) and np.allclose(s[:, 0, 1], 100 / 120)
    assert np.allclose(s[:, 0, 0], 20 / 120)
    assert np.allclose(fmin, 1, atol=1e-5)
    assert np.allclose(rn, 20, rtol=1e-4)
    assert np.allclose(f_50, 1 + 20 / 50, rtol=1e-5)
    # the larger the source resistance, the less 20 ohm adds: the optimum is an open
    assert np.allclose(gamma_opt, 1, atol=1e-4)


def test_shunt_resistor(runs):
    frequency, s, fmin, gamma_opt, rn, f_50 = two_port(runs["shunt"])
    assert np.allclose(s[:, 1, 0], 0.8) and np.allclose(s[:, 0, 0], -0.2)
    assert np.allclose(fmin, 1, atol=1e-4)
    assert np.allclose(rn, 0, atol=1e-5)
    assert np.allclose(f_50, 1.5, rtol=1e-5)
    assert np.allclose(gamma_opt, -1)


def test_matched_attenuator_reads_its_loss(runs):
    frequency, s, fmin, gamma_opt, rn, f_50 = two_port(runs["attenuator"])
    assert np.allclose(20 * np.log10(np.abs(s[:, 1, 0])), -10, atol=1e-3)
    assert np.all(np.abs(s[:, 0, 0]) < 1e-3)
    assert np.allclose(10 * np.log10(f_50), 10, atol=1e-3)
    assert np.allclose(10 * np.log10(fmin), 10, atol=1e-3)
    assert np.all(np.abs(gamma_opt) < 1e-3)


def test_unilateral_amplifier_keeps_forward_and_reverse_apart(runs):
    frequency, s, fmin, gamma_opt, rn, f_50 = two_port(runs["amplifier"])
    assert np.allclose(s[:, 1, 0], -2.5)
    assert np.allclose(s[:, 0, 1], 0, atol=1e-9)
    assert np.allclose(s[:, 1, 1], 0, atol=1e-9)

    # F = 1 + (0.02 + 2 |Ys + 0.02|^2) / Gs, with Gopt = sqrt(0.0104) S
    gopt = math.sqrt(0.0104)
    assert np.allclose(rn, 2.0, rtol=1e-4)
    assert np.allclose(fmin, 1 + 4 * gopt + 0.08, rtol=1e-5)
    assert np.allclose(gamma_opt, (1 - Z0 * gopt) / (1 + Z0 * gopt), atol=1e-5)
    assert np.allclose(f_50, 2.16, rtol=1e-5)


def test_series_coil_turns_gamma_opt_clockwise(runs):
    # 50 ohm of series reactance moves Zopt from 9.806 ohm to 9.806 - j50 ohm
    frequency, _, fmin, gamma_opt, _, _ = two_port(runs["amplifier_coil"])
    zopt = 1 / math.sqrt(0.0104) - 50j
    expected = (zopt - Z0) / (zopt + Z0)
    assert abs(at(frequency, gamma_opt) - expected) < 1e-3
    assert math.degrees(np.angle(at(frequency, gamma_opt))) == pytest.approx(-88.90, abs=0.05)
    assert db(at(frequency, fmin)) == pytest.approx(1.7258, abs=1e-3)


@pytest.mark.parametrize("angle", [60.0, -60.0])
def test_fit_recovers_gamma_opt_of_either_sign(angle):
    fmin, rn = 1.5, 20.0
    gamma = 0.4 * np.exp(1j * np.radians(angle))
    yopt = (1 - gamma) / (1 + gamma) / Z0
    omega = 2 * math.pi * 2.14e9
    zsource = np.array([50, 15, 150, 50 + 3e-9j * omega, 20 + 15e-9j * omega, 150 + 30e-9j * omega])
    ysource = 1 / zsource
    factor = fmin + rn / ysource.real * np.abs(ysource - yopt) ** 2
    got_fmin, got_gamma, got_rn, got_f50 = fit_noise(factor, ysource)
    assert got_fmin == pytest.approx(fmin, rel=1e-9)
    assert abs(got_gamma - gamma) < 1e-9
    assert got_rn == pytest.approx(rn, rel=1e-9)
    assert got_f50 == pytest.approx(factor[0], rel=1e-9)


def test_noise_runs_that_disagree_fail():
    omega = 2 * math.pi * 2.14e9
    ysource = 1 / np.array([50, 15, 150, 50 + 3e-9j * omega, 20 + 15e-9j * omega])
    factor = 1.5 + 20 / ysource.real * np.abs(ysource - 0.02) ** 2
    factor[2] *= 1.01
    with pytest.raises(MeasurementError, match="do not fit one linear two-port"):
        fit_noise(factor, ysource)


def copy_run(source, destination):
    shutil.copytree(source, destination)
    return destination


def test_swapped_ports_fail(runs, tmp_path):
    folder = copy_run(runs["amplifier"], tmp_path / "run")
    for sweep in ("wide", "band"):
        (folder / f"forward_{sweep}.dat").rename(folder / "spare.dat")
        (folder / f"reverse_{sweep}.dat").rename(folder / f"forward_{sweep}.dat")
        (folder / "spare.dat").rename(folder / f"reverse_{sweep}.dat")
    with pytest.raises(MeasurementError, match="swapped or mislabelled"):
        two_port(folder)


def test_missing_noise_run_fails(runs, tmp_path):
    folder = copy_run(runs["attenuator"], tmp_path / "run")
    for number in (2, 3):
        (folder / f"noise_band_{number}.dat").unlink()
    with pytest.raises(MeasurementError, match="4 noise runs of the band sweep"):
        two_port(folder)


def test_gap_in_noise_runs_fails(runs, tmp_path):
    folder = copy_run(runs["attenuator"], tmp_path / "run")
    (folder / "noise_wide_3.dat").unlink()
    with pytest.raises(MeasurementError, match="numbered \\[1, 2, 4, 5, 6\\], one is missing"):
        two_port(folder)


def test_garbled_noise_file_fails(runs, tmp_path):
    folder = copy_run(runs["attenuator"], tmp_path / "run")
    path = folder / "noise_wide_4.dat"
    lines = path.read_text().splitlines()
    lines[5] = lines[5][:30] + " ##"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="noise_wide_4.dat:6: cannot read"):
        two_port(folder)


def test_noise_file_without_source_impedance_fails(runs, tmp_path):
    folder = copy_run(runs["attenuator"], tmp_path / "run")
    path = folder / "noise_band_1.dat"
    lines = [" ".join(line.split()[:3]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="no vector zsource"):
        two_port(folder)


def run_main(folder, out):
    return subprocess.run([sys.executable, "-m", "tsuga_lna.touchstone", str(folder), "--out", str(out)],
                          capture_output=True, text=True)


def test_file_reads_back_through_scikit_rf(runs, tmp_path):
    out = tmp_path / "amplifier_coil.s2p"
    result = run_main(runs["amplifier_coil"], out)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["nfmin_2p14_db"]) == pytest.approx(1.7258, abs=1e-3)
    assert float(figures["gamma_opt_2p14_deg"]) == pytest.approx(-88.90, abs=0.05)

    network = skrf.Network(str(out))
    frequency, s, fmin, gamma_opt, rn, f_50 = two_port(runs["amplifier_coil"])
    assert np.allclose(network.f, frequency, rtol=1e-6)
    assert np.allclose(network.s, s, atol=1e-6)
    assert network.noisy
    assert np.allclose(network.nfmin_db, 10 * np.log10(fmin), atol=1e-4)
    assert np.allclose(network.rn, rn, rtol=1e-4)
    assert np.allclose(network.g_opt, gamma_opt, atol=1e-4)
    assert np.allclose(network.nf(Z0), f_50, rtol=1e-4)


def test_ideal_short_optimum_is_refused_by_the_writer(runs, tmp_path):
    result = run_main(runs["shunt"], tmp_path / "shunt.s2p")
    assert result.returncode != 0
    assert "noise block" in result.stderr
    assert not (tmp_path / "shunt.s2p").exists()


def test_command_fails_on_missing_folder(tmp_path):
    result = run_main(tmp_path / "nothing", tmp_path / "x.s2p")
    assert result.returncode != 0
    assert "no such run folder" in result.stderr
    assert " = " not in result.stdout
