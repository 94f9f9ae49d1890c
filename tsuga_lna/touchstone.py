"""S-parameters and noise parameters of the two-port between in and out, as a Touchstone file.

The noise parameters come from noise runs at several source impedances. At each
frequency F Gs = Rn |Ys|^2 + (Fmin - 2 Rn Gopt) Gs - 2 Rn Bopt Bs + Rn |Yopt|^2 is
linear in four unknowns, and one termination more than four checks the fit. As in
tsuga_lna.nf, the circuit's own noise is at its own temperature and F is referred
to a source at 290 K.
"""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from tsuga_lna.nf import BOLTZMANN, T0, band_label
from tsuga_lna.spicedata import MeasurementError, column, read_wrdata

Z0 = 50.0
SWEEPS = ("wide", "band")
MIN_TERMINATIONS = 5
FIT_TOLERANCE = 1e-4
RN_FLOOR_OHM = 1e-6
REPORT_HZ = (2.11e9, 2.14e9, 2.17e9)


def read_drive(path, driven):
    """Node voltages of a run per volt of EMF at the driven port."""
    data = read_wrdata(path)
    frequency = column(data, "frequency", path).real
    emf = {port: column(data, f"v(emf{port})", path) for port in (1, 2)}
    idle = 3 - driven
    if not (np.allclose(emf[driven], 1, atol=1e-6) and np.allclose(emf[idle], 0, atol=1e-6)):
        raise MeasurementError(
            f"{path}: port {driven} must carry the 1 V EMF and port {idle} none; "
            "the forward and reverse runs are swapped or mislabelled")
    v_in = column(data, "v(in)", path) / emf[driven]
    v_out = column(data, "v(out)", path) / emf[driven]
    return frequency, v_in, v_out


def read_sparameters(folder, sweep):
    forward_frequency, in_1, out_1 = read_drive(folder / f"forward_{sweep}.dat", 1)
    reverse_frequency, in_2, out_2 = read_drive(folder / f"reverse_{sweep}.dat", 2)
    same_grid(forward_frequency, reverse_frequency, f"forward_{sweep}.dat and reverse_{sweep}.dat")
    s = np.empty((len(forward_frequency), 2, 2), dtype=complex)
    s[:, 0, 0] = 2 * in_1 - 1
    s[:, 1, 0] = 2 * out_1
    s[:, 0, 1] = 2 * in_2
    s[:, 1, 1] = 2 * out_2 - 1
    return forward_frequency, s


def same_grid(first, second, what):
    if len(first) != len(second) or not np.allclose(first, second, rtol=1e-6):
        raise MeasurementError(f"{what} are at different frequencies")


def termination_number(path):
    match = re.search(r"_(\d+)\.dat$", path.name)
    return int(match.group(1)) if match else -1


def read_terminations(folder, sweep):
    """Noise factor and source admittance of every termination, as (frequency, F, Ys) arrays."""
    paths = sorted(folder.glob(f"noise_{sweep}_*.dat"), key=termination_number)
    if len(paths) < MIN_TERMINATIONS:
        raise MeasurementError(
            f"{folder}: {len(paths)} noise runs of the {sweep} sweep, at least {MIN_TERMINATIONS} needed")
    numbers = [termination_number(path) for path in paths]
    if numbers != list(range(1, len(paths) + 1)):
        raise MeasurementError(f"{folder}: noise runs of the {sweep} sweep are numbered {numbers}, one is missing")
    frequency = None
    factors, admittances = [], []
    for path in paths:
        data = read_wrdata(path)
        this_frequency = column(data, "frequency", path).real
        inoise = column(data, "inoise_spectrum", path).real
        zsource = np.asarray(column(data, "zsource", path), dtype=complex)
        if frequency is None:
            frequency = this_frequency
        else:
            same_grid(frequency, this_frequency, f"{paths[0].name} and {path.name}")
        if np.any(inoise <= 0):
            raise MeasurementError(f"{path}: input noise must be positive")
        if np.any(zsource.real <= 0):
            raise MeasurementError(f"{path}: source resistance must be positive")
        factors.append(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * zsource.real))
        admittances.append(1 / zsource)
    return frequency, np.array(factors).T, np.array(admittances).T


