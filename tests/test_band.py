import numpy as np
import pytest

from acavco import band, measure, post
from selection import circuit, deck, row_of, text

LEVELS = (0.2, 1.6)


# RECORDS

def record(tmp_path, rows, chosen):
    path = tmp_path / "select.dat"
    path.write_text(text(rows, chosen))
    return band.read(path)


def counts_of(count, codes):
    return {(code, level): count(code, level) for code in codes for level in LEVELS}


# THE RULE

def test_prediction_is_exact_on_a_linear_circuit():
    count = circuit()
    counts = counts_of(count, (3, 12))
    for code in (0, 7, 15):
        low, high = band.predicted(counts, code)
        assert low == pytest.approx(count(code, 0.2), rel=1e-5)
        assert high == pytest.approx(count(code, 1.6), rel=1e-5)


def test_prediction_between_the_probes_known_answer():
    low, high = band.predicted(counts_of(circuit(), (3, 12)), 8)
    assert low == pytest.approx(2.35566e9, rel=1e-5)
    assert high == pytest.approx(2.63365e9, rel=1e-5)


def test_margins_are_signed_towards_the_outside():
    assert band.margins(2.35e9, 2.65e9) == pytest.approx((50e6, 50e6))
    assert band.margins(2.45e9, 2.58e9) == pytest.approx((-50e6, -20e6))


@pytest.mark.parametrize("scale, code", [(1.0, 8), (1.15, 15), (0.85, 0), (1.06, 12), (0.93, 3)])
def test_computed_code_known_answers(scale, code):
    assert band.computed(counts_of(circuit(scale), (3, 12))) == code


def test_computed_code_takes_the_larger_smaller_margin():
    # code 7: margins 15.6 (low) and 74.0 MHz; code 8: 44.3 and 33.7 (high) MHz
    counts = counts_of(circuit(), (3, 12))
    assert min(band.margins(*band.predicted(counts, 7))) == pytest.approx(15.61e6, rel=1e-3)
    assert min(band.margins(*band.predicted(counts, 8))) == pytest.approx(33.65e6, rel=1e-3)
    assert band.computed(counts) == 8


@pytest.mark.parametrize("offsets, neighbour", [({}, None), ({8: -0.015}, 7), ({8: 0.015}, 9)])
def test_neighbour_in_both_directions(offsets, neighbour):
    count = circuit(offsets=offsets)
    counts = counts_of(count, (3, 12, 8))
    assert band.neighbour(counts, 8) == neighbour


@pytest.mark.parametrize("scale, code", [(1.15, 15), (0.85, 0)])
def test_no_neighbour_beyond_the_bank(scale, code):
    counts = counts_of(circuit(scale), (3, 12, code))
    assert band.neighbour(counts, code) is None


# RECORDS

@pytest.mark.parametrize("scale, offsets, chosen, rows", [
    (1.0, {}, 8, 6),
    (1.0, {8: -0.015}, 7, 8),
    (1.0, {8: 0.015}, 8, 8),
    (1.0, {8: 0.015, 9: 0.015}, 9, 8),
    (1.15, {}, 15, 6),
    (0.85, {}, 0, 6),
    (1.06, {}, 12, 6),
    (0.93, {}, 3, 6),
])
def test_the_rule_reproduces_the_deck(tmp_path, scale, offsets, chosen, rows):
    found, deck_choice = deck(circuit(scale, offsets))
    assert (deck_choice, len(found)) == (chosen, rows)
    code, counts = band.check(record(tmp_path, found, deck_choice))
    assert code == chosen
    assert counts[(chosen, 0.2)] == circuit(scale, offsets)(chosen, 0.2)


@pytest.mark.parametrize("scale", np.linspace(0.85, 1.15, 31))
def test_the_rule_reproduces_the_deck_over_a_shift(tmp_path, scale):
    found, chosen = deck(circuit(scale, {5: 0.004, 9: -0.006, 12: 0.002}))
    assert band.check(record(tmp_path, found, chosen))[0] == chosen


def test_a_record_read_back_is_the_record_written(tmp_path):
    found, chosen = deck(circuit(offsets={8: -0.015}))
    read = record(tmp_path, found, chosen)
    assert list(read) == list(band.COLUMNS)
    assert read["count_code"].tolist() == [3, 3, 12, 12, 8, 8, 7, 7]
    assert read["count_vtune"].tolist() == [0.2, 1.6] * 4
    assert read["count_hz"][4] == 2.32033e9
    assert set(read["count_chosen"]) == {7}


@pytest.mark.parametrize("wrong", [7, 9, 15])
def test_a_deck_that_chose_another_code_fails(tmp_path, wrong):
    found, chosen = deck(circuit())
    with pytest.raises(measure.WaveformError, match="chose code"):
        band.check(record(tmp_path, found, wrong))


def test_a_deck_that_kept_the_computed_code_against_a_better_neighbour_fails(tmp_path):
    found, chosen = deck(circuit(offsets={8: -0.015}))
    assert chosen == 7
    with pytest.raises(measure.WaveformError, match="chose code"):
        band.check(record(tmp_path, found, 8))


def test_a_deck_that_counted_another_code_fails(tmp_path):
    # The computed code is 12, a probe, so its counts are in the record twice over; the deck
    # counted 11 in its place.
    count = circuit(1.06)
    found, chosen = deck(count)
    assert chosen == 12 and len(found) == 6
    found[4:6] = [row_of(count, 11, level) for level in LEVELS]
    with pytest.raises(measure.WaveformError):
        band.check(record(tmp_path, found, 12))


