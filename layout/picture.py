import os

import pya

# gds and png are given with -rd
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp'))
view.max_hier()
view.set_config('background-color', '#ffffff')
view.set_config('grid-visible', 'false')
view.set_config('text-visible', 'false')
view.zoom_fit()

# the image takes the aspect of the drawing, so little of it is margin
box = view.active_cellview().layout().top_cell().dbbox()
width = 1200
view.save_image(png, width, round(width * box.height() / box.width()) + 40)
