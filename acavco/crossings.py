"""Tables of the crossings run, from the folders that `make crossings` leaves under build/crossings.

Run as `python3 -m acavco.crossings build/crossings > doc/crossings_figures.md`.
"""

import csv
import re
import sys
from pathlib import Path

CORNERS = ["ff_low_hot", "ss_high_cold", "sf", "fs", "tt_low_hot", "ss_hot_rc_low", "ff_cold_rc_high"]
BENCHES = ["varactor_cv", "pair_op", "inductor_ac", "tail_dc", "buffer_tran", "tune", "wake", "off"]
FIGURE = re.compile(r"^\s*([A-Za-z]\w*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(folder):
    """{name: text} of every `name = number` line that a bench's run printed."""
    found = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if path.exists():
            for line in path.read_text(errors="replace").splitlines():
                if match := FIGURE.match(line):
                    found[match[1]] = match[2]
    return found


def main(root):
    root = Path(root)
    print("<!-- Written by `python3 -m acavco.crossings build/crossings`; do not edit by hand. -->")
    print()
    print("## Rows at the crossings")
    print()
    print("| Corner | Row | Value | Status |")
    print("|---|---|---|---|")
    for corner in CORNERS:
        table = root / corner / "spec" / "table.md"
        if not table.exists():
            print(f"| {corner} | every row | | no run folder, not run |")
            continue
        for line in table.read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            if len(cells) == 8 and cells[2]:
                print(f"| {corner} | {cells[0]} | {cells[2]} {cells[3]} (limit {cells[1]}) | {cells[7]} |")
    for bench in BENCHES:
        print()
        print(f"## Bench {bench}")
        print()
        rows = {corner: figures(root / corner / "spec" / bench / corner) for corner in CORNERS}
        names = list(dict.fromkeys(name for found in rows.values() for name in found))
        if not names:
            print("No figures: the bench did not run or failed at every crossing.")
            continue
        print("| Figure | " + " | ".join(CORNERS) + " |")
        print("|---|" + "---|" * len(CORNERS))
        for name in names:
            print(f"| {name} | " + " | ".join(rows[corner].get(name, "failed") for corner in CORNERS) + " |")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/crossings")
