# Layout picture for the docs

import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) != 4:
    sys.exit("usage: render.py LAYOUT.gds LAYERS.lyp PICTURE.png")
gds, layer_props, picture = sys.argv[1:]

# load the layout with the kit's layer colours
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_props)

# show every level and fit the whole cell
view.max_hier()
view.zoom_fit()
view.save_image(picture, 800, 600)
print(f"render: wrote {picture}")
