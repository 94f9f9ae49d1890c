import math

import numpy as np
import pytest

from tsuga_lna.spicedata import MeasurementError
from tsuga_lna.wake import wake_time

EDGE = 100e-9
STOP = 700e-9
TONE = 2.14e9


def waveform(shape, step=10e-12):
    time = np.arange(0, STOP, step)
    return time, shape(time) * np.sin(2 * math.pi * TONE * time)


def rising(tau, floor=0.0):
    def shape(time):
        after = np.clip(time - EDGE, 0, None)
        return np.where(time < EDGE, floor, floor + (1 - floor) * (1 - np.exp(-after / tau)))
    return shape


def test_exponential_rise_reads_66p5_ns():
    wake, _ = wake_time(*waveform(rising(30e-9)), EDGE)
    assert wake * 1e9 == pytest.approx(-30 * math.log(1 - 10 ** (-1 / 20)), abs=1.0)
    assert wake * 1e9 == pytest.approx(66.5, abs=1.0)


def test_half_the_time_constant_reads_half():
    wake, _ = wake_time(*waveform(rising(15e-9)), EDGE)
    assert wake * 1e9 == pytest.approx(33.25, abs=1.0)


def test_overshoot_counts_until_back_in_band():
    def shape(time):
        after = np.clip(time - EDGE, 0, None)
        return np.where(time < EDGE, 0, 1 + 0.5 * np.exp(-after / 20e-9))
    wake, _ = wake_time(*waveform(shape), EDGE)
    assert wake * 1e9 == pytest.approx(20 * math.log(0.5 / (10 ** (1 / 20) - 1)), abs=1.0)


def test_flat_envelope_fails():
    with pytest.raises(MeasurementError, match="below the settled level"):
        wake_time(*waveform(lambda time: np.ones_like(time)), EDGE)


def test_part_that_never_wakes_fails():
    with pytest.raises(MeasurementError):
        wake_time(*waveform(lambda time: np.zeros_like(time)), EDGE)


def test_still_moving_fails():
    with pytest.raises(MeasurementError, match="still moving"):
        wake_time(*waveform(rising(200e-9)), EDGE)


def test_short_run_fails():
    time, value = waveform(rising(30e-9))
    keep = time < 350e-9
    with pytest.raises(MeasurementError, match="less than 300 ns"):
        wake_time(time[keep], value[keep], EDGE)
