import math

import gdstk

import kit

GAP = 0.6          # active to active between devices in a row
PITCH = 0.8        # metal2 track pitch
SPINE = 1.0        # metal3 spine pitch
ROW_GAP = 2.0
ROW_GAP_ALIKE = 1.2   # nwell to nwell stays at 1.8 um under a single gate track
RING = 1.0

# west to east; V1 and CFN last, on the east edge facing the driver and the capacitor array
NETS = ["VIN", "VSS", "IBIAS", "SB", "NB", "PB", "VTB", "VNS", "VCN", "VCP", "CS",
        "FB", "VREF", "SS", "FA", "DA", "XA", "XB", "CFN", "V1"]
PORTS = ["VIN", "VSS", "VREF", "FB", "V1", "CFN", "IBIAS", "PB", "NB", "SS"]


def um(value):
    return f"{round(value, 3)}u"


def mos(kind, w, l, ng, d, g, s):
    strips = [s if k % 2 == 0 else d for k in range(ng + 1)]
    return dict(item="mos", kind=kind, w=w, l=l, ng=ng, strips=strips, gate=g)


def dummy(net, w=10.0, l=1.0, kind="p", ng=1):
    return dict(item="mos", kind=kind, w=w, l=l, ng=ng, strips=[net] * (ng + 1), gate=net)


def pair(a_or_b, ng=10):
    if a_or_b == "A":
        return mos("p", 10.0 * ng, 1.0, ng, "FA", "FB", "CS")
    return mos("p", 10.0 * ng, 1.0, ng, "CFN", "VREF", "CS")


def sinks(first, second):
    # two fingers of each fold sink per row, first and second swapped from row to row
    return ("n", "VSS", [mos("n", 9.6, 12.0, 2, first, "VNS", "VSS"), mos("n", 9.6, 12.0, 2, second, "VNS", "VSS")])


def ptat(ma_at):
    # two-finger islands of ma and mb, so every finger sees the same diffusion ends
    islands = [mos("n", 2.0, 2.0, 2, "IBIAS", "IBIAS", "VSS") if k == ma_at else
               mos("n", 2.0, 2.0, 2, "PB", "IBIAS", "SB") for k in range(9)]
    end = dummy("VSS", 2.0, 2.0, "n", 2)
    return ("n", "VSS", [end] + islands + [end])


# rpt stands in a column west of the rows, sb at its foot on the first row's track
RPT = dict(w=0.5, l=155.0, foot="SB")
RPT_CLEAR = 1.0

# bottom to top
ROWS = [
    # ma among mb, crossed over two rows so both centroids sit at the middle
    ptat(2),
    ptat(6),

    # nmos bias
    ("n", "VSS", [
        mos("n", 4.8, 12.0, 1, "VNS", "VNS", "VSS"),
        mos("n", 4.8, 12.0, 1, "VTB", "VNS", "VSS"),
        mos("n", 4.8, 12.0, 1, "VCP", "VNS", "VSS"),
        mos("n", 1.0, 8.0, 1, "VCN", "VCN", "VSS"),
        mos("n", 1.0, 2.0, 1, "NB", "NB", "VSS"),
    ]),

    # fold sinks
    sinks("FA", "CFN"),
    sinks("CFN", "FA"),
    sinks("FA", "CFN"),
    sinks("CFN", "FA"),
    sinks("FA", "CFN"),

    # input pair, ABBA over BAAB, in its own well at CS
    ("p", "CS", [dummy("CS"), pair("A"), pair("B"), pair("B"), pair("A"), dummy("CS")]),
    ("p", "CS", [dummy("CS"), pair("B"), pair("A"), pair("A"), pair("B"), dummy("CS")]),

    # soft-start input beside the pair, in the same well; no matching needed
    ("p", "CS", [dummy("CS")] + [mos("p", 100.0, 1.0, 10, "CFN", "SS", "CS") for _ in range(4)] + [dummy("CS")]),

    # nmos cascodes
    ("n", "VSS", [mos("n", 40.0, 1.0, 4, "DA", "VCN", "FA"), mos("n", 40.0, 1.0, 4, "V1", "VCN", "CFN")]),

    # mirror cascodes, then the mirror
    ("p", "VIN", [mos("p", 20.0, 1.0, 2, "DA", "VCP", "XA"), mos("p", 20.0, 1.0, 2, "V1", "VCP", "XB")]),
    ("p", "VIN", [mos("p", 20.0, 4.0, 2, "XA", "DA", "VIN"), mos("p", 20.0, 4.0, 2, "XB", "DA", "VIN")]),

    # tail and pmos bias
    ("p", "VIN", [
        mos("p", 240.0, 1.0, 24, "CS", "VTB", "VIN"),
        mos("p", 20.0, 1.0, 2, "VTB", "VTB", "VIN"),
        mos("p", 2.0, 2.0, 1, "PB", "PB", "VIN"),
        mos("p", 2.0, 2.0, 1, "NB", "PB", "VIN"),
        mos("p", 1.0, 2.0, 1, "VNS", "PB", "VIN"),
        mos("p", 1.0, 2.0, 1, "VCN", "PB", "VIN"),
        mos("p", 1.0, 4.0, 1, "VCP", "VCP", "VIN"),
    ]),
]


