import gdstk

import kit

FINGER_W = 20.0
FINGER_L = 0.5
PITCH = 2.4               # finger to finger, wells merge
RING = 1.0
CLEAR = 2.0               # device edge to tie ring

# west to east; strips are (left, right) of each finger
ROW = [
    ("D", "VIN", "VIN"),
    ("MS2A", "VIN", "SNS2"),
    ("MS1", "VIN", "VG"),
    ("MS2B", "SNS2", "VIN"),
    ("D", "VIN", "VIN"),
]

# finger geometry of the kit's pmosHV, w=20u l=0.5u ng=1
LEFT, RIGHT = 0.15, 1.03  # strip centres
GATE = 0.59               # poly centre
ACTIVE = 1.18

VIN_Y = 1.0
SNS2_Y = 10.0


def gate_contact(cell, x, top):
    """Poly head, contact and metal1 pad above (top) or below the finger at x."""
    if top:
        kit.rect(cell, "GatPoly", x + 0.34, FINGER_W, x + 0.84, FINGER_W + 0.63)
        kit.rect(cell, "Cont", x + 0.51, FINGER_W + 0.40, x + 0.67, FINGER_W + 0.56)
        kit.rect(cell, "Metal1", x + 0.44, FINGER_W + 0.35, x + 0.74, FINGER_W + 0.61)
    else:
        kit.rect(cell, "GatPoly", x + 0.34, -0.63, x + 0.84, 0.0)
        kit.rect(cell, "Cont", x + 0.51, -0.56, x + 0.67, -0.40)
        kit.rect(cell, "Metal1", x + 0.44, -0.61, x + 0.74, -0.35)


def draw():
    cell = gdstk.Cell("ldo_sense")
    finger = kit.bare(kit.pcell("pmosHV", "finger", w="20u", l="0.5u", ng=1), "sense_finger")
    x0 = RING + CLEAR + 1.0
    y0 = RING + CLEAR + 1.0
    core = gdstk.Cell("sense_row")

    # fingers, D MS2A MS1 MS2B D
    for k, (name, left, right) in enumerate(ROW):
        x = k * PITCH
        core.add(gdstk.Reference(finger, (x, 0.0)))
        if name == "D":
            gate_contact(core, x, top=False)
            kit.rect(core, "Metal1", x + 0.07, -0.61, x + 0.74, -0.35)
            kit.rect(core, "Metal1", x + 0.07, -0.61, x + 0.23, 0.0)
        else:
            gate_contact(core, x, top=True)
        for centre, net in ((x + LEFT, left), (x + RIGHT, right)):
            if net == "VIN":
                kit.via(core, centre, VIN_Y, "Metal1", "Metal2")
            elif net == "SNS2":
                kit.via(core, centre, SNS2_Y, "Metal1", "Metal2")
            else:
                kit.rect(core, "Metal1", centre - 0.08, FINGER_W - 0.1, centre + 0.08, FINGER_W + 0.61)

    # vg: gates of ms2a, ms1, ms2b and the diode drain
    first, last = PITCH, 3 * PITCH
    kit.rect(core, "Metal1", first + 0.44, FINGER_W + 0.35, last + 0.74, FINGER_W + 0.61)

    # one well and one thick-oxide marker over the row
    span = (len(ROW) - 1) * PITCH + ACTIVE
    kit.rect(core, "NWell", -0.62, -1.0, span + 0.62, FINGER_W + 1.0)
    kit.rect(core, "ThickGateOx", -0.62, -1.0, span + 0.62, FINGER_W + 1.0)
    cell.add(gdstk.Reference(core, (x0, y0)))

    width = x0 + span + CLEAR + RING + 1.0
    height = y0 + FINGER_W + CLEAR + RING + 1.0

    # nwell tie ring, all inside one well
    kit.rect(cell, "NWell", -0.24, -0.24, width + 0.24, height + 0.24)
    kit.tap_ring(cell, "ntap1", 0.0, 0.0, width, height, width=RING, prefix="sense_ring")

    # vin: every source on one strap, out west; the ring joins it at both sides
    kit.rect(cell, "Metal2", 0.0, y0 + VIN_Y - 0.3, width - RING / 2 + 0.2, y0 + VIN_Y + 0.3)
    kit.via(cell, RING / 2, y0 + VIN_Y, "Metal1", "Metal2")
    kit.via(cell, width - RING / 2, y0 + VIN_Y, "Metal1", "Metal2")
    kit.port(cell, "Metal2", "VIN", 0.3, y0 + VIN_Y)

    # sns2: ms2 drains, out east
    kit.rect(cell, "Metal2", x0 + PITCH + RIGHT - 0.2, y0 + SNS2_Y - 0.3, width, y0 + SNS2_Y + 0.3)
    kit.port(cell, "Metal2", "SNS2", width - 0.3, y0 + SNS2_Y)

    # vg: out north
    x = x0 + 2 * PITCH + GATE
    kit.via(cell, x, y0 + FINGER_W + 0.55, "Metal1", "Metal2")
    kit.rect(cell, "Metal2", x - 0.3, y0 + FINGER_W + 0.28, x + 0.3, height)
    kit.port(cell, "Metal2", "VG", x, height - 0.3)
    return cell


if __name__ == "__main__":
    import core
    core.CELLS.setdefault("ldo_sense", "sense")
    core.write("ldo_sense")
