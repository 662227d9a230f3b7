"""Device sizes from a leaf's netlist"""

import re
import sys
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?$", re.I)

# the notch's sense resistor, which the benches copy and the layout draws
SENSE_NETLIST = "build/netlist/notch.spice"
SENSE_CELL = "notch"
SENSE_INSTANCE = "XRSENSE"


class NetlistError(Exception):
    pass


def number(text):
    """A SPICE number with an optional scale suffix, such as 4e-6, 4u or 0.13u."""
    found = NUMBER.match(text.strip())
    if not found:
        raise NetlistError(f"{text!r} is not a number")
    return float(found.group(1)) * SCALE.get((found.group(2) or "").lower(), 1.0)


def logical_lines(text):
    """Lines with their continuations joined and comments left out."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def instance_parameters(text, cell, instance):
    """Parameters (name: text) of one instance inside one subcircuit of a netlist."""
    inside = False
    found = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword == instance.lower():
            found.append(words[1:])
    if not found:
        raise NetlistError(f"no instance {instance} in subcircuit {cell}")
    if len(found) > 1:
        raise NetlistError(f"instance {instance} appears {len(found)} times in subcircuit {cell}")
    parameters = {}
    for word in found[0]:
        if "=" in word:
            name, _, value = word.partition("=")
            if not name or not value:
                raise NetlistError(f"unreadable parameter {word!r} on {instance}")
            parameters[name.lower()] = value
    return parameters


def device_size(path, cell, instance):
    """Width and length of a device in metres."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {path}: {error}") from error
    parameters = instance_parameters(text, cell, instance)
    sizes = []
    for name in ("w", "l"):
        if name not in parameters:
            raise NetlistError(f"{instance} in {path} has no {name}")
        value = number(parameters[name])
        if not value > 0 or value > 1e-2:
            raise NetlistError(f"{instance} in {path} has {name} = {parameters[name]}, not a device size")
        sizes.append(value)
    return tuple(sizes)


def sense_resistor(root="."):
    """Width and length of the notch's sense resistor in metres, from the notch netlist."""
    return device_size(Path(root) / SENSE_NETLIST, SENSE_CELL, SENSE_INSTANCE)


def sense_parameters(width, length):
    return (f"* Sense resistor of the notch, from its netlist\n"
            f".param sense_width={width:.6g} sense_length={length:.6g}\n")


def main(arguments):
    if len(arguments) != 2:
        print("usage: python3 -m baltrin.netlist NOTCH_NETLIST OUTPUT", file=sys.stderr)
        return 2
    netlist, output = arguments
    try:
        width, length = device_size(netlist, SENSE_CELL, SENSE_INSTANCE)
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    Path(output).write_text(sense_parameters(width, length))
    print(f"netlist: sense resistor {width * 1e6:g} um by {length * 1e6:g} um into {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
