"""Model bench: block runs at the corner, the model built from them, and its S21 against the whole circuit's."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from tsuga_lna.model import CENTRE_HZ, EXTRACTED_NETS, Board, Coil, Lna, Mos, cubic_fit, describing_fit
from tsuga_lna.nf import noise_factor
from tsuga_lna.spicedata import MeasurementError, column, read_wrdata
from tsuga_lna.tone import phasor

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("bias", "input", "cascode", "buffer", "whole")
BAND = (2.11e9, 2.14e9, 2.17e9)
FOLLOWER_SWINGS = ("0.02", "0.04", "0.08", "0.12", "0.16")
MOS_FIELDS = ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css",
              "cgsol", "cgdol", "cjs", "cjd", "rg", "sid")
RF_BLOCKS = ("lna_input", "lna_cascode", "lna_buffer")
# each RF device by its gate net in the extraction, and one net its channel touches
RF_DEVICES = {"XM1": ("xinput_g", "x"), "XM2": ("xcascode_g2", "x"), "XM3": ("ld", "xbuffer_src"),
              "XM4": ("vb3", "xbuffer_src")}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$")
SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# reading ngspice output

def printed_values(log_path):
    """Every 'name = number' line that a deck printed."""
    values = {}
    for number, line in enumerate(Path(log_path).read_text().splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            values[name] = float(text)
        except ValueError:
            raise MeasurementError(f"{log_path}:{number}: {name} is not a number ({text!r})") from None
        if not math.isfinite(values[name]):
            raise MeasurementError(f"{log_path}:{number}: {name} is {text}")
    return values


def need(values, names, source):
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{source}: no value for {', '.join(missing)}")
    return [values[name] for name in names]


def spice_number(text):
    text = text.lower()
    match = re.fullmatch(r"([-+0-9.e]+)(meg|[fpnumkg])?", text)
    if not match:
        raise MeasurementError(f"cannot read the SPICE number {text!r}")
    return float(match.group(1)) * SPICE_SUFFIX.get(match.group(2) or "", 1.0)


# the board and the extracted wiring

def read_board(board_path, ports_path):
    coils, pads = {}, {}
    for line in Path(board_path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        settings = dict(field.split("=", 1) for field in fields if "=" in field)
        if "coil" in fields:
            coils[fields[0].lower()] = Coil(spice_number(settings["l"]), spice_number(settings["q"]))
        elif fields[0].lower().startswith("cpad"):
            pads[fields[0].lower()] = spice_number(fields[3])
    load = {}
    for line in Path(ports_path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("Rload", "Cnext"):
            load[fields[0]] = spice_number(fields[3])
    try:
        return Board(lg=coils["xlg"], ls=coils["xls"], ld=coils["xld"], pad_in=pads["cpad_in"],
                     pad_out=pads["cpad_out"], load_resistance=load["Rload"], load_capacitance=load["Cnext"])
    except KeyError as missing:
        raise MeasurementError(f"{board_path} or {ports_path}: no {missing} on the board") from None


def read_parasitics(netlist_path):
    """Capacitors of the extracted core on the RF nets; any other net is taken as AC ground."""
    parasitics = []
    seen = set()
    inside = False
    for line in Path(netlist_path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        word = fields[0].lower()
        if word == ".subckt":
            inside = len(fields) > 1 and fields[1] == "lna_core"
        elif word == ".ends":
            inside = False
        elif inside and word.startswith("c") and len(fields) >= 4:
            seen.update(fields[1:3])
            a, b = EXTRACTED_NETS.get(fields[1]), EXTRACTED_NETS.get(fields[2])
            if a is None and b is None:
                continue
            if a == b:
                continue
            parasitics.append((a, b, spice_number(fields[3])))
    # an extraction that renamed an RF net would leave its wiring out unnoticed
    missing = sorted(set(EXTRACTED_NETS) - seen)
    if seen and missing:
        raise MeasurementError(f"{netlist_path}: no capacitance on the RF nets {', '.join(missing)}")
    return parasitics


# the runs

def spice_environment(folder):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit_init = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not kit_init.is_file():
        raise MeasurementError(f"{kit_init}: the kit's ngspice start-up file is missing")
    (folder / ".spiceinit").write_text(kit_init.read_text() + "\nset num_threads=1\n")
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    return environment


def prepare(folder, header, netlist):
    """Decks, blocks and board in the run folder.

    Against an extracted core the RF blocks' devices are written as the layout
    draws them, one finger repeated (m=) with the extraction's own diffusion
    and pre_layout=0, because each drawn finger carries its own outer fringe
    capacitance that one multi-finger device spreads over all of them.
    """
    text = Path(netlist).read_text()
    drawn = drawn_fingers(text) if "pre_layout=0" in text else None
    for path in (ROOT / "spice").glob("*.spice"):
        lines = path.read_text().splitlines()
        if drawn is not None and path.stem in RF_BLOCKS:
            lines = [as_drawn(line, drawn) for line in lines]
        (folder / path.name).write_text("\n".join(lines) + "\n")
    for path in (ROOT / "fixture").glob("*.spice"):
        shutil.copy(path, folder / path.name)
    for name in DECKS:
        shutil.copy(ROOT / "benches" / "model" / f"{name}.sp", folder / f"{name}.sp")
    if Path(header).resolve() != (folder / "header.spice").resolve():
        shutil.copy(header, folder / "header.spice")
    if Path(netlist).resolve() != (folder / "cells.spice").resolve():
        shutil.copy(netlist, folder / "cells.spice")


def drawn_fingers(text):
    """Extracted MOS instances of lna_core by gate net: (drain, source, settings) each."""
    fingers = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or not fields[5].startswith("sg13_lv_"):
            continue
        settings = {key: spice_number(value) for key, value in
                    (field.split("=", 1) for field in fields[6:] if "=" in field) if key != "pre_layout"}
        fingers.setdefault(fields[2], []).append((fields[1], fields[3], settings))
    return fingers


def as_drawn(line, drawn):
    fields = line.split()
    if not fields or fields[0] not in RF_DEVICES:
        return line
    gate_net, other_net = RF_DEVICES[fields[0]]
    settings = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
    count = int(settings.get("ng", "1"))
    width = spice_number(settings["w"]) / count
    length = spice_number(settings["l"])
    fingers = [item for drain, source, item in drawn.get(gate_net, []) if other_net in (drain, source)]
    if len(fingers) != count:
        raise MeasurementError(
            f"{fields[0]}: the extraction has {len(fingers)} fingers on {gate_net}, the schematic {count}")
    for item in fingers:
        if not (math.isclose(item["w"], width, rel_tol=1e-6) and math.isclose(item["l"], length, rel_tol=1e-6)):
            raise MeasurementError(f"{fields[0]}: a drawn finger on {gate_net} is not {width:g} by {length:g}")
    mean = {key: sum(item[key] for item in fingers) / count for key in ("ad", "as", "pd", "ps")}
    geometry = " ".join(f"{key}={value:.6g}" for key, value in mean.items())
    return (f"{' '.join(fields[:6])} w={width:.6g} l={length:.6g} ng=1 m={count} {geometry} pre_layout=0"
            f"  $ as drawn: {count} fingers")


def run_deck(folder, name, environment, timeout=900):
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        try:
            result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment,
                                    stdout=output, stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise MeasurementError(f"{name}.sp ran longer than {timeout} s") from None
    text = log.read_text()
    if result.returncode != 0:
        raise MeasurementError(f"{name}.sp: ngspice exited with {result.returncode} (see {log})")
    for marker in ("Error", "error:", "Simulation interrupted", "no simulations run", "Unknown model"):
        if marker in text:
            raise MeasurementError(f"{name}.sp: ngspice reported '{marker}' (see {log})")
    return printed_values(log)


def mos(values, prefix, source):
    return Mos(*need(values, [f"{prefix}_{name}" for name in MOS_FIELDS], source))


def follower_series(folder):
    """c1, c2, c3 of the output voltage against the LD swing, from the 2.14 GHz drive runs."""
    swings, fundamentals, seconds = [], [], []
    for swing in FOLLOWER_SWINGS:
        path = folder / f"buffer_drive_{swing}.dat"
        data = read_wrdata(path)
        time = column(data, "time", path).real
        out = column(data, "v(out)", path).real
        ld = column(data, "v(ld)", path).real
        start, stop = time[-1] - 5e-9, time[-1]
        drive = phasor(time, ld, start, stop)
        if abs(abs(drive) / float(swing) - 1) > 0.02:
            raise MeasurementError(f"{path}: LD swing {abs(drive):.4f} V where {swing} V was set")
        fundamental = phasor(time, out, start, stop)
        second = phasor(time, out, start, stop, harmonic=2)
        # memoryless view: undo the stage's phase at the tone, twice for the second harmonic
        rotation = (fundamental / abs(fundamental)) ** 2
        swings.append(abs(drive))
        fundamentals.append(abs(fundamental))
        seconds.append((second / rotation).real)
    c1, c3 = describing_fit(swings, fundamentals)
    # second harmonic: c2 A^2 / 2
    basis = 0.5 * np.asarray(swings) ** 2
    c2 = float(np.dot(basis, seconds) / np.dot(basis, basis))
    return c1, c2, c3


def input_series(folder, gate_bias):
    path = folder / "input_drive.dat"
    data = read_wrdata(path)
    sweep = column(data, "v-sweep", path).real
    current = column(data, "id", path).real
    return cubic_fit(sweep - gate_bias, current)


def build(folder, temperature, environment):
    """The model's parameters from the block runs in folder."""
    bias = run_deck(folder, "bias", environment)
    names = ("bias_vb1", "bias_vb2", "bias_vb3", "bias_x", "bias_ls", "bias_id1", "bias_ld")
    need(bias, names + ("vb3_filter_c", "vb3_filter_r", "vb3_hold_c"), "bias.sp")
    (folder / "bias.spice").write_text("".join(f".param {name} = {bias[name]:.9e}\n" for name in names))

    block = {}
    for name in ("input", "cascode", "buffer"):
        block.update(run_deck(folder, name, environment))
    passives = dict(zip(
        ("cin", "cin_r", "rb", "cb", "cb_r", "rg", "ct", "ct_r", "rt", "cout", "cout_r"),
        need(block, ("cin_c", "cin_r", "rb_r", "cb_c", "cb_r", "rg_r", "ct_c", "ct_r", "rt_r", "cout_c", "cout_r"),
             "block runs")))
    lna = Lna(board=read_board(folder / "lna_board.spice", folder / "ports.spice"),
              m1=mos(block, "m1", "input.sp"), m2=mos(block, "m2", "cascode.sp"),
              m3=mos(block, "m3", "buffer.sp"), m4=mos(block, "m4", "buffer.sp"),
              vb3_filter_c=bias["vb3_filter_c"], vb3_filter_r=bias["vb3_filter_r"], vb3_hold_c=bias["vb3_hold_c"],
              temperature=temperature,
              parasitics=read_parasitics(folder / "cells.spice"),
              **passives)
    checks = block_checks(lna, block)
    series_in = input_series(folder, bias["bias_vb1"])
    series_out = follower_series(folder)
    return lna, checks, series_in, series_out