def test_a_neighbour_counted_at_the_wrong_code_fails(tmp_path):
    count = circuit(offsets={8: -0.015})
    found, chosen = deck(count)
    found[6:8] = [row_of(count, 9, level) for level in LEVELS]
    with pytest.raises(measure.WaveformError):
        band.check(record(tmp_path, found, chosen))


def test_a_neighbour_counted_when_none_is_due_fails(tmp_path):
    count = circuit()
    found, chosen = deck(count)
    found += [row_of(count, 7, level) for level in LEVELS]
    with pytest.raises(measure.WaveformError, match="neighbour"):
        band.check(record(tmp_path, found, chosen))


def test_a_neighbour_due_but_not_counted_fails(tmp_path):
    found, chosen = deck(circuit(offsets={8: -0.015}))
    with pytest.raises(measure.WaveformError, match="neighbour"):
        band.check(record(tmp_path, found[:6], 8))


@pytest.mark.parametrize("row", [0, 3, 4, 7])
def test_a_failed_count_fails(tmp_path, row):
    found, chosen = deck(circuit(offsets={8: -0.015}))
    code, level, _, *rest = found[row]
    found[row] = (code, level, 0.0, *rest)
    with pytest.raises(measure.WaveformError, match="failed"):
        band.check(record(tmp_path, found, chosen))


def test_probes_out_of_order_fail(tmp_path):
    found, chosen = deck(circuit())
    found[0], found[1] = found[1], found[0]
    with pytest.raises(measure.WaveformError, match="probe"):
        band.check(record(tmp_path, found, chosen))


def test_a_record_with_missing_counts_fails(tmp_path):
    found, chosen = deck(circuit())
    with pytest.raises(measure.WaveformError, match="missing counts"):
        band.check(record(tmp_path, found[:5], chosen))


# READING

def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.WaveformError, match="missing"):
        band.read(tmp_path / "select.dat")


@pytest.mark.parametrize("cut", [0.5, 0.9, 0.97])
def test_truncated_record_fails(tmp_path, cut):
    found, chosen = deck(circuit())
    whole = text(found, chosen)
    (tmp_path / "select.dat").write_text(whole[:int(len(whole) * cut)])
    with pytest.raises(measure.WaveformError):
        band.read(tmp_path / "select.dat")


@pytest.mark.parametrize("old, new", [("2.3556600000e+09", "2.3556600000x+09"), ("Index", "Indx"),
                                      ("count_hz", "count_hertz"), ("\n5\t", "\n6\t"),
                                      ("2.5107900000e+09", "inf"), ("3.0000000000e+00", "nan")])
def test_garbled_record_fails(tmp_path, old, new):
    found, chosen = deck(circuit())
    whole = text(found, chosen)
    assert old in whole
    (tmp_path / "select.dat").write_text(whole.replace(old, new, 1))
    with pytest.raises(measure.WaveformError):
        band.read(tmp_path / "select.dat")


def test_a_record_printed_twice_fails(tmp_path):
    found, chosen = deck(circuit())
    (tmp_path / "select.dat").write_text(text(found, chosen) * 2)
    with pytest.raises(measure.WaveformError):
        band.read(tmp_path / "select.dat")


# REPORT

def printed(capsys):
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())}


@pytest.mark.parametrize("scale, offsets, code, low, high", [(1.0, {}, 8, 44.34, 33.65), (1.0, {8: -0.015}, 7, 15.61, 73.98),
                                                             (1.06, {}, 12, 14.64, 38.18)])
def test_report_known_answers(tmp_path, capsys, scale, offsets, code, low, high):
    found, chosen = deck(circuit(scale, offsets))
    (tmp_path / "select.dat").write_text(text(found, chosen))
    assert band.report(tmp_path, post.say) == code
    figures = printed(capsys)
    assert figures["band_code"] == code
    assert figures["band_margin_lo_mhz"] == pytest.approx(low, abs=0.01)
    assert figures["band_margin_hi_mhz"] == pytest.approx(high, abs=0.01)
    assert figures["band_f_lo_ghz"] == pytest.approx(2.4 - low / 1e3, abs=1e-5)
    assert figures["band_f_hi_ghz"] == pytest.approx(2.6 + high / 1e3, abs=1e-5)
    assert figures["band_counts"] == len(found)


@pytest.mark.parametrize("row", [0, 5])
def test_report_takes_the_greatest_switch_stress_of_the_counts(tmp_path, capsys, row):
    found, chosen = deck(circuit())
    code, level, hertz, _, *rest = found[row]
    found[row] = (code, level, hertz, 1.93, *rest)
    (tmp_path / "select.dat").write_text(text(found, chosen))
    band.report(tmp_path, post.say)
    assert printed(capsys)["bank_vdg_peak_v"] == pytest.approx(1.93)


@pytest.mark.parametrize("row", [0, 2, 4])
def test_report_takes_the_varactor_stress_of_the_low_counts_only(tmp_path, capsys, row):
    found, chosen = deck(circuit())
    high = [index for index, item in enumerate(found) if item[1] == 1.6][0]
    code, level, hertz, vdg, _, length = found[high]
    found[high] = (code, level, hertz, vdg, 2.5, length)
    code, level, hertz, vdg, _, length = found[row]
    found[row] = (code, level, hertz, vdg, 2.31, length)
    (tmp_path / "select.dat").write_text(text(found, chosen))
    band.report(tmp_path, post.say)
    figures = printed(capsys)
    assert figures["selection_varactor_peak_v"] == pytest.approx(2.31)
    assert figures["selection_low_ns"] == pytest.approx(13.0 * sum(item[1] == 0.2 for item in found))
