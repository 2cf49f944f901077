"""Picture of a drawn cell from its GDS."""

import argparse
import os
import sys
from pathlib import Path

# Layers shown, with the kit's own colours and fills
SHOWN = [
    (31, 0),   # NWell
    (1, 0),    # Activ
    (14, 0),   # pSD
    (5, 0),    # GatPoly
    (6, 0),    # Cont
    (8, 0),    # Metal1
    (19, 0),   # Via1
    (10, 0),   # Metal2
    (29, 0),   # Via2
    (30, 0),   # Metal3
    (50, 0),   # Metal4
    (36, 0),   # MIM
]


def layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        raise SystemExit(f"plot_layout: no layer properties at {path}")
    return path


def plot(gds, output, width):
    import klayout.db as db
    import klayout.lay as lay

    if not Path(gds).is_file():
        raise SystemExit(f"plot_layout: no GDS at {gds}; run signoff extract first")
    print(f"reading {gds}")
    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.load_layer_props(str(layer_properties()))
    view.max_hier()

    # Hide every layer but the shown ones
    shown = set(SHOWN)
    layout = view.cellview(0).layout()
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        visible = info is not None and (info.layer, info.datatype) in shown
        node.visible = visible
        view.set_layer_properties(iterator, node)
        iterator.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.box()
    height = max(1, int(width * box.height() / box.width()))
    print(f"writing {output} ({width} x {height} pixels)")
    view.save_image(str(output), width, height)
    return Path(output).stat().st_size


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("output")
    parser.add_argument("--width", type=int, default=800)
    arguments = parser.parse_args(argv)
    size = plot(arguments.gds, arguments.output, arguments.width)
    print(f"{arguments.output}: {size} bytes")


if __name__ == "__main__":
    sys.exit(main())
