import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

HEIGHT = 3780
WIDTH = 1440


def row_cell(width=WIDTH, rail=220, nmos_left=300, nmos_top=1300, nwell_left=-240,
             psd_right=70, metal1_left=400, split_rail=False, nwell=True):
    shapes = {key: [] for key in (ACTIV, CONT, METAL1, METAL1_PIN, PSD, NWELL, BOUNDARY)}
    shapes[BOUNDARY].append((0, 0, width, HEIGHT))

    # rails
    if split_rail:
        shapes[METAL1] += [(0, -rail, 600, rail), (700, -rail, width, rail)]
    else:
        shapes[METAL1].append((0, -rail, width, rail))
    shapes[METAL1].append((0, HEIGHT - rail, width, HEIGHT + rail))
    shapes[METAL1_PIN] += [(0, -rail, width, rail), (0, HEIGHT - rail, width, HEIGHT + rail)]

    # taps and their contacts
    shapes[ACTIV] += [(0, -150, width, 150), (0, HEIGHT - 150, width, HEIGHT + 150)]
    for x in range(240, width, 480):
        for y in (0, HEIGHT):
            shapes[CONT].append((x - 80, y - 80, x + 80, y + 80))

    # implants and well
    shapes[PSD] += [(-70, -180, width + psd_right, 180), (-70, 1760, width + psd_right, 3600)]
    if nwell:
        shapes[NWELL].append((nwell_left, 1750, width + 240, 4170))

    # devices
    shapes[ACTIV] += [(nmos_left, 600, width - 300, nmos_top), (300, 2100, width - 300, 3200)]
    shapes[METAL1].append((metal1_left, 1400, 800, 1800))
    return shapes


def tap_stub():
    shapes = row_cell()
    shapes[ACTIV].append((100, -150, 260, 1000))
    return shapes


CELLS = {
    "row_base": row_cell(),
    "row_offgrid": row_cell(nmos_left=192, nmos_top=1302, nwell_left=-243, psd_right=73, metal1_left=402),
    "row_stub": tap_stub(),
    "row_norail": row_cell(split_rail=True),
    "row_narrow": row_cell(rail=200),
    "row_nowell": row_cell(nwell=False),
    "row_wide": row_cell(),
    "row_tall": row_cell(),
    "row_nosite": row_cell(),
}

# LEF SIZE and SITE where they differ from the drawn cell
LEF = {
    "row_wide": ("1.92 BY 3.78", "CoreSite"),
    "row_tall": ("1.44 BY 7.56", "CoreSite"),
    "row_nosite": ("1.44 BY 3.78", None),
}


def write_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in CELLS.items():
        cell = layout.create_cell(name)
        for (layer, datatype), boxes in shapes.items():
            index = layout.layer(layer, datatype)
            for box in boxes:
                cell.shapes(index).insert(db.Box(*box))
    layout.write(path)


def write_lef(path):
    lines = ["VERSION 5.7 ;", "", "SITE CoreSite", "  CLASS CORE ;", "  SIZE 0.48 BY 3.78 ;",
             "END CoreSite", ""]
    for name in CELLS:
        size, site = LEF.get(name, ("1.44 BY 3.78", "CoreSite"))
        lines += [f"MACRO {name}", "  CLASS CORE ;", f"  SIZE {size} ;"]
        if site:
            lines.append(f"  SITE {site} ;")
        lines += [f"END {name}", ""]
    lines.append("END LIBRARY")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")


if __name__ == "__main__":
    folder = sys.argv[1]
    write_gds(os.path.join(folder, "cases.gds"))
    write_lef(os.path.join(folder, "cases.lef"))
