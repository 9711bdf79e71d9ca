# The project's extraction of a drawn cell

import argparse
import re
import sys
from collections import OrderedDict

MOS = re.compile(r"^\s*(x\S*)\s+(.*)$", re.IGNORECASE)
FLOATING = re.compile(r"^\s*(rfloat\S*)\s+(\S+)\s+0\s+(\S+)\s*$", re.IGNORECASE)
# Hold floating nets (the bodies of rppd units) at gmin's level. At signoff's 1e15 Ohm the
# converter's ac testbench ran seven times slower with the networks drawn, to the same figures.
FLOATING_OHM = "1e12"
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
SUMMED = ("w", "ad", "as", "pd", "ps")
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    """A SPICE value with an optional scale letter."""
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text}")
    return float(match.group(1)) * SI[match.group(2)]


def parse_mos(line, number_of_line):
    """Nets, model and parameters of an hv MOS line, or None for any other line."""
    match = MOS.match(line)
    if not match:
        return None
    fields = match.group(2).split()
    if len(fields) < 5 or fields[4] not in MODELS:
        return None
    drain, gate, source, bulk, model = fields[:5]
    params = OrderedDict()
    for field in fields[5:]:
        key, equals, value = field.partition("=")
        if not equals:
            raise ValueError(f"line {number_of_line}: parameter without a value: {field}")
        params[key.lower()] = value
    for key in ("w", "l", "pre_layout"):
        if key not in params:
            raise ValueError(f"line {number_of_line}: hv MOS without {key}: {line.strip()}")
    if params["pre_layout"] != "0":
        raise ValueError(f"line {number_of_line}: expected pre_layout=0: {line.strip()}")
    return match.group(1), [drain, gate, source, bulk], model, params


def merge(lines):
    """Merge the fingers of each device and set pre_layout=1 on it.

    A network of resistors and capacitors has no MOS and passes unchanged, but for the
    resistors that hold its floating nets.

    Fingers with the same gate, bulk, model, length and finger width, and the same
    pair of source/drain nets in either order, are one device, as LVS counts them.
    The device keeps its first finger's drain and source. Widths, junction areas and
    perimeters add up and ng counts the fingers.
    """
    devices = OrderedDict()
    others = []
    fingers = 0
    passives = 0
    for number_of_line, line in enumerate(lines, 1):
        if line.lstrip().lower().startswith("rfloat"):
            match = FLOATING.match(line)
            if not match:
                raise ValueError(f"line {number_of_line}: unreadable floating-net resistor: {line.strip()}")
            others.append(f"{match.group(1)} {match.group(2)} 0 {FLOATING_OHM}\n")
            continue
        parsed = parse_mos(line, number_of_line)
        if parsed is None:
            if "pre_layout" in line:
                raise ValueError(f"line {number_of_line}: pre_layout on a line that is no hv MOS: {line.strip()}")
            if MOS.match(line):
                passives += 1
            others.append(line)
            continue
        name, (drain, gate, source, bulk), model, params = parsed
        fingers += 1
        key = (tuple(sorted((drain, source))), gate, bulk, model, params["l"], params["w"])
        if key not in devices:
            devices[key] = {"name": name, "nets": (drain, gate, source, bulk), "count": 0,
                            "sums": dict.fromkeys(SUMMED, 0.0)}
            others.append(key)
        device = devices[key]
        if drain != device["nets"][0]:
            params["ad"], params["as"] = params.get("as", "0"), params.get("ad", "0")
            params["pd"], params["ps"] = params.get("ps", "0"), params.get("pd", "0")
        device["count"] += 1
        for field in SUMMED:
            device["sums"][field] += number(params.get(field, "0"))
    if fingers + passives == 0:
        raise ValueError("no device in the netlist")

    out = []
    for entry in others:
        if isinstance(entry, str):
            out.append(entry)
            continue
        device = devices[entry]
        drain, gate, source, bulk = device["nets"]
        model, length = entry[3], entry[4]
        sums = device["sums"]
        out.append(f"{device['name']} {drain} {gate} {source} {bulk} {model} w={sums['w'] * 1e6:.6g}u "
                   f"l={length} ng={device['count']} ad={sums['ad'] * 1e12:.6g}p as={sums['as'] * 1e12:.6g}p "
                   f"pd={sums['pd'] * 1e6:.6g}u ps={sums['ps'] * 1e6:.6g}u pre_layout=1\n")
    return out, fingers, len(devices)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the project's extraction from signoff's.")
    parser.add_argument("source", help="netlist written by signoff extract")
    parser.add_argument("target", help="the project's extraction")
    args = parser.parse_args(argv)

    try:
        with open(args.source) as handle:
            lines = handle.read().splitlines(keepends=True)
        out, fingers, devices = merge(lines)
    except (OSError, ValueError) as error:
        print(f"own_extraction: {error}", file=sys.stderr)
        return 1

    header = (f"* Written by layout/own_extraction.py from {args.source}: {fingers} hv MOS fingers merged "
              f"into {devices} devices, pre_layout=1 (the kit's gate capacitance) on each\n")
    with open(args.target, "w") as handle:
        handle.write(header)
        handle.writelines(out)
    print(f"own_extraction: wrote {args.target}, {fingers} fingers in {devices} devices with pre_layout=1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
