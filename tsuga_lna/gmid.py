"""gm/ID tables of sg13_lv_nmos and sg13_lv_pmos from benches/gmid.sp.

The bench sweeps one 2 um finger at each length with VDS = 0.6 V; this
module turns its wrdata files into CSV tables against VGS and looks up a
row by gm/ID.
"""
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

FINGER_WIDTH_UM = 2.0
LENGTHS = {"0.13": "13", "0.26": "26", "0.5": "50", "1": "100"}
COLUMNS = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")


def read_sweep(path):
    raw = np.loadtxt(path)
    if raw.ndim != 2 or raw.shape[1] != 2 * len(COLUMNS):
        raise ValueError(f"{path}: expected {2 * len(COLUMNS)} columns")
    vgs = np.abs(raw[:, 0])
    data = {name: np.abs(raw[:, 2 * k + 1]) for k, name in enumerate(COLUMNS)}
    return vgs, data


def table(vgs, data):
    ids = data["ids"]
    valid = ids > 1e-12
    cgate = data["cgg"] + data["cgsol"] + data["cgdol"]
    rows = []
    for k in np.flatnonzero(valid):
        rows.append({
            "vgs": vgs[k],
            "gm_id": data["gm"][k] / ids[k],
            "id_w_ua_um": ids[k] / FINGER_WIDTH_UM * 1e6,
            "ft_ghz": data["gm"][k] / (2 * math.pi * cgate[k]) * 1e-9,
            "gm_gds": data["gm"][k] / max(data["gds"][k], 1e-18),
            "cgg_ff_um": cgate[k] / FINGER_WIDTH_UM * 1e15,
            "vth": data["vth"][k],
            "vdsat": data["vdss"][k],
        })
    return rows


def write_tables(folder):
    folder = Path(folder)
    written = []
    for kind, prefix in (("nmos", "xn"), ("pmos", "xp")):
        for length, tag in LENGTHS.items():
            source = folder / f"{kind}_{prefix}{tag}.dat"
            if not source.exists():
                raise FileNotFoundError(f"{source}: run benches/gmid.sp first")
            rows = table(*read_sweep(source))
            target = folder / f"{kind}_l{length.replace('.', 'p')}.csv"
            with open(target, "w", newline="") as handle:
                writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
                writer.writeheader()
                for row in rows:
                    writer.writerow({key: f"{value:.5g}" for key, value in row.items()})
            written.append(target)
    return written


def lookup(folder, kind, length, gm_id):
    """Row of the table whose gm/ID is nearest, on the strong-inversion side."""
    path = Path(folder) / f"{kind}_l{length.replace('.', 'p')}.csv"
    with open(path) as handle:
        rows = [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
    peak = max(range(len(rows)), key=lambda k: rows[k]["gm_id"])
    above = rows[peak:]
    return min(above, key=lambda row: abs(row["gm_id"] - gm_id))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="build/gmid")
    parser.add_argument("--lookup", nargs=3, metavar=("KIND", "L_UM", "GM_ID"))
    args = parser.parse_args(argv)
    if args.lookup:
        kind, length, gm_id = args.lookup
        row = lookup(args.folder, kind, length, float(gm_id))
        print(" ".join(f"{key}={value:.4g}" for key, value in row.items()))
        return 0
    for path in write_tables(args.folder):
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
