# ---------------------------------------------------------------------------
# picture.py  PNG of a layout with the kit's layer colours
# ---------------------------------------------------------------------------
# Run as: klayout -b -r layout/picture.py -rd gds=GDS -rd png=PNG

import os

import klayout.lay as lay

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png:
    raise SystemExit("picture.py: give -rd gds=FILE -rd png=FILE")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 900)
print(f"picture = {png}")
