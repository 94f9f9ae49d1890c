# Datasheet curves: S21, S11 and NF from Touchstone files, the wake-up waveform, gain against input power
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tsuga_lna.gain_sweep import input_p1db, read_sweep  # noqa: E402
from tsuga_lna.spicedata import MeasurementError, column, read_wrdata  # noqa: E402
from tsuga_lna.wake import BAND_DB, SETTLE_WINDOW, envelope, wake_time  # noqa: E402

BAND_HZ = (2.11e9, 2.17e9)
PLOT_HZ = (1.5e9, 3.0e9)
SIZE = (6.4, 4.0)
DPI = 100
CORNER_COLOURS = {"tt": "#1f77b4", "slow": "#d62728", "slow_cold": "#9467bd", "fast": "#2ca02c"}


def footer(figure, text):
    figure.text(0.01, 0.01, f"{text}; drawn by doc/curves.py", fontsize=6.5, color="#444444", ha="left", va="bottom")


def save(figure, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path} ({path.stat().st_size // 1024} kB)")


def sparams_curves(files, run, path):
    import skrf

    figure, axes = plt.subplots(1, 3, figsize=SIZE)
    for file in files:
        corner = Path(file).stem.removeprefix("tsuga_lna_")
        try:
            network = skrf.Network(str(file))
        except Exception as error:
            raise MeasurementError(f"{file}: not a readable Touchstone file ({error})") from None
        if not network.noisy:
            raise MeasurementError(f"{file}: no noise parameters")
        keep = (network.f >= PLOT_HZ[0]) & (network.f <= PLOT_HZ[1])
        if keep.sum() < 10:
            raise MeasurementError(f"{file}: fewer than 10 points between 1.5 and 3 GHz")
        ghz = network.f[keep] / 1e9
        colour = CORNER_COLOURS.get(corner)
        axes[0].plot(ghz, network.s_db[keep, 1, 0], color=colour, label=corner)
        axes[1].plot(ghz, network.s_db[keep, 0, 0], color=colour, label=corner)
        axes[2].plot(ghz, 10 * np.log10(network.nf(50.0)[keep]), color=colour, label=corner)

    # the band, and the specification's bound on each
    for axis, title, bound in zip(axes, ("S21 (dB)", "S11 (dB)", "NF at 50 ohm (dB)"), (11, -8, 4.5)):
        axis.axvspan(BAND_HZ[0] / 1e9, BAND_HZ[1] / 1e9, color="#eeeeee", zorder=0)
        axis.axhline(bound, color="#888888", linestyle="--", linewidth=0.8)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("frequency (GHz)", fontsize=8)
        axis.set_xlim(PLOT_HZ[0] / 1e9, PLOT_HZ[1] / 1e9)
        axis.tick_params(labelsize=7)
        axis.grid(True, linewidth=0.3)
    axes[2].set_ylim(bottom=0)
    axes[0].legend(fontsize=7, loc="lower center")
    figure.suptitle("tsuga-lna on its board, 50 ohm ports, extracted core", fontsize=10)
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def wake_curve(wake_file, edge, run, path):
    data = read_wrdata(wake_file)
    time = column(data, "time", wake_file).real
    value = column(data, "v(out)", wake_file).real
    wake, _ = wake_time(time, value, edge)
    centre, level = envelope(time, value)
    settled = level[centre > centre[-1] - SETTLE_WINDOW].mean()

    figure, axis = plt.subplots(figsize=SIZE)
    axis.fill_between(centre * 1e9, -level * 1e3, level * 1e3, color="#1f77b4", alpha=0.5, linewidth=0,
                      label="output swing, one value a carrier cycle")
    for sign in (1, -1):
        for bound in (settled * 10 ** (-BAND_DB / 20), settled * 10 ** (BAND_DB / 20)):
            axis.axhline(sign * bound * 1e3, color="#d62728", linewidth=0.6)
    axis.plot([], [], color="#d62728", linewidth=0.6, label="1 dB band about the settled level")
    axis.axvline(edge * 1e9, color="black", linestyle="--", linewidth=0.8, label="EN rises")
    axis.axvline((edge + wake) * 1e9, color="#d62728", linestyle=":", linewidth=1.0,
                 label=f"within 1 dB, {wake * 1e9:.1f} ns after EN")
    axis.set_xlim(0, centre[-1] * 1e9)
    axis.set_xlabel("time (ns)", fontsize=8)
    axis.set_ylabel("v(out) (mV)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    # room above the waveform for the legend
    top = settled * 10 ** (BAND_DB / 20) * 1e3
    axis.set_ylim(-1.2 * top, 1.9 * top)
    axis.legend(fontsize=7, loc="upper left", ncol=2)
    axis.set_title("Wake-up with a -40 dBm tone at 2.14 GHz, slow_cold, extracted core", fontsize=10)
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def gain_curve(folder, run, path):
    power, gain, _ = read_sweep(folder)
    p1db = input_p1db(power, gain)
    gain_at_p1db = np.interp(p1db, power, gain)

    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(power, gain, marker="o", markersize=3.5, color="#1f77b4", label="gain")
    axis.axhline(gain[0] - 1, color="#888888", linestyle="--", linewidth=0.8,
                 label=f"1 dB below {gain[0]:.2f} dB")
    axis.axvline(p1db, color="#d62728", linestyle=":", linewidth=1.0)
    axis.plot([p1db], [gain_at_p1db], marker="x", color="#d62728", markersize=8,
              label=f"input P1dB {p1db:.1f} dBm")
    axis.set_xlabel("input power (dBm)", fontsize=8)
    axis.set_ylabel("transducer gain (dB)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Gain against input power at 2.14 GHz, tt, extracted core", fontsize=10)
    footer(figure, run)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    save(figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet curves into doc/.")
    parser.add_argument("--touchstone", nargs="+", required=True, metavar="S2P",
                        help="tsuga_lna_<corner>.s2p files from make touchstone")
    parser.add_argument("--touchstone-run", required=True, help="footer: command and commit of those runs")
    parser.add_argument("--wake", required=True, help="wake.dat of a wake run")
    parser.add_argument("--wake-edge", type=float, default=50e-9, help="enable edge, s")
    parser.add_argument("--wake-run", required=True, help="footer: command and commit of that run")
    parser.add_argument("--gain-sweep", required=True, help="run folder of make gain_sweep")
    parser.add_argument("--gain-sweep-run", required=True, help="footer: command and commit of that run")
    parser.add_argument("--out", default=str(ROOT / "doc"))
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        sparams_curves(args.touchstone, args.touchstone_run, out / "sparams_curves.png")
        wake_curve(args.wake, args.wake_edge, args.wake_run, out / "wake_curve.png")
        gain_curve(args.gain_sweep, args.gain_sweep_run, out / "gain_curve.png")
    except MeasurementError as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
