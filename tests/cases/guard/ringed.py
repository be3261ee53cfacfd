import sys

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)

# Lengths in um; the test sets the one it moves.
DEFAULTS = {
    "top": "guard_case",
    "width": 3.0,               # outer width of both rings
    "pring_left": 0.25,
    "pring_right": 0.25,
    "pring_top": 0.25,          # inner side of the p+ ring
    "pring_reach": 1.5,         # tie contact top to ring top
    "pring_gap": 0.0,           # slot cut through the inner side
    "pring_tie": "rail",        # rail, island (Metal1 not joined to VSS) or none
    "nring_left": 0.25,
    "nring_right": 0.25,
    "nring_bottom": 0.25,       # inner side of the n+ ring
    "nring_reach": 1.5,         # tie contact bottom to ring bottom
    "nring_gap": 0.0,
    "nring_tie": "rail",
    "ties": "row",              # row of kit contacts, or one bar across the rail side
    "bar_inset": 0.0,           # bar start right of the rings' left outer side
    "nmos_across": 0,           # NMOS strip across the ring's inner side, channel half out
    "pmos_across": 0,
    "stray_nmos": 0,            # an NMOS outside every ring, right of the cell
    "bare_ring": 0,             # a second p+ ring with no tie, right of the cell
    "np_left": 0.0,             # n+ Activ left of the PMOS at this gap, 0 for none
    "np_right": 0.0,
    "label_layer": 25,          # 25 text, 2 pin, 0 no rail labels
}

RAIL_SIDE = 300     # ring side under a rail (nm)
CONT_SIZE = 160
CONT_PITCH = 340
CONT_INSET = 70


def nm(value):
    return int(round(float(value) * 1000))


def parse(arguments):
    if not arguments or "=" in arguments[0]:
        sys.exit("usage: ringed.py OUT.gds [name=value ...]")
    values = dict(DEFAULTS)
    for word in arguments[1:]:
        name, _, value = word.partition("=")
        if name not in DEFAULTS:
            sys.exit("ringed.py: unknown parameter " + name)
        values[name] = value
    return arguments[0], values


class Case:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def region(self, layer):
        index = self.layout.layer(*layer)
        return db.Region(self.cell.begin_shapes_rec(index))

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def shapes(self, layer, region):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(region)

    def text(self, layer, name, x, y):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Text(name, db.Trans(x, y)))


def ring(left, bottom, right, top, sides, gap, gap_side):
    """Rectangular ring; sides = (left, bottom, right, top) widths in nm."""
    outer = db.Region(db.Box(left, bottom, right, top))
    hole = db.Box(left + sides[0], bottom + sides[1], right - sides[2], top - sides[3])
    result = outer - db.Region(hole)
    if gap > 0:
        middle = (left + right) // 2
        if gap_side == "top":
            slot = db.Box(middle, hole.top, middle + gap, top)
        else:
            slot = db.Box(middle, bottom, middle + gap, hole.bottom)
        result -= db.Region(slot)
    return result, hole


def ties(style, left, right, bottom, inset):
    """Tie contacts along a rail side whose lower contact edge is at bottom."""
    result = db.Region()
    if style == "bar":
        # With no inset the bar is flush with both outer sides, and every ring
        # point has its nearest tie point straight below or above it. With an
        # inset the farthest ring point is the ring's far outer corner on the
        # left, at (inset, reach) from the bar's nearest corner.
        result.insert(db.Box(left + inset, bottom, right, bottom + CONT_SIZE))
        return result
    x = left + CONT_INSET
    while x + CONT_SIZE <= right - CONT_INSET:
        result.insert(db.Box(x, bottom, x + CONT_SIZE, bottom + CONT_SIZE))
        x += CONT_PITCH
    return result


def rail(case, values, name, side_bottom, width, tie, below):
    """Metal1 over the ring side at side_bottom, or beside it with an island over the contacts."""
    label = int(values["label_layer"])
    rail_box = db.Box(0, side_bottom, width, side_bottom + RAIL_SIDE)
    if tie == "island":
        case.box(METAL1, 0, side_bottom, width, side_bottom + RAIL_SIDE)
        shift = -700 if below else 700
        rail_box = db.Box(0, side_bottom + shift, width, side_bottom + shift + RAIL_SIDE)
    case.box(METAL1, rail_box.left, rail_box.bottom, rail_box.right, rail_box.top)
    if label == 2:
        case.box(METAL1_PIN, rail_box.left, rail_box.bottom, rail_box.right, rail_box.top)
    if label:
        center = rail_box.center()
        case.text(METAL1_PIN if label == 2 else METAL1_TEXT, name, center.x, center.y)


