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

Magic numbers its devices, and the numbers move whenever the layout changes, so a joined
transistor is named after the schematic's instance with the same model, drain and source nodes,
gate and bulk. The schematic is flattened under the extracted subcircuit: an instance's ports take
the nets they are wired to, and its inner nets take the instance name and an underscore as prefix,
as the layout labels them (tail_src inside xmirror is xmirror_tail_src). The new name is the
instance path joined by underscores, which starts with the x of the outer instance and so stays an
X instance for ngspice: XMA inside xpair becomes xpair_XMA. A joined device that matches no
instance or several (the pair's two dummies), or whose instance another joined device matches too,
keeps Magic's name.

Run as `python3 -m acavco.extracted IN OUT SCHEMATIC`, with SCHEMATIC the file that defines the
extracted subcircuit, whose .include lines are followed.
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


def logical_lines(text):
    """Lines with comments cut and continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"[;$]", raw)[0].rstrip()
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(path, found=None):
    """{name: (ports, lines)} of every subcircuit in a file and the files it includes, lower case."""
    found = {} if found is None else found
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no schematic {path}")
    current = None
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            if len(words) != 2:
                raise NetlistError(f"unparsed include in {path}: {line}")
            subcircuits(path.parent / words[1].strip("\"'"), found)
        elif keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(line)
    return found


def schematic_devices(found, top):
    """{(model, drain and source, gate, bulk): [instance path, ...]} of every transistor under top.

    The nodes are those of the extraction: the top's own nets as they are, each inner net of an
    instance prefixed by the instance's flat name and an underscore.
    """
    if top not in found:
        raise NetlistError(f"the schematic defines no subcircuit {top}")
    devices = {}

    def walk(name, nets, prefix, path):
        ports, lines = found[name]
        if len(nets) != len(ports):
            raise NetlistError(f"{'.'.join(path)} gives {len(nets)} nodes to {name}, which has {len(ports)} ports")
        wired = dict(zip(ports, nets))

        def flat(node):
            node = node.lower()
            return wired.get(node, node if node == "0" or not prefix else prefix + node)

        for line in lines:
            words = line.split()
            if words[0][0] not in "Xx":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                continue
            cell = nodes[-1].lower()
            if MOS.match(cell):
                if len(nodes) != 5:
                    raise NetlistError(f"a transistor without four nodes in {name}: {line}")
                drain, gate, source, bulk = (flat(node) for node in nodes[:4])
                key = (cell, tuple(sorted({drain, source})), gate, bulk)
                devices.setdefault(key, []).append(path + [words[0]])
            elif cell in found:
                walk(cell, [flat(node) for node in nodes[:-1]], "_".join(path + [words[0]]).lower() + "_", path + [words[0]])

    walk(top, found[top][0], "", [])
    return devices


def instance_names(groups, taken, devices):
    """{Magic's name: schematic name} of the joined transistors that match exactly one instance."""
    matches = {}
    for (model, gate, bulk, nodes, *_), group in groups.items():
        key = (model.lower(), tuple(sorted({node.lower() for node in nodes})), gate.lower(), bulk.lower())
        paths = devices.get(key, [])
        if len(paths) == 1:
            matches.setdefault("_".join(paths[0]), []).append(group["name"])
    taken = {name.lower() for name in taken}
    return {names[0]: new for new, names in matches.items() if len(names) == 1 and new.lower() not in taken}


def merge(text, devices=None):
    """The netlist with its fingers joined, the number of fingers and the number of devices.

    devices, from schematic_devices, names each joined transistor after its schematic instance.
    """
    groups, kept, taken = {}, [], set()
    for line in text.splitlines():
        device = parse(line)
        if device is None:
            words = line.split()
            if words and words[0][0] in "Xx":
                taken.add(words[0])
            kept.append(line)
            continue
        taken.add(device[0])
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

    names = instance_names(groups, taken, devices) if devices else {}
    out = []
    for item in kept:
        if isinstance(item, str):
            out.append(item)
            continue
        model, gate, bulk, (drain, source), length, finger = item
        group, count = groups[item], groups[item]["fingers"]
        head = f"{names.get(group['name'], group['name'])} {drain} {gate} {source} {bulk} {model} l={length:.6g}"
        if drain == source:
            areas = " ".join(f"{key}={group[key] / count:.6g}" for key in ("ad", "as", "pd", "ps"))
            out.append(f"{head} w={finger:.6g} {areas} m={count:g}")
        else:
            areas = " ".join(f"{key}={group[key]:.6g}" for key in ("ad", "as", "pd", "ps"))
            out.append(f"{head} w={group['w']:.6g} nf={count:g} {areas}")
    return "\n".join(out) + "\n", sum(group["fingers"] for group in groups.values()), len(groups)


def main(argv):
    if len(argv) != 4:
        sys.exit("usage: python3 -m acavco.extracted IN OUT SCHEMATIC")
    text = Path(argv[1]).read_text()
    tops = re.findall(r"(?im)^\.subckt\s+(\S+)", text)
    if len(tops) != 1:
        sys.exit(f"{argv[1]} holds {len(tops)} subcircuits, not one")
    devices = schematic_devices(subcircuits(argv[3]), tops[0].lower())
    merged, fingers, count = merge(text, devices)
    if count == 0:
        sys.exit(f"{argv[1]} holds no transistor")
    Path(argv[2]).write_text(f"* {fingers:g} fingers of Magic's extraction joined into {count} devices by acavco.extracted\n" + merged)


if __name__ == "__main__":
    try:
        main(sys.argv)
    except NetlistError as error:
        sys.exit(f"acavco.extracted: {error}")
