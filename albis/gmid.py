"""gm/ID tables of the hv MOS devices."""

import argparse
import csv
import math
import os
from pathlib import Path

from albis import ngspice

LENGTHS = [0.5, 0.7, 1.0, 2.0, 4.0]
WIDTH = 10.0
FIELDS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "ft_hz", "vth"]
DEVICES = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}


def deck(device, length, vds, header):
    sign = DEVICES[device]
    node = f"@n.xm1.n{device}"
    return f"""* gm/ID sweep {device} L={length}u
.include {header}
vg g 0 0
vd d 0 {sign * vds}
xm1 d g 0 0 {device} w={WIDTH}u l={length}u ng=1
.control
set wr_singlescale
set wr_vecnames
save {node}[ids] {node}[gm] {node}[gds] {node}[cgg] {node}[vth]
dc vg 0 {sign * 2.5} {sign * 0.01}
wrdata table.txt {node}[ids] {node}[gm] {node}[gds] {node}[cgg] {node}[vth]
.endc
.end
"""


def sweep(device, length, vds):
    ngspice.run(f"{device}_{length}", deck(device, length, vds, ngspice.header()))
    rows = []
    lines = (ngspice.folder() / "table.txt").read_text().split("\n")
    for line in lines[1:]:
        words = line.split()
        if len(words) < 6:
            continue
        vgs, ids, gm, gds, cgg, vth = map(float, words[:6])
        ids = abs(ids)
        if ids < 1e-12:
            continue
        rows.append({"l_um": length, "vgs": abs(vgs), "id_per_w": ids / WIDTH, "gm_id": gm / ids,
                     "gm_gds": gm / gds if gds else math.inf, "cgg_per_w": abs(cgg) / WIDTH,
                     "ft_hz": gm / (2 * math.pi * abs(cgg)), "vth": abs(vth)})
    if not rows:
        raise RuntimeError(f"no rows in the sweep of {device} at L={length} um")
    return rows


def at_density(rows, length, density):
    """gm/ID at a current density (A/um), interpolated in log density."""
    points = sorted((row["id_per_w"], row["gm_id"]) for row in rows if row["l_um"] == length)
    for (low, gm_low), (high, gm_high) in zip(points, points[1:]):
        if low <= density <= high:
            share = math.log(density / low) / math.log(high / low)
            return gm_low + share * (gm_high - gm_low)
    raise ValueError(f"{density} A/um is outside the sweep at L={length} um")


def main():
    parser = argparse.ArgumentParser(description="Write gm/ID tables of sg13_hv_nmos and sg13_hv_pmos.")
    parser.add_argument("--vds", type=float, default=1.0)
    parser.add_argument("--copy", help="folder that also receives the tables")
    args = parser.parse_args()
    tables = {}
    for device in DEVICES:
        rows = []
        for length in LENGTHS:
            print(f"gmid: {device} L={length} um", flush=True)
            rows += sweep(device, length, args.vds)
        tables[device] = rows
        for folder in filter(None, [ngspice.folder(), args.copy]):
            Path(folder).mkdir(parents=True, exist_ok=True)
            table = Path(folder, f"{device}_{os.environ.get('SIGNOFF_CORNER', 'tt')}.csv")
            with table.open("w", newline="") as handle:
                writer = csv.DictWriter(handle, FIELDS)
                writer.writeheader()
                for row in rows:
                    writer.writerow({key: f"{row[key]:.6g}" for key in FIELDS})
            print(f"gmid: wrote {table} ({len(rows)} rows)", flush=True)

    # FDA input pair: 100 uA in 1400 um at L 0.7 um
    pair = at_density(tables["sg13_hv_pmos"], 0.7, 100e-6 / 1400)
    print(f"fda_pair_gm_id = {pair:.4g}")


if __name__ == "__main__":
    main()
