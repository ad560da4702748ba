"""Picture of a drawn cell."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

# drawn layers shown: diffusion, poly, metals, wells, MIM, poly resistors
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (31, 0), (36, 0), (128, 0)}


def caption(cell):
    """The picture's caption, naming the cell and the script that draws it."""
    return f"{cell}, drawn by layout/{cell}.py, pictured by layout/plot.py"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds/saclna_core.gds")
    parser.add_argument("--output", default="doc/saclna_core_layout.png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1000)
    parser.add_argument("--caption", help="caption under the cell (default: its name and drawing script)")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds)
    view.max_hier()
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                       "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN or props.source_datatype == 25
        view.set_layer_properties(it, props)
        it.next()

    # caption under the cell
    box = view.active_cellview().cell.dbbox()
    note = lay.Annotation()
    note.p1 = note.p2 = db.DPoint(box.left, box.bottom - 2.0)
    note.fmt = args.caption or caption(view.active_cellview().cell.name)
    note.style = lay.Annotation.StyleLine
    view.insert_annotation(note)
    view.zoom_box(box.enlarged(3.0, 5.0))
    view.save_image(args.output, args.width, args.height)


if __name__ == "__main__":
    main()
