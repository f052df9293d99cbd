import os
import sys

import pya

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
if pya.Library.library_by_name("SG13_dev") is None:
    sys.path += [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
    import sg13g2_pycell_lib  # noqa: F401

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout/power_core.gds"

# LAYERS
ACTIV, POLY, CONT, NWELL, PSD, TGO, NBL = (1, 0), (5, 0), (6, 0), (31, 0), (14, 0), (44, 0), (32, 0)
M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
VIA1, VIA2, VIA3, VIA4, TV1, TV2 = (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]
CUT_ABOVE = {M1: VIA1, M2: VIA2, M3: VIA3, M4: VIA4, M5: TV1, TM1: TV2}
CUT = {VIA1: (0.19, 0.29, 0.05), VIA2: (0.19, 0.29, 0.05), VIA3: (0.19, 0.29, 0.05),
       VIA4: (0.19, 0.29, 0.05), TV1: (0.42, 0.42, 0.42), TV2: (0.9, 1.06, 0.5)}  # size, space, margin

# TYPICAL SHEET AND CUT RESISTANCE (ohm)
SHEET = {M1: 0.110, M2: 0.088, M3: 0.088, TM1: 0.018, TM2: 0.011}
CUT_OHMS = {CONT: 17.0, VIA1: 9.0, VIA2: 9.0, VIA3: 9.0, VIA4: 9.0, TV1: 2.2, TV2: 1.1}

# ARRAYS
P_PITCH, P_LENGTH, P_FINGER = 0.78, 0.40, 6.0
N_PITCH, N_LENGTH, N_FINGER = 0.83, 0.45, 10.0
P_ROWS, P_PER_ROW = 13, 154
N_ROWS, N_PER_ROW = 4, 150
SENSE_ROW, SENSE_AT = 6, 76
P_TAPS, N_TAPS = (1, 4, 7, 10), (1,)         # well ties above these rows keep every diffusion within 20 um of one
ROW_GAP, TAP_GAP, KELVIN_GAP = 1.4, 3.4, 5.4
CLEAR = 2.5                                  # array to guard ring
M3_WIDTH, M3_PITCH = 2.0, 2.5
TM1_BARS_P, TM1_BARS_N, TM_SPACE = 14, 6, 2.2
TM2_STRIPES, TM2_WIDTH, TM2_SPACE = 19, 4.67, 2.0  # no wider than 5 um, so the kit's 2 um space holds (TM2.b, TM2.bR)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("power_core")
cuts = {}
side = "p"                                   # array side, for the resistance estimate


def snap(value):
    return round(value * 200) / 200


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2)))


def label(layer, text, x, y):
    top.shapes(layout.layer(layer[0], 25)).insert(pya.DText(text, snap(x), snap(y)))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(snap(x), snap(y))))