def fit_noise(factor, admittance):
    """Fmin, Gamma_opt and Rn from F at one frequency and several source admittances."""
    gs, bs = admittance.real, admittance.imag
    rows = np.column_stack([np.abs(admittance) ** 2, gs, bs, np.ones_like(gs)])
    target = factor * gs

    # rows weighted so that every termination counts by its relative error
    weight = 1 / target
    solution, _, rank, _ = np.linalg.lstsq(rows * weight[:, None], target * weight, rcond=None)
    if rank < 4:
        raise MeasurementError("the source terminations do not separate the four noise parameters")
    residual = np.max(np.abs(rows @ solution / target - 1))
    if residual > FIT_TOLERANCE:
        raise MeasurementError(
            f"the noise runs do not fit one linear two-port (worst termination off by {residual:.1e})")
    a, b, c, d = solution

    inner = a * d - c * c / 4
    if a < -RN_FLOOR_OHM or inner < -1e-8:
        raise MeasurementError(f"fit gives no physical two-port (Rn {a:.3g} ohm, Rn Gopt squared {inner:.3g})")
    root = np.sqrt(max(inner, 0.0))
    fmin = b + 2 * root
    f_50 = a / Z0 + b + d * Z0

    # Rn of zero leaves F falling as Gs grows, so the optimum source is a short
    if a < RN_FLOOR_OHM:
        return fmin, -1.0 + 0j, 0.0, f_50
    scaled_yopt = root - 0.5j * c
    gamma_opt = (a - Z0 * scaled_yopt) / (a + Z0 * scaled_yopt)
    return fmin, gamma_opt, a, f_50


