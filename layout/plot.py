#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# plot.py  PNGs of the drawn cells for the README and the datasheet
#-------------------------------------------------------------------------------
# Run:  $PYTHON_EXE layout/plot.py   (after `make layout`)
# Reads build/layout/CELL.gds, shows it with the kit's layer colours and writes
# doc/img/CELL_layout.png, which is committed with this script.
import os

import klayout.lay as lay

LYP = os.path.join(os.environ.get('PDK_ROOT', '/opt/pdk'), 'ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')

# cell -> pixels a micrometre: each picture a few hundred pixels on its long side
CELLS = {'pumod_int': 2, 'pumod_bias': 4, 'pumod_clkgen': 8}


def plot(cell, scale):
    gds = f'build/layout/{cell}.gds'
    png = f'doc/img/{cell}_layout.png'
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config('text-visible', 'false')   # PCell and port texts clutter at this scale
    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box.enlarged(2, 2))
    width = int((box.width() + 4) * scale)
    height = int((box.height() + 4) * scale)
    view.save_image(png, width, height)
    print(f'{png}: {box.width():.2f} x {box.height():.2f} um, {width} x {height} px')


def main():
    for cell, scale in CELLS.items():
        plot(cell, scale)


if __name__ == '__main__':
    main()
