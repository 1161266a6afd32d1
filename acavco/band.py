"""Band selection: the record of benches/band_select.ctl, its checks and its figures.

The deck counts codes 3 and 12 with vtune at 0.2 V and at 1.6 V, computes the code from them,
counts that code and perhaps one neighbour, and writes select.dat. The same rule is written here
once more, so that a record whose chosen code does not follow from its own counts is refused.
"""

import numpy as np

from . import measure

BAND = (2.40e9, 2.60e9)  # Hz
LEVELS = (0.2, 1.6)  # V of vtune for the two counts of a code
PROBES = (3, 12)
CODES = 16
COLUMNS = ("count_code", "count_vtune", "count_hz", "count_vdg", "count_vgc", "count_ns", "count_chosen")
ROWS = 8


def read(path):
    """{column: array} of the selection's record, the eight rows of ngspice's printed table."""
    if not path.is_file():
        raise measure.WaveformError(f"{path.name} is missing: the band selection did not run")
    lines = path.read_text().splitlines()
    heads = [number for number, line in enumerate(lines) if line.split()[:1] == ["Index"]]
    if len(heads) != 1 or lines[heads[0]].split()[1:] != list(COLUMNS):
        raise measure.WaveformError(f"{path.name} has no table of {', '.join(COLUMNS)}")
    rows = []
    for line in lines[heads[0] + 1:]:
        words = line.split()
        if not words or set(line.strip()) == {"-"}:
            continue
        try:
            index, *values = int(words[0]), *(float(word) for word in words[1:])
        except ValueError as error:
            raise measure.WaveformError(f"{path.name}: unparsed row {line!r}") from error
        if index != len(rows) or len(values) != len(COLUMNS):
            raise measure.WaveformError(f"{path.name}: row {line!r} out of place")
        if not np.all(np.isfinite(values)):
            raise measure.WaveformError(f"{path.name}: row {line!r} holds a value that is not finite")
        rows.append(values)
    if len(rows) != ROWS:
        raise measure.WaveformError(f"{path.name} holds {len(rows)} rows, not {ROWS}")
    table = np.array(rows)
    return {name: table[:, column] for column, name in enumerate(COLUMNS)}


def margins(low, high, band=BAND):
    """(margin at the low end, margin at the high end) in Hz: positive when the band is inside."""
    return band[0] - low, high - band[1]


def predicted(counts, code):
    """(low, high) frequency of code from the probes, with 1/f^2 linear in the code."""
    ends = []
    for level in LEVELS:
        first, last = (counts[(probe, level)] ** -2 for probe in PROBES)
        step = (last - first) / (PROBES[1] - PROBES[0])
        ends.append((first + (code - PROBES[0]) * step) ** -0.5)
    return tuple(ends)


def computed(counts):
    """The code whose smaller predicted margin is largest, the lower code on a tie."""
    return max(range(CODES), key=lambda code: (min(margins(*predicted(counts, code))), -code))


def neighbour(counts, code):
    """The neighbour that the counts of code and the probes' step make better, or None."""
    low, high = counts[(code, LEVELS[0])], counts[(code, LEVELS[1])]
    direction = 1 if margins(low, high)[0] < margins(low, high)[1] else -1
    step = {level: ((counts[(PROBES[1], level)] ** -2 - counts[(PROBES[0], level)] ** -2)
                    / (PROBES[1] - PROBES[0])) for level in LEVELS}
    guess = ((low ** -2 + direction * step[LEVELS[0]]) ** -0.5, (high ** -2 + direction * step[LEVELS[1]]) ** -0.5)
    better = min(margins(*guess)) > min(margins(low, high))
    return code + direction if better and 0 <= code + direction < CODES else None


def check(record):
    """The chosen code and {(code, vtune): Hz} of the record, which must follow the rule.

    The rows are checked in the deck's order, because a computed code or a neighbour that is a
    probe code has its counts in the record twice.
    """
    used = record["count_code"] >= 0
    if not used[:6].all() or used[6:].any() and not used[6:].all():
        raise measure.WaveformError("the selection's record has missing counts")
    if not np.all(record["count_hz"][used] > 0):
        raise measure.WaveformError("a count of the band selection failed")
    rows = [(int(round(code)), round(float(level), 3)) for code, level in zip(record["count_code"][used], record["count_vtune"][used])]
    hertz = [float(value) for value in record["count_hz"][used]]
    if rows[:4] != [(PROBES[0], LEVELS[0]), (PROBES[0], LEVELS[1]), (PROBES[1], LEVELS[0]), (PROBES[1], LEVELS[1])]:
        raise measure.WaveformError("the selection did not start with its probe counts")
    counts = dict(zip(rows[:4], hertz[:4]))
    code = computed(counts)
    if rows[4:6] != [(code, LEVELS[0]), (code, LEVELS[1])]:
        raise measure.WaveformError(f"the deck counted code {rows[4][0]} after its probes, which give {code}")
    counts.update(zip(rows[4:6], hertz[4:6]))
    other = neighbour(counts, code)
    if rows[6:] != ([] if other is None else [(other, LEVELS[0]), (other, LEVELS[1])]):
        raise measure.WaveformError("the selection's neighbour count does not follow from its counts")
    counts.update(zip(rows[6:], hertz[6:]))
    if other is not None and min(margins(counts[(other, LEVELS[0])], counts[(other, LEVELS[1])])) > min(margins(counts[(code, LEVELS[0])], counts[(code, LEVELS[1])])):
        code = other
    chosen = set(np.round(record["count_chosen"]).astype(int))
    if chosen != {code}:
        raise measure.WaveformError(f"the deck chose code {sorted(chosen)}, its counts give {code}")
    return code, counts


def report(folder, say):
    """Print the selection's figures through say(name, value) and return the chosen code."""
    record = read(folder / "select.dat")
    code, counts = check(record)
    low, high = counts[(code, LEVELS[0])], counts[(code, LEVELS[1])]
    margin_low, margin_high = margins(low, high)
    say("band_code", code)
    say("band_f_lo_ghz", low / 1e9)
    say("band_f_hi_ghz", high / 1e9)
    say("band_margin_lo_mhz", margin_low / 1e6)
    say("band_margin_hi_mhz", margin_high / 1e6)
    used = record["count_code"] >= 0
    say("band_counts", int(used.sum()))
    say("bank_vdg_peak_v", float(record["count_vdg"][used].max()))
    # the varactor's oxide with vtune held at the band's bottom for the low counts
    low = used & np.isclose(record["count_vtune"], LEVELS[0])
    say("selection_varactor_peak_v", float(record["count_vgc"][low].max()))
    say("selection_low_ns", float(record["count_ns"][low].sum()))
    return code
