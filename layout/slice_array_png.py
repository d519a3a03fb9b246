# Slice array picture

import os
import struct
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/slice_array.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/slice_array_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Show the whole hierarchy in the kit's colours
print(f"slice_array_png: reading {gds}")
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Draw the whole row, and below it the left end with the dummy and the first slices at the
# picture's own aspect ratio
width = 1120
row_height = 180
detail_height = 980
box = view.cellview(0).layout().top_cell().dbbox()
view.zoom_fit()
row = view.get_pixels(width, row_height)
end = db.DBox(box.left, box.bottom, box.left + box.height() * width / detail_height, box.top)
view.zoom_box(end)
detail = view.get_pixels(width, detail_height)

# Stack the two pictures: each serialised buffer is its width and height, then whole rows
pixels = row.to_bytes()[8:] + detail.to_bytes()[8:]
picture = lay.PixelBuffer.from_bytes(struct.pack("<II", width, row_height + detail_height) + pixels)
picture.write_png(png)
print(f"slice_array_png: wrote {png}, {os.path.getsize(png) // 1024} kB")
