import math
import shutil
import subprocess
import sys

import numpy as np
import pytest

from tsuga_lna.nf import band_table, noise_figure_db
from tsuga_lna.spicedata import MeasurementError
from conftest import CASES


def test_attenuator_reads_its_loss_at_290k(attenuator_runs):
    folder = attenuator_runs["290k"]
    _, nf = noise_figure_db(folder / "noise.dat", folder / "gain.dat")
    assert np.allclose(nf, 10.0, atol=0.05)


def test_attenuator_at_85c_reads_hot_loss(attenuator_runs):
    folder = attenuator_runs["358k"]
    _, nf = noise_figure_db(folder / "noise.dat", folder / "gain.dat")
    expected = 10 * math.log10(1 + (10 - 1) * 358.15 / 290)
    assert expected == pytest.approx(10.83, abs=0.005)
    assert np.allclose(nf, expected, atol=0.05)


def test_noise_taken_at_input_port_fails(attenuator_runs):
    folder = attenuator_runs["290k"]
    with pytest.raises(MeasurementError, match="port mismatch"):
        noise_figure_db(folder / "swapped.dat", folder / "gain.dat")


def test_missing_noise_file_fails(attenuator_runs, tmp_path):
    with pytest.raises(MeasurementError, match="no such output file"):
        noise_figure_db(tmp_path / "noise.dat", attenuator_runs["290k"] / "gain.dat")


def test_garbled_line_fails(attenuator_runs):
    with pytest.raises(MeasurementError, match="cannot read"):
        noise_figure_db(CASES / "noise_garbled.dat", attenuator_runs["290k"] / "gain.dat")


@pytest.mark.parametrize("worst", [0, 2])
def test_band_maximum_found_in_either_order(attenuator_runs, tmp_path, worst):
    folder = attenuator_runs["290k"]
    lines = (folder / "noise.dat").read_text().splitlines()
    fields = lines[1 + worst].split()
    fields[2] = f"{2 * float(fields[2]):.8e}"
    fields[1] = f"{2 * float(fields[1]):.8e}"
    lines[1 + worst] = " ".join(fields)
    (tmp_path / "noise.dat").write_text("\n".join(lines) + "\n")
    shutil.copy(folder / "gain.dat", tmp_path / "gain.dat")
    result = subprocess.run([sys.executable, "-m", "tsuga_lna.nf", str(tmp_path / "noise.dat"),
                             str(tmp_path / "gain.dat")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    # twice the noise voltage of a 10 dB pad: F = 1 + 4 (10 - 1)
    assert float(figures["nf_max_db"]) == pytest.approx(10 * math.log10(37), abs=0.05)
    others = [float(value) for key, value in figures.items() if key != "nf_max_db"]
    assert sorted(others)[0] == pytest.approx(10.0, abs=0.05)


def test_command_fails_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tsuga_lna.nf", str(tmp_path / "a.dat"),
                             str(tmp_path / "b.dat")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no such output file" in result.stderr
    assert "nf_max_db" not in result.stdout


def test_band_table_of_attenuator(attenuator_runs):
    folder = attenuator_runs["290k"]
    rows = [line.split() for line in band_table(folder / "noise.dat", folder / "gain.dat").splitlines()[1:]]
    assert [row[0] for row in rows] == ["2.11", "2.14", "2.17"]
    for _, s21, s11, nf in rows:
        # the next stage's 0.2 pF beside the load costs the pad a few hundredths of a dB
        assert float(s21) == pytest.approx(-10.0, abs=0.1)
        assert float(s11) < -20
        assert float(nf) == pytest.approx(10.0, abs=0.05)


def test_band_table_needs_the_source_node(attenuator_runs, tmp_path):
    folder = attenuator_runs["290k"]
    lines = (folder / "gain.dat").read_text().splitlines()
    kept = [" ".join(line.split()[:3]) for line in lines]
    (tmp_path / "gain.dat").write_text("\n".join(kept) + "\n")
    with pytest.raises(MeasurementError, match="no vector v\\(in\\)"):
        band_table(folder / "noise.dat", tmp_path / "gain.dat")


def test_command_writes_the_table(attenuator_runs, tmp_path):
    folder = attenuator_runs["290k"]
    table = tmp_path / "table.txt"
    result = subprocess.run([sys.executable, "-m", "tsuga_lna.nf", str(folder / "noise.dat"),
                             str(folder / "gain.dat"), "--table", str(table)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert table.read_text().splitlines()[0].split() == ["frequency_ghz", "s21_db", "s11_db", "nf_db"]
