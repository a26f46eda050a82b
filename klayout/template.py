# Row cell template against the kit

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell"
CELLS = ("sg13g2_inv_1", "sg13g2_fill_1", "sg13g2_decap_4")
WELL_CELLS = ("sg13g2_inv_1", "sg13g2_fill_1")
LAYERS = {"Activ": (1, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
          "prBoundary": (189, 4)}
POLICY = "full_width"
TOLERANCE = 1e-6

# Elements of each variable, 0 for a word
VARIABLES = {
    "row_height": 1, "site_width": 1, "rail_width": 1,
    "pin_pitch": 1, "pin_offset": 1, "pin_pitch_y": 1, "pin_offset_y": 1,
    "nwell_bottom": 1, "nwell_top": 1, "nwell_overhang": 1,
    "psd_tap_bottom": 1, "psd_tap_top": 1, "psd_pmos_bottom": 1, "psd_pmos_top": 1, "psd_overhang": 1,
    "tap_vss": 2, "tap_vdd": 2,
    "tap_cut": 1, "tap_cut_pitch": 1, "tap_cut_first": 1,
    "tap_policy": 0,
}

# Source the template in plain tclsh, since it must load without Magic
READER = r"""
set path [lindex $argv 0]
if {[catch {source $path} message]} {
    puts "LOAD [string map {\n { } \r { }} $message]"
    exit 0
}
foreach name [lrange $argv 1 end] {
    if {![info exists ::zi::$name]} {
        puts "MISSING $name"
    } elseif {[catch {set ::zi::$name} value]} {
        puts "BAD $name [string map {\n { } \r { }} $value]"
    } else {
        puts "VALUE $name [string map {\n { } \r { } \t { }} $value]"
    }
}
"""


class KitError(Exception):
    pass


def show(value):
    if value is None:
        return "none"
    if isinstance(value, str):
        return value
    if isinstance(value, (list, tuple)):
        return " ".join(show(item) for item in value)
    return f"{value:g}"


def same(first, second):
    if isinstance(first, (list, tuple)) or isinstance(second, (list, tuple)):
        return (isinstance(first, (list, tuple)) and isinstance(second, (list, tuple))
                and len(first) == len(second) and all(same(a, b) for a, b in zip(first, second)))
    if isinstance(first, str) or isinstance(second, str):
        return first == second
    return abs(first - second) <= TOLERANCE


def agree(what, values):
    """The one value that every cell gives for WHAT, else a kit error listing them."""
    first = next(iter(values.values()))
    if all(same(value, first) for value in values.values()):
        return first
    listed = ", ".join(f"{cell} {show(value)}" for cell, value in values.items())
    raise KitError(f"{what} differs: {listed}")


# LEF as text

def read_text(path, what):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{what} {path} cannot be read: {error}")
    return re.sub(r"#.*", "", text)


def number(word, source, where):
    try:
        value = float(word)
    except ValueError:
        raise KitError(f"{source}: {where} has '{word}' where a number belongs")
    if not math.isfinite(value):
        raise KitError(f"{source}: {where} has '{word}' where a number belongs")
    return value


def block(text, keyword, name, source):
    found = re.findall(rf"^\s*{keyword}\s+{re.escape(name)}\s*$(.*?)^\s*END\s+{re.escape(name)}\s*$",
                       text, re.M | re.S)
    if not found:
        raise KitError(f"{source} has no {keyword} {name}")
    if len(found) > 1:
        raise KitError(f"{source} has {len(found)} blocks {keyword} {name}")
    return found[0]


def statement(body, keyword, source, where):
    found = re.findall(rf"^\s*{keyword}\s+([^;]*);", body, re.M)
    if len(found) != 1:
        raise KitError(f"{source}: {where} has {len(found)} {keyword} statements, not one")
    return found[0].split()


def size(body, source, where):
    words = statement(body, "SIZE", source, where)
    if len(words) != 3 or words[1] != "BY":
        raise KitError(f"{source}: {where} has SIZE {' '.join(words)}, not 'W BY H'")
    return number(words[0], source, where), number(words[2], source, where)


def site(text, source):
    return size(block(text, "SITE", "CoreSite", source), source, "SITE CoreSite")


def pin_rects(macro, pin, source, cell):
    """Metal1 rectangles of one pin of a macro."""
    body = block(macro, "PIN", pin, source)
    layer = None
    rects = []
    for line in body.splitlines():
        words = line.replace(";", " ").split()
        if not words:
            continue
        if words[0] == "LAYER":
            layer = words[1] if len(words) > 1 else None
        elif words[0] == "RECT" and layer == "Metal1":
            values = [number(word, source, f"{cell} pin {pin}") for word in words[1:] if word != "MASK"]
            if len(values) != 4:
                raise KitError(f"{source}: {cell} pin {pin} has RECT {' '.join(words[1:])}")
            rects.append(values)
    return rects


def tracks(text, layer, source):
    body = block(text, "LAYER", layer, source)
    direction = " ".join(statement(body, "DIRECTION", source, f"LAYER {layer}"))
    pitch = [number(word, source, f"LAYER {layer} PITCH") for word in statement(body, "PITCH", source, f"LAYER {layer}")]
    offset = [number(word, source, f"LAYER {layer} OFFSET") for word in statement(body, "OFFSET", source, f"LAYER {layer}")]
    if not 1 <= len(pitch) <= 2 or not 1 <= len(offset) <= 2:
        raise KitError(f"{source}: LAYER {layer} has PITCH or OFFSET of more than two numbers")
    return direction, pitch, offset


# GDS through klayout.db

def read_gds(path):
    if not Path(path).is_file():
        raise KitError(f"kit GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise KitError(f"kit GDS {path} cannot be read: {str(error).splitlines()[0]}")
    return layout


def region(layout, cell, layer):
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return db.Region()
    return db.Region(layout.cell(cell).begin_shapes_rec(index))


def raw_boxes(layout, cell, layer):
    """Boxes of LAYER in CELL, in um, each once.

    The kit draws some tap cuts of sg13g2_inv_1 and sg13g2_fill_1 twice, and the
    fill_1 Activ finger touches its tap, so the boxes are taken unmerged.
    """
    index = layout.find_layer(*LAYERS[layer])
    if index is None:
        return []
    boxes = set()
    for shape in layout.cell(cell).begin_shapes_rec(index):
        if shape.shape().is_box() or (shape.shape().is_polygon() and shape.shape().polygon.is_box()):
            box = shape.shape().bbox().transformed(shape.trans())
            boxes.add(um_box(layout, box))
    return sorted(boxes)


def merged_boxes(layout, cell, layer):
    boxes = []
    for polygon in region(layout, cell, layer).merged().each():
        if not polygon.is_box():
            raise KitError(f"{cell} {layer} is not a set of rectangles")
        boxes.append(um_box(layout, polygon.bbox()))
    return sorted(boxes, key=lambda box: box[1])


def um_box(layout, box):
    return tuple(round(value * layout.dbu, 6) for value in (box.left, box.bottom, box.right, box.top))


def covered(layout, cell, layer, box):
    """True when LAYER of CELL covers BOX (um) with nothing left over."""
    target = db.Region(db.DBox(*box).to_itype(layout.dbu))
    return (target - region(layout, cell, layer)).is_empty()


# Kit values

def derive(lef_text, tech_text, layout, lef="kit LEF", tech="kit tech LEF"):
    kit = {}

    # Read the site, which both LEFs may give
    width, height = site(lef_text, lef)
    if re.search(r"^\s*SITE\s+CoreSite\s*$", tech_text, re.M):
        agree("SITE CoreSite", {lef: (width, height), tech: site(tech_text, tech)})
    kit["row_height"], kit["site_width"] = height, width
    print(f"  SITE CoreSite {show(width)} by {show(height)}")

    # Check that the cells fill whole sites
    widths = {}
    macros = {}
    for cell in CELLS:
        macros[cell] = block(lef_text, "MACRO", cell, lef)
        if statement(macros[cell], "SITE", lef, f"MACRO {cell}") != ["CoreSite"]:
            raise KitError(f"{lef}: MACRO {cell} is not on SITE CoreSite")
        cell_width, cell_height = size(macros[cell], lef, f"MACRO {cell}")
        sites = cell_width / width
        if not same(cell_height, height) or not same(sites, round(sites)):
            raise KitError(f"{lef}: MACRO {cell} is {show(cell_width)} by {show(cell_height)}, "
                           f"not whole sites of {show(width)} by {show(height)}")
        widths[cell] = cell_width

    # Take the rails from the pin rectangles that span the cell
    rails = {}
    for cell in CELLS:
        for pin, centre in (("VSS", 0.0), ("VDD", height)):
            spans = [rect for rect in pin_rects(macros[cell], pin, lef, cell)
                     if same(rect[0], 0) and same(rect[2], widths[cell])]
            if len(spans) != 1:
                raise KitError(f"{lef}: {cell} pin {pin} has {len(spans)} Metal1 rectangles across the cell, not one")
            bottom, top = spans[0][1], spans[0][3]
            if not same((bottom + top) / 2, centre):
                raise KitError(f"{lef}: {cell} {pin} rail {show(bottom)}..{show(top)} is not centred on y = {show(centre)}")
            rails[f"{cell} {pin}"] = top - bottom
            print(f"  {cell} {pin} rail y {show(bottom)}..{show(top)}")
    kit["rail_width"] = agree("rail width", rails)

    # Read the track grids
    direction, pitch, offset = tracks(tech_text, "Metal2", tech)
    if direction != "VERTICAL":
        raise KitError(f"{tech}: Metal2 is {direction}, so it gives no grid in x")
    kit["pin_pitch"], kit["pin_offset"] = pitch[0], offset[0]
    print(f"  Metal2 {direction} PITCH {show(pitch)} OFFSET {show(offset)}")
    direction, pitch, offset = tracks(tech_text, "Metal1", tech)
    if direction == "HORIZONTAL":
        kit["pin_pitch_y"], kit["pin_offset_y"] = pitch[-1], offset[-1]
    else:
        kit["pin_pitch_y"] = kit["pin_offset_y"] = None
    print(f"  Metal1 {direction} PITCH {show(pitch)} OFFSET {show(offset)}")

    # Find the cells and their boundaries in the GDS
    missing = [cell for cell in CELLS if not layout.has_cell(cell)]
    if missing:
        raise KitError(f"kit GDS has no cell {', '.join(missing)}")
    for cell in CELLS:
        boundary = merged_boxes(layout, cell, "prBoundary")
        if boundary != [(0.0, 0.0, widths[cell], height)]:
            raise KitError(f"{cell} prBoundary {boundary} is not the LEF SIZE {show(widths[cell])} by {show(height)}")

    # Check that the GDS draws the LEF rails
    half = kit["rail_width"] / 2
    for cell in CELLS:
        metal = region(layout, cell, "Metal1").bbox()
        extent = (round(metal.bottom * layout.dbu, 6), round(metal.top * layout.dbu, 6))
        rail_boxes = [(0.0, -half, widths[cell], half), (0.0, height - half, widths[cell], height + half)]
        if not all(covered(layout, cell, "Metal1", box) for box in rail_boxes) \
                or not same(extent, (-half, height + half)):
            raise KitError(f"{cell} Metal1 in the GDS does not hold the LEF rails of {show(kit['rail_width'])}")

    # Measure NWell
    nwell = {}
    for cell in WELL_CELLS:
        boxes = merged_boxes(layout, cell, "NWell")
        if len(boxes) != 1:
            raise KitError(f"{cell} has {len(boxes)} NWell rectangles, not one")
        left, bottom, right, top = boxes[0]
        past = agree(f"{cell} NWell overhang", {"left": -left, "right": right - widths[cell]})
        nwell[cell] = (bottom, top, past)
        print(f"  {cell} NWell y {show(bottom)}..{show(top)}, {show(past)} past both edges")
    kit["nwell_bottom"], kit["nwell_top"], kit["nwell_overhang"] = agree("NWell (bottom, top, overhang)", nwell)

    # Measure the pSD strips
    psd = {}
    for cell in WELL_CELLS:
        boxes = merged_boxes(layout, cell, "pSD")
        if len(boxes) != 2 or not boxes[0][1] < 0 < boxes[0][3] or not boxes[1][1] > boxes[0][3]:
            raise KitError(f"{cell} pSD is {boxes}, not a strip over y = 0 and one above it")
        edges = {}
        for name, (left, bottom, right, top) in zip(("tap", "PMOS"), boxes):
            edges[f"{name} left"], edges[f"{name} right"] = -left, right - widths[cell]
            print(f"  {cell} pSD {name} y {show(bottom)}..{show(top)}, x {show(left)}..{show(right)}")
        past = agree(f"{cell} pSD overhang", edges)
        psd[cell] = (boxes[0][1], boxes[0][3], boxes[1][1], boxes[1][3], past)
    (kit["psd_tap_bottom"], kit["psd_tap_top"], kit["psd_pmos_bottom"], kit["psd_pmos_top"],
     kit["psd_overhang"]) = agree("pSD (tap, PMOS, overhang)", psd)

    # Measure the Activ taps that span the cell
    taps = {}
    for cell in CELLS:
        spans = [box for box in raw_boxes(layout, cell, "Activ") if same(box[0], 0) and same(box[2], widths[cell])]
        found = []
        for line in (0.0, height):
            over = [box for box in spans if box[1] < line < box[3]]
            if len(over) != 1:
                raise KitError(f"{cell} has {len(over)} Activ rectangles across the cell over y = {show(line)}, not one")
            found.append((over[0][1], over[0][3]))
        taps[cell] = found
        print(f"  {cell} Activ taps y {show(found[0])} and {show(found[1])}")
    kit["tap_vss"], kit["tap_vdd"] = (list(tap) for tap in agree("Activ taps", taps))

    # Measure the tap contacts
    cuts = {}
    for cell in CELLS:
        for tap, line in ((kit["tap_vss"], 0.0), (kit["tap_vdd"], height)):
            row = [box for box in raw_boxes(layout, cell, "Cont") if tap[0] <= box[1] and box[3] <= tap[1]]
            sides = {(round(box[2] - box[0], 6), round(box[3] - box[1], 6)) for box in row}
            lefts = sorted(box[0] for box in row)
            count = round(widths[cell] / width)
            if len(sides) != 1 or len(row) != count:
                raise KitError(f"{cell} tap at y = {show(line)} has cuts {row}, not {count} equal squares")
            side = sides.pop()
            if not same(side[0], side[1]) or not all(same((box[1] + box[3]) / 2, line) for box in row):
                raise KitError(f"{cell} tap cuts at y = {show(line)} are not squares centred on the rail")
            steps = {round(b - a, 6) for a, b in zip(lefts, lefts[1:])}
            if len(steps) > 1:
                raise KitError(f"{cell} tap cuts at y = {show(line)} are not evenly spaced: x {show(lefts)}")
            cuts[f"{cell} y {show(line)}"] = (side[0], lefts[0], steps)
            print(f"  {cell} tap cuts y = {show(line)}: {show(side[0])} squares at x {show(lefts)}")
    kit["tap_cut"] = agree("tap cut size", {key: value[0] for key, value in cuts.items()})
    kit["tap_cut_first"] = agree("first tap cut", {key: value[1] for key, value in cuts.items()})
    pitches = {key: value[2].pop() for key, value in cuts.items() if value[2]}
    if not pitches:
        raise KitError("no kit cell has two tap cuts in a row, so the cut pitch is unknown")
    kit["tap_cut_pitch"] = agree("tap cut pitch", pitches)

    # Check the implant and well of each tap
    if not (kit["psd_tap_bottom"] <= kit["tap_vss"][0] and kit["tap_vss"][1] <= kit["psd_tap_top"]):
        raise KitError("the VSS tap is not inside the pSD tap strip")
    if not (kit["nwell_bottom"] <= kit["tap_vdd"][0] and kit["tap_vdd"][1] <= kit["nwell_top"]
            and kit["psd_pmos_top"] <= kit["tap_vdd"][0]):
        raise KitError("the VDD tap is not an NWell tap clear of pSD")

    # Check the tap policy on every single-row kit cell
    index = layout.find_layer(*LAYERS["prBoundary"])
    checked, untapped = 0, []
    for cell in layout.each_cell():
        boundary = [um_box(layout, shape.bbox()) for shape in cell.shapes(index).each()] if index is not None else []
        if len(boundary) != 1 or boundary[0][:2] != (0.0, 0.0) or not same(boundary[0][3], height):
            continue
        checked += 1
        right = boundary[0][2]
        if not all(covered(layout, cell.name, "Activ", (0.0, tap[0], right, tap[1]))
                   for tap in (kit["tap_vss"], kit["tap_vdd"])):
            untapped.append(cell.name)
    if not checked or untapped:
        raise KitError(f"kit cells without Activ along both tap strips: {', '.join(untapped) or 'no row cell found'}")
    kit["tap_policy"] = POLICY
    print(f"  {checked} single-row kit cells have Activ along both tap strips")
    return kit


# Template file

def read_template(path):
    """Values of the template's variables, and one problem line for each that is unusable."""
    path = Path(path)
    if not path.is_file():
        return {}, [f"FAIL tcl: {path} does not exist"]
    with tempfile.TemporaryDirectory() as folder:
        reader = Path(folder) / "reader.tcl"
        reader.write_text(READER)
        try:
            result = subprocess.run(["tclsh", str(reader), str(path), *VARIABLES], capture_output=True,
                                    text=True, timeout=60)
        except (OSError, subprocess.TimeoutExpired) as error:
            return {}, [f"FAIL tcl: tclsh could not read {path}: {error}"]
    if result.returncode != 0:
        last = (result.stderr.strip().splitlines() or [f"exit code {result.returncode}"])[-1]
        return {}, [f"FAIL tcl: tclsh stopped on {path}: {last}"]

    values, problems, seen = {}, [], set()
    for line in result.stdout.splitlines():
        kind, _, rest = line.partition(" ")
        name, _, text = rest.partition(" ")
        if kind == "LOAD":
            return {}, [f"FAIL tcl: {path} does not load in tclsh: {rest}"]
        if name not in VARIABLES or kind not in ("VALUE", "MISSING", "BAD"):
            return {}, [f"FAIL tcl: unexpected reader line '{line}'"]
        seen.add(name)
        if kind == "MISSING":
            values[name] = None
            continue
        if kind == "BAD":
            problems.append(f"FAIL {name}: file value cannot be read ({text})")
            continue
        words = text.split()
        count = VARIABLES[name]
        if count == 0:
            values[name] = text.strip()
            continue
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            numbers = None
        if numbers is None or len(numbers) != count or not all(map(math.isfinite, numbers)):
            problems.append(f"FAIL {name}: file value '{text}' is not {count} number{'s' if count > 1 else ''}")
            continue
        values[name] = numbers[0] if count == 1 else numbers
    if seen != set(VARIABLES):
        problems.append(f"FAIL tcl: the reader gave no line for {', '.join(sorted(set(VARIABLES) - seen))}")
    return values, problems


def compare(values, kit):
    lines = []
    for name in VARIABLES:
        if name not in values:
            continue
        mine, theirs = values[name], kit[name]
        if mine is None and theirs is None:
            print(f"ok   {name}: none in the file or the kit")
        elif mine is None:
            lines.append(f"FAIL {name}: file has no such variable, kit {show(theirs)}")
        elif theirs is None or not same(mine, theirs):
            lines.append(f"FAIL {name}: file {show(mine)}, kit {show(theirs)}")
        else:
            print(f"ok   {name}: {show(mine)}")
            continue
        print(lines[-1])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the row cell template against the kit")
    parser.add_argument("--tcl", default=ROOT / "tcl/zi/template.tcl")
    parser.add_argument("--lef", default=KIT / "lef/sg13g2_stdcell.lef")
    parser.add_argument("--tech-lef", default=KIT / "lef/sg13g2_tech.lef")
    parser.add_argument("--gds", default=KIT / "gds/sg13g2_stdcell.gds")
    options = parser.parse_args(argv)

    # Read the template
    print(f"template {options.tcl}")
    values, problems = read_template(options.tcl)
    for line in problems:
        print(line)

    # Derive the kit values
    print(f"kit LEF {options.lef}")
    print(f"kit tech LEF {options.tech_lef}")
    print(f"kit GDS {options.gds}")
    try:
        lef_text = read_text(options.lef, "kit LEF")
        tech_text = read_text(options.tech_lef, "kit tech LEF")
        layout = read_gds(options.gds)
        kit = derive(lef_text, tech_text, layout, Path(options.lef).name, Path(options.tech_lef).name)
    except KitError as error:
        problems.append(f"FAIL kit: {error}")
        print(problems[-1])
        kit = None

    # Compare the two
    if kit is not None and values:
        problems += compare(values, kit)
    if problems:
        print(f"template: FAIL, {len(problems)} problem{'s' if len(problems) > 1 else ''}")
        return 1
    print(f"template: PASS, {len(VARIABLES)} variables of {options.tcl} agree with the kit")
    return 0


if __name__ == "__main__":
    sys.exit(main())
