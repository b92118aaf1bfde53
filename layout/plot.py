#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plot.py  PNG of the drawn first integrator for the README and the datasheet
#-------------------------------------------------------------------------------
# Run:  $PYTHON_EXE layout/plot.py   (after `make layout`)
# Reads build/layout/pumod_int.gds, shows it with the kit's layer colours and
# writes doc/img/pumod_int_layout.png, which is committed with this script.
import os

import klayout.db as db
import klayout.lay as lay

GDS = 'build/layout/pumod_int.gds'
PNG = 'doc/img/pumod_int_layout.png'
LYP = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')


def main():
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config('text-visible', 'false')   # PCell and port texts clutter at this scale
    box = view.active_cellview().cell.dbbox()
    # the cell is about 4 times as tall as it is wide; 2 px a micrometre
    view.zoom_box(box.enlarged(2, 2))
    width = int((box.width() + 4) * 2)
    height = int((box.height() + 4) * 2)
    view.save_image(PNG, width, height)
    print(f'{PNG}: {box.width():.2f} x {box.height():.2f} um, {width} x {height} px')


if __name__ == '__main__':
    main()
