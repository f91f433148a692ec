import os
import sys

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
GDS = os.path.join(HERE, "..", "build", "gds")

# block origins in um; the pass device and the divider stay schematic and are shown as boxes
PLACE = {
    "ldo_ea": (6.0, 4.0),
    "ldo_drv": (105.0, 4.0),
    "ldo_buf": (105.0, 90.0),
    "ldo_sense": (105.0, 160.0),
    "ldo_caps": (185.0, 0.0),
}
BOXES = {
    "ldo_pass (schematic)": (0.0, 445.0, 760.0, 545.0),
    "ldo_div (schematic)": (0.0, 230.0, 95.0, 435.0),
}
RUNS = [("V1", "ldo_ea", "ldo_drv"), ("V1", "ldo_drv", "ldo_caps"), ("CFN", "ldo_ea", "ldo_caps"),
        ("BUF", "ldo_buf", "ldo_caps"), ("CXC", "ldo_buf", "ldo_caps"), ("VG", "ldo_drv", "ldo_sense")]

COLOURS = {(31, 0): "#d9ead3", (1, 0): "#6aa84f", (5, 0): "#cc0000", (8, 0): "#3d85c6",
           (10, 0): "#8e7cc3", (30, 0): "#e69138", (67, 0): "#a61c00", (36, 0): "#f1c232",
           (126, 0): "#999999"}


def load():
    blocks = {}
    for name in PLACE:
        path = os.path.join(GDS, name + ".gds")
        if not os.path.exists(path):
            raise SystemExit(f"plan: {path} is missing; run make layout first")
        lib = gdstk.read_gds(path)
        tops = [c for c in lib.top_level() if c.name == name]
        if not tops:
            raise SystemExit(f"plan: {path} has no top cell {name}")
        blocks[name] = tops[0]
    return blocks


def ports(cell, origin):
    out = {}
    for label in cell.labels:
        out.setdefault(label.text, (label.origin[0] + origin[0], label.origin[1] + origin[1]))
    return out


def main(argv):
    blocks = load()
    where = {name: ports(cell, PLACE[name]) for name, cell in blocks.items()}
    for net, a, b in RUNS:
        if net not in where[a] or net not in where[b]:
            raise SystemExit(f"plan: no {net} label in {a} or {b}")
        (xa, ya), (xb, yb) = where[a][net], where[b][net]
        print(f"run {net} {a} -> {b}: {abs(xa - xb) + abs(ya - yb):.0f} um")
    if "--png" not in argv:
        return 0

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Polygon, Rectangle

    fig, ax = plt.subplots(figsize=(6.4, 5.2), dpi=110)
    for name, cell in blocks.items():
        ox, oy = PLACE[name]
        flat = cell.copy(name + "_flat").flatten()
        for poly in flat.polygons:
            colour = COLOURS.get((poly.layer, poly.datatype))
            if colour:
                ax.add_patch(Polygon(poly.points + (ox, oy), closed=True, lw=0, fc=colour, alpha=0.8))
        (x0, y0), (x1, y1) = cell.bounding_box()
        ax.add_patch(Rectangle((x0 + ox, y0 + oy), x1 - x0, y1 - y0, fill=False, lw=0.6, ec="k"))
        ax.text(x0 + ox, y1 + oy + 4, name, fontsize=7)
    for text, (x0, y0, x1, y1) in BOXES.items():
        ax.add_patch(Rectangle((x0, y0), x1 - x0, y1 - y0, fill=False, lw=0.6, ls="--", ec="0.4"))
        ax.text(x0 + 4, y0 + 6, text, fontsize=7, color="0.3")
    ax.set_aspect("equal")
    ax.autoscale()
    ax.set_xlabel("um")
    ax.set_ylabel("um")
    ax.set_title("gloam-rail drawn core (plan view)", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[argv.index("--png") + 1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
