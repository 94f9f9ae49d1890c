import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tsuga_lna.compress import dbm_to_emf
from tsuga_lna.spicedata import MeasurementError
from tsuga_lna.two_tone import im3_slopes, read_level, read_levels

CASES = Path(__file__).parent / "cases"
LOWER, UPPER = 2.13e9, 2.14e9
LEVELS = (-35.0, -30.0)
GAIN = 2.2
IIP3_DBM = -9.0


def cubic(time, emf, amplitude):
    """A memoryless cubic whose intercept, as available power, is IIP3_DBM."""
    b3 = -4 / 3 * GAIN / dbm_to_emf(IIP3_DBM) ** 2
    return GAIN * emf + b3 * emf ** 3


def cubic_lines(dbm):
    """The cubic's output fundamental and third-order product at one level, compression included."""
    amplitude = dbm_to_emf(dbm)
    b3 = -4 / 3 * GAIN / dbm_to_emf(IIP3_DBM) ** 2
    return GAIN * amplitude + 9 / 4 * b3 * amplitude ** 3, 3 / 4 * abs(b3) * amplitude ** 3


def cubic_reading(dbm):
    """What IIP3 = P + (P_fund - P_im3) / 2 gives for the cubic at one level."""
    fundamental, im3 = cubic_lines(dbm)
    return dbm + 10 * math.log10(fundamental / im3)


def products(lower_share, upper_share):
    """Linear gain with each product set on its own, lower_share and upper_share times the cubic's."""
    b3 = 4 / 3 * GAIN / dbm_to_emf(IIP3_DBM) ** 2

    def shape(time, emf, amplitude):
        im3 = 3 / 4 * b3 * amplitude ** 3
        return (GAIN * emf + lower_share * im3 * np.cos(2 * math.pi * (2 * LOWER - UPPER) * time)
                + upper_share * im3 * np.cos(2 * math.pi * (2 * UPPER - LOWER) * time + 0.3))
    return shape


def write_level(path, dbm, shape=cubic, tones=(LOWER, UPPER), stop=150e-9, step=5e-12, emf_dbm=None,
                second_dbm=None):
    time = np.arange(0, stop + step / 2, step)
    amplitude = dbm_to_emf(dbm if emf_dbm is None else emf_dbm)
    second = amplitude if second_dbm is None else dbm_to_emf(second_dbm)
    emf = amplitude * np.sin(2 * math.pi * tones[0] * time) + second * np.sin(2 * math.pi * tones[1] * time)
    out = shape(time, emf, amplitude)
    table = np.column_stack([time, out, emf, np.full_like(time, dbm), np.full_like(time, tones[0]),
                             np.full_like(time, tones[1])])
    np.savetxt(path, table, fmt="%.10e", header=" time v(out) v(emf) drive_dbm tone1 tone2", comments="")


def write_levels(folder, shape=cubic, tones=(LOWER, UPPER)):
    # files numbered against the drive order, so that only drive_dbm can sort them
    for number, dbm in enumerate(reversed(LEVELS), start=1):
        write_level(folder / f"level_{number}.dat", dbm, shape, tones)


