import functools
import math
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "rpm": (86, 20),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "met1_label": (68, 5),
    "met2_label": (69, 5),
    "met3_label": (70, 5),
}

ARRAY_SPACE = 0.61  # pair's tap ring to the varactor arrays' tank rails
MIRROR_X = 26.0  # west edge of the mirror block
MIRROR_TAIL_Y = 44.9  # the mirror's tail port, above its origin
BANK_X = -51.55  # origin of the coarse-tuning bank, west of the pair


def snap(value):
    return round(value / 0.005) * 0.005


def painter(layout, cell):
    """box(layer, x1, y1, x2, y2) and square(layer, x, y, size) that draw into cell on the 5 nm grid."""
    index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}

    def box(name, x1, y1, x2, y2):
        drawn = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        cell.shapes(index[name]).insert(drawn)
        return drawn

    def square(name, x, y, size):
        box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    return box, square


# PAIR
def draw_pair(layout):
    UNITS = 36  # two-finger units, 18 per half
    ORDER = "ABBA" * 5 + "BAAB" * 4  # one letter a unit, west to east
    WIDTH = 4.4  # finger width
    GATE = 0.15
    STRIP = 0.29  # contacted source or drain strip
    PITCH = GATE + STRIP
    CUT = 0.17  # licon and mcon
    VIA = 0.15
    END = 0.13  # gate past the diffusion
    BAR = 0.33  # poly bar and li1 rail height
    RAIL = 0.65  # met1 and met2 rail height
    RING = 0.29  # tap ring width
    RING_X = 16.95  # inner edge of the ring

    # RAIL HEIGHTS
    # Everything above the diffusion follows WIDTH. The tn side mirrors these.
    top = WIDTH / 2
    RAIL_LOW = top + END + 0.22  # poly spacing from the A gate ends to the tp bar
    BAR_HIGH = RAIL_LOW + BAR
    RAIL_HIGH = RAIL_LOW + RAIL
    RING_Y = RAIL_HIGH + 0.2  # inner edge of the ring

    cell = layout.create_cell("acavco_pair")
    box, square = painter(layout, cell)

    strips = 2 * UNITS + 1
    left = -(strips * STRIP + 2 * UNITS * GATE) / 2
    strip_x = [left + STRIP / 2 + k * PITCH for k in range(strips)]
    gate_x = [left + STRIP + GATE / 2 + g * PITCH for g in range(2 * UNITS)]

    # DIFFUSION
    # It runs one dummy finger and one strip past the end source strips.
    edge = -left + PITCH
    box("diff", -edge, -top, edge, top)
    box("nsdm", -edge - 0.125, -top - 0.125, edge + 0.125, top + 0.125)

    # GATES
    # The layout follows "A Low-Parasitic and Common-Centroid Cross-Coupled
    # CMOS Transistor Structure for High-Frequency VCO Design", Section II and
    # Fig. 1(b): one multi-finger device split into two halves that share one
    # centroid. Each group of four units is ABBA or BAAB and so is centred on
    # its own, and the row starts with ABBA and ends with BAAB, so that half A
    # owns the west edge unit and half B the east one. Half A gates (tn) run
    # down to the tn bar and half B gates (tp) up to the tp bar.
    for g, x in enumerate(gate_x):
        half = ORDER[g // 2]
        if half == "A":
            box("poly", x - GATE / 2, -BAR_HIGH, x + GATE / 2, top + END)
        else:
            box("poly", x - GATE / 2, -top - END, x + GATE / 2, BAR_HIGH)

    # SOURCE AND DRAIN STRIPS
    licon_y = cuts(-top, top, CUT, CUT, 0.125)
    reach = licon_y[-1] + CUT / 2 + 0.08  # strip ends in li1 and met1
    mcon_y = cuts(-reach, reach, CUT, 0.19, 0.19)
    for k, x in enumerate(strip_x):
        for y in licon_y:
            square("licon", x, y, CUT)
        for y in mcon_y:
            square("mcon", x, y, CUT)
        if k % 2 == 0:
            box("li1", x - CUT / 2, -reach, x + CUT / 2, reach)
            box("met1", x - 0.13, -reach, x + 0.13, reach)
            for y in (-0.16, 0.16):
                square("via1", x, y, VIA)
            continue

        # each half's drain joins the rail of its own net, which also
        # carries the other half's gates
        side = 1 if ORDER[k // 2] == "A" else -1
        box("li1", x - CUT / 2, min(-side * reach, side * BAR_HIGH),
            x + CUT / 2, max(-side * reach, side * BAR_HIGH))
        box("met1", x - 0.13, min(-side * reach, side * RAIL_HIGH),
            x + 0.13, max(-side * reach, side * RAIL_HIGH))

    # CROSS-COUPLING RAILS
    # The tp and tn rails are exact mirror images about the x axis, with a
    # licon over every finger on both bars, so both nodes see the same
    # contacts and wire.
    licon_center = (RAIL_LOW + BAR_HIGH) / 2
    for side in (1, -1):
        def rail(name, x1, y1, x2, y2):
            box(name, x1, min(side * y1, side * y2), x2, max(side * y1, side * y2))

        # 0.05 um past the end licons only, for poly spacing to the dummies
        rail("poly", gate_x[0] - 0.135, RAIL_LOW, gate_x[-1] + 0.135, BAR_HIGH)
        rail("npc", gate_x[0] - 0.185, RAIL_LOW - 0.02, gate_x[-1] + 0.185, BAR_HIGH + 0.02)
        rail("li1", left, RAIL_LOW, -left, BAR_HIGH)
        rail("met1", left, RAIL_LOW, -left, RAIL_HIGH)
        rail("met2", left, RAIL_LOW, -left, RAIL_HIGH)
        for x in gate_x:
            square("licon", x, side * licon_center, CUT)
        for x in strip_x:
            square("mcon", x, side * licon_center, CUT)
            square("via1", x, side * (RAIL_LOW + 0.16), VIA)
            square("via1", x, side * (RAIL_HIGH - 0.16), VIA)

    # DUMMY FINGERS
    # One dummy gate on the diffusion at each end shares the end source strip
    # (tail) and has an outer strip on vss, so it is an off device. Its gate
    # runs past the diffusion at both ends to poly pads over the outer strip,
    # which li1 joins to that strip and to the ring.
    pad_y = top + 0.32  # licon centre, 0.235 um clear of the diffusion
    for side in (1, -1):
        finger = (side * -left, side * (-left + GATE))
        strip = side * (-left + GATE + STRIP / 2)
        box("poly", finger[0], -pad_y - 0.135, finger[1], pad_y + 0.135)
        for y in licon_y:
            square("licon", strip, y, CUT)
        box("li1", strip - CUT / 2, -pad_y - 0.165, strip + CUT / 2, pad_y + 0.165)
        for level in (1, -1):
            box("poly", finger[0], level * (pad_y - 0.135), strip + side * 0.165, level * (pad_y + 0.135))
            square("licon", strip, level * pad_y, CUT)
            square("npc", strip, level * pad_y, CUT + 0.2)
            box("li1", strip - side * CUT / 2, level * (pad_y - 0.165), side * RING_X, level * (pad_y + 0.165))

    # TAP RING
    outer_x, outer_y = RING_X + RING, RING_Y + RING
    for name, grow in (("tap", 0), ("li1", 0), ("met1", 0), ("psdm", 0.125)):
        box(name, -outer_x - grow, RING_Y - grow, outer_x + grow, outer_y + grow)
        box(name, -outer_x - grow, -outer_y - grow, outer_x + grow, -RING_Y + grow)
        box(name, -outer_x - grow, -outer_y - grow, -RING_X + grow, outer_y + grow)
        box(name, RING_X - grow, -outer_y - grow, outer_x + grow, outer_y + grow)
    ring_x, ring_y = RING_X + RING / 2, RING_Y + RING / 2
    for i in range(-50, 51):
        for side in (1, -1):
            square("licon", 0.34 * i, side * ring_y, CUT)
    for i in range(-47, 48):
        for side in (1, -1):
            square("mcon", 0.36 * i, side * ring_y, CUT)
    # the sides' cuts stop one cut space short of the corner cuts
    licons, mcons = int((ring_y - 0.34) / 0.34), int((ring_y - 0.36) / 0.36)
    for i in range(-licons, licons + 1):
        for side in (1, -1):
            square("licon", side * ring_x, 0.34 * i, CUT)
    for i in range(-mcons, mcons + 1):
        for side in (1, -1):
            square("mcon", side * ring_x, 0.36 * i, CUT)

    # TAIL BUS
    box("met2", -outer_x, -0.32, outer_x, 0.32)

    return cell, RAIL_HIGH, (RING_Y, outer_y)


# VARACTOR

def cuts(start, stop, size, space, margin):
    # centres of a centred row of cuts
    count = int(math.floor((stop - start - 2 * margin + space) / (size + space) + 1e-6))
    span = count * size + (count - 1) * space
    first = round(((start + stop - span) / 2 + size / 2) / 0.005) * 0.005
    return [round(first + k * (size + space), 3) for k in range(count)]



def draw_varactor_side(layout):
    COLUMNS = 5  # diffusion columns per side
    FINGERS = 29  # gate fingers per column, horizontal
    WIDTH = 4.0  # finger width, also the column width
    GATE = 0.18
    STRIP = 0.28  # contacted source and drain strip
    PITCH = GATE + STRIP
    BAR = 1.0  # gate bar between columns, contacted poly under li1, met1 and met2
    CUT = 0.17  # licon and mcon
    VIA = 0.15
    VIA2 = 0.2
    TANK = 1.5  # met2 tank stripe over a column, narrow to keep its coupling to the gates small
    RING = 0.41  # n-tap and p-tap ring width
    SPACE = 0.3  # met2 comb spacing, and n-well to p-tap ring
    TUNE = 2.5  # height of the met2 vtune rail along the outer edge

    cell = layout.create_cell("acavco_varactor_side")
    box, square = painter(layout, cell)

    def ring(name, x1, y1, x2, y2, width):
        box(name, x1, y1, x2, y1 + width)
        box(name, x1, y2 - width, x2, y2)
        box(name, x1, y1, x1 + width, y2)
        box(name, x2 - width, y1, x2, y2)

    def ring_cuts(name, x1, y1, x2, y2, width, size, space):
        for y in (y1 + width / 2, y2 - width / 2):
            for x in cuts(x1, x2, size, space, (width - size) / 2):
                square(name, x, y, size)
        for x in (x1 + width / 2, x2 - width / 2):
            for y in cuts(y1 + width, y2 - width, size, space, space):
                square(name, x, y, size)

    height = FINGERS * PITCH + STRIP
    left = -(COLUMNS * WIDTH + (COLUMNS + 1) * BAR) / 2
    right = -left
    bar_x = [left + k * (WIDTH + BAR) for k in range(COLUMNS + 1)]
    column_x = [x + BAR for x in bar_x[:-1]]
    strip_y = [k * PITCH for k in range(FINGERS + 1)]
    finger_y = [STRIP + k * PITCH for k in range(FINGERS)]

    def tap_ring(frame, implant):
        ring("tap", *frame, RING)
        ring(implant, frame[0] - 0.125, frame[1] - 0.125, frame[2] + 0.125, frame[3] + 0.125, RING + 0.25)
        ring("li1", *frame, RING)
        ring("met1", *frame, RING)
        ring_cuts("licon", *frame, RING, CUT, CUT)
        ring_cuts("mcon", *frame, RING, CUT, 0.19)

    # N-TAP RING AND WELL, ON THE TANK NODE
    tap = (left - RING, -0.49 - RING, right + RING, height + 0.49 + RING)
    tap_ring(tap, "nsdm")
    well = (tap[0] - 0.18, tap[1] - 0.18, tap[2] + 0.18, tap[3] + 0.18)
    box("nwell", *well)

    # P-TAP RING ON VSS
    sub = (well[0] - SPACE - RING, well[1] - SPACE - RING, well[2] + SPACE + RING, well[3] + SPACE + RING)
    tap_ring(sub, "psdm")
    inner = sub[1] - 0.125
    edge_left = sub[0] - 0.125
    edge_right = sub[2] + 0.125

    # DIFFUSION COLUMNS
    for x in column_x:
        box("psdm", x - 0.125, -0.125, x + WIDTH + 0.125, height + 0.125)
        box("diff", x, 0, x + WIDTH, height)
        for y in finger_y:
            box("poly", x - 0.5, y, x + WIDTH + 0.5, y + GATE)

    # SOURCE AND DRAIN STRIPS
    for x in column_x:
        for y in strip_y:
            box("li1", x, y + 0.055, x + WIDTH, y + 0.225)
            box("met1", x, y + 0.01, x + WIDTH, y + 0.27)
            for cx in cuts(x, x + WIDTH, CUT, CUT, 0.215):
                square("licon", cx, y + STRIP / 2, CUT)
            for cx in cuts(x, x + WIDTH, CUT, 0.19, 0.115):
                square("mcon", cx, y + STRIP / 2, CUT)
            for cx in cuts(x + (WIDTH - TANK) / 2, x + (WIDTH + TANK) / 2, VIA, 0.17, 0.07):
                square("via1", cx, y + STRIP / 2, VIA)

    # GATE BARS
    # Every finger ends in a bar on both sides and has a licon pair at each end.
    # The poly licons stay 0.235 um from the p+ diffusion (licon.9 with psdm.5a).
    for x in bar_x:
        box("poly", x + 0.12, 0, x + BAR - 0.12, height)
        box("npc", x + 0.1, 0, x + BAR - 0.1, height)
        box("li1", x + 0.17, 0, x + BAR - 0.17, height)
        box("met1", x + 0.15, 0, x + BAR - 0.15, height)
        for y in finger_y:
            square("licon", x + 0.32, y + GATE / 2, CUT)
            square("licon", x + BAR - 0.32, y + GATE / 2, CUT)
        for y in cuts(0, height, CUT, 0.19, 0.06):
            square("mcon", x + 0.32, y, CUT)
            square("mcon", x + BAR - 0.32, y, CUT)
        for y in cuts(0, height, VIA, 0.17, 0.09):
            square("via1", x + 0.295, y, VIA)
            square("via1", x + BAR - 0.295, y, VIA)

    # MET2 COMBS
    # Tank stripes rise from the inner rail and vtune stripes fall from the
    # outer rail, so both nets reach every column in a short vertical run.
    top_tap = height + 0.49 + RING / 2
    bottom_tap = -0.49 - RING / 2
    rail_top = bottom_tap + RING / 2 + 0.3
    box("met2", edge_left, inner, edge_right, rail_top)
    for x in cuts(tap[0], tap[2], VIA, 0.17, 0.1):
        square("via1", x, bottom_tap, VIA)
    for x in column_x:
        stripe = (x + (WIDTH - TANK) / 2, x + (WIDTH + TANK) / 2)
        box("met2", stripe[0], inner, stripe[1], top_tap + RING / 2)
        for cx in cuts(*stripe, VIA, 0.17, 0.07):
            square("via1", cx, top_tap, VIA)
    rail_bottom = top_tap + RING / 2 + SPACE
    outer = rail_bottom + TUNE
    box("met2", edge_left, rail_bottom, edge_right, outer)
    for x in bar_x:
        box("met2", x, 0, x + BAR, rail_bottom)

    return cell, (edge_left, inner, edge_right, outer), (rail_top, rail_bottom)


# SHARED DRAWING STYLES

def cut_array(rect, name, x1, y1, x2, y2, size, space):
    """Squares of one cut layer centred in a box; at least one in each direction."""
    counts = [max(1, int((span - size) / (size + space) + 1e-6) + 1) for span in (x2 - x1, y2 - y1)]
    start_x = snap(x1 + (x2 - x1 - counts[0] * size - (counts[0] - 1) * space) / 2)
    start_y = snap(y1 + (y2 - y1 - counts[1] * size - (counts[1] - 1) * space) / 2)
    boxes = []
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = start_x + i * (size + space), start_y + j * (size + space)
            boxes.append(rect(name, x, y, x + size, y + size))
    return boxes


def poly_resistor(rect, xc, yc, width, length, horizontal, heads):
    """A res_high_po strip as the kit draws it; heads names the ends ('+', '-') that get met1."""

    def put(name, v1, u1, v2, u2):
        if horizontal:
            return rect(name, xc + u1, yc + v1, xc + u2, yc + v2)
        return rect(name, xc + v1, yc + u1, xc + v2, yc + u2)

    half, end = width / 2, length / 2 + 2.08
    put("poly", -half, -end, half, end)
    put("polyres", -half, -length / 2, half, length / 2)
    put("npc", -half - 0.095, -end - 0.095, half + 0.095, end + 0.095)
    slots = [(-0.095, 0.095)] if width < 1 else [(-0.45, -0.26), (0.26, 0.45)]
    columns = [-0.085] if width < 1 else [-0.625, -0.265, 0.095, 0.455]
    if width > 5:
        slots = [(-half + 0.3 + 0.52 * k, -half + 0.49 + 0.52 * k) for k in range(int((width - 0.79) / 0.52) + 1)]
        columns = [-half + 0.25 + 0.36 * k for k in range(int((width - 0.67) / 0.36) + 1)]
    for sign in (1, -1):
        inner = sign * length / 2
        for v1, v2 in slots:
            put("licon", v1, inner, v2, inner + sign * 2.0)
        put("li1", -half, inner - sign * 0.08, half, sign * end)
        if ("+" if sign > 0 else "-") in heads:
            for column in columns:
                for row in range(6):
                    top = sign * (end - 0.1 - 0.36 * row)
                    put("mcon", column, top, column + 0.17, top - sign * 0.17)
            put("met1", -half + 0.05, inner - sign * 0.055, half - 0.05, sign * (end - 0.03))


# MIRROR

def draw_mirror(layout):
    cell = layout.create_cell("acavco_mirror")
    rect, _ = painter(layout, cell)

    array = functools.partial(cut_array, rect)
    resistor = functools.partial(poly_resistor, rect)

    def via1(x1, y1, x2, y2):
        array("via1", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.15, 0.17)

    def via2(x1, y1, x2, y2):
        array("via2", x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, 0.2, 0.2)

    # SOURCE AND DRAIN STRIPS
    def strip(x, bottom, width, up, bar):
        """One contacted diffusion column; its met1 runs up or down to the y of a bar."""
        array("licon", x - 0.085, bottom + 0.12, x + 0.085, bottom + width - 0.12, 0.17, 0.17)
        rect("li1", x - 0.085, bottom + 0.04, x + 0.085, bottom + width - 0.04)
        cuts = array("mcon", x - 0.085, bottom + 0.13, x + 0.085, bottom + width - 0.13, 0.17, 0.19)
        low, high = min(c.bottom for c in cuts) - 0.06, max(c.top for c in cuts) + 0.06
        if up:
            rect("met1", x - 0.115, low, x + 0.115, bar)
        else:
            rect("met1", x - 0.115, bar, x + 0.115, high)

    def gate_bar(left, right, top):
        """Poly bar over the gate ends with its contacts, npc and li."""
        if right - left < 0.37:
            middle = (left + right) / 2
            left, right = middle - 0.185, middle + 0.185
        rect("poly", left, top + 0.13, right, top + 0.52)
        rect("npc", left, top + 0.13, right, top + 0.52)
        array("licon", left + 0.1, top + 0.25, right - 0.1, top + 0.42, 0.17, 0.17)
        return left, right

    # SMALL TRANSISTORS
    def mos(x0, y0, width, length, fingers, implant, ups, top_bar, bottom_bar, gate_east, pad_y):
        """Fingers side by side; the gate li runs down one side to a met1 pad at pad_y."""
        pitch = length + 0.29
        right = x0 + fingers * pitch + 0.29
        rect("diff", x0, y0, right, y0 + width)
        rect(implant, x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
        for k in range(fingers + 1):
            strip(x0 + 0.145 + k * pitch, y0, width, ups[k], top_bar if ups[k] else bottom_bar)
        for k in range(fingers):
            rect("poly", x0 + 0.29 + k * pitch, y0 - 0.13, x0 + 0.29 + k * pitch + length, y0 + width + 0.13)
        left, bar_right = gate_bar(x0 + 0.29, right - 0.29, y0 + width)
        side = (right + 0.3, right + 0.6) if gate_east else (x0 - 0.6, x0 - 0.3)
        rect("li1", min(left, side[0]), y0 + width + 0.17, max(bar_right, side[1]), y0 + width + 0.5)
        rect("li1", side[0], pad_y, side[1], y0 + width + 0.5)
        rect("mcon", side[0] + 0.065, pad_y + 0.09, side[1] - 0.065, pad_y + 0.26)
        return rect("met1", side[0], pad_y + 0.03, side[1], pad_y + 0.32), right

    # MIRROR ARRAY
    # Three diffusion islands: 10 tail units, the reference unit, 10 tail units. Each
    # island ends in a dummy gate tied with both sides to its own source, which signoff
    # drops as a shorted device.
    finger, gate_length, pitch = 12.5, 2.0, 2.29
    islands = {"west": 0.0, "ref": 52.17, "east": 63.12}
    for name, x0 in islands.items():
        gates = 22 if name != "ref" else 4
        right = x0 + gates * pitch + 0.29
        rect("diff", x0, 0, right, finger)
        rect("nsdm", x0 - 0.125, -0.125, right + 0.125, finger + 0.125)
        for k in range(gates + 1):
            source = k in (0, gates) or k % 2 == 1
            strip(x0 + 0.145 + k * pitch, 0, finger, not source, -0.25 if source else 13.15)
        for k in range(gates):
            left = x0 + 0.29 + k * pitch
            if k in (0, gates - 1):
                rect("poly", left, -0.6, left + gate_length, finger + 0.13)
                rect("npc", left, -0.6, left + gate_length, -0.23)
                array("licon", left + 0.1, -0.5, left + gate_length - 0.1, -0.33, 0.17, 0.17)
                rect("li1", left, -0.58, left + gate_length, -0.25)
                array("mcon", left + 0.1, -0.5, left + gate_length - 0.1, -0.33, 0.17, 0.19)
            else:
                rect("poly", left, -0.13, left + gate_length, finger + 0.13)
        bar_left, bar_right = gate_bar(x0 + 0.29 + pitch, right - 0.29 - pitch, finger)
        if name == "west":
            rect("li1", bar_left, 12.67, 51.65, 13.0)
        elif name == "east":
            rect("li1", 62.14, 12.67, bar_right, 13.0)
        else:
            rect("li1", bar_left, 12.67, bar_right, 13.0)
        rect("met1", x0 + 0.03, -1.85, right - 0.03, -0.25)

    # drain bars and tail bus
    for x1, x2 in ((4.61, 46.06), (67.73, 109.18)):
        rect("met1", x1, 13.15, x2, 14.65)
        via1(x1, 13.15, x2, 14.65)
    rect("met2", -4.0, 13.15, 109.18, 14.65)

    # nbias risers from the tail gates, ibias riser from the diode's drain and gate
    for x in (51.42, 62.37):
        rect("mcon", x - 0.085, 12.75, x + 0.085, 12.92)
        rect("met1", x - 0.15, 12.69, x + 0.15, 15.7)
        via1(x - 0.15, 15.1, x + 0.15, 15.7)
    rect("mcon", 56.81, 12.75, 56.98, 12.92)
    rect("met1", 56.745, 12.3, 57.045, 16.7)
    via1(56.745, 16.1, 57.045, 16.7)
    rect("met2", 1.4, 15.1, 120.0, 15.7)
    rect("met2", 0.3, 16.1, 120.0, 16.7)

    # DEGENERATION STRIPS
    # 21 strips with the reference in the middle and a dummy at each end; the dummies'
    # heads sit on a substrate tap, so all three of their terminals are vss.
    centre, low_y = 56.895, -10.18
    for j in range(23):
        x = centre + (j - 11) * 1.89
        dummy = j in (0, 22)
        resistor(x, low_y, 1.41, 11.2, False, "" if dummy else "+-")
        if not dummy and j != 11:
            via1(x - 0.655, low_y + 5.545, x + 0.655, low_y + 7.65)
            via1(x - 0.655, low_y - 7.65, x + 0.655, low_y - 5.545)
    row_left, row_right = centre - 11 * 1.89 - 0.705, centre + 11 * 1.89 + 0.705
    rect("rpm", row_left - 0.2, low_y - 7.88, row_right + 0.2, low_y + 7.88)
    for x1, x2, head in ((row_left - 1.7, row_left - 1.2, row_left + 1.41), (row_right + 1.2, row_right + 1.7, row_right - 1.41)):
        rect("tap", x1, low_y - 7.68, x2, low_y + 7.68)
        array("licon", x1 + 0.165, low_y - 7.5, x2 - 0.165, low_y + 7.5, 0.17, 0.17)
        rect("li1", x1, low_y - 7.68, x2, low_y + 7.68)
        for sign in (1, -1):
            rect("li1", min(x1, head), low_y + sign * 5.52, max(x2, head), low_y + sign * 7.68)
    # 0.125 um past the taps' ends (psd.5a), which is more than the strips need
    rect("psdm", row_left - 1.825, low_y - 7.805, row_right + 1.825, low_y + 7.805)

    # tail_src plate, ref_src column, tail_sw plate
    rect("met2", 20.0, -4.7, 94.0, -0.25)
    via1(20.0, -1.85, 50.64, -0.25)
    via1(63.15, -1.85, 94.0, -0.25)
    rect("met1", 56.24, -2.6, 57.55, -1.8)
    rect("met2", 37.29, -19.35, 76.5, -15.725)

    # TAIL SWITCH AND REFERENCE SWITCH
    bottom, pad = -25.0, -27.32
    for x0, east in ((46.0, False), (63.1, True)):
        box, right = mos(x0, bottom, 5.0, 0.15, 10, "nsdm", [k % 2 == 1 for k in range(11)], -18.35, -25.25, east, pad)
        rect("met1", x0, -19.35, right, -18.35)
        via1(x0, -19.35, right, -18.35)
        rect("met1", x0, -25.65, right, -25.25)
        for k in range(0, 11, 2):
            x = x0 + 0.145 + k * 0.44
            rect("met1", x - 0.115, -30.45, x + 0.115, -25.25)
            rect("mcon", x - 0.085, -30.335, x + 0.085, -30.165)
        rect("met1", box.left, box.bottom, box.right, -26.8)
        via1(box.left, -27.2, box.right, -26.8)
    box, right = mos(56.53, bottom, 5.0, 0.15, 1, "nsdm", [False, True], -18.35, -25.25, True, -28.42)
    rect("met1", 56.24, -19.35, 57.55, -18.35)
    rect("met1", 56.6, -18.4, 57.2, -17.78)
    rect("met1", 56.53, -25.65, 57.26, -25.25)
    rect("met1", 56.56, -30.45, 56.79, -25.25)
    rect("mcon", 56.59, -30.335, 56.76, -30.165)
    rect("met1", box.left, box.bottom, box.right, -27.9)
    via1(box.left, -28.3, box.right, -27.9)
    rect("met2", 45.3, -27.2, 120.0, -26.8)
    rect("met2", 57.5, -28.3, 118.7, -27.9)

    # SUBSTRATE RING
    # The top side runs just over the drain bars to keep every n-diffusion of the
    # array within 15 um of a substrate tap (LU.2).
    ring = (-2.0, -30.5, 115.79, 15.05)
    for x1, y1, x2, y2, inset in ((ring[0], ring[1], ring[2], ring[1] + 0.5, 0), (ring[0], ring[3] - 0.5, ring[2], ring[3], 0),
                                  (ring[0], ring[1], ring[0] + 0.5, ring[3], 0.5), (ring[2] - 0.5, ring[1], ring[2], ring[3], 0.5)):
        rect("tap", x1, y1, x2, y2)
        rect("li1", x1, y1, x2, y2)
        array("licon", x1 + 0.165, y1 + 0.165 + inset, x2 - 0.165, y2 - 0.165 - inset, 0.17, 0.17)
    rect("psdm", ring[0] - 0.125, ring[1] - 0.125, ring[2] + 0.125, ring[1] + 0.625)
    rect("psdm", ring[0] - 0.125, ring[3] - 0.625, ring[2] + 0.125, ring[3] + 0.125)
    rect("psdm", ring[0] - 0.125, ring[1] - 0.125, ring[0] + 0.625, ring[3] + 0.125)
    rect("psdm", ring[2] - 0.625, ring[1] - 0.125, ring[2] + 0.125, ring[3] + 0.125)
    for x in (0.0, 20.0, 40.0, 75.0, 95.0, 113.0):
        rect("mcon", x + 0.065, -30.335, x + 0.235, -30.165)
        rect("met1", x, -30.45, x + 0.3, -30.05)
        via1(x, -30.45, x + 0.3, -30.05)
    for x in (46.145, 50.545, 56.675, 63.245, 67.645):
        rect("met1", x - 0.15, -30.45, x + 0.15, -30.05)
        via1(x - 0.15, -30.45, x + 0.15, -30.05)
    rect("met2", ring[0], -30.6, 120.0, -29.9)

    # FILTER SWITCHES
    # One row above the ring: XMbn, then XMrp, XMbp, XMdn, XMcp and XMdf in one n-well.
    base, pads, top_bar, bottom_bar = 23.0, 21.82, 28.65, 22.75
    rows = [  # x0, width, fingers, implant, drains up, gate line y
        (1.5, 4.0, 1, "nsdm", [False, True], 18.4),
        (4.0, 1.0, 1, "psdm", [False, True], 19.8),
        (5.93, 4.0, 2, "psdm", [False, True, False], 19.1),
        (8.3, 5.0, 4, "psdm", [False] * 5, 19.1),
        (11.55, 5.0, 8, "psdm", [k % 2 == 0 for k in range(9)], 18.4),
        (16.56, 5.0, 4, "psdm", [True] * 5, 19.1),
    ]
    for x0, width, fingers, implant, ups, line in rows:
        box, right = mos(x0, base, width, 0.15, fingers, implant, ups, top_bar, bottom_bar, True, pads)
        rect("met1", box.left, line, box.right, box.top)
        via1(box.left, line, box.right, line + 0.4)
    rect("met1", 0.4, 28.65, 7.1, 29.05)
    rect("met1", 11.55, 28.65, 18.61, 29.05)
    rect("met1", 1.5, 22.35, 2.23, 22.75)
    rect("met1", 4.0, 22.35, 4.73, 22.75)
    rect("met1", 5.93, 22.35, 15.36, 22.75)
    rect("met1", 0.4, 16.1, 0.7, 29.05)
    via1(0.4, 16.1, 0.7, 16.7)
    for x1 in (1.55, 8.85):
        rect("met1", x1, 15.1, x1 + 0.3, 22.75)
        via1(x1, 15.1, x1 + 0.3, 15.7)
    rect("met2", 2.5, 18.4, 120.0, 18.8)
    rect("met2", 7.3, 19.1, 120.0, 19.5)
    rect("met2", 4.9, 19.8, 120.0, 20.2)

    # n-well and its tap
    rect("nwell", 3.2, 22.0, 19.4, 30.3)
    rect("tap", 4.0, 29.55, 18.6, 29.85)
    rect("nsdm", 3.875, 29.425, 18.725, 29.975)
    array("licon", 4.1, 29.615, 18.5, 29.785, 0.17, 0.17)
    rect("li1", 4.0, 29.55, 18.6, 29.85)
    array("mcon", 4.1, 29.615, 18.5, 29.785, 0.17, 0.19)
    rect("met1", 4.0, 29.52, 20.0, 29.88)
    rect("met1", 19.7, 20.5, 20.0, 29.88)
    via1(19.7, 20.5, 20.0, 20.9)
    rect("met2", 19.6, 20.5, 120.0, 20.9)
    rect("met1", 118.3, -28.3, 118.7, 20.9)
    via1(118.3, -28.3, 118.7, -27.9)
    via1(118.3, 20.5, 118.7, 20.9)

    # rtop from XMrp to the first filter strip
    via1(4.0, 22.35, 4.73, 22.75)
    rect("met2", 4.0, 21.3, 4.73, 22.75)
    rect("met2", 4.0, 21.3, 25.6, 21.7)

    # FILTER RESISTOR
    # 20 horizontal strips in series, joined alternately at the east and west heads.
    strip_left, first_y = 24.0, 23.5
    middle = strip_left + 14.58
    for i in range(20):
        y = first_y + 0.83 * i
        resistor(middle, y, 0.35, 25.0, True, "-" if i in (0, 19) else "")
    for i in range(19):
        y = first_y + 0.83 * i
        x1, x2 = (middle + 12.42, middle + 14.58) if i % 2 == 0 else (middle - 14.58, middle - 12.42)
        rect("li1", x1, y - 0.175, x2, y + 0.83 + 0.175)
    last_y = first_y + 0.83 * 19
    rect("rpm", strip_left - 0.2, first_y - 0.375, strip_left + 29.36, last_y + 0.375)
    rect("psdm", strip_left - 0.11, first_y - 0.285, strip_left + 29.27, last_y + 0.285)
    for y in (first_y, last_y):
        rect("met1", strip_left + 0.3, y - 0.2, strip_left + 1.9, y + 0.2)
        via1(strip_left + 0.3, y - 0.2, strip_left + 1.9, y + 0.2)
    rect("met2", strip_left + 0.3, 21.3, strip_left + 1.9, first_y + 0.2)

    # filt from XMcp and XMdf to the last strip and the MIM
    via1(14.0, 28.65, 15.2, 29.05)
    rect("met2", 14.0, 28.65, 15.2, 41.5)
    rect("met2", 14.0, 40.5, 104.0, 41.5)
    rect("met2", strip_left + 0.3, last_y - 0.2, strip_left + 1.9, 41.5)

    # MIM CAPACITOR
    # Four 50 um units over the block on one vss bottom plate; the top plates are
    # joined in met4 and brought east to a landing clear of the plate.
    rect("met3", -4.0, -31.0, 98.5, 72.5)
    for x0 in (-3.5, 48.0):
        for y0 in (-29.5, 22.0):
            rect("capm", x0, y0, x0 + 50.0, y0 + 50.0)
            rect("met4", x0 + 0.2, y0 + 0.2, x0 + 49.8, y0 + 49.8)
            array("via3", x0 + 0.4, y0 + 0.4, x0 + 49.6, y0 + 49.6, 0.2, 1.8)
    rect("met4", 46.0, -20.0, 48.5, 62.0)
    rect("met4", 5.0, 20.0, 90.0, 22.5)
    rect("met4", 97.5, 40.0, 104.0, 42.0)
    rect("met3", 101.0, 40.0, 104.0, 42.0)
    array("via3", 101.1, 40.1, 103.9, 41.9, 0.2, 0.2)
    rect("met2", 101.0, 40.0, 104.0, 42.0)
    via2(101.0, 40.0, 104.0, 42.0)
    for x in range(0, 96, 4):
        rect("via2", x + 0.1, -30.35, x + 0.3, -30.15)

    corner = cell.bbox()
    cell.transform(db.Trans(-corner.left, -corner.bottom))
    return cell


# BANK

def draw_bank(layout, tank):
    """The bank on the axis. tank is the y range of the tp rail that the top plates land on."""
    UNIT = 4.5  # MIM side
    JOIN = 0.84  # capm spacing on one bottom plate
    APART = 1.48  # capm spacing between bits, for the 1.2 um spacing of bottom plates
    ROW = UNIT + JOIN
    FLOOR = 3.4  # bottom of the first MIM row
    FINGERS = [4, 8, 16, 32]  # switch fingers of bits 0 to 3
    COLUMNS = [1, 1, 1, 2]  # MIM columns of each bit
    ROWS = [1, 2, 4, 4]
    WIDTH = 4.0  # switch finger width
    GATE = 0.15
    STRIP = 0.29
    PITCH = GATE + STRIP
    CUT = 0.17
    LINK = 1.23  # diffusion to diffusion: tap stripe, then the next gate link
    BUS = (2.7, 3.5)  # switch node bus in met1 and met2
    SWITCH_Y = [-1.2, -0.6, 0.6, 0.0]  # gate lines of bits 0 to 3
    HOLD_X = [-2.9, -3.7, -4.5, -5.3]  # hold lines of bits 0 to 3
    EDGE = -5.5
    STRIP_Y = 26.4  # first hold resistor strip
    STEP = 0.83
    JOG = (25.3, 25.8)  # clear of the top MIM row by the 1.34 um capm to met3 spacing
    LANES = [(0.4, 0.9), (1.3, 1.8), (27.36, 27.86), (28.26, 28.76)]  # node risers at the strip heads
    SPINE = (31.6, 34.6)
    LANDING = (33.3, 34.6)

    lengths = [n * PITCH + STRIP for n in FINGERS]
    widths = [c * UNIT + (c - 1) * JOIN for c in COLUMNS]
    start, plate = [0.0], []
    for k in range(4):
        if k:
            start.append(max(start[-1] + lengths[k - 1] + LINK,
                             plate[-1] + widths[k - 1] + APART + (widths[k] - lengths[k]) / 2))
        plate.append(start[k] + (lengths[k] - widths[k]) / 2)

    side = layout.create_cell("acavco_bank_side")
    box, _ = painter(layout, side)
    array = functools.partial(cut_array, box)

    def via(name, x1, y1, x2, y2):
        size, space = (0.15, 0.17) if name == "via1" else (0.2, 0.2)
        array(name, x1 + 0.085, y1 + 0.085, x2 - 0.085, y2 - 0.085, size, space)

    # SWITCH NODE BUSES
    for k in range(4):
        left, right = start[k], start[k] + lengths[k]
        box("met1", left, BUS[0], right, BUS[1])
        box("met2", left, BUS[0], right, BUS[1])
        via("via1", left, BUS[0], right, BUS[1])
        # via2 kept 0.2 um below the first MIM row (capm.8)
        via("via2", max(left, plate[k] - 0.14), 2.815, min(right, plate[k] + widths[k] + 0.14), 3.385)

    # MIM UNITS
    # Every unit is the same capm, via3 array and met4. A bit's bottom plate is one met3
    # sheet that reaches down over its switch's bus.
    tops = []
    for k in range(4):
        top = FLOOR + ROWS[k] * ROW - JOIN
        box("met3", plate[k] - 0.14, 2.8, plate[k] + widths[k] + 0.14, top + 0.14)
        tops.append(top + 0.14)
        for column in range(COLUMNS[k]):
            for row in range(ROWS[k]):
                x, y = plate[k] + column * ROW, FLOOR + row * ROW
                box("capm", x, y, x + UNIT, y + UNIT)
                box("met4", x + 0.2, y + 0.2, x + UNIT - 0.2, y + UNIT - 0.2)
                array("via3", x + 0.4, y + 0.4, x + UNIT - 0.4, y + UNIT - 0.4, 0.2, 0.2)

    # TOP PLATES TO THE TANK
    for row in range(4):
        first = min(k for k in range(4) if ROWS[k] > row)
        middle = FLOOR + row * ROW + UNIT / 2
        box("met4", plate[first] + 0.2, middle - 0.5, SPINE[1], middle + 0.5)
    box("met4", SPINE[0], tank[0], SPINE[1], FLOOR + 3 * ROW + UNIT / 2 + 0.5)
    box("met3", LANDING[0], tank[0], LANDING[1], tank[1])
    box("met2", LANDING[0], tank[0], LANDING[1], tank[1])
    via("via2", LANDING[0], tank[0], LANDING[1], tank[1])
    array("via3", LANDING[0] + 0.1, tank[0] + 0.1, LANDING[1] - 0.1, tank[1] - 0.1, 0.2, 0.2)

    # HOLD RESISTORS
    # Four strips in series per node, with both ends of each chain at the head nearest
    # its MIMs.
    middle = 12.5 + 2.08
    strip_y = [STRIP_Y + STEP * i for i in range(16)]
    for i, y in enumerate(strip_y):
        k, place = divmod(i, 4)
        end = "-" if k < 2 else "+"
        poly_resistor(box, middle, y, 0.35, 25.0, True, end if place in (0, 3) else "")
        if place < 3:
            west = (place == 1) == (end == "-")
            x1, x2 = (middle - 14.58, middle - 12.42) if west else (middle + 12.42, middle + 14.58)
            box("li1", x1, y - 0.175, x2, y + STEP + 0.175)
    box("rpm", -0.2, strip_y[0] - 0.375, 2 * middle + 0.2, strip_y[-1] + 0.375)
    box("psdm", -0.11, strip_y[0] - 0.285, 2 * middle + 0.11, strip_y[-1] + 0.285)

    # NODE RISERS
    # met3 runs from each bottom plate up to its chain's first strip. Bits 1 and 2 jog
    # over to a lane at the strip heads.
    for k in range(4):
        y = strip_y[4 * k]
        lane = LANES[k]
        pad = (0.3, 1.9) if k < 2 else (2 * middle - 1.9, 2 * middle - 0.3)
        box("met1", pad[0], y - 0.2, pad[1], y + 0.2)
        box("met2", lane[0], y - 0.2, lane[1], y + 0.2)
        via("via1", lane[0], y - 0.2, lane[1], y + 0.2)
        via("via2", lane[0], y - 0.2, lane[1], y + 0.2)
        if k in (0, 3):
            box("met3", lane[0], tops[k], lane[1], y + 0.2)
            continue
        riser = (plate[k] + 0.1, plate[k] + 0.6) if k == 1 else (plate[k] + widths[k] - 0.6, plate[k] + widths[k] - 0.1)
        box("met3", riser[0], tops[k], riser[1], JOG[1])
        box("met3", min(riser[0], lane[0]), JOG[0], max(riser[1], lane[1]), JOG[1])
        box("met3", lane[0], JOG[0], lane[1], y + 0.2)

    # HOLD LINES
    # met1 from each chain's last strip out to the west, where a met3 line crosses the axis.
    for k in range(4):
        y = strip_y[4 * k + 3]
        x = HOLD_X[k]
        pad = 1.9 if k < 2 else 2 * middle - 0.3
        box("met1", x - 0.2, y - 0.2, pad, y + 0.2)
        box("met2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        via("via1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        via("via2", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box("met3", x - 0.2, 0, x + 0.2, y + 0.2)

    # SWITCHES
    # One diffusion a bit across the axis, with its even strips (bank_a) rising to the
    # tp side's bus and its odd strips (bank_b) falling to the tn side's.
    cell = layout.create_cell("acavco_bank")
    box, _ = painter(layout, cell)
    array = functools.partial(cut_array, box)
    cell.insert(db.DCellInstArray(side.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(side.cell_index(), db.DTrans(0, True, 0, 0)))
    top = WIDTH / 2
    for k in range(4):
        left, right = start[k], start[k] + lengths[k]
        box("diff", left, -top, right, top)
        box("nsdm", left - 0.125, -top - 0.125, right + 0.125, top + 0.125)
        for g in range(FINGERS[k]):
            x = left + STRIP + g * PITCH
            box("poly", x, -top - 0.13, x + GATE, top + 0.13)
        for j in range(FINGERS[k] + 1):
            x = left + STRIP / 2 + j * PITCH
            array("licon", x - 0.085, -top + 0.12, x + 0.085, top - 0.12, CUT, CUT)
            box("li1", x - 0.085, -top + 0.04, x + 0.085, top - 0.04)
            cuts = array("mcon", x - 0.085, -top + 0.13, x + 0.085, top - 0.13, CUT, 0.19)
            if j % 2 == 0:
                box("met1", x - 0.115, min(c.bottom for c in cuts) - 0.06, x + 0.115, BUS[1])
            else:
                box("met1", x - 0.115, -BUS[1], x + 0.115, max(c.top for c in cuts) + 0.06)

        # gate bars at both ends, joined in li1 west of the diffusion
        for sign in (1, -1):
            box("poly", left + STRIP, sign * (top + 0.13), right - STRIP, sign * (top + 0.52))
            box("npc", left + STRIP, sign * (top + 0.13), right - STRIP, sign * (top + 0.52))
            low, high = sorted((sign * (top + 0.25), sign * (top + 0.42)))
            array("licon", left + STRIP + 0.1, low, right - STRIP - 0.1, high, CUT, CUT)
            box("li1", left - 0.53, sign * (top + 0.17), right - STRIP, sign * (top + 0.5))
        box("li1", left - 0.53, -top - 0.5, left - 0.2, top + 0.5)
        y = SWITCH_Y[k]
        box("mcon", left - 0.45, y - 0.085, left - 0.28, y + 0.085)
        box("met1", left - 0.55, y - 0.2, left - 0.18, y + 0.2)
        box("via1", left - 0.44, y - 0.075, left - 0.29, y + 0.075)
        box("met2", EDGE, y - 0.15, left - 0.18, y + 0.15)

    # SUBSTRATE TAPS
    # A stripe before every switch and one after the last. Only the last is strapped to
    # vss in metal, through the pair's ring.
    stripes = [s - LINK + 0.3 for s in start] + [start[-1] + lengths[-1] + 0.3]
    for x in stripes:
        box("tap", x, -top, x + 0.29, top)
        box("psdm", x - 0.125, -top - 0.125, x + 0.415, top + 0.125)
        array("licon", x + 0.06, -top + 0.12, x + 0.23, top - 0.12, CUT, CUT)
        box("li1", x + 0.06, -top, x + 0.23, top)
    east = stripes[-1]
    array("mcon", east + 0.06, -top + 0.13, east + 0.23, top - 0.13, CUT, 0.19)
    box("met1", east + 0.03, -top + 0.07, east + 0.26, top - 0.07)

    buses = [(start[k] + lengths[k] / 2, sum(BUS) / 2) for k in range(4)]
    return cell, buses, list(zip(HOLD_X, SWITCH_Y)), EDGE, LANDING[0], east + 0.26


# CORE

def draw(layout):
    cell = layout.create_cell("acavco_core")
    box, _ = painter(layout, cell)

    def label(name, text, x, y):
        cell.shapes(layout.layer(*LAYERS[name])).insert(db.DText(text, snap(x), snap(y)))

    def vias(name, x1, y1, x2, y2, size, space):
        x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
        for x in cuts(x1, x2, size, space, 0.06):
            for y in cuts(y1, y2, size, space, 0.06):
                box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    pair, pair_rail, ring = draw_pair(layout)
    side, (side_left, inner, side_right, outer), (rail_top, rail_bottom) = draw_varactor_side(layout)
    mirror = draw_mirror(layout)

    # PLACEMENT
    # The varactor arrays are mirror images about the pair's horizontal axis, tp above
    # and tn below, and the mirror sits east with its tail port on that axis. The bank
    # sits west with its switches on the axis, since the pair already fills the axis
    # between the arrays.
    shift = ring[1] + ARRAY_SPACE - inner
    tank = (inner + shift, rail_top + shift)
    bank, buses, lines, edge, landing, bank_tap = draw_bank(layout, tank)
    cell.insert(db.DCellInstArray(pair.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(side.cell_index(), db.DTrans(0, False, 0, shift)))
    cell.insert(db.DCellInstArray(side.cell_index(), db.DTrans(0, True, 0, -shift)))
    cell.insert(db.DCellInstArray(mirror.cell_index(), db.DTrans(MIRROR_X, -MIRROR_TAIL_Y)))
    cell.insert(db.DCellInstArray(bank.cell_index(), db.DTrans(BANK_X, 0)))

    # TANK
    # Straps join each pair rail to its varactor rail. They stay under 3 um wide so
    # that the wide-metal spacing does not apply next to the varactor's vtune comb.
    for sign in (1, -1):
        for k in range(11):
            x = -15.5 + 2.9 * k + 0.1
            box("met2", x, sign * (pair_rail - 0.1), x + 2.4, sign * (tank[0] + 0.1))

    # bank top plates, from their landings along the varactor rails' height
    for sign in (1, -1):
        box("met2", BANK_X + landing, sign * tank[0], side_left, sign * tank[1])

    # VTUNE
    # The two arrays' vtune rails are joined in met3 at both ends, because their
    # differential gate current flows through this join.
    top, low = outer + shift, rail_bottom + shift
    for a in (side_left, side_right - 3.0):
        box("met3", a, -top, a + 3.0, top)
        for sign in (1, -1):
            vias("via2", a, sign * low, a + 3.0, sign * top, 0.2, 0.2)

    # TAIL FILTER
    # Eight strips stacked symmetrically about the pair's axis, west heads on the pair's
    # tail and east heads on the mirror's drain bars.
    pitch, length, middle = 6.21, 2.3, 21.7
    reach = 3.5 * pitch + 5.73 / 2
    for k in range(8):
        y = (k - 3.5) * pitch
        poly_resistor(box, middle, y, 5.73, length, True, "+-")
        vias("via1", 18.6, y - 2.7, 20.4, y + 2.7, 0.15, 0.17)
        vias("via1", 23.0, y - 2.7, 24.8, y + 2.7, 0.15, 0.17)
    end = length / 2 + 2.08
    box("rpm", middle - end - 0.2, -reach - 0.2, middle + end + 0.2, reach + 0.2)
    box("psdm", middle - end - 0.11, -reach - 0.11, middle + end + 0.11, reach + 0.11)
    box("met2", 18.6, -reach + 0.1, 20.4, reach - 0.1)
    box("met2", 23.0, -reach + 0.1, 24.8, reach - 0.1)
    box("met2", 17.0, -0.75, 20.4, 0.75)
    box("met2", 23.0, -0.75, MIRROR_X + 0.5, 0.75)

    # Four 40 um MIM units east of the mirror, top plates on the drain, on two vss plates
    # that join the mirror's. The drain rises between the plates, on the axis.
    for x0 in (137.0, 178.5):
        for y0 in (2.2, -42.2):
            box("capm", x0, y0, x0 + 40.0, y0 + 40.0)
            box("met4", x0 + 0.2, y0 + 0.2, x0 + 39.8, y0 + 39.8)
            vias("via3", x0 + 0.4, y0 + 0.4, x0 + 39.6, y0 + 39.6, 0.2, 1.8)
    for sign in (1, -1):
        box("met3", 136.5, sign * 1.7, 219.0, sign * 42.7)
    box("met3", 128.0, 30.0, 136.6, 42.7)
    box("met3", 128.0, -42.7, 136.6, -1.7)
    box("met3", 137.5, -0.5, 139.0, 0.5)
    vias("via2", 137.5, -0.5, 139.0, 0.5, 0.2, 0.2)
    vias("via3", 137.5, -0.5, 139.0, 0.5, 0.2, 0.2)
    box("met4", 137.2, -3.0, 218.8, 3.0)

    # VSS
    # Rings of the pair and both varactor arrays, joined at the corners of the gap, the
    # bank's last tap joined to the pair's ring, then down the east edge to the mirror's
    # vss line.
    ring_outer = side_right - 0.125
    ring_inner = ring_outer - 0.41
    vss_line = -(MIRROR_TAIL_Y - 0.4), -(MIRROR_TAIL_Y - 1.1)
    for sign in (1, -1):
        for level in (1, -1):
            box("met1", sign * ring_inner, level * ring[0], sign * ring_outer, level * (tank[0] + 0.3))
    box("met1", BANK_X + bank_tap - 0.23, -0.3, -16.95, 0.3)
    box("met1", ring_inner, vss_line[0], ring_outer, -tank[0] - 1.0)
    box("met2", ring_inner - 0.3, vss_line[0], MIRROR_X + 2.5, vss_line[1])
    vias("via1", ring_inner, vss_line[0], ring_outer, vss_line[1], 0.15, 0.17)

    # PORTS
    label("met2_label", "tp", 0, tank[0] + 0.8)
    label("met2_label", "tn", 0, -tank[0] - 0.8)
    label("met2_label", "vtune", 0, (outer + rail_bottom) / 2 + shift)
    label("met1_label", "vss", 0, sum(ring) / 2)
    # the mirror's pins, brought past the filter's MIM to the east edge
    east = 219.0
    pins = (("nbias", 46.4), ("ibias", 47.4), ("byp", 49.6), ("bypb", 50.3), ("win", 51.0), ("vdd", 51.7), ("on", 4.0))
    for name, y in pins:
        box("met2", MIRROR_X + 123.0, y - MIRROR_TAIL_Y - 0.2, east, y - MIRROR_TAIL_Y + 0.2)
        label("met2_label", name, east - 0.5, y - MIRROR_TAIL_Y)
    for k, (x, y) in enumerate(buses):
        label("met2_label", f"bank_a{k}", BANK_X + x, y)
        label("met2_label", f"bank_b{k}", BANK_X + x, -y)
    for k, (hold_x, switch_y) in enumerate(lines):
        label("met2_label", f"sw{k}", BANK_X + edge + 0.1, switch_y)
        label("met3_label", f"hold{k}", BANK_X + hold_x, 0)
    return cell


if __name__ == "__main__":
    layout = db.Layout()
    layout.dbu = 0.001
    draw(layout)
    layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/acavco_core.gds")
