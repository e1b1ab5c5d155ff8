# Picture of a GDS, for `klayout -zz -r layout/picture.py -rd gds=FILE -rd png=FILE [-rd width=1600]`
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, True)  # noqa: F821, set by -rd
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
pixels = int(globals().get("width", "1600"))
box = view.active_cellview().cell.dbbox()
view.save_image(png, pixels, max(1, round(pixels * box.height() / box.width())))  # noqa: F821
