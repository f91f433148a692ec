"""Running ngspice on decks that the project's Python writes (trim bench and block runs)."""

import os
import re
import subprocess

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
NUMBER = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SpiceError(RuntimeError):
    """ngspice failed, reported an error, or printed no figure that was asked for."""


def write_spiceinit(folder, extra=()):
    """The kit's compiled device models, and any `extra` ones, for ngspice runs in `folder`."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SpiceError("PDK_ROOT is not set")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    for name in OSDI_MODELS:
        if not os.path.isfile(os.path.join(osdi, name)):
            raise SpiceError(f"kit model {name} not found under {osdi}")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("* written by gloam.spice: the kit's compiled device models\n")
        for name in OSDI_MODELS:
            f.write(f"osdi '{osdi}/{name}'\n")
        for path in extra:
            f.write(f"osdi '{path}'\n")
        f.write("set num_threads=1\n")


def run(deck_text, folder, name, timeout=900, osdi=None):
    """Write `name`.sp in `folder`, run ngspice in batch, return {figure: text value} printed."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder, [osdi] if osdi else [])
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")
    with open(deck, "w") as f:
        f.write(deck_text)
    try:
        p = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                           timeout=timeout)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {timeout} s on {deck}") from None
    text = p.stdout + p.stderr
    with open(log, "w") as f:
        f.write(text)
    if p.returncode != 0:
        raise SpiceError(f"ngspice exited {p.returncode} on {deck}; see {log}")
    for line in text.splitlines():
        low = line.lower()
        if low.startswith("error") or "simulation interrupted" in low or "timestep too small" in low \
                or "aborted" in low or low.startswith("doanalyses"):
            raise SpiceError(f"ngspice reported '{line.strip()}' on {deck}; see {log}")
    return figures(text)


def figures(text):
    """{figure: text value} of every "name = value" line of a log, the last one of each name."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line.strip())
        if m:
            found[m.group(1)] = m.group(2)
    return found


def printed(text):
    """The figures that a log holds as "name = number" lines, the last one of each name."""
    found = {}
    for line in text.splitlines():
        match = NUMBER.match(line)
        if match:
            found[match[1]] = float(match[2])
    return found
