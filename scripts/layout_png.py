# Draws a PNG of a built layout with the kit's layer colours. Run as
#   klayout -zz -rd gds=build/gds/iref.gds -rd lyp=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp \
#       -rd out=docs/iref-layout.png -r scripts/layout_png.py
import sys

import pya

WIDTH = 1200


def fail(message):
    sys.stderr.write(f"layout_png: {message}\n")
    sys.exit(1)


def main():
    names = {name: globals().get(name) for name in ("gds", "lyp", "out")}
    missing = [name for name, value in names.items() if not value]
    if missing:
        fail("missing -rd " + ", ".join(missing))

    layout = pya.Layout()
    try:
        layout.read(names["gds"])
    except RuntimeError as error:
        fail(f"{names['gds']}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        fail(f"{names['gds']}: {len(tops)} top cells where one is expected")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        fail(f"{names['gds']}: the top cell is empty")

    view = pya.LayoutView()
    view.load_layout(names["gds"], True)
    if not view.load_layer_props(names["lyp"]):
        fail(f"{names['lyp']}: no layer properties")
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(1, round(WIDTH * box.height() / box.width()))
    if not view.save_image(names["out"], WIDTH, height):
        fail(f"{names['out']}: not written")
    print(f"layout_png: {names['out']}, {box.width():.3f} by {box.height():.3f} um, {WIDTH} by {height} pixels")


main()
