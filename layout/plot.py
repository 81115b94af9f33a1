# Layout pictures for doc/

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main():
    parser = argparse.ArgumentParser(description="Draws each cell's GDS as a PNG with the kit's layer colours.")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--gds", default=str(ROOT / "build/gds"))
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--pixels", type=int, default=900)
    parser.add_argument("--file", help="draw this GDS instead, under the one name given (such as the flow's 6_final.gds)")
    args = parser.parse_args()
    if args.file and len(args.cells) != 1:
        parser.error("--file takes exactly one name")

    for name in args.cells:
        source = Path(args.file) if args.file else Path(args.gds) / f"{name}.gds"
        view = lay.LayoutView()
        view.load_layout(str(source), True)
        view.load_layer_props(str(LAYERS))
        view.max_hier()
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.set_config("text-visible", "true")
        view.zoom_fit()
        box = view.active_cellview().cell.bbox().to_dtype(view.active_cellview().layout().dbu)
        height = round(args.pixels * box.height() / box.width())
        path = Path(args.out) / f"layout_{name}.png"
        view.save_image(str(path), args.pixels, height)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
