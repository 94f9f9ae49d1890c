"""Wake-up time from the output envelope after the enable edge.

The settled level is the envelope's mean over the last 100 ns, which must
agree with the 100 ns before within 0.1 dB. The output before the edge must
lie at least 20 dB below it, so a part that never slept or never woke
cannot pass. The wake-up time is the last moment the envelope is outside
1 dB of the settled level, counted from the edge.
"""
import argparse
import math
import sys

import numpy as np

from tsuga_lna.spicedata import MeasurementError, column, read_wrdata
from tsuga_lna.tone import TONE_HZ, uniform

SETTLE_WINDOW = 100e-9
SETTLE_AGREEMENT_DB = 0.1
OFF_ISOLATION_DB = 20.0
BAND_DB = 1.0


def envelope(time, value, frequency=TONE_HZ):
    """Half the peak-to-peak swing in each carrier cycle, at the cycle's middle."""
    period = 1 / frequency
    grid, wave = uniform(time, value, period / 32)
    per_cycle = 32
    count = len(wave) // per_cycle
    if count < 8:
        raise MeasurementError("waveform shorter than 8 carrier cycles")
    wave = wave[: count * per_cycle].reshape(count, per_cycle)
    centre = grid[: count * per_cycle].reshape(count, per_cycle).mean(axis=1)
    return centre, (wave.max(axis=1) - wave.min(axis=1)) / 2


def settled_level(centre, level):
    """Envelope mean over the last 100 ns, which must agree with the 100 ns before."""
    end = centre[-1]
    last = level[centre > end - SETTLE_WINDOW].mean()
    before = level[(centre > end - 2 * SETTLE_WINDOW) & (centre <= end - SETTLE_WINDOW)].mean()
    if last <= 0 or before <= 0:
        raise MeasurementError("no output after the edge")
    drift = abs(20 * math.log10(last / before))
    if drift > SETTLE_AGREEMENT_DB:
        raise MeasurementError(f"output still moving: last two 100 ns windows differ by {drift:.2f} dB")
    return last


def wake_time(time, value, edge, frequency=TONE_HZ):
    centre, level = envelope(time, value, frequency)
    if centre[-1] - edge < 3 * SETTLE_WINDOW:
        raise MeasurementError("run ends less than 300 ns after the edge")
    last = settled_level(centre, level)
    off = level[centre < edge]
    if len(off) == 0:
        raise MeasurementError("no waveform before the edge")
    off_db = 20 * math.log10(max(off.max(), 1e-30) / last)
    if off_db > -OFF_ISOLATION_DB:
        raise MeasurementError(
            f"output before the edge is only {-off_db:.1f} dB below the settled level (needs {OFF_ISOLATION_DB:.0f})")
    low, high = last * 10 ** (-BAND_DB / 20), last * 10 ** (BAND_DB / 20)
    outside = np.flatnonzero((centre >= edge) & ((level < low) | (level > high)))
    if len(outside) == 0:
        return 0.0, off_db
    index = outside[-1]
    if index + 1 >= len(level):
        raise MeasurementError("envelope never enters the 1 dB band")
    # crossing between the last outside cycle and the next one
    target = low if level[index] < low else high
    t0, t1 = centre[index], centre[index + 1]
    v0, v1 = level[index], level[index + 1]
    crossing = t0 + (target - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return crossing - edge, off_db


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata of time and the output voltage")
    parser.add_argument("--edge", type=float, required=True, help="enable edge, s")
    parser.add_argument("--output", default="v(out)")
    args = parser.parse_args(argv)
    try:
        data = read_wrdata(args.waveform)
        time = column(data, "time", args.waveform).real
        value = column(data, args.output, args.waveform).real
        wake, off_db = wake_time(time, value, args.edge)
    except MeasurementError as error:
        print(f"wake: {error}", file=sys.stderr)
        return 1
    print(f"off_isolation_db = {-off_db:.2f}")
    print(f"wake_ns = {wake * 1e9:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
