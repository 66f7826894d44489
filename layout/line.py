"""Alkrest compute line layout"""

import pathlib
import sys

import gdstk

NWELL, DIFF, TAP, POLY, LICON = (64, 20), (65, 20), (65, 44), (66, 20), (66, 44)
LI, MCON, MET1, VIA, MET2 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, VIA4, MET5 = (69, 44), (70, 20), (70, 44), (71, 20), (71, 44), (72, 20)
CAPM, NSDM, PSDM, NPC, HVTP = (89, 44), (93, 44), (94, 20), (95, 20), (78, 44)
HVI, LVTN, LVID = (75, 20), (125, 44), (81, 60)
MET1_LABEL, MET2_LABEL, MET4_LABEL = (68, 5), (69, 5), (71, 5)

# Unit array
# Units differ in their bottom plates, and Magic keeps unrelated metal 3 1.34 um from a MIM, so the slot
# pitch is 4.4 by 4.0 um rather than the 3.3 um that the MIM spacing alone would allow.
PITCH_X, PITCH_Y = 4.4, 4.0
UNIT, HALF = 2.5, 1.175
CAPM_X, CAPM_Y = 0.8, 0.75
RIM, TAB = 0.14, 0.5
# Each unit's met4 stays 0.08 um inside its MIM and CL's strap is a narrow spine between the units, which
# keeps the fringe from CL to the plates' rims and tabs small.
INSET, SPINE = 0.08, 1.0
CELLS, SLOT_ROWS = 15, 18
CL_COLUMNS, RL_COLUMNS, DAC_COLUMN = (0, 3), (1, 2), 3

# Every bit's rows have the array's centre as their mean, so a linear gradient cancels to first order. Bit 3
# closes both ends, and the smaller bits sit nearer the centre, which keeps their plate buses short.
DAC_ROWS = {1: "plate3", 2: "plate3", 3: "plate3", 4: "plate3", 13: "plate3", 14: "plate3", 15: "plate3", 16: "plate3",
            5: "plate2", 6: "plate2", 11: "plate2", 12: "plate2", 7: "plate1", 10: "plate1", 8: "plate0", 9: "plateh"}

# Plate buses beside the array, and where the band takes each one
# The buses are 1.2 um apart, because at 0.6 um their coupling to each other was a third of their capacitance.
BUS_X = {"plate3": 17.9, "plate2": 19.1, "plate1": 20.3, "plate0": 21.5, "plateh": 22.7}
BAND_PLATE_X = {"plate3": 13.95, "plate2": 14.55, "plate1": 15.15, "plate0": 15.75, "plateh": 16.35}
JOG_Y = {"plate3": -1.6, "plate2": -2.8, "plate1": -4.0, "plate0": -5.2, "plateh": -6.4}

# Replica plate riser and the band's top edge
RL_PLATE_X = 7.9
BAND_TOP = -8.0

# Precharge and DAC driver band
DIFFUSION_END = 0.29  # gate to diffusion end
RING = 0.41        # tap ring width
BAND_BOTTOM = -20.45    # band bottom edge
AXIS = 6.45        # mirror axis of the CL and RL switches

# Switch islands
SWITCH_LEFT = 1.05          # left end of the CL island's diffusion
SWITCH_BOTTOM = -12.86      # bottom of the switch diffusion
SWITCH_WIDTH = 2.0          # finger width of the native devices
SWITCH_LENGTH = 0.5
GATE_Y = SWITCH_BOTTOM + SWITCH_WIDTH + 0.385
GATEB_Y = GATE_Y + 0.4
LINE_Y = SWITCH_BOTTOM - 0.3
VREF_Y = SWITCH_BOTTOM - 0.7

# Top strip tracks
BAND_VDDL_Y = -8.4

# Low-voltage rows
VSS_RAIL = (-15.41, -15.0)
N_TOP = -15.76              # top of every NMOS diffusion
P_TOP = -17.55              # top of every PMOS diffusion
INPUT_Y = -17.15            # gate contacts between the NMOS and the PMOS
IMPLANT_EDGE = -17.15       # NSDM above, PSDM below in the wells
WELL_TOP = -17.3
N_RAIL = (-20.26, -19.85)
OUTPUT_LEVELS = [-15.9, -16.3, -16.7]   # met1 output tracks over the NMOS

# Risers in the channel between the switch islands
GATE_X, GATEB_X, VREF_X = 6.92, 7.32, 8.35
VDDL_X, VDDC_X = 17.3, 3.75
SHIELD_X = [1.45, 2.65]    # VSS shields beside CL, mirrored beside RL

# Bitcell tile
WIDTH, HEIGHT = 8.8, 4.0   # tile size
SLOT = 4.4                 # MIM slot pitch in x
RAIL = 0.24                # VSS half rail height

# Contact levels of every vertical diffusion, bottom to top, with the gate lines between them
LEVELS = (1.57, 2.0, 2.43)
GATES = (1.785, 2.215)
END = 0.15                 # contact centre to diffusion end

# Columns: compute PMOS, compute NMOS, left NMOS, left PMOS, cross contacts, right PMOS, right NMOS
COMPUTE_P, COMPUTE_N = 1.16, 2.31
LEFT_N, LEFT_P = 3.72, 4.66
CROSS_Q, CROSS_QB = 5.19, 5.69
RIGHT_P, RIGHT_N = 6.22, 7.16
WL_LEFT, WL_RIGHT, ACTB_CONTACT = LEFT_N - 0.485, RIGHT_N + 0.485, COMPUTE_P - 0.74

# Met2 straps: net, centre x, width
STRAPS = [("VSS", 4.6, 0.4), ("BL", 5.35, 0.2), ("BLB", 5.85, 0.2), ("VDD", 6.45, 0.4), ("VDDL", 7.2, 0.4)]

# Met1 tracks
VDDL_Y, BLB_Y, VDD_Y, PLATE_Y, BL_Y, WL_Y = 0.75, 1.17, LEVELS[0], LEVELS[1], LEVELS[2], 2.85
ACTB_Y = GATES[1]
BOTTOM_TAP, TOP_TAP, WELL_TAP = 0.5, 3.35, 1.0

