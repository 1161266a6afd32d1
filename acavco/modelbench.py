"""Command benches of the model: `python3 -m acavco.modelbench model` and `... agree`.

Both run at one corner and sample from $SIGNOFF_DIR, with the cells of $SIGNOFF_NETLIST and
the models of $SIGNOFF_HEADER. Each first selects the band as the decks do and runs every later
deck at the chosen code. model prints the model's figures; agree also runs the whole circuit's
transient at the same vtune points and prints the model's frequency error.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import band, extracted, measure, post
from .model import (BOLTZMANN, ZERO_CELSIUS, Drive, ModelError, Tank, Varactor, cycle_parts, dbc, second_harmonic,
                    substrate_sides, tail_parts)

ROOT = Path(__file__).resolve().parent.parent
POINTS = (0.2, 0.55, 0.9, 1.25, 1.6)
CENTRE = 2.50e9  # Hz, the carrier of the link
BAND_BOTTOM = 2.40e9
BAND_POINTS = {"low": 2.40e9, "centre": CENTRE, "high": 2.60e9}  # Hz, points named in the datasheet
OFFSET = 1e6  # Hz
SUPPLY_DENSITY = 10e-9  # V/rtHz on vdd, for the printed supply term
SUPPLY_MARGIN = 4.0  # 6 dB under the tank term
CV_RANGE = (-3.2, 1.6)  # V of gate-to-tank voltage
DRIVE_AMPLITUDES = (0.05, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4, 1.6, 1.8, 2.0, 2.2, 2.4)  # V, differential peak
DRIVE_FREQUENCY = 2.5e9
DRIVE_CYCLES = 20  # periods a drive run
DRIVE_KEPT = 5  # periods at its end that are measured
DRIVE_VTUNE = 0.2  # V, strong inversion, where the varactor's C-V is flattest
STAIR_START = 60e-9  # s of start-up on the first stair
STAIR_LENGTH = 25e-9  # s a stair
STAIR_KEPT = 12e-9  # s measured at the end of each stair
PUSH_BIAS = 1.05  # bias current of the second drive run, over nominal
CARRIER = (2.0e9, 3.0e9, 21)  # Hz, AC and .noise around the carrier
PHASES = 32  # tank phases of the cycle weighting
WEIGHT_CYCLES = 16  # periods of the weighting transient, of which the last two are compared
WEIGHT_STEPS = 200  # transient steps a period
WEIGHT_SETTLED = 0.01  # V, largest change of a sampled node between the last two periods
STEERING_FLOOR = 0.5  # of the largest steering, below which a phase gives no tail density
ON_TANK = ("pair", "varactor", "bank", "buffer")  # blocks whose noise reaches the tank directly
THROUGH_TAIL = ("mirror", "enable")  # blocks whose noise reaches it only through the tail node
ALL_ON = 15  # band code with every bank unit on
SPICEINIT = "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n"
# The selection runs as signoff's decks do, with benches/ found from the project's root and its
# record printed to ten digits.
SELECT_INIT = SPICEINIT + f"set numdgt=10\nsetcs sourcepath = ( $sourcepath '{ROOT}' )\n"


class BenchError(RuntimeError):
    """A simulation that failed or wrote something that cannot be read."""


def tag(volt):
    return "v" + f"{volt:.2f}".rstrip("0").rstrip(".").replace(".", "p")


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


# BAND SELECTION

def select_band(env, folder):
    """The band selection of the decks, run on the whole circuit; its figures printed, (code, counts) returned."""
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
    code, counts = band.check(band.read(folder / "select.dat"))
    if band.report(folder, post.say) != code:
        raise BenchError(f"{folder / 'select.dat'} gives two codes")
    return code, counts


def band_param(env):
    """The line that holds a deck at the bench's code; it must follow the fixture, whose own .param it overrides."""
    code = env.get("band")
    if not isinstance(code, int) or not 0 <= code < band.CODES:
        raise BenchError(f"a deck on the fixture needs a band code of 0 to {band.CODES - 1}, not {code!r}")
    return f".param band={code} band_counting=0"


