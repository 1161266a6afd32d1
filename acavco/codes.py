"""Tuning curve and pushing at each band code, from benches/codes.sp.

`python3 -m acavco.codes post [FOLDER]` reads one run and prints its figures. `python3 -m
acavco.codes table ROOT` writes the table of every run that `make codes` leaves under ROOT.
"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure, post

STAIRS = np.round(np.arange(0.2, 1.6 + 1e-9, post.TUNE_STEP), 6)
CENTRE = post.CENTRE
CODES = range(16)
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
PUSH_RUNS = ("nominal", "bias", "supply_high", "supply_low")
BIAS_STEP = 1.05  # ibias of the bias run over nominal
SUPPLY_STEP = 0.03  # V up and down in the supply runs
PUSH_SPAN = 12e-9  # s at the end of each pushing run
STAIR_AGREEMENT = 5e-4  # deck's count against the post's frequency, relative
VTUNE_AGREEMENT = 5e-3  # V between the pushing runs' vtune and the post's crossing
CENTRE_AGREEMENT = 10e6  # Hz between the nominal pushing run and 2.50 GHz
AMPLITUDE_AGREEMENT = 0.15  # tank swing of a pushing run against the nominal run's, relative
PUSH_DRIFT = 0.25e6  # Hz between the last two 12 ns spans of a pushing run
STAIRCASE = ["v(tune_source)", "v(vtune)", "v(xdut.tp)", "v(xdut.tn)", "v(outp)", "v(outn)",
             "v(band0)", "v(band1)", "v(band2)", "v(band3)"]
PUSHING = ["v(vtune)", "v(vdd)", "@ibias[current]", "v(xdut.tp)", "v(xdut.tn)", "v(outp)", "v(outn)"]
FIGURE = re.compile(r"^([a-z]\w*) = ([-+0-9.eE]+|nan|inf)$")


# READING

def read_print(path, column, rows):
    """The one column of a table that ngspice's print writes to a file, which must hold exactly rows values."""
    if not path.is_file():
        raise measure.WaveformError(f"{path.name} is missing")
    lines = path.read_text(errors="replace").splitlines()
    heads = [number for number, line in enumerate(lines) if line.split()[:1] == ["Index"]]
    if len(heads) != 1 or lines[heads[0]].split()[1:] != [column]:
        raise measure.WaveformError(f"{path.name} has no table of {column}")
    values = []
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        try:
            index, value = int(words[0]), float(words[1])
        except (ValueError, IndexError) as error:
            raise measure.WaveformError(f"{path.name}: unparsed row {line!r}") from error
        if index != len(values) or len(words) != 2:
            raise measure.WaveformError(f"{path.name}: row {line!r} out of place")
        values.append(value)
    if len(values) != rows:
        raise measure.WaveformError(f"{path.name} holds {len(values)} rows, not {rows}")
    if not np.all(np.isfinite(values)):
        raise measure.WaveformError(f"{path.name} holds a value that is not finite")
    return np.array(values)


def band_code(data):
    """The code on the band pins at the end of the staircase, each pin at a rail."""
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise measure.WaveformError("SIGNOFF_VDD is not set, so the band pins cannot be read")
    code = 0
    for bit in range(4):
        level = data[f"v(band{bit})"][-1] / supply
        if 0.05 < level < 0.95:
            raise measure.WaveformError(f"band{bit} sits at {level:.0%} of the supply, not at a rail")
        code += int(level > 0.5) << bit
    return code


# ONE RUN

def staircase(folder):
    """(vtune, frequency, tank swing) of each stair, checked against the deck's own counts."""
    data = measure.read_wrdata(folder / "codes.dat", STAIRCASE)
    points = post.tune_points(data)
    volts = np.array([point[0] for point in points])
    if len(volts) != len(STAIRS) or np.any(np.abs(volts - STAIRS) > 1e-6):
        raise measure.WaveformError(f"the sweep reached vtune {list(volts)}, not 0.2 to 1.6 V in {post.TUNE_STEP} V steps")
    hertz = np.array([point[1] for point in points])
    counted = read_print(folder / "stairs.dat", "stair_hz", len(STAIRS))
    if np.any(counted <= 0):
        failed = [f"{volt:.1f} V" for volt, count in zip(volts, counted) if count <= 0]
        raise measure.WaveformError(f"the deck's count failed at vtune {', '.join(failed)}, so its crossing cannot be trusted")
    worst = int(np.argmax(np.abs(counted / hertz - 1)))
    if abs(counted[worst] / hertz[worst] - 1) > STAIR_AGREEMENT:
        raise measure.WaveformError(f"at vtune {volts[worst]:.1f} V the deck counted {counted[worst] / 1e9:.6g} GHz, "
                                    f"the post reads {hertz[worst] / 1e9:.6g} GHz")
    return volts, hertz, np.array([point[3] for point in points]), band_code(data)


