# png.py: a picture of the drawn core for the docs, with the kit's layer colours.
#   klayout -zz -r layout/png.py -rd gds=build/layout/fpd_core.gds -rd png=docs/fpd_core_layout.png
# Left: the whole core (24 um x 277 um): pixels at the top, the column circuits, the MIM column.
# Right: the pixels and column circuits (the top 80 um) three times larger. Labels are left out.
import os
import pya

gds = globals().get("gds", "build/layout/fpd_core.gds")
png = globals().get("png", "docs/fpd_core_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
ZOOM, GAP = 3.0, 16.0          # magnification of the right-hand view; space between the views (um)

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
layout = view.cellview(0).layout()
core = layout.top_cell()
whole = core.dbbox()
part = pya.DBox(whole.left, whole.top - 80.0, whole.right, whole.top)
clip = layout.clip(core.cell_index(), part)
figure = layout.create_cell("figure")
figure.insert(pya.DCellInstArray(core.cell_index(), pya.DTrans()))
shift = pya.DVector(whole.right + GAP - ZOOM * part.left, whole.top - ZOOM * part.top)
figure.insert(pya.DCellInstArray(clip, pya.DCplxTrans(ZOOM, 0, False, shift)))
view.cellview(0).cell = figure
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
box = figure.dbbox()
height = 1200
view.save_image(png, int(height * box.width() / box.height()) + 8, height)
