"""Draw the Lintrel blocks to GDS."""

import argparse
import importlib
import os
import sys
import traceback

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

BLOCKS = {
    "lintrel_csa": "csa",
    "lintrel_gain": "gain",
    "lintrel_disc": "disc",
    "lintrel_sf": "sf",
    "lintrel_replica": "replica",
    "lintrel_tdac": "tdac",
    "lintrel_inj": "inj",
    "lintrel_channel": "channel",
}

# drawing order and colours of the plot, bottom layer first
PLOT_LAYERS = [
    ((64, 20), "#c8c8c8", 0.35),
    ((65, 20), "#2e9e3a", 0.55),
    ((65, 44), "#7fbf3f", 0.55),
    ((66, 20), "#d0312d", 0.60),
    ((67, 20), "#8a5cc2", 0.35),
    ((68, 20), "#3b6fd1", 0.35),
    ((69, 20), "#d18a2e", 0.35),
    ((70, 20), "#2eb8b8", 0.30),
    ((89, 44), "#1f5f5f", 0.40),
    ((71, 20), "#b83290", 0.30),
    ((72, 20), "#e0a000", 0.40),
]


def draw_block(cell_name):
    """Import the block's module and return the gdstk cell its draw() makes."""
    module_name = BLOCKS[cell_name]
    if not os.path.exists(os.path.join(HERE, module_name + ".py")):
        raise RuntimeError(f"layout/{module_name}.py is missing")
    module = importlib.import_module(module_name)
    cell = module.draw()
    if not isinstance(cell, gdstk.Cell) or cell.name != cell_name:
        raise RuntimeError(f"layout/{module_name}.py draw() must return a gdstk.Cell named {cell_name}")
    return cell


def write_gds(cell, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(cell, *cell.dependencies(True))
    library.write_gds(path)


def write_png(cell, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    flat = cell.copy(cell.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    scale = 6.0 / max(x1 - x0, y1 - y0)
    figure = plt.figure(figsize=((x1 - x0) * scale, (y1 - y0) * scale), dpi=100)
    axes = figure.add_axes([0, 0, 1, 1])
    for (layer, datatype), colour, alpha in PLOT_LAYERS:
        shapes = [polygon.points for polygon in flat.polygons
                  if polygon.layer == layer and polygon.datatype == datatype]
        if shapes:
            axes.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.axis("off")
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", help="cells to draw (default: every block with a module)")
    parser.add_argument("--out", default="build/gds", help="folder for CELL.gds")
    parser.add_argument("--png", help="folder for a small CELL.png of each cell")
    args = parser.parse_args()

    cells = args.cells or [name for name, module in BLOCKS.items()
                           if os.path.exists(os.path.join(HERE, module + ".py"))]
    os.makedirs(args.out, exist_ok=True)
    if args.png:
        os.makedirs(args.png, exist_ok=True)

    failed = []
    for name in cells:
        if name not in BLOCKS:
            print(f"draw: {name}: no such block (known: {', '.join(BLOCKS)})", file=sys.stderr)
            failed.append(name)
            continue
        try:
            cell = draw_block(name)
            path = os.path.join(args.out, name + ".gds")
            write_gds(cell, path)
            print(f"draw: {name}: wrote {path}")
            if args.png:
                png = os.path.join(args.png, name + ".png")
                write_png(cell, png)
                print(f"draw: {name}: wrote {png} ({os.path.getsize(png) // 1024} kB)")
        except Exception as error:
            traceback.print_exc()
            print(f"draw: {name}: FAILED: {error}", file=sys.stderr)
            failed.append(name)

    if not cells:
        print("draw: no block has a module yet", file=sys.stderr)
        return 1
    if failed:
        print(f"draw: failed: {' '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