def all_on_frequency(counts):
    """Frequency of code 15 at the lowest vtune: its own count, or else the probes' prediction."""
    level = band.LEVELS[0]
    if (ALL_ON, level) in counts:
        return counts[(ALL_ON, level)]
    try:
        return band.predicted(counts, ALL_ON)[0]
    except KeyError as error:
        raise BenchError(f"the band selection has no probe count {error.args[0]}") from None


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


def driven_top():
    """The top cell without its inductor, with the tank nodes as ports, for the drive runs."""
    text = top_cell()
    text, count = re.subn(r"(?im)^\.subckt\s+acavco\s+(.*)$", r".subckt acavco_driven \1 tp tn", text)
    text, lines = re.subn(r"(?im)^xinductor\b.*$", "", text)
    if count != 1 or lines != 1:
        raise BenchError("cells/acavco.spice has no single acavco subcircuit with one xinductor")
    return text


def driven_fixture(env, bias):
    """benches/fixture.inc with the driven top in place of the macro, the bias current scaled, at the bench's code."""
    text = (ROOT / "benches" / "fixture.inc").read_text()
    text, count = re.subn(r"(?im)^(xdut\s+.*)\bacavco\s*$", r"\1tp tn acavco_driven", text)
    source = re.findall(r"(?im)^ibias\s+vbias\s+ibias\s+(\S+)\s*$", text)
    if count != 1 or len(source) != 1:
        raise BenchError("benches/fixture.inc has no single xdut acavco line and ibias source")
    current = extracted.value(source[0])
    text = re.sub(r"(?im)^(ibias\s+vbias\s+ibias\s+)\S+\s*$", rf"\g<1>{current * bias:.6g}", text)
    return f"{text}\n{band_param(env)}"


def drive_runs(env, folder, v0, bias=1.0, amplitudes=DRIVE_AMPLITUDES, frequency=DRIVE_FREQUENCY):
    """Fundamental admittance at the tank nodes, forced by a sine of each amplitude, at one vtune."""
    levels = " ".join(f"{amplitude:g}" for amplitude in amplitudes)
    body = f"""
{driven_top()}
{driven_fixture(env, bias)}
ven en_source 0 {{vdd}}
vtune tune_source 0 {DRIVE_VTUNE}

* TANK DRIVE
* 1 ohm of source resistance; the admittance is taken against the voltage at the nodes.
.param amplitude=1
vtp tp_source 0 dc {v0:.6f} sin({v0:.6f} {{amplitude/2}} {frequency:.6g} 0 0 0)
vtn tn_source 0 dc {v0:.6f} sin({v0:.6f} {{amplitude/2}} {frequency:.6g} 0 0 180)
rtp tp_source tp 1
rtn tn_source tn 1

.control
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) i(vtp) i(vtn)
foreach level {levels}
  alterparam amplitude = $level
  reset
  tran 4p {DRIVE_CYCLES / frequency:g} 0 4p
  wrdata drive_{{$level}}.dat v(tp) v(tn) i(vtp) i(vtn)
end
.endc"""
    simulate(folder, "drive", body, env)
    period = 1 / frequency
    amplitude, admittance, tail = [], [], []
    for nominal in amplitudes:
        data = measure.read_wrdata(folder / f"drive_{nominal:g}.dat", ["v(tp)", "v(tn)", "i(vtp)", "i(vtn)"])
        stop = data["time"][-1]
        start = stop - DRIVE_KEPT * period
        voltage = harmonic(data["time"], data["v(tp)"] - data["v(tn)"], start, stop, frequency)
        current = harmonic(data["time"], 0.5 * (data["i(vtn)"] - data["i(vtp)"]), start, stop, frequency)
        amplitude.append(abs(voltage))
        admittance.append(current / voltage)
        time, total = measure.window(data["time"], -(data["i(vtp)"] + data["i(vtn)"]), start, stop)
        tail.append(np.trapezoid(total, time) / (time[-1] - time[0]))
    order = np.argsort(amplitude)
    return Drive(amplitude=np.array(amplitude)[order], admittance=np.array(admittance)[order], omega=2 * np.pi * frequency,
                 vtune=DRIVE_VTUNE, v0=v0, tail_current=float(np.median(tail)))


