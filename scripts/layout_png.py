import os

import klayout.db as db
import klayout.lay as lay

GDS = os.environ.get('INTEGRATOR1_GDS', 'build/gds/integrator1.gds')
PNG = os.environ.get('INTEGRATOR1_PNG', 'doc/integrator1.png')
LYP = os.path.join(os.environ['KLAYOUT_PATH'], 'tech', 'sg13g2.lyp')

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()

# hide the capacitor vias and fill-like markers, so the plates and wiring read clearly
hidden = {'129/0', '125/0', '51/0', '52/0', '63/0'}
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    if '%d/%d' % (props.source_layer, props.source_datatype) in hidden:
        props.visible = False
        view.set_layer_properties(layers, props)
    layers.next()

view.zoom_fit()
view.set_config('background-color', '#ffffff')
view.save_image(PNG, 900, 680)
