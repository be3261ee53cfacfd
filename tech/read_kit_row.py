import argparse
import math
import os
import re
import sys
import tempfile

import klayout.db as db

KIT = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
GRID = 5  # nm

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
BOUNDARY = (189, 4)

FAR = 10 ** 7  # dbu, reaches past any cell


class KitError(Exception):
    pass


# ARGUMENTS

def environment_path(name, *parts):
    root = os.environ.get(name)
    if not root:
        return None
    return os.path.join(root, *parts)


def parse_arguments():
    parser = argparse.ArgumentParser(prog="tech/read_kit_row.py")
    parser.add_argument("--gds")
    parser.add_argument("--lef", action="append")
    parser.add_argument("--celllist")
    parser.add_argument("--cells")
    parser.add_argument("--tracks")
    parser.add_argument("--out", default=os.path.join("tech", "row.tcl"))
    arguments = parser.parse_args()

    defaults = {
        "gds": ("PDK_ROOT", KIT, "gds", "sg13g2_stdcell.gds"),
        "celllist": ("PDK_ROOT", KIT, "doc", "sg13g2_stdcell.celllist"),
        "tracks": ("FLOW_HOME", "platforms", "ihp-sg13g2", "make_tracks.tcl"),
    }
    for key, (variable, *parts) in defaults.items():
        if getattr(arguments, key) is None:
            path = environment_path(variable, *parts)
            if path is None:
                raise KitError(f"{variable} is not set and no --{key} was given")
            setattr(arguments, key, path)
    if arguments.lef is None:
        if not os.environ.get("PDK_ROOT"):
            raise KitError("PDK_ROOT is not set and no --lef was given")
        arguments.lef = [environment_path("PDK_ROOT", KIT, "lef", name)
                         for name in ("sg13g2_stdcell.lef", "sg13g2_tech.lef")]
    return arguments


def shown(path):
    # Paths under the kit or the flow are written through their variable, so
    # the committed file does not depend on where they are installed.
    full = os.path.abspath(path)
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        root = os.environ.get(variable)
        if root and full.startswith(os.path.abspath(root) + os.sep):
            return "$" + variable + full[len(os.path.abspath(root)):]
    return path


def read_text(path, kind):
    try:
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read()
    except OSError as error:
        raise KitError(f"cannot read {kind} {path}: {error.strerror}")


# CELL LIST

def read_cell_list(path):
    names = []
    for line in read_text(path, "cell list").splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            names.append(line.split()[0])
    if not names:
        raise KitError(f"cell list {path} names no cell")
    return names


# LEF

def to_nm(text, path):
    try:
        return round(float(text) * 1000)
    except ValueError:
        raise KitError(f"LEF {path}: {text!r} is not a number")


def read_lef(paths):
    sites = {}
    macros = {}
    metal1_pitch = None
    for path in paths:
        text = re.sub(r'"[^"]*"', '""', re.sub(r"#[^\n]*", "", read_text(path, "LEF")))
        tokens = text.split()
        index = 0
        while index < len(tokens):
            token = tokens[index]
            if token == "PROPERTYDEFINITIONS":
                while index + 1 < len(tokens) and tokens[index:index + 2] != ["END", token]:
                    index += 1
                index += 2
                continue
            if token in ("SITE", "MACRO") and index + 1 < len(tokens):
                name = tokens[index + 1]
                end = index + 2
                while end + 1 < len(tokens) and not (tokens[end] == "END" and tokens[end + 1] == name):
                    end += 1
                if end + 1 >= len(tokens):
                    raise KitError(f"LEF {path}: {token} {name} has no END")
                body = tokens[index + 2:end]
                record = {"size": None, "site": None}
                for position, word in enumerate(body):
                    if word == "SIZE" and position + 3 < len(body) and body[position + 2] == "BY":
                        record["size"] = (to_nm(body[position + 1], path), to_nm(body[position + 3], path))
                    elif word == "SITE" and token == "MACRO" and position + 1 < len(body):
                        record["site"] = body[position + 1]
                (sites if token == "SITE" else macros)[name] = record
                index = end + 2
                continue
            if token == "LAYER" and index + 1 < len(tokens) and tokens[index + 1] == "Metal1":
                end = index + 2
                while end + 1 < len(tokens) and not (tokens[end] == "END" and tokens[end + 1] == "Metal1"):
                    if tokens[end] == "PITCH" and metal1_pitch is None:
                        metal1_pitch = to_nm(tokens[end + 1], path)
                    end += 1
                index = end + 2
                continue
            index += 1
    return sites, macros, metal1_pitch


# TRACKS

