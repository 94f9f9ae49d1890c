"""Gain compression at a large drive against a small one, signed.

A positive figure is a gain loss, a negative one an expansion.
"""
import argparse
import math
import sys

from tsuga_lna.spicedata import MeasurementError, column, read_wrdata
from tsuga_lna.tone import gain_db

WINDOW = 50e-9


def dbm_to_emf(dbm, rs=50.0):
    """Peak EMF of a source that delivers dbm into a matched load."""
    power = 1e-3 * 10 ** (dbm / 10)
    return 2 * (2 * rs * power) ** 0.5


def emf_to_dbm(emf, rs=50.0):
    """Available power in dBm of a source of peak EMF emf."""
    return 10 * math.log10(emf ** 2 / (8 * rs) / 1e-3)


def tone_gain(path, output, dbm):
    data = read_wrdata(path)
    time = column(data, "time", path).real
    value = column(data, output, path).real
    stop = time[-1]
    return gain_db(time, value, dbm_to_emf(dbm), stop - WINDOW, stop)


def gain_loss(small_path, large_path, small_dbm, large_dbm, output="v(out)"):
    small = tone_gain(small_path, output, small_dbm)
    large = tone_gain(large_path, output, large_dbm)
    return small, large, small - large


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("small")
    parser.add_argument("large")
    parser.add_argument("--small-dbm", type=float, default=-45.0)
    parser.add_argument("--large-dbm", type=float, default=-25.0)
    parser.add_argument("--output", default="v(out)")
    args = parser.parse_args(argv)
    try:
        small, large, loss = gain_loss(args.small, args.large, args.small_dbm, args.large_dbm, args.output)
    except MeasurementError as error:
        print(f"compress: {error}", file=sys.stderr)
        return 1
    print(f"gain_small_db = {small:.4f}")
    print(f"gain_large_db = {large:.4f}")
    print(f"gain_loss_db = {loss:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