def block_checks(lna, block):
    """Each block's own AC run against the same block in the model, in dB."""
    pairs = (
        ("input_block_error_db", lna.input_block(), ("input_gm_re", "input_gm_im"), "input.sp"),
        ("cascode_block_error_db", lna.cascode_block(), ("cascode_z_re", "cascode_z_im"), "cascode.sp"),
        ("buffer_block_error_db", lna.buffer_block(), ("buffer_gain_re", "buffer_gain_im"), "buffer.sp"),
    )
    checks = {}
    for name, model_value, parts, deck in pairs:
        measured = complex(*need(block, parts, deck))
        if measured == 0:
            raise MeasurementError(f"{deck}: the block's AC response is zero")
        checks[name] = 20 * math.log10(abs(model_value) / abs(measured))
    return checks


def transistor_nf_db(inoise):
    return 10 * math.log10(noise_factor(inoise))


def band_table(lna, cubic):
    lines = ["frequency_ghz  gain_db  s11_db  nf_db"]
    for frequency in BAND:
        lines.append(f"{frequency / 1e9:13.2f}  {20 * math.log10(abs(lna.s21(frequency))):7.2f}"
                     f"  {20 * math.log10(abs(lna.s11(frequency))):6.2f}  {lna.nf_db(frequency):5.2f}")
    lines.append(f"iip3_dbm {cubic.iip3_dbm():.2f} (a1 {cubic.a1:.4g}, a2 {cubic.a2:.4g}, a3 {cubic.a3:.4g})")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--temperature", type=float, default=os.environ.get("SIGNOFF_TEMP"))
    args = parser.parse_args(argv)
    try:
        for name in ("folder", "header", "netlist", "temperature"):
            if getattr(args, name) in (None, ""):
                raise MeasurementError(f"no {name}: run under signoff, or give --{name}")
        folder = Path(args.folder)
        prepare(folder, args.header, args.netlist)
        environment = spice_environment(folder)
        lna, checks, series_in, series_out = build(folder, float(args.temperature), environment)
        whole = run_deck(folder, "whole", environment)
        s21, s11_re, s11_im, inoise = need(whole, ("transistor_s21_2p14_db", "transistor_s11_2p14_re",
                                                   "transistor_s11_2p14_im", "transistor_inoise_2p14"), "whole.sp")
        cubic = lna.intercept(series_in, series_out)
    except (MeasurementError, OSError, ValueError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    gain = 20 * math.log10(abs(lna.s21(CENTRE_HZ)))
    reflection = lna.s11(CENTRE_HZ)
    nf = lna.nf_db(CENTRE_HZ)
    figures = {
        "gain_db": gain,
        "s11_db": 20 * math.log10(abs(reflection)),
        "nf_db": nf,
        "iip3_dbm": cubic.iip3_dbm(),
        "transistor_s21_db": s21,
        "s21_error_db": abs(gain - s21),
        # a deep null makes S11 in dB meaningless to compare, so the reflections' vector difference
        "s11_error": abs(reflection - complex(s11_re, s11_im)),
        "nf_error_db": abs(nf - transistor_nf_db(inoise)),
        **checks,
    }
    (folder / "table.txt").write_text(band_table(lna, cubic))
    # the model's own two-port, for a look beside the transistors' Touchstone file
    lna.network(np.geomspace(0.1e9, 10e9, 201)).write_touchstone(str(folder / "model"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
