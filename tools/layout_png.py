"""Layout picture"""
import argparse
import os

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=1200)
    parser.add_argument("--box", type=float, nargs=4, help="zoom to x0 y0 x1 y1 in um")
    args = parser.parse_args()

    # draw with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(args.gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                       "tech", "sg13g2.lyp"))
    view.max_hier()
    if args.box:
        import klayout.db as db
        view.zoom_box(db.DBox(*args.box))
    else:
        view.zoom_fit()
    view.save_image(args.out, args.width, args.height)
    print(f"layout_png: wrote {args.out}")


if __name__ == "__main__":
    main()
