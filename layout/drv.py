import gdstk

import kit
from ea import Row, mos, um

RING = 1.0
CLEAR = 2.0               # devices to the tie ring
SPINE = 1.0
ROW_GAP = 2.0
ROW_GAP_ALIKE = 1.2

# east spines, west to east; v1 alone on the west edge
NETS = ["VIN", "VSS", "PB", "NB", "A", "DL", "X", "Y", "VG", "PD", "S6", "S6L", "S6H"]
PORTS = ["VIN", "VSS", "PB", "NB"]


def finger(d, g, s, west_drain, w=0.5, l=1.0):
    """One nmos finger of v1's matched row, drain to the west or to the east."""
    item = mos("n", w, l, 1, d, g, s)
    if west_drain:
        item["strips"] = [d, s]
    return item


def dummy(kind, w, l, net):
    return dict(item="mos", kind=kind, w=w, l=l, ng=1, strips=[net, net], gate=net)


def m7b(west):
    item = mos("n", 13.0, 0.6, 13, "VG", "A", "VSS")
    if not west:
        item["strips"] = item["strips"][::-1]
    return item


RS = dict(w=0.5, l=20.0)
RS_PITCH = 2.5
RS_DROP = 1.0

# bottom to top
ROWS = [
    # output mirror, m7a inside m7b
    ("n", "VSS", [dummy("n", 1.0, 0.6, "VSS"), m7b(True), mos("n", 1.0, 0.6, 1, "A", "A", "VSS"),
                  m7b(False), dummy("n", 1.0, 0.6, "VSS")]),

    # low-clamp follower, high-clamp sink, detector sinks and diodes
    ("n", "VSS", [
        mos("n", 10.0, 1.0, 2, "VIN", "DL", "V1"),
        mos("n", 4.0, 2.0, 4, "V1", "Y", "VSS"),
        mos("n", 1.0, 2.0, 1, "Y", "NB", "VSS"),
        mos("n", 1.0, 2.0, 1, "PD", "NB", "VSS"),
        mos("n", 1.0, 2.0, 1, "Y", "Y", "VSS"),
        mos("n", 1.0, 2.0, 1, "PD", "PD", "VSS"),
    ]),

    # m6 with its replicas, symmetric about m6h
    ("n", "VSS", [
        dummy("n", 0.5, 1.0, "VSS"),
        finger("DL", "V1", "S6L", True),
        finger("A", "V1", "S6", True),
        finger("A", "V1", "S6", True),
        finger("X", "V1", "S6H", True),
        finger("A", "V1", "S6", False),
        finger("A", "V1", "S6", False),
        finger("DL", "V1", "S6L", False),
        dummy("n", 0.5, 1.0, "VSS"),
    ]),

    # detector mirror mpy, mpx, mpw
    ("p", "VIN", [dummy("p", 2.0, 2.0, "VIN"), mos("p", 2.0, 2.0, 1, "Y", "X", "VIN"),
                  mos("p", 12.0, 2.0, 6, "X", "X", "VIN"), mos("p", 2.0, 2.0, 1, "PD", "X", "VIN"),
                  dummy("p", 2.0, 2.0, "VIN")]),

    # pb sources, the long idl on its own
    ("p", "VIN", [mos("p", 16.0, 2.0, 8, "A", "PB", "VIN"), mos("p", 4.0, 2.0, 2, "VG", "PB", "VIN")]),
    ("p", "VIN", [mos("p", 2.0, 16.0, 1, "DL", "PB", "VIN")]),
]


