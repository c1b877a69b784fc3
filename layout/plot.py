"""doc/layout.png from the drawn core's GDS (make layout-plot)."""

import sys
from pathlib import Path

import klayout.lay as lay

WIDTH, HEIGHT = 900, 600


def main(gds, png):
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), WIDTH, HEIGHT)
    if not Path(png).is_file():
        raise OSError(f"klayout wrote no {png}")


if __name__ == "__main__":
    try:
        main(*sys.argv[1:3])
    except (FileNotFoundError, OSError, TypeError) as error:
        print(f"plot: {error}", file=sys.stderr)
        sys.exit(1)
