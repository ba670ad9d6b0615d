"""Picture of a drawn layout."""

import os
import sys
from pathlib import Path

import klayout.lay as lay


def main(gds, png, width=1200, height=700):
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png} from {gds}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
