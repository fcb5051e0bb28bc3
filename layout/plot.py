"""Draw build/layout/nlqsi_core.gds into a small PNG with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=900, height=700):
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.load_layout(gds)
    if os.path.exists(kit):
        view.load_layer_props(kit)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    print(f"wrote {png}: {box.width():.0f} x {box.height():.0f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])
