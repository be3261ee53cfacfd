import sys

import klayout.db as db

# GDS LAYERS
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)

DEFAULTS = {
    "top": "nodes_case",
    "mirror": 0,            # 1 mirrors every x, which reverses the order of m4's two drains
    "flip": 0,              # 1 mirrors every y, which puts each PMOS drain below its NMOS drain
    "join": "metal1",       # how m4's two drains meet: metal1, poly, diffusion or none
    "drop": "",             # node whose labels are left out
    "shift": "",            # um past the right edge of m1's pad for its label, "" for the middle
    "twin": 0,              # a second m1 label on m2's pad
    "second": 0,            # a second m3 label on the lower end of its Metal2 path
    "bare": "",             # node whose drain contact is left out
    "tapped": 0,            # m2 contacts a tap strip instead of its drain
    "short": 0,             # Metal1 from m1's pad to m2's
    "pmos": 0,              # 1 adds a PMOS drain under pSD to m1 and to m2
    "clear": "",            # um from m2's drain to a pSD box on its right, negative to overlap
}

# Every drain below is 0.4 x 0.5 um. The edge-to-edge distances between them:
#   m1 to m2       3.000 (side by side)
#   m1 to m3       5.000 (corner to corner, 3 across and 4 up)
#   m1 to m4       2.000 (to m4's left drain; its right drain is 3.162 away)
#   m2 to m3       4.000
#   m2 to m4       1.000 (to m4's right drain; its left drain is 3.606 away)
#   m3 to m4       5.500
DRAINS = {
    "m1": [(0, 0, "right")],
    "m2": [(4000, 0, "left")],
    "m3": [(4000, 4500, "left")],
    "m4": [(0, -2500, "right"), (4000, -1500, "left")],
}

# The PMOS drains of pmos=1 sit above the NMOS ones, m1's 1.5 um and m2's
# 2.5 um higher, so that m1 and m2 are apart by
#   n to n         3.000
#   n to p         3.905 (3 across and 2.5 up)
#   p to n         3.354 (3 across and 1.5 down)
#   p to p         3.041 (3 across and 0.5 up)
# and the other pairs with a PMOS drain by
#   m1 p to m3     3.606 (3 across and 2 up)
#   m1 p to m4     4.000 (to m4's left drain; its right drain is 4.243 away)
#   m2 p to m3     1.000
#   m2 p to m4     4.000 (to m4's right drain; its left drain is 5.831 away)
PMOS_DRAINS = {
    "m1": (0, 2000, "right"),
    "m2": (4000, 3000, "left"),
}


def nm(value):
    return int(round(float(value) * 1000))


def parse(arguments):
    if not arguments or "=" in arguments[0]:
        sys.exit("usage: pairs.py OUT.gds [name=value ...]")
    values = dict(DEFAULTS)
    for word in arguments[1:]:
        name, _, value = word.partition("=")
        if name not in DEFAULTS:
            sys.exit("pairs.py: unknown parameter " + name)
        values[name] = value
    return arguments[0], values


class Case:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def text(self, name, x, y):
        index = self.layout.layer(*METAL1_TEXT)
        self.cell.shapes(index).insert(db.Text(name, db.Trans(x, y)))

    def contact(self, x, y):
        """Cont at (x, y) with a Metal1 pad over it; returns the pad."""
        self.box(CONT, x - 80, y - 80, x + 80, y + 80)
        pad = db.Box(x - 150, y - 150, x + 150, y + 150)
        self.box(METAL1, pad.left, pad.bottom, pad.right, pad.top)
        return pad


def device(case, left, bottom, side):
    """Activ 1.0 x 0.5 um crossed by a gate 0.2 um wide; returns the drain on the given side."""
    case.box(ACTIV, left, bottom, left + 1000, bottom + 500)
    case.box(GATPOLY, left + 400, bottom - 200, left + 600, bottom + 700)
    if side == "left":
        return db.Box(left, bottom, left + 400, bottom + 500)
    return db.Box(left + 600, bottom, left + 1000, bottom + 500)