def draw():
    cell = gdstk.Cell("ldo_drv")
    rows = [Row(f"drv_row{k}", kind, tie, items) for k, (kind, tie, items) in enumerate(ROWS)]

    # west spine for v1, then the rows
    x_v1 = RING + CLEAR + 0.5
    x_row = x_v1 + 1.5 + 1.9
    y = RING + CLEAR + 1.0
    placed = []
    for k, row in enumerate(rows):
        if k:
            below = rows[k - 1]
            alike = (below.kind, below.tie) == (row.kind, row.tie)
            y += ROW_GAP_ALIKE if alike else ROW_GAP
        y -= row.bottom
        cell.add(gdstk.Reference(row.cell, (x_row, y)))
        placed.append((row, y))
        y += row.top
    rows_top = y

    x_spine0 = x_row + max(row.right for row in rows) + 2.0
    spine_x = {net: x_spine0 + k * SPINE for k, net in enumerate(NETS)}
    spine_x["V1"] = x_v1
    # the degeneration nets meet the m6 row's tracks and the column's outputs at like heights
    for k, net in enumerate(("S6", "S6L", "S6H")):
        spine_x[net] = spine_x["PD"] + 1.2 * (k + 1)
    reach = {net: [] for net in spine_x}

    # metal2 tracks; v1 runs west, the rest east
    for row, y0 in placed:
        for (net, side), yt in row.tracks.items():
            xs = [x_row + x for n, s, x in row.vias if n == net and s == side]
            yc = y0 + yt
            if net == "V1":
                kit.rect(cell, "Metal2", x_v1 - 0.2, yc - 0.2, max(xs) + 0.2, yc + 0.2)
            else:
                kit.rect(cell, "Metal2", min(xs) - 0.2, yc - 0.2, spine_x[net] + 0.2, yc + 0.2)
            kit.via(cell, spine_x[net], yc, "Metal2", "Metal3")
            reach[net].append(yc)

    # degeneration: seven 10 kohm units standing east of the spines, r6 | r6l x 2 | r6h x 4
    x_col = spine_x[NETS[-1]] + 0.2 + CLEAR
    y_col = RING + CLEAR + 1.0
    unit = kit.bare(kit.pcell("rppd", "drv_rs", w=um(RS["w"]), l=um(RS["l"]), b=0), "drv_rs")
    xs = [x_col + 0.2 + k * RS_PITCH for k in range(7)]
    for x in xs:
        cell.add(gdstk.Reference(unit, (x, y_col)))
    y_foot, y_head = y_col - 0.28, y_col + RS["l"] + 0.28

    def strap(k, j, y):
        kit.rect(cell, "Metal1", xs[k] + 0.02, y - 0.15, xs[j] + 0.48, y + 0.15)

    def clear_of(net, y):
        east = [n for n in ("S6", "S6L", "S6H") if spine_x[n] >= spine_x[net]]
        return all(abs(y - yt) > 1.1 for n in east for yt in reach[n])

    def out(k, y_pad, net, step, drop=0.0):
        y = y_pad + drop
        while not clear_of(net, y):
            y += step
        kit.rect(cell, "Metal1", xs[k] + 0.02, min(y, y_pad) - 0.15, xs[k] + 0.48, max(y, y_pad) + 0.15)
        kit.via(cell, xs[k] + 0.25, y)
        kit.rect(cell, "Metal2", spine_x[net] - 0.2, y - 0.2, xs[k] + 0.25, y + 0.2)
        kit.via(cell, spine_x[net], y, "Metal2", "Metal3")
        reach[net].append(y)

    def ground(k):
        kit.rect(cell, "Metal1", xs[k] + 0.02, RING / 2, xs[k] + 0.48, y_foot + 0.15)

    out(0, y_head, "S6", 0.5)
    ground(0)
    out(1, y_foot, "S6L", 0.5)
    strap(1, 2, y_head)
    ground(2)
    out(3, y_foot, "S6H", -0.5, -RS_DROP)
    strap(3, 4, y_head)
    strap(4, 5, y_foot)
    strap(5, 6, y_head)
    ground(6)

    width = xs[-1] + 0.7 + CLEAR + RING
    height = rows_top + CLEAR + RING

    # substrate ring
    kit.tap_ring(cell, "ptap1", 0.0, 0.0, width, height, RING, prefix="drv_ring")
    kit.via(cell, spine_x["VSS"], RING / 2, "Metal1", "Metal3")
    reach["VSS"].append(RING / 2)

    for net, x in spine_x.items():
        ys = reach[net]
        ylo, yhi = min(ys), max(ys)
        if net in PORTS:
            yhi = height - RING - 1.0
        kit.rect(cell, "Metal3", x - 0.2, ylo - 0.2, x + 0.2, yhi + 0.2)
        if net in PORTS:
            kit.port(cell, "Metal3", net, x, yhi)
        elif net in ("V1", "VG", "PD"):
            kit.port(cell, "Metal3", net, x, (ylo + yhi) / 2)
    return cell


if __name__ == "__main__":
    import core
    core.CELLS.setdefault("ldo_drv", "drv")
    core.write("ldo_drv")