def harmonic(time, value, start, stop, frequency=None):
    """Complex amplitude of the drive's fundamental over whole periods, on a uniform grid."""
    frequency = DRIVE_FREQUENCY if frequency is None else frequency
    time, value = measure.window(time, value, start, stop)
    grid = np.linspace(time[0], time[-1], 64 * int(round((time[-1] - time[0]) * frequency)) + 1)
    sample = np.interp(grid, time, value)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.trapezoid(sample * phasor, grid) / (grid[-1] - grid[0])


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
    start, stop, count = CARRIER
    body = f"""
{top_cell()}
.include {ROOT / 'benches' / 'fixture.inc'}
{band_param(env)}
ven en_source 0 {{vdd}}
vtune tune_source 0 {vtune}

* PROBES
* iac drives the tank differentially. probe reads the voltage across the inductor's two series
* resistors, which carry the tail current at low frequency.
iac xdut.tn xdut.tp dc 0 ac 1
btail probe 0 v=v(xdut.xinductor.mp)+v(xdut.xinductor.mn)-2*v(vdd)

.control
set filetype=ascii
op
write op.raw v(xdut.tp) v(xdut.tn) v(xdut.xcore.tail) v(band0) v(band1) v(band2) v(band3)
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
    return {"v0": 0.5 * (tp + tn), "tail_v": operating["v(xdut.xcore.tail)"][0], "frequency": ac["frequency"].real, "impedance": ac["v(xdut.tp)"] - ac["v(xdut.tn)"],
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


def tank(env, blocks, drives, runs, vtune):
    """The model's tank at one point, with the small-signal figures that it is held against."""
    omega = 2 * np.pi * runs["frequency"]
    series = 1 / (blocks["series_resistance"] + 1j * omega * blocks["inductance"])
    rest = 1 / runs["impedance"] - series
    at = int(np.argmin(np.abs(runs["frequency"] - CENTRE)))
    varactor = blocks["varactor"]
    small = np.interp(vtune - runs["v0"], varactor.volts, varactor.capacitance)

    # the inductor's own resistors carry no tail noise, so they leave the probe's density
    side = 0.5 * blocks["series_resistance"]
    probe = sum(value for name, value in runs["tail_split"].items() if name != "inductor")
    carrier = runs["carrier"]
    gain = carrier["onoise_spectrum"] / carrier["inoise_spectrum"]
    model = Tank(vtune=vtune, v0=runs["v0"], temperature=env["temperature"], varactor=varactor,
                 drive=drives[0], raised=drives[1], inductance=blocks["inductance"],
                 series_resistance=blocks["series_resistance"], inductor_capacitance=blocks["inductor_c"],
                 noise_current=float(np.interp(CENTRE, runs["frequency"], carrier["inoise_spectrum"] ** 2)),
                 tail_noise=probe / side ** 2, tune_noise=runs["tune"]["onoise_spectrum"] ** 2,
                 offsets=runs["tune"]["frequency"], substrate=tuple(substrate_sides().values()))
    extras = {"cfix_small": rest[at].imag / omega[at] - 0.5 * small - blocks["inductor_c"], "tail_v": runs["tail_v"],
              "split": {name: float(np.interp(CENTRE, runs["frequency"], value / gain ** 2))
                        for name, value in runs["carrier_split"].items()}}
    return model, extras


# CYCLE WEIGHTING

def weighting_run(env, folder, vtune, frequency, amplitude):
    """Tank and tail voltages at evenly spaced phases of one steady cycle, tank at A cos(phi).

    Only the differential mode is forced, by an ideal source across the tank of the whole circuit,
    so the coil's centre tap and the circuit set the common mode, which rings near 2 f0.
    """
    period = 1 / frequency
    body = f"""
{top_cell()}
.include {ROOT / 'benches' / 'fixture.inc'}
{band_param(env)}
ven en_source 0 {{vdd}}
vtune tune_source 0 {vtune}

* DIFFERENTIAL DRIVE
vdrive xdut.tp xdut.tn dc 0 sin(0 {amplitude:.6f} {frequency:.6f} 0 0 0)

.control
set wr_singlescale
set wr_vecnames
save v(xdut.tp) v(xdut.tn) v(xdut.xcore.tail)
tran {period / WEIGHT_STEPS:.6g} {WEIGHT_CYCLES * period:.6g} 0 {period / WEIGHT_STEPS:.6g}
wrdata weight.dat v(xdut.tp) v(xdut.tn) v(xdut.xcore.tail)
.endc"""
    simulate(folder, "weight", body, env)
    return sample_cycle(folder / "weight.dat", frequency)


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
{driven_fixture(env, 1.0)}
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


