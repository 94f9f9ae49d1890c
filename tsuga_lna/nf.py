"""Noise figure from ngspice .noise output, with the source at 290 K.

The bench silences the source and load resistors (noisy=0), so inoise is
the amplifier's own noise referred to the source EMF. The source's own
4 k T0 Rs is added here, never at the circuit temperature.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from tsuga_lna.spicedata import MeasurementError, column, read_wrdata

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0


def noise_factor(inoise_v_rthz, rs=RS):
    source = 4 * BOLTZMANN * T0 * rs
    return 1 + np.asarray(inoise_v_rthz) ** 2 / source


def noise_figure_db(noise_path, gain_path, output="v(out)", tolerance=0.02):
    """NF in dB against frequency.

    gain_path holds the AC response at the output node for a 1 V source EMF.
    Its magnitude must equal onoise / inoise of the noise run; a noise run
    taken at another node or from another source fails here.
    """
    noise = read_wrdata(noise_path)
    gain = read_wrdata(gain_path)
    frequency = column(noise, "frequency", noise_path).real
    onoise = column(noise, "onoise_spectrum", noise_path).real
    inoise = column(noise, "inoise_spectrum", noise_path).real
    response = column(gain, output, gain_path)
    gain_frequency = column(gain, "frequency", gain_path).real
    if len(gain_frequency) != len(frequency) or not np.allclose(gain_frequency, frequency, rtol=1e-6):
        raise MeasurementError(f"{noise_path} and {gain_path} are at different frequencies")
    if np.any(inoise <= 0) or np.any(onoise <= 0):
        raise MeasurementError(f"{noise_path}: noise spectra must be positive")
    transfer = onoise / inoise
    magnitude = np.abs(response)
    mismatch = np.abs(transfer / magnitude - 1)
    if np.any(mismatch > tolerance):
        worst = float(np.max(mismatch))
        raise MeasurementError(
            f"port mismatch: onoise/inoise differs from |{output}| of {gain_path} by {worst:.1%}; "
            "the noise run must take its output at the gain run's node and its input at the source EMF")
    return frequency, 10 * np.log10(noise_factor(inoise))


def band_label(frequency):
    return f"{frequency / 1e9:.2f}".replace(".", "p")


def band_table(noise_path, gain_path, output="v(out)", source="v(in)"):
    """S21, S11 and NF at each frequency, as a small table for a person to read.

    The gain file holds the output and the source port's node for a 1 V EMF
    into matched ports, so S21 = 2 v(out) and S11 = 2 v(in) - 1.
    """
    frequency, nf_db = noise_figure_db(noise_path, gain_path, output)
    gain = read_wrdata(gain_path)
    s21 = 2 * column(gain, output, gain_path)
    s11 = 2 * column(gain, source, gain_path) - 1
    lines = ["frequency_ghz  s21_db  s11_db  nf_db"]
    for f, forward, reflection, noise in zip(frequency, s21, s11, nf_db):
        lines.append(f"{f / 1e9:13.2f}  {20 * np.log10(abs(forward)):6.2f}"
                     f"  {20 * np.log10(max(abs(reflection), 1e-9)):6.2f}  {noise:5.2f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("noise", help="wrdata of frequency, onoise_spectrum, inoise_spectrum")
    parser.add_argument("gain", help="wrdata of the output node's AC response to a 1 V EMF")
    parser.add_argument("--output", default="v(out)")
    parser.add_argument("--table", help="also write S21, S11 and NF at each frequency here")
    args = parser.parse_args(argv)
    try:
        frequency, nf_db = noise_figure_db(args.noise, args.gain, args.output)
        if args.table:
            Path(args.table).write_text(band_table(args.noise, args.gain, args.output))
    except (MeasurementError, OSError) as error:
        print(f"nf: {error}", file=sys.stderr)
        return 1
    for f, value in zip(frequency, nf_db):
        print(f"nf_{band_label(f)}_db = {value:.4f}")
    print(f"nf_max_db = {float(np.max(nf_db)):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
