# lna_core layout: the kit's PCells placed and wired by hand with gdstk
import json
import math
import os
import subprocess
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "gds"
GRID = 0.005

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
    "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0),
    "tm1": (126, 0), "mim": (36, 0), "vmim": (129, 0), "salblock": (28, 0),
    "polyres": (128, 0), "extblock": (111, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "topvia1"}


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# device sizes, read from the schematic so that the two cannot drift apart

def netlist_devices():
    devices = {}
    block = None
    for path in sorted((ROOT / "spice").glob("*.spice")):
        for line in path.read_text().splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                block = words[1]
            elif words[0][0] in "Xx" and block:
                params = dict(word.split("=", 1) for word in words if "=" in word)
                nets = [word for word in words[1:] if "=" not in word]
                devices[block, words[0]] = {"nets": nets[:-1], "model": nets[-1], **params}
    return devices


DEVICES = netlist_devices()


def core_ports():
    for line in (ROOT / "spice" / "lna_core.spice").read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "lna_core"]:
            return words[2:]
    raise SystemExit("layout: no .subckt lna_core in spice/lna_core.spice")


CORE_PORTS = core_ports()


def um(text):
    return float(text.rstrip("u"))


def device_width(block, name):
    # a MOS PCell's extent across its fingers: one gate and one 0.38 um strip a finger, 0.30 um at the ends
    device = DEVICES[block, name]
    return 0.30 + int(device.get("ng", "1")) * (0.38 + um(device["l"]))


# kit PCells, made by KLayout one at a time and read back

PCELL_KIND = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos", "rppd": "rppd", "cap_cmim": "cmim"}
_pcells = {}


def pcell_name(block, name):
    device = DEVICES[block, name]
    kind = PCELL_KIND[device["model"]]
    keys = {"nmos": ("w", "l", "ng"), "pmos": ("w", "l", "ng"), "rppd": ("w", "l", "b"), "cmim": ("w", "l")}[kind]
    params = {key: device.get(key, "1") for key in keys}
    label = kind + "_" + "_".join(f"{key}{params[key]}" for key in keys).replace(".", "p")
    return label, kind, params


