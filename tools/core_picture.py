# ----------------------------------------------------------------------------
# core_picture.py     Picture of a drawn block for the datasheet
# ----------------------------------------------------------------------------

# Generates doc/plots/NAME.png from build/layout/NAME.gds. Run through
# `make plots`, with the Python that has the klayout module (PYTHON_EXE).

import os
import sys

import klayout.db as db
import klayout.lay as lay

PIXELS_PER_UM = 4
WIDTH_RANGE   = (400, 1400)


def fail(message):
    sys.exit(f"core_picture: {message}")


def main():
    if len(sys.argv) != 3:
        fail("usage: core_picture.py LAYOUT.gds OUT.png")
    gds, out = sys.argv[1], sys.argv[2]
    if not os.path.isfile(gds):
        fail(f"{gds} is missing, run make layout")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)

    # The kit's colours where the PDK has them, KLayout's own otherwise.
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    properties = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.isfile(properties):
        view.load_layer_props(properties)
        print(f"core_picture: layer properties from {properties}")
    else:
        print(f"core_picture: no {properties}, default layer colours")
    view.max_hier()
    view.zoom_fit()

    # Small blocks are drawn at a few pixels a micrometre, which keeps their
    # MIM stipple from filling the file.
    cell = view.active_cellview().cell
    box = cell.dbbox()
    width = min(max(round(PIXELS_PER_UM * box.width()), WIDTH_RANGE[0]), WIDTH_RANGE[1])
    height = max(200, round(width * box.height() / box.width()))
    view.save_image_with_options(out, width, height, 1, 1, 0, db.DBox(), False)
    print(f"core_picture: {out}, {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
