from acavco import crossings

BAND = {"band_code": "8", "band_f_lo_ghz": "2.35566", "band_f_hi_ghz": "2.63365", "band_margin_lo_mhz": "44.34",
        "band_margin_hi_mhz": "33.65", "band_counts": "6", "bank_vdg_peak_v": "1.82"}


def bench(root, corner, name, found):
    folder = root / corner / "spec" / name / corner
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("".join(f"{key} = {value}\n" for key, value in found.items()))


def crossing(root, corner, band=BAND, again=("8", "8", "8")):
    (root / corner / "spec").mkdir(parents=True, exist_ok=True)
    if band is not None:
        bench(root, corner, "band", band)
    for name, code in zip(crossings.RESELECTING, again):
        if code is not None:
            bench(root, corner, name, {"band_code": code})


def rows(out, corner):
    return [line for line in out.splitlines() if line.startswith(f"| {corner} |")]


def test_selection_per_crossing(tmp_path, capsys):
    crossing(tmp_path, "sf")
    crossing(tmp_path, "fs", {**BAND, "band_code": "9", "band_margin_hi_mhz": "-4.9"}, again=("9", "9", "9"))
    report = crossings.Report(tmp_path)
    crossings.selection(tmp_path, report)
    out = capsys.readouterr().out
    assert rows(out, "sf") == ["| sf | 8 | 2.35566 | 2.63365 | 44.34 | 33.65 | 6 | 1.82 | 8 | 8 | 8 |"]
    assert rows(out, "fs") == ["| fs | 9 | 2.35566 | 2.63365 | 44.34 | -4.9 | 6 | 1.82 | 9 | 9 | 9 |"]
    assert rows(out, "tt_low_hot")[0].count("not run") == 10
    assert report.misses == [] and report.failed_runs == 0


def test_a_bench_that_selected_another_code_is_a_miss(tmp_path, capsys):
    crossing(tmp_path, "sf", again=("8", "7", "8"))
    report = crossings.Report(tmp_path)
    crossings.selection(tmp_path, report)
    assert report.misses == ["sf: the band bench selected code 8, but wake code 7"]
    assert report.failed_runs == 0


def test_a_failed_band_run_is_a_failed_run(tmp_path, capsys):
    crossing(tmp_path, "sf", band={name: value for name, value in BAND.items() if name != "bank_vdg_peak_v"}, again=("8", None, "8"))
    crossing(tmp_path, "fs", band=None)
    report = crossings.Report(tmp_path)
    crossings.selection(tmp_path, report)
    out = capsys.readouterr().out
    assert rows(out, "sf") == ["| sf | 8 | 2.35566 | 2.63365 | 44.34 | 33.65 | 6 | failed | 8 | failed | 8 |"]
    assert rows(out, "fs")[0].count("failed") == 7
    assert report.failed_runs == 2
    assert report.misses[0] == "sf: the band bench printed no bank_vdg_peak_v"
