import os
import sys

import klayout.lay as lay

WIDTH = 900
HEIGHT = 900  # at most; the picture takes the cell's own proportions
MARGIN = 1.05

# Layers shown, so that the picture stays readable at this size
SHOWN = {"Metal1", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM", "NWell", "Activ", "GatPoly"}


def main(gds, png):
    if not os.path.isfile(gds):
        print(f"plot_layout: no layout at {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    # Hidden unless named above
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = props.source_name in SHOWN or props.name.split(".")[0] in SHOWN
        view.set_layer_properties(layer, props)
        layer.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.cellview(0).layout().top_cell().dbbox()
    height = min(HEIGHT, round(WIDTH * MARGIN * box.height() / box.width()))
    view.zoom_fit()
    view.save_image(png, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1], sys.argv[2]))