def rising_side(volts, hertz):
    """The sweep points up to and including the peak."""
    peak = int(np.argmax(hertz))
    return volts[:peak + 1], hertz[:peak + 1]


def pushing_run(folder, name, vtune):
    """Frequency, tank swing, vdd and bias current of one pushing run over its last PUSH_SPAN."""
    data = measure.read_wrdata(folder / f"push_{name}.dat", PUSHING)
    time = data["time"]
    stop = time[-1]
    span = (stop - PUSH_SPAN, stop)
    keep = time >= span[0]
    held = float(np.mean(data["v(vtune)"][keep]))
    if abs(held - vtune) > VTUNE_AGREEMENT:
        raise measure.WaveformError(f"the {name} run held vtune at {held:.4f} V, the crossing is at {vtune:.4f} V")
    tank = data["v(xdut.tp)"] - data["v(xdut.tn)"]
    out = data["v(outp)"] - data["v(outn)"]
    hertz = measure.frequency(time, out, *span)
    before = measure.frequency(time, out, span[0] - PUSH_SPAN, span[0])
    if abs(hertz - before) > PUSH_DRIFT:
        raise measure.WaveformError(f"the {name} run still drifts by {(hertz - before) / 1e6:+.3g} MHz over its last {PUSH_SPAN * 1e9:.0f} ns")
    return {"f": hertz, "tank": measure.amplitude(time, tank, *span),
            "vdd": float(np.mean(data["v(vdd)"][keep])), "ibias": float(np.mean(data["@ibias[current]"][keep]))}


def pushing(folder, vtune):
    """Frequency of the nominal run, the shift for ibias at BIAS_STEP, and the supply's slope."""
    runs = {name: pushing_run(folder, name, vtune) for name in PUSH_RUNS}
    nominal = runs["nominal"]
    supply = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(supply):
        raise measure.WaveformError("SIGNOFF_VDD is not set, so the supply runs cannot be checked")
    expected = {"nominal": (supply, 1.0), "bias": (supply, BIAS_STEP),
                "supply_high": (supply + SUPPLY_STEP, 1.0), "supply_low": (supply - SUPPLY_STEP, 1.0)}
    for name, (volts, share) in expected.items():
        run = runs[name]
        if abs(run["vdd"] - volts) > 1e-3:
            raise measure.WaveformError(f"the {name} run has vdd at {run['vdd']:.4f} V, not {volts:.4f} V")
        if not nominal["ibias"] > 0 or abs(run["ibias"] / nominal["ibias"] - share) > 1e-4:
            raise measure.WaveformError(f"the {name} run has ibias at {run['ibias'] * 1e6:.4g} uA, not {share:.2f} of nominal")
        if abs(run["tank"] / nominal["tank"] - 1) > AMPLITUDE_AGREEMENT:
            raise measure.WaveformError(f"the {name} run swings {run['tank']:.3g} Vpp against {nominal['tank']:.3g} Vpp nominal")
    if abs(nominal["f"] - CENTRE) > CENTRE_AGREEMENT:
        raise measure.WaveformError(f"the nominal pushing run reads {nominal['f'] / 1e9:.5g} GHz at the crossing's vtune")
    slope = (runs["supply_high"]["f"] - runs["supply_low"]["f"]) / (runs["supply_high"]["vdd"] - runs["supply_low"]["vdd"])
    return nominal["f"], runs["bias"]["f"] - nominal["f"], slope


