"""Renders build/layout/core.gds into doc/core_layout.png for the README.

Run by $PYTHON_EXE (it needs the klayout module) after make layout."""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((64, 20), "#c8c8ff", "nwell"),
    ((65, 20), "#40c040", "diff"),
    ((66, 20), "#d04040", "poly"),
    ((67, 20), "#a060c0", "li"),
    ((68, 20), "#4080ff", "m1"),
    ((69, 20), "#ff8040", "m2"),
    ((70, 20), "#e0c000", "m3"),
    ((89, 44), "#806000", "capm"),
    ((71, 20), "#40c0c0", "m4"),
]


def main():
    gds = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds")
    out = Path(sys.argv[2] if len(sys.argv) > 2 else "doc/core_layout.png")
    if not gds.exists():
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), color, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 1
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = 900
    width = max(200, int(height * box.width() / box.height()))
    view.save_image(str(out), width, height)
    print(f"wrote {out}, {width} x {height}")


if __name__ == "__main__":
    main()
