# Layout plot of the drawn core, run by `make layout-plot` under klayout -zz.
import os
import pya

gds = globals().get("gds", "build/layout/flarix_core.gds")
png = globals().get("png", "doc/plots/flarix_core_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(lyp)
view.max_hier()
# hatching reads poorly at this scale: solid fills, wells left out
for layer in view.each_layer():
    name = layer.source
    if name.startswith("64/20") or name.startswith("64/44"):
        layer.visible = False
    layer.dither_pattern = 0
    layer.transparent = True
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 900, 700)
