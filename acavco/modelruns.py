import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import band, extracted, measure
from .model import Drive, Varactor

ROOT = Path(__file__).resolve().parent.parent
CV_RANGE = (-3.2, 1.6)  # V of gate-to-tank voltage
DRIVE_AMPLITUDES = (0.05, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4)  # V, differential peak
DRIVE_FREQUENCY = 2.5e9
DRIVE_CYCLES = 36  # periods a drive run, for the tail filter's capacitor to settle
DRIVE_KEPT = 5  # periods at its end that are measured
DRIVE_STEP = 4e-12  # s, the transient's step and largest step
DRIVE_VTUNE = 0.2  # V, strong inversion, where the varactor's C-V is flattest
# Each drive run's admittance and tail current over its kept periods must agree with those of the
# periods before to 1e-3. The susceptance is most of the admittance, so 1e-3 of it moves the
# model's frequency by about 0.05%, a tenth of the 0.5% that the agreement bench aims at. Of the
# tail current it is 2 uA, 2% of the raised run's step, from which pushing is taken.
DRIVE_SETTLED = 1e-3
STAIR_START = 60e-9  # s of start-up on the first stair
STAIR_LENGTH = 25e-9  # s a stair
STAIR_KEPT = 12e-9  # s measured at the end of each stair
CARRIER = (2.0e9, 3.0e9, 21)  # Hz, AC and .noise around the carrier
PHASES = 32  # tank phases of the cycle weighting
WEIGHT_CYCLES = 16  # periods of the weighting transient, of which the last two are compared
WEIGHT_STEPS = 200  # transient steps a period
WEIGHT_SETTLED = 0.01  # V, largest change of a sampled node between the last two periods
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
# The selection runs as signoff's decks do, with benches/ found from the project's root and its
# record printed to ten digits.
SELECT_INIT = SPICEINIT + f"set numdgt=10\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n"


class BenchError(RuntimeError):
    """A simulation that failed or wrote something that cannot be read."""


# SIMULATION

def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temperature": float(os.environ["SIGNOFF_TEMP"])}


def simulate(folder, name, body, env, init=SPICEINIT):
    """Write NAME.sp with the corner's header and cells, run ngspice on it in folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    deck = "\n".join([f"acavco model, {name}", f".include {env['header']}", f".include {env['netlist']}", body, ".end", ""])
    (folder / f"{name}.sp").write_text(deck)
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"(?i)\s*error\b", line) or "could not be simulated" in line]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice failed on {folder / name}.sp: {errors[0] if errors else 'exit ' + str(done.returncode)}")
    return text


def read_raw(path):
    """Vectors of an ngspice ASCII raw file, complex where its flags say so."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: not written")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in lines if line.startswith("Flags:")).split(":")[1].strip()
        start = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise BenchError(f"{path}: not an ngspice raw file") from None
    header = [line.split() for line in lines[start:start + count]]
    if start + count > values - 1 or any(len(words) < 2 for words in header):
        raise BenchError(f"{path}: the header lists fewer than {count} vectors")
    names = [words[1] for words in header]
    words = " ".join(lines[values:]).split()
    if len(words) != points * (count + 1):
        raise BenchError(f"{path}: {len(words)} values where {points} points of {count} vectors need {points * (count + 1)}")
    table = np.array(words, dtype=object).reshape(points, count + 1)[:, 1:]
    try:
        if "complex" in flags:
            parts = [[word.split(",") for word in row] for row in table]
            if any(len(pair) != 2 for row in parts for pair in row):
                raise BenchError(f"{path}: a complex value does not have exactly two parts")
            data = np.array([[complex(float(pair[0]), float(pair[1])) for pair in row] for row in parts])
        else:
            data = table.astype(float)
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