def cycle_noise(phases, held, core):
    """The cycle's parts from the held runs, with the densities they come from.

    Devices on the tank nodes (pair, varactor, buffer) are taken at the carrier as white. Devices
    that reach the tank only through the tail node (mirror, enable) are referred to the tail by its
    steering at 2 f0, and only their noise near 2 f0 is counted here, since near DC it is pushing.
    """
    direct, through, steering = [], [], []
    for noise, steer in held:
        blocks = split(noise, core)
        direct.append(sum(blocks.get(name, np.zeros(2))[0] for name in ON_TANK))
        through.append(sum(blocks.get(name, np.zeros(2))[1] for name in THROUGH_TAIL))
        steering.append(steer["v(current)"][0])
    direct, through, steering = np.array(direct), np.array(through), np.array(steering)
    size = np.abs(steering)
    if not np.all(np.isfinite(size)) or size.max() <= 0:
        raise BenchError("the tail steers no current into the tank at any phase")
    strong = size >= STEERING_FLOOR * size.max()
    tail_density = float(np.median(through[strong] / size[strong] ** 2))
    reference = steering[int(np.argmax(size))]
    transfer = (steering * np.conj(reference) / abs(reference)).real
    pair_phase, pair_amplitude = cycle_parts(phases, direct)
    tail_phase, tail_amplitude = tail_parts(phases, transfer, tail_density)
    return {"pair_phase": pair_phase, "pair_amplitude": pair_amplitude, "tail_phase": tail_phase,
            "tail_amplitude": tail_amplitude, "tail_density": tail_density, "pair_crossing": float(direct[PHASES // 4]),
            "pair_peak": float(direct[0]), "steering_peak": float(size.max())}


def weigh(env, folder, model, state, core, tail_v):
    """The cycle's parts at the model's steady state, with the balanced point held as a check."""
    phases, *nodes = weighting_run(env, folder, model.vtune, state["f"], state["amplitude"])
    balanced = ([model.v0], [model.v0], [tail_v])
    held = held_runs(env, folder, model.vtune, state["f"], [np.append(node, point) for node, point in zip(nodes, balanced)])
    parts = cycle_noise(phases, held[:-1], core)
    parts["pair_balanced"] = sum(split(held[-1][0], core).get(name, np.zeros(2))[0] for name in ON_TANK)
    common = 0.5 * (nodes[0] + nodes[1])
    parts["cm_2f0"] = second_harmonic(phases, common)
    parts["tail_2f0"] = second_harmonic(phases, nodes[2])
    return parts


# FIGURES

def solve_points(env, blocks, points, drives=None):
    """The model at each vtune point, with its own runs; the drive runs follow the first point's DC level."""
    runs = {vtune: point_runs(env, env["folder"] / tag(vtune), blocks, vtune) for vtune in points}
    if drives is None:
        v0 = runs[points[0]]["v0"]
        drives = (drive_runs(env, env["folder"] / "drive", v0), drive_runs(env, env["folder"] / "drive_raised", v0, PUSH_BIAS))
    results = {}
    for vtune in points:
        model, extras = tank(env, blocks, drives, runs[vtune], vtune)
        results[vtune] = (model, model.phase_noise(), extras)
    return results, drives


def vtune_for(results, target):
    """vtune at which the model's own curve rises through target, from its five points."""
    volts = np.array(sorted(results))
    hertz = np.array([results[volt][1]["state"]["f"] for volt in volts])
    found = post.vtune_at(volts, hertz, target)
    if found is None:
        raise ModelError(f"the model's curve never rises through {target / 1e9:.3f} GHz")
    return round(found, 3)


def report(name, model, result, balanced, extras, parts, kelvin):
    """Figures of one point; result is weighted over the cycle, balanced is the operating point's."""
    state, gains, terms = result["state"], result["gains"], result["terms"]
    at = int(np.argmin(np.abs(result["offsets"] - OFFSET)))
    if abs(result["offsets"][at] / OFFSET - 1) > 1e-6:
        raise BenchError("the .noise sweep has no point at the offset")
    post.say(f"f_{name}_ghz", state["f"] / 1e9)
    post.say(f"amp_{name}_v", state["amplitude"])
    card_model = card(model)
    card_state = card_model.state()
    post.say(f"amp_card_{name}_v", card_state["amplitude"])
    post.say(f"amp_simple_{name}_v", 2 / np.pi * model.drive.tail_current / state["loss"])
    post.say(f"rp_{name}_ohm", 1 / state["loss"])
    post.say(f"g_sub_{name}_ms", state["substrate"] * 1e3)
    post.say(f"loop_gain_{name}", model.loop_gain(state))
    post.say(f"q_var_{name}", model.varactor_q(state))
    post.say(f"cfix_{name}_ff", model.drive.fixed_capacitance(state["amplitude"], model.varactor) * 1e15)
    post.say(f"cfix_small_{name}_ff", extras["cfix_small"] * 1e15)
    post.say(f"f_card_{name}_ghz", card_state["f"] / 1e9)
    post.say(f"kvco_{name}_mhz_v", gains["tuning"] / 1e6)
    post.say(f"kpush_{name}_mhz_ma", gains["pushing"] / 1e9)
    post.say(f"kam_{name}_mhz", gains["am"] / 1e6)
    post.say(f"fam_{name}_mhz", result["relaxation"] / 1e6)

    # NOISE AT THE BALANCED POINT
    post.say(f"in_tank_{name}_pa", np.sqrt(balanced["tank_noise"]) * 1e12)
    for block in ("pair", "inductor", "bank", "buffer", "mirror"):
        post.say(f"tank_share_{block}_{name}_pct", 100 * extras["split"].get(block, 0.0) / balanced["tank_noise"])
    post.say(f"tank_share_varactor_{name}_pct", 100 * balanced["varactor_noise"] / balanced["tank_noise"])
    on_tank = sum(extras["split"].get(block, 0.0) for block in ON_TANK)
    post.say(f"in_pair_balanced_{name}_pa", np.sqrt(on_tank) * 1e12)
    post.say(f"in_pair_held_balanced_{name}_pa", np.sqrt(parts["pair_balanced"]) * 1e12)

    # NOISE OVER THE CYCLE
    post.say(f"in_pair_phase_{name}_pa", np.sqrt(parts["pair_phase"]) * 1e12)
    post.say(f"in_pair_amp_{name}_pa", np.sqrt(parts["pair_amplitude"]) * 1e12)
    post.say(f"in_pair_crossing_{name}_pa", np.sqrt(parts["pair_crossing"]) * 1e12)
    post.say(f"in_pair_peak_{name}_pa", np.sqrt(parts["pair_peak"]) * 1e12)
    post.say(f"in_tail_2f0_{name}_pa", np.sqrt(parts["tail_density"]) * 1e12)
    post.say(f"steering_{name}", parts["steering_peak"])
    post.say(f"in_tail_phase_{name}_pa", np.sqrt(parts["tail_phase"]) * 1e12)
    post.say(f"in_tail_amp_{name}_pa", np.sqrt(parts["tail_amplitude"]) * 1e12)
    post.say(f"tail_2f0_{name}_mv", parts["tail_2f0"] * 1e3)
    post.say(f"cm_2f0_{name}_mv", parts["cm_2f0"] * 1e3)
    post.say(f"in_tail_{name}_pa", np.sqrt(np.interp(OFFSET, model.offsets, model.tail_noise)) * 1e12)
    post.say(f"vn_tune_{name}_nv", np.sqrt(np.interp(OFFSET, model.offsets, model.tune_noise)) * 1e9)

    # TERMS AT THE OFFSET
    for term in ("pair", "tail", "inductor", "varactor", "substrate", "tank", "tune", "push", "ampm"):
        post.say(f"pn_{term}_{name}_dbc", dbc(terms[term][at]))
    post.say(f"pn_ampm_pair_{name}_dbc", dbc(terms["ampm"][at] * parts["pair_amplitude"] / result["amplitude_noise"]))
    post.say(f"pn_{name}_dbc", dbc(terms["total"][at]))
    post.say(f"pn_balanced_{name}_dbc", dbc(balanced["terms"]["total"][at]))

    # THE KIT'S CARD, for the transient check
    card_balanced = card_model.phase_noise(balanced=True)["terms"]
    post.say(f"pn_card_tank_ampm_{name}_dbc", dbc(card_balanced["tank"][at] + card_balanced["ampm"][at]))
    for label, cycle in (("notail", {**parts, "tail_phase": 0.0, "tail_amplitude": 0.0}), ("cycle", parts)):
        weighted = Tank(**{**card_model.__dict__, "cycle": cycle}).phase_noise()["terms"]
        post.say(f"pn_card_{label}_tank_{name}_dbc", dbc(weighted["tank"][at]))
        post.say(f"pn_card_{label}_tank_ampm_{name}_dbc", dbc(weighted["tank"][at] + weighted["ampm"][at]))

    supply = gains["supply"] ** 2 * SUPPLY_DENSITY ** 2 / (2 * OFFSET ** 2)
    post.say(f"ksupply_{name}_mhz_v", gains["supply"] / 1e6)
    post.say(f"pn_supply_{name}_dbc", dbc(supply))
    post.say(f"supply_max_{name}_nv", np.sqrt(terms["tank"][at] / SUPPLY_MARGIN * 2 * OFFSET ** 2 / gains["supply"] ** 2) * 1e9)
    post.say(f"rtune_max_{name}_ohm", terms["tank"][at] * 2 * OFFSET ** 2 / (4 * BOLTZMANN * kelvin * gains["tuning"] ** 2))
    return dbc(terms["total"][at]), dbc(balanced["terms"]["total"][at])


def worst(figures):
    """(key, value) of the highest value; a NaN or an empty set fails."""
    if not figures:
        raise BenchError("no figures to pick the worst from")
    values = np.array(list(figures.values()), float)
    if not np.all(np.isfinite(values)):
        raise BenchError("a figure is not finite")
    key = list(figures)[int(np.argmax(values))]
    return key, figures[key]


def card(model):
    """The model of the circuit as the kit's card and the extraction have it, with no varactor or substrate resistance."""
    return Tank(**{**model.__dict__, "varactor_loss": False, "substrate": (), "cycle": None})


def write_curve(path, result):
    names = ("pair", "tail", "inductor", "varactor", "substrate", "tank", "tune", "push", "ampm", "total")
    lines = ["offset_hz " + " ".join(f"{name}_dbc" for name in names)]
    for index, offset in enumerate(result["offsets"]):
        lines.append(f"{offset:.6e} " + " ".join(f"{dbc(result['terms'][name][index]):.4f}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def model_bench(env):
    print("model: every phase-noise figure is an estimate from .noise, weighted over the cycle (Leeson form)")
    env["band"], counts = select_band(env, env["folder"] / "band")
    blocks = block_runs(env, env["folder"] / "blocks")
    kelvin = env["temperature"] + ZERO_CELSIUS
    post.say("inductor_nh", blocks["inductance"] * 1e9)
    post.say("inductor_r_ohm", blocks["series_resistance"])
    post.say("inductor_c_ff", blocks["inductor_c"] * 1e15)
    results, drives = solve_points(env, blocks, POINTS)
    named = {name: vtune_for(results, target) for name, target in BAND_POINTS.items()}
    results.update(solve_points(env, blocks, sorted(set(named.values()) - set(results)), drives)[0])
    post.say("tail_ma", drives[0].tail_current * 1e3)
    post.say("pair_start_ms", -drives[0].admittance.real[0] * 1e3)
    for name, vtune in named.items():
        post.say(f"vtune_{name}_v", vtune)

    # START-UP WITH EVERY UNIT ON
    # One drive run at the smallest amplitude with code 15, at the frequency that the selection
    # counted (or predicted from its probes) for code 15 at the lowest vtune, since the switches'
    # loss grows with frequency and 2.5 GHz would overstate it. The model at the lowest point then
    # adds the varactor and takes the tank loss at its own small-signal resonance, which sits a
    # few percent under the count because the devices hold more capacitance at the balanced point.
    bottom = results[POINTS[0]][0]
    all_on = drive_runs({**env, "band": ALL_ON}, env["folder"] / "drive_all_on", bottom.v0, amplitudes=DRIVE_AMPLITUDES[:1],
                        frequency=all_on_frequency(counts))
    start = bottom.start_up(all_on)
    post.say("f_all_on_ghz", start["f"] / 1e9)
    post.say("pair_start_all_on_ms", -all_on.admittance.real[0] * 1e3)
    post.say("loop_gain_all_on", start["loop_gain"])

    core = core_groups(blocks["netlist"])
    weighted = {}
    for vtune, (model, balanced, extras) in sorted(results.items()):
        parts = weigh(env, env["folder"] / f"{tag(vtune)}_cycle", model, balanced["state"], core, extras["tail_v"])
        model.cycle = parts
        weighted[vtune] = (model, model.phase_noise(), balanced, extras, parts)

    totals, old = {}, {}
    labels = [(tag(vtune), vtune) for vtune in POINTS] + [(name, vtune) for name, vtune in named.items()]
    for name, vtune in labels:
        model, result, balanced, extras, parts = weighted[vtune]
        totals[vtune], old[vtune] = report(name, model, result, balanced, extras, parts, kelvin)
    # FIGURE OF MERIT at 2.50 GHz, with the core's power: the tail current from vdd through the coil
    power = env["vdd"] * drives[0].tail_current
    post.say("p_core_mw", power * 1e3)
    post.say("fom_centre_db", -totals[named["centre"]] + 20 * np.log10(CENTRE / OFFSET) - 10 * np.log10(power / 1e-3))

    where, highest = worst(totals)
    post.say("pn_worst_vtune_v", where)
    post.say("pn_dbc", highest)
    post.say("pn_balanced_dbc", worst(old)[1])
    write_curve(env["folder"] / "pn_offsets.dat", weighted[where][1])
    return weighted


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


def agree_bench(env):
    print("agree: the model as the kit's card has it (no varactor resistance) against the whole circuit's transient")
    env["band"], _ = select_band(env, env["folder"] / "band")
    blocks = block_runs(env, env["folder"] / "blocks")
    results, drives = solve_points(env, blocks, POINTS)
    cards = {vtune: card(model).state() for vtune, (model, _, _) in results.items()}
    volts = np.array(sorted(cards))
    bottom = post.vtune_at(volts, np.array([cards[volt]["f"] for volt in volts]), BAND_BOTTOM)
    if bottom is None:
        raise ModelError(f"the model's curve never rises through {BAND_BOTTOM / 1e9:.2f} GHz")
    bottom = round(bottom, 3)
    cards[bottom] = card(solve_points(env, blocks, [bottom], drives)[0][bottom][0]).state()
    post.say("vtune_bottom_v", bottom)

    points = sorted(cards)
    measured = transient(env, env["folder"] / "transient", points)
    errors = {}
    for volt in points:
        name = "bottom" if volt == bottom and volt not in POINTS else tag(volt)
        frequency, amplitude = measured[volt]
        error = 100 * (cards[volt]["f"] / frequency - 1)
        errors[volt] = abs(error)
        post.say(f"f_model_{name}_ghz", cards[volt]["f"] / 1e9)
        post.say(f"f_tran_{name}_ghz", frequency / 1e9)
        post.say(f"err_{name}_pct", error)
        post.say(f"amp_model_{name}_v", cards[volt]["amplitude"])
        post.say(f"amp_tran_{name}_v", amplitude)
    where, highest = worst(errors)
    post.say("f_err_worst_vtune_v", where)
    post.say("f_err_pct", highest)


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "agree"):
        sys.exit("usage: python3 -m acavco.modelbench {model|agree}")
    try:
        env = environment()
        if argv[1] == "model":
            model_bench(env)
        else:
            agree_bench(env)
    except (BenchError, ModelError, measure.WaveformError, extracted.NetlistError, OSError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv)
