# png.py: a picture of the routed sequencer (fpd_seq after the stock flow) for the docs, with the
# kit's layer colours: the metals only (Metal1 rails and cell pins, Metal2-Metal5 routing, the
# power rings and stripes on TopMetal1-2); the cells' front-end layers and labels are hidden.
#   klayout -zz -r flow/png.py -rd gds=build/flow/results/ihp-sg13g2/fpd_seq/base/6_final.gds \
#           -rd png=docs/fpd_seq_routed.png
import os
import pya

gds = globals().get("gds", "build/flow/results/ihp-sg13g2/fpd_seq/base/6_final.gds")
png = globals().get("png", "docs/fpd_seq_routed.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
METALS = {8, 10, 30, 50, 67, 126, 134}   # Metal1-Metal5, TopMetal1, TopMetal2 (GDS layer numbers)
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = lp.source_layer in METALS and lp.source_datatype == 0
    view.set_layer_properties(it, lp)
    it.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 640, 640)
