import numpy as np

from acavco import band


# CIRCUITS
# 1/f^2 linear in the code, from 2.62 GHz (0.2 V) and 3.02 GHz (1.6 V) at code 0 to 2.18 GHz
# (0.2 V) at code 15. Every count is rounded to six digits, as the deck's counts are.

def circuit(scale=1.0, offsets=None):
    offsets = offsets or {}
    first = {0.2: 2.62e9 ** -2, 1.6: 3.02e9 ** -2}
    step = (2.18e9 ** -2 - first[0.2]) / 15

    def count(code, level):
        hertz = scale * (1 + offsets.get(code, 0.0)) * (first[level] + step * code) ** -0.5
        return float(f"{hertz:.5e}")
    return count


def stress(code, level):
    return 0.0 if code == 15 else 1.6 + 0.01 * code + 0.1 * (level == 1.6)


def varactor(code, level):
    return 2.2 - 0.01 * code - level


def deck(count):
    """The selection of benches/band_select.ctl, step by step, as rows of its record and its choice."""
    rows = [(3, 0.2), (3, 1.6), (12, 0.2), (12, 1.6)]
    hertz = [count(*row) for row in rows]
    step_low = (1 / hertz[2] ** 2 - 1 / hertz[0] ** 2) / 9
    step_high = (1 / hertz[3] ** 2 - 1 / hertz[1] ** 2) / 9
    best, chosen = -1e12, -1
    for code in range(16):
        low = 2.4e9 - 1 / np.sqrt(1 / hertz[0] ** 2 + (code - 3) * step_low)
        high = 1 / np.sqrt(1 / hertz[1] ** 2 + (code - 3) * step_high) - 2.6e9
        if min(low, high) > best:
            best, chosen = min(low, high), code
    rows += [(chosen, 0.2), (chosen, 1.6)]
    hertz += [count(chosen, 0.2), count(chosen, 1.6)]
    low, high = 2.4e9 - hertz[4], hertz[5] - 2.6e9
    margin = min(low, high)
    direction = 1 if low < high else -1
    low_next = 2.4e9 - 1 / np.sqrt(1 / hertz[4] ** 2 + direction * step_low)
    high_next = 1 / np.sqrt(1 / hertz[5] ** 2 + direction * step_high) - 2.6e9
    if min(low_next, high_next) > margin and 0 <= chosen + direction <= 15:
        rows += [(chosen + direction, 0.2), (chosen + direction, 1.6)]
        hertz += [count(*rows[6]), count(*rows[7])]
        if min(2.4e9 - hertz[6], hertz[7] - 2.6e9) > margin:
            chosen = chosen + direction
    return [(code, level, frequency, stress(code, level), varactor(code, level), 13.0)
            for (code, level), frequency in zip(rows, hertz)], chosen


def row_of(count, code, level):
    """One row of the record, as the deck writes it for a count of code at level."""
    return code, level, count(code, level), stress(code, level), varactor(code, level), 13.0


# RECORD
# The layout of ngspice's print of seven vectors of the constants plot to a file.

def number(value):
    return f"{value:.9e}" if value < 0 else f"{value:.10e}"


def text(rows, chosen):
    rows = list(rows) + [(-1, 0.0, 0.0, 0.0, 0.0, 0.0)] * (band.ROWS - len(rows))
    lines = [" " * 92 + "Constant values", " " * 92 + "constants  Thu Jan  1 00:00:01 UTC 1970", "-" * 200,
             "Index   " + "".join(f"{name:<16}" for name in band.COLUMNS), "-" * 200]
    for index, row in enumerate(rows):
        lines.append(f"{index}\t" + "".join(f"{number(float(value))}\t" for value in (*row, chosen)))
    return "\n".join(lines) + "\n"


def write_record(folder, scale=1.0, offsets=None):
    """A selection record in folder, as the deck writes it for the circuit; returns the chosen code."""
    rows, chosen = deck(circuit(scale, offsets))
    (folder / "select.dat").write_text(text(rows, chosen))
    return chosen
