import argparse
from pathlib import Path

import gdstk
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection

# Drawn in this order, so metals lie over the devices
LAYERS = [
    ((64, 20), "nwell", "#e6d9a8", 0.5),
    ((65, 20), "diff", "#4caf50", 0.8),
    ((65, 44), "tap", "#2e7d32", 0.8),
    ((66, 20), "poly", "#d32f2f", 0.7),
    ((67, 20), "li1", "#7b1fa2", 0.35),
    ((68, 20), "met1", "#1976d2", 0.3),
    ((69, 20), "met2", "#ff9800", 0.3),
]


def draw(axis, polygons, window, title):
    for key, name, colour, alpha in LAYERS:
        shapes = [polygon.points for polygon in polygons.get(key, [])]
        axis.add_collection(PolyCollection(shapes, facecolors=colour, edgecolors="none", alpha=alpha, label=name))
    axis.set_xlim(window[0], window[2])
    axis.set_ylim(window[1], window[3])
    axis.set_aspect("equal")
    axis.set_title(title, fontsize=10)
    axis.set_xlabel("um")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    args = parser.parse_args()

    top = next(cell for cell in gdstk.read_gds(args.gds).cells if cell.name == "tapram_array")
    polygons = {}
    for polygon in top.get_polygons():
        polygons.setdefault((polygon.layer, polygon.datatype), []).append(polygon)
    (left, bottom), (right, high) = top.bounding_box()

    figure, (whole, detail) = plt.subplots(1, 2, figsize=(12, 6.2), gridspec_kw={"width_ratios": [1, 1.15]})
    draw(whole, polygons, (left, bottom, right, high), "tapram_array")
    # Replica pair, its dummy column, the last data column and the precharge row
    draw(detail, polygons, (right - 5 * 2.2, high - 10.5, right, high), "replica pair, right dummy column, precharge row")
    detail.legend(loc="lower left", fontsize=8, framealpha=0.9)
    figure.tight_layout()
    args.png.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(args.png, dpi=90, metadata={"Description": f"Written by layout/plot.py from {args.gds}"})


if __name__ == "__main__":
    main()