def figures(folder):
    """[(name, value)] of one run, each checked before any is printed."""
    volts, hertz, tank, code = staircase(folder)
    found = [("band_code", code)]
    for volt, frequency in zip(volts, hertz):
        found.append((f"f_v{volt:.1f}_ghz".replace(".", "p"), frequency / 1e9))
    found += [("f_peak_ghz", hertz.max() / 1e9), ("vtune_peak_v", volts[hertz.argmax()]),
              ("tank_least_vpp", tank.min())]
    rising = rising_side(volts, hertz)
    vtune = post.vtune_at(*rising, CENTRE)
    present = sorted(path.name for path in folder.glob("push_*.dat"))
    if vtune is None:
        if present:
            raise measure.WaveformError(f"the curve has no rising crossing of 2.50 GHz, yet the deck ran {', '.join(present)}")
        return found + [("crosses_centre", 0)]
    if not present:
        raise measure.WaveformError(f"the curve rises through 2.50 GHz at {vtune:.3f} V, yet the deck ran no pushing runs")
    frequency, bias_shift, supply_slope = pushing(folder, vtune)
    return found + [("crosses_centre", 1), ("vtune_centre_v", vtune),
                    ("kvco_centre_mhz_v", post.crossing_gain(*rising, CENTRE) / 1e6),
                    ("f_push_ghz", frequency / 1e9), ("bias_push_mhz", bias_shift / 1e6),
                    ("supply_push_mhz_v", supply_slope / 1e6)]


def run_post(folder):
    for name, value in figures(folder):
        post.say(name, value)


# TABLE

BASE = ["band_code", "f_v0p2_ghz", "f_v1p6_ghz", "f_peak_ghz", "vtune_peak_v", "crosses_centre"]
CROSSING = ["vtune_centre_v", "kvco_centre_mhz_v", "f_push_ghz", "bias_push_mhz", "supply_push_mhz_v"]


def printed(path):
    """{name: value} of the `name = number` lines of a post's log; a name printed twice is refused."""
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if match := FIGURE.match(line.strip()):
            if match[1] in found:
                raise measure.WaveformError(f"{path}: {match[1]} printed twice")
            found[match[1]] = float(match[2])
    return found


def run_figures(root, corner, code):
    """The checked figures of one run folder of `make codes`."""
    logs = sorted((root / f"{corner}_{code}" / "spec" / "codes").glob("*/post.log"))
    if len(logs) != 1:
        raise measure.WaveformError(f"{len(logs)} post logs, one expected: the run failed or did not run")
    found = printed(logs[0])
    absent = [name for name in BASE if name not in found]
    errors = [line for line in logs[0].read_text(errors="replace").splitlines() if line.startswith("error:")]
    if absent:
        raise measure.WaveformError(errors[-1] if errors else f"the post printed no {', '.join(absent)}")
    if found["band_code"] != code:
        raise measure.WaveformError(f"the band pins read code {found['band_code']:g}")
    if found["crosses_centre"] not in (0, 1):
        raise measure.WaveformError(f"crosses_centre is {found['crosses_centre']:g}")
    absent = [name for name in CROSSING if name not in found] if found["crosses_centre"] else []
    if absent:
        raise measure.WaveformError(f"the post printed no {', '.join(absent)}")
    unread = [name for name, value in found.items() if not np.isfinite(value)]
    if unread:
        raise measure.WaveformError(f"{', '.join(unread)} not finite")
    return found


def core_source(root, runs):
    """How the core was simulated, from the netlists signoff used."""
    kinds = set()
    for run in runs:
        for path in (root / run / "netlists").glob("acavco_core*.spice"):
            parts = path.name.split(".")
            kinds.add("extracted" if len(parts) == 2 else parts[1])
    return " and ".join(sorted(kinds)) or "unknown"


def row(code, found):
    if found is None:
        return [str(code)] + ["failed"] * 8
    line = [str(code), f"{found['f_v0p2_ghz']:.4f}", f"{found['f_v1p6_ghz']:.4f}",
            f"{found['f_peak_ghz']:.4f} at {found['vtune_peak_v']:.1f} V"]
    if not found["crosses_centre"]:
        where = "above" if found["f_v0p2_ghz"] > CENTRE / 1e9 else "below"
        return line + [f"none, {where}", "", "", "", ""]
    return line + [f"{found['vtune_centre_v']:.3f}", f"{found['kvco_centre_mhz_v']:.0f}", f"{found['f_push_ghz']:.4f}",
                   f"{found['bias_push_mhz']:+.2f}", f"{found['supply_push_mhz_v']:+.1f}"]


