# pipsar core layout picture
import os
import klayout.lay as lay

GDS = globals().get("gds", "build/layout/core.gds")
PNG = globals().get("png", "doc/core_layout.png")
PROPS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# draw every layer in the kit's colours, all levels down
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPS)
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()

# keep the picture small, 1000 pixels tall
box = view.cellview(0).layout().top_cell().dbbox()
height = 1000
width = max(200, int(height * box.width() / box.height()))
view.save_image(PNG, width, height)
print(f"picture.py: wrote {PNG}, {width} by {height} pixels")
