# Adds the kit's inductor recognition layers to a GDS written by Magic, which
# has no output for them: an IND:pin rectangle and an IND:text label where
# each of LA and LB crosses the IND edge, and the device name on TEXT.
# Run as: klayout -zz -r ind_marks.py -rd gds=CELL.gds -rd device=inductor2

import sys

import klayout.db as db

IND = (27, 0)
IND_PIN = (27, 2)
IND_TEXT = (27, 25)
TM2_PIN = (134, 2)
TM2_TEXT = (134, 25)
TEXT = (63, 0)
PORTS = ("LA", "LB")
HALF_PIN_UM = 1.0


def main(path: str, device: str) -> int:
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    layer = lambda pair: layout.layer(*pair)
    marker = db.Region(top.begin_shapes_rec(layer(IND))).merged()
    if marker.is_empty():
        print(f"ind_marks: {path} has no IND marker", file=sys.stderr)
        return 1
    frame = marker.bbox()
    half = int(round(HALF_PIN_UM / layout.dbu))
    pins = db.Region(top.shapes(layer(TM2_PIN)))

    found = []
    for shape in top.shapes(layer(TM2_TEXT)).each():
        if not shape.is_text() or shape.text_string not in PORTS:
            continue
        point = shape.text_pos
        owner = [box for box in pins.each() if box.bbox().contains(point)]
        if not owner:
            print(f"ind_marks: label {shape.text_string} has no TopMetal2 pin", file=sys.stderr)
            return 1
        box = owner[0].bbox()
        if box.top != frame.bottom:
            print(f"ind_marks: pin {shape.text_string} does not meet the IND edge", file=sys.stderr)
            return 1
        top.shapes(layer(IND_PIN)).insert(db.Box(box.left, frame.bottom - half, box.right, frame.bottom + half))
        top.shapes(layer(IND_TEXT)).insert(db.Text(shape.text_string, db.Trans(box.center().x, frame.bottom)))
        found.append(shape.text_string)

    if sorted(found) != sorted(PORTS):
        print(f"ind_marks: found ports {found}, expected {list(PORTS)}", file=sys.stderr)
        return 1
    top.shapes(layer(TEXT)).insert(db.Text(device, db.Trans(frame.center())))
    layout.write(path)
    return 0


sys.exit(main(gds, device))  # noqa: F821 (set by klayout -rd)
