import math
import subprocess
import sys

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from tsuga_lna.compress import dbm_to_emf
from tsuga_lna.gain_sweep import input_p1db, read_sweep
from tsuga_lna.spicedata import MeasurementError

TONE = 2.14e9
POWERS = (-40, -30, -25, -22, -20, -18, -16, -14, -12, -10, -8, -5)
GAIN_DB = 13.0
SATURATION = 0.25


def limiter(emf):
    """Output of a tanh limiter with 13 dB of small-signal gain, saturating at 0.25 V."""
    return SATURATION * np.tanh(10 ** (GAIN_DB / 20) * emf / 2 / SATURATION)


def write_step(path, dbm, shape=limiter, stop=120e-9):
    time = np.arange(0, stop, 10e-12)
    out = shape(dbm_to_emf(dbm) * np.sin(2 * math.pi * TONE * time + 0.4))
    with open(path, "w") as handle:
        handle.write(" time            v(out)          drive_dbm\n")
        for t, v in zip(time, out):
            handle.write(f" {t:.8e} {v:.8e} {dbm:.8e}\n")


def write_sweep(folder, powers=POWERS, shape=limiter):
    # files numbered against the power order, so that only drive_dbm can sort them
    for number, dbm in enumerate(reversed(powers), start=1):
        write_step(folder / f"tone_{number:02d}.dat", dbm, shape)


def limiter_p1db():
    """Input power of 1 dB compression of the limiter, from its fundamental by quadrature."""
    def fundamental(x):
        return 2 / math.pi * quad(lambda theta: math.tanh(x * math.sin(theta)) * math.sin(theta), 0, math.pi)[0]

    x = brentq(lambda x: fundamental(x) / x - 10 ** (-1 / 20), 0.1, 3)
    emf = 2 * x * SATURATION / 10 ** (GAIN_DB / 20)
    return 10 * math.log10((emf / 2) ** 2 / 2 / 50 / 1e-3)


def test_limiter_p1db_is_known():
    # tanh loses 1 dB at 0.713 of its knee, and the knee is at -15.04 dBm here
    assert limiter_p1db() == pytest.approx(-15.04 + 20 * math.log10(0.7127), abs=0.01)


def test_tanh_limiter_p1db(tmp_path):
    write_sweep(tmp_path)
    power, gain, settle = read_sweep(tmp_path)
    assert list(power) == sorted(POWERS)
    assert gain[0] == pytest.approx(GAIN_DB, abs=0.01)
    assert np.all(np.abs(settle) < 1e-3)
    assert input_p1db(power, gain) == pytest.approx(limiter_p1db(), abs=0.1)


def test_command_prints_gains_and_p1db(tmp_path):
    write_sweep(tmp_path)
    result = subprocess.run([sys.executable, "-m", "tsuga_lna.gain_sweep", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}
    assert figures["gain_m40dbm_db"] == pytest.approx(GAIN_DB, abs=0.01)
    assert figures["gain_m5dbm_db"] < GAIN_DB - 5
    assert figures["input_p1db_dbm"] == pytest.approx(limiter_p1db(), abs=0.1)
    assert figures["output_p1db_dbm"] == pytest.approx(figures["input_p1db_dbm"] + GAIN_DB - 1, abs=0.02)


def test_sweep_that_never_compresses_fails(tmp_path):
    write_sweep(tmp_path, shape=lambda emf: 10 ** (GAIN_DB / 20) * emf / 2)
    power, gain, _ = read_sweep(tmp_path)
    with pytest.raises(MeasurementError, match="ends at -5 dBm with 0.00 dB of compression"):
        input_p1db(power, gain)
    result = subprocess.run([sys.executable, "-m", "tsuga_lna.gain_sweep", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "short of 1 dB" in result.stderr
    assert "input_p1db_dbm" not in result.stdout


@pytest.mark.parametrize("gains, expected", [
    # expansion first: compression counts from the lowest power, not from the peak
    ([13.0, 13.4, 12.5, 11.5], -12.5),
    ([13.0, 12.6, 11.8, 10.0], -16.25),
])
def test_first_crossing_interpolated(gains, expected):
    power = np.array([-30.0, -20.0, -15.0, -10.0])
    assert input_p1db(power, np.array(gains)) == pytest.approx(expected, abs=1e-9)


def test_unsettled_step_fails(tmp_path):
    write_sweep(tmp_path, powers=(-40, -30, -20))

    # gain that climbs 0.5 dB over the window
    def creeping(emf):
        time = np.arange(len(emf)) * 10e-12
        return 10 ** ((GAIN_DB + 0.5 * time / 120e-9) / 20) * emf / 2

    write_step(tmp_path / "tone_09.dat", -10, creeping)
    with pytest.raises(MeasurementError, match="at -10 dBm still moves"):
        read_sweep(tmp_path)


def test_drive_column_missing_fails(tmp_path):
    write_sweep(tmp_path, powers=(-40, -30, -20))
    path = tmp_path / "tone_01.dat"
    lines = [" ".join(line.split()[:2]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="no vector drive_dbm"):
        read_sweep(tmp_path)


def test_garbled_file_fails(tmp_path):
    write_sweep(tmp_path, powers=(-40, -30, -20))
    path = tmp_path / "tone_02.dat"
    lines = path.read_text().splitlines()
    lines[100] = " 9.90000000e-10 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="tone_02.dat:101: cannot read"):
        read_sweep(tmp_path)


def test_empty_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tsuga_lna.gain_sweep", str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "0 tone files" in result.stderr