def figures(folder):
    result = subprocess.run([sys.executable, "-m", "tsuga_lna.two_tone", str(folder)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return {key: float(value) for key, value in (line.split(" = ") for line in result.stdout.splitlines())}


# a cubic with a known intercept

@pytest.mark.parametrize("tones", [(LOWER, UPPER), (UPPER, LOWER)])
def test_cubic_gives_its_intercept_and_slope_3(tmp_path, tones):
    write_levels(tmp_path, tones=tones)
    levels = read_levels(tmp_path)
    assert [level.dbm for level in levels] == pytest.approx(sorted(LEVELS), abs=1e-3)
    for level in levels:
        lower, upper = level.iip3_dbm()
        assert lower == pytest.approx(cubic_reading(level.dbm), abs=0.005)
        assert upper == pytest.approx(lower, abs=0.005)
        fundamental, _ = cubic_lines(level.dbm)
        assert level.gain_db == pytest.approx(20 * math.log10(2 * fundamental / dbm_to_emf(level.dbm)), abs=0.005)
    # half the compression at -35 dBm, 0.05 dB, separates the reading from the intercept
    assert levels[0].iip3_dbm()[0] == pytest.approx(IIP3_DBM, abs=0.06)
    assert im3_slopes(levels) == pytest.approx((3.0, 3.0), abs=0.01)


def test_command_prints_each_level_and_the_slope(tmp_path):
    write_levels(tmp_path)
    values = figures(tmp_path)
    assert values["iip3_m35dbm_dbm"] == pytest.approx(cubic_reading(-35), abs=0.005)
    assert values["iip3_m30dbm_dbm"] == pytest.approx(cubic_reading(-30), abs=0.005)
    assert values["iip3_m30dbm_dbm"] < values["iip3_m35dbm_dbm"]
    assert values["im3_slope"] == pytest.approx(3.0, abs=0.01)


# the worse product sets the intercept

@pytest.mark.parametrize("tones", [(LOWER, UPPER), (UPPER, LOWER)])
@pytest.mark.parametrize("shares, worse_side", [((2.0, 1.0), 0), ((1.0, 2.0), 1)])
def test_the_larger_product_sets_the_intercept(tmp_path, tones, shares, worse_side):
    write_levels(tmp_path, shape=products(*shares), tones=tones)
    levels = read_levels(tmp_path)
    pair = levels[0].iip3_dbm()
    # a product twice as large costs 3 dB of intercept
    assert pair[1 - worse_side] - pair[worse_side] == pytest.approx(3.01, abs=0.01)
    assert pair[1 - worse_side] == pytest.approx(IIP3_DBM, abs=0.01)
    values = figures(tmp_path)
    assert values["iip3_m35dbm_dbm"] == pytest.approx(pair[worse_side], abs=1e-3)
    assert values["iip3_m35dbm_dbm"] == pytest.approx(IIP3_DBM - 3.01, abs=0.01)


# inputs that must fail

def test_one_level_fails(tmp_path):
    write_level(tmp_path / "level_1.dat", -35)
    with pytest.raises(MeasurementError, match="1 level files"):
        read_levels(tmp_path)


def test_missing_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tsuga_lna.two_tone", str(tmp_path / "absent")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such run folder" in result.stderr
    assert "iip3" not in result.stdout


def test_garbled_file_fails(tmp_path):
    write_level(tmp_path / "level_1.dat", -35)
    shutil.copy(CASES / "two_tone_garbled.dat", tmp_path / "level_2.dat")
    with pytest.raises(MeasurementError, match="level_2.dat:4: cannot read"):
        read_levels(tmp_path)


def test_missing_source_column_fails(tmp_path):
    path = tmp_path / "level_1.dat"
    write_level(path, -35)
    lines = [" ".join(line.split()[:2] + line.split()[3:]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="no vector v\\(emf\\)"):
        read_level(path)


def test_tones_off_the_grid_fail(tmp_path):
    path = tmp_path / "level_1.dat"
    write_level(path, -35, tones=(2.135e9, UPPER))
    with pytest.raises(MeasurementError, match="whole number of cycles"):
        read_level(path)


def test_drive_that_disagrees_with_the_source_fails(tmp_path):
    # an EMF twice too small is the usual slip between EMF and port voltage
    path = tmp_path / "level_1.dat"
    write_level(path, -35, emf_dbm=-35 - 20 * math.log10(2))
    with pytest.raises(MeasurementError, match="where -35 dBm was set"):
        read_level(path)


def test_unequal_tones_fail(tmp_path):
    path = tmp_path / "level_1.dat"
    write_level(path, -35, second_dbm=-36)
    with pytest.raises(MeasurementError, match="are not equal"):
        read_level(path)


def test_settling_products_fail(tmp_path):
    # products that start five times too large and settle with 30 ns, as a bias line might
    def settling(time, emf, amplitude):
        linear = GAIN * emf
        return linear + (products(1.0, 1.0)(time, emf, amplitude) - linear) * (1 + 4 * np.exp(-time / 30e-9))

    path = tmp_path / "level_1.dat"
    write_level(path, -35, settling)
    with pytest.raises(MeasurementError, match="run longer"):
        read_level(path)
