"""Schematic-to-extraction frequency shift of the core, from the tuning staircase of benches/tune.sp."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import band, measure, post

ROOT = Path(__file__).resolve().parent.parent
POINTS = (0.2, 0.5, 0.9, 1.2, 1.6)
CORE = "acavco_core"


def deck(cells, code=None):
    """benches/tune.sp with the corner's header and the given cell files in place of its .lib.

    With a code the band selection is left out and the run holds that code.
    """
    lines = (ROOT / "benches" / "tune.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if re.match(r"(?i)\.lib\b", line) or re.match(r"(?i)\.include\s+\.\./cells/acavco\.spice", line):
            continue
        if re.match(r"(?i)source\s+benches/band_select\.ctl$", line.strip()):
            line = "" if code is not None else f"source {ROOT / 'benches' / 'band_select.ctl'}"
        body.append(re.sub(r"(?i)^\.include\s+(\S+\.inc)$", lambda match: f".include {ROOT / 'benches' / match[1]}", line))
    body = [line for line in body if not re.match(r"(?i)\.param\s+vdd\s*=", line) and line.strip().lower() != ".end"]
    head = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", *(f".include {path}" for path in cells)]
    fixed = [] if code is None else [f".param band={code}"]
    return "\n".join(head + body + fixed + [f".param vdd={os.environ['SIGNOFF_VDD']}", ".end", ""])


def run(folder, cells, extra=(), code=None):
    folder.mkdir(parents=True, exist_ok=True)
    text = deck(cells, code)
    if extra:
        text = text.replace("\n.param vdd=", "\n" + "\n".join(extra) + "\n.param vdd=", 1)
    (folder / "run.sp").write_text(text)
    return subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=open(folder / "run.log", "w"), stderr=subprocess.STDOUT)


def frequencies(folder):
    names = ["v(tune_source)", "v(vtune)", "v(xdut.tp)", "v(xdut.tn)", "v(outp)", "v(outn)", "v(xdut.xcore.tail)"]
    points = post.tune_points(measure.read_wrdata(folder / "tune.dat", names))
    return {round(point[0], 3): point[1] for point in points}


def extracted_farads(netlist):
    """Sum of the capacitors inside the extracted core's subcircuit."""
    text = Path(netlist).read_text()
    match = re.search(rf"(?ims)^\.subckt\s+{CORE}\b.*?^\.ends", text)
    if not match:
        raise measure.WaveformError(f"$SIGNOFF_NETLIST holds no extracted {CORE}")
    total = 0.0
    for value in re.findall(r"(?im)^c\S*\s+\S+\s+\S+\s+([0-9.eE+-]+)([fpnu]?)", match[0]):
        total += float(value[0]) * {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}[value[1].lower()]
    if total <= 0:
        raise measure.WaveformError(f"the extracted {CORE} holds no capacitance")
    return total


def core_area(gds):
    script = f"import klayout.db as db; l = db.Layout(); l.read('{gds}'); b = l.cell('{CORE}').dbbox(); print(b.width() * b.height())"
    done = subprocess.run([os.environ.get("PYTHON_EXE", "python3"), "-c", script], capture_output=True, text=True, check=True)
    return float(done.stdout.split()[-1])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    top, well = ROOT / "cells" / "acavco.spice", ROOT / "cells" / "acavco_well.spice"

    # The extracted core selects its band, and the schematic core then runs at the same code.
    # The schematic core comes first in its deck, since ngspice keeps a subcircuit's first definition.
    if run(folder / "extracted", [netlist, top]).wait() != 0:
        raise measure.WaveformError(f"the extracted run failed; see {folder / 'extracted' / 'run.log'}")
    code = band.report(folder / "extracted", post.say)
    if run(folder / "schematic", [top, well, netlist], ["xwell xdut.tp xdut.tn 0 acavco_well"], code).wait() != 0:
        raise measure.WaveformError(f"the schematic run failed; see {folder / 'schematic' / 'run.log'}")
    schematic, extracted = frequencies(folder / "schematic"), frequencies(folder / "extracted")

    shifts = []
    for volt in POINTS:
        if volt not in schematic or volt not in extracted:
            raise measure.WaveformError(f"no frequency at vtune {volt} V")
        shift = 100 * (extracted[volt] / schematic[volt] - 1)
        shifts.append(shift)
        tag = f"{volt:.1f}".replace(".", "p")
        post.say(f"f_schematic_v{tag}_ghz", schematic[volt] / 1e9)
        post.say(f"f_extracted_v{tag}_ghz", extracted[volt] / 1e9)
        post.say(f"shift_v{tag}_pct", shift)
    post.say("shift_worst_pct", max(shifts, key=abs))
    post.say("core_extracted_ff", extracted_farads(netlist) * 1e15)
    post.say("core_area_um2", core_area(ROOT / "build" / "gds" / "acavco_core.gds"))


if __name__ == "__main__":
    try:
        main()
    except (measure.WaveformError, OSError, subprocess.CalledProcessError) as error:
        print(f"shift: {error}", file=sys.stderr)
        sys.exit(1)