line = gdstk.Cell("line")


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x0, y0, x1, y1):
    x0, x1 = sorted((grid(x0), grid(x1)))
    y0, y1 = sorted((grid(y0), grid(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(cell, layer, text, x, y):
    cell.add(gdstk.Label(text, (grid(x), grid(y)), layer=layer[0], texttype=layer[1]))


def slot(column, row):
    return column * PITCH_X, row * PITCH_Y


def capm_box(sx, sy, length=UNIT):
    return sx + CAPM_X, sy + CAPM_Y, sx + CAPM_X + UNIT, sy + CAPM_Y + length


def unit(cell, sx, sy, length=UNIT, plate=True):
    """One MIM unit: capacitor, via3 grid and met4 over it, and its own bottom plate unless it shares one."""
    x0, y0, x1, y1 = capm_box(sx, sy, length)
    box(cell, CAPM, x0, y0, x1, y1)
    box(cell, MET4, x0 + INSET, y0 + INSET, x1 - INSET, y1 - INSET)
    rows = int((length - 0.15 - 0.14 - 0.2) / 0.4 + 1e-6) + 1
    for i in range(6):
        for j in range(rows):
            square(cell, VIA3, x0 + 0.25 + 0.4 * i, y0 + 0.25 + 0.4 * j, 0.2)
    if plate:
        box(cell, MET3, x0 - RIM, y0 - RIM, x1 + TAB, y1 + RIM)


def plate_via(cell, sx, sy):
    """Via2 in the plate's tab, with its met2 pad."""
    square(cell, VIA2, sx + 3.56, sy + 1.5, 0.2)
    box(cell, MET2, sx + 3.415, sy + 1.3, sx + 3.705, sy + 1.7)


def dummy(cell, sx, sy):
    """A dummy unit whose top plate is tied to its own bottom plate through the tab."""
    unit(cell, sx, sy)
    x0, y0, x1, y1 = capm_box(sx, sy)
    for j in range(3):
        square(cell, VIA3, x1 + 0.32, y0 + 0.6 + 0.6 * j, 0.2)
    box(cell, MET4, x0, y0, x1 + 0.485, y1)


def via_stack(cell, x, y, low, high):
    """Stack vias from metal `low` to metal `high` (2 to 5) at one point."""
    pads = {2: (MET2, 0.3), 3: (MET3, 0.5), 4: (MET4, 0.5), 5: (MET5, 1.6)}
    cuts = {2: (VIA2, 0.2), 3: (VIA3, 0.2), 4: (VIA4, 0.8)}
    for level in range(low, high + 1):
        layer, size = pads[level]
        if level == 4 and high == 5:
            size = 1.18
        square(cell, layer, x, y, size)
    for level in range(low, high):
        layer, size = cuts[level]
        square(cell, layer, x, y, size)


def column(cell, x, width, nets, n_type):
    """Draw a vertical diffusion with contacts on the levels whose net is given; return the contact places."""
    bottom, top = LEVELS[0] - END, LEVELS[-1] + END
    box(cell, DIFF, x - width / 2, bottom, x + width / 2, top)
    box(cell, NSDM if n_type else PSDM, x - width / 2 - 0.125, bottom - 0.125, x + width / 2 + 0.125, top + 0.125)
    count = max(1, int((width - 0.12 + 0.17) / 0.34 + 1e-6))
    offsets = [0.34 * (k - (count - 1) / 2) for k in range(count)]
    places = {}
    for y, net in zip(LEVELS, nets):
        if net is None:
            continue
        for offset in offsets:
            square(cell, LICON, x + offset, y, 0.17)
        box(cell, LI, x + offsets[0] - 0.165, y - 0.085, x + offsets[-1] + 0.165, y + 0.085)
        places[net] = places.get(net, []) + [(x, y)]
    print(f"bitcell: {'n' if n_type else 'p'} diffusion at x {x:.3f}, w {width}, nets {nets}")
    return places


def gate(cell, y, x0, x1):
    box(cell, POLY, x0, y - 0.075, x1, y + 0.075)


def poly_contact(cell, x, y):
    """Draw a poly pad with its contact and li; the pad is long along the poly line."""
    box(cell, POLY, x - 0.165, y - 0.135, x + 0.165, y + 0.135)
    square(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def tap(cell, x, y, n_type):
    """Draw a substrate or well tap with its contact and li pad."""
    box(cell, TAP, x - 0.205, y - 0.15, x + 0.205, y + 0.15)
    box(cell, NSDM if n_type else PSDM, x - 0.33, y - 0.275, x + 0.33, y + 0.275)
    square(cell, LICON, x, y, 0.17)
    box(cell, LI, x - 0.085, y - 0.165, x + 0.085, y + 0.165)


def mcon(cell, x, y):
    square(cell, MCON, x, y, 0.17)


def via(cell, x, y):
    """Draw a via with a met1 pad long in x and a met2 pad long in y."""
    square(cell, VIA, x, y, 0.15)
    box(cell, MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
    box(cell, MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)


def strip(cell, layer, x, y0, y1, width=0.17):
    box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def track(cell, y, x0, x1):
    box(cell, MET1, x0, y - 0.13, x1, y + 0.13)


def draw_bitcell():
    """Return the bitcell tile as a cell named bitcell, in local coordinates x 0 to 8.8, y 0 to 4."""
    cell = gdstk.Cell("bitcell")

    # Wells and threshold implant
    box(cell, NWELL, COMPUTE_P - 0.6, 0, COMPUTE_P + 0.6, HEIGHT)
    box(cell, NWELL, LEFT_N + 0.55, 0, RIGHT_N - 0.55, HEIGHT)
    box(cell, HVTP, LEFT_N + 0.55, LEVELS[0] - END - 0.18, RIGHT_N - 0.55, LEVELS[2] + END + 0.18)
    print("bitcell: n-wells for VDDL and VDD, HVTP over the pull-ups")

    # Compute pair
    column(cell, COMPUTE_P, 0.84, ["VDDL", None, "plate"], False)
    column(cell, COMPUTE_N, 0.42, ["VSS", "plate", "VSS"], True)

    # Storage cell, two NMOS columns around the pull-ups
    column(cell, LEFT_N, 0.42, ["VSS", "q", "BL"], True)
    column(cell, RIGHT_N, 0.42, ["BLB", "qb", "VSS"], True)
    box(cell, DIFF, LEFT_P - 0.21, LEVELS[0] - END, LEFT_P + 0.21, LEVELS[1] + END)
    box(cell, DIFF, RIGHT_P - 0.21, LEVELS[1] - END, RIGHT_P + 0.21, LEVELS[2] + END)
    box(cell, PSDM, LEFT_P - 0.335, LEVELS[0] - END - 0.125, LEFT_P + 0.335, LEVELS[1] + END + 0.125)
    box(cell, PSDM, RIGHT_P - 0.335, LEVELS[1] - END - 0.125, RIGHT_P + 0.335, LEVELS[2] + END + 0.125)
    for x, y in ((LEFT_P, LEVELS[0]), (LEFT_P, LEVELS[1]), (RIGHT_P, LEVELS[1]), (RIGHT_P, LEVELS[2])):
        square(cell, LICON, x, y, 0.17)
        box(cell, LI, x - 0.165, y - 0.085, x + 0.165, y + 0.085)
    print("bitcell: hvt pull-ups at x {:.3f} and {:.3f}".format(LEFT_P, RIGHT_P))

    # Gate lines
    gate(cell, GATES[0], COMPUTE_P - 0.42 - 0.13, CROSS_QB)
    gate(cell, GATES[1], ACTB_CONTACT, COMPUTE_N + 0.21 + 0.13)
    gate(cell, GATES[1], WL_LEFT, LEFT_N + 0.21 + 0.13)
    gate(cell, GATES[1], CROSS_Q, RIGHT_N + 0.21 + 0.13)
    gate(cell, GATES[0], RIGHT_N - 0.21 - 0.13, WL_RIGHT)
    contacts = [(ACTB_CONTACT, GATES[1]), (WL_LEFT, GATES[1]), (CROSS_Q, GATES[1]), (CROSS_QB, GATES[0]),
                (WL_RIGHT, GATES[0])]
    for x, y in contacts:
        poly_contact(cell, x, y)
    # Cover both cross contacts with one NPC, since two would sit closer than the NPC spacing
    box(cell, NPC, ACTB_CONTACT - 0.185, GATES[1] - 0.185, ACTB_CONTACT + 0.185, GATES[1] + 0.185)
    box(cell, NPC, WL_LEFT - 0.185, GATES[1] - 0.185, WL_LEFT + 0.185, GATES[1] + 0.185)
    box(cell, NPC, CROSS_Q - 0.185, GATES[0] - 0.185, CROSS_QB + 0.185, GATES[1] + 0.185)
    box(cell, NPC, WL_RIGHT - 0.185, GATES[0] - 0.185, WL_RIGHT + 0.185, GATES[0] + 0.185)
    print(f"bitcell: {len(contacts)} poly contacts")

    # Cross coupling in li
    box(cell, LI, LEFT_N - 0.165, LEVELS[1] - 0.085, CROSS_Q + 0.085, LEVELS[1] + 0.085)
    strip(cell, LI, CROSS_Q, LEVELS[1] - 0.085, GATES[1] + 0.165)
    box(cell, LI, CROSS_QB - 0.085, LEVELS[1] - 0.085, RIGHT_N + 0.165, LEVELS[1] + 0.085)
    strip(cell, LI, CROSS_QB, GATES[0] - 0.165, LEVELS[1] + 0.085)
    print("bitcell: q and qb joined in li")

    # Taps
    tap(cell, COMPUTE_P, WELL_TAP, True)
    tap(cell, LEFT_P + 0.19, WELL_TAP, True)
    for x, y in ((COMPUTE_N, BOTTOM_TAP), (LEFT_N, BOTTOM_TAP), (COMPUTE_N, TOP_TAP), (RIGHT_N, TOP_TAP)):
        tap(cell, x, y, False)
    print("bitcell: two well taps, four substrate taps")

    # VSS rails and drops
    box(cell, MET1, 0, 0, WIDTH, RAIL)
    box(cell, MET1, 0, HEIGHT - RAIL, WIDTH, HEIGHT)
    for x, y in ((COMPUTE_N, LEVELS[0]), (LEFT_N, LEVELS[0])):
        strip(cell, LI, x, 0.035, y)
        mcon(cell, x, RAIL / 2)
    strip(cell, LI, RIGHT_N, LEVELS[2], HEIGHT - 0.035)
    mcon(cell, RIGHT_N, HEIGHT - RAIL / 2)
    # Move the upper drop of the compute NMOS aside, since the tile above drops its lower one at the same x
    strip(cell, LI, COMPUTE_N, LEVELS[2], 3.72)
    box(cell, LI, COMPUTE_N - 0.085, 3.55, COMPUTE_N + 0.485, 3.72)
    strip(cell, LI, COMPUTE_N + 0.4, 3.55, HEIGHT - 0.035)
    mcon(cell, COMPUTE_N + 0.4, HEIGHT - RAIL / 2)

    # Supplies
    strip(cell, LI, COMPUTE_P, VDDL_Y - 0.085, LEVELS[0])
    mcon(cell, COMPUTE_P, VDDL_Y)
    track(cell, VDDL_Y, COMPUTE_P - 0.17, 7.2 + 0.16)
    strip(cell, LI, LEFT_P + 0.19, WELL_TAP, LEVELS[0] + 0.085)
    mcon(cell, LEFT_P, VDD_Y)
    track(cell, VDD_Y, LEFT_P - 0.17, 6.45 + 0.16)
    mcon(cell, RIGHT_P, LEVELS[2])
    track(cell, LEVELS[2], RIGHT_P - 0.17, 6.45 + 0.16)
    print("bitcell: VDDL, VDD and VSS wired")

    # Bit lines
    mcon(cell, LEFT_N, BL_Y)
    track(cell, BL_Y, LEFT_N - 0.17, 5.35 + 0.16)
    mcon(cell, RIGHT_N, LEVELS[0])
    box(cell, MET1, RIGHT_N - 0.13, BLB_Y - 0.13, RIGHT_N + 0.13, LEVELS[0] + 0.17)
    track(cell, BLB_Y, 5.85 - 0.16, RIGHT_N + 0.13)

    # Word line and activation input
    for x, y in ((WL_LEFT, GATES[1]), (WL_RIGHT, GATES[0])):
        strip(cell, LI, x, y, WL_Y + 0.085)
        mcon(cell, x, WL_Y)
    track(cell, WL_Y, 0, WL_RIGHT + 0.17)
    mcon(cell, ACTB_CONTACT, ACTB_Y)
    track(cell, ACTB_Y, 0, ACTB_CONTACT + 0.17)
    print(f"bitcell: WL at y {WL_Y}, ACTB at y {ACTB_Y}")

    # Plate node
    mcon(cell, COMPUTE_P, LEVELS[2])
    mcon(cell, COMPUTE_N, LEVELS[1])
    track(cell, LEVELS[2], COMPUTE_P - 0.17, 1.95)
    box(cell, MET1, 1.69, PLATE_Y - 0.13, 1.95, LEVELS[2] + 0.13)
    track(cell, PLATE_Y, 1.69, 3.63 + 0.16)
    print("bitcell: plate node wired to its via")

    # Met2 straps and their vias
    for net, x, width in STRAPS:
        box(cell, MET2, x - width / 2, 0, x + width / 2, HEIGHT)
    for x, y in ((3.63, PLATE_Y), (5.35, BL_Y), (5.85, BLB_Y), (6.45, VDD_Y), (6.45, LEVELS[2]), (7.2, VDDL_Y)):
        via(cell, x, y)
    # Widen the VSS rails under the strap, since a half rail is too narrow to hold a via
    for y in (0.2, HEIGHT - 0.2):
        box(cell, MET1, 4.4, y - 0.2, 4.8, y + 0.2)
        square(cell, VIA, 4.6, y, 0.15)
    print("bitcell: met2 straps VSS, BL, BLB, VDD, VDDL")

    # CL unit and its plate via
    unit(cell, 0, 0)
    box(cell, VIA2, 3.53, 1.9, 3.73, 2.1)
    box(cell, MET2, 3.445, 1.86, 3.815, 2.14)
    print("bitcell: CL unit in slot (0, 0)")
    return cell


# Band below the array
def pitch(length):
    return length + (0.28 if length >= 0.2 else 0.33)


def contact_rows(width):
    count = max(1, int((width - 0.12 + 0.17) / 0.34 + 1e-6))
    first = (width - (0.34 * count - 0.17)) / 2
    return count, first


def fingers(cell, x0, bottom, width, length, gates):
    """Draw one diffusion with vertical gates and its S/D contacts; return the places."""
    step = pitch(length)
    gate_x = [x0 + DIFFUSION_END + length / 2 + i * step for i in range(gates)]
    sd_x = [x0 + 0.15] + [g + step / 2 for g in gate_x[:-1]] + [gate_x[-1] + length / 2 + 0.14]
    right = gate_x[-1] + length / 2 + DIFFUSION_END
    box(cell, DIFF, x0, bottom, right, bottom + width)
    count, first = contact_rows(width)
    for x in sd_x:
        for k in range(count):
            square(cell, LICON, x, bottom + first + 0.085 + 0.34 * k, 0.17)
    low, high = bottom + first, bottom + first + 0.34 * count - 0.17
    return gate_x, sd_x, low, high, right


def via_pad(cell, x, y):
    """Join met1 to met2 at one point."""
    box(cell, MET1, x - 0.17, y - 0.13, x + 0.17, y + 0.13)
    square(cell, VIA, x, y, 0.15)


def met2_line(cell, x, width, y0, y1):
    box(cell, MET2, x - width / 2, y0, x + width / 2, y1)


def track_between(cell, y, x0, x1):
    box(cell, MET1, min(x0, x1) - 0.17, y - 0.13, max(x0, x1) + 0.17, y + 0.13)


def gate_contact(cell, x, y, pad_width=0.27):
    """Poly pad with licon, NPC, li and mcon stacked at one point."""
    box(cell, POLY, x - pad_width / 2, y - 0.165, x + pad_width / 2, y + 0.165)
    square(cell, LICON, x, y, 0.17)
    box(cell, NPC, x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    box(cell, LI, x - 0.085, y - 0.18, x + 0.085, y + 0.18)
    square(cell, MCON, x, y, 0.17)


def tap_strip(cell, x0, y0, x1, y1, metal=True):
    """Tap strip with contacts along its length, li over it and met1 if asked."""
    box(cell, TAP, x0, y0, x1, y1)
    box(cell, LI, x0, y0, x1, y1)
    if metal:
        box(cell, MET1, x0, y0, x1, y1)
    horizontal = x1 - x0 > y1 - y0
    length = (x1 - x0) if horizontal else (y1 - y0)
    for k in range(int((length - 0.5) / 0.5) + 1):
        offset = 0.25 + 0.5 * k + (length - 0.5 - 0.5 * int((length - 0.5) / 0.5)) / 2
        x, y = ((x0 + offset, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, y0 + offset))
        square(cell, LICON, x, y, 0.17)
        if metal:
            square(cell, MCON, x, y, 0.17)


def switch_island(cell):
    """Draw the CL switch, its dummy, tap ring and marker layers, left of the axis."""
    gate_x, sd_x, low, high, right = fingers(cell, SWITCH_LEFT, SWITCH_BOTTOM, SWITCH_WIDTH, SWITCH_LENGTH, 3)
    top = SWITCH_BOTTOM + SWITCH_WIDTH
    # Dummy and switch gates
    for x, y in zip(gate_x, (GATEB_Y, GATE_Y, GATE_Y)):
        box(cell, POLY, x - SWITCH_LENGTH / 2, SWITCH_BOTTOM - 0.13, x + SWITCH_LENGTH / 2, top + 0.3)
        box(cell, POLY, x - SWITCH_LENGTH / 2, top + 0.22, x + SWITCH_LENGTH / 2, top + 0.55)
        square(cell, LICON, x, GATE_Y, 0.17)
        box(cell, LI, x - 0.085, top + 0.22, x + 0.085, max(y + 0.085, top + 0.58))
        square(cell, MCON, x, y, 0.17)
    box(cell, NPC, gate_x[0] - 0.185, top + 0.2, gate_x[-1] + 0.185, top + 0.57)
    # Diffusion stubs
    for x, y in zip(sd_x, (LINE_Y, LINE_Y, VREF_Y, LINE_Y)):
        box(cell, LI, x - 0.085, min(low - 0.08, y - 0.085), x + 0.085, high + 0.08)
        square(cell, MCON, x, y, 0.17)
    track_between(cell, LINE_Y, sd_x[0], sd_x[-1])
    square(cell, VIA, 2.05, LINE_Y, 0.15)
    # Leave met1 off the ring's inner side, because the gate and VREF tracks cross it there.
    x0, x1 = SWITCH_LEFT - 0.4 - RING, right + 0.4 + RING
    y0, y1 = SWITCH_BOTTOM - 1.0 - RING, top + 1.1 + RING
    tap_strip(cell, x0, y0 + RING, x0 + RING, y1 - RING)
    tap_strip(cell, x1 - RING, y0 + RING, x1, y1 - RING, metal=False)
    tap_strip(cell, x0, y1 - RING, x1, y1)
    tap_strip(cell, x0, y0, x1, y0 + RING)
    for y in (y0, y1 - RING):
        box(cell, MET1, x1, y, 4.85, y + RING)
    # Implants and markers
    grown = gdstk.rectangle((x0 - 0.125, y0 - 0.125), (x1 + 0.125, y1 + 0.125))
    shrunk = gdstk.rectangle((x0 + RING + 0.125, y0 + RING + 0.125), (x1 - RING - 0.125, y1 - RING - 0.125))
    cell.add(*gdstk.boolean(grown, shrunk, "not", layer=PSDM[0], datatype=PSDM[1]))
    box(cell, NSDM, x0 + RING + 0.125, y0 + RING + 0.125, x1 - RING - 0.125, y1 - RING - 0.125)
    box(cell, HVI, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    box(cell, LVTN, SWITCH_LEFT - 0.18, SWITCH_BOTTOM - 0.18, right + 0.18, top + 0.18)
    box(cell, LVID, SWITCH_LEFT - 0.1, SWITCH_BOTTOM - 0.1, right + 0.1, top + 0.1)
    # Ring strap to VSS
    strap = x0 + RING / 2
    square(cell, VIA, strap, y0 + RING / 2, 0.15)
    square(cell, VIA, strap, sum(VSS_RAIL) / 2, 0.15)
    met2_line(cell, strap, 0.26, sum(VSS_RAIL) / 2 - 0.17, y0 + RING / 2 + 0.17)
    return gate_x, sd_x, (x0, y0, x1, y1)


def switches(cell):
    """Draw the CL island and its mirror image as the RL island, and their shared tracks."""
    # Draw the RL island as the exact mirror image of the CL island, so that the pair matches.
    island = gdstk.Cell("switch_island")
    gate_x, sd_x, ring = switch_island(island)
    for polygon in island.polygons:
        cell.add(polygon.copy())
        cell.add(polygon.copy().mirror((AXIS, 0), (AXIS, 1)))

    def mirrored(x):
        return 2 * AXIS - x

    track_between(cell, GATE_Y, gate_x[1], mirrored(gate_x[1]))
    track_between(cell, GATEB_Y, gate_x[0], mirrored(gate_x[0]))
    track_between(cell, VREF_Y, sd_x[2], mirrored(sd_x[2]))
    # VSS line on the CL ring
    for y in (ring[1] + RING / 2, ring[3] - RING / 2):
        square(cell, VIA, 4.6, y, 0.15)
    print(f"band: switches at x {ring[0]:.2f}-{ring[2]:.2f} and {mirrored(ring[2]):.2f}-{mirrored(ring[0]):.2f},"
          f" y {ring[1]:.2f} to {ring[3]:.2f}")


def inverter(cell, x0, n_width, p_width, level):
    """Draw an inverter column: NMOS above, PMOS below, shared gate; return input x and output x."""
    _, sd_n, low_n, high_n, right = fingers(cell, x0, N_TOP - n_width, n_width, 0.15, 1)
    _, sd_p, low_p, high_p, _ = fingers(cell, x0, P_TOP - p_width, p_width, 0.15, 1)
    gate = x0 + DIFFUSION_END + 0.075
    box(cell, POLY, gate - 0.075, P_TOP - p_width - 0.13, gate + 0.075, N_TOP + 0.13)
    # Put the gate contact on the source side, so that it clears the output li in the gap.
    x_in = x0 + 0.2
    gate_contact(cell, x_in, INPUT_Y)
    # Sources and output
    box(cell, LI, sd_n[0] - 0.085, low_n - 0.08, sd_n[0] + 0.085, VSS_RAIL[0])
    box(cell, LI, sd_p[0] - 0.085, N_RAIL[1], sd_p[0] + 0.085, high_p + 0.08)
    box(cell, LI, sd_n[1] - 0.085, low_p - 0.08, sd_n[1] + 0.085, max(high_n + 0.08, OUTPUT_LEVELS[level] + 0.085))
    square(cell, MCON, sd_n[1], OUTPUT_LEVELS[level], 0.17)
    return x_in, sd_n[1]


def well(cell, x0, x1, supply_x):
    """Draw an n-well over the PMOS row with its tap rail, and join the rail to its supply's riser."""
    box(cell, NWELL, x0, BAND_BOTTOM, x1, WELL_TOP)
    box(cell, PSDM, x0 + 0.1, N_RAIL[1] + 0.125, x1 - 0.1, IMPLANT_EDGE)
    tap_strip(cell, x0 + 0.2, N_RAIL[0], x1 - 0.2, N_RAIL[1])
    box(cell, NSDM, x0 + 0.075, N_RAIL[0] - 0.125, x1 - 0.075, N_RAIL[1] + 0.125)
    square(cell, VIA, supply_x, sum(N_RAIL) / 2, 0.15)


def precharge(cell):
    """Draw the three gate drivers in the VDDC well and join them to the switch risers."""
    columns = [(2.85, 0.42, 0.84, 2), (4.05, 0.84, 1.68, 1), (5.25, 0.42, 0.84, 0)]
    places = [inverter(cell, x0, n, p, level) for x0, n, p, level in columns]
    (pre_in, preb_out), (preb_in, gate_out), (gate_in, gateb_out) = places
    # PRE input
    via_pad(cell, pre_in, INPUT_Y)
    met2_line(cell, pre_in, 0.26, BAND_BOTTOM, INPUT_Y + 0.17)
    label(cell, MET2_LABEL, "PRE", pre_in, BAND_BOTTOM + 0.1)
    # Stage to stage
    track_between(cell, OUTPUT_LEVELS[2], preb_out, preb_in)
    box(cell, MET1, preb_in - 0.13, INPUT_Y - 0.13, preb_in + 0.13, OUTPUT_LEVELS[2] + 0.13)
    box(cell, MET1, preb_in - 0.17, INPUT_Y - 0.13, preb_in + 0.17, INPUT_Y + 0.13)
    track_between(cell, OUTPUT_LEVELS[1], gate_out, GATE_X)
    box(cell, MET1, gate_in - 0.13, INPUT_Y - 0.13, gate_in + 0.13, OUTPUT_LEVELS[1] + 0.13)
    box(cell, MET1, gate_in - 0.17, INPUT_Y - 0.13, gate_in + 0.17, INPUT_Y + 0.13)
    track_between(cell, OUTPUT_LEVELS[0], gateb_out, GATEB_X)
    # Risers from the switch tracks
    square(cell, VIA, GATE_X, GATE_Y, 0.15)
    square(cell, VIA, GATE_X, OUTPUT_LEVELS[1], 0.15)
    met2_line(cell, GATE_X, 0.26, OUTPUT_LEVELS[1] - 0.17, GATE_Y + 0.17)
    square(cell, VIA, GATEB_X, GATEB_Y, 0.15)
    square(cell, VIA, GATEB_X, OUTPUT_LEVELS[0], 0.15)
    met2_line(cell, GATEB_X, 0.26, OUTPUT_LEVELS[0] - 0.17, GATEB_Y + 0.17)
    # VDDC well, tap rail and its port
    well(cell, 2.6, 6.25, VDDC_X)
    box(cell, MET1, 6.05, N_RAIL[0], 9.5, N_RAIL[1])
    met2_line(cell, VDDC_X, 0.3, BAND_BOTTOM, sum(N_RAIL) / 2 + 0.17)
    label(cell, MET2_LABEL, "VDDC", VDDC_X, BAND_BOTTOM + 0.1)
    print("band: precharge drivers in the VDDC well at x 2.60-6.25")


def replica_switch(cell):
    """Draw the replica plate NMOS, held on from VDDC, between the channel risers."""
    x0, width = 7.5, 1.0
    gate_x, sd_x, low, high, right = fingers(cell, x0, N_TOP - width, width, 0.15, 4)
    for x in gate_x:
        box(cell, POLY, x - 0.075, INPUT_Y, x + 0.075, N_TOP + 0.13)
    box(cell, POLY, gate_x[0] - 0.135, INPUT_Y - 0.165, gate_x[-1] + 0.135, INPUT_Y + 0.165)
    gate_contact(cell, gate_x[-1], INPUT_Y)
    box(cell, MET1, gate_x[-1] - 0.13, N_RAIL[0], gate_x[-1] + 0.13, INPUT_Y + 0.17)
    # Sources and drains
    for k, x in enumerate(sd_x):
        if k % 2 == 0:
            box(cell, LI, x - 0.085, low - 0.08, x + 0.085, VSS_RAIL[0])
        else:
            box(cell, LI, x - 0.085, min(low - 0.08, OUTPUT_LEVELS[2] - 0.085), x + 0.085, high + 0.08)
            square(cell, MCON, x, OUTPUT_LEVELS[2], 0.17)
    track_between(cell, OUTPUT_LEVELS[2], 7.9, sd_x[3])
    square(cell, VIA, 7.9, OUTPUT_LEVELS[2], 0.15)
    print(f"band: replica plate NMOS at x {x0:.2f}-{right:.2f}")


def plate_drivers(cell):
    """Draw the five plate drivers in the VDDL well and join their outputs to the plate lines."""
    drivers = [("S3", "plate3", 13.95, 1.0, 2.0, 0), ("S2", "plate2", 14.55, 0.5, 1.0, 2),
               ("S1", "plate1", 15.15, 0.42, 0.84, 1), ("S0", "plate0", 15.75, 0.42, 0.84, 0),
               ("SH", "plateh", 16.35, 0.42, 0.84, 0)]
    for k, (net, plate, plate_x, n_width, p_width, level) in enumerate(drivers):
        x_in, x_out = inverter(cell, 11.65 + 1.1 * k, n_width, p_width, level)
        via_pad(cell, x_in, INPUT_Y)
        met2_line(cell, x_in, 0.26, BAND_BOTTOM, INPUT_Y + 0.17)
        label(cell, MET2_LABEL, net, x_in, BAND_BOTTOM + 0.1)
        track_between(cell, OUTPUT_LEVELS[level], x_out, plate_x)
        square(cell, VIA, plate_x, OUTPUT_LEVELS[level], 0.15)
        met2_line(cell, plate_x, 0.26, OUTPUT_LEVELS[level] - 0.17, OUTPUT_LEVELS[level] + 0.17)
        met2_line(cell, plate_x, 0.14, OUTPUT_LEVELS[level], BAND_TOP)
    # VDDL well and tap rail
    well(cell, 11.4, 17.55, VDDL_X)
    box(cell, MET1, 17.35, N_RAIL[0], 17.46, N_RAIL[1])
    print("band: plate drivers in the VDDL well at x 11.40-17.55")


def draw_band(cell):
    """Draw the precharge, the replica plate switch and the DAC drivers below the array."""
    switches(cell)
    # VSS rail and NMOS implant
    tap_strip(cell, 0.2, VSS_RAIL[0], 17.4, VSS_RAIL[1])
    box(cell, PSDM, 0.2 - 0.125, VSS_RAIL[0] - 0.125, 17.4 + 0.125, VSS_RAIL[1] + 0.125)
    box(cell, NSDM, 0.2 - 0.125, IMPLANT_EDGE, 17.4 + 0.125, VSS_RAIL[0] - 0.125)
    square(cell, VIA, 4.6, sum(VSS_RAIL) / 2, 0.15)
    # Run VSS shields beside CL and RL, mirrored, so that the driver inputs couple to neither line.
    for x in SHIELD_X + [2 * AXIS - x for x in SHIELD_X]:
        square(cell, VIA, x, sum(VSS_RAIL) / 2, 0.15)
        met2_line(cell, x, 0.26, BAND_BOTTOM, sum(VSS_RAIL) / 2 + 0.17)
    precharge(cell)
    replica_switch(cell)
    plate_drivers(cell)
    # Top strip tracks
    box(cell, MET1, 7.0, BAND_VDDL_Y - 0.2, 17.46, BAND_VDDL_Y + 0.2)
    square(cell, VIA, 7.2, BAND_VDDL_Y, 0.15)
    met2_line(cell, 7.2, 0.4, BAND_VDDL_Y - 0.2, BAND_TOP)
    square(cell, VIA, VDDL_X, BAND_VDDL_Y, 0.15)
    met2_line(cell, VDDL_X, 0.3, BAND_BOTTOM, BAND_VDDL_Y + 0.2)
    met2_line(cell, 7.9, 0.3, OUTPUT_LEVELS[2] - 0.17, BAND_TOP)
    # Lines to the bottom edge
    for net, x, width in (("CL", 2.05, 0.4), ("VSS", 4.6, 0.4), ("BL", 5.35, 0.2), ("BLB", 5.85, 0.2),
                          ("VDD", 6.45, 0.4), ("RL", 10.85, 0.4)):
        met2_line(cell, x, width, BAND_BOTTOM, BAND_TOP)
        label(cell, MET2_LABEL, net, x, BAND_BOTTOM + 0.1)
    met2_line(cell, VREF_X, 0.3, BAND_BOTTOM, VREF_Y + 0.17)
    square(cell, VIA, VREF_X, VREF_Y, 0.15)
    label(cell, MET2_LABEL, "VREF", VREF_X, BAND_BOTTOM + 0.1)
    label(cell, MET2_LABEL, "VDDL", VDDL_X, BAND_BOTTOM + 0.1)
    print(f"band: drawn from y {BAND_TOP:.2f} to {BAND_BOTTOM:.2f}")


# Place the cells
# Each cell's own unit sits in column 0 over its devices, and the replica unit beside it in column 1, so
# the replica sees the same layers below as the cell's unit.
bitcell = draw_bitcell()
for row in range(1, CELLS + 1):
    line.add(gdstk.Reference(bitcell, slot(0, row)))
    label(line, MET1_LABEL, f"WL_{row - 1}", 0.15, row * PITCH_Y + WL_Y)
    label(line, MET1_LABEL, f"ACTB_{row - 1}", 0.15, row * PITCH_Y + ACTB_Y)
print(f"layout: {CELLS} bitcells in column 0")

# Draw the DAC units
# Every DAC unit has the cell's unit geometry and tab, so a DAC unit and a cell's unit extract alike. Its plate
# via sits lower in the tab than the cell's, where the half unit's shorter plate still holds it.
for row, net in sorted(DAC_ROWS.items()):
    sx, sy = slot(DAC_COLUMN, row)
    unit(line, sx, sy, HALF if net == "plateh" else UNIT)
    plate_via(line, sx, sy)
    box(line, MET2, sx + 3.415, sy + 1.3, sx + 4.17, sy + 1.7)
    square(line, VIA, sx + 4.0, sy + 1.5, 0.15)
    box(line, MET1, sx + 3.83, sy + 1.37, BUS_X[net] + 0.17, sy + 1.63)
    square(line, VIA, BUS_X[net], sy + 1.5, 0.15)
    box(line, MET2, BUS_X[net] - 0.13, sy + 1.34, BUS_X[net] + 0.13, sy + 1.66)
print(f"layout: {len(DAC_ROWS)} DAC units in column {DAC_COLUMN}")

# Draw the plate buses beside the array, and jog each one to the band under the shield
# The buses run outside the array with nothing above them, because the plates' wiring charges from VDDL at
# every trial. Under RL's strip they held 80 fF, most of it to the strip and to each other, and cost 0.29 pJ
# a conversion. Each bus jogs at its own height, the leftmost highest, so that no two cross.
for net, x in BUS_X.items():
    top = max(row for row, name in DAC_ROWS.items() if name == net) * PITCH_Y + 1.7
    low, band_x = JOG_Y[net], BAND_PLATE_X[net]
    box(line, MET2, x - 0.07, low - 0.1, x + 0.07, top)
    box(line, MET2, band_x - 0.07, low - 0.1, x + 0.07, low + 0.1)
    box(line, MET2, band_x - 0.07, BAND_TOP - 0.5, band_x + 0.07, low + 0.1)

# Draw the replica units on one plate
# Replica units have the line's unit size, orientation and pitch, so that RL follows CL's extraction over the
# corners. Columns 1 and 2 share one bottom plate, so RL's units need no vias of their own. Column 2 has one
# row more than column 1, as the DAC has one unit more than the cells.
for column, rows in ((1, range(1, CELLS + 1)), (2, range(1, 17))):
    for row in rows:
        sx, sy = slot(column, row)
        unit(line, sx, sy, HALF if column == 2 and DAC_ROWS[row] == "plateh" else UNIT, plate=False)
left, right = PITCH_X + CAPM_X - RIM, 2 * PITCH_X + CAPM_X + UNIT + TAB
box(line, MET3, left, PITCH_Y + CAPM_Y - RIM, right, CELLS * PITCH_Y + CAPM_Y + UNIT + RIM)
box(line, MET3, 2 * PITCH_X + CAPM_X - RIM, CELLS * PITCH_Y, right, 16 * PITCH_Y + CAPM_Y + UNIT + RIM)
print("layout: replica units in columns 1 and 2")

# Join the replica plate to the band
square(line, VIA2, RL_PLATE_X, 8.0, 0.2)
box(line, MET2, RL_PLATE_X - 0.15, BAND_TOP, RL_PLATE_X + 0.15, 8.2)

# Close the array's ends with dummies
# The dummies give the end units the same neighbours as the inner ones. The dummies of a row share one plate
# on VSS, and their top plates are tied to it, off CL and RL.
for row, columns in ((0, range(4)), (SLOT_ROWS - 1, range(4)), (CELLS + 1, range(2))):
    for column in columns:
        dummy(line, *slot(column, row))
    sy = row * PITCH_Y
    box(line, MET3, CAPM_X - RIM, sy + CAPM_Y - RIM, columns[-1] * PITCH_X + CAPM_X + UNIT + TAB, sy + CAPM_Y + UNIT + RIM)
    square(line, VIA2, STRAPS[0][1], sy + 2.0, 0.2)
print("layout: dummy rows 0 and 17, and two dummies above the last cell")

# Run column A's straps from the cells down to the band, and VSS up to the top dummies
for net, x, width in STRAPS:
    top = (SLOT_ROWS - 1) * PITCH_Y + 2.3 if net == "VSS" else PITCH_Y
    box(line, MET2, x - width / 2, BAND_TOP, x + width / 2, top)

# Draw CL and RL over their units
# Each line has one strap over each of its columns, of the same length, so RL's wire copies CL's.
for column in CL_COLUMNS + RL_COLUMNS:
    last = CELLS if column < 2 else 16
    x0, _, x1, _ = capm_box(*slot(column, 0))
    middle = (x0 + x1) / 2
    box(line, MET4, middle - SPINE / 2, PITCH_Y + CAPM_Y, middle + SPINE / 2, last * PITCH_Y + CAPM_Y + UNIT - INSET)
    box(line, MET4, middle - 0.59, PITCH_Y - 0.45, middle + 0.59, PITCH_Y + CAPM_Y + INSET)

# Drop each strap to metal 5 over the bottom dummies
# The via4 sits below the first unit, because Magic misreads a via4 stacked on the MIM's via3 grid.
# CL joins on metal 5 below the array, and RL drops back to metal 4 above that join and joins under it.
# CL's straps are the outer two, so each CL strap has an RL strap on one side only.
for column in CL_COLUMNS + RL_COLUMNS:
    x = column * PITCH_X + CAPM_X + UNIT / 2
    square(line, VIA4, x, PITCH_Y + 0.14, 0.8)
    if column in CL_COLUMNS:
        box(line, MET5, x - 0.8, -4.4, x + 0.8, PITCH_Y + 0.85)
    else:
        box(line, MET5, x - 0.8, -1.11, x + 0.8, PITCH_Y + 0.85)
        square(line, VIA4, x, -0.4, 0.8)
        box(line, MET4, x - 0.59, -6.6, x + 0.59, 0.19)
cl_x = [column * PITCH_X + CAPM_X + UNIT / 2 for column in CL_COLUMNS]
rl_x = [column * PITCH_X + CAPM_X + UNIT / 2 for column in RL_COLUMNS]
box(line, MET5, cl_x[0] - 0.8, -4.4, cl_x[1] + 0.8, -2.8)
box(line, MET4, rl_x[0] - 0.59, -6.6, rl_x[1] + 0.59, -5.6)

# Bring CL and RL down to met2 at the band's top edge
square(line, VIA4, cl_x[0], -4.8, 0.8)
box(line, MET5, cl_x[0] - 0.8, -5.51, cl_x[0] + 0.8, -2.8)
box(line, MET4, cl_x[0] - 0.59, -7.6, cl_x[0] + 0.59, -4.21)
via_stack(line, cl_x[0], -7.55, 2, 4)
box(line, MET2, cl_x[0] - 0.2, BAND_TOP, cl_x[0] + 0.2, -7.4)
rl_exit = rl_x[1]
box(line, MET4, rl_exit - 0.59, -7.6, rl_exit + 0.59, -5.6)
via_stack(line, rl_exit, -7.55, 2, 4)
box(line, MET2, rl_exit - 0.2, BAND_TOP, rl_exit + 0.2, -7.4)
# Shield the plate jogs from CL and RL below the array
# CL's join crosses the plate jogs, and RL's join crossed the plate buses in an earlier placement, where the
# DAC's plates coupled 0.89 fF into RL and moved it by up to 1.5 mV at each trial.
box(line, MET3, 0.3, -6.9, 12.5, -0.65)
square(line, VIA2, STRAPS[0][1], -3.0, 0.2)
print(f"layout: CL straps at x {cl_x[0]:.2f} and {cl_x[1]:.2f}, RL straps at x {rl_x[0]:.2f} and {rl_x[1]:.2f}")

draw_band(line)

# Write the GDS
library = gdstk.Library("alkrest", unit=1e-6, precision=1e-9)
library.add(line, bitcell)
output = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else "build/gds/line.gds")
output.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(output)
(left, bottom), (right, top) = line.bounding_box()
print(f"layout: wrote {output}, {right - left:.2f} by {top - bottom:.2f} um")
