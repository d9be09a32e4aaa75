import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Routing layers of the kit's GDS map (layer, datatype 0) and their colours, lowest first. M1 holds the
# cells' own wiring and is left out.
METALS = [("M2", 20, 0x4a7fd0), ("M3", 30, 0x55b055), ("M4", 40, 0xe8a030),
          ("M5", 50, 0xc05090), ("M6", 60, 0x40b8b8), ("M7", 70, 0x909090)]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="PNG of a routed GDS, routing metals only.")
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=640, help="pixels a side")
    options = parser.parse_args(arguments)
    if not options.gds.is_file():
        print(f"error: {options.gds} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(options.gds), False)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        print(f"error: {options.gds} has no top cell", file=sys.stderr)
        return 1

    view.clear_layers()
    for name, number, colour in METALS:
        properties = lay.LayerProperties()
        properties.source = f"{number}/0@{index + 1}"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 0
        view.insert_layer(view.end_layers(), properties)

    view.max_hier()
    view.zoom_fit()
    options.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(options.png), options.size, options.size)
    print(f"{options.png}: {options.png.stat().st_size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
