# dtf_tapcore layout picture

import os
import struct
import zlib

import pya

GDS = "build/gds/dtf_tapcore.gds"
PICTURE = "doc/dtf_tapcore.png"
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 1200, 640

# Draw the layout with the kit's layer colours on a white background.
view = pya.LayoutView()
view.load_layout(GDS)
if os.path.exists(TECH):
    view.load_layer_props(TECH)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()

# Save the picture.
print(f"plot: drawing {GDS}")
view.save_image_with_options(PICTURE, WIDTH, HEIGHT, 0, 1, 0.0, pya.DBox(), False)

# Add the generator note as a text chunk after the header.
with open(PICTURE, "rb") as source:
    data = source.read()
text = b"Software\x00layout/plot.py (klayout -zz -r layout/plot.py) from build/gds/dtf_tapcore.gds"
chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
header_end = 8 + 25
with open(PICTURE, "wb") as target:
    target.write(data[:header_end] + chunk + data[header_end:])
print(f"plot: wrote {PICTURE}, {len(data) + len(chunk)} bytes")
