# npn13G2 layouts from the kit's PCell

import os
import re

import pya


def nx_range():
    """The generator's Nx range of the npn13G2, from tcl/zi/devices.tcl."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "tcl", "zi", "devices.tcl")
    with open(path) as file:
        found = re.search(r"^\s*variable npn_nx \{(\d+) (\d+)\}", file.read(), re.MULTILINE)
    if not found:
        raise RuntimeError(f"{path} has no line 'variable npn_nx {{LOW HIGH}}'")
    return int(found.group(1)), int(found.group(2))


def arguments():
    low, high = nx_range()
    where = globals().get("out", "build/npn13g2")
    text = str(globals().get("nx", " ".join(str(count) for count in range(low, high + 1))))
    counts = [int(word) for word in text.replace(",", " ").split()]
    if any(count < low or count > high for count in counts):
        raise ValueError(f"Nx must lie in {low}..{high}, not {counts}")
    return where, counts


def write(where, count):
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": count, "le": "0.9u", "we": "0.07u"})
    if device is None:
        raise RuntimeError("library SG13_dev has no PCell npn13G2; set KLAYOUT_PATH to the kit's klayout folder")

    # Flatten into a plain cell, so that Magic reads one cell per device
    name = f"npn13g2_nx{count}"
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)

    path = os.path.join(where, f"{name}.gds")
    options = pya.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    layout.write(path, options)
    with open(os.path.join(where, f"{name}.tcl"), "w") as file:
        file.write(facts(layout, top))
    box = top.dbbox()
    print(f"wrote {path}: {box.width():.3f} x {box.height():.3f} um")


def um(box):
    return " ".join(f"{value:.3f}" for value in (box.left, box.bottom, box.right, box.top))


def facts(layout, top):
    """A Tcl dict of the footprint, terminals, emitters and guard ring, in the cell's own um."""
    def region(number, datatype):
        return pya.Region(top.begin_shapes_rec(layout.layer(number, datatype)))

    texts = [(text.string, text.position()) for text in pya.Texts(top.begin_shapes_rec(layout.layer(63, 0))).each()]
    terminals = []
    for layer, number in (("m1", 8), ("m2", 10)):
        for pin in region(number, 2).each_merged():
            names = [name for name, point in texts if name in ("C", "B", "E") and pin.inside(point)]
            if len(names) != 1:
                raise RuntimeError(f"pin {pin} carries the labels {names}")
            terminals.append(f"{names[0]} {{{layer} {{{um(pin.bbox().to_dtype(layout.dbu))}}}}}")
    if sorted(entry[0] for entry in terminals) != ["B", "C", "E"]:
        raise RuntimeError(f"the PCell gave the terminals {terminals}")

    # Find the guard ring, the pSD Activ ring that the PCell leaves without contacts
    ring = [shape for shape in region(1, 0).each_merged() if shape.holes() == 1]
    if len(ring) != 1:
        raise RuntimeError("the PCell drew no single Activ guard ring")
    outer = ring[0].bbox()
    inner = pya.Polygon(list(ring[0].each_point_hole(0))).bbox()
    emitters = sorted(shape.bbox().center().x * layout.dbu for shape in region(33, 0).each_merged())
    lines = [f"footprint {{{um(top.dbbox())}}}",
             f"terminals {{{' '.join(terminals)}}}",
             f"ring {{outer {{{um(outer.to_dtype(layout.dbu))}}} inner {{{um(inner.to_dtype(layout.dbu))}}}}}",
             f"emitters {{{' '.join(f'{x:.3f}' for x in emitters)}}}"]
    return "\n".join(lines) + "\n"


def main():
    where, counts = arguments()
    os.makedirs(where, exist_ok=True)
    for count in counts:
        write(where, count)


main()
