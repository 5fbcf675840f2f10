"""Two of the kit's rules measured over a whole GDS, every cell flattened: the largest distance
from an N+ area outside a well to the nearest substrate tie (LU.b, at most 20 um), and the
narrowest space beside a wide line on Metal1 to Metal5 and TopMetal2."""
import argparse
import sys

import numpy as np
import klayout.db as db

ACTIV, GATPOLY, CONT, NWELL, PSD = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
          "Metal5": (67, 0), "TopMetal2": (134, 0)}

# wide-line rules: layer group, wider than (um), parallel run above (um), space at least (um)
WIDE_RULES = [
    ("Metal1", ["Metal1"], 0.3, 1.0, 0.22),
    ("Metal2-5", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("Metal2-5 wide10", ["Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("TopMetal2", ["TopMetal2"], 5.0, 50.0, 5.0),
]
SAMPLE_UM = 0.25   # grid of the points taken inside each N+ area


def flat(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def tie_distance(layout):
    """(worst distance in um, its point) from N+ outside a well to the nearest substrate tie."""
    dbu = layout.dbu
    activ, psd, nwell = flat(layout, ACTIV), flat(layout, PSD), flat(layout, NWELL)
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(flat(layout, CONT))
    if nplus.is_empty():
        raise ValueError("no N+ area outside a well")
    if ties.is_empty():
        raise ValueError("no substrate tie")
    boxes = np.array([[b.left, b.bottom, b.right, b.top] for b in
                      (p.bbox() for p in ties.decompose_trapezoids_to_region().each())], float) * dbu
    points = []
    step = SAMPLE_UM / dbu
    for poly in nplus.decompose_trapezoids_to_region().each():
        b = poly.bbox()
        xs = np.unique(np.append(np.arange(b.left, b.right, step), b.right))
        ys = np.unique(np.append(np.arange(b.bottom, b.top, step), b.top))
        grid = np.array(np.meshgrid(xs, ys)).reshape(2, -1).T
        inside = [poly.inside(db.Point(int(x), int(y))) for x, y in grid]
        points.append(grid[np.array(inside, bool)])
    points = np.concatenate(points) * dbu
    worst, where = 0.0, None
    for chunk in np.array_split(points, max(1, len(points) // 20000)):
        dx = np.maximum(np.maximum(boxes[None, :, 0] - chunk[:, None, 0], chunk[:, None, 0] - boxes[None, :, 2]), 0)
        dy = np.maximum(np.maximum(boxes[None, :, 1] - chunk[:, None, 1], chunk[:, None, 1] - boxes[None, :, 3]), 0)
        nearest = np.hypot(dx, dy).min(axis=1)
        i = int(nearest.argmax())
        if nearest[i] > worst:
            worst, where = float(nearest[i]), (float(chunk[i, 0]), float(chunk[i, 1]))
    return worst, where


def wide_space(layout, layers, wider, run, reach=2.0):
    """Narrowest space (um) between a part of a line wider than `wider` and any other metal of the
    same layer, over a parallel run above `run`; (None, None) if no such pair lies within reach."""
    dbu = layout.dbu
    best, where = None, None
    for name in layers:
        metal = flat(layout, METALS[name])
        if metal.is_empty():
            continue
        half = int(round(wider / 2 / dbu)) + 1
        wide = metal.sized(-half).sized(half) & metal
        if wide.is_empty():
            continue
        wide_edges = wide.edges() & metal.edges()
        pairs = wide_edges.separation_check(metal.edges(), int(round(reach / dbu)), False,
                                            db.Metrics.Projection)
        for pair in pairs.each():
            length = min(pair.first.length(), pair.second.length()) * dbu
            if length <= run:
                continue
            d = pair.distance() * dbu
            if d > 0 and (best is None or d < best):
                c = pair.bbox().center()
                best, where = d, (name, c.x * dbu, c.y * dbu)
    return best, where


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    args = parser.parse_args()
    layout = db.Layout()
    try:
        layout.read(args.gds)
        if layout.top_cell() is None:
            raise ValueError("no top cell")
        worst, where = tie_distance(layout)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"kit_rules.py: {args.gds}: {error}")
    failed = worst > 20.0
    print(f"tie_distance_max_um = {worst:.2f}   (LU.b, at most 20; at {where[0]:.2f}, {where[1]:.2f})")
    for label, layers, wider, run, least in WIDE_RULES:
        space, at = wide_space(layout, layers, wider, run, reach=max(5.0, 2 * least))
        key = "wide_space_" + label.lower().replace("-", "").replace(" ", "_") + "_um"
        if space is None:
            print(f"{key} = none   (no {label} line wider than {wider} um has metal within reach)")
            continue
        failed |= space < least - 1e-6
        print(f"{key} = {space:.3f}   (at least {least}; {at[0]} at {at[1]:.2f}, {at[2]:.2f})")
    if failed:
        sys.exit("kit_rules.py: a rule is broken")


if __name__ == "__main__":
    main()