def two_port(folder):
    """Merged frequencies, S (n, 2, 2), Fmin, Gamma_opt, Rn and F at 50 ohm from a run folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasurementError(f"{folder}: no such run folder")
    frequencies, sparameters, noise = [], [], []
    for sweep in SWEEPS:
        frequency, s = read_sparameters(folder, sweep)
        noise_frequency, factors, admittances = read_terminations(folder, sweep)
        same_grid(frequency, noise_frequency, f"the {sweep} S-parameter and noise runs")
        for index in range(len(frequency)):
            try:
                noise.append(fit_noise(factors[index], admittances[index]))
            except MeasurementError as error:
                raise MeasurementError(f"{folder}, {frequency[index] / 1e9:.4g} GHz: {error}") from None
        frequencies.append(frequency)
        sparameters.append(s)
    frequency = np.concatenate(frequencies)
    s = np.concatenate(sparameters)
    order = np.argsort(frequency, kind="stable")
    keep = order[np.concatenate(([True], np.diff(frequency[order]) > 1e-6 * frequency[order][1:]))]
    fmin, gamma_opt, rn, f_50 = (np.array(values) for values in zip(*noise))
    return frequency[keep], s[keep], fmin[keep], gamma_opt[keep], rn[keep], f_50[keep]


def touchstone_text(frequency, s, fmin, gamma_opt, rn, comments, name="tsuga_lna"):
    """Touchstone 1.x text written by scikit-rf, noise block included."""
    import skrf

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency / 1e9, unit="GHz"), s=s, z0=Z0, name=name)
    network.comments = comments
    with np.errstate(divide="ignore", invalid="ignore"):
        network.set_noise_a(skrf.Frequency.from_f(frequency / 1e9, unit="GHz"), 10 * np.log10(fmin), gamma_opt, rn)
        text = network.write_touchstone(
            return_string=True, form="ma", write_noise=True,
            format_spec_freq="{:.9f}", format_spec_A="{:.7e}", format_spec_B="{:.4f}",
            format_spec_nf_freq="{:.9f}", format_spec_nf_min="{:.5f}", format_spec_g_opt_mag="{:.6f}",
            format_spec_g_opt_phase="{:.3f}", format_spec_rn="{:.6f}")
    check_noise_block(text, frequency, fmin, gamma_opt, rn)
    return text


def check_noise_block(text, frequency, fmin, gamma_opt, rn):
    """The noise rows scikit-rf wrote must give back our figures.

    scikit-rf rebuilds them from a correlation matrix, which has no finite form
    for Gamma_opt of -1 (an ideal shunt resistor), so such a file is refused.
    """
    lines = text.split("! Noise Data", 1)
    if len(lines) != 2:
        raise MeasurementError("scikit-rf wrote no noise block")
    rows = [line.split() for line in lines[1].splitlines() if line.strip() and not line.startswith("!")]
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError("scikit-rf wrote a noise block that cannot be read back") from None
    if table.shape != (len(frequency), 5) or not np.all(np.isfinite(table)):
        raise MeasurementError("scikit-rf wrote an incomplete noise block (NaN, or rows missing)")
    written_gamma = table[:, 2] * np.exp(1j * np.radians(table[:, 3]))
    if (not np.allclose(table[:, 0] * 1e9, frequency, rtol=1e-5)
            or not np.allclose(table[:, 1], 10 * np.log10(fmin), atol=1e-4)
            or not np.allclose(written_gamma, gamma_opt, atol=1e-5)
            or not np.allclose(table[:, 4] * Z0, rn, rtol=1e-5, atol=1e-5)):
        raise MeasurementError("the noise block scikit-rf wrote differs from the fitted noise parameters")


def at(frequency, values, hz):
    index = np.flatnonzero(np.isclose(frequency, hz, rtol=1e-6))
    if len(index) == 0:
        raise MeasurementError(f"no point at {hz / 1e9:.2f} GHz")
    return values[index[0]]


def db(values):
    return 20 * np.log10(np.maximum(np.abs(values), 1e-30))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="run folder with the forward, reverse and noise files")
    parser.add_argument("--out", required=True, help="the .s2p file to write")
    parser.add_argument("--title", default="tsuga-lna on its board model",
                        help="first comment line of the file")
    args = parser.parse_args(argv)
    try:
        frequency, s, fmin, gamma_opt, rn, f_50 = two_port(args.folder)
        corner = os.environ.get("SIGNOFF_CORNER")
        comments = [args.title,
                    "two-port between the board's in and out, 50 ohm at both planes",
                    "the next stage's 0.2 pF is not included; add it at port 2",
                    "noise parameters with the source at 290 K and the circuit at its own temperature"]
        if corner:
            comments.append(f"corner {corner}: {os.environ.get('SIGNOFF_PROCESS', '?')}, "
                            f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")
        text = touchstone_text(frequency, s, fmin, gamma_opt, rn, "\n".join(comments), Path(args.out).stem)
    except MeasurementError as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    for hz in REPORT_HZ:
        label = band_label(hz)
        print(f"s21_{label}_db = {db(at(frequency, s[:, 1, 0], hz)):.4f}")
        print(f"s11_{label}_db = {db(at(frequency, s[:, 0, 0], hz)):.4f}")
        print(f"s22_{label}_db = {db(at(frequency, s[:, 1, 1], hz)):.4f}")
        print(f"nf_{label}_db = {10 * np.log10(at(frequency, f_50, hz)):.4f}")
        print(f"nfmin_{label}_db = {10 * np.log10(at(frequency, fmin, hz)):.4f}")
    centre = REPORT_HZ[1]
    label = band_label(centre)
    gamma = at(frequency, gamma_opt, centre)
    print(f"s12_{label}_db = {db(at(frequency, s[:, 0, 1], centre)):.4f}")
    print(f"rn_{label}_ohm = {at(frequency, rn, centre):.4f}")
    print(f"gamma_opt_{label}_mag = {abs(gamma):.4f}")
    print(f"gamma_opt_{label}_deg = {np.degrees(np.angle(gamma)):.2f}")
    print(f"wrote {out} ({len(frequency)} frequencies, 0.1 to 10 GHz)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
