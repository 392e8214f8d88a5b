#!/usr/bin/env python3
"""Draws a block's GDS to a PNG in the kit's layer colours, every level of its hierarchy.

    $PYTHON_EXE layout/plot.py build/layout/dco_fine.gds doc/plots/dco_fine_layout.png
"""
import os
import sys

import klayout.lay as lay

# the layers a reader follows: wells, diffusion, poly, contacts and the metals up to metal 3
SHOWN = {'64/20', '65/20', '65/44', '66/20', '66/44', '67/20', '67/44', '68/20', '68/44',
         '69/20', '69/44', '70/20'}
WIDTH = 1800


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'),
                                       'sky130A/libs.tech/klayout/tech/sky130A.lyp'))
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        source = node.source.split('@')[0]
        node.visible = source in SHOWN
        it.next()
    view.set_config('background-color', '#ffffff')
    view.set_config('grid-visible', 'false')
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    view.save_image(png, WIDTH, round(WIDTH * box.height() / box.width()))


if __name__ == '__main__':
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    main(*sys.argv[1:])
