"""Kit models and ngspice runs outside signoff."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def corners():
    """(process, passives, vdd, temp) of the specification's corners, and of the crossings."""
    limits = tomllib.loads((ROOT / "signoff/albis.limits.toml").read_text())
    table = {corner["name"]: (corner["process"], corner.get("res", "typ"), corner["vdd"], corner["temp"])
             for corner in limits["corner"]}
    table |= {"ss_cold_bcs": ("ss", "bcs", 3.0, -40), "ff_cold": ("ff", "bcs", 3.6, -40),
              "ff_cold_wcs": ("ff", "wcs", 3.6, -40)}
    return table


CORNERS = corners()


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set")
    path = Path(root, "ihp-sg13g2")
    if not path.is_dir():
        sys.exit(f"no ihp-sg13g2 kit under {root}")
    return path


def header(corner, mismatch=False):
    """Model sections, temperature and vdd of one corner."""
    process, passives, vdd, temp = CORNERS[corner]
    models = kit_root() / "libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
                "RES": f"res_{passives}{end}", "CAP": f"cap_{passives}{end}"}
    lines = [f".lib {models}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    """Write the .spiceinit that loads the kit's OSDI models."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {path}" for path in sorted((kit_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def leaf(cell, netlists=ROOT / "build/netlist"):
    """A leaf netlist from xschem, with its top .subckt and .ends restored."""
    path = Path(netlists, f"{cell}.spice")
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make netlist")
    text = path.read_text()
    text = re.sub(r"(?m)^\*\*\.subckt ", ".subckt ", text)
    text = re.sub(r"(?m)^\*\+", "+", text)
    text = re.sub(r"(?m)^\*\*\.ends", ".ends", text)
    text = re.sub(r"(?m)^\.end\s*$", "", text)
    if ".subckt" not in text:
        raise ValueError(f"{path} holds no subcircuit")
    return text


def run(deck, corner="tt", folder=None, mismatch=False, cells=()):
    """Run a deck body at a corner in its own folder and return the log text."""
    deck = Path(deck)
    folder = Path(folder or deck.parent)
    spiceinit(folder)
    text = deck.read_text()

    # Resolve the deck's relative includes, since it runs in another folder
    def absolute(match):
        return f"{match[1]}{(deck.parent / match[2]).resolve()}"

    text = re.sub(r"(?im)^(\.include\s+)([^/\s][^\s]*)", absolute, text)
    title, _, body = text.partition("\n")
    netlists = "".join(leaf(cell) for cell in cells)
    full = folder / f"{deck.stem}.{corner}.sp"
    full.write_text(f"{title}\n{header(corner, mismatch)}{netlists}{body}")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", full.name], cwd=folder, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{deck.stem}.{corner}.log").write_text(log)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {full} (exit {done.returncode})")
    return log


def main():
    parser = argparse.ArgumentParser(description="Run a deck with the kit's models at one corner.")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--folder")
    parser.add_argument("--cells", nargs="*", default=[], help="leaf cells to read from build/netlist")
    args = parser.parse_args()
    print(run(args.deck, args.corner, args.folder, cells=args.cells))


if __name__ == "__main__":
    main()
