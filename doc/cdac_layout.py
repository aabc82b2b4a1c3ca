"""Plot of the drawn DAC array: unit placement by group, dummies, shields and top-plate routes.

Run with KLayout's Python after make layout: $PYTHON_EXE doc/cdac_layout.py
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/cdac.gds"
PLACEMENT = ROOT / "build/layout/cdac_placement.txt"
IMAGE = ROOT / "doc/cdac_layout.png"

# capm of a 5.5 um unit about its cell origin, in um
PLATE = (-3.48, -2.75, 2.02, 2.75)

DRAWN = [
    ((68, 20), "metal1 shield", "#f2e6a0", 0),
    ((70, 20), "metal3 plates and shield", "#c8c8c8", 0),
    ((71, 20), "metal4 top-plate routes", "#7a3fa0", 0),
    ((65, 20), "diffusion", "#3a9a3a", 0),
    ((66, 20), "poly", "#d03030", 0),
]

GROUPS = [
    (("b9", "b8", "b7", "b6", "b5"), "MSB bits on X", "#2f6fd0"),
    (("cr", "coff", "cofftrim"), "Cr and Coff on X", "#8fb8f0"),
    (("t2", "t1", "t0", "tn"), "trim units on X", "#b71c1c"),
    (("b4", "b3", "b2", "b1", "b0"), "LSB bits on Y", "#2f9f4f"),
    (("ca",), "bridge Ca", "#e08a20"),
    (("cye", "cyetrim", "cterm"), "Cye and terminating unit on Y", "#9fd8a8"),
    (("cz",), "CZ on Z", "#e0c0d8"),
    (("dummy",), "dummy, tied to vss", "#303030"),
]

SHADES = {"b9": 0, "b8": 1, "b7": 2, "b6": 3, "b5": 4, "b4": 0, "b3": 1, "b2": 2, "b1": 3, "b0": 4,
          "t2": 0, "t1": 1, "t0": 2, "tn": 3}


def placement():
    rows = [line.split() for line in PLACEMENT.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 3 for row in rows):
        raise ValueError(f"{PLACEMENT}: garbled placement map")
    return [(group, float(x), float(y)) for group, x, y in rows]


def shade(colour, step):
    """Lighter by a fifth for each step, so the bits of one side can be told apart."""
    value = int(colour[1:], 16)
    channels = [(value >> shift) & 255 for shift in (16, 8, 0)]
    channels = [int(c + (255 - c) * 0.16 * step) for c in channels]
    return (channels[0] << 16) | (channels[1] << 8) | channels[2]


def main():
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    units = placement()

    markers = {}
    for index, (names, _, colour) in enumerate(GROUPS):
        for name in names:
            step = SHADES.get(name, 0)
            key = (index, step)
            if key not in markers:
                markers[key] = (layout.layer(1000 + index, step), shade(colour, step))
            layer = markers[key][0]
            markers[name] = layer
    known = {name for names, _, _ in GROUPS for name in names}
    for group, x, y in units:
        if group not in known:
            raise ValueError(f"unknown group {group} in {PLACEMENT}")
        left, bottom, right, upper = PLATE
        top.shapes(markers[group]).insert(db.DBox(x + left, y + bottom, x + right, y + upper))

    # legend to the right of the buses
    box = top.dbbox()
    legend_layer = layout.layer(1100, 0)
    entries = [(colour, label) for _, label, colour in GROUPS] + [(c, label) for _, label, c, _ in DRAWN[:3]]
    swatch_layers = []
    for row, (colour, label) in enumerate(entries):
        y = box.top - 8 - row * 11
        layer = layout.layer(1200 + row, 0)
        top.shapes(layer).insert(db.DBox(box.right + 8, y - 4, box.right + 16, y + 4))
        top.shapes(legend_layer).insert(db.DText(label, box.right + 19, y))
        swatch_layers.append((layer, int(colour[1:], 16)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "5")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.show_layout(layout, False)
    view.max_hier()
    view.clear_layers()

    def add(layer_index, colour, dither=0, width=1):
        info = layout.get_info(layer_index)
        node = lay.LayerPropertiesNode()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        node.width = width
        view.insert_layer(view.end_layers(), node)

    for (number, datatype), _, colour, dither in DRAWN:
        add(layout.layer(number, datatype), int(colour[1:], 16), dither)
    for key, value in markers.items():
        if isinstance(key, tuple):
            add(value[0], value[1])
    for layer, colour in swatch_layers:
        add(layer, colour)
    add(legend_layer, 0)

    view.zoom_box(db.DBox(box.left - 4, box.bottom - 4, box.right + 150, box.top + 4))
    view.save_image(str(IMAGE), 1100, 600)


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"cdac_layout: {error}")
