# PNG of a drawn block: klayout -zz -rd gds=build/gds/aitrx_pa1.gds -rd png=docs/layout_aitrx_pa1.png -r layout/png.py
import pya

view = pya.LayoutView()
view.load_layout(gds, "sg13g2")
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, int(size) if "size" in globals() else 600, int(size) if "size" in globals() else 600)