def read_tracks(path):
    for line in read_text(path, "track file").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0] == "make_tracks" and words[1] == "Metal1":
            options = dict(zip(words[2::2], words[3::2]))
            if "-x_pitch" in options and "-x_offset" in options:
                try:
                    return (round(float(options["-x_pitch"]) * 1000),
                            round(float(options["-x_offset"]) * 1000))
                except ValueError:
                    break
    raise KitError(f"track file {path} has no make_tracks Metal1 with -x_pitch and -x_offset")


# GDS

def read_gds(path):
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise KitError(f"cannot read GDS {path}: {error.strerror}")
    if header != b"\x00\x06\x00\x02":
        raise KitError(f"GDS {path} is not a GDSII stream file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise KitError(f"cannot read GDS {path}: {str(error).splitlines()[0]}")
    return layout


class CellShapes:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.scale = layout.dbu * 1000  # nm per dbu

    def region(self, *keys):
        region = db.Region()
        for key in keys:
            index = self.layout.find_layer(*key)
            if index is not None:
                region.insert(self.cell.begin_shapes_rec(index))
        return region.merged()


def covered_strip(region, left, right, y, reach):
    """The y span of the strip of region that covers the whole line from
    left to right at y, or None when the line is not covered."""
    line = db.Region(db.Box(left, y - 1, right, y + 1))
    if not (line - region).is_empty():
        return None
    free = db.Region(db.Box(left, y - reach, right, y + reach)) - region
    bottom = y - reach
    top = y + reach
    for polygon in free.each():
        box = polygon.bbox()
        if box.bottom >= y:
            top = min(top, box.bottom)
        else:
            bottom = max(bottom, box.top)
    return bottom, top


def band(strip):
    return db.Region(db.Box(-FAR, strip[0], FAR, strip[1]))


# MEASUREMENT

def measure(name, shapes, size):
    boundary = shapes.region(BOUNDARY)
    if boundary.count() != 1 or not boundary[0].is_box():
        raise KitError(f"{name}: prBoundary is not one rectangle")
    box = boundary.bbox()
    scale = shapes.scale
    width = round(box.width() * scale)
    height = round(box.height() * scale)
    if (width, height) != size:
        raise KitError(f"{name}: prBoundary {width / 1000:g} x {height / 1000:g} um "
                       f"differs from LEF SIZE {size[0] / 1000:g} BY {size[1] / 1000:g}")
    left, right, bottom, top = box.left, box.right, box.bottom, box.top
    reach = box.height() // 2

    # rails and taps
    metal1 = shapes.region(METAL1)
    activ = shapes.region(ACTIV)
    rails = {}
    taps = {}
    for side, y in (("bottom", bottom), ("top", top)):
        rail = covered_strip(metal1, left, right, y, reach)
        if rail is None:
            raise KitError(f"{name}: no Metal1 rail along its {side} side")
        rails[side] = rail
        taps[side] = covered_strip(activ, left, right, y, reach)

    result = {"rail_width": set(), "tap_height": set(), "tap_contacts": []}
    for side in ("bottom", "top"):
        rail = rails[side]
        result["rail_width"].add(round((rail[1] - rail[0]) * scale))
        tap = taps[side]
        if tap is None:
            continue
        result["tap_height"].add(round((tap[1] - tap[0]) * scale))
        centres = set()
        for polygon in shapes.region(CONT).each():
            centre = polygon.bbox().center()
            if tap[0] <= centre.y <= tap[1] and left <= centre.x <= right:
                centres.add(round((centre.x - left) * scale))
        result["tap_contacts"].append(sorted(centres))

    def side_distance(region):
        distances = [min(polygon.bbox().left - left, right - polygon.bbox().right)
                     for polygon in region.each()]
        return round(min(distances) * scale) if distances else None

    def side_reach(region):
        reaches = [max(left - polygon.bbox().left, polygon.bbox().right - right)
                   for polygon in region.each()]
        return round(max(reaches) * scale) if reaches else None

    # wells and implants
    nwell = shapes.region(NWELL)
    psd = shapes.region(PSD)
    if not nwell.is_empty():
        result["nwell_bottom"] = round((nwell.bbox().bottom - bottom) * scale)
        result["nwell_top"] = round((nwell.bbox().top - bottom) * scale)
        result["nwell_side_reach"] = side_reach(nwell)
        reaches = [left - nwell.bbox().left, nwell.bbox().right - right]
        result["nwell_side_reach_min"] = round(min(reaches) * scale)
        past = nwell - db.Region(box)
        if not past.is_empty():
            result["nwell_side_bottom"] = round((past.bbox().bottom - bottom) * scale)
    result["psd_side_overhang"] = side_reach(psd)
    core_psd = psd - band(rails["bottom"]) - band(rails["top"])
    result["psd_core_overhang"] = side_reach(core_psd)
    past = core_psd - db.Region(box)
    if not past.is_empty():
        result["psd_side_bottom"] = round((past.bbox().bottom - bottom) * scale)

    # Activ apart from the rail taps
    devices = activ
    for tap in taps.values():
        if tap is not None:
            devices = devices - band(tap)
    nplus = devices - psd
    result["activ_side_min"] = side_distance(devices)
    result["nactiv_side_min"] = side_distance(nplus)
    result["pactiv_side_min"] = side_distance(devices & psd)
    outside = nplus - nwell
    if not outside.is_empty():
        result["nactiv_top_max"] = round((outside.bbox().top - bottom) * scale)

    # Metal1 apart from the rails
    result["metal1_side_min"] = side_distance(metal1 - band(rails["bottom"]) - band(rails["top"]))
    return result


# WORST CASES

class Worst:
    """Keeps the extreme value and every cell that reaches it."""

    def __init__(self, larger):
        self.larger = larger
        self.value = None
        self.cells = []

    def offer(self, value, cell):
        if value is None:
            return
        if self.value is None or (value > self.value if self.larger else value < self.value):
            self.value = value
            self.cells = [cell]
        elif value == self.value:
            self.cells.append(cell)


def who(cells, total):
    if len(cells) == total and total > 1:
        return "every cell"
    if len(cells) <= 3:
        return ", ".join(cells)
    return f"{cells[0]}, {cells[1]} and {len(cells) - 2} more"


def on_grid(value, rounding):
    return rounding(value / GRID) * GRID


def um(value):
    text = f"{value / 1000:.3f}"
    if text.endswith("0"):
        text = text[:-1]
    return "0.00" if text == "-0.00" else text


# ROW TEMPLATE

def read_row(arguments):
    if arguments.cells is not None:
        names = [name for name in arguments.cells.split(",") if name]
        if not names:
            raise KitError("--cells names no cell")
    else:
        names = read_cell_list(arguments.celllist)
    names = sorted(set(names))

    sites, macros, metal1_pitch = read_lef(arguments.lef)
    if "CoreSite" not in sites or sites["CoreSite"]["size"] is None:
        raise KitError("no SITE CoreSite with a SIZE in " + ", ".join(arguments.lef))
    site_width, row_height = sites["CoreSite"]["size"]
    track_pitch, track_offset = read_tracks(arguments.tracks)
    layout = read_gds(arguments.gds)

    # row cells
    row_cells = []
    left_out = []
    for name in names:
        if layout.cell(name) is None:
            raise KitError(f"{name}: not in GDS {arguments.gds}")
        if name not in macros:
            raise KitError(f"{name}: no MACRO in " + ", ".join(arguments.lef))
        macro = macros[name]
        if macro["size"] is None:
            raise KitError(f"{name}: LEF MACRO has no SIZE")
        if macro["site"] != "CoreSite":
            left_out.append(f"{name} (site {macro['site'] or 'none'})")
        elif macro["size"][1] != row_height:
            left_out.append(f"{name} (height {um(macro['size'][1])})")
        else:
            row_cells.append(name)
    if not row_cells:
        raise KitError("no row cell among " + ", ".join(names))

    measured = {name: measure(name, CellShapes(layout, layout.cell(name)), macros[name]["size"])
                for name in row_cells}

    # widths every cell must share
    common = {}
    for key in ("rail_width", "tap_height"):
        values = {}
        for name in row_cells:
            for value in measured[name][key]:
                values.setdefault(value, []).append(name)
        if not values:
            raise KitError(f"no rail tap found in {who(row_cells, len(row_cells))}")
        if len(values) > 1:
            found = "; ".join(f"{um(value)} in {who(cells, len(row_cells))}"
                              for value, cells in sorted(values.items()))
            raise KitError(f"{key.replace('_', ' ')} differs between cells: {found}")
        common[key] = next(iter(values))

    # tap contact grid
    spacings = []
    firsts = []
    for name in row_cells:
        for centres in measured[name]["tap_contacts"]:
            if centres:
                firsts.append(centres[0])
            spacings += [b - a for a, b in zip(centres, centres[1:])]
    if not spacings:
        raise KitError("no two contacts found in a rail tap")
    contact_pitch = min(spacings)
    contact_offset = min(firsts)
    for name in row_cells:
        for centres in measured[name]["tap_contacts"]:
            if any((x - contact_offset) % contact_pitch for x in centres):
                raise KitError(f"{name}: tap contacts are off the {um(contact_pitch)} um grid "
                               f"from {um(contact_offset)} um")

    # worst cases
    keys = {
        "nwell_bottom_min": ("nwell_bottom", False),
        "nwell_bottom_max": ("nwell_bottom", True),
        "nwell_top": ("nwell_top", True),
        "nwell_side_reach": ("nwell_side_reach", True),
        "nwell_side_reach_min": ("nwell_side_reach_min", False),
        "nwell_side_bottom_min": ("nwell_side_bottom", False),
        "psd_side_overhang": ("psd_side_overhang", True),
        "psd_core_overhang": ("psd_core_overhang", True),
        "psd_side_bottom_min": ("psd_side_bottom", False),
        "activ_side_min": ("activ_side_min", False),
        "nactiv_side_min": ("nactiv_side_min", False),
        "pactiv_side_min": ("pactiv_side_min", False),
        "nactiv_top_max": ("nactiv_top_max", True),
        "metal1_side_min": ("metal1_side_min", False),
    }
    worst = {}
    for variable, (key, larger) in keys.items():
        worst[variable] = Worst(larger)
        for name in row_cells:
            worst[variable].offer(measured[name].get(key), name)
        if worst[variable].value is None:
            raise KitError(f"no cell gives {variable}")

    return {
        "row_cells": row_cells, "left_out": left_out,
        "site": site_width, "height": row_height, "metal1_pitch": metal1_pitch,
        "track_pitch": track_pitch, "track_offset": track_offset,
        "contact_pitch": contact_pitch, "contact_offset": contact_offset,
        "common": common, "worst": worst,
    }


def render(arguments, row):
    if arguments.cells is not None:
        sources = [arguments.gds] + arguments.lef + [arguments.tracks]
        chosen = "named with --cells"
    else:
        sources = [arguments.gds] + arguments.lef + [arguments.celllist, arguments.tracks]
        chosen = "of the cell list"
    total = len(row["row_cells"])
    worst = row["worst"]

    def exact(value):
        return um(on_grid(value, round))

    def keep_out(variable):
        # Least distances round down and reaches round up, so that an
        # off-grid kit shape never loosens a keep-out.
        entry = worst[variable]
        rounding = math.ceil if entry.larger else math.floor
        return f"{um(on_grid(entry.value, rounding)):<8};# {who(entry.cells, total)}"

    lines = [
        "# Generated by tech/read_kit_row.py from " + ", ".join(shown(path) for path in sources)
        + "; do not edit.",
        f"# Read {total} row cell{'s' if total != 1 else ''} {chosen}; left out: "
        + (", ".join(row["left_out"]) if row["left_out"] else "none") + ".",
    ]
    if total <= 8:
        lines.append("# Cells: " + " ".join(row["row_cells"]) + ".")
    tech_pitch = (f" The tech LEF's Metal1 PITCH {um(row['metal1_pitch'])} is the pitch of its horizontal tracks."
                  if row["metal1_pitch"] is not None else "")
    lines.append("# Metal1 x tracks are those of make_tracks in the ihp-sg13g2 OpenROAD platform." + tech_pitch)
    lines += [
        "namespace eval row {",
        "    # ROW",
        f"    variable height {exact(row['height'])}",
        f"    variable site {exact(row['site'])}",
        "",
        "    # RAILS AND TAPS",
        f"    variable rail_width {exact(row['common']['rail_width'])}",
        f"    variable tap_height {exact(row['common']['tap_height'])}",
        f"    variable tap_contact_pitch {exact(row['contact_pitch'])}",
        f"    variable tap_contact_offset {exact(row['contact_offset'])}",
        "",
        "    # METAL1 PIN TRACKS",
        f"    variable m1_track_pitch {exact(row['track_pitch'])}",
        f"    variable m1_track_offset {exact(row['track_offset'])}",
        "",
        "    # KEEP-OUTS OVER THE KIT CELLS",
    ]
    for variable in ("nwell_bottom_min", "nwell_bottom_max", "nwell_top", "nwell_side_reach",
                     "nwell_side_reach_min", "nwell_side_bottom_min", "psd_side_overhang", "psd_core_overhang", "psd_side_bottom_min", "activ_side_min", "nactiv_side_min", "pactiv_side_min",
                     "nactiv_top_max", "metal1_side_min"):
        lines.append(f"    variable {variable:<21} {keep_out(variable)}")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_atomic(path, text):
    folder = os.path.dirname(os.path.abspath(path))
    try:
        handle, temporary = tempfile.mkstemp(prefix=".row.", suffix=".tmp", dir=folder)
    except OSError as error:
        raise KitError(f"cannot write {path}: {error.strerror}")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except OSError as error:
        if os.path.exists(temporary):
            os.remove(temporary)
        raise KitError(f"cannot write {path}: {error.strerror}")


def main():
    try:
        arguments = parse_arguments()
        row = read_row(arguments)
        write_atomic(arguments.out, render(arguments, row))
    except KitError as error:
        print(f"read_kit_row: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
