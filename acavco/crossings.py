"""Tables of the crossings run, from the folders that `make crossings` leaves under build/crossings.

Run as `python3 -m acavco.crossings build/crossings > doc/crossings_figures.md`. Every miss,
a failed or missing run included, is listed at the end. The exit status is 1 when a run failed
or is missing, so that its figures are incomplete, and 0 when every run gave its figures.
"""

import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "acavco.limits.toml"
CORNERS = ["ff_low_hot", "ss_high_cold", "sf", "fs", "tt_low_hot", "ss_hot_rc_low", "ff_cold_rc_high"]
BENCHES = ["varactor_cv", "pair_op", "inductor_ac", "tail_dc", "buffer_tran", "tune", "wake", "off"]
MODEL_FIGURES = ["pn_dbc", "pn_worst_vtune_v", "pn_balanced_dbc", "pn_low_dbc", "pn_centre_dbc", "pn_high_dbc",
                 "vtune_centre_v"]
SELECTION = ["band_code", "band_f_lo_ghz", "band_f_hi_ghz", "band_margin_lo_mhz", "band_margin_hi_mhz", "band_counts",
             "bank_vdg_peak_v"]
RESELECTING = ["tune", "wake", "off"]
LOOP_GAIN = re.compile(r"^loop_gain_(\w+)$")
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
LOGS = ("run.log", "post.log", "command.log")


def figures(folder):
    """{name: text} of every `name = number` line that a bench's run printed."""
    found = {}
    for log in LOGS:
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                if match := FIGURE.match(line):
                    found[match[1]] = match[2]
    return found


def mismatch_samples(limits=LIMITS):
    """The sample count of the sign-off's mismatch rows, which the crossings run as well."""
    rows = tomllib.loads(Path(limits).read_text()).get("spec", [])
    counts = {row["samples"] for row in rows if row.get("figure", "").startswith("mc.") and "samples" in row}
    if len(counts) != 1:
        raise SystemExit(f"{limits}: the mc rows give {sorted(counts) or 'no'} sample counts, one expected")
    return counts.pop()


class Report:
    """The tables, printed as they are made, and the misses gathered for the last section."""

    def __init__(self, root):
        self.ran = [corner for corner in CORNERS if (root / corner / "spec").is_dir()]
        self.misses = []
        self.failed_runs = 0

    def miss(self, text, failed_run=False):
        self.misses.append(text)
        self.failed_runs += failed_run

    def value(self, found, corner, name):
        return found[corner].get(name, "failed") if corner in self.ran else "not run"

    def table(self, head, rows):
        print("| " + " | ".join(head) + " |")
        print("|---" * len(head) + "|")
        for row in rows:
            print("| " + " | ".join(row) + " |")


# ROWS

def rows(root, report):
    print("## Rows at the crossings")
    print()
    lines = []
    for corner in CORNERS:
        table = root / corner / "spec" / "table.md"
        if corner not in report.ran:
            lines.append([corner, "every row", "", "no run folder, not run"])
            report.miss(f"{corner}: no run folder, so no bench ran there", failed_run=True)
            continue
        if not table.exists():
            lines.append([corner, "every row", "", "no table of rows"])
            report.miss(f"{corner}: the run left no table of rows", failed_run=True)
            continue
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) != 8:
                continue
            about, limit, worst, unit, where, _, _, status = cells
            value = f"{worst} {unit} (limit {limit})" if worst else f"no value (limit {limit})"
            lines.append([corner, about, value, status])
            if not status.startswith("met"):
                place = f" at {where}" if where and where != corner else ""
                report.miss(f"{corner}: {about}: {value.strip()}, {status}{place}")
    report.table(["Corner", "Row", "Value", "Status"], lines)


# BAND SELECTION

def selection(root, report):
    print()
    print("## Band selection")
    print()
    print("The band bench selects the code from the circuit's own counts at 0.2 and 1.6 V of vtune. The margins are "
          "2.40 GHz less the count at 0.2 V and the count at 1.6 V less 2.60 GHz. The tune, wake and off benches "
          "select again before their own runs, and must reach the same code.")
    print()
    lines = []
    for corner in CORNERS:
        if corner not in report.ran:
            lines.append([corner] + ["not run"] * (len(SELECTION) + len(RESELECTING)))
            continue
        found = figures(root / corner / "spec" / "band" / corner)
        absent = [name for name in SELECTION if name not in found]
        if absent:
            report.miss(f"{corner}: the band bench printed no {', '.join(absent)}", failed_run=True)
        again = {name: figures(root / corner / "spec" / name / corner).get("band_code") for name in RESELECTING}
        if "band_code" in found:
            differ = [f"{name} code {code}" for name, code in again.items() if code is not None and float(code) != float(found["band_code"])]
            if differ:
                report.miss(f"{corner}: the band bench selected code {found['band_code']}, but {', '.join(differ)}")
        lines.append([corner, *(found.get(name, "failed") for name in SELECTION), *(code or "failed" for code in again.values())])
    head = ["Crossing", "Code", "f at 0.2 V (GHz)", "f at 1.6 V (GHz)", "Margin at 0.2 V (MHz)", "Margin at 1.6 V (MHz)",
            "Counts", "Bank switch peak Vdg (V)", *(f"Code in {name}" for name in RESELECTING)]
    report.table(head, lines)