def make_pcells(requests):
    missing = [(name, kind, params, str(OUT / "pcells" / f"{name}.gds"))
               for name, kind, params in requests if not (OUT / "pcells" / f"{name}.gds").exists()]
    if missing:
        (OUT / "pcells").mkdir(parents=True, exist_ok=True)
        env = dict(os.environ, PCELL_LIST=json.dumps(missing),
                   KLAYOUT_PATH=os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout")
        subprocess.run(["klayout", "-zz", "-r", str(ROOT / "layout" / "pcells.py")], env=env, check=True)
    for name, kind, params in requests:
        if name not in _pcells:
            library = gdstk.read_gds(str(OUT / "pcells" / f"{name}.gds"))
            _pcells[name] = library.cells[0]


def device_cell(block, name):
    return _pcells[pcell_name(block, name)[0]]


# drawing primitives

class Sheet:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1):
        layer, datatype = LAYERS[layer]
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))

    def place(self, cell, x, y, rotation=0, x_reflection=False):
        self.cell.add(gdstk.Reference(cell, (snap(x), snap(y)), rotation=rotation, x_reflection=x_reflection))

    def label(self, layer, text, x, y):
        number, _ = LAYERS[layer]
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=25))
        self.cell.add(gdstk.rectangle((snap(x) - 0.1, snap(y) - 0.1), (snap(x) + 0.1, snap(y) + 0.1),
                                      layer=number, datatype=2))

    def vias(self, layer, x0, y0, x1, y1, size, space, margin):
        # as many vias as fit with the margin to the box edge
        pitch = size + space
        count_x = max(1, int((x1 - x0 - 2 * margin + space) // pitch))
        count_y = max(1, int((y1 - y0 - 2 * margin + space) // pitch))
        start_x = (x0 + x1 - count_x * pitch + space) / 2
        start_y = (y0 + y1 - count_y * pitch + space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * pitch, start_y + j * pitch
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x0, y0, x1, y1, bottom, top):
        # metal box on every level from bottom to top, joined by via arrays
        levels = METALS[METALS.index(bottom):METALS.index(top) + 1]
        for level in levels:
            self.rect(level, x0, y0, x1, y1)
        for level in levels[:-1]:
            if level == "m5":
                self.vias("topvia1", x0, y0, x1, y1, 0.42, 0.42, 0.42)
            else:
                self.vias(VIAS[level], x0, y0, x1, y1, 0.19, 0.29, 0.06)

    def via1_pad(self, x, y):
        # one Via1 cut centred at x, y on its Metal1 landing
        self.rect("m1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.rect("via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def contacts(self, x0, y0, x1, y1):
        self.vias("cont", x0, y0, x1, y1, 0.16, 0.2, 0.07)

    def ptap(self, x0, y0, x1, y1):
        # substrate tie: p+ Activ with contacts under Metal1
        self.rect("activ", x0, y0, x1, y1)
        self.rect("psd", x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
        self.contacts(x0, y0, x1, y1)
        self.rect("m1", x0, y0, x1, y1)

    def ntap(self, x0, y0, x1, y1):
        # well tie: n+ Activ in NWell with contacts under Metal1
        self.rect("activ", x0, y0, x1, y1)
        self.rect("nwell", x0 - 0.24, y0 - 0.24, x1 + 0.24, y1 + 0.24)
        self.contacts(x0, y0, x1, y1)
        self.rect("m1", x0, y0, x1, y1)


class Mos:
    """A placed MOS PCell. Strip k is a source for even k and a drain for odd k."""

    def __init__(self, sheet, block, name, x, y, gate="below"):
        device = DEVICES[block, name]
        self.sheet, self.x, self.y = sheet, x, y
        self.fingers = int(device.get("ng", "1"))
        self.length = um(device["l"])
        self.width = um(device["w"]) / self.fingers
        self.pitch = 0.38 + self.length
        self.right = x + device_width(block, name)
        self.top = y + self.width
        sheet.place(device_cell(block, name), x, y)
        self.gate_side = gate
        if gate:
            self.gate_bar(gate)

    def strip(self, k):
        return self.x + 0.15 + k * self.pitch

    def strips(self, which):
        start = {"source": 0, "drain": 1, "all": 0}[which]
        step = 1 if which == "all" else 2
        return [self.strip(k) for k in range(start, self.fingers + 1, step)]

    def gate_bar(self, side):
        # poly bar across the finger ends with a contacted Metal1 strap
        first = self.x + 0.34
        last = first + (self.fingers - 1) * self.pitch + self.length
        centre = (first + last) / 2
        x0, x1 = min(first, centre - 0.15), max(last, centre + 0.15)
        if side == "below":
            y0, y1 = self.y - 0.54, self.y - 0.18
        else:
            y0, y1 = self.top + 0.18, self.top + 0.54
        self.sheet.rect("poly", x0, y0, x1, y1)
        self.sheet.contacts(x0, y0, x1, y1)
        self.sheet.rect("m1", x0, y0, x1, y1)
        self.gate_box = (x0, y0, x1, y1)

    def to_bus(self, which, y0, y1):
        # strips run out on Metal1 to a bus beside the Activ
        xs = self.strips(which)
        low, high = (self.top, y0) if y0 >= self.top else (y1, self.y)
        for x in xs:
            self.sheet.rect("m1", x - 0.08, low, x + 0.08, high)
        self.sheet.rect("m1", xs[0] - 0.08, y0, xs[-1] + 0.08, y1)

    def to_metal2(self, which, y0, y1, rows=1):
        # Via1 pads on the strips under a Metal2 bus across the device
        for x in self.strips(which):
            for row in range(rows):
                self.sheet.via1_pad(x, y0 + (row + 0.5) * (y1 - y0) / rows)
        xs = self.strips(which)
        self.sheet.rect("m2", xs[0] - 0.2, y0, xs[-1] + 0.2, y1)


def place_mim(sheet, block, name, x, y):
    """cap_cmim with its MIM's lower left at x, y; returns the plate boxes (top on TopMetal1, bottom on Metal5)."""
    cell = device_cell(block, name)
    sheet.place(cell, x, y)
    boxes = {}
    for layer in ("tm1", "m5"):
        number, datatype = LAYERS[layer]
        shapes = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (number, datatype)]
        boxes[layer] = (x + min(b[0][0] for b in shapes), y + min(b[0][1] for b in shapes),
                        x + max(b[1][0] for b in shapes), y + max(b[1][1] for b in shapes))
    return boxes["tm1"], boxes["m5"]


def place_rppd(sheet, block, name, x, y):
    """rppd strip upright with its body's lower left at x, y; returns the lower and upper head boxes on Metal1."""
    device = DEVICES[block, name]
    width, length = um(device["w"]), um(device["l"])
    sheet.place(device_cell(block, name), x, y)
    return (x + 0.02, y - 0.43, x + width - 0.02, y - 0.13), (x + 0.02, y + length + 0.13, x + width - 0.02, y + length + 0.43)


SPANS = {}


def reach(spine, y0, y1):
    low, high = SPANS.get(spine, (y0, y1))
    SPANS[spine] = (min(low, y0), max(high, y1))


def track(sheet, x0, x1, y, spine, height=0.3):
    """Metal2 track from x0 to x1 at y, carried on to its Metal3 spine and dropped there."""
    sheet.rect("m2", min(x0, spine - 0.25), y, max(x1, spine + 0.25), y + height)
    sheet.rect("via2", spine - 0.095, y + height / 2 - 0.095, spine + 0.095, y + height / 2 + 0.095)
    reach(spine, y, y + height)


# the supply spines are wide, since the bias band's currents come down them
WIDE_SPINES = {"vss": 10.0, "vdd": 10.0}
SPINE_WIDTH = {}


def strap(sheet, x0, y0, x1, y1, spine):
    """Metal4 strap onto a Metal3 spine, with Via3s where they cross."""
    half = SPINE_WIDTH.get(spine, 0.5) / 2
    sheet.rect("m4", min(x0, spine - half), y0, max(x1, spine + half), y1)
    sheet.vias("via3", spine - half, y0, spine + half, y1, 0.19, 0.29, 0.06)
    reach(spine, y0, y1)


class DeviceRow:
    """Devices of one type side by side, every net on its own Metal2 track.

    Sources and drains run up on Metal1 to tracks above the row, gate straps down
    to tracks below it. Each track ends on its net's Metal3 spine at spine_x[net].
    A tap strip runs along the top of the row and joins the bulk track at the left.
    """

    def __init__(self, sheet, block, names, x0, y0, spine_x, pmos=False):
        self.sheet = sheet
        bulk = "vdd" if pmos else "vss"
        devices = [DEVICES[block, name] for name in names]
        up = sorted({net for device in devices for net in (device["nets"][0], device["nets"][2])} | {bulk})
        down = sorted({device["nets"][1] for device in devices})
        height = max(um(device["w"]) / int(device.get("ng", "1")) for device in devices)
        self.tracks_up = {net: y0 + height + 0.5 + k * 0.6 for k, net in enumerate(up)}
        self.tracks_down = {net: y0 - 1.2 - k * 0.6 for k, net in enumerate(down)}
        self.bottom = y0 - 1.2 - len(down) * 0.6
        tap_y = y0 + height + 0.5 + len(up) * 0.6 + 0.2
        self.top = tap_y + 0.6
        self.start = {}
        x = x0
        for name, device in zip(names, devices):
            mos = Mos(sheet, block, name, x, y0, gate="below")
            drain, gate, source = device["nets"][:3]
            for k, strip in enumerate(mos.strips("all")):
                net = source if k % 2 == 0 else drain
                ty = self.tracks_up[net] + 0.15
                sheet.rect("m1", strip - 0.08, mos.top, strip + 0.08, ty + 0.145)
                sheet.via1_pad(strip, ty)
                self.start[True, net] = min(self.start.get((True, net), strip), strip)
            gx0, gy0, gx1, gy1 = mos.gate_box
            gx = (gx0 + gx1) / 2
            ty = self.tracks_down[gate] + 0.15
            sheet.rect("m1", gx - 0.08, ty - 0.145, gx + 0.08, gy1)
            sheet.via1_pad(gx, ty)
            self.start[False, gate] = min(self.start.get((False, gate), gx), gx)
            x = mos.right + 1.0
        self.right = x
        # each track runs from its first via to the spine, the bulk track from the tap
        self.start[True, bulk] = x0 - 1.4
        for up, tracks in ((True, self.tracks_up), (False, self.tracks_down)):
            for net, ty in tracks.items():
                track(sheet, self.start[up, net] - 0.2, self.start[up, net], ty, spine_x[net])

        # taps at the left end and along the top, joined to the bulk track
        tap = sheet.ntap if pmos else sheet.ptap
        tap(x0 - 1.3, y0 - 0.3, x0 - 0.7, y0 + height)
        tap(x0 - 1.3, tap_y, x - 1.0, tap_y + 0.6)
        sheet.rect("m1", x0 - 1.3, y0 + height, x0 - 0.7, tap_y)
        ty = self.tracks_up[bulk]
        sheet.vias("via1", x0 - 1.3, ty, x0 - 0.7, ty + 0.3, 0.19, 0.29, 0.055)
        if pmos:
            sheet.rect("nwell", x0 - 1.6, y0 - 0.6, x - 0.7, tap_y + 0.9)


def draw_strips(sheet, block, names, x0, y0, dummies=None):
    """Unit rppd strips upright in one row at a 3 um pitch, with a dummy strip at each end.

    Each dummy is shorted along its length on Metal1, so it carries no current; the
    caller ties that Metal1 to a net (a floating dummy leaves ngspice a node with no
    DC path). Returns the (low, high) head boxes of the named strips, in order, and
    appends the dummies' to the list dummies when one is given.
    """
    heads = []
    for index in range(len(names) + 2):
        owner = names[min(max(index - 1, 0), len(names) - 1)]
        low, high = place_rppd(sheet, block, owner, x0 + index * 3.0, y0)
        if index in (0, len(names) + 1):
            sheet.rect("m1", low[0], low[1], low[2], high[3])
            if dummies is not None:
                dummies.append((low, high))
        else:
            heads.append((low, high))
    return heads


class StripRow:
    """rppd strips upright at a 3 um pitch with a dummy at each end, every head on a net track.

    The first terminal's heads go down to tracks below the row, the second's up to
    tracks above. Tracks end on their net's Metal3 spine, as in DeviceRow. They are
    0.8 um wide because the reference current runs along them.
    """

    PITCH, HEIGHT = 1.2, 0.8

    def __init__(self, sheet, block, names, x0, y0, spine_x):
        devices = [DEVICES[block, name] for name in names]
        length = max(um(device["l"]) for device in devices)
        down = sorted({device["nets"][0] for device in devices})
        up = sorted({device["nets"][1] for device in devices} | {"vss"})  # vss for the dummies
        self.tracks_down = {net: y0 - 1.6 - k * self.PITCH for k, net in enumerate(down)}
        self.tracks_up = {net: y0 + length + 0.8 + k * self.PITCH for k, net in enumerate(up)}
        self.bottom = y0 - 0.4 - len(down) * self.PITCH
        self.top = y0 + length + 0.4 + len(up) * self.PITCH
        half = self.HEIGHT / 2
        dummies = []
        heads = draw_strips(sheet, block, names, x0, y0, dummies)

        # both dummies on vss, through their top heads
        for _, high in dummies:
            centre, ty = (high[0] + high[2]) / 2, self.tracks_up["vss"] + half
            sheet.rect("m1", centre - 0.3, high[1], centre + 0.3, ty + half)
            sheet.vias("via1", centre - 0.3, ty - half, centre + 0.3, ty + half, 0.19, 0.29, 0.055)

        # each head lands over the strip's whole width, eight Via1 cuts at 9 ohm each
        for device, (low, high) in zip(devices, heads):
            for net, head, tracks in ((device["nets"][0], low, self.tracks_down), (device["nets"][1], high, self.tracks_up)):
                ty = tracks[net] + half
                sheet.rect("m1", head[0], min(ty - half, head[1]), head[2], max(ty + half, head[3]))
                sheet.vias("via1", head[0], ty - half, head[2], ty + half, 0.19, 0.29, 0.055)
        self.left = x0 - 0.3
        self.right = x0 + (len(names) + 2) * 3.0
        for net, ty in list(self.tracks_up.items()) + list(self.tracks_down.items()):
            track(sheet, self.left, self.right, ty, spine_x[net], height=self.HEIGHT)


def unit_gate_bar(sheet, first, last, y0, y1):
    """Contacted poly bar across one-finger units from first to last, with a Via1 at its far end."""
    sheet.rect("poly", first + 0.34, y0, last + 0.47, y1)
    sheet.contacts(first + 0.34, y0, last + 0.47, y1)
    sheet.rect("m1", first + 0.34, y0, last + 0.47, y1)
    yc = (y0 + y1) / 2
    sheet.rect("via1", last + 0.2, yc - 0.095, last + 0.39, yc + 0.095)


def dummy_gate(sheet, x, y0, y1, edge):
    """A dummy unit's own gate stub, tied on Metal1 to its source strip at the Activ edge."""
    sheet.rect("poly", x + 0.255, y0, x + 0.555, y1)
    sheet.contacts(x + 0.255, y0, x + 0.555, y1)
    sheet.rect("m1", x + 0.07, y0, x + 0.555, y1)
    sheet.rect("m1", x + 0.07, min(y0, edge), x + 0.23, max(y0, edge))


def draw_unit_array(sheet, block, x0, y0, rows, kinds, gate_net, spine_x):
    """Separate one-finger units in rows, each row with its own Metal2 tracks above it.

    rows holds one letter a unit. kinds maps a letter to the device names it draws and
    the (source, drain) nets; "D" is a dummy whose every terminal goes to vss. The
    gate of every other unit is gate_net. Returns the top of the array and each
    row's Metal2 tracks (net to height).
    """
    nets = ["vss"] + sorted({net for letter, (_, source, drain) in kinds.items() for net in (source, drain)} - {"vss"})
    names = {letter: list(devices) for letter, (devices, _, _) in kinds.items()}
    some_device = next(iter(names.values()))[0]
    unit = device_cell(block, some_device)
    width = um(DEVICES[block, some_device]["w"])
    pitch_x, pitch_track = 1.1, 0.6
    row_height = 0.54 + width + 0.4 + len(nets) * pitch_track + 0.6
    right = x0 + max(len(row) for row in rows) * pitch_x + 0.5
    row_tracks = []

    def tie_to_track(x0, x1, bottom, top, vss_track):
        sheet.ptap(x0, bottom, x1, top)
        sheet.rect("m1", x0, top, x1, vss_track + 0.3)
        sheet.vias("via1", x0, vss_track, x1, vss_track + 0.3, 0.19, 0.29, 0.055)

    for index, row in enumerate(rows):
        y = y0 + index * row_height
        tracks = {net: y + width + 0.4 + k * pitch_track for k, net in enumerate(nets)}
        row_tracks.append(tracks)
        for net, ty in tracks.items():
            track(sheet, x0 - 1.4 if net == "vss" else x0, right + 0.5, ty, spine_x[net])
        actives = [k for k, letter in enumerate(row) if letter not in "DT"]
        for k, letter in enumerate(row):
            x = x0 + k * pitch_x
            if letter == "T":
                # substrate tie in the middle of a long row, clear of the gate bar
                tie_to_track(x + 0.1, x + 0.7, y, y + width, tracks["vss"])
                continue
            if letter == "D":
                sheet.place(unit, x, y)
                source = drain = "vss"
                dummy_gate(sheet, x, y - 0.54, y - 0.18, y)
            else:
                name = names[letter].pop(0)
                sheet.place(device_cell(block, name), x, y)
                source, drain = kinds[letter][1:]
            for strip, net in ((x + 0.15, source), (x + 0.66, drain)):
                ty = tracks[net] + 0.15
                sheet.rect("m1", strip - 0.08, y + width, strip + 0.08, ty)
                sheet.via1_pad(strip, ty)

        # common gate bar under the active units, carried over the end dummy on Metal2
        first, last = x0 + actives[0] * pitch_x, x0 + actives[-1] * pitch_x
        unit_gate_bar(sheet, first, last, y - 0.54, y - 0.18)
        track(sheet, last + 0.15, right + 0.5, y - 0.54, spine_x[gate_net], height=0.36)

        # substrate ties at both ends, which the dummies and the vss track share
        for tx in (x0 - 1.4, right - 0.1):
            tie_to_track(tx, tx + 0.6, y - 0.6, y + width, tracks["vss"])
    return y0 + len(rows) * row_height, row_tracks


# floorplan: bias band at the bottom, the RF rows across the middle, MIM plates on top

X1 = 6.0                     # M1's lower left; M2 sits 5 um above it
SPINE_X0 = 108.0             # the bias nets' Metal3 spines, one every 1.2 um
BUFFER_X = None              # M4's lower left on the M1 row, right of the spines
Y1 = RAIL_VDD = TOP_BAND = None   # set above the bias band once it is drawn


def set_rows(band_top, spine):
    global Y1, RAIL_VDD, TOP_BAND, BUFFER_X
    Y1 = band_top + 7.0
    BUFFER_X = max(spine.values()) + 5.0
    RAIL_VDD = (SPINE_X0 - 4.0, Y1 + 13.4, BUFFER_X + 66.0, Y1 + 16.4)
    TOP_BAND = Y1 + 19.4


def devices_of(block, prefix="X", model=None):
    return [name for (owner, name), device in DEVICES.items()
            if owner == block and name.startswith(prefix) and (model is None or device["model"] == model)]


def draw_signal_path(sheet, spine):
    """M1 and M2 with MB1 and MB2 beside them, the buffer, and the MIM plates above."""
    # M1, its ls bus out to the left edge on every metal up to TopMetal1
    m1 = Mos(sheet, "lna_input", "XM1", X1, Y1, gate="above")
    m1.to_bus("source", Y1 - 2.6, Y1 - 0.6)
    ls = (m1.strip(0) - 0.08, Y1 - 2.6, m1.strip(m1.fingers) + 0.08, Y1 - 0.6)
    sheet.stack(*ls, "m1", "m4")
    sheet.stack(0, Y1 - 3.6, ls[2], Y1 - 0.6, "m5", "tm1")
    sheet.vias("via4", ls[0], ls[1], ls[2], ls[3], 0.19, 0.29, 0.06)
    m1.to_metal2("drain", Y1 + 0.3, Y1 + m1.width - 0.3, rows=2)

    # substrate tie strip under the RF rows, on its own track to the vss spine
    sheet.ptap(0.5, Y1 - 4.9, m1.right + 2.0, Y1 - 4.3)
    track(sheet, 0.5, m1.right + 2.0, Y1 - 4.75, spine["vss"])
    for x in range(1, int(m1.right), 4):
        sheet.rect("via1", x, Y1 - 4.695, x + 0.19, Y1 - 4.505)

    # M2 above, x shared through one Metal2 plate over M1's drains and M2's source bus
    y2 = Y1 + 5
    m2 = Mos(sheet, "lna_cascode", "XM2", X1, y2, gate="above")
    m2.to_bus("source", y2 - 1.8, y2 - 0.6)
    # x crosses M1's gate strap on a few narrow bars only, to keep the gate-to-x overlap small
    sheet.rect("m2", m1.strip(1) - 0.2, Y1 + 0.3, m1.strip(m1.fingers - 1) + 0.2, Y1 + m1.width - 0.3)
    sheet.rect("m2", m1.strip(1) - 0.2, y2 - 1.8, m1.strip(m1.fingers - 1) + 0.2, y2 - 0.6)
    for k in range(1, m1.fingers, 16):
        sheet.rect("m2", m1.strip(k) - 0.3, Y1 + 0.3, m1.strip(k) + 0.3, y2 - 0.6)
    sheet.vias("via1", m1.strip(1), y2 - 1.8, m1.strip(m1.fingers - 1), y2 - 0.6, 0.19, 0.29, 0.06)
    m2.to_metal2("drain", y2 + 0.3, y2 + m2.width - 0.3, rows=2)
    ld = (m2.strip(1) - 0.2, y2 + 0.3, m2.strip(m2.fingers - 1) + 0.2, y2 + m2.width - 0.3)
    sheet.stack(*ld, "m2", "m5")

    # gate of M1 out to the left, up to Cin's bottom plate
    gx0, gy0, gx1, gy1 = m1.gate_box
    sheet.rect("m1", 0.5, gy0, gx0 + 1, gy1)
    sheet.stack(0.5, Y1 + 1.6, 2.8, Y1 + 3.2, "m1", "m4")

    # Metal4 over the whole gate bar, landed between the x bars: fed from one end
    # on its 0.36 um Metal1 alone, the bar put about 6 ohm in series with the
    # source. Metal3 there added 4 fF from gate to x.
    sheet.rect("m4", 0.5, gy0 - 0.1, gx1, gy1 + 0.1)
    for k in range(5, m1.fingers, 4):
        if (k - 1) % 16 == 0:
            continue
        xc, yc = m1.strip(k), (gy0 + gy1) / 2
        for metal in ("m2", "m3"):
            sheet.rect(metal, xc - 0.2, gy0, xc + 0.2, gy1)
        for via in ("via1", "via2", "via3"):
            sheet.rect(via, xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)
    sheet.rect("m4", 0.5, Y1 + 1.6, 2.8, TOP_BAND + 2)
    cin_top, cin_bottom = place_mim(sheet, "lna_input", "XCin", 0.6, TOP_BAND)
    sheet.stack(0.5, TOP_BAND - 0.6, 2.8, TOP_BAND + 2, "m4", "m5")

    # R_B upright between Cin and XCB: vb1 at the foot, the gate at the head
    rb_low, rb_high = place_rppd(sheet, "lna_input", "XRB", cin_bottom[2] + 1.4, TOP_BAND - 3.0)
    head = (rb_high[0], rb_high[1], rb_high[2], rb_high[1] + 1.2)
    sheet.stack(*head, "m1", "m5")
    sheet.rect("m5", cin_bottom[2] - 1.0, head[1], head[2], head[3])
    foot = (rb_low[0], rb_low[3] - 1.4, rb_low[2], rb_low[3])
    sheet.stack(*foot, "m1", "m4")
    strap(sheet, foot[0], Y1 + 12.0, foot[2], Y1 + 12.8, spine["vb1"])
    sheet.rect("m4", foot[0], Y1 + 12.0, foot[2], foot[3])

    # gate stopper on M2's gate strap, vb2 on its far head
    sx0, sy0, sx1, sy1 = m2.gate_box
    low, high = place_rppd(sheet, "lna_cascode", "XRG", sx1 - 9.0, sy1 + 0.8)
    sheet.rect("m1", low[0], sy0, low[2], low[3])
    vb2_at = (high[0], high[1], high[2], high[1] + 1.2)
    sheet.stack(*vb2_at, "m1", "m4")
    vb2_strap = (vb2_at[0], Y1 + 9.6, spine["vb2"] + 0.25, Y1 + 11.4)
    strap(sheet, *vb2_strap, spine["vb2"])
    sheet.rect("m4", vb2_at[0], vb2_at[1], vb2_at[2], vb2_strap[3])

    # XCB above, its top plate down onto the vb2 strap
    cb_top, cb_bottom = place_mim(sheet, "lna_cascode", "XCB", 41.0, TOP_BAND)
    sheet.rect("tm1", vb2_at[0], vb2_strap[1], vb2_at[0] + 6.0, cb_top[1] + 2.0)
    sheet.stack(vb2_at[0], vb2_strap[1], vb2_at[0] + 6.0, vb2_strap[3], "m4", "tm1")

    # MB1: separate units on M1's line with their gate bar above like M1's, sources
    # down to a bus of their own, which a wide TopMetal1 strap takes to the VSS pin
    mb_x = m1.right + 4.5
    mb1 = devices_of("lna_mirror", "XMB1_")
    units = ["D"] + mb1 + ["D"]
    for k, name in enumerate(units):
        x = mb_x + k * 1.1
        sheet.place(device_cell("lna_mirror", mb1[0] if name == "D" else name), x, Y1)
        strips = (x + 0.15, x + 0.66) if name == "D" else (x + 0.15,)
        for strip in strips:
            sheet.rect("m1", strip - 0.08, Y1 - 0.6, strip + 0.08, Y1)
        if name == "D":
            dummy_gate(sheet, x, Y1 + 2.18, Y1 + 2.54, Y1 + 2.0)
        else:
            sheet.rect("m1", x + 0.555, Y1 + 0.855, x + 0.765, Y1 + 1.145)
            sheet.rect("via1", x + 0.565, Y1 + 0.905, x + 0.755, Y1 + 1.095)
    first, last = mb_x + 1.1, mb_x + len(mb1) * 1.1
    unit_gate_bar(sheet, first, last, Y1 + 2.18, Y1 + 2.54)
    track(sheet, last + 0.15, last + 0.5, Y1 + 2.18, spine["iref"], height=0.36)
    track(sheet, first + 0.46, last + 0.86, Y1 + 0.6, spine["xrep"], height=0.8)
    mb1_end = mb_x + len(units) * 1.1
    mb1_bus = (mb_x + 0.07, Y1 - 2.6, mb1_end - 0.37, Y1 - 0.6)
    sheet.rect("m1", *mb1_bus)
    sheet.stack(*mb1_bus, "m1", "tm1")
    for tx in (mb_x - 1.4, mb1_end):
        sheet.ptap(tx, Y1 - 0.3, tx + 0.6, Y1 + 2.0)
        sheet.rect("m1", tx, mb1_bus[1], tx + 0.6, Y1 - 0.3)
    sheet.rect("m1", mb_x - 1.4, mb1_bus[1], mb1_end + 0.6, mb1_bus[3])
    vss_mb1 = (mb_x, 1.0, mb_x + 10.0, mb1_bus[3])
    sheet.rect("tm1", *vss_mb1)

    mb2 = Mos(sheet, "lna_mirror", "XMB2", mb_x + 2.0, y2 + 1.0, gate="above")
    mb2.to_bus("source", mb2.y - 1.5, mb2.y - 0.6)
    mb2.to_metal2("drain", mb2.y + 0.3, mb2.top - 0.3)
    xrep_bus = (mb2.strip(0) - 0.08, mb2.y - 1.5, mb2.strip(mb2.fingers) + 0.08, mb2.y - 0.6)
    track(sheet, xrep_bus[0], xrep_bus[2], xrep_bus[1], spine["xrep"], height=0.9)
    sheet.vias("via1", *xrep_bus, 0.19, 0.29, 0.06)
    track(sheet, mb2.strip(1) - 0.2, mb2.strip(mb2.fingers - 1) + 0.2, mb2.y + 0.3, spine["iref"],
          height=mb2.width - 0.6)
    bx0, by0, bx1, by1 = mb2.gate_box
    sheet.stack(bx0, by0, bx1, by1 + 0.8, "m1", "m4")
    sheet.rect("m4", bx0, by0, bx1, vb2_strap[3])

    # buffer: M4 on the M1 row, M3 above, the shared src bus between them
    m4 = Mos(sheet, "lna_buffer", "XM4", BUFFER_X, Y1, gate="below")
    m3 = Mos(sheet, "lna_buffer", "XM3", BUFFER_X + 2.0, Y1 + 4.4, gate="above")
    m4.to_bus("drain", Y1 + 2.6, Y1 + 3.8)
    m3.to_bus("source", Y1 + 2.6, Y1 + 3.8)
    src = (BUFFER_X + 0.07, Y1 + 2.6, max(m3.right, m4.right), Y1 + 3.8)
    sheet.rect("m1", *src)
    sheet.stack(*src, "m1", "m5")
    m4.to_metal2("source", Y1 + 0.3, Y1 + m4.width - 0.3, rows=2)
    m3.to_metal2("drain", Y1 + 4.7, Y1 + 4.4 + m3.width - 0.3, rows=2)
    buffer_vss = (m4.strip(0) - 0.2, Y1 + 0.3, m4.strip(m4.fingers) + 0.2, Y1 + m4.width - 0.3)
    buffer_vdd = (m3.strip(1) - 0.2, Y1 + 4.7, m3.strip(m3.fingers - 1) + 0.2, Y1 + 4.4 + m3.width - 0.3)
    sheet.stack(*buffer_vss, "m2", "m4")
    sheet.ptap(BUFFER_X, Y1 - 2.6, max(m3.right, m4.right), Y1 - 2.0)
    sheet.stack(m4.right - 2.0, Y1 - 2.6, m4.right, Y1 - 2.0, "m1", "m4")
    sheet.rect("m4", m4.right - 2.0, Y1 - 2.6, m4.right, buffer_vss[3])
    sheet.stack(*buffer_vdd, "m2", "m4")

    # vdd rail over the buffer, the M3 drains up onto it
    strap(sheet, *RAIL_VDD, spine["vdd"])
    for x in (buffer_vdd[0] + 4, (buffer_vdd[0] + buffer_vdd[2]) / 2, buffer_vdd[2] - 6):
        sheet.rect("m4", x, buffer_vdd[1], x + 2.0, RAIL_VDD[1])

    # ld on Metal5 from M2's drains over to M3's gate strap
    tx0, ty0, tx1, ty1 = m3.gate_box
    sheet.rect("m5", ld[0], ld[1], BUFFER_X + 1.6, ld[3])
    sheet.stack(BUFFER_X - 2.0, ld[1], BUFFER_X + 1.6, ty1, "m1", "m5")
    sheet.rect("m1", BUFFER_X - 2.0, ty0, tx1, ty1)

    # vb3 to M4's gate strap from below
    vx0, vy0, vx1, vy1 = m4.gate_box
    sheet.stack(vx0 - 2.5, vy0 - 1.0, vx0 + 0.5, vy1, "m1", "m4")
    sheet.rect("m1", vx0 - 2.5, vy0, vx1, vy1)
    strap(sheet, spine["vb3"], vy0 - 1.0, vx0 + 0.5, vy0 - 0.2, spine["vb3"])

    return {"ld": ld, "src": src, "m3": m3, "m4": m4, "buffer_vss": buffer_vss, "cin_top": cin_top, "vss_mb1": vss_mb1,
            "cb_bottom": cb_bottom, "ls": (0, Y1 - 3.6, ls[2], Y1 - 0.6)}


def draw_tank_and_output(sheet, parts, spine):
    """R_T and C_T above the vdd rail, the two Cout plates at the right edge."""
    ld, src, m3 = parts["ld"], parts["src"], parts["m3"]

    # R_T: vdd heads at the foot onto the rail, ld heads along the top
    strips = devices_of("lna_cascode", "XRT")
    dummies = []
    heads = draw_strips(sheet, "lna_cascode", strips, BUFFER_X + 1.0, TOP_BAND + 0.6, dummies)
    for low, _ in heads:
        sheet.stack(low[0], RAIL_VDD[3] - 1.0, low[2], low[3], "m1", "m4")
    top = heads[0][1]
    # the ld bar joins the strips' heads on Metal1 and crosses the left dummy on Metal2
    bar = (BUFFER_X - 2.0, top[1], heads[-1][1][2] + 3.0, top[1] + 1.4)
    sheet.rect("m1", top[0], bar[1], heads[-1][1][2], bar[3])
    sheet.rect("m2", bar[0], bar[1], heads[-1][1][2], bar[3])
    sheet.vias("via1", top[0], bar[1], heads[-1][1][2], bar[3], 0.19, 0.29, 0.06)
    sheet.stack(BUFFER_X - 2.0, bar[1], BUFFER_X, bar[3], "m1", "m5")
    # the dummies on vss, as R_ref's are, each through a substrate tie under its foot
    for low, _ in dummies:
        sheet.ptap(low[0] + 0.38, TOP_BAND - 1.3, low[2] - 0.38, TOP_BAND - 0.7)
        sheet.rect("m1", low[0] + 0.38, TOP_BAND - 0.7, low[2] - 0.38, low[1])

    # ld climbs on Metal5 beside the strips from M3's gate strap
    sheet.rect("m5", BUFFER_X - 2.0, ld[1], BUFFER_X, bar[3])

    # C_T: ld on the top plate, vdd on the bottom plate down to the rail
    ct_top, ct_bottom = place_mim(sheet, "lna_cascode", "XCT", bar[2] + 4.0, TOP_BAND)
    sheet.stack(BUFFER_X - 2.0, bar[1] - 0.3, BUFFER_X, bar[3] + 0.3, "m5", "tm1")
    sheet.rect("tm1", BUFFER_X - 2.0, bar[1] - 0.3, ct_top[0] + 2.0, bar[3] + 0.3)
    sheet.stack(ct_bottom[0], ct_bottom[1], ct_bottom[2], ct_bottom[1] + 2.0, "m4", "m5")
    sheet.rect("m4", ct_bottom[0], RAIL_VDD[1], ct_bottom[2], ct_bottom[1] + 2.0)

    # LD pin: C_T's top plate carried up to the top edge
    top_edge = max(TOP_BAND + 62.0, ct_top[3] + 8.0)
    sheet.rect("tm1", ct_top[0], ct_top[3], ct_top[0] + 4.0, top_edge)
    pins = {"ld": ("tm1", ct_top[0], top_edge - 2.0, ct_top[0] + 4.0, top_edge)}

    # Cout: one plate below the RF rows and one above, src on both bottom plates
    size = um(DEVICES["lna_buffer", "XC1"]["w"])
    left = max(ct_bottom[2], src[2], RAIL_VDD[2]) + 4.0
    low_top, low_bottom = place_mim(sheet, "lna_buffer", "XC1", left, Y1 - size - 2.0)
    high_top, high_bottom = place_mim(sheet, "lna_buffer", "XC2", left, Y1 + 8.0)
    sheet.rect("m5", src[0], src[1], left - 0.6, src[3])
    sheet.rect("m5", left - 3.0, low_bottom[1], left - 0.6, high_bottom[3])
    rfout = (high_top[2] - 2.0, low_top[1], high_top[2] + 4.0, high_top[3])
    sheet.rect("tm1", *rfout)
    pins["rfout"] = ("tm1", rfout[2] - 2.0, Y1, rfout[2], Y1 + 4.0)
    return pins


def join_reference(sheet, ref, array_tracks, source):
    """Short wide joins between R_ref and the unit array, left of both.

    Through the spine column alone, R_ref's ends and its inner taps would see tens
    of ohm of 0.3 um Metal2 in series with its few hundred, which the capacitance-only
    extraction cannot show. Risers on Metal3 join the Kx sources to R_ref's top end,
    the 1x sources and R_ref's foot to the vss rail, and each tap's two tracks.
    """
    risers = {source: (0.6, 1.8), "vss": (2.6, 3.6)}
    strip_tracks = [(net, y, StripRow.HEIGHT) for net, y in list(ref.tracks_down.items()) + list(ref.tracks_up.items())]
    array_tracks = [(net, y, 0.3) for row in array_tracks for net, y in row.items()]
    for net, (x0, x1) in risers.items():
        landings = [(y, height) for track_net, y, height in array_tracks + strip_tracks if track_net == net]
        low = 1.0 if net == "vss" else min(y for y, _ in landings)
        high = max(y + height for y, height in landings)
        sheet.rect("m3", x0, low, x1, high)
        for y, height in landings:
            sheet.rect("m2", x0, y, ref.left + 0.5, y + height)
            sheet.vias("via2", x0, y, x1, y + height, 0.19, 0.29, 0.06)
    x0, x1 = risers["vss"]
    sheet.vias("via3", x0, 1.0, x1, 5.0, 0.19, 0.29, 0.06)

    # R_ref's inner taps, each from the foot of one strip to the heads of the next
    taps = sorted(set(ref.tracks_down) & set(ref.tracks_up) - {"vss", source})
    for index, net in enumerate(taps):
        down, up = ref.tracks_down[net], ref.tracks_up[net]
        x0 = 3.95 + 0.9 * index
        x1 = x0 + 0.6
        sheet.rect("m3", x0, down, x1, up + StripRow.HEIGHT)
        for y in (down, up):
            sheet.rect("m2", x0, y, ref.left + 0.5, y + StripRow.HEIGHT)
            sheet.vias("via2", x0, y, x1, y + StripRow.HEIGHT, 0.19, 0.29, 0.06)


def draw_antenna_nmos(sheet, block, name, row, x0):
    """An NMOS held off left of an NMOS row, its drain the diffusion of a gate net of the row.

    The drain goes on Metal1 to the via pad of that net's gate, which is the row's
    first device at x0, so the link passes only under the row's left tap, and it
    holds the gate from Metal1 up. The gate bar, below, and the source go on
    Metal1 to that tap, which is on vss.
    """
    net = DEVICES[block, name]["nets"][0]
    gate_x, centre = row.start[False, net], row.tracks_down[net] + 0.15
    if gate_x > min(x for (up, _), x in row.start.items() if not up):
        raise ValueError(f"{name}: the link to {net} would cross the gates of other devices")
    mos = Mos(sheet, block, name, x0 - 3.0, centre - um(DEVICES[block, name]["w"]) / 2, gate="below")
    drain, source = mos.strip(1), mos.strip(0)
    sheet.rect("m1", drain - 0.08, centre - 0.145, gate_x, centre + 0.145)
    gx0, gy0, gx1, gy1 = mos.gate_box
    sheet.rect("m1", source - 0.08, gy0, gx0, gy1)
    sheet.rect("m1", source - 0.08, gy0, source + 0.08, mos.top + 0.55)
    sheet.rect("m1", source - 0.08, mos.top + 0.25, x0 - 1.3, mos.top + 0.55)


def draw_bias_band(sheet, spine):
    """The reference's unit array and R_ref, then rows of the other bias and mirror devices.

    Every row lies left of the spine column, so that no two tracks share a height
    there; the bias MIM plates sit right of it and reach their spines on Metal4.
    """
    left, limit = 5.0, SPINE_X0 - 4.0

    # reference: 1x and Kx units in one common-centroid array, dummies at the row ends
    ones, kx = devices_of("lna_bias", "XN1_"), devices_of("lna_bias", "XN2_")
    drain, gate, source = DEVICES["lna_bias", kx[0]]["nets"][:3]
    per_row = (len(ones) + len(kx)) // 4
    outer, inner = [0] * per_row, [0] * per_row
    for pattern, place in ((outer, 0.2), (inner, 0.35)):
        for fraction in (place, 1 - place):
            pattern[min(per_row - 1, int(fraction * per_row))] = 1
    rows = []
    for pattern in (outer, inner, inner, outer):
        units = "".join("A" if bit else "K" for bit in pattern)
        half = len(units) // 2
        rows.append("D" + units[:half] + ("T" if len(units) > 24 else "") + units[half:] + "D")
    top, array_tracks = draw_unit_array(sheet, "lna_bias", left, 8.0, rows,
                          {"A": (ones, "vss", DEVICES["lna_bias", ones[0]]["nets"][0]), "K": (kx, source, drain)},
                          gate, spine)

    # R_ref above the array, then the mirror's strips
    y = top + 1.0
    strip_rows = []
    for block in ("lna_bias", "lna_mirror"):
        names = devices_of(block, model="rppd")
        drops = {DEVICES[block, name]["nets"][0] for name in names}
        strip_rows.append(StripRow(sheet, block, names, left + 1.0, y + 0.4 + len(drops) * StripRow.PITCH + 1.0, spine))
        y = strip_rows[-1].top + 1.0
    join_reference(sheet, strip_rows[0], array_tracks, source)

    # every other device in rows, NMOS first
    taken = set(ones + kx + devices_of("lna_mirror", "XMB1_") + ["XMB2"] + devices_of("lna_mirror", "XANT"))
    nmos_rows = []
    for model, pmos in (("sg13_lv_nmos", False), ("sg13_lv_pmos", True)):
        queue = [(block, name) for block in ("lna_bias", "lna_mirror") for name in devices_of(block, model=model)
                 if name not in taken]
        while queue:
            block = queue[0][0]
            row, width = [], 0.0
            while queue and queue[0][0] == block and (not row or left + width + device_width(*queue[0]) < limit):
                row.append(queue.pop(0))
                width += device_width(*row[-1]) + 1.0
            names = [name for _, name in row]
            gates = {DEVICES[block, name]["nets"][1] for name in names}
            y0 = y + 1.2 + len(gates) * 0.6 + 1.0
            built = DeviceRow(sheet, block, names, left + 1.6, y0, spine, pmos=pmos)
            y = built.top + 1.0 + (1.0 if pmos else 0.0)
            if not pmos:
                nmos_rows.append((block, built))

    # each antenna device beside the first NMOS row whose gates take its drain's net
    for name in devices_of("lna_mirror", "XANT"):
        net = DEVICES["lna_mirror", name]["nets"][0]
        row = next(row for block, row in nmos_rows if block == "lna_mirror" and net in row.tracks_down)
        draw_antenna_nmos(sheet, "lna_mirror", name, row, left + 1.6)

    # bias MIM plates right of the spines, top plates on Metal4 straps to their spines
    x = max(spine.values()) + 6.0
    plates = [(block, name) for block in ("lna_bias", "lna_mirror") for name in devices_of(block, model="cap_cmim")]
    for index, (block, name) in enumerate(plates):
        top_net = DEVICES[block, name]["nets"][0]
        plate_top, plate_bottom = place_mim(sheet, block, name, x, 8.0 + 3.0 * len(plates))
        low = plate_bottom[1] - 3.0 * (index + 1)
        sheet.rect("tm1", plate_top[0], low, plate_top[0] + 2.0, plate_top[1] + 2.0)
        sheet.stack(plate_top[0], low, plate_top[0] + 2.0, low + 2.0, "m4", "tm1")
        strap(sheet, spine[top_net], low, plate_top[0] + 2.0, low + 2.0, spine[top_net])
        sheet.rect("m5", plate_bottom[2] - 2.0, 1.0, plate_bottom[2], plate_bottom[1] + 2.0)
        x = plate_bottom[2] + 4.0
    return y


def draw_supplies_and_pins(sheet, spine, parts, pins, band_top):
    """vss rail along the bottom edge, the returns that meet at the VSS pin, and the pin labels."""
    rail = (0.0, 1.0, parts["return"][0] - 2.0, 5.0)
    sheet.stack(*rail, "m4", "tm1")
    strap(sheet, *rail, spine["vss"])
    pins["vss"] = ("tm1", spine["vss"] - 3.0, 1.0, spine["vss"] + 3.0, 5.0)

    # the buffer's return on TopMetal1 of its own, left over the spine column and
    # down onto the pin. It stops 1 um short of M4's bus end, clear of the decap's riser.
    vss = parts["buffer_vss"]
    band = (spine["vss"] - WIDE_SPINES["vss"] / 2, Y1 - 4.2, vss[2] - 1.0, vss[3])
    sheet.stack(vss[0], vss[1], band[2], vss[3], "m4", "tm1")
    sheet.rect("tm1", *band)
    sheet.rect("tm1", band[0], 1.0, band[0] + WIDE_SPINES["vss"], band[3])

    # XCB's bottom plate to the vss spine, above the vdd rail
    plate = parts["cb_bottom"]
    sheet.stack(plate[2] - 10.0, plate[1], plate[2] - 2.0, plate[1] + 2.0, "m4", "m5")
    strap(sheet, plate[2] - 10.0, TOP_BAND - 2.4, spine["vss"], TOP_BAND - 1.6, spine["vss"])
    sheet.rect("m4", plate[2] - 10.0, TOP_BAND - 2.4, plate[2] - 2.0, plate[1] + 2.0)

    # EN from the left edge
    strap(sheet, 0.0, band_top + 1.5, spine["en"], band_top + 2.5, spine["en"])
    pins["en"] = ("m4", 0.0, band_top + 1.5, 2.0, band_top + 2.5)

    # the rest of the pins
    ls = parts["ls"]
    pins["ls"] = ("tm1", ls[0], ls[1], ls[0] + 3.0, ls[3])
    top = parts["cin_top"]
    middle = (top[1] + top[3]) / 2
    sheet.rect("tm1", top[0] - 4.0, middle - 2.0, top[0] + 2.0, middle + 2.0)
    pins["rfin"] = ("tm1", top[0] - 4.0, middle - 2.0, top[0] - 2.0, middle + 2.0)
    pins["vdd"] = ("m4", RAIL_VDD[2] - 4.0, RAIL_VDD[1], RAIL_VDD[2], RAIL_VDD[3])

    # the spines, each as long as what lands on it
    for x in spine.values():
        if x in SPANS:
            low, high = SPANS[x]
            half = SPINE_WIDTH.get(x, 0.5) / 2
            sheet.rect("m3", x - half, low, x + half, high)
    for net, (layer, x0, y0, x1, y1) in pins.items():
        sheet.rect(layer, x0, y0, x1, y1)
        sheet.label(layer, net, (x0 + x1) / 2, (y0 + y1) / 2)
    missing = set(CORE_PORTS) - set(pins)
    if missing:
        raise SystemExit(f"layout: no pin drawn for {sorted(missing)}")


# supply decoupling: the decap's plates in the free space either side of their return strap

def decap_units():
    """(plate, strip) pairs of lna_decap and the plates' net, or none when lna_core leaves the block out."""
    instances = [device["nets"] for (owner, name), device in DEVICES.items()
                 if owner == "lna_core" and device["model"] == "lna_decap"]
    if not instances:
        return [], None
    if len(instances) > 1 or instances[0][::2] != ["vdd", "vss"] or instances[0][1] not in ("vss_out", "vss"):
        raise SystemExit("layout: lna_decap is drawn once, from vdd to vss_out or vss, with its strips on vss")
    strips = {DEVICES["lna_decap", name]["nets"][0]: name for name in devices_of("lna_decap", model="rppd")}
    units = [(plate, strips[DEVICES["lna_decap", plate]["nets"][1]]) for plate in devices_of("lna_decap", model="cap_cmim")]
    return units, instances[0][1]


def extent(sheet, layer, x0, x1, y0, y1):
    """Bounding boxes of the shapes on layer, subcells included, that reach into the box x0, y0, x1, y1."""
    number, datatype = LAYERS[layer]
    boxes = (polygon.bounding_box() for polygon in sheet.cell.get_polygons(layer=number, datatype=datatype))
    return [box for box in boxes if box[0][0] < x1 and box[1][0] > x0 and box[0][1] < y1 and box[1][1] > y0]


def draw_decap_unit(sheet, plate, strip, bus_x, y0, side):
    """A plate with its lower edge at y0 and its strip between it and the vdd bus at bus_x.

    The plate lies right of the bus for side 1 and left of it for side -1. The strip
    lies across, a quarter turn from the others, so its heads face the bus and the
    plate: one lands on the bus through Metal1 to Metal4, the other climbs to Metal5
    and the bottom plate. Returns the top plate on TopMetal1 and the strip's span.
    """
    device = DEVICES["lna_decap", strip]
    width, length = um(device["w"]), um(device["l"])
    edge = bus_x + 3.0 if side > 0 else bus_x

    def across(start, stop):
        # from start to stop um off the bus, towards the plate
        return tuple(sorted((edge + side * start, edge + side * stop)))

    plate_x = across(4.0 + length, 4.0 + length + um(DEVICES["lna_decap", plate]["w"]))[0]
    top, bottom = place_mim(sheet, "lna_decap", plate, plate_x, y0)
    y = (bottom[1] + bottom[3] - width) / 2
    body = across(1.0, 1.0 + length)
    sheet.place(device_cell("lna_decap", strip), body[0], y + width, rotation=-math.pi / 2)
    bus_side, plate_side = across(-3.0, 0.87), across(1.13 + length, 3.6 + length)
    sheet.rect("m1", bus_side[0], y + 0.02, bus_side[1], y + width - 0.02)
    sheet.stack(bus_x, y, bus_x + 3.0, y + width, "m1", "m4")
    sheet.rect("m1", plate_side[0], y + 0.02, plate_side[1], y + width - 0.02)
    landing = across(1.6 + length, 3.6 + length)
    sheet.stack(landing[0], y, landing[1], y + width, "m1", "m5")
    return top, (y, y + width)


def decap_bus(sheet, x0, y0, x1, y1, taken):
    """Metal2 to Metal5 from x0, y0 to x1, y1, its via arrays 0.5 um inside it and off the spans in taken."""
    for metal in ("m2", "m3", "m4", "m5"):
        sheet.rect(metal, x0, y0, x1, y1)
    edges = [y0 - 0.5] + [edge for low, high in sorted(taken) for edge in (low, high)] + [y1 + 0.5]
    for low, high in zip(edges[::2], edges[1::2]):
        low, high = max(low + 0.5, y0 + 0.5), min(high - 0.5, y1 - 0.5)
        if high - low > 1.0:
            for via in ("via2", "via3", "via4"):
                sheet.vias(via, x0 + 0.5, low, x1 - 0.5, high, 0.19, 0.29, 0.06)


def draw_decap(sheet, spine, parts, pins):
    """lna_decap in two columns either side of its return strap, and the vss_out pin.

    The middle column fills the space right of the spines, between the bias plates and
    the RF rows, and the right column the space under Cout. Every top plate joins the
    return strap on TopMetal1 over its strip, and the strap runs down over the vdd
    buses to the vss_out pin on the bottom edge. A bar under the strap joins the buses,
    and a riser on TopMetal1 takes the middle bus over the buffer to the vdd rail beside
    C_T, where the tank returns.

    The return stays on TopMetal1 and the top plates, away from every tie: Magic joins
    all substrate ties into one node, so a tie on vss_out would short it to vss.
    """
    # the columns' vdd buses, and the return strap over both with the pin at its foot.
    # The strap starts 1 um in from the middle bus to clear XCF's top plate.
    middle = parts["m4"].right + 7.9
    right = middle + 15.2
    strap = parts["return"] = (middle + 1.0, right + 3.0)
    pin = (strap[1] - 6.0, 1.0, strap[1], 5.0)
    if "vss_out" in CORE_PORTS:
        pins["vss_out"] = ("tm1", *pin)
    units, net = decap_units()
    if not units:
        return

    spines_end = max(spine.values()) + 2.2
    core_right = max(box[1][0] for box in extent(sheet, "tm1", right, 1e4, 0.0, 1e4))
    cout = min(box[0][1] for box in extent(sheet, "m5", right, 1e4, 0.0, 1e4))
    bias_plates = max(box[1][1] for box in extent(sheet, "m5", spines_end, middle + 4.1, 0.0, Y1 - 10.0))
    columns = [(middle, -1, bias_plates + 1.9, Y1 - 4.6, spines_end),
               (right, 1, 2.0, cout - 1.2, core_right - 0.6)]

    # plates up each column in turn, 3 um apart
    queue = list(units)
    spans = []
    for bus_x, side, floor, ceiling, limit in columns:
        y = floor
        placed = []
        while queue:
            plate, strip = queue[0]
            size = DEVICES["lna_decap", plate]
            reach_x = 4.0 + um(DEVICES["lna_decap", strip]["l"]) + um(size["w"])
            far = bus_x + 3.0 + reach_x if side > 0 else bus_x - reach_x
            if y + um(size["l"]) > ceiling or side * (far - limit) > 0:
                break
            queue.pop(0)
            placed.append(draw_decap_unit(sheet, plate, strip, bus_x, y, side))
            y += um(size["l"]) + 3.0
        spans.append((bus_x, floor, y - 3.0, placed))
    if queue:
        raise SystemExit(f"layout: no room for the decap plates {[plate for plate, _ in queue]}")

    # top plates onto the return strap, the right column's above the pin
    for bus_x, _, _, placed in spans:
        for (x0, y0, x1, y1), _ in placed:
            if x1 < middle:
                sheet.rect("tm1", x1 - 1.0, y0, strap[0] + 1.0, y1)
            else:
                sheet.rect("tm1", strap[1] - 1.0, max(y0, pin[3] + 2.0), x0 + 1.0, y1)
    top = max(box[3] for _, _, _, placed in spans for box, _ in placed)
    if net == "vss_out":
        sheet.rect("tm1", strap[0], 1.0, strap[1], top)
    else:
        # plates on vss: the strap joins the rail's end and leaves the pin on its own
        sheet.rect("tm1", strap[0] - 2.5, 1.0, strap[0] + 0.5, 5.0)
        sheet.rect("tm1", strap[0], 1.0, pin[0] - 2.0, top)
        sheet.rect("tm1", strap[0], pin[3] + 2.0, strap[1], top)

    # vdd buses and the bar under the strap. Extraction has no resistance, so they are
    # wide and on four metals, since their ohms would add to the strips' 5 ohm unseen.
    (middle, middle_floor, _, middle_units), (right, right_floor, right_top, right_units) = spans
    bar = (middle_floor - 9.0, middle_floor - 1.0)
    riser_foot = (middle - 2.3, Y1 - 4.16, middle + 2.3, Y1 - 0.56)
    decap_bus(sheet, middle + 3.0, bar[0], right, bar[1], [])
    decap_bus(sheet, middle, bar[0], middle + 3.0, riser_foot[1], [landing for _, landing in middle_units])
    decap_bus(sheet, right, min(right_floor, bar[0]), right + 3.0, max(right_top, bar[1]),
              [landing for _, landing in right_units])

    # riser: up from the middle bus on TopMetal1, over src, and
    # down onto a Metal4 piece that joins M3's drain bus to the vdd rail
    sheet.stack(*riser_foot, "m2", "tm1")
    head = (middle - 7.0, RAIL_VDD[1] - 6.0, riser_foot[2], RAIL_VDD[1] - 0.5)
    sheet.rect("tm1", head[0], riser_foot[1], head[2], head[3])
    sheet.stack(*head, "m4", "tm1")
    sheet.rect("m4", head[0], parts["m3"].y + 0.3, head[2], RAIL_VDD[1])


def main():
    requests = {}
    for (owner, name), device in DEVICES.items():
        if device["model"] in PCELL_KIND:
            label, kind, params = pcell_name(owner, name)
            requests[label] = (label, kind, params)
    make_pcells(list(requests.values()))
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    sheet = Sheet("lna_core")
    nets = sorted({net for (owner, name), device in DEVICES.items() if owner in ("lna_bias", "lna_mirror")
                   for net in device["nets"]} - set(WIDE_SPINES))
    spine, x = {}, SPINE_X0
    for net, width in WIDE_SPINES.items():
        spine[net] = x + width / 2
        SPINE_WIDTH[spine[net]] = width
        x += width + 1.0
    for index, net in enumerate(nets):
        spine[net] = x + 0.25 + 1.2 * index
    band_top = draw_bias_band(sheet, spine)
    set_rows(band_top, spine)
    parts = draw_signal_path(sheet, spine)
    pins = draw_tank_and_output(sheet, parts, spine)
    draw_decap(sheet, spine, parts, pins)
    draw_supplies_and_pins(sheet, spine, parts, pins, band_top)
    library.add(sheet.cell, *sheet.cell.dependencies(True))
    OUT.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT / "lna_core.gds"))


if __name__ == "__main__":
    main()
