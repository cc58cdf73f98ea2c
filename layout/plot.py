# Picture of the drawn core for the datasheet: doc/plots/core_layout.png, drawn by KLayout's own layout
# view with the kit's layer colours. Run by `make core-plot` as:
# klayout -zz -r layout/plot.py -rd gds=build/core/tupix_core.gds -rd png=doc/plots/core_layout.png
import pya

gds = globals().get("gds", "build/core/tupix_core.gds")
png = globals().get("png", "doc/plots/core_layout.png")
lyp = globals().get("lyp", "")

view = pya.LayoutView()
view.load_layout(gds, True)
if lyp:
    view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()
# 900 x 1000 pixels, palette-friendly: the file stays well under 200 KB
view.save_image(png, 900, 1000)
print("plot.py: wrote", png)
