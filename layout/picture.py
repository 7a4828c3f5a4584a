"""Writes a PNG of a drawn cell for doc/ (make pictures): python layout/picture.py CELL.gds OUT.png [width]"""

import sys

import klayout.lay as lay


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox()
    height = max(160, round(width * box.height() / box.width()))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:4]))
