# PNG of a GDS with the kit's layer colours, under klayout -zz -r
import json
import os

import pya

params = json.load(open(globals()["params"]))
view = pya.LayoutView()
view.load_layout(params["source"], True)
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(params["png"], params["width"], params["height"])
print("NAMLAY DONE")