def transistor(case, left, right, bottom, top, gate_x):
    """Horizontal Activ strip crossed by a vertical GatPoly stub; returns the strip."""
    strip = db.Box(left, bottom, right, top)
    case.box(ACTIV, strip.left, strip.bottom, strip.right, strip.top)
    case.box(GATPOLY, gate_x - 65, bottom - 180, gate_x + 65, top + 180)
    return strip


def build(values):
    case = Case(values["top"])
    width = nm(values["width"])

    # P+ RING AND NMOS
    pring_height = CONT_INSET + CONT_SIZE + nm(values["pring_reach"])
    sides = (nm(values["pring_left"]), RAIL_SIDE, nm(values["pring_right"]), nm(values["pring_top"]))
    activ, hole = ring(0, 0, width, pring_height, sides, nm(values["pring_gap"]), "top")
    case.shapes(ACTIV, activ)
    # The strip crosses the inner side whole, so that the gate stub stays in
    # the cut and does not narrow the rest of the ring.
    middle = 900
    if int(values["nmos_across"]):
        middle = (hole.top + pring_height) // 2
    nmos = transistor(case, 1000, 2000, middle - 200, middle + 200, 1500)
    psd = db.Region(db.Box(-30, -30, width + 30, pring_height + 30))
    psd -= db.Region(hole.enlarged(-30, -30))
    psd -= db.Region(nmos)
    case.shapes(PSD, psd)
    if values["pring_tie"] != "none":
        case.shapes(CONT, ties(values["ties"], 0, width, CONT_INSET, nm(values["bar_inset"])))
    rail(case, values, "VSS", 0, width, values["pring_tie"], True)

    if int(values["stray_nmos"]):
        transistor(case, width + 2000, width + 3000, 700, 1100, width + 2500)
    if int(values["bare_ring"]):
        left = width + 400
        bare, bare_hole = ring(left, 0, left + 1000, 1000, (250, 250, 250, 250), 0, "top")
        case.shapes(ACTIV, bare)
        bare_psd = db.Region(db.Box(left - 30, -30, left + 1030, 1030))
        case.shapes(PSD, bare_psd - db.Region(bare_hole.enlarged(-30, -30)))

    # N+ RING AND PMOS IN NWELL
    nring_bottom = pring_height + 1000
    nring_height = CONT_INSET + CONT_SIZE + nm(values["nring_reach"])
    nring_top = nring_bottom + nring_height
    sides = (nm(values["nring_left"]), nm(values["nring_bottom"]), nm(values["nring_right"]), RAIL_SIDE)
    activ, hole = ring(0, nring_bottom, width, nring_top, sides, nm(values["nring_gap"]), "bottom")
    case.shapes(ACTIV, activ)
    middle = (hole.bottom + hole.top) // 2
    if int(values["pmos_across"]):
        middle = (nring_bottom + hole.bottom) // 2
    pmos = transistor(case, 600, 2400, middle - 200, middle + 200, 1500)
    case.box(PSD, pmos.left - 30, pmos.bottom - 300, pmos.right + 30, pmos.top + 300)
    if values["nring_tie"] != "none":
        case.shapes(CONT, ties(values["ties"], 0, width, nring_top - CONT_INSET - CONT_SIZE,
                               nm(values["bar_inset"])))
    rail(case, values, "VDD", nring_top - RAIL_SIDE, width, values["nring_tie"], False)

    # n+ Activ islands beside the PMOS, outside the NWell
    islands = []
    if nm(values["np_left"]) > 0:
        right = pmos.left - nm(values["np_left"])
        islands.append(db.Box(right - 300, middle - 150, right, middle + 150))
    if nm(values["np_right"]) > 0:
        left = pmos.right + nm(values["np_right"])
        islands.append(db.Box(left, middle - 150, left + 300, middle + 150))
    for island in islands:
        case.box(ACTIV, island.left, island.bottom, island.right, island.top)

    case.box(NWELL, -240, nring_bottom - 240, width + 240, nring_top + 240)
    return case


def main():
    output, values = parse(sys.argv[1:])
    case = build(values)
    case.layout.write(output)


if __name__ == "__main__":
    main()
