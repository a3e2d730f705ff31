# Stage 1 layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = [
    ((64, 20), "#c8c8ff", "nwell"), ((65, 20), "#00b000", "diff"), ((66, 20), "#d00000", "poly"),
    ((68, 20), "#3060ff", "met1"), ((69, 20), "#e040e0", "met2"), ((70, 20), "#20c0c0", "met3"),
    ((89, 44), "#ffa000", "capm"), ((71, 20), "#806000", "met4"),
]


def main():
    source = os.path.join(ROOT, "build", "gds", "stage1.gds")
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "stage1_layout.png")

    # Draw the layers that show the floorplan; met5 (the shield) would hide the array
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(source, True)
    view.max_hier()
    layout = view.cellview(0).layout()
    for (layer, datatype), color, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = int(color[1:], 16)
        properties.frame_color = int(color[1:], 16)
        properties.dither_pattern = 0 if layer in (64, 71) else 5
        view.insert_layer(view.end_layers(), properties)
    # Size the picture to the cell, 1600 pixels wide
    box = layout.top_cell().dbbox()
    height = max(200, int(1600 * box.height() / box.width()) + 60)
    view.zoom_fit()
    view.save_image_with_options(target, 1600, height, 0, 0, 0, db.DBox(), False)
    print(f"plot: wrote {os.path.relpath(target, ROOT)} ({os.path.getsize(target) // 1024} kB)")


if __name__ == "__main__":
    main()
