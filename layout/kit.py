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
