# PNG views of the drawn blocks for the docs:
#   klayout -zz -r layout/snapshot.py   (after make layout)
import os

import pya

KIT = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout'
VIEWS = [
    ('build/layout/rubato_array.gds', 'doc/layout_array.png', 1600),
    ('build/layout/rubato_ladder.gds', 'doc/layout_ladder.png', 700),
]

for gds, png, width in VIEWS:
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(KIT + '/tech/sg13g2.lyp')
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(120, int(width * box.height() / box.width()))
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.set_config('text-visible', 'false')
    view.save_image(png, width, height)
    print(png, width, height)
