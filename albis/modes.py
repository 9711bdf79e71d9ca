"""Modes set by the baseline pins."""

import argparse
from dataclasses import dataclass

import numpy as np

GAIN = 2.0


@dataclass(frozen=True)
class Mode:
    name: str
    vblp: float
    vbln: float
    first: float
    last: float

    @property
    def span(self):
        return abs(self.last - self.first)

    @property
    def full_scale(self):
        """Differential output range, nominal gain times the input range."""
        return GAIN * self.span

    @property
    def rest(self):
        """OUTP - OUTN with the front end at its baseline."""
        return self.vblp - self.vbln

    def ends(self):
        """Full-scale pulses, one for each end of the range away from the baseline."""
        return [amplitude for amplitude in (self.last, self.first) if amplitude != 0]

    def amplitudes(self, count=8):
        return np.linspace(self.first, self.last, count)

    def at(self):
        """Parameters of the pulse and INL testbenches for this mode."""
        return {"vblp": self.vblp, "vbln": self.vbln, "afirst": self.first, "alast": self.last}


# Pulse range at IN from the front end's baseline, first pulse to last
MODES = (
    Mode("positive", 0.85, 1.55, 0.0, 0.7),
    Mode("negative", 1.55, 0.85, 0.0, -0.7),
    Mode("bipolar", 1.2, 1.2, -0.35, 0.35),
    Mode("wide", 0.5, 1.9, 0.0, 1.4),
)


def mode(name):
    for candidate in MODES:
        if candidate.name == name:
            return candidate
    raise KeyError(f"no mode named {name}")


def main():
    parser = argparse.ArgumentParser(description="Testbench parameters of a mode, as signoff's --at flags.")
    names = [candidate.name for candidate in MODES]
    parser.add_argument("name", choices=names)
    parser.add_argument("--pins", action="store_true", help="the pin levels only")
    parser.add_argument("--change", choices=names, help="the pins' levels before and after a change to this mode")
    parser.add_argument("--ends", action="store_true", help="INDEX:AMPLITUDE of each pulse to an end of the range")
    args = parser.parse_args()
    chosen = mode(args.name)
    if args.ends:
        print(" ".join(f"{index}:{amplitude:g}" for index, amplitude in enumerate(chosen.ends())))
        return
    if args.change:
        target = mode(args.change)
        table = {"vblp_from": chosen.vblp, "vbln_from": chosen.vbln, "vblp_to": target.vblp, "vbln_to": target.vbln}
    else:
        table = chosen.at()
    if args.pins:
        table = {key: table[key] for key in ("vblp", "vbln")}
    print(" ".join(f"--at {key}={value:g}" for key, value in table.items()))


if __name__ == "__main__":
    main()
