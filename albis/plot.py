"""Plots of recorded runs."""

import argparse
import os
from pathlib import Path

import numpy as np

from albis import raw


def pyplot():
    """matplotlib's pyplot on the Agg backend, with its cache in build/."""
    os.environ.setdefault("MPLCONFIGDIR", str(Path("build/matplotlib").resolve()))
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def pulse(path, out, title):
    """Input and both outputs of a pulse run."""
    plt = pyplot()
    traces = raw.read(path, ["time", "v(fe)", "v(outp)", "v(outn)"])
    time = np.real(traces["time"]) * 1e6
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.plot(time, np.real(traces["v(fe)"]), label="front-end source", color="0.5")
    axis.plot(time, np.real(traces["v(outp)"]), label="OUTP")
    axis.plot(time, np.real(traces["v(outn)"]), label="OUTN")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out)
    print(f"plot: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="Plot a pulse run.")
    parser.add_argument("raw")
    parser.add_argument("out")
    parser.add_argument("--title", default="")
    args = parser.parse_args()
    pulse(args.raw, args.out, args.title)


if __name__ == "__main__":
    main()
