"""Wake-up and EN-low supply current over repeated enable cycles."""
import argparse
import sys

import numpy as np

from tsuga_lna.spicedata import MeasurementError, column, read_wrdata
from tsuga_lna.wake import SETTLE_WINDOW, envelope, settled_level, wake_time

CYCLES = 10
PERIOD = 800e-9
ON_TIME = 400e-9


def window_mean(time, value, start, stop, points=1000):
    # midpoints, so that the sample on the closing edge itself does not count
    grid = start + (np.arange(points) + 0.5) * (stop - start) / points
    return np.interp(grid, time, value).mean()


def cycle_figures(time, output, supply, first_edge, cycles=CYCLES, period=PERIOD, on_time=ON_TIME):
    """Wake-up time and settled level of each on-window, and the EN-low current before each edge.

    The wake-up of a cycle is read on the last 100 ns of EN low before its edge and
    its own on-window, so the turn-off tail of the cycle before does not count as
    output before the edge. Currents are in A drawn from the supply.
    """
    end = first_edge + cycles * period
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("time must rise")
    if time[0] > first_edge - SETTLE_WINDOW:
        raise MeasurementError(f"waveform starts at {time[0] * 1e9:.1f} ns, later than 100 ns before the first edge")
    if time[-1] < end * (1 - 1e-9):
        raise MeasurementError(
            f"waveform ends at {time[-1] * 1e9:.1f} ns, before the last EN-low window ends at {end * 1e9:.1f} ns")

    wakes, levels = [], []
    for index in range(cycles):
        edge = first_edge + index * period
        keep = (time >= edge - SETTLE_WINDOW) & (time <= edge + on_time)
        try:
            wake, _ = wake_time(time[keep], output[keep], edge)
            levels.append(settled_level(*envelope(time[keep], output[keep])))
        except MeasurementError as error:
            raise MeasurementError(f"cycle {index + 1}: {error}") from None
        wakes.append(wake)

    # EN-low windows end at every rising edge and at the end of the run
    currents = [-window_mean(time, supply, stop - SETTLE_WINDOW, stop)
                for stop in first_edge + period * np.arange(cycles + 1)]
    return np.array(wakes), np.array(levels), np.array(currents)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="wrdata of time, the output voltage and the supply current")
    parser.add_argument("--first-edge", type=float, required=True, help="first rising enable edge, s")
    parser.add_argument("--output", default="v(out)")
    parser.add_argument("--supply", default="i(vdd)")
    args = parser.parse_args(argv)
    try:
        data = read_wrdata(args.waveform)
        time = column(data, "time", args.waveform).real
        output = column(data, args.output, args.waveform).real
        supply = column(data, args.supply, args.waveform).real
        wakes, levels, currents = cycle_figures(time, output, supply, args.first_edge)
    except MeasurementError as error:
        print(f"cycling: {error}", file=sys.stderr)
        return 1
    slowest = int(np.argmax(wakes))
    levels_db = 20 * np.log10(levels)
    print(f"wake_max_ns = {wakes[slowest] * 1e9:.2f}")
    print(f"wake_first_ns = {wakes[0] * 1e9:.2f}")
    print(f"wake_max_cycle = {slowest + 1}")
    print(f"settled_spread_db = {levels_db.max() - levels_db.min():.3f}")
    print(f"idd_off_max_ua = {currents.max() * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
