import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from planted import planted_copy

ROOT = Path(__file__).resolve().parent.parent
LAYERS = {"diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20)}
ENCLOSURE = 0.125  # nsd.5a and psd.5a


# IMPLANT ENCLOSURE
# The kit's sky130A_mr.drc, which the sign-off runs, has no rule for the implants' enclosure of
# diffusion and tap. This is that rule as the kit's sky130A.lydrc words it: either implant
# encloses diffusion and tap by 0.125 um, except along an edge where diffusion butts a tap.

def regions(gds):
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    assert len(tops) == 1, f"{gds}: {len(tops)} top cells"
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        assert index is not None, f"{gds}: no {name} layer"
        found[name] = db.Region(tops[0].begin_shapes_rec(index)).merged()
        assert not found[name].is_empty(), f"{gds}: {name} is empty"
    return found, round(ENCLOSURE / layout.dbu), layout.dbu


def enclosure_markers(gds):
    """Centres (um) of the places where an implant encloses diffusion or tap by too little."""
    layers, distance, dbu = regions(gds)
    implant = layers["nsdm"] + layers["psdm"]
    markers = db.Region()
    for inner, other in (("diff", "tap"), ("tap", "diff")):
        short = implant.enclosing_check(layers[inner], distance, False, db.Metrics.Euclidian).polygons()
        markers += short - layers[other].sized(distance)
    centres = [polygon.bbox().center() for polygon in markers.merged().each()]
    return sorted((round(point.x * dbu, 3), round(point.y * dbu, 3)) for point in centres)


def draw(script, gds):
    done = subprocess.run([sys.executable, str(script), str(gds)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_core_implants_enclose_diffusion_and_tap(tmp_path):
    gds = tmp_path / "acavco_core.gds"
    draw(ROOT / "layout" / "acavco_core.py", gds)
    assert enclosure_markers(gds) == []


def test_psdm_short_of_the_mirror_taps_is_caught(tmp_path):
    script = planted_copy(tmp_path, "layout/acavco_core.py", "psdm_short_of_taps.patch")
    gds = tmp_path / "acavco_core.gds"
    draw(script, gds)
    assert enclosure_markers(gds) == [(63.95, -31.815), (63.95, -16.345), (109.84, -31.815), (109.84, -16.345)]


# SMALL CASES

def write(gds, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for name, box in shapes:
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(*box))
    layout.write(str(gds))


def test_butted_tap_is_not_marked(tmp_path):
    gds = tmp_path / "butted.gds"
    write(gds, [("diff", (0, 0, 1.0, 1.0)), ("nsdm", (-0.125, -0.125, 1.0, 1.125)),
                ("tap", (1.0, 0, 1.5, 1.0)), ("psdm", (1.0, -0.125, 1.625, 1.125))])
    assert enclosure_markers(gds) == []


def test_short_enclosure_is_marked(tmp_path):
    gds = tmp_path / "short.gds"
    write(gds, [("diff", (0, 0, 1.0, 1.0)), ("nsdm", (-0.125, -0.125, 1.125, 1.11)),
                ("tap", (3.0, 0, 3.5, 1.0)), ("psdm", (2.875, -0.125, 3.625, 1.125))])
    assert enclosure_markers(gds) == [(0.5, 1.055)]


def test_missing_layer_fails(tmp_path):
    gds = tmp_path / "no_tap.gds"
    write(gds, [("diff", (0, 0, 1.0, 1.0)), ("nsdm", (-0.125, -0.125, 1.125, 1.125)), ("psdm", (3.0, 0, 4.0, 1.0))])
    with pytest.raises(AssertionError, match="no tap layer"):
        enclosure_markers(gds)
