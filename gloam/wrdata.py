"""Reading the tables that ngspice's wrdata writes (the benches' waveforms and AC runs)."""

import math
import os

import numpy as np


def read_table(path, columns, error=ValueError, min_rows=1):
    """All rows of a wrdata file as an array of `columns` finite numbers each.

    A file that cannot be read, a row with another number of columns, a value that is no number or
    not finite, or fewer than `min_rows` rows raise `error`, naming the file and line."""
    rows = []
    try:
        f = open(path)
    except OSError as exc:
        raise error(f"cannot read {path}: {exc.strerror}") from None
    with f:
        for n, line in enumerate(f, 1):
            if not line.strip():
                continue
            parts = line.split()
            if len(parts) != columns:
                raise error(f"{path}:{n}: expected {columns} columns, found {len(parts)}")
            try:
                vals = [float(p) for p in parts]
            except ValueError as exc:
                raise error(f"{path}:{n}: not a number: {exc}") from None
            if not all(math.isfinite(v) for v in vals):
                raise error(f"{path}:{n}: a value is not finite")
            rows.append(vals)
    if len(rows) < min_rows:
        raise error(f"{path}: fewer than {min_rows} rows")
    return np.array(rows)


def in_run_folder(name):
    """A bench script's file name: absolute as given, else in the run's folder ($SIGNOFF_DIR)."""
    return name if os.path.isabs(name) else os.path.join(os.environ.get("SIGNOFF_DIR", "."), name)
