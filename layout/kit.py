import os
import sys
import tempfile

import gdstk

LAYER = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "RES": (24, 0),
    "SalBlock": (28, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "MIM": (36, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "EXTBlock": (111, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "Vmim": (129, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}

# text layers for port labels on metal
TEXT = {name: (LAYER[name][0], 25) for name in
        ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")}


def _pya():
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (root, os.path.join(root, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers the SG13_dev library
    return pya


_made = {}


def pcell(kind, name, **params):
    """One kit PCell (nmosHV, pmosHV, rppd, cmim, ptap1, ntap1, via_stack) as a gdstk cell.

    The kit's PCells are made one at a time through KLayout, written to a scratch GDS and read
    back, so the device geometry is exactly the kit's.
    """
    key = (kind, tuple(sorted(params.items())))
    if key in _made:
        return _made[key]
    pya = _pya()
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(kind, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {kind} with {params}")
    top = layout.create_cell("scratch")
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans()))
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "cell.gds")
        layout.write(path)
        lib = gdstk.read_gds(path, unit=1e-6)
    flat = [c for c in lib.cells if c.name == "scratch"][0].flatten()
    out = gdstk.Cell(name)
    for poly in flat.polygons:
        out.add(poly)
    for label in flat.labels:
        out.add(label)
    _made[key] = out
    return out


def rect(cell, layer, x0, y0, x1, y1):
    """Add a rectangle on a named kit layer."""
    number, datatype = LAYER[layer]
    box = gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                          layer=number, datatype=datatype)
    cell.add(box)
    return box


def port(cell, layer, text, x, y):
    """Port label on a metal's text layer (datatype 25)."""
    number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")


def via(cell, x, y, bottom="Metal1", top="Metal2", pad=0.4):
    """Single-cut via stack centred at (x, y) with square pads on every metal it joins."""
    lo, hi = METALS.index(bottom), METALS.index(top)
    for k in range(lo, hi + 1):
        rect(cell, METALS[k], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for k in range(lo, hi):
        rect(cell, CUTS[k], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def bare(cell, name):
    """Copy of a PCell without its text, so no kit label reaches the extraction as a net name."""
    out = gdstk.Cell(name)
    for poly in cell.polygons:
        out.add(poly.copy())
    return out


def tap_ring(cell, kind, x0, y0, x1, y1, width=1.0, prefix="ring"):
    """ptap1 or ntap1 ring inside the box (x0, y0)-(x1, y1), joined by a Metal1 frame.

    The sides stop 0.3 um short of the top and bottom strips, because overlapping tap PCells
    leave merged contacts of the wrong size.
    """
    gap = 0.3
    um = lambda v: f"{round(v, 3)}u"
    sides = [
        (x0, y0, x1 - x0, width),
        (x0, y1 - width, x1 - x0, width),
        (x0, y0 + width + gap, width, y1 - y0 - 2 * (width + gap)),
        (x1 - width, y0 + width + gap, width, y1 - y0 - 2 * (width + gap)),
    ]
    for k, (x, y, w, h) in enumerate(sides):
        tap = bare(pcell(kind, f"{prefix}_{k}", w=um(w), l=um(h)), f"{prefix}_{kind}_{k}")
        cell.add(gdstk.Reference(tap, (x, y)))
    # implant or well over the corner gaps, which are too narrow to leave open
    grow = 0.03 if kind == "ptap1" else 0.24
    cover = "pSD" if kind == "ptap1" else "NWell"
    rect(cell, cover, x0 - grow, y0 - grow, x0 + width + grow, y1 + grow)
    rect(cell, cover, x1 - width - grow, y0 - grow, x1 + grow, y1 + grow)
    inset = 0.16
    rect(cell, "Metal1", x0 + inset, y0 + inset, x1 - inset, y0 + width - inset)
    rect(cell, "Metal1", x0 + inset, y1 - width + inset, x1 - inset, y1 - inset)
    rect(cell, "Metal1", x0 + inset, y0 + inset, x0 + width - inset, y1 - inset)
    rect(cell, "Metal1", x1 - width + inset, y0 + inset, x1 - inset, y1 - inset)
