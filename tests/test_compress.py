import math

import numpy as np
import pytest

from tsuga_lna.compress import dbm_to_emf, gain_loss
from tsuga_lna.spicedata import MeasurementError

TONE = 2.14e9


def write_tone(path, emf, gain_db, phase=0.3):
    time = np.arange(0, 100e-9, 10e-12)
    out = emf / 2 * 10 ** (gain_db / 20) * np.sin(2 * math.pi * TONE * time + phase)
    with open(path, "w") as handle:
        handle.write(" time            v(out)\n")
        for t, v in zip(time, out):
            handle.write(f" {t:.8e} {v:.8e}\n")


@pytest.mark.parametrize("small_gain, large_gain, expected", [
    (13.0, 13.3, -0.3),
    (13.0, 12.0, 1.0),
    (12.0, 13.0, -1.0),
])
def test_signed_gain_loss(tmp_path, small_gain, large_gain, expected):
    write_tone(tmp_path / "small.dat", dbm_to_emf(-45), small_gain)
    write_tone(tmp_path / "large.dat", dbm_to_emf(-25), large_gain)
    small, large, loss = gain_loss(tmp_path / "small.dat", tmp_path / "large.dat", -45, -25)
    assert small == pytest.approx(small_gain, abs=0.01)
    assert large == pytest.approx(large_gain, abs=0.01)
    assert loss == pytest.approx(expected, abs=0.01)


def test_minus_25_dbm_is_17p8_mv_emf():
    assert dbm_to_emf(-25) == pytest.approx(2 * math.sqrt(2 * 50 * 10 ** -5.5), rel=1e-9)
    assert dbm_to_emf(-25) == pytest.approx(0.03557, rel=1e-3)


def test_missing_waveform_fails(tmp_path):
    write_tone(tmp_path / "small.dat", dbm_to_emf(-45), 13)
    with pytest.raises(MeasurementError, match="no such output file"):
        gain_loss(tmp_path / "small.dat", tmp_path / "large.dat", -45, -25)


def test_wrong_output_name_fails(tmp_path):
    write_tone(tmp_path / "small.dat", dbm_to_emf(-45), 13)
    write_tone(tmp_path / "large.dat", dbm_to_emf(-25), 13)
    with pytest.raises(MeasurementError, match="no vector v\\(rfout\\)"):
        gain_loss(tmp_path / "small.dat", tmp_path / "large.dat", -45, -25, output="v(rfout)")
