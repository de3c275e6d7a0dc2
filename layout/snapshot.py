# ==============================================================================
# snapshot.py - PNG of a GDS with the kit's layer colours
# ==============================================================================
# Run as: klayout -zz -r layout/snapshot.py -rd gds=IN.gds -rd png=OUT.png
#         -rd lyp=LAYER_PROPERTIES [-rd width=PIXELS]

import pya

width = int(globals().get("width", "900"))

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()

box = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = max(1, round(width*box.height()/box.width()))
view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
