"""Draws the layout PNGs of the datasheet.

    $PYTHON_EXE layout/plot.py pump [build/layout] [doc/pump_layout.png]
    $PYTHON_EXE layout/plot.py logic [build/flow] [doc/logic_layout.png]

The pump comes from build/layout/pump.gds with the group boxes that
layout/pump.tcl writes beside it, the logic from the flow's routed GDS.
"""

import json
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# gds layer, fill colour, frame colour, dither pattern, name
PUMP_LAYERS = [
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

LOGIC_LAYERS = [
    ((68, 20), 0x4060ff, 0x2040c0, 0, "met1"),
    ((69, 20), 0xe0a000, 0xa07000, 0, "met2"),
    ((70, 20), 0x20c0c0, 0x108080, 0, "met3"),
    ((71, 20), 0xd040a0, 0x902070, 1, "met4"),
    ((72, 20), 0x808080, 0x404040, 1, "met5"),
]

FLOW_DESIGN = Path("sky130hd", "ctrl", "base")


def open_view(gds, layers):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, dither, name in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = fill
        props.frame_color = frame
        props.dither_pattern = dither
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.set_config("ruler-color", "#000000")
    return view, view.cellview(index).layout()


def line(view, start, end, text="", outline=lay.Annotation.OutlineDiag):
    annotation = lay.Annotation()
    annotation.p1 = db.DPoint(*start)
    annotation.p2 = db.DPoint(*end)
    annotation.style = lay.Annotation.StyleLine
    annotation.outline = outline
    annotation.fmt = text
    annotation.fmt_x = annotation.fmt_y = ""
    return annotation


def save(view, frame, width, target):
    height = int(width * frame.height() / frame.width())
    view.resize(width, height)
    view.zoom_box(frame.enlarged(2, 2))
    target.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(target), width, height)


def pump(folder, target):
    view, layout = open_view(folder / "pump.gds", PUMP_LAYERS)

    # group outlines, named in a margin on the right
    bbox = layout.top_cell().dbbox()
    margin = bbox.right + 0.08 * bbox.width()
    for entry in (folder / "pump_groups.txt").read_text().splitlines():
        name, *numbers = entry.split()
        x1, y1, x2, y2 = (float(value) for value in numbers)
        view.insert_annotation(line(view, (x1, y1), (x2, y2), outline=lay.Annotation.OutlineBox))
        pointer = line(view, (x2, (y1 + y2) / 2), (margin, (y1 + y2) / 2), name.replace("_", " "))
        pointer.main_position = lay.Annotation.PositionP2
        pointer.main_xalign = lay.Annotation.AlignLeft
        view.insert_annotation(pointer)

    view.set_config("ruler-halo", "true")
    save(view, db.DBox(bbox.left, bbox.bottom, margin + 0.45 * bbox.width(), bbox.top), 800, target)


def logic(work, target):
    gds = work / "results" / FLOW_DESIGN / "6_final.gds"
    metrics = json.loads((work / "logs" / FLOW_DESIGN / "6_report.json").read_text())
    cells = (metrics["finish__design__instance__count__stdcell"]
             - metrics["finish__design__instance__count__class:tap_cell"])
    view, layout = open_view(gds, LOGIC_LAYERS)

    # the run is named above the die
    bbox = layout.top_cell().dbbox()
    captions = [f"ctrl, routed layout of the OpenROAD flow run in {work} (6_final.gds)",
                f"sky130hd, die {bbox.width():.1f} x {bbox.height():.1f} um, {cells} cells, met1 to met5"]
    for text, height in zip(captions, (0.10, 0.03)):
        caption = line(view, (bbox.left, bbox.top + height * bbox.height()),
                       (bbox.right, bbox.top + height * bbox.height()), text)
        caption.main_position = lay.Annotation.PositionP1
        caption.main_xalign = lay.Annotation.AlignLeft
        caption.main_yalign = lay.Annotation.AlignBottom
        view.insert_annotation(caption)

    save(view, db.DBox(bbox.left, bbox.bottom, bbox.right, bbox.top + 0.16 * bbox.height()), 700, target)


def main():
    drawings = {"pump": (pump, "build/layout", "doc/pump_layout.png"),
                "logic": (logic, "build/flow", "doc/logic_layout.png")}
    if len(sys.argv) < 2 or sys.argv[1] not in drawings:
        sys.exit("usage: layout/plot.py pump|logic [FOLDER] [PNG]")
    draw, folder, target = drawings[sys.argv[1]]
    folder = Path(sys.argv[2] if len(sys.argv) > 2 else folder)
    target = Path(sys.argv[3] if len(sys.argv) > 3 else target)
    draw(folder, target)


if __name__ == "__main__":
    main()
