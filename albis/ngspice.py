"""ngspice runs inside a signoff command bench."""

import os
import subprocess
from pathlib import Path


def folder():
    """The run folder that signoff gives the command."""
    path = os.environ.get("SIGNOFF_DIR")
    if not path:
        raise RuntimeError("SIGNOFF_DIR is not set: run this through signoff sim or signoff run")
    return Path(path)


def header():
    """The corner's models, temperature and vdd, written by signoff."""
    path = os.environ.get("SIGNOFF_HEADER")
    if not path or not Path(path).is_file():
        raise RuntimeError("SIGNOFF_HEADER is not set or missing")
    return Path(path)


def spiceinit(where, osdi=()):
    """Write a .spiceinit that loads the kit's OSDI models, and any others, on one thread."""
    kit = Path(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    models = sorted(kit.glob("*.osdi"))
    if not models:
        raise RuntimeError(f"no OSDI models in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {model}" for model in [*models, *osdi]]
    (where / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(name, text, osdi=(), where=None):
    """Run deck text as NAME.sp in `where` (by default the run folder) and return the log; raise on failure."""
    where = Path(where) if where is not None else folder()
    spiceinit(where, osdi)
    deck = where / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(where), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=where, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)
    if done.returncode != 0 or "simulation(s) aborted" in log or "Error" in log:
        raise RuntimeError(f"ngspice failed on {deck} (exit {done.returncode}), see {name}.log")
    return log