def build(values):
    case = Case(values["top"])
    labels = []

    # DEVICES
    drains = {}
    for name, places in DRAINS.items():
        drains[name] = [device(case, left, bottom, side) for left, bottom, side in places]

    # DRAIN CONTACTS
    pads = {}
    for name in ("m1", "m2", "m3"):
        centre = drains[name][0].center()
        if name == values["bare"]:
            pads[name] = db.Box(centre.x - 150, centre.y - 150, centre.x + 150, centre.y + 150)
            case.box(METAL1, pads[name].left, pads[name].bottom, pads[name].right, pads[name].top)
        elif name == "m2" and int(values["tapped"]):
            case.box(ACTIV, 5600, 0, 6000, 500)
            case.box(METAL1, centre.x - 150, centre.y - 150, 5800, centre.y + 150)
            case.contact(5800, centre.y)
            pads[name] = db.Box(centre.x - 150, centre.y - 150, centre.x + 150, centre.y + 150)
        else:
            pads[name] = case.contact(centre.x, centre.y)
    labels.append(("m1", pads["m1"].center()))
    labels.append(("m2", pads["m2"].center()))

    # PMOS DRAINS
    # Each under a pSD box 0.3 um wider than its Activ on every side, and
    # joined by Metal1 straight down to the node's NMOS drain pad.
    if int(values["pmos"]):
        for name, (left, bottom, side) in PMOS_DRAINS.items():
            case.box(PSD, left - 300, bottom - 300, left + 1300, bottom + 800)
            drain = device(case, left, bottom, side)
            pad = case.contact(drain.center().x, drain.center().y)
            below = pads[name].center()
            case.box(METAL1, below.x - 100, below.y, below.x + 100, pad.center().y)

    # PSD BESIDE M2
    if values["clear"] != "":
        right = drains["m2"][0].right + nm(values["clear"])
        case.box(PSD, right, -300, 5300, 800)

    if values["shift"] != "":
        labels[0] = ("m1", db.Point(pads["m1"].right + nm(values["shift"]), pads["m1"].center().y))
    if int(values["twin"]):
        labels.append(("m1", pads["m2"].center()))
    if int(values["short"]):
        case.box(METAL1, pads["m1"].left, pads["m1"].bottom, pads["m2"].right, pads["m1"].top)

    # M3 THROUGH METAL2
    # The labelled pad sits 2 um above the drain's own pad and reaches it
    # only through Via1, Metal2 and Via1.
    lower = pads["m3"]
    upper = lower.moved(0, 2000)
    case.box(METAL1, upper.left, upper.bottom, upper.right, upper.top)
    for pad in (lower, upper):
        centre = pad.center()
        case.box(VIA1, centre.x - 95, centre.y - 95, centre.x + 95, centre.y + 95)
    case.box(METAL2, lower.left, lower.bottom, upper.right, upper.top)
    labels.append(("m3", upper.center()))
    if int(values["second"]):
        labels.append(("m3", lower.center()))

    # M4 ACROSS TWO DRAINS
    left, right = drains["m4"]
    # In the left drain's top left and bottom right corners, so that the two
    # pads stay 40 nm apart and meet only through the drain.
    label_contact = db.Point(left.left + 100, left.top - 80)
    case.contact(label_contact.x, label_contact.y)
    labels.append(("m4", label_contact))
    right_pad = case.contact(right.center().x, right.center().y)
    if values["join"] == "diffusion":
        start = db.Point(left.right - 100, left.bottom + 80)
        case.contact(start.x, start.y)
    else:
        start = label_contact
    # down from the left drain, across below it, up to the right drain's pad
    route_y = left.bottom - 600
    case.box(METAL1, start.x - 100, route_y - 100, start.x + 100, start.y)
    case.box(METAL1, right_pad.center().x - 100, route_y - 100, right_pad.center().x + 100,
             right_pad.center().y)
    if values["join"] == "poly":
        case.box(GATPOLY, start.x - 100, route_y - 100, right_pad.center().x + 100, route_y + 100)
        for x in (start.x, right_pad.center().x):
            case.box(CONT, x - 80, route_y - 80, x + 80, route_y + 80)
    elif values["join"] in ("metal1", "diffusion"):
        case.box(METAL1, start.x - 100, route_y - 100, right_pad.center().x + 100, route_y + 100)
    elif values["join"] != "none":
        sys.exit("pairs.py: join is metal1, poly, diffusion or none")

    # TAP
    # A contacted strip without a gate, on the VSS net, at the bottom
    case.box(ACTIV, -1000, -4400, 6000, -4000)
    for x in range(-800, 6000, 400):
        case.box(CONT, x - 80, -4280, x + 80, -4120)
    case.box(METAL1, -1000, -4400, 6000, -4000)
    labels.append(("VSS", db.Point(0, -4200)))

    for name, point in labels:
        if name != values["drop"]:
            case.text(name, point.x, point.y)
    if int(values["mirror"]):
        case.cell.transform(db.Trans.M90)
    if int(values["flip"]):
        case.cell.transform(db.Trans.M0)
    return case


def main():
    output, values = parse(sys.argv[1:])
    case = build(values)
    case.layout.write(output)


if __name__ == "__main__":
    main()
