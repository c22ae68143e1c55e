"""Draws doc/pump_layout.png from build/layout/pump.gds and the group boxes
that layout/pump.tcl writes beside it.

    $PYTHON_EXE layout/plot.py [build/layout] [doc/pump_layout.png]
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# gds layer, fill colour, frame colour, dither pattern, name
LAYERS = [
    ((64, 20), 0xd8e8ff, 0x7090c0, 1, "nwell"),
    ((65, 20), 0x40b040, 0x208020, 0, "diff"),
    ((65, 44), 0x80c080, 0x408040, 0, "tap"),
    ((66, 20), 0xe03030, 0xa02020, 0, "poly"),
    ((67, 20), 0xc090f0, 0x8050b0, 2, "li"),
    ((68, 20), 0x4060ff, 0x2040c0, 5, "metal1"),
    ((69, 20), 0xe0a000, 0xa07000, 5, "metal2"),
    ((70, 20), 0x20c0c0, 0x108080, 9, "metal3"),
    ((71, 20), 0xd040a0, 0x902070, 9, "metal4"),
    ((89, 44), 0x606060, 0x303030, 13, "mim"),
]


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout")
    target = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/pump_layout.png")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(folder / "pump.gds"), True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(index).layout()
    for (layer, datatype), fill, frame, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.name = name
        view.insert_layer(view.end_layers(), props)

    # group outlines, named in a margin on the right
    bbox = layout.top_cell().dbbox()
    margin = bbox.right + 0.08 * bbox.width()
    for line in (folder / "pump_groups.txt").read_text().splitlines():
        name, *numbers = line.split()
        x1, y1, x2, y2 = (float(value) for value in numbers)
        outline = lay.Annotation()
        outline.p1 = db.DPoint(x1, y1)
        outline.p2 = db.DPoint(x2, y2)
        outline.style = lay.Annotation.StyleLine
        outline.outline = lay.Annotation.OutlineBox
        outline.fmt = outline.fmt_x = outline.fmt_y = ""
        view.insert_annotation(outline)
        pointer = lay.Annotation()
        pointer.p1 = db.DPoint(x2, (y1 + y2) / 2)
        pointer.p2 = db.DPoint(margin, (y1 + y2) / 2)
        pointer.style = lay.Annotation.StyleLine
        pointer.outline = lay.Annotation.OutlineDiag
        pointer.fmt = name.replace("_", " ")
        pointer.fmt_x = pointer.fmt_y = ""
        pointer.main_position = lay.Annotation.PositionP2
        pointer.main_xalign = lay.Annotation.AlignLeft
        view.insert_annotation(pointer)

    view.set_config("ruler-color", "#000000")
    view.set_config("ruler-halo", "true")
    frame = db.DBox(bbox.left, bbox.bottom, margin + 0.45 * bbox.width(), bbox.top)
    width = 800
    height = int(width * frame.height() / frame.width())
    view.resize(width, height)
    view.zoom_box(frame.enlarged(2, 2))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)


if __name__ == "__main__":
    main()
