"""Magic's extraction of the core with its parallel fingers joined, for simulation speed.

Magic writes every finger of a multi-finger transistor as its own instance, about 700 in the
core, which makes each transient about four times slower than the schematic. Fingers with the
same nodes, model, length and width are joined into one instance. Every other line, the
parasitic capacitors included, is kept as it is.

A varactor finger (drain and source on one node) is joined with m, so that ngspice evaluates
exactly one of those fingers and multiplies it: with nf the kit's model gives a different
capacitance in depletion, by up to 6% of frequency at the top of the tuning range. Its fingers
then share one mismatch draw, which overstates the varactor's mismatch. Every other device is
joined with nf and summed junction areas, in the form of its schematic.

Run as `python3 -m acavco.extracted IN OUT`.
"""

import re
import sys
from pathlib import Path

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"(?i)^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf]?)$")
MOS = re.compile(r"(?i)^sky130_fd_pr__[np]fet_\w+$")


class NetlistError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    return float(match[1]) * SUFFIX[match[2].lower()]


def parse(line, multiplier=False):
    """(name, drain, gate, source, bulk, model, {parameter: value}) of a transistor line, or None.

    A multiplier (m) is refused unless asked for, since the joined netlist writes its own.
    """
    words = line.split()
    if len(words) < 6 or words[0][0] not in "Xx" or not MOS.match(words[5]):
        return None
    parameters = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        if not text:
            raise NetlistError(f"unparsed parameter {word!r} in: {line}")
        parameters[key.lower()] = value(text)
    for key in ("w", "l"):
        if key not in parameters:
            raise NetlistError(f"no {key} in: {line}")
    if "m" in parameters and not multiplier:
        raise NetlistError(f"a multiplier is already set in: {line}")
    return (words[0], *words[1:6], parameters)


def merge(text):
    """The netlist with its fingers joined, the number of fingers and the number of devices."""
    groups, kept = {}, []
    for line in text.splitlines():
        device = parse(line)
        if device is None:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = device
        fingers = parameters.get("nf", 1)
        key = (model, gate, bulk, tuple(sorted((drain, source))), parameters["l"], round(parameters["w"] / fingers, 6))
        if key not in groups:
            groups[key] = {"name": name, "fingers": 0, "w": 0.0, "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            kept.append(key)
        group, swapped = groups[key], (drain, source) != key[3]
        group["fingers"] += fingers
        group["w"] += parameters["w"]
        for mine, other in (("ad", "as"), ("pd", "ps")):
            group[mine] += parameters.get(other if swapped else mine, 0.0)
            group[other] += parameters.get(mine if swapped else other, 0.0)

    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, bulk, (drain, source), length, finger = item
        group, count = groups[item], groups[item]["fingers"]
        head = f"{group['name']} {drain} {gate} {source} {bulk} {model} l={length:.6g}"
        if drain == source:
            areas = " ".join(f"{key}={group[key] / count:.6g}" for key in ("ad", "as", "pd", "ps"))
            out.append(f"{head} w={finger:.6g} {areas} m={count:g}")
        else:
            areas = " ".join(f"{key}={group[key]:.6g}" for key in ("ad", "as", "pd", "ps"))
            out.append(f"{head} w={group['w']:.6g} nf={count:g} {areas}")
    return "\n".join(out) + "\n", sum(group["fingers"] for group in groups.values()), len(groups)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m acavco.extracted IN OUT")
    text = Path(argv[1]).read_text()
    if not re.search(r"(?im)^\.subckt\s", text):
        sys.exit(f"{argv[1]} holds no subcircuit")
    merged, fingers, devices = merge(text)
    if devices == 0:
        sys.exit(f"{argv[1]} holds no transistor")
    Path(argv[2]).write_text(f"* {fingers:g} fingers of Magic's extraction joined into {devices} devices by acavco.extracted\n" + merged)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        sys.exit(f"acavco.extracted: {error}")