def times(root):
    """{(corner, code): (seconds, exit status)} from the runs' times.txt."""
    found = {}
    path = root / "times.txt"
    if path.is_file():
        for line in path.read_text().splitlines():
            words = line.split()
            if len(words) == 4:
                found[(words[0], int(words[1]))] = (int(words[2]), int(words[3]))
    return found


def table(root, corners, codes, command):
    root = Path(root)
    misses = []
    print(f"<!-- Generated by `{command}`, the last step of `make codes`; do not edit by hand. -->")
    print()
    print("# Tuning and pushing at every band code")
    print()
    runs = [f"{corner}_{code}" for corner in corners for code in codes]
    print(f"Each code runs the tuning staircase of benches/tune.sp with no band selection (benches/codes.sp), "
          f"then, where the curve rises through 2.50 GHz, four runs with vtune held at that crossing: nominal, "
          f"ibias at {BIAS_STEP:.0%}, and the macro's supply {SUPPLY_STEP * 1e3:.0f} mV up and down. "
          f"The core is simulated from its {core_source(root, runs)} netlist. This run covers "
          f"{'every code' if list(codes) == list(CODES) else 'codes ' + ', '.join(map(str, codes))} at {', '.join(corners)}.")
    print()
    print("The tuning gain is that of the sweep segment that rises through 2.50 GHz, below the peak. Bias pushing "
          "is the frequency shift at the crossing for ibias raised by 5%, and supply pushing is the slope against "
          "the macro's vdd.")
    seconds = times(root)
    for corner in corners:
        print()
        print(f"## {corner}")
        print()
        head = ["Code", "f at 0.2 V (GHz)", "f at 1.6 V (GHz)", "Peak (GHz)", "vtune at 2.50 GHz (V)",
                "Gain at 2.50 GHz (MHz/V)", "f at the crossing (GHz)", "Bias pushing, ibias +5% (MHz)",
                "Supply pushing (MHz/V)"]
        print("| " + " | ".join(head) + " |")
        print("|---" * len(head) + "|")
        for code in codes:
            try:
                found = run_figures(root, corner, code)
            except measure.WaveformError as error:
                misses.append(f"{corner}, code {code}: {error}")
                found = None
            status = seconds.get((corner, code))
            if found is not None and status is not None and status[1] != 0:
                misses.append(f"{corner}, code {code}: signoff sim exited {status[1]}")
                found = None
            print("| " + " | ".join(row(code, found)) + " |")
    print()
    print("## Cost")
    print()
    ran = [seconds[(corner, code)][0] for corner in corners for code in codes if (corner, code) in seconds]
    if len(ran) != len(runs):
        misses.append(f"times.txt holds {len(ran)} of {len(runs)} runs")
    if ran:
        print(f"{len(ran)} runs on one core each took {sum(ran) / 60:.1f} core-minutes, "
              f"{min(ran)} to {max(ran)} s a run.")
    else:
        print("No run times were recorded.")
    print()
    print("## Misses")
    print()
    for text in misses or ["None: every run gave its figures."]:
        print(f"- {text}")
    return 1 if misses else 0


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m acavco.codes")
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("post", help="figures of one run")
    one.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", ""))
    every = commands.add_parser("table", help="table of every run under ROOT")
    every.add_argument("root")
    every.add_argument("--corners", default=" ".join(CORNERS))
    every.add_argument("--codes", default=" ".join(str(code) for code in CODES))
    arguments = parser.parse_args(argv[1:])
    if arguments.command == "post":
        folder = Path(arguments.folder)
        if not arguments.folder or not folder.is_dir():
            sys.exit("no run folder: give one or set SIGNOFF_DIR")
        try:
            run_post(folder)
        except measure.WaveformError as error:
            sys.exit(f"error: codes: {error}")
        return 0
    corners = arguments.corners.split()
    codes = [int(code) for code in arguments.codes.split()]
    unknown = [code for code in codes if code not in CODES]
    if unknown or not codes or not corners:
        sys.exit(f"codes are 0 to 15 and at least one corner is needed, not {arguments.codes!r} at {arguments.corners!r}")
    command = f"python3 -m acavco.codes table {arguments.root} --corners '{' '.join(corners)}' --codes '{' '.join(map(str, codes))}'"
    return table(arguments.root, corners, codes, command)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