def subckt(text, cell):
    """Port names and device lines of one subcircuit in a netlist."""
    match = re.search(rf"(?ims)^\.subckt\s+{cell}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not match:
        raise BenchError(f"the netlist holds no {cell}")
    return match[1].split(), match[2].splitlines()


def instance(name, cell, netlist, nodes=None):
    """An instance line that ties every port of cell to the node of its own name, vss to ground."""
    ports, _ = subckt(netlist, cell)
    nodes = {"vss": "0", **(nodes or {})}
    return f"{name} {' '.join(nodes.get(port, port) for port in ports)} {cell}"


def top_cell():
    """cells/acavco.spice without its includes, since the netlist brings the cells."""
    lines = (ROOT / "cells" / "acavco.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not re.match(r"(?i)\s*\.include\b", line))


def device(line):
    """A transistor line of the netlist as extracted.parse reads it, m allowed, comments cut."""
    try:
        return extracted.parse(re.split(r"[;$]", line)[0], multiplier=True)
    except extracted.NetlistError as error:
        raise BenchError(str(error)) from None


def varactor_finger(netlist):
    """One finger of the tp array and the number of fingers, from the netlist's varactor lines."""
    fingers, shapes = 0, set()
    for line in netlist.splitlines():
        found = device(line)
        if not found or not found[5].lower().endswith("pfet_01v8"):
            continue
        _, drain, gate, source, bulk, model, parameters = found
        if (drain, gate, source, bulk) != ("tp", "vtune", "tp", "tp"):
            continue
        if parameters.get("nf", 1) != 1:
            raise BenchError("a varactor line has nf; the C-V run needs fingers written with m")
        fingers += int(round(parameters.get("m", 1)))
        shapes.add(tuple(sorted((key, value) for key, value in parameters.items() if key != "m")))
    if not fingers or len(shapes) != 1:
        raise BenchError(f"found {fingers} varactor fingers on tp in {len(shapes)} shapes, one shape needed")
    shape = dict(next(iter(shapes)))
    return " ".join(f"{key}={value:.6g}" for key, value in shape.items()), fingers


def mirror_device(netlist):
    """ngspice names of the mirror's output device and of its drain and source nodes.

    It is the one nfet of the core whose gate is nbias, found by its terminals, in the flat
    extraction or inside the schematic's acavco_mirror.
    """
    ports, lines = subckt(netlist, "acavco_core")
    prefix, body = "xdut.xcore.", lines
    for line in lines:
        words = re.split(r"[;$]", line)[0].split()
        if words and words[-1].lower() == "acavco_mirror":
            mirror_ports, body = subckt(netlist, "acavco_mirror")
            if mirror_ports[2].lower() != "nbias" or words[3].lower() != "nbias":
                raise BenchError("acavco_mirror's third port is not nbias")
            prefix = f"xdut.xcore.{words[0].lower()}."
    found = []
    for line in body:
        item = device(line)
        if item and item[5].lower().endswith("nfet_01v8") and item[2].lower() == "nbias":
            found.append(item)
    if len(found) != 1:
        raise BenchError(f"{len(found)} nfets of the core have their gate on nbias, one expected")
    name, drain, _, source, _, model, _ = found[0]
    return f"@m.{prefix}{name.lower()}.m{model.lower()}", f"{prefix}{drain.lower()}", f"{prefix}{source.lower()}"


def enabled(env, vtune):
    """The whole circuit in the decks' fixture at the bench's code, enabled, with vtune held."""
    return "\n".join([top_cell(), f".include {ROOT / 'benches' / 'fixture.inc'}", band_param(env),
                      "ven en_source 0 {vdd}", f"vtune tune_source 0 {vtune}"])


# BAND SELECTION

def band_run(env, folder):
    """The band selection of the decks, run on the whole circuit; (code, counts) of its record."""
    body = f"""
{top_cell()}
.include {ROOT / 'benches' / 'fixture.inc'}
.include {ROOT / 'benches' / 'noise.inc'}

* CONTROLS
* The selection holds en and vtune itself, so these sources only idle.
ven en_source 0 0
vtune tune_source 0 0.9

.control
source benches/band_select.ctl
.endc"""
    simulate(folder, "band", body, env, init=SELECT_INIT)
    return band.check(band.read(folder / "select.dat"))


def band_param(env):
    """The line that holds a deck at the bench's code; it must follow the fixture, whose own .param it overrides."""
    code = env.get("band")
    if not isinstance(code, int) or not 0 <= code < band.CODES:
        raise BenchError(f"a deck on the fixture needs a band code of 0 to {band.CODES - 1}, not {code!r}")
    return f".param band={code} band_counting=0"


# BLOCK RUNS

def block_runs(env, folder):
    """Varactor C-V, inductor AC and the pair's current against the tank voltage."""
    netlist = Path(env["netlist"]).read_text()
    shape, fingers = varactor_finger(netlist)
    vdd = env["vdd"]
    params = [f"@m.xfinger.msky130_fd_pr__pfet_01v8[{name}]" for name in ("cgg", "cgs", "cgd", "gds")]
    body = f"""
* VARACTOR, one finger
vtank tank 0 {vdd}
vgate gate 0 0
xfinger tank gate tank tank sky130_fd_pr__pfet_01v8 {shape}

* INDUCTOR, differential drive
vct ct 0 {vdd}
ip 0 ltp dc 0 ac 1
in 0 ltn dc 0 ac 1 180
{instance("xind", "acavco_inductor", netlist, {"tp": "ltp", "tn": "ltn"})}

.control
set filetype=ascii
save {' '.join(params)}
dc vgate {vdd + CV_RANGE[0]:.4f} {vdd + CV_RANGE[1]:.4f} 0.01
write cv.raw {' '.join(params)}
save v(ltp) v(ltn)
ac lin 1 10meg 10meg
write inductor_low.raw v(ltp) v(ltn)
ac lin 1 2.5g 2.5g
write inductor_carrier.raw v(ltp) v(ltn)
.endc"""
    simulate(folder, "blocks", body, env)
    cv = read_raw(folder / "cv.raw")
    volts = cv[next(iter(cv))] - vdd
    cgg, cgs, cgd, gds = (cv[name.lower()] if name.lower() in cv else cv[name] for name in params)
    varactor = Varactor(volts=volts, capacitance=fingers * cgg, channel_capacitance=fingers * np.maximum(-(cgs + cgd), 0.0),
                        channel_conductance=fingers * np.maximum(gds, 0.0), fingers=fingers)

    low, carrier = (read_raw(folder / name) for name in ("inductor_low.raw", "inductor_carrier.raw"))
    impedance = (low["v(ltp)"] - low["v(ltn)"])[0]
    inductance, resistance = impedance.imag / (2 * np.pi * 10e6), impedance.real
    admittance = 1 / (carrier["v(ltp)"] - carrier["v(ltn)"])[0]
    omega = 2 * np.pi * 2.5e9
    inductor_c = (admittance - 1 / (resistance + 1j * omega * inductance)).imag / omega

    return {"varactor": varactor, "inductance": inductance, "series_resistance": resistance, "inductor_c": inductor_c,
            "netlist": netlist}


# DRIVE RUNS

def sensed_top():
    """The top cell with a zero-volt source in series with each port of the coil, for the drive runs."""
    text = top_cell()
    sense = "vcoil_tp tp coil_tp 0\nvcoil_tn tn coil_tn 0\nxinductor coil_tp coil_tn "
    text, lines = re.subn(r"(?im)^xinductor\s+tp\s+tn\s+", sense, text)
    if lines != 1:
        raise BenchError("cells/acavco.spice has no single xinductor on tp and tn")
    return text


def driven_top():
    """The top cell without its inductor, with the tank nodes as ports, for the held runs."""
    text = top_cell()
    text, count = re.subn(r"(?im)^\.subckt\s+acavco\s+(.*)$", r".subckt acavco_driven \1 tp tn", text)
    text, lines = re.subn(r"(?im)^xinductor\b.*$", "", text)
    if count != 1 or lines != 1:
        raise BenchError("cells/acavco.spice has no single acavco subcircuit with one xinductor")
    return text


def fixture(env, bias=1.0, driven=False):
    """benches/fixture.inc at the bench's code with its bias current scaled, and driven puts the driven top in the macro's place."""
    text = (ROOT / "benches" / "fixture.inc").read_text()
    source = re.findall(r"(?im)^ibias\s+vbias\s+ibias\s+(\S+)\s*$", text)
    count = 1
    if driven:
        text, count = re.subn(r"(?im)^(xdut\s+.*)\bacavco\s*$", r"\1tp tn acavco_driven", text)
    if count != 1 or len(source) != 1:
        raise BenchError("benches/fixture.inc has no single xdut acavco line and ibias source")
    current = extracted.value(source[0])
    text = re.sub(r"(?im)^(ibias\s+vbias\s+ibias\s+)\S+\s*$", rf"\g<1>{current * bias:.6g}", text)
    return f"{text}\n{band_param(env)}"


def drive_runs(env, folder, bias=1.0, amplitudes=DRIVE_AMPLITUDES, frequency=DRIVE_FREQUENCY):
    """Fundamental admittance of everything on the tank but the coil, at each amplitude of a differential drive.

    An ideal source across the whole circuit's tank forces its differential voltage, so the coil
    stays in place and the common mode is free to ring near 2 f0 as it does running.
    """
    levels = " ".join(f"{amplitude:g}" for amplitude in amplitudes)
    names = ["v(xdut.tp)", "v(xdut.tn)", "i(vdrive)", "i(v.xdut.vcoil_tp)", "i(v.xdut.vcoil_tn)"]
    body = f"""
{sensed_top()}
{fixture(env, bias)}
ven en_source 0 {{vdd}}
vtune tune_source 0 {DRIVE_VTUNE}

* DIFFERENTIAL DRIVE
.param amplitude=1
vdrive xdut.tp xdut.tn dc 0 sin(0 {{amplitude}} {frequency:.6g} 0 0 0)

.control
set wr_singlescale
set wr_vecnames
save {' '.join(names)}
foreach level {levels}
  alterparam amplitude = $level
  reset
  tran {DRIVE_STEP:.6g} {DRIVE_CYCLES / frequency:.6g} 0 {DRIVE_STEP:.6g}
  wrdata drive_{{$level}}.dat {' '.join(names)}
end
.endc"""
    simulate(folder, "drive", body, env)
    amplitude, admittance, tail, common = [], [], [], []
    for nominal in amplitudes:
        path = folder / f"drive_{nominal:g}.dat"
        data = measure.read_wrdata(path, names)
        found = drive_spans(data, frequency)
        settled(path, found, frequency)
        amplitude.append(found[0]["amplitude"])
        admittance.append(found[0]["admittance"])
        tail.append(found[0]["tail"])
        common.append(found[0]["common"])
    order = np.argsort(amplitude)
    return Drive(amplitude=np.array(amplitude)[order], admittance=np.array(admittance)[order], omega=2 * np.pi * frequency,
                 vtune=DRIVE_VTUNE, v0=float(np.median(common)), tail_current=float(np.median(tail)))


def drive_spans(data, frequency):
    """Amplitude, admittance, tail current and DC level over the kept periods of a drive run, then over those before.

    The drive's current holds the coil's, so the coil's own port currents, read from the sources
    in series with them, are taken off it. What is left is the current into the core, the buffer
    and the wires of the tank, and the coil's DC current is the pair's tail current.
    """
    time = data["time"]
    tank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
    coil_tp, coil_tn = data["i(v.xdut.vcoil_tp)"], data["i(v.xdut.vcoil_tn)"]
    current = -data["i(vdrive)"] - 0.5 * (coil_tp - coil_tn)
    supply = -(coil_tp + coil_tn)
    middle = 0.5 * (data["v(xdut.tp)"] + data["v(xdut.tn)"])
    length = DRIVE_KEPT / frequency
    spans = [(time[-1] - length, time[-1]), (time[-1] - 2 * length, time[-1] - length)]
    if spans[-1][0] < time[0]:
        raise BenchError(f"a drive run of {time[-1]:.3g} s holds fewer than {2 * DRIVE_KEPT} periods")
    found = []
    for start, stop in spans:
        voltage = measure.harmonic(time, tank, start, stop, frequency)
        found.append({"amplitude": abs(voltage), "admittance": measure.harmonic(time, current, start, stop, frequency) / voltage,
                      "tail": measure.mean(time, supply, start, stop), "common": measure.mean(time, middle, start, stop)})
    return found


def settled(path, found, frequency):
    """Fail unless the admittance and the tail current of the kept periods are those of the periods before."""
    kept, before = found
    change = abs(kept["admittance"] - before["admittance"]) / abs(kept["admittance"])
    drift = abs(kept["tail"] - before["tail"]) / abs(kept["tail"])
    if not (change <= DRIVE_SETTLED and drift <= DRIVE_SETTLED):
        raise BenchError(f"{path}: the drive run has not settled in {DRIVE_CYCLES} periods of {frequency / 1e9:.4g} GHz: "
                         f"the admittance moves {change:.2e} and the tail current {drift:.2e} from the {DRIVE_KEPT} periods "
                         f"before the last {DRIVE_KEPT}, at most {DRIVE_SETTLED:.0e}")


# WHOLE CIRCUIT AT EACH POINT

def group(name, core):
    """Block of a .noise vector that is one device's total, or None for a sub-generator or the sum."""
    if name == "onoise_spectrum" or not re.match(r"onoise[._]", name):
        return None
    element = name[len("onoise_"):]
    if re.search(r"(_thermal|_1overf|_shot|_flicker)$", element):
        return None
    if "msky130_fd_pr__" in element and not re.search(r"\.msky130_fd_pr__\w+$", element):
        return None
    if not re.match(r"[a-z]\.", element):
        return "bench"
    parts = re.sub(r"\.msky130_fd_pr__\w+$", "", element[2:]).split(".")
    if parts[0] != "xdut":
        return "bench"
    if len(parts) < 3 or parts[1] != "xcore":
        return {"xinductor": "inductor", "xbuffer": "buffer", "xenable": "enable", "xbankdrive": "bank"}.get(parts[1], parts[1])
    return core.get(parts[2], {"xpair": "pair", "xvaractor": "varactor", "xbank": "bank", "xmirror": "mirror"}.get(parts[2], "mirror"))


def kit_part(line):
    """(name, nodes, model) of a kit resistor or capacitor line, lower case, or None."""
    words = re.split(r"[;$]", line)[0].lower().split()
    if not words or words[0][0] != "x":
        return None
    for index, word in enumerate(words[1:], 1):
        if re.match(r"sky130_fd_pr__(res|cap)_\w+$", word):
            return words[0], words[1:index], word
    return None


def core_groups(netlist):
    """Block of each device of a flat extracted core: pair, varactor or bank; the rest is the mirror's.

    The bank's switches are found by their gates. Its MIMs and hold resistors are found from the
    labelled nets bank_a0 to bank_b3 and hold0 to hold3, along the strings of resistors whose
    inner nets have no label, and never through a port of the core.
    """
    ports, lines = subckt(netlist, "acavco_core")
    ports = {port.lower() for port in ports}
    blocks, parts, switches, drawn = {}, [], set(), True
    for line in lines:
        found = device(line)
        if found:
            name, drain, gate, source, *_ = found
            if gate == "vtune":
                blocks[name.lower()] = "varactor"
            elif gate in ("tp", "tn") and {drain, source} & {"tp", "tn"}:
                blocks[name.lower()] = "pair"
            elif re.fullmatch(r"sw[0-3]", gate.lower()):
                blocks[name.lower()] = "bank"
                switches.add(gate.lower())
            continue
        part = kit_part(line)
        if part and len(part[1]) >= 2:
            parts.append((part[0], part[1][:2], part[2]))
        elif re.match(r"(?i)\s*x\S*\s.*\bacavco_bank\s*$", re.split(r"[;$]", line)[0]):
            drawn = False

    # BANK MIMS AND HOLD RESISTORS
    reached = {node for _, ends, _ in parts for node in ends if re.fullmatch(r"(bank_[ab]|hold)[0-3]", node)}
    grown = True
    while grown:
        grown = False
        for name, ends, _ in parts:
            if name not in blocks and set(ends) & reached:
                blocks[name] = "bank"
                reached |= set(ends) - ports
                grown = True

    # A flat core with the bank's ports must show all of it, or its noise would go to the mirror.
    if drawn and {"sw0", "sw1", "sw2", "sw3"} <= ports:
        mims = {node for name, ends, model in parts if blocks.get(name) == "bank" and "cap_mim" in model for node in ends}
        holds = {node for name, ends, model in parts if blocks.get(name) == "bank" and "res_" in model for node in ends}
        missing = ({f"sw{bit}" for bit in range(4)} - switches) | ({f"hold{bit}" for bit in range(4)} - holds) \
            | ({f"bank_{side}{bit}" for side in "ab" for bit in range(4)} - mims)
        if missing:
            raise BenchError(f"the core's bank is not whole in the netlist: nothing found on {', '.join(sorted(missing))}")
    return blocks


def split(raw, core):
    """Squared density of each block, checked against the total."""
    blocks = {}
    for name, values in raw.items():
        block = group(name, core)
        if block:
            blocks[block] = blocks.get(block, 0.0) + values ** 2
    total = raw["onoise_spectrum"] ** 2
    if not np.allclose(sum(blocks.values()), total, rtol=1e-3, atol=0):
        raise BenchError("the devices' noise does not add up to the total; a device kind is missing from the split")
    return blocks


def point_runs(env, folder, blocks, vtune):
    """Operating point, tank admittance and .noise of the whole circuit at one vtune."""
    netlist = blocks["netlist"]
    mirror = mirror_device(netlist)
    start, stop, count = CARRIER
    body = f"""
{enabled(env, vtune)}

* PROBES
* iac drives the tank differentially. probe reads the voltage across the inductor's two series
* resistors, which carry the tail current at low frequency.
iac xdut.tn xdut.tp dc 0 ac 1
btail probe 0 v=v(xdut.xinductor.mp)+v(xdut.xinductor.mn)-2*v(vdd)

.control
set filetype=ascii
op
let mirror_vds = {mirror[0]}[vds]
let mirror_vdsat = {mirror[0]}[vdsat]
write op.raw v(xdut.tp) v(xdut.tn) v(xdut.xcore.tail) v(band0) v(band1) v(band2) v(band3) mirror_vds mirror_vdsat
ac lin {count} {start} {stop}
write ac.raw v(xdut.tp) v(xdut.tn)
noise v(xdut.tp, xdut.tn) iac lin {count} {start} {stop} 1
setplot noise1
write carrier.raw
noise v(probe) iac dec 10 1k 100meg 1
setplot noise3
write tail.raw
noise v(vtune) iac dec 10 1k 100meg 1
setplot noise5
write tune.raw
.endc"""
    simulate(folder, "whole", body, env)
    operating = read_raw(folder / "op.raw")
    held = code_of(operating, env["vdd"])
    if held != env["band"]:
        raise BenchError(f"the band pins hold code {held}, not the selected {env['band']}")
    tp, tn = operating["v(xdut.tp)"][0], operating["v(xdut.tn)"][0]
    if abs(tp - tn) > 1e-3:
        raise BenchError(f"the operating point is not the balanced one: tp {tp:.4f} V, tn {tn:.4f} V")
    ac = read_raw(folder / "ac.raw")
    core = core_groups(netlist)
    carrier, tail, tune = (read_raw(folder / name) for name in ("carrier.raw", "tail.raw", "tune.raw"))
    return {"v0": 0.5 * (tp + tn), "tail_v": operating["v(xdut.xcore.tail)"][0],
            "mirror_vds": operating["mirror_vds"][0], "mirror_vdsat": operating["mirror_vdsat"][0], "frequency": ac["frequency"].real, "impedance": ac["v(xdut.tp)"] - ac["v(xdut.tn)"],
            "carrier": carrier, "carrier_split": split(carrier, core), "tail": tail, "tail_split": split(tail, core),
            "tune": tune}


def code_of(operating, vdd):
    """Band code on the pins of an operating point; a pin between the rails fails."""
    code = 0
    for bit in range(4):
        level = operating[f"v(band{bit})"][0] / vdd
        if 0.1 < level < 0.9:
            raise BenchError(f"band{bit} sits at {level:.2f} of vdd")
        code += (level > 0.5) << bit
    return code


# CYCLE WEIGHTING

def weighting_run(env, folder, vtune, frequency, amplitude, mirror):
    """Tank and tail voltages at evenly spaced phases of one steady cycle, tank at A cos(phi).

    Only the differential mode is forced, by an ideal source across the tank of the whole circuit,
    so the coil's centre tap and the circuit set the common mode, which rings near 2 f0.
    """
    period = 1 / frequency
    body = f"""
{enabled(env, vtune)}

* DIFFERENTIAL DRIVE
vdrive xdut.tp xdut.tn dc 0 sin(0 {amplitude:.6f} {frequency:.6f} 0 0 0)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(xdut.xcore.tail) v({mirror[1]}) v({mirror[2]})
tran {period / WEIGHT_STEPS:.6g} {WEIGHT_CYCLES * period:.6g} 0 {period / WEIGHT_STEPS:.6g}
wrdata weight.dat v(xdut.tp) v(xdut.tn) v(xdut.xcore.tail)
wrdata mirror.dat v({mirror[1]}) v({mirror[2]})
.endc"""
    simulate(folder, "weight", body, env)
    return sample_cycle(folder / "weight.dat", frequency)


def least_vds(path, frequency, mirror):
    """The mirror's least drain-to-source voltage over the last period of a weighting run."""
    names = [f"v({mirror[1]})", f"v({mirror[2]})"]
    data = measure.read_wrdata(path, names)
    time, vds = measure.window(data["time"], data[names[0]] - data[names[1]], data["time"][-1] - 1 / frequency, data["time"][-1])
    return float(np.min(vds))


def sample_cycle(path, frequency):
    """(phases, tp, tn, tail) over the last period of a weighting run; an unsettled run fails.

    The drive is A sin(w t), so phase phi = w t - pi/2 puts the tank at A cos(phi).
    """
    data = measure.read_wrdata(path, ["v(xdut.tp)", "v(xdut.tn)", "v(xdut.xcore.tail)"])
    time = data["time"]
    periods = int(np.floor(time[-1] * frequency + 1e-6))
    if periods < 3:
        raise BenchError(f"{path}: {time[-1]:.3g} s holds fewer than three periods")
    phases = 2 * np.pi * np.arange(PHASES) / PHASES
    moments = (np.mod(phases / (2 * np.pi) + 0.25, 1.0) + periods - 1) / frequency
    nodes = [np.interp(moments, time, data[name]) for name in ("v(xdut.tp)", "v(xdut.tn)", "v(xdut.xcore.tail)")]
    earlier = [np.interp(moments - 1 / frequency, time, data[name]) for name in ("v(xdut.tp)", "v(xdut.tn)", "v(xdut.xcore.tail)")]
    change = max(np.max(np.abs(now - before)) for now, before in zip(nodes, earlier))
    if change > WEIGHT_SETTLED:
        raise BenchError(f"{path}: a sampled node moves {change * 1e3:.1f} mV from one period to the next")
    return phases, *nodes


def held_runs(env, folder, vtune, frequency, samples):
    """.noise of the tank's short-circuit current and the tail's steering, held at each phase.

    The tank nodes are held by ideal sources. The tail is held at DC only, through an inductor
    that is open at the carrier, so it moves with the noise as it does running.
    """
    controls = []
    for index, (tp, tn, tail) in enumerate(zip(*samples)):
        controls += [f"alter vtp dc = {tp:.6f}", f"alter vtn dc = {tn:.6f}", f"alter vtail dc = {tail:.6f}",
                     f"noise v(current) isteer lin 2 {frequency:.6f} {2 * frequency:.6f} 1",
                     f"setplot noise{2 * index + 1}", f"write held_{index}.raw",
                     f"ac lin 1 {2 * frequency:.6f} {2 * frequency:.6f}", f"write steer_{index}.raw v(current)"]
    body = f"""
{driven_top()}
{fixture(env, driven=True)}
ven en_source 0 {{vdd}}
vtune tune_source 0 {vtune}

* HELD TANK
* The sources are altered at each phase, which needs no reset of the circuit.
vtp tp 0 dc {samples[0][0]:.6f}
vtn tn 0 dc {samples[1][0]:.6f}
vtail tail_hold 0 dc {samples[2][0]:.6f}
ltail tail_hold xdut.xcore.tail 1

* OUTPUTS
* current is the differential current into the tank in volts, one ohm a volt; isteer is a unit
* current into the tail for its steering.
bcurrent current 0 v=0.5*i(vtp)-0.5*i(vtn)
isteer 0 xdut.xcore.tail dc 0 ac 1

.control
set filetype=ascii
{chr(10).join(controls)}
.endc"""
    simulate(folder, "held", body, env)
    return [(read_raw(folder / f"held_{index}.raw"), read_raw(folder / f"steer_{index}.raw")) for index in range(len(samples[0]))]


# VTUNE STAIRCASE

def staircase(points):
    """PWL of the vtune source and the measured span of each stair, 10 ps off the noise grid."""
    pairs, spans, time = [(0, points[0])], [], STAIR_START
    for index, volt in enumerate(points):
        spans.append((time - STAIR_KEPT, time))
        pairs.append((time + 0.01e-9, volt))
        if index + 1 < len(points):
            pairs.append((time + 1.01e-9, points[index + 1]))
        time += STAIR_LENGTH
    text = " ".join(f"{moment * 1e9:.2f}n {volt:.4f}" for moment, volt in pairs)
    return text, spans, spans[-1][1]


def transient(env, folder, points):
    """Frequency and tank amplitude of the whole circuit at each point of a vtune staircase."""
    wave, spans, stop = staircase(points)
    body = f"""
{top_cell()}
.include {ROOT / 'benches' / 'fixture.inc'}
.include {ROOT / 'benches' / 'noise.inc'}
{band_param(env)}
ven en_source 0 {{vdd}}
vtune tune_source 0 pwl({wave})

.control
noise v(xdut.tp, xdut.tn) inoise lin 1 2.5g 2.5g
setplot const
let sigma = noise1.inoise_spectrum / sqrt(2 * noise_dt)
alterparam noise_sigma = $&sigma
reset
set wr_singlescale
set wr_vecnames
save v(tune_source) v(xdut.tp) v(xdut.tn) v(outp) v(outn)
tran 4p {stop * 1e9:.2f}n 0 4p
wrdata agree.dat v(tune_source) v(xdut.tp) v(xdut.tn) v(outp) v(outn)
.endc"""
    simulate(folder, "agree", body, env)
    data = measure.read_wrdata(folder / "agree.dat", ["v(tune_source)", "v(xdut.tp)", "v(xdut.tn)", "v(outp)", "v(outn)"])
    time, out, tank = data["time"], data["v(outp)"] - data["v(outn)"], data["v(xdut.tp)"] - data["v(xdut.tn)"]
    found = {}
    for volt, (start, end) in zip(points, spans):
        _, source = measure.window(time, data["v(tune_source)"], start, end)
        if np.max(np.abs(source - volt)) > 1e-4:
            raise BenchError(f"vtune is not {volt} V from {start:.3g} to {end:.3g} s")
        found[volt] = (measure.frequency(time, out, start, end), measure.amplitude(time, tank, start, end) / 2)
    return found
