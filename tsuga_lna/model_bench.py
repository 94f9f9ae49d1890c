"""Bench of the behavioural model at one corner."""
import argparse
import ast
import math
import operator
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

from tsuga_lna.model import (CENTRE_HZ, CORE_PORTS, EXTRACTED_NETS, LOAD, SOURCE, Admittance, Board, Coil, Decap,
                             Lna, Mos, polynomial_series)
from tsuga_lna.nf import noise_factor
from tsuga_lna.spicedata import MeasurementError, column, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("bias", "input", "cascode", "buffer", "supply", "pads", "decap", "sweep", "whole")
BAND = (2.11e9, 2.14e9, 2.17e9)
# the pad deck's sources by the die net each holds
PAD_SOURCES = {"rfin": "vrfin", "rfout": "vrfout", "en_pad": "ven", "vdd_die": "vvdd", "vss_die": "vvss"}
# the sweep deck's gate, drain and source columns for each device, and the bias names of its centre
SWEEPS = {
    "m1": (("v(g1)", "v(d1)", "v(s1)"), ("bias_vb1", "bias_x", "bias_ls")),
    "m2": (("v(g2)", "v(d2)", "v(s2)"), ("bias_vb2", "bias_ld", "bias_x")),
    "m3": (("v(g3)", "v(d3)", "v(xbuffer.src)"), ("bias_ld", "bias_vdd_die", "bias_src")),
    "m4": (("v(g4)", "v(xbuffer.src)", "source"), ("bias_vb3", "bias_src", None)),
}
GRADIENT_TOLERANCE = 0.03
HELD_LIMIT_UA = 1.0
SUPPLIES = ("vdd", "vss")
# nets of the extraction that a bias net may sit beside without entering the RF path
RETURNS = SUPPLIES + ("vss_out",)
# ends of the package range at which the intercept is also given, by figure label
LVSS_ENDS = (("0p25n", 0.25e-9), ("1n", 1e-9))
DECAP_TOLERANCE = 0.02
MOS_FIELDS = ("gm", "gmb", "gds", "cgg", "cgs", "cgd", "cdg", "cdd", "cds", "csg", "csd", "css",
              "cgsol", "cgdol", "cjs", "cjd", "rg", "sid")
RF_BLOCKS = ("lna_input", "lna_cascode", "lna_buffer")
# each RF device by its gate net in the extraction, and one net its channel touches
RF_DEVICES = {"XM1": ("xinput_g", "x"), "XM2": ("xcascode_g2", "x"), "XM3": ("ld", "xbuffer_src"),
              "XM4": ("vb3", "xbuffer_src")}
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s+=\s+(\S+)\s*$")
SPICE_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
BRACES = re.compile(r"\{[^}]*\}")
DEFINITION = re.compile(r"([a-z_][a-z0-9_]*)\s*=\s*(\{[^}]*\}|\S+)")
TOKEN = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?|([a-z_][a-z0-9_]*)|(\S))")
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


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


def spice_value(text, parameters, where):
    """A number, or a brace expression of numbers and parameters with + - * / and parentheses."""
    if not (text.startswith("{") and text.endswith("}")):
        return spice_number(text)
    pieces = []
    for number, suffix, name, other in TOKEN.findall(text[1:-1].lower()):
        if number:
            pieces.append(repr(float(number) * SPICE_SUFFIX.get(suffix, 1.0)))
        else:
            pieces.append(name or other)

    def evaluate(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, float):
            return node.value
        if isinstance(node, ast.Name):
            if node.id not in parameters:
                raise MeasurementError(f"{where}: no parameter {node.id} for {text}")
            return parameters[node.id]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](evaluate(node.left), evaluate(node.right))
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -evaluate(node.operand) if isinstance(node.op, ast.USub) else evaluate(node.operand)
        raise MeasurementError(f"{where}: the model cannot read the expression {text}")

    try:
        return float(evaluate(ast.parse(" ".join(pieces), mode="eval").body))
    except (SyntaxError, ZeroDivisionError):
        raise MeasurementError(f"{where}: the model cannot read the expression {text}") from None


