import importlib
import os
import sys
import traceback

import gdstk

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)

CELLS = {
    "ldo_ea": "ea",
    "ldo_caps": "caps",
    "ldo_sense": "sense",
    "ldo_drv": "drv",
    "ldo_buf": "buf",
}


def write(name):
    module = importlib.import_module(CELLS[name])
    top = module.draw()
    if top.name != name:
        raise RuntimeError(f"{CELLS[name]}.draw() returned a cell named {top.name}")
    library = gdstk.Library(name, unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    os.makedirs(os.path.join("build", "gds"), exist_ok=True)
    path = os.path.join("build", "gds", f"{name}.gds")
    library.write_gds(path)
    x0, y0 = top.bounding_box()[0]
    x1, y1 = top.bounding_box()[1]
    print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


def main(names):
    unknown = [name for name in names if name not in CELLS]
    if unknown:
        print(f"core.py: no layout for {', '.join(unknown)} (known: {', '.join(CELLS)})", file=sys.stderr)
        return 2
    failed = []
    for name in names or list(CELLS):
        try:
            write(name)
        except Exception:
            traceback.print_exc()
            failed.append(name)
    if failed:
        print(f"core.py: drawing failed for {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