DEVICES = {}


class Row:
    def __init__(self, name, kind, tie, items):
        self.cell = gdstk.Cell(name)
        self.kind = kind
        self.tie = tie
        self.items = items
        self.vias = []          # (net, "top"/"bottom", x)
        self.build()

    def device(self, kind, **params):
        cell_name = "_".join([kind] + [f"{k}{v}" for k, v in sorted(params.items())]).replace(".", "p")
        if cell_name not in DEVICES:
            DEVICES[cell_name] = kit.bare(kit.pcell(kind, cell_name, **params), cell_name)
        return DEVICES[cell_name]

    def build(self):
        cell = self.cell
        x = 0.0
        self.active = []
        self.strips = []        # (x, w, net)
        self.wmax = 0.0
        resistors = []

        for item in self.items:
            if item["item"] == "res":
                x += 2.0 - GAP
                resistors.append((x, item))
                x += item["l"] + 1.22 + GAP
                self.wmax = max(self.wmax, 0.9)
                continue

            w, l, ng = item["w"], item["l"], item["ng"]
            finger = w / ng
            kind = "pmosHV" if item["kind"] == "p" else "nmosHV"
            dev = self.device(kind, w=um(w), l=um(l), ng=ng)
            cell.add(gdstk.Reference(dev, (x, 0)))
            pitch = l + 0.38
            width = ng * pitch + 0.3
            self.active.append((x, x + width, finger))
            self.wmax = max(self.wmax, finger)

            for k, net in enumerate(item["strips"]):
                self.strips.append((x + 0.15 + k * pitch, finger, net))

            # gate bar below the active
            gates = [(x + 0.34 + k * pitch, x + 0.34 + k * pitch + l) for k in range(ng)]
            kit.rect(cell, "GatPoly", gates[0][0], -0.80, gates[-1][1], -0.40)
            for g0, g1 in gates:
                kit.rect(cell, "GatPoly", g0, -0.45, g1, -0.10)
                xc = (g0 + g1) / 2
                kit.rect(cell, "Cont", xc - 0.08, -0.68, xc + 0.08, -0.52)
            first = (gates[0][0] + gates[0][1]) / 2
            last = (gates[-1][0] + gates[-1][1]) / 2
            kit.rect(cell, "Metal1", first - 0.13, -0.75, last + 0.13, -0.45)
            self.vias.append((item["gate"], "bottom", first))
            x += width + GAP

        self.xmax = x - GAP
        for x0, item in resistors:
            res = self.device("rppd", w=um(item["w"]), l=um(item["l"]), b=0)
            cell.add(gdstk.Reference(res, (x0 + 0.61, 0.7), rotation=-math.pi / 2))
            left, right = x0 + 0.33, x0 + 0.61 + item["l"] + 0.28
            for xc, net in ((left, item["nets"][0]), (right, item["nets"][1])):
                self.strips.append((xc, 0.45, net))

        for xs, _, net in self.strips:
            self.vias.append((net, "top", xs))
        self.vias.append((self.tie, "top", -1.0))

        # tracks: source and drain nets above, gate nets below
        top = list(dict.fromkeys(net for net, side, _ in self.vias if side == "top"))
        bottom = list(dict.fromkeys(net for net, side, _ in self.vias if side == "bottom"))
        self.tracks = {}
        y0 = self.wmax + 0.8
        for k, net in enumerate(top):
            self.tracks[(net, "top")] = y0 + k * PITCH
        for k, net in enumerate(bottom):
            self.tracks[(net, "bottom")] = -1.4 - k * PITCH

        for xs, finger, net in self.strips:
            yt = self.tracks[(net, "top")]
            half = 0.08 if finger > 0.6 else 0.15
            kit.rect(cell, "Metal1", xs - half, finger - 0.1, xs + half, yt)
            kit.via(cell, xs, yt)
        for net, side, xg in self.vias:
            if side == "bottom":
                yt = self.tracks[(net, "bottom")]
                kit.rect(cell, "Metal1", xg - 0.15, yt, xg + 0.15, -0.6)
                kit.via(cell, xg, yt)

        # well or substrate tie over the whole row
        ytie = y0 + (len(top) - 1) * PITCH + 0.6
        tie_x0, tie_x1 = -1.5, self.xmax + 0.5
        tap_kind = "ntap1" if self.kind == "p" else "ptap1"
        tap = self.device(tap_kind, w=um(tie_x1 - tie_x0), l="1u")
        cell.add(gdstk.Reference(tap, (tie_x0, ytie)))
        yt = self.tracks[(self.tie, "top")]
        kit.rect(cell, "Metal1", -1.15, yt, -0.85, ytie + 0.5)
        kit.via(cell, -1.0, yt)

        # merged implants, well and thick oxide over the devices
        ax0 = min(a[0] for a in self.active)
        ax1 = max(a[1] for a in self.active)
        amax = max(a[2] for a in self.active)
        if self.kind == "p":
            kit.rect(cell, "ThickGateOx", ax0 - 0.62, -1.0, ax1 + 0.62, amax + 0.62)
            kit.rect(cell, "pSD", ax0 - 0.18, -0.9, ax1 + 0.18, amax + 0.4)
            kit.rect(cell, "NWell", min(ax0 - 0.62, tie_x0 - 0.4), -1.0,
                     max(ax1 + 0.62, tie_x1 + 0.4), ytie + 1.4)
        else:
            kit.rect(cell, "ThickGateOx", ax0 - 0.27, -1.0, ax1 + 0.27, amax + 0.52)

        self.bottom = min(-1.0, min(y for (n, s), y in self.tracks.items() if s == "bottom") - 0.2)
        self.top = ytie + (1.4 if self.kind == "p" else 1.03)
        self.right = max(tie_x1 + 0.4, self.xmax)