def board_parameters_of(lines, board_path, overrides):
    """The board's .param values in order of definition, with overrides put in place of their own."""
    definitions = []
    for number, line in enumerate(lines, start=1):
        fields = line.split(None, 1)
        if fields and fields[0] == ".param":
            found = DEFINITION.findall(fields[1] if len(fields) > 1 else "")
            if not found:
                raise MeasurementError(f"{board_path}:{number}: the model cannot read {line.strip()!r}")
            definitions += [(name, text, f"{board_path}:{number}") for name, text in found]
    unknown = sorted(set(overrides) - {name for name, _, _ in definitions})
    if unknown:
        raise MeasurementError(f"{board_path}: the board has no parameter {', '.join(unknown)}")
    parameters = {}
    for name, text, where in definitions:
        parameters[name] = overrides[name] if name in overrides else spice_value(text, parameters, where)
    return parameters


# the board and the extracted wiring

# The fixture runs with the die's vss as the simulator's node 0 and the board's ground as
# board_gnd, which only the solver cares about. The model's nodal equations are referred to
# the board's ground, as the ports are, so board_gnd becomes its ground 0 and the die's vss
# its node vss_die. A probe (E... out 0 pin board_gnd 1) names the pin whose voltage it reads.
FIXTURE_NETS = {"board_gnd": "0", "0": "vss_die"}


def board_probes(lines, board_path):
    """{pin: probe} of the fixture's probe lines: unit-gain VCVS from a pin against board_gnd to node 0."""
    probes = {}
    for number, line in enumerate(lines, start=1):
        fields = line.lower().split()
        if not fields or fields[0][0] != "e":
            continue
        if len(fields) == 6 and fields[2] == "0" and fields[4] == "board_gnd" and spice_number(fields[5]) == 1:
            probes[fields[3]] = fields[1]
        else:
            raise MeasurementError(f"{board_path}:{number}: the model cannot read {line.strip()!r}")
    return probes


