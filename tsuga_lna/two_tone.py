"""Input third-order intercept from two equal tones at two or more drive levels."""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tsuga_lna.compress import emf_to_dbm
from tsuga_lna.gain_sweep import power_label
from tsuga_lna.spicedata import MeasurementError, column, read_wrdata
from tsuga_lna.tone import resample

# 100 ns holds a whole number of cycles of both tones and both products when they sit on
# multiples of 10 MHz, so the lines are read without a window
WINDOW = 100e-9
# the settling check reads the same span this much earlier
SHIFT = 10e-9
SETTLE_DB = 0.2
MATCH_DB = 0.05
LOAD_OHM = 50.0
MIN_LEVELS = 2


def spectrum(time, value, start, stop, frequencies):
    """Peak phasors at frequencies over [start, stop], which holds a whole number of cycles of each."""
    span = stop - start
    for frequency in frequencies:
        cycles = span * frequency
        if round(cycles) < 4 or abs(cycles - round(cycles)) > 1e-3:
            raise MeasurementError(
                f"{span * 1e9:g} ns does not hold a whole number of cycles at {frequency / 1e6:.6g} MHz")
    if start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window {start:.4g} to {stop:.4g} s lies outside the waveform")
    samples = 64 * math.ceil(span * max(frequencies))
    grid = start + np.arange(samples) * (span / samples)
    wave = resample(time, value, grid)
    return [2 * np.mean(wave * np.exp(-2j * math.pi * frequency * (grid - start))) for frequency in frequencies]


def output_dbm(amplitude, frequency):
    if amplitude == 0:
        raise MeasurementError(f"nothing at {frequency / 1e6:.6g} MHz in the output")
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)


def constant(data, name, path):
    values = column(data, name, path).real
    if np.ptp(values) > 1e-6 * max(1.0, abs(values[0])):
        raise MeasurementError(f"{path}: {name} is not constant")
    return float(values[0])


@dataclass
class Level:
    """One drive level: powers in dBm, each pair ordered (lower, upper)."""
    dbm: float
    gain_db: float
    fundamental_dbm: tuple
    im3_dbm: tuple
    settle_db: float

    def iip3_dbm(self):
        """Intercept from the lower tone with 2 f1 - f2, and from the upper tone with 2 f2 - f1."""
        return tuple(self.dbm + (fundamental - im3) / 2
                     for fundamental, im3 in zip(self.fundamental_dbm, self.im3_dbm))


def read_level(path, output="v(out)", source="v(emf)"):
    data = read_wrdata(path)
    time = column(data, "time", path).real
    value = column(data, output, path).real
    emf = column(data, source, path).real
    drive = constant(data, "drive_dbm", path)
    lower, upper = sorted((constant(data, "tone1", path), constant(data, "tone2", path)))
    if upper - lower <= 0 or 2 * lower - upper <= 0:
        raise MeasurementError(f"{path}: tones at {lower:g} and {upper:g} Hz give no pair of products")
    frequencies = (lower, upper, 2 * lower - upper, 2 * upper - lower)

    stop = time[-1]
    tones = spectrum(time, emf, stop - WINDOW, stop, frequencies[:2])
    powers = [emf_to_dbm(abs(tone)) for tone in tones]
    if abs(powers[0] - powers[1]) > MATCH_DB:
        raise MeasurementError(f"{path}: tones of {powers[0]:.3f} and {powers[1]:.3f} dBm are not equal")
    if abs(powers[0] - drive) > MATCH_DB:
        raise MeasurementError(f"{path}: the source gives {powers[0]:.3f} dBm a tone where {drive:g} dBm was set")

    late = spectrum(time, value, stop - WINDOW, stop, frequencies)
    early = spectrum(time, value, stop - SHIFT - WINDOW, stop - SHIFT, frequencies)
    late_dbm = [output_dbm(abs(line), frequency) for line, frequency in zip(late, frequencies)]
    early_dbm = [output_dbm(abs(line), frequency) for line, frequency in zip(early, frequencies)]
    settle = max(abs(a - b) for a, b in zip(late_dbm, early_dbm))
    if settle > SETTLE_DB:
        raise MeasurementError(
            f"{path}: a line moves {settle:.3f} dB when the window ends {SHIFT * 1e9:g} ns earlier; run longer")
    gain = np.mean([20 * math.log10(abs(out) / abs(tone)) + 20 * math.log10(2) for out, tone in zip(late, tones)])
    return Level(dbm=float(np.mean(powers)), gain_db=float(gain), fundamental_dbm=tuple(late_dbm[:2]),
                 im3_dbm=tuple(late_dbm[2:]), settle_db=settle)


def read_levels(folder, output="v(out)"):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    paths = sorted(folder.glob("level_*.dat"))
    if len(paths) < MIN_LEVELS:
        raise MeasurementError(f"{folder}: {len(paths)} level files, at least {MIN_LEVELS} needed")
    levels = sorted((read_level(path, output) for path in paths), key=lambda level: level.dbm)
    if np.any(np.diff([level.dbm for level in levels]) < 0.1):
        raise MeasurementError(f"{folder}: two levels at the same drive")
    return levels


def im3_slopes(levels):
    """dB of IM3 for each dB of drive, fitted over the levels: (lower product, upper product)."""
    drive = [level.dbm for level in levels]
    return tuple(float(np.polyfit(drive, [level.im3_dbm[side] for level in levels], 1)[0]) for side in (0, 1))


def worse(pair):
    """Index of the lower intercept of a (lower, upper) pair."""
    return int(pair[1] < pair[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder with the level_*.dat files")
    parser.add_argument("--output", default="v(out)")
    args = parser.parse_args(argv)
    try:
        levels = read_levels(args.folder, args.output)
        slopes = im3_slopes(levels)
    except MeasurementError as error:
        print(f"two_tone: {error}", file=sys.stderr)
        return 1
    for level in levels:
        label = power_label(round(level.dbm, 2))
        lower, upper = level.iip3_dbm()
        print(f"gain_{label}dbm_db = {level.gain_db:.4f}")
        print(f"iip3_lower_{label}dbm_dbm = {lower:.3f}")
        print(f"iip3_upper_{label}dbm_dbm = {upper:.3f}")
        print(f"iip3_{label}dbm_dbm = {min(lower, upper):.3f}")
        print(f"settle_{label}dbm_db = {level.settle_db:.4f}")
    # slope of the product that sets the intercept at the highest drive
    print(f"im3_slope_lower = {slopes[0]:.3f}")
    print(f"im3_slope_upper = {slopes[1]:.3f}")
    print(f"im3_slope = {slopes[worse(levels[-1].iip3_dbm())]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
