"""Transient gain of a single tone into the 50 ohm port."""
import argparse
import sys

from tsuga_lna.compress import tone_gain
from tsuga_lna.spicedata import MeasurementError


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--dbm", type=float, required=True)
    parser.add_argument("--output", default="v(out)")
    args = parser.parse_args(argv)
    try:
        value = tone_gain(args.waveform, args.output, args.dbm)
    except MeasurementError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1
    print(f"gain_db = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
