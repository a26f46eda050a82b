# zi_cmp_bias abutted to zi_cmp_ms

import os
import re
import sys

import klayout.db as db


def size_of(lef):
    match = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", open(lef).read())
    if not match:
        raise ValueError(f"{lef}: no SIZE")
    return float(match.group(1))


def pin_centre(lef, pin):
    text = open(lef).read()
    match = re.search(rf"PIN {pin}\b.*?RECT ([\d.]+) ([\d.]+) ([\d.]+) ([\d.]+)", text, re.S)
    if not match:
        raise ValueError(f"{lef}: no pin {pin}")
    x1, y1, x2, y2 = (float(value) for value in match.groups())
    return (x1 + x2) / 2, (y1 + y2) / 2


def main():
    gds, views, out = (globals().get(name) for name in ("gds", "views", "out"))
    if not gds or not views or not out:
        raise ValueError("give -rd gds=FOLDER -rd views=FOLDER -rd out=FOLDER")
    os.makedirs(out, exist_ok=True)

    # read both cells into one layout
    layout = db.Layout()
    layout.read(os.path.join(gds, "zi_cmp_ms.gds"))
    other = db.Layout()
    other.read(os.path.join(gds, "zi_cmp_bias.gds"))
    comparator = layout.cell("zi_cmp_ms")
    bias = layout.create_cell("zi_cmp_bias")
    bias.copy_tree(other.cell("zi_cmp_bias"))

    # place the bias at the origin and the comparator east of it, bottoms level
    lef = os.path.join(views, "lef")
    width = round(size_of(os.path.join(lef, "zi_cmp_bias.lef")) / layout.dbu)
    top = layout.create_cell("zi_bias_pair")
    top.insert(db.CellInstArray(bias.cell_index(), db.Trans(0, 0)))
    top.insert(db.CellInstArray(comparator.cell_index(), db.Trans(width, 0)))

    # label the comparator's ports but the bias inputs, and the bias's supplies
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != 25:
            continue
        for shape in comparator.shapes(index).each():
            if shape.is_text() and shape.text.string not in ("IBT", "IBK"):
                text = shape.text.dup()
                text.trans = db.Trans(text.trans.disp.x + width, text.trans.disp.y)
                top.shapes(index).insert(text)
    for pin in ("VCC", "VSS"):
        x, y = pin_centre(os.path.join(lef, "zi_cmp_bias.lef"), pin)
        top.shapes(layout.layer(30, 25)).insert(db.Text(pin, db.Trans(round(x / layout.dbu), round(y / layout.dbu))))
    layout.write(os.path.join(out, "zi_bias_pair.gds"))

    # schematic from both cells' CDL
    cdl = os.path.join(views, "cdl")
    lines = [".SUBCKT zi_bias_pair INP INN CKP CKN QP QN Q VCC VDD VSS",
             "X1 IBT IBK VCC VSS zi_cmp_bias",
             "X2 INP INN CKP CKN QP QN Q IBT IBK VCC VDD VSS zi_cmp_ms",
             ".ENDS zi_bias_pair", ""]
    for cell in ("zi_cmp_bias", "zi_cmp_ms"):
        lines.append(open(os.path.join(cdl, f"{cell}.cdl")).read())
    with open(os.path.join(out, "zi_bias_pair.cdl"), "w") as handle:
        handle.write("\n".join(lines))
    print(f"wrote zi_bias_pair into {out}, the comparator {width * layout.dbu:.3f} um east")


try:
    main()
except Exception as error:
    print(f"bias_pair: {error}", file=sys.stderr)
    sys.exit(1)
