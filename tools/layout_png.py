# ============================================================================
# layout_png.py  generates the layout pictures in doc/img
# ============================================================================
#
# klayout -zz -r tools/layout_png.py -rd cell=NAME [-rd width=600 -rd height=800]
# reads build/layout/NAME.gds and writes doc/img/NAME.png, scaled to fit
# width by height pixels.

import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# The script runs inside klayout -rd, which leaves the variables in globals.
cell = globals().get("cell", "")
width = int(globals().get("width", "600"))
height = int(globals().get("height", "800"))
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
source = os.path.join(root, "build", "layout", cell + ".gds")
target = os.path.join(root, "doc", "img", cell + ".png")
layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def tag_png(path, text):
    # A tEXt chunk right after IHDR says how the picture was made.
    with open(path, "rb") as stream:
        data = stream.read()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        fail(path + " is not a PNG file")
    end = 8 + 12 + struct.unpack(">I", data[8:12])[0]
    body = b"Comment\x00" + text.encode("latin-1")
    chunk = (struct.pack(">I", len(body)) + b"tEXt" + body
             + struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xffffffff))
    with open(path, "wb") as stream:
        stream.write(data[:end] + chunk + data[end:])


def fail(message):
    sys.stderr.write("layout_png: " + message + "\n")
    sys.exit(1)


if not cell:
    fail("no cell given (-rd cell=NAME)")
if not os.path.isfile(source):
    fail("no layout " + source)
if not os.path.isfile(layers):
    fail("no layer properties " + layers)

# ------------------------------------------------------------------ layout --

layout = db.Layout()
layout.read(source)
top = [c for c in layout.top_cells() if c.name == cell]
if len(top) != 1:
    fail(source + " has no top cell " + cell)
box = top[0].dbbox()
if box.empty() or box.width() <= 0 or box.height() <= 0:
    fail(cell + " is empty")

# ------------------------------------------------------------------- image --

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")
index = view.load_layout(source, False)
view.load_layer_props(layers)
view.active_cellview().cell = top[0]
view.max_hier()
view.zoom_box(box.enlarged(box.width() * 0.06, box.height() * 0.03))

scale = min(width / box.width(), height / box.height())
width = max(1, int(round(scale * box.width())))
height = max(1, int(round(scale * box.height())))
os.makedirs(os.path.dirname(target), exist_ok=True)
view.save_image(target, width, height)
if not os.path.isfile(target) or os.path.getsize(target) == 0:
    fail("no image written to " + target)
tag_png(target, "Generated from build/layout/%s.gds by "
        "klayout -zz -r tools/layout_png.py -rd cell=%s" % (cell, cell))
print("layout_png: wrote %s (%d x %d px, %.1f x %.1f um)"
      % (target, width, height, box.width(), box.height()))
