#!/usr/bin/env python3
import pathlib
import sys

import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
LAYERS = {  # layer: (fill, frame, dither pattern)
    (64, 20): (0xd0d0a0, 0xa0a070, 1),   # nwell
    (65, 20): (0x40c040, 0x208020, 0),   # diffusion
    (66, 20): (0xe04040, 0xa02020, 0),   # poly
    (67, 20): (0x8080ff, 0x4040c0, 5),   # local interconnect
    (68, 20): (0x4060e0, 0x2040a0, 9),   # metal 1
    (69, 20): (0xc060c0, 0x904090, 9),   # metal 2
    (70, 20): (0x40b0b0, 0x208080, 9),   # metal 3
    (89, 44): (0xf0a020, 0xb07010, 0),   # MIM
    (71, 20): (0x606060, 0x303030, 13),  # metal 4
}

source = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "layout" / "column_slice.gds"
target = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc" / "column_slice.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(str(source), False)
view.max_hier()
for (layer, datatype), (fill, frame, pattern) in LAYERS.items():
    properties = lay.LayerPropertiesNode()
    properties.source = f"{layer}/{datatype}@{index + 1}"
    properties.fill_color = fill
    properties.frame_color = frame
    properties.dither_pattern = pattern
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(str(target), 520, 900)
