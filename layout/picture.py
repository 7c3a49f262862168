import os
import klayout.lay as lay

# Run as: klayout -zz -r layout/picture.py -rd gds=GDS -rd png=PNG
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# 900 pixels on the longer side, the other side following the drawing
box = view.active_cellview().cell.dbbox()
scale = 900.0 / max(box.width(), box.height())
view.save_image(png, max(200, round(box.width() * scale)), max(200, round(box.height() * scale)))