def read_board(board_path, ports_path, overrides=None):
    """The board's passives, couplings and pad devices, and the core's nets, from the fixture.

    Nets come out in the model's names (FIXTURE_NETS, and each probed pin as its probe).
    Values are taken at the board's .param values, or at overrides of them by name.
    """
    elements, couplings, pad_devices, coils = [], [], [], {}
    core = None
    # an expression in braces is one field, whatever its spaces
    original = Path(board_path).read_text().splitlines()
    lines = [BRACES.sub(lambda match: match.group(0).replace(" ", ""), line.lower()) for line in original]
    parameters = board_parameters_of(lines, board_path, overrides or {})
    rename = dict(FIXTURE_NETS, **board_probes(lines, board_path))

    def net(name):
        return rename.get(name, name)

    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0][0] == "e" or fields[0] == ".param":
            continue
        where = f"{board_path}:{number}"
        name, letter = fields[0], fields[0][0]
        if letter in "rlc" and len(fields) == 4:
            elements.append((name, letter.upper(), net(fields[1]), net(fields[2]),
                             spice_value(fields[3], parameters, where)))
        elif letter == "k" and len(fields) == 4:
            couplings.append((fields[1], fields[2], spice_value(fields[3], parameters, where)))
        elif letter == "x":
            words = [field for field in fields[1:] if "=" not in field]
            settings = [field for field in fields[1:] if "=" in field]
            kind = words.pop()
            nets = [net(word) for word in words]
            if kind == "coil":
                coil = read_coil(dict(field.split("=", 1) for field in settings), parameters, where)
                coils[name] = coil
                middle = f"{name}.mid"
                elements.append((f"{name}.l1", "L", nets[0], middle, coil.inductance))
                elements.append((f"{name}.r1", "R", middle, nets[1], coil.resistance))
            elif kind == "lna_core":
                if len(nets) != len(CORE_PORTS):
                    raise MeasurementError(f"{where}: lna_core has {len(CORE_PORTS)} ports, the instance {len(nets)}")
                core = dict(zip(CORE_PORTS, nets))
            else:
                pad_devices.append(" ".join([original[number - 1].split()[0], *nets, kind, *settings]))
        else:
            raise MeasurementError(f"{where}: the model cannot read {line.strip()!r}")
    if core is None:
        raise MeasurementError(f"{board_path}: no lna_core instance")
    inductors = {item[0] for item in elements if item[1] == "L"}
    for first, second, _ in couplings:
        if first not in inductors or second not in inductors:
            raise MeasurementError(f"{board_path}: a coupling names {first} and {second}, not both inductors")
    load = {}
    for line in Path(ports_path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in ("Rload", "Cnext"):
            load[fields[0]] = spice_number(fields[3])
    if set(load) != {"Rload", "Cnext"}:
        raise MeasurementError(f"{ports_path}: no Rload or Cnext in the load")
    board = Board(elements=elements, couplings=couplings, core=core, pad_devices=pad_devices, coils=coils,
                  parameters=parameters, load_resistance=load["Rload"], load_capacitance=load["Cnext"])
    connected = {net for _, _, a, b, _ in elements for net in (a, b)}
    for net in (SOURCE, LOAD):
        if net not in connected:
            raise MeasurementError(f"{board_path}: nothing on the board net {net} (is its probe there?)")
    return board


def read_coil(settings, parameters, where):
    if "l" not in settings or not {"q", "r"} & set(settings):
        raise MeasurementError(f"{where}: a coil needs l and either q or r")
    series = spice_value(settings["r"], parameters, where) if "r" in settings else None
    q = spice_value(settings["q"], parameters, where) if "q" in settings else math.inf
    return Coil(spice_value(settings["l"], parameters, where), q, series)


def board_parameters(board):
    """The values of the board that the block decks load their blocks with."""
    try:
        tank = board.coils["xld"]
        pad = board.element("cpad_out")[4]
    except KeyError as missing:
        raise MeasurementError(f"no {missing} on the board") from None
    return {"tank_l": tank.inductance, "tank_r": tank.resistance, "pad_out_c": pad}


def read_parasitics(netlist_path):
    """Capacitors of the extracted core on the RF nets and between the supplies.

    A capacitor from an RF net to any other net is taken to the die's vss. One
    from a supply to a bias net is left to the supply block's own run, since
    the bias nets follow either supply.
    """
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
            if a == b or None in (a, b) and (a in RETURNS or b in RETURNS):
                continue
            a, b = a or "vss", b or "vss"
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
    blocks = sorted((ROOT / "spice").glob("*.spice"))
    for path in blocks:
        lines = path.read_text().splitlines()
        if drawn is not None and path.stem in RF_BLOCKS:
            lines = [as_drawn(line, drawn) for line in lines]
        (folder / path.name).write_text("\n".join(lines) + "\n")
    (folder / "blocks.spice").write_text("".join(f".include {path.name}\n" for path in blocks))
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


def device_series(folder, name, bias, device):
    """Drain-current series of one device from its sweep files, its slope held to the operating point's."""
    columns, centre_names = SWEEPS[name]
    paths = sorted(folder.glob(f"{name}_sweep_*.dat"))
    if not paths:
        raise MeasurementError(f"{folder}: no sweep files of {name}")
    voltages, current = [], []
    for path in paths:
        data = read_wrdata(path)
        voltages.append(np.column_stack([column(data, item, path).real for item in columns]))
        current.append(column(data, "id", path).real)
    centre = [0.0 if item is None else bias[item] for item in centre_names]
    series = polynomial_series(np.vstack(voltages), np.concatenate(current), centre)
    # gate, drain and source slopes of the operating point, where the sweep moved them
    expected = np.array([device.gm, device.gds, -(device.gm + device.gds + device.gmb)])
    moved = series.gradient != 0
    error = np.abs(series.gradient - expected)[moved].max() / device.gm
    if error > GRADIENT_TOLERANCE:
        raise MeasurementError(
            f"{name}: the sweep's slopes {np.round(series.gradient, 5)} miss the operating point's "
            f"{np.round(expected, 5)} by {100 * error:.1f} % of gm")
    return series


def pad_ring(folder, board):
    """The pad ring's admittance among the die nets, one column a driven net."""
    for line in board.pad_devices:
        nets = [field.lower() for field in line.split()[1:] if "=" not in field][:-1]
        foreign = sorted(set(nets) - set(PAD_SOURCES))
        if foreign:
            raise MeasurementError(f"pad device {line.split()[0]} touches {', '.join(foreign)}, which pads.sp does not hold")
    nets = tuple(PAD_SOURCES)
    matrix = np.zeros((len(nets), len(nets)), complex)
    for column_index, net in enumerate(nets):
        path = folder / f"pads_{PAD_SOURCES[net]}.dat"
        data = read_wrdata(path)
        for row, other in enumerate(nets):
            values = column(data, f"i({PAD_SOURCES[other]})", path)
            if len(values) != 1:
                raise MeasurementError(f"{path}: {len(values)} frequencies where one was run")
            # a source's current runs from its node through it, so the circuit takes its negative
            matrix[row, column_index] = -values[0]
    return Admittance(nets, matrix, CENTRE_HZ)


def supply_block(values):
    """The reference and the mirror between the die's vdd and vss, from the supply deck's figures."""
    held, real, imaginary = need(values, ("supply_held_ua", "supply_y_re", "supply_y_im"), "supply.sp")
    if held > HELD_LIMIT_UA:
        raise MeasurementError(f"supply.sp: the held bias lines carry {held:.3g} uA, so the block is off its bias")
    admittance = complex(real, imaginary)
    return Admittance(SUPPLIES, np.array([[admittance, -admittance], [-admittance, admittance]]), CENTRE_HZ)


def core_decap(folder):
    """The core nets of the decap's plates (its vdd and ret pins) in lna_core's schematic, or None."""
    inside = False
    for path in sorted(folder.glob("lna_*.spice")):
        for line in path.read_text().splitlines():
            fields = line.lower().split()
            if not fields:
                continue
            if fields[0] == ".subckt":
                inside = len(fields) > 1 and fields[1] == "lna_core"
            elif fields[0] == ".ends":
                inside = False
            elif inside and fields[0].startswith("x") and fields[-1] == "lna_decap":
                if len(fields) != 5:
                    raise MeasurementError(f"{path}: lna_decap takes three nets, {line.strip()!r}")
                return fields[1], fields[2]
    return None


def decap_fit(folder, nets):
    """Series R and C of the decap block across the band, held to each frequency."""
    path = folder / "decap.dat"
    data = read_wrdata(path)
    frequency = column(data, "frequency", path).real
    impedance = column(data, "z", path)
    omega = 2 * math.pi * frequency
    resistance = float(np.mean(impedance.real))
    elastance = float(np.mean(-impedance.imag * omega))
    if elastance <= 0:
        raise MeasurementError(f"{path}: the decap is not capacitive across the band")
    fitted = resistance + 1 / (1j * omega / elastance)
    worst = float(np.max(np.abs(fitted - impedance) / np.abs(impedance)))
    if worst > DECAP_TOLERANCE:
        raise MeasurementError(f"{path}: a series R and C misses the decap by {100 * worst:.1f} % in the band")
    return Decap(nets[0], nets[1], 1 / elastance, resistance)


def build(folder, temperature, environment):
    """The model's parameters from the block runs in folder."""
    board = read_board(folder / "lna_board.spice", folder / "ports.spice")
    (folder / "board.spice").write_text(
        "".join(f".param {name} = {value:.9e}\n" for name, value in board_parameters(board).items()))
    (folder / "pad_ring.spice").write_text("".join(f"{line}\n" for line in board.pad_devices))

    bias = run_deck(folder, "bias", environment)
    names = ("bias_vb1", "bias_vb2", "bias_vb3", "bias_x", "bias_ls", "bias_id1", "bias_ld", "bias_src",
             "bias_rfin", "bias_rfout", "bias_en_pad", "bias_vdd_die")
    need(bias, names + ("vb3_filter_c", "vb3_filter_r", "vb3_hold_c"), "bias.sp")
    (folder / "bias.spice").write_text("".join(f".param {name} = {bias[name]:.9e}\n" for name in names))

    block = {}
    for name in ("input", "cascode", "buffer"):
        block.update(run_deck(folder, name, environment))
    passives = dict(zip(
        ("cin", "cin_r", "rb", "cb", "cb_r", "rg", "ct", "ct_r", "rt", "cout", "cout_r"),
        need(block, ("cin_c", "cin_r", "rb_r", "cb_c", "cb_r", "rg_r", "ct_c", "ct_r", "rt_r", "cout_c", "cout_r"),
             "block runs")))
    devices = {"m1": mos(block, "m1", "input.sp"), "m2": mos(block, "m2", "cascode.sp"),
               "m3": mos(block, "m3", "buffer.sp"), "m4": mos(block, "m4", "buffer.sp")}

    rest = supply_block(run_deck(folder, "supply", environment))

    ring = None
    if board.pad_devices:
        run_deck(folder, "pads", environment)
        ring = pad_ring(folder, board)
    decap = None
    nets = core_decap(folder)
    if nets is not None:
        run_deck(folder, "decap", environment)
        decap = decap_fit(folder, nets)
    run_deck(folder, "sweep", environment)
    series = {name: device_series(folder, name, bias, device) for name, device in devices.items()}

    lna = Lna(board=board, **devices,
              vb3_filter_c=bias["vb3_filter_c"], vb3_filter_r=bias["vb3_filter_r"], vb3_hold_c=bias["vb3_hold_c"],
              temperature=temperature, parasitics=read_parasitics(folder / "cells.spice"),
              pad_ring=ring, supply=rest, decap=decap, series=series, **passives)
    return lna, block_checks(lna, block)


def block_checks(lna, block):
    """Each block's own AC run against the same block in the model, in dB."""
    pairs = (
        ("input_block_error_db", lna.input_block(), ("input_gm_re", "input_gm_im"), "input.sp"),
        ("cascode_block_error_db", lna.cascode_block(lna.board.coils["xld"]), ("cascode_z_re", "cascode_z_im"),
         "cascode.sp"),
        ("buffer_block_error_db", lna.buffer_block(lna.board.element("cpad_out")[4]),
         ("buffer_gain_re", "buffer_gain_im"), "buffer.sp"),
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


def range_ends(lna, folder):
    """The model on the board at each end of lvss's range, lvdd nominal, by figure label."""
    ends = {}
    for label, inductance in LVSS_ENDS:
        board = read_board(folder / "lna_board.spice", folder / "ports.spice", {"lvss": inductance})
        ends[label] = replace(lna, board=board)
    return ends


def band_table(lna, products, ends, iip3_ends):
    lines = ["frequency_ghz  gain_db  s11_db  nf_db"]
    for frequency in BAND:
        lines.append(f"{frequency / 1e9:13.2f}  {20 * math.log10(abs(lna.s21(frequency))):7.2f}"
                     f"  {20 * math.log10(abs(lna.s11(frequency))):6.2f}  {lna.nf_db(frequency):5.2f}")
    cubic = products.cubic()
    lines.append(f"iip3_dbm {cubic.iip3_dbm():.2f} (a1 {cubic.a1:.4g}, a2 {cubic.a2:.4g}, a3 {cubic.a3:.4g})")
    lines.append("im3 shares " + ", ".join(f"{name} {share:.3f}" for name, share in products.shares().items()))
    lines.append("")
    lines.append("lvss_nh  gain_db  iip3_dbm")
    first, last = LVSS_ENDS[0][0], LVSS_ENDS[-1][0]
    for model, iip3 in ((ends[first], iip3_ends[first]), (lna, cubic.iip3_dbm()), (ends[last], iip3_ends[last])):
        lines.append(f"{model.board.parameters['lvss'] * 1e9:7.2f}  {20 * math.log10(abs(model.s21(CENTRE_HZ))):7.2f}"
                     f"  {iip3:8.2f}")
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
        lna, checks = build(folder, float(args.temperature), environment)
        whole = run_deck(folder, "whole", environment)
        s21, s11_re, s11_im, inoise = need(whole, ("transistor_s21_2p14_db", "transistor_s11_2p14_re",
                                                   "transistor_s11_2p14_im", "transistor_inoise_2p14"), "whole.sp")
        products = lna.intermodulation()
        shares = products.shares()
        ends = range_ends(lna, folder)
        iip3_ends = {label: model.intercept().iip3_dbm() for label, model in ends.items()}
    except (MeasurementError, OSError, ValueError, KeyError, np.linalg.LinAlgError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    gain = 20 * math.log10(abs(lna.s21(CENTRE_HZ)))
    reflection = lna.s11(CENTRE_HZ)
    nf = lna.nf_db(CENTRE_HZ)
    figures = {
        "gain_db": gain,
        "s11_db": 20 * math.log10(abs(reflection)),
        "nf_db": nf,
        "iip3_dbm": products.cubic().iip3_dbm(),
        **{f"iip3_lvss_{label}_dbm": value for label, value in iip3_ends.items()},
        **{f"im3_share_{name}": value for name, value in shares.items()},
        "transistor_s21_db": s21,
        "s21_error_db": abs(gain - s21),
        # a deep null makes S11 in dB meaningless to compare, so the reflections' vector difference
        "s11_error": abs(reflection - complex(s11_re, s11_im)),
        "nf_error_db": abs(nf - transistor_nf_db(inoise)),
        **checks,
    }
    (folder / "table.txt").write_text(band_table(lna, products, ends, iip3_ends))
    # the model's own two-port, for a look beside the transistors' Touchstone file
    lna.network(np.geomspace(0.1e9, 10e9, 201)).write_touchstone(str(folder / "model"))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
