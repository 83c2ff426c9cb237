# KLayout macro: klayout -zz -r layout/render.py -rd gds=GDS -rd png=PNG -rd lyp=LAYER_PROPERTIES
# draws every layer of the top cell with the kit's layer colours, 600 pixels on the long side
import klayout.lay as lay

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
box = view.box()
scale = 600.0 / max(box.width(), box.height())
view.save_image(png, max(200, int(box.width() * scale)), max(200, int(box.height() * scale)))
