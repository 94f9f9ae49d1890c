import math
from pathlib import Path

import numpy as np
import pytest

from tsuga_lna.cycling import CYCLES, PERIOD, cycle_figures, main
from tsuga_lna.spicedata import MeasurementError

CASES = Path(__file__).parent / "cases"
FIRST_EDGE = 100e-9
ON_TIME = 400e-9
STOP = FIRST_EDGE + CYCLES * PERIOD
TONE = 2.14e9
TAU = 20e-9
TURN_OFF = 5e-9
ON_CURRENT = 6e-3
OFF_CURRENT = 1e-6


def wake_of(tau):
    return -tau * math.log(1 - 10 ** (-1 / 20))


def cycling_run(taus=None, gains_db=None, off_currents=None, turn_off=TURN_OFF, step=20e-12):
    """Time, output and supply current (negative, as ngspice gives it) of ten enable cycles."""
    taus = taus or [TAU] * CYCLES
    gains_db = gains_db or [0.0] * CYCLES
    off_currents = off_currents or [OFF_CURRENT] * (CYCLES + 1)
    time = np.arange(0, STOP + step / 2, step)
    shape = np.zeros_like(time)
    supply = np.full_like(time, off_currents[0])
    for index in range(CYCLES):
        edge = FIRST_EDGE + index * PERIOD
        fall = edge + ON_TIME
        amplitude = 10 ** (gains_db[index] / 20)
        on = (time >= edge) & (time < fall)
        shape[on] = amplitude * (1 - np.exp(-(time[on] - edge) / taus[index]))
        top = amplitude * (1 - math.exp(-ON_TIME / taus[index]))
        tail = time >= fall
        shape[tail] = top * np.exp(-(time[tail] - fall) / turn_off)
        supply[on] = ON_CURRENT
        supply[tail] = off_currents[index + 1]
    return time, 0.5 * shape * np.sin(2 * math.pi * TONE * time), -supply


def write_run(path, time, output, supply):
    np.savetxt(path, np.column_stack([time, output, supply]), fmt="%.10e",
               header="time v(out) i(vdd)", comments=" ")
    return path


def test_equal_cycles_read_44p3_ns():
    wakes, levels, currents = cycle_figures(*cycling_run()[:3], FIRST_EDGE)
    assert len(wakes) == CYCLES
    assert wakes * 1e9 == pytest.approx(np.full(CYCLES, wake_of(TAU) * 1e9), abs=1.0)
    assert wake_of(TAU) * 1e9 == pytest.approx(44.3, abs=0.1)
    assert 20 * np.log10(levels.max() / levels.min()) < 0.05
    assert currents == pytest.approx(np.full(CYCLES + 1, OFF_CURRENT), rel=1e-3)


@pytest.mark.parametrize("slow", [0, 4, CYCLES - 1])
def test_slow_cycle_is_found(tmp_path, capsys, slow):
    taus = [TAU] * CYCLES
    taus[slow] = 2 * TAU
    path = write_run(tmp_path / "cycling.dat", *cycling_run(taus=taus))
    assert main([str(path), "--first-edge", str(FIRST_EDGE)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["wake_max_ns"]) == pytest.approx(wake_of(2 * TAU) * 1e9, abs=1.0)
    assert int(figures["wake_max_cycle"]) == slow + 1
    expected_first = wake_of(2 * TAU if slow == 0 else TAU)
    assert float(figures["wake_first_ns"]) == pytest.approx(expected_first * 1e9, abs=1.0)


@pytest.mark.parametrize("low", [2, CYCLES - 1])
def test_cycle_settling_2_db_low_shows_in_spread(tmp_path, capsys, low):
    gains = [0.0] * CYCLES
    gains[low] = -2.0
    path = write_run(tmp_path / "cycling.dat", *cycling_run(gains_db=gains))
    assert main([str(path), "--first-edge", str(FIRST_EDGE)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["settled_spread_db"]) == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("high", [0, 5, CYCLES])
def test_highest_off_current_is_read(high):
    currents = [OFF_CURRENT] * (CYCLES + 1)
    currents[high] = 4e-6
    _, _, read = cycle_figures(*cycling_run(off_currents=currents), FIRST_EDGE)
    assert read.max() == pytest.approx(4e-6, rel=1e-3)
    assert int(np.argmax(read)) == high


def test_off_current_is_drawn_current_in_ua(tmp_path, capsys):
    path = write_run(tmp_path / "cycling.dat", *cycling_run())
    assert main([str(path), "--first-edge", str(FIRST_EDGE)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["idd_off_max_ua"]) == pytest.approx(1.0, abs=0.01)


def test_window_that_never_settles_fails():
    taus = [TAU] * CYCLES
    taus[6] = 200e-9
    with pytest.raises(MeasurementError, match="cycle 7: output still moving"):
        cycle_figures(*cycling_run(taus=taus), FIRST_EDGE)


def test_output_left_on_before_an_edge_fails():
    with pytest.raises(MeasurementError, match="cycle 2: .*below the settled level"):
        cycle_figures(*cycling_run(turn_off=200e-9), FIRST_EDGE)


def test_short_run_fails():
    time, output, supply = cycling_run()
    keep = time < STOP - PERIOD
    with pytest.raises(MeasurementError, match="before the last EN-low window ends"):
        cycle_figures(time[keep], output[keep], supply[keep], FIRST_EDGE)


def test_missing_file_fails(tmp_path, capsys):
    assert main([str(tmp_path / "cycling.dat"), "--first-edge", str(FIRST_EDGE)]) != 0
    assert "no such output file" in capsys.readouterr().err


def test_garbled_file_fails(capsys):
    assert main([str(CASES / "cycling_garbled.dat"), "--first-edge", str(FIRST_EDGE)]) != 0
    assert "cannot read" in capsys.readouterr().err


def test_missing_supply_column_fails(tmp_path, capsys):
    time, output, _ = cycling_run()
    path = tmp_path / "cycling.dat"
    np.savetxt(path, np.column_stack([time, output]), fmt="%.10e", header="time v(out)", comments=" ")
    assert main([str(path), "--first-edge", str(FIRST_EDGE)]) != 0
    assert "no vector i(vdd)" in capsys.readouterr().err
