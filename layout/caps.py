import gdstk

import kit

# unit counts, may follow the loop design
CF_UNITS = 144
CC_UNITS = 48
RZF_L = 173.0            # rzf, um of 1 um rppd

COLUMNS = 16              # active columns, dummies aside
CC_COLUMNS = 6            # cc block width, on the west edge
UNIT = 25.0
CS = 13.0
PITCH = 30.0
RING = 1.0
MARGIN = 2.0              # tie ring to nearest metal

BRIDGE = 6.0              # same-net joints across a gap
ROUTE = 2.0               # exit straps
TAB = 3.6                 # dummy tie tab beyond the mim edge
SHIELD = 1.0              # shield beyond the cc metal5 edge
SLOT = 0.6                # M1.f beside wide metal
SPINE = 2.0

ROWS = -(-(CF_UNITS + CC_UNITS) // COLUMNS)
CC_ROWS = -(-CC_UNITS // CC_COLUMNS)


def um(value):
    return f"{round(value, 3)}u"


def groups():
    """Group of every array site (c, r), dummy ring included: 'cc', 'cf' or 'dummy'."""
    site = {}
    for c in range(COLUMNS + 2):
        for r in range(ROWS + 2):
            site[c, r] = "dummy"
    cc = [(c, r) for r in range(1, CC_ROWS + 1) for c in range(1, CC_COLUMNS + 1)][:CC_UNITS]
    for key in cc:
        site[key] = "cc"
    cf = [(c, r) for r in range(1, ROWS + 1) for c in range(1, COLUMNS + 1) if site[c, r] == "dummy"]
    for key in cf[:CF_UNITS]:
        site[key] = "cf"
    return site


def viagrid(cell, x0, y0, x1, y1):
    """TopVia1 array on a metal5/topmetal1 overlap (x0, y0)-(x1, y1)."""
    size, step, edge = 0.42, 0.84, 0.42
    x = x0 + edge
    while x + size + edge <= x1 + 1e-6:
        y = y0 + edge
        while y + size + edge <= y1 + 1e-6:
            kit.rect(cell, "TopVia1", x, y, x + size, y + size)
            y += step
        x += step


def draw():
    cell = gdstk.Cell("ldo_caps")
    unit = kit.bare(kit.pcell("cmim", "unit", w=um(UNIT), l=um(UNIT)), "caps_unit")
    cs = kit.bare(kit.pcell("cmim", "cs", w=um(CS), l=um(CS)), "caps_cs")
    rzf = kit.bare(kit.pcell("rppd", "rzf", w="1u", l=f"{RZF_L}u", b=0), "caps_rzf")
    tm1 = kit.bare(kit.pcell("via_stack", "m1tm1", b_layer="Metal1", t_layer="TopMetal1"), "caps_m1tm1")
    site = groups()

    # west strip: cs, rzf, then the array
    cs_x = RING + MARGIN + 1.0 + 0.6
    rzf_x = cs_x + CS + 0.6 + 3.0
    x0 = rzf_x + 1.2 + 3.0 + TAB
    y0 = RING + MARGIN + 1.0 + TAB
    span_x = (COLUMNS + 1) * PITCH + UNIT
    span_y = (ROWS + 1) * PITCH + UNIT
    width = x0 + span_x + TAB + MARGIN + RING + 1.0
    height = y0 + span_y + TAB + MARGIN + RING + 1.0

    def origin(c, r):
        return x0 + c * PITCH, y0 + r * PITCH

    for c, r in site:
        cell.add(gdstk.Reference(unit, origin(c, r)))

    # same-net joints, both plates
    lo, hi = (UNIT - BRIDGE) / 2, (UNIT + BRIDGE) / 2
    for (c, r), group in site.items():
        if group == "dummy":
            continue
        x, y = origin(c, r)
        if site.get((c + 1, r)) == group:
            kit.rect(cell, "Metal5", x + UNIT, y + lo, x + PITCH, y + hi)
            kit.rect(cell, "TopMetal1", x + UNIT - 1.0, y + lo, x + PITCH + 1.0, y + hi)
        if site.get((c, r + 1)) == group:
            kit.rect(cell, "Metal5", x + lo, y + UNIT, x + hi, y + PITCH)
            kit.rect(cell, "TopMetal1", x + lo, y + UNIT - 1.0, x + hi, y + PITCH + 1.0)

    # exits through the dummy ring
    mid = UNIT + (PITCH - UNIT) / 2
    cxc_row = 1
    v1_row = 1 + CC_ROWS // 2
    cxf_row = ROWS - 1
    vout_column = COLUMNS // 2
    cxc_y = origin(0, cxc_row)[1] + mid
    v1_y = origin(0, v1_row)[1] + mid
    cxf_y = origin(0, cxf_row)[1] + mid
    vout_x = origin(vout_column, 0)[0] + mid

    # dummy ring, joined on metal5 but where a metal5 exit crosses
    m5_exits = {((0, cxc_row), (0, cxc_row + 1)), ((vout_column, ROWS + 1), (vout_column + 1, ROWS + 1))}
    ring = [(c, 0) for c in range(COLUMNS + 2)] + [(COLUMNS + 1, r) for r in range(1, ROWS + 2)]
    ring += [(c, ROWS + 1) for c in range(COLUMNS, -1, -1)] + [(0, r) for r in range(ROWS, 0, -1)]
    for a, b in zip(ring, ring[1:]):
        (ca, ra), (cb, rb) = sorted((a, b))
        x, y = origin(ca, ra)
        layer = "TopMetal1" if ((ca, ra), (cb, rb)) in m5_exits else "Metal5"
        reach = 1.0 if layer == "TopMetal1" else 0.0
        if rb == ra:
            kit.rect(cell, layer, x + UNIT - reach, y + lo, x + PITCH + reach, y + hi)
        else:
            kit.rect(cell, layer, x + lo, y + UNIT - reach, x + hi, y + PITCH + reach)

    # dummy ties, top plate to bottom plate on the outer side
    for c, r in ring:
        x, y = origin(c, r)
        if c == 0:
            box, plate = (x - TAB, y + lo, x - 0.3, y + hi), (x - TAB, y + lo, x + 1.0, y + hi)
        elif c == COLUMNS + 1:
            box, plate = (x + UNIT + 0.3, y + lo, x + UNIT + TAB, y + hi), (x + UNIT - 1.0, y + lo, x + UNIT + TAB, y + hi)
        elif r == 0:
            box, plate = (x + lo, y - TAB, x + hi, y - 0.3), (x + lo, y - TAB, x + hi, y + 1.0)
        else:
            box, plate = (x + lo, y + UNIT + 0.3, x + hi, y + UNIT + TAB), (x + lo, y + UNIT - 1.0, x + hi, y + UNIT + TAB)
        kit.rect(cell, "Metal5", *box)
        kit.rect(cell, "TopMetal1", *plate)
        if c == 0:
            viagrid(cell, x - TAB, y + lo, x - 1.5, y + hi)
        elif c == COLUMNS + 1:
            viagrid(cell, x + UNIT + 1.5, y + lo, x + UNIT + TAB, y + hi)
        elif r == 0:
            viagrid(cell, x + lo, y - TAB, x + hi, y - 1.5)
        else:
            viagrid(cell, x + lo, y + UNIT + 1.5, x + hi, y + UNIT + TAB)

    # dummies to the tie ring
    for c in (2, COLUMNS - 1):
        x = origin(c, 0)[0] + UNIT / 2
        kit.rect(cell, "Metal5", x - 2.0, RING / 2 - 0.3, x + 2.0, y0 - TAB + 0.5)
        kit.rect(cell, "Metal5", x - 2.0, height - RING / 2 + 0.3, x + 2.0, y0 + span_y + TAB - 0.5)
        for dx in (-1.2, 0.0, 1.2):
            kit.via(cell, x + dx, RING / 2, "Metal1", "Metal5")
            kit.via(cell, x + dx, height - RING / 2, "Metal1", "Metal5")

    # v1: cc top plates straight out west
    x = origin(1, v1_row)[0]
    kit.rect(cell, "TopMetal1", 0.0, v1_y - ROUTE / 2, x + hi, v1_y + ROUTE / 2)
    kit.port(cell, "TopMetal1", "V1", 0.5, v1_y)

    # cxc: cc bottom plates out west, then up to the top plate of cs
    x = origin(1, cxc_row)[0]
    kit.rect(cell, "Metal5", 0.0, cxc_y - ROUTE / 2, x + hi, cxc_y + ROUTE / 2)
    kit.port(cell, "Metal5", "CXC", 0.5, cxc_y)
    cs_y = cxc_y - 1.5 - 1.5 - CS - 0.6
    cell.add(gdstk.Reference(cs, (cs_x, cs_y)))
    pad = cs_x + CS / 2
    kit.rect(cell, "Metal5", pad - 1.5, cxc_y - 1.5, pad + 1.5, cxc_y + 1.5)
    kit.rect(cell, "TopMetal1", pad - 1.5, cxc_y - 1.5, pad + 1.5, cxc_y + 1.5)
    viagrid(cell, pad - 1.5, cxc_y - 1.5, pad + 1.5, cxc_y + 1.5)
    kit.rect(cell, "TopMetal1", pad - 1.0, cs_y + CS - 1.0, pad + 1.0, cxc_y)

    # buf: bottom plate of cs
    buf_y = cs_y + CS / 2
    kit.rect(cell, "Metal5", 0.0, buf_y - 2.5, cs_x, buf_y + 2.5)
    kit.port(cell, "Metal5", "BUF", 0.5, buf_y)

    # cc shield on metal1, tied to buf
    # One strip a column, slotted under the gaps, keeps every part under the 30 um that Slt.c
    # allows without slits, because Slt.e1 forbids slit shapes over the mim.
    cc = [key for key, group in site.items() if group == "cc"]
    first, last = min(c for c, _ in cc), max(c for c, _ in cc)
    if len(cc) != (last - first + 1) * CC_ROWS:
        raise ValueError("the cc shield needs cc units in a full rectangle, or it reaches under cf")
    bottom = origin(0, min(r for _, r in cc))[1] - 0.6 - SHIELD
    top = origin(0, max(r for _, r in cc))[1] + UNIT + 0.6 + SHIELD
    west = origin(first, 0)[0] - 0.6 - SHIELD
    east = origin(last, 0)[0] + UNIT + 0.6 + SHIELD
    edges = [west] + [origin(c, 0)[0] + mid + side * SLOT / 2 for c in range(first, last) for side in (-1, 1)] + [east]
    for left, right in zip(edges[::2], edges[1::2]):
        kit.rect(cell, "Metal1", left, bottom, right, top)
    kit.rect(cell, "Metal1", west, bottom, east, bottom + SPINE)

    # buf up to the shield under the cxc exit
    stack = (cs_x - 2.6, buf_y - 2.0, cs_x - 0.8, buf_y + 2.0)
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
        kit.rect(cell, layer, *stack)
    for i in range(3):
        for j in range(6):
            x, y = stack[0] + 0.3 + 0.6 * i, stack[1] + 0.5 + 0.6 * j
            for cut in kit.CUTS:
                kit.rect(cell, cut, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    kit.rect(cell, "Metal1", stack[0], stack[1], stack[2], cxc_y + 1.5)
    kit.rect(cell, "Metal1", stack[0], cxc_y - 1.5, west, cxc_y + 1.5)

    # cxf: cf top plates out west onto rzf's north head
    x = origin(1, cxf_row)[0]
    centre = rzf_x + 0.5
    kit.rect(cell, "TopMetal1", centre - 0.82, cxf_y - ROUTE / 2, x + hi, cxf_y + ROUTE / 2)
    cell.add(gdstk.Reference(tm1, (centre, cxf_y)))
    rzf_y = cxf_y - 2.0 - RZF_L
    cell.add(gdstk.Reference(rzf, (rzf_x, rzf_y)))
    kit.rect(cell, "Metal1", rzf_x + 0.02, rzf_y + RZF_L + 0.13, rzf_x + 0.98, cxf_y + 0.31)

    # cfn: rzf's south head out west on metal2
    cfn_y = rzf_y - 2.0
    kit.rect(cell, "Metal1", rzf_x + 0.02, cfn_y - 0.2, rzf_x + 0.98, rzf_y - 0.13)
    kit.via(cell, centre, cfn_y, "Metal1", "Metal2")
    kit.rect(cell, "Metal2", 0.0, cfn_y - 0.3, centre + 0.2, cfn_y + 0.3)
    kit.port(cell, "Metal2", "CFN", 0.5, cfn_y)

    # vout: cf bottom plates out north
    y = origin(vout_column, ROWS)[1]
    kit.rect(cell, "Metal5", vout_x - ROUTE / 2, y + lo, vout_x + ROUTE / 2, height)
    kit.port(cell, "Metal5", "VOUT", vout_x, height - 0.5)

    # substrate ties
    kit.tap_ring(cell, "ptap1", 0.0, 0.0, width, height, width=RING, prefix="caps_ring")
    kit.port(cell, "Metal1", "VSS", width / 2, RING / 2)
    return cell


if __name__ == "__main__":
    import core
    core.CELLS.setdefault("ldo_caps", "caps")
    core.write("ldo_caps")
