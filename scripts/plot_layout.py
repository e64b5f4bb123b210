"""PNG of the drawn core from its GDS, with the kit's layer colours: klayout -zz -r scripts/plot_layout.py -rd gds=IN -rd png=OUT"""

import os

import pya

pdk = os.environ["PDK_ROOT"]
view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image_with_options(png, 1600, 500, 0, 0, 0, pya.DBox(), False)