def draw():
    top = gdstk.Cell("ldo_ea")
    rows = [Row(f"ea_row{k}", kind, tie, items) for k, (kind, tie, items) in enumerate(ROWS)]

    # stack the rows
    y = 0.0
    placed = []
    for k, row in enumerate(rows):
        if k:
            below = rows[k - 1]
            alike = (below.kind, below.tie) == (row.kind, row.tie)
            y += ROW_GAP_ALIKE if alike else ROW_GAP
        y -= row.bottom
        top.add(gdstk.Reference(row.cell, (0, y)))
        placed.append((row, y))
        y += row.top
    height = y

    x_spine0 = max(row.right for row in rows) + 2.0
    spine_x = {net: x_spine0 + k * SPINE for k, net in enumerate(NETS)}
    reach = {net: [] for net in NETS}

    # metal2 tracks out to the metal3 spines
    for row, y0 in placed:
        for (net, side), yt in row.tracks.items():
            xs = [x for n, s, x in row.vias if n == net and s == side]
            yc = y0 + yt
            kit.rect(top, "Metal2", min(xs) - 0.2, yc - 0.2, spine_x[net] + 0.2, yc + 0.2)
            kit.via(top, spine_x[net], yc, "Metal2", "Metal3")
            reach[net].append(yc)

    # rpt, foot on the first row's track and head on the ring
    west = -1.5 - 0.4
    xr = west - RPT_CLEAR - 0.7
    foot = placed[0][1] + rows[0].tracks[(RPT["foot"], "top")]
    yr = foot + 0.28
    res = rows[0].device("rppd", w=um(RPT["w"]), l=um(RPT["l"]), b=0)
    top.add(gdstk.Reference(res, (xr, yr)))
    kit.via(top, xr + 0.25, foot)
    track = min(x for net, side, x in rows[0].vias if (net, side) == (RPT["foot"], "top"))
    kit.rect(top, "Metal2", xr + 0.05, foot - 0.2, track, foot + 0.2)

    # substrate ring
    x0, y0 = xr - 0.2 - RPT_CLEAR - RING, -2.0 - RING
    head = yr + RPT["l"] + 0.28
    kit.rect(top, "Metal1", x0 + 0.5, head - 0.15, xr + 0.48, head + 0.15)
    x1 = x_spine0 + (len(NETS) - 1) * SPINE + 2.0 + RING
    y1 = height + 2.0 + RING
    kit.tap_ring(top, "ptap1", x0, y0, x1, y1, RING, prefix="ea_ring")
    reach["VSS"].append(y0 + RING / 2)
    kit.via(top, spine_x["VSS"], y0 + RING / 2, "Metal1", "Metal3")

    for net in NETS:
        ys = reach[net]
        if not ys:
            continue
        ylo, yhi = min(ys), max(ys)
        if net in PORTS:
            yhi = height + 1.0
        kit.rect(top, "Metal3", spine_x[net] - 0.2, ylo - 0.2, spine_x[net] + 0.2, yhi + 0.2)
        if net in PORTS:
            kit.port(top, "Metal3", net, spine_x[net], yhi)
    return top
