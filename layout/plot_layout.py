"""Layout picture"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def plot(gds, png, size=800, cell=None, box=None):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    if cell:
        view.select_cell(view.active_cellview().layout().cell(cell).cell_index(), 0)
    view.max_hier()
    layout = view.active_cellview().layout()
    bbox = db.DBox(*box) if box else (layout.cell(cell) if cell else layout.top_cell()).dbbox()
    view.zoom_box(bbox)
    # the longer side gets the given size
    scale = size / max(bbox.width(), bbox.height())
    width, height = max(100, int(bbox.width() * scale)), max(100, int(bbox.height() * scale))
    view.resize(width, height)
    view.zoom_box(bbox)
    view.save_image(png, width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    box = None
    if "--box" in arguments:
        index = arguments.index("--box")
        box = [float(value) for value in arguments[index + 1].split(",")]
        del arguments[index:index + 2]
    plot(arguments[0], arguments[1], int(arguments[2]) if len(arguments) > 2 else 800, box=box)