# BENCHES

def bench(root, name, report):
    print()
    print(f"## Bench {name}")
    print()
    found = {corner: figures(root / corner / "spec" / name / corner) for corner in CORNERS}
    for corner in report.ran:
        if not found[corner]:
            report.miss(f"{corner}: bench {name} printed no figures, so its run failed or did not run", failed_run=True)
    names = list(dict.fromkeys(figure for values in found.values() for figure in values))
    if not names:
        print("No figures: the bench did not run or failed at every crossing.")
        return
    report.table(["Figure", *CORNERS], [[figure, *(report.value(found, corner, figure) for corner in CORNERS)] for figure in names])


def model(root, report):
    print()
    print("## Model")
    print()
    print("Phase noise at 1 MHz offset is the worst of the model's vtune points (an estimate from .noise).")
    print("The loop gain is the model's small-signal loop gain at each vtune point and the least of them.")
    print()
    found = {corner: figures(root / corner / "spec" / "model" / corner) for corner in CORNERS}
    points = list(dict.fromkeys(match[1] for values in found.values() for name in values if (match := LOOP_GAIN.match(name))))
    lines = [[name, *(report.value(found, corner, name) for corner in CORNERS)] for name in MODEL_FIGURES]
    lines += [[f"loop_gain_{point}", *(report.value(found, corner, f"loop_gain_{point}") for corner in CORNERS)] for point in points]
    least = []
    for corner in CORNERS:
        gains = [float(value) for name, value in found[corner].items() if LOOP_GAIN.match(name)]
        least.append(f"{min(gains):.4g}" if gains else report.value(found, corner, "loop_gain"))
        if corner not in report.ran:
            continue
        if not found[corner]:
            report.miss(f"{corner}: the model bench printed no figures, so its run failed or did not run", failed_run=True)
            continue
        absent = [name for name in MODEL_FIGURES if name not in found[corner]]
        absent += [f"loop_gain_{point}" for point in points if f"loop_gain_{point}" not in found[corner]]
        absent += [] if gains else ["loop_gain"]
        if absent:
            report.miss(f"{corner}: the model bench printed no {', '.join(absent)}", failed_run=True)
        if gains and min(gains) < 1:
            report.miss(f"{corner}: the model's least loop gain is {min(gains):.4g}, so it does not start at every vtune point")
    lines.append(["loop_gain_least", *least])
    report.table(["Figure", *CORNERS], lines)


def mismatch(root, report, expected):
    print()
    print("## Mismatch")
    print()
    print(f"{expected} samples at each crossing, with the sign-off's seeds (sample n has seed n).")
    print()
    lines = []
    for corner in CORNERS:
        if corner not in report.ran:
            lines.append([corner, "not run", "", "", "", "", ""])
            continue
        folders = sorted((root / corner / "spec" / "mc").glob(f"{corner}_sample_*"),
                         key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
        samples = {int(folder.name.rsplit("_", 1)[1]): figures(folder) for folder in folders}
        if len(samples) != expected:
            report.miss(f"{corner}: {len(samples)} mismatch samples ran of {expected}", failed_run=True)
        done = {number: values for number, values in samples.items() if "started" in values}
        for number in sorted(set(samples) - set(done)):
            report.miss(f"{corner}: mismatch sample {number} printed no figures, so its run failed", failed_run=True)
        stalled = sorted(number for number, values in done.items() if float(values["started"]) != 1)
        for number in stalled:
            report.miss(f"{corner}: mismatch sample {number} did not start ({done[number].get('vout_mvpp', '?')} mVpp at the end)")
        lines.append([corner, f"{len(done)} of {expected}", str(len(done) - len(stalled)), spread(done, "band_code"),
                      spread(done, "vout_mvpp"), spread(done, "f_ghz"), spread(done, "duty_pct")])
    report.table(["Crossing", "Samples with figures", "Started", "Band code", "Output (mVpp)", "Frequency (GHz)",
                  "Duty cycle (%)"], lines)


def spread(samples, name):
    values = [float(figures[name]) for figures in samples.values() if name in figures]
    return f"{min(values):.5g} to {max(values):.5g}" if values else "none"


def main(root):
    root = Path(root)
    report = Report(root)
    print("<!-- Written by `python3 -m acavco.crossings build/crossings`; do not edit by hand. -->")
    print()
    rows(root, report)
    selection(root, report)
    for name in BENCHES:
        bench(root, name, report)
    model(root, report)
    mismatch(root, report, mismatch_samples())
    print()
    print("## Misses")
    print()
    for text in report.misses or ["None: every run gave its figures and every row is met."]:
        print(f"- {text}")
    return 1 if report.failed_runs else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings"))
