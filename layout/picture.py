# Layout picture for the docs: python3 layout/picture.py build/layout/adder.gds doc/adder_layout.png
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

COLOURS = [
    ((64, 20), 0xa0a0a0, "nwell"), ((65, 20), 0x00cc66, "diff"), ((65, 44), 0x00994d, "tap"),
    ((66, 20), 0xff3333, "poly"), ((67, 20), 0x9966ff, "li1"), ((68, 20), 0x3366ff, "met1"),
    ((69, 20), 0xff66cc, "met2"), ((70, 20), 0x33cccc, "met3"), ((89, 44), 0xffcc00, "capm"),
    ((71, 20), 0x996633, "met4"),
]

view = lay.LayoutView()
view.load_layout(sys.argv[1], True)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, name in COLOURS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour | 0xff000000
    props.frame_color = colour | 0xff000000
    props.dither_pattern = 5 if name in ("met3", "met4", "capm") else 0
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(sys.argv[2], 900, 1100, 0, 0, 0, db.DBox(), False)

# name the generator inside the PNG, in a tEXt chunk after the header
with open(sys.argv[2], "rb") as handle:
    data = handle.read()
text = b"Software\x00layout/picture.py (make picture) from layout/adder.py"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
end_of_header = 8 + 8 + 13 + 4
with open(sys.argv[2], "wb") as handle:
    handle.write(data[:end_of_header] + chunk + data[end_of_header:])
