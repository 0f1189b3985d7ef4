"""Layout pictures for the documents"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (33, 0), (128, 0),
         (44, 0), (63, 0)}


def main(gds, png, width=640):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()

    # Drop the kit's device texts and caption the picture with its source
    top.flatten(True)
    for index in layout.layer_indexes():
        top.shapes(index).clear(db.Shapes.STexts)
    caption = f"{top.name} from layout/draw.py, pictured by layout/plot.py"
    top.shapes(layout.layer(63, 0)).insert(db.DText(caption, db.DTrans(db.DVector(box.left, box.top + 1.5)), 1.2, 0))
    layout.write(png + ".gds")

    view = lay.LayoutView()
    view.load_layout(png + ".gds", True)
    view.load_layer_props(LAYER_PROPERTIES)
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
        if (layer.source_layer, layer.source_datatype) == (63, 0):
            layer.frame_color = layer.fill_color = 0x000000
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1.2")
    view.set_config("apply-text-trans", "true")
    view.set_config("text-font", "0")
    view.max_hier()
    view.zoom_box(box.enlarged(1.0, 3.0).moved(0, 1.0))
    height = int(width * (box.height() + 8.0) / (box.width() + 2.0))
    view.save_image(png, width, height)
    os.remove(png + ".gds")
    print(f"wrote {png} from {gds}")


if __name__ == "__main__":
    main(*sys.argv[1:])
