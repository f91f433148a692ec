import gdstk

import kit
from ea import Row, mos

RING = 1.0
CLEAR = 2.0               # devices to the tie ring
SPINE = 1.0

# rzc as one serpentine: 60 stripes of 40.95 um at the kit's least poly space
RZC = dict(w="0.5u", l="40.95u", b=59, ps="0.18u")
RZC_WIDTH = 40.82         # salicide block, from the pcell's origin
RZC_HEIGHT = 42.325
RZC_BELOW = 0.71          # implant below the origin
HEAD_WEST = 0.25          # head centres from the origin
HEAD_EAST = 40.37
HEAD_Y = -0.33

NETS = ["VIN", "VSS", "PB", "BUF"]
PORTS = ["VIN", "PB"]


def draw():
    cell = gdstk.Cell("ldo_buf")
    rows = [
        Row("buf_row0", "n", "VSS", [mos("n", 5.0, 1.0, 1, "BUF", "BUF", "VSS")]),
        Row("buf_row1", "p", "VIN", [mos("p", 6.0, 2.0, 3, "BUF", "PB", "VIN")]),
    ]

    # rows, west
    x_row = RING + CLEAR + 1.9
    y = RING + CLEAR + 2.0
    placed = []
    for k, row in enumerate(rows):
        if k:
            y += 2.0
        y -= row.bottom
        cell.add(gdstk.Reference(row.cell, (x_row, y)))
        placed.append((row, y))
        y += row.top
    rows_top = y

    x_spine0 = x_row + max(row.right for row in rows) + 2.0
    spine_x = {net: x_spine0 + k * SPINE for k, net in enumerate(NETS)}
    reach = {net: [] for net in NETS}

    for row, y0 in placed:
        for (net, side), yt in row.tracks.items():
            xs = [x_row + x for n, s, x in row.vias if n == net and s == side]
            yc = y0 + yt
            kit.rect(cell, "Metal2", min(xs) - 0.2, yc - 0.2, spine_x[net] + 0.2, yc + 0.2)
            kit.via(cell, spine_x[net], yc, "Metal2", "Metal3")
            reach[net].append(yc)

    # rzc, heads down
    rx = spine_x["BUF"] + 3.0
    ry = RING + CLEAR + RZC_BELOW + 2.0
    rzc = kit.bare(kit.pcell("rppd", "rzc", **RZC), "buf_rzc")
    cell.add(gdstk.Reference(rzc, (rx, ry)))
    width = rx + RZC_WIDTH + CLEAR + RING
    height = max(rows_top, ry + RZC_HEIGHT) + CLEAR + RING

    # buf: spine to the west head, then out east under the resistor
    y_buf = ry - 2.4
    y_cxc = ry - 1.6
    x = rx + HEAD_WEST
    kit.rect(cell, "Metal1", x - 0.2, y_buf, x + 0.2, ry + HEAD_Y + 0.1)
    kit.via(cell, x, y_buf)
    kit.rect(cell, "Metal2", spine_x["BUF"] - 0.2, y_buf - 0.2, width, y_buf + 0.2)
    kit.via(cell, spine_x["BUF"], y_buf, "Metal2", "Metal3")
    reach["BUF"].append(y_buf)
    kit.port(cell, "Metal2", "BUF", width - 0.3, y_buf)

    # cxc: east head out east
    x = rx + HEAD_EAST
    kit.rect(cell, "Metal1", x - 0.2, y_cxc, x + 0.2, ry + HEAD_Y + 0.1)
    kit.via(cell, x, y_cxc)
    kit.rect(cell, "Metal2", x - 0.2, y_cxc - 0.2, width, y_cxc + 0.2)
    kit.port(cell, "Metal2", "CXC", width - 0.3, y_cxc)

    # substrate ring
    kit.tap_ring(cell, "ptap1", 0.0, 0.0, width, height, RING, prefix="buf_ring")
    kit.via(cell, spine_x["VSS"], RING / 2, "Metal1", "Metal3")
    reach["VSS"].append(RING / 2)
    kit.port(cell, "Metal1", "VSS", width / 2, RING / 2)

    for net in NETS:
        ys = reach[net]
        ylo, yhi = min(ys), max(ys)
        if net in PORTS:
            yhi = height - RING - 1.0
        kit.rect(cell, "Metal3", spine_x[net] - 0.2, ylo - 0.2, spine_x[net] + 0.2, yhi + 0.2)
        if net in PORTS:
            kit.port(cell, "Metal3", net, spine_x[net], yhi)
    return cell


if __name__ == "__main__":
    import core
    core.CELLS.setdefault("ldo_buf", "buf")
    core.write("ldo_buf")
