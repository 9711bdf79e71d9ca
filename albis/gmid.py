"""gm/ID tables of the hv MOS devices."""

import argparse
import csv
import re
from pathlib import Path

from albis import kit

LENGTHS = [0.5, 1.0, 2.0, 4.0]
WIDTH = 10.0
FIELDS = ["l_um", "vgs", "id_per_w", "gm_id", "gm_gds", "cgg_per_w", "ft_hz", "vth"]
DEVICES = {"sg13_hv_nmos": 1, "sg13_hv_pmos": -1}


def deck(device, length, vds, corner):
    sign = DEVICES[device]
    node = f"@n.xm1.n{device}"
    return f"""* gm/ID sweep {device} L={length}u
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
"""


def sweep(device, length, vds, corner, folder):
    path = folder / f"{device}_{length}.sp"
    path.write_text(deck(device, length, vds, corner))
    kit.run(path, corner, folder)
    rows = []
    lines = (folder / "table.txt").read_text().split("\n")
    for line in lines[1:]:
        words = line.split()
        if len(words) < 6:
            continue
        vgs, ids, gm, gds, cgg, vth = map(float, words[:6])
        ids = abs(ids)
        if ids < 1e-12:
            continue
        rows.append({"l_um": length, "vgs": abs(vgs), "id_per_w": ids / WIDTH, "gm_id": gm / ids,
                     "gm_gds": gm / gds if gds else float("inf"), "cgg_per_w": abs(cgg) / WIDTH,
                     "ft_hz": gm / (2 * 3.141592653589793 * abs(cgg)), "vth": abs(vth)})
    return rows


def main():
    parser = argparse.ArgumentParser(description="Write gm/ID tables of sg13_hv_nmos and sg13_hv_pmos.")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vds", type=float, default=1.0)
    args = parser.parse_args()
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for device in DEVICES:
        rows = []
        for length in LENGTHS:
            print(f"gmid: {device} L={length} um at {args.corner}", flush=True)
            rows += sweep(device, length, args.vds, args.corner, folder)
        table = folder / f"{device}_{args.corner}.csv"
        with table.open("w", newline="") as handle:
            writer = csv.DictWriter(handle, FIELDS)
            writer.writeheader()
            for row in rows:
                writer.writerow({key: f"{row[key]:.6g}" for key in FIELDS})
        print(f"gmid: wrote {table} ({len(rows)} rows)", flush=True)


if __name__ == "__main__":
    main()
