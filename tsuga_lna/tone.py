"""Single-tone measurements on transient waveforms."""
import math

import numpy as np
from scipy.interpolate import CubicSpline

from tsuga_lna.spicedata import MeasurementError

TONE_HZ = 2.14e9


def uniform(time, value, step):
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time must rise")
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, value)


def resample(time, value, grid):
    """The waveform at the instants of grid, through a cubic over the simulator's own points."""
    # cubic, because a linear fill of 47 points a cycle reads 0.013 dB low
    keep = np.concatenate(([True], np.diff(time) > 0))
    return CubicSpline(time[keep], value[keep])(grid)


def phasor(time, value, start, stop, frequency=TONE_HZ, harmonic=1):
    """Peak phasor of a harmonic of the tone over a whole number of cycles in [start, stop]."""
    cycles = math.floor((stop - start) * frequency)
    if cycles < 4:
        raise MeasurementError(f"window {start:.3g} to {stop:.3g} s holds fewer than 4 cycles")
    if start < time[0] or start + cycles / frequency > time[-1] * (1 + 1e-9):
        raise MeasurementError("window lies outside the waveform")
    samples = 64 * cycles
    grid = start + np.arange(samples) * (cycles / frequency / samples)
    wave = resample(time, value, grid)
    rotation = np.exp(-2j * math.pi * harmonic * frequency * (grid - start))
    return 2 * np.mean(wave * rotation)


def amplitude(time, value, start, stop, frequency=TONE_HZ):
    """Peak amplitude of the tone over a whole number of cycles in [start, stop]."""
    return abs(phasor(time, value, start, stop, frequency))


def gain_db(time, value, emf_amplitude, start, stop, frequency=TONE_HZ):
    """Transducer gain into a matched load: 20 log(2 Vout / Vemf)."""
    out = amplitude(time, value, start, stop, frequency)
    if out <= 0:
        raise MeasurementError("no tone at the output")
    return 20 * math.log10(2 * out / emf_amplitude)
