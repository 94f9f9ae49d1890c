"""Gain against input power from a stepped 2.14 GHz tone, and the input 1 dB compression point.

Each step's file carries its input power as the drive_dbm column. Compression is
counted from the gain at the lowest power, and the input power where it first
reaches 1 dB is interpolated linearly between the two steps around it.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from tsuga_lna.compress import WINDOW, dbm_to_emf
from tsuga_lna.spicedata import MeasurementError, column, read_wrdata
from tsuga_lna.tone import gain_db

COMPRESSION_DB = 1.0
SETTLE_DB = 0.1
MIN_STEPS = 3


def step_gain(path, output="v(out)"):
    """Input power, gain over the last 50 ns, and the gain change between its two halves."""
    data = read_wrdata(path)
    time = column(data, "time", path).real
    value = column(data, output, path).real
    drive = column(data, "drive_dbm", path).real
    if np.ptp(drive) > 1e-6:
        raise MeasurementError(f"{path}: drive_dbm is not one power")
    dbm = float(drive[0])
    emf = dbm_to_emf(dbm)
    stop = time[-1]
    gain = gain_db(time, value, emf, stop - WINDOW, stop)
    early = gain_db(time, value, emf, stop - WINDOW, stop - WINDOW / 2)
    late = gain_db(time, value, emf, stop - WINDOW / 2, stop)
    return dbm, gain, late - early


def read_sweep(folder, output="v(out)"):
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    paths = sorted(folder.glob("tone_*.dat"))
    if len(paths) < MIN_STEPS:
        raise MeasurementError(f"{folder}: {len(paths)} tone files, at least {MIN_STEPS} needed")
    steps = sorted(step_gain(path, output) for path in paths)
    power = np.array([step[0] for step in steps])
    if np.any(np.diff(power) <= 0):
        raise MeasurementError(f"{folder}: two steps at the same input power")
    gain = np.array([step[1] for step in steps])
    settle = np.array([step[2] for step in steps])
    worst = int(np.argmax(np.abs(settle)))
    if abs(settle[worst]) > SETTLE_DB:
        raise MeasurementError(
            f"gain at {power[worst]:g} dBm still moves by {settle[worst]:.3f} dB across the window; run longer")
    return power, gain, settle


def input_p1db(power, gain):
    """Input power in dBm at which the gain first falls 1 dB below that at the lowest power."""
    compression = gain[0] - gain
    beyond = np.flatnonzero(compression >= COMPRESSION_DB)
    if len(beyond) == 0:
        raise MeasurementError(
            f"the sweep ends at {power[-1]:g} dBm with {compression[-1]:.2f} dB of compression, "
            f"short of {COMPRESSION_DB:g} dB")
    index = beyond[0]
    p0, p1 = power[index - 1], power[index]
    c0, c1 = compression[index - 1], compression[index]
    return p0 + (COMPRESSION_DB - c0) * (p1 - p0) / (c1 - c0)


def power_label(dbm):
    text = f"{abs(dbm):g}".replace(".", "p")
    return ("m" if dbm < 0 else "") + text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder with the tone_*.dat files")
    parser.add_argument("--output", default="v(out)")
    args = parser.parse_args(argv)
    try:
        power, gain, settle = read_sweep(args.folder, args.output)
        p1db = input_p1db(power, gain)
    except MeasurementError as error:
        print(f"gain_sweep: {error}", file=sys.stderr)
        return 1
    for dbm, value in zip(power, gain):
        print(f"gain_{power_label(dbm)}dbm_db = {value:.4f}")
    print(f"gain_small_db = {gain[0]:.4f}")
    print(f"settle_max_db = {float(np.max(np.abs(settle))):.4f}")
    print(f"input_p1db_dbm = {p1db:.3f}")
    print(f"output_p1db_dbm = {p1db + gain[0] - COMPRESSION_DB:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