def fill(cut, x1, y1, x2, y2, net):
    size, space, margin = CUT[cut]
    x1, y1, x2, y2 = x1 + margin, y1 + margin, x2 - margin, y2 - margin
    columns = max(1, int((x2 - x1 + space + 1e-6) // (size + space)))
    rows = max(1, int((y2 - y1 + space + 1e-6) // (size + space)))
    x0 = snap((x1 + x2 - columns * (size + space) + space) / 2)
    y0 = snap((y1 + y2 - rows * (size + space) + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            rect(cut, x, y, x + size, y + size)
    cuts[cut, net, side] = cuts.get((cut, net, side), 0) + columns * rows


def stack(lower, upper, x1, y1, x2, y2, net):
    """Cuts and landing pads from one metal up to another over one box."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last):
        fill(CUT_ABOVE[METALS[level]], x1, y1, x2, y2, net)
        if level > first:
            rect(METALS[level], x1, y1, x2, y2)


def origins(rows, finger, taps, kelvin=None):
    rows_at, ties_at, y = [], [], 0.0
    for row in range(rows):
        rows_at.append(y)
        gap = ROW_GAP
        if row in taps:
            ties_at.append(y + finger + 1.2)
            gap = TAP_GAP
        if kelvin is not None and row in (kelvin - 1, kelvin):
            gap = KELVIN_GAP                 # the Kelvin pair runs above the sense row, kept symmetric below it
        y += finger + gap
    return rows_at, ties_at


# FLOOR PLAN
P_ROWS_AT, P_TIES_AT = origins(P_ROWS, P_FINGER, P_TAPS, SENSE_ROW)
N_ROWS_AT, N_TIES_AT = origins(N_ROWS, N_FINGER, N_TAPS)
WIDTH = max(P_PER_ROW * P_PITCH, N_PER_ROW * N_PITCH) + 0.3
RING_X1, RING_X2 = -CLEAR - 2.0, WIDTH + CLEAR + 1.0
N_RING_Y1 = 0.0
N_BASE = N_RING_Y1 + 1.0 + CLEAR
N_TOP = N_BASE + N_ROWS_AT[-1] + N_FINGER
N_RING_Y2 = N_TOP + CLEAR + 1.0
P_RING_Y1 = N_RING_Y2 + 3.0
P_BASE = P_RING_Y1 + 1.0 + CLEAR
P_TOP = P_BASE + P_ROWS_AT[-1] + P_FINGER
P_RING_Y2 = P_TOP + CLEAR + 1.0

STRIPES = [(x, x + M3_WIDTH, "source" if k % 2 == 0 else "sw")
           for k, x in enumerate(M3_PITCH * k for k in range(int((WIDTH - M3_WIDTH) // M3_PITCH) + 1))]


def net_of(kind, source):
    return source if kind == "source" else kind


# SWITCH ROWS
def row(model, y0, segments, pitch, length, finger, source, spine):
    """segments: [(fingers, drain net)]. Neighbouring segments share their end source."""
    x, drains = 0.0, []
    for count, drain in segments:
        pcell(model, x, y0, w=f"{count * finger:g}u", l=f"{length:g}u", ng=count)
        drains += [drain] * count
        x += count * pitch
    width = x + 0.3
    low = (y0 + 0.25, y0 + finger / 2 - 0.15)      # source stripe
    high = (y0 + finger / 2 + 0.15, y0 + finger - 0.7)  # drain stripe, with room for the Kelvin cuts above it

    # gates
    for index in range(len(drains)):
        poly = index * pitch + 0.34
        rect(POLY, poly, y0 + finger, poly + length, y0 + finger + 0.56)
        rect(CONT, poly + length / 2 - 0.08, y0 + finger + 0.32, poly + length / 2 + 0.08, y0 + finger + 0.48)
    rect(M1, spine[0], y0 + finger + 0.18, width, y0 + finger + 0.62)
    fill(VIA1, spine[0], y0 + finger + 0.18, spine[1], y0 + finger + 0.62, "gate")

    # source and drain strips
    sense = [strip for strip in range(1, len(drains), 2) if drains[strip] == "sns"]
    for strip in range(len(drains) + 1):
        left = strip * pitch
        rect(M1, left + 0.02, y0, left + 0.28, y0 + finger)
        if strip % 2 == 0:
            fill(VIA1, left + 0.05, low[0], left + 0.25, low[1], source)
        elif drains[strip] == "sw":
            fill(VIA1, left + 0.05, high[0], left + 0.25, high[1], "sw")
        else:
            fill(VIA1, left + 0.05, high[0], left + 0.25, y0 + finger - 0.15, "sns")
    cut_at = [strip * pitch + x for strip in sense for x in (-0.3, 0.6)]
    pieces = [(low, source, [(0.0, width)]), (high, "sw", list(zip([0.0] + cut_at[1::2], cut_at[::2] + [width])))]
    for (y1, y2), net, spans in pieces:
        for left, right in spans:
            rect(M2, left, y1, right, y2)
            for x1, x2, kind in STRIPES:
                if net_of(kind, source) == net and min(x2, right) - max(x1, left) > 1.0:
                    fill(VIA2, max(x1, left), y1, min(x2, right), y2, net)
    return sense


def ties(cell, y, source, pad):
    """A row of well or substrate ties across the array, landed on the source stripes."""
    pcell(cell, RING_X1 + 1.3, y, w=f"{RING_X2 - RING_X1 - 2.6:.2f}u", l="1u")
    if pad:
        rect(PSD, RING_X1 + 1.0, y - 0.03, RING_X1 + 1.3, y + 1.03)
        rect(PSD, RING_X2 - 1.3, y - 0.03, RING_X2 - 1.0, y + 1.03)
    rect(ACTIV, RING_X1 + 1.0, y, RING_X2 - 1.0, y + 1.0)
    rect(M1, RING_X1 + 0.5, y + 0.08, RING_X2 - 0.5, y + 0.92)
    for x1, x2, kind in STRIPES:
        if kind == "source":
            stack(M1, M3, x1, y + 0.25, x2, y + 0.75, source)


def ring(cell, y1, y2, source, pad):
    """Guard ring of four tie cells; the corners are joined by plain diffusion and metal."""
    ties(cell, y1, source, pad)
    ties(cell, y2 - 1.0, source, pad)
    for x in (RING_X1, RING_X2 - 1.0):
        pcell(cell, x, y1 + 1.3, w="1u", l=f"{y2 - y1 - 2.6:.2f}u")
        rect(ACTIV, x, y1, x + 1.0, y2)
        rect(M1, x + 0.08, y1 + 0.08, x + 0.92, y2 - 0.08)
        if pad:
            rect(PSD, x - 0.03, y1 - 0.03, x + 1.03, y2 + 0.03)
        else:
            # the tie cells' buried layer meets only at a point in each corner (nmosi.d)
            left, right = (x - 0.5, x + 1.24) if x > 0 else (x - 0.24, x + 1.5)
            rect(NBL, left, y1 - 0.24, right, y1 + 1.5)
            rect(NBL, left, y2 - 1.5, right, y2 + 0.24)


def array(model, base, rows_at, ties_at, per_row, pitch, length, finger, source, tie, pad, sense_row=None):
    spine = (-1.6, -1.0)
    sense = []
    for index, y in enumerate(rows_at):
        if index == sense_row:
            segments = [(SENSE_AT, "sw"), (2, "sns"), (per_row - SENSE_AT - 2, "sw")]
        else:
            segments = [(per_row, "sw")]
        sense += row(model, base + y, segments, pitch, length, finger, source, spine)
    rect(M2, spine[0], base + rows_at[0] + finger + 0.18, spine[1], base + rows_at[-1] + finger + 0.62)
    for y in ties_at:
        ties(tie, base + y, source, pad)
    return sense


# PMOS ARRAY, SENSE PAIR AT ITS CENTRE
sns_strip, = array("pmosHV", P_BASE, P_ROWS_AT, P_TIES_AT, P_PER_ROW, P_PITCH, P_LENGTH, P_FINGER, "pvin", "ntap1", False,
               SENSE_ROW)
ring("ntap1", P_RING_Y1, P_RING_Y2, "pvin", False)
rect(NWELL, RING_X1 - 0.8, P_RING_Y1 - 0.8, RING_X2 + 0.8, P_RING_Y2 + 0.8)

# NMOS ARRAY
side = "n"
array("nmosHV", N_BASE, N_ROWS_AT, N_TIES_AT, N_PER_ROW, N_PITCH, N_LENGTH, N_FINGER, "pgnd", "ptap1", True)
ring("ptap1", N_RING_Y1, N_RING_Y2, "pgnd", True)
rect(TGO, RING_X1 - 0.6, N_RING_Y1 - 0.6, RING_X2 + 0.6, P_RING_Y2 + 0.6)

# KELVIN PAIR
sense_y = P_BASE + P_ROWS_AT[SENSE_ROW]
sns_x = sns_strip * P_PITCH + 0.15
kelvin_x = (sns_strip + 2) * P_PITCH + 0.15        # drain of the next switch pair, the same finger group
fill(VIA1, kelvin_x - 0.1, sense_y + P_FINGER - 0.45, kelvin_x + 0.1, sense_y + P_FINGER - 0.05, "sw")
rect(M2, kelvin_x - 0.15, sense_y + P_FINGER - 0.44, kelvin_x + 0.15, sense_y + P_FINGER + 0.5)
rect(M2, kelvin_x - 0.15, sense_y + P_FINGER + 0.1, RING_X2 + 2.0, sense_y + P_FINGER + 0.5)
sns_track = (sense_y + P_FINGER + 0.8, sense_y + P_FINGER + KELVIN_GAP - 0.45)
rect(M2, sns_x - 0.15, sense_y + P_FINGER / 2 + 0.15, sns_x + 0.15, sns_track[1])
rect(M2, sns_x - 1.0, sense_y + P_FINGER - 0.44, sns_x + 0.15, sns_track[1])
rect(M2, sns_x - 1.0, sns_track[0], RING_X2 + 2.0, sns_track[1])
label(M2, "sw", RING_X2 + 1.8, sense_y + P_FINGER + 0.3)
label(M2, "sns", RING_X2 + 1.8, sum(sns_track) / 2)

# GATE PINS
for name, y in (("gp", sense_y + P_FINGER + 0.4), ("gn", N_BASE + N_ROWS_AT[1] + N_FINGER + 0.4)):
    rect(M2, RING_X1 - 2.0, y - 0.22, -1.0, y + 0.22)
    label(M2, name, RING_X1 - 1.8, y)

# METAL3 STRIPES
for x1, x2, kind in STRIPES:
    if kind == "sw":
        rect(M3, x1, N_BASE, x2, P_TOP)
    else:
        rect(M3, x1, P_RING_Y1, x2, P_RING_Y2)
        rect(M3, x1, N_RING_Y1, x2, N_RING_Y2)


# TOP METAL BARS
def bars(y1, y2, count, source):
    height = (y2 - y1 - (count - 1) * TM_SPACE) / count
    found = []
    for index in range(count):
        low = y1 + index * (height + TM_SPACE)
        net = source if index % 2 == 0 else "sw"
        rect(TM1, 0, low, WIDTH, low + height)
        for x1, x2, kind in STRIPES:
            if net_of(kind, source) == net:
                stack(M3, TM1, x1, low, x2, low + height, net)
        found.append((low, low + height, net))
    return found


side = "p"
tm1 = bars(P_BASE, P_TOP, TM1_BARS_P, "pvin")
side = "n"
tm1 += bars(N_BASE, N_TOP, TM1_BARS_N, "pgnd")
tm2_left = (WIDTH - TM2_STRIPES * TM2_WIDTH - (TM2_STRIPES - 1) * TM2_SPACE) / 2
for index in range(TM2_STRIPES):
    x1 = tm2_left + index * (TM2_WIDTH + TM2_SPACE)
    x2 = x1 + TM2_WIDTH
    if index % 2:
        rect(TM2, x1, N_BASE, x2, P_TOP)
    else:
        rect(TM2, x1, P_BASE, x2, P_TOP + 9.0)
        rect(TM2, x1, N_BASE - 9.0, x2, N_TOP)
    for y1, y2, net in tm1:
        side = "p" if y1 > N_TOP else "n"
        if (net == "sw") == bool(index % 2):
            fill(TV2, x1, y1, x2, y2, net)
rect(TM2, 0, P_TOP + 3.0, WIDTH, P_TOP + 9.0)
rect(TM2, 0, N_BASE - 9.0, WIDTH, N_BASE - 3.0)
label(TM2, "pvin", WIDTH / 2, P_TOP + 6.0)
label(TM2, "pgnd", WIDTH / 2, N_BASE - 6.0)
label(TM2, "sw", tm2_left + TM2_STRIPES // 2 * (TM2_WIDTH + TM2_SPACE) + TM2_WIDTH / 2, (N_TOP + P_BASE) / 2)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)


# METAL RESISTANCE ESTIMATE
def spread(layer, length, width, count):
    """Wires fed at one end that deliver their current evenly along their length."""
    return SHEET[layer] * length / (3 * width) / count


def through(cut, net):
    return CUT_OHMS[cut] / cuts[cut, net, "p"]


p_height = P_TOP - P_BASE
tm1_height = tm1[0][1] - tm1[0][0]
p_fingers = P_ROWS * P_PER_ROW
switch = {}
for net, lead in (("pvin", 3.0), ("sw", (P_BASE - N_TOP) / 2)):
    tm2_count = (TM2_STRIPES + (net == "pvin")) // 2
    tm2_feed = 2 * (TM2_WIDTH + TM2_SPACE)
    bar_feed = 2 * (tm1_height + TM_SPACE)
    m3_count = sum(1 for *_, kind in STRIPES if (kind == "sw") == (net == "sw"))
    switch[net] = sum([
        SHEET[TM2] * lead / TM2_WIDTH / tm2_count + spread(TM2, p_height, TM2_WIDTH, tm2_count),
        through(TV2, net),
        spread(TM1, tm2_feed / 2, tm1_height, TM1_BARS_P * WIDTH / tm2_feed),
        through(TV1, net) + through(VIA4, net) + through(VIA3, net),
        spread(M3, bar_feed / 2, M3_WIDTH, 2 * m3_count * p_height / bar_feed),
        through(VIA2, net),
        spread(M2, M3_PITCH, P_FINGER / 2 - 0.4, P_ROWS * WIDTH / M3_PITCH),
        through(VIA1, net),
        spread(M1, P_FINGER / 2, 0.26, p_fingers / 2) + CUT_OHMS[CONT] / (17 * p_fingers / 2),
    ])
strip = spread(M1, P_FINGER, 0.26, 1) + CUT_OHMS[CONT] / 17
sns = through(VIA1, "sns") + SHEET[M2] * (1.5 / 0.3 + 1.5 / 1.15 + (RING_X2 + 2.0 - sns_x) / (sns_track[1] - sns_track[0]))
print(f"power_core {RING_X2 - RING_X1:.1f} x {P_RING_Y2 - N_RING_Y1:.1f} um, written to {OUT}")
print(f"metal resistance estimate (typical, high side conducting): pvin {switch['pvin'] * 1e3:.1f} mOhm, "
      f"sw {switch['sw'] * 1e3:.1f} mOhm, sns {sns:.2f} Ohm from the sense drain strip to the pin "
      f"(and {strip:.2f} Ohm in the strip and its contacts, as in every switch finger)")
