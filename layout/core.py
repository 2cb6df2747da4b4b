# Drawn cascode core

import os
import sys

import klayout.db as db

FINGERS = 32
SLIVERS = 32
REPLICAS = 4

# Read the kit's fixed cells before the PCell library is registered, because the library would
# otherwise regenerate them from its own code, which the DRC deck refuses.
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
fixed = db.Layout()
fixed.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))

PYCELLS = os.path.join(KIT, "libs.tech/klayout/python")
sys.path += [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]
import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401

M1, M2, M3, M4, M5, TM1, TM2 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)
METALS = [M1, M2, M3, M4, M5, TM1, TM2]

# Cut layer, size, space, enclosure in the pads below and above
CUTS = [
    ((19, 0), 0.19, 0.29, 0.06, 0.06),
    ((29, 0), 0.19, 0.29, 0.06, 0.06),
    ((49, 0), 0.19, 0.29, 0.06, 0.06),
    ((66, 0), 0.19, 0.29, 0.06, 0.06),
    ((125, 0), 0.42, 0.42, 0.12, 0.45),
    ((133, 0), 0.90, 1.06, 0.55, 0.55),
]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("core")


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(
        db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def cuts(layer, x1, y1, x2, y2, size, space, enclosure):
    pitch = size + space
    columns = int((x2 - x1 - 2 * enclosure + space) / pitch + 1e-9)
    rows = int((y2 - y1 - 2 * enclosure + space) / pitch + 1e-9)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a cut on {layer} in {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}")
    left = grid((x1 + x2 - columns * pitch + space) / 2)
    bottom = grid((y1 + y2 - rows * pitch + space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * pitch, bottom + row * pitch
            box(layer, x, y, x + size, y + size)


def stack(x1, y1, x2, y2, lower, upper):
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        box(METALS[level], x1, y1, x2, y2)
    for level in range(first, last):
        layer, size, space, below, above = CUTS[level]
        cuts(layer, x1, y1, x2, y2, size, space, max(below, above))


def place(cell, x, y, rotate=False):
    trans = db.DTrans(db.DTrans.R180 if rotate else db.DTrans.R0, db.DVector(x, y))
    top.insert(db.DCellInstArray(cell.cell_index(), trans))
    return trans


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


def terminals(cell, trans):
    metal1 = sorted(
        (polygon.bbox().to_dtype(layout.dbu) for polygon in
         db.Region(cell.begin_shapes_rec(layout.layer(*M1))).merged().each()),
        key=lambda b: b.center().y)
    emitter = db.Region(cell.begin_shapes_rec(layout.layer(*M2))).merged().bbox().to_dtype(layout.dbu)
    base, collector = metal1[0], metal1[-1]
    return [trans * b for b in (collector, base, emitter)]


def label(layer, text, x, y, width=1.0):
    pin = (layer[0], 2)
    box(pin, x - width / 2, y - width / 2, x + width / 2, y + width / 2)
    for purpose in (2, 25):
        top.shapes(layout.layer(layer[0], purpose)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


# Make the devices
# The kit's sg13g2_pr.gds holds npn13G2 for Nx = 1 only, so Nx = 4 and Nx = 10 come from its
# KLayout PCell, which passes the DRC deck. Magic's npn generators do not pass it.
unit = layout.create_cell("npn13G2")
unit.copy_tree(fixed.cell("npn13G2"))
finger_npn = pcell("npn13G2", Nx=4)
sense_npn = pcell("npn13G2", Nx=10)
cap = pcell("cmim", w="18.2u", l="18.2u")
ballast = pcell("rppd", w="1u", l="12.3u", b=0)
long_ballast = pcell("rppd", w="1u", l="12.5u", b=0, NumberOfSegments=4, SegmentConnection="Serial")
tie = pcell("ptap1", w="16u", l="0.78u")

# Set the floor plan
# The collector bus is 20 um of TopMetal2 over the 733 um row, 0.40 ohm end to end at 11 mohm/sq
# (0.55 ohm at 15 mohm/sq). Fed at its centre, with the 70 mA peak spread evenly over the fingers,
# it drops 3.5 mV to the end fingers and 2.4 mV on average (I R / 8 and I R / 12), and each half
# carries at most 35 mA, 1.75 mA/um. Extraction gives no wire resistance, so these stay by hand.
Q2_Y = 8.0
CAP_Y = -24.2
BALLAST_Y = -39.9
BLINE = (-43.5, -41.5)
RAIL = (-56.0, -46.0)
COL_BUS = (10.6, 30.6)
VB2_BUS = (3.6, 6.4)
TAP_BUS = (2.0, 2.8)
REP_BUS = (2.9, 3.5)
RF_BUS = (-19.2, -11.2)

per_finger = SLIVERS // FINGERS
PITCH = 12.65 + 7.35 * per_finger
CENTRE = 60.0
REP_PITCH = 8.0


def strap(x1, x2):
    # Drop a vss strap to Metal2 under a coupling cap. Metal4 under the bottom plate put 25.7 fF
    # on each base, and S21 fell from 11.3 to 8.0 dB (sparam at tt and -40 C, schematic against
    # extracted); on Metal2 the base carries 11.4 fF.
    box(M4, x1, CAP_Y + 19.4, x2, 0.7)
    stack(x1, CAP_Y + 19.4, x2, CAP_Y + 20.4, M2, M4)
    box(M2, x1, CAP_Y - 2.2, x2, CAP_Y + 20.4)
    stack(x1, CAP_Y - 2.2, x2, CAP_Y - 1.2, M2, M4)
    box(M4, x1, RAIL[0], x2, CAP_Y - 1.2)


def cascode(x0, dummy):
    q1 = terminals(finger_npn, place(finger_npn, x0 + 3.35, 0.0))
    q2 = terminals(finger_npn, place(finger_npn, x0 + 3.35, Q2_Y))
    c1, b1, e1 = q1
    c2, b2, e2 = q2

    # Join Q2's emitter to Q1's collector
    box(M2, x0 + 2.6, c1.bottom, x0 + 5.0, e2.top)
    cuts((19, 0), x0 + 2.6, c1.bottom, x0 + 5.0, c1.top, 0.19, 0.29, 0.06)

    # Take Q1's emitter down the left vss strap
    stack(x0 + 2.6, -0.7, x0 + 5.6, 0.7, M2, M4)
    if dummy:
        box(M4, x0 + 2.6, RAIL[0], x0 + 5.6, 0.7)
    else:
        strap(x0 + 2.6, x0 + 5.6)

    # Short every terminal of a dummy to vss
    if dummy:
        for c, b, e in (q1, q2):
            box(M1, b.left, b.bottom, b.left + 0.375, c.top)
            cuts((19, 0), b.left, -0.2 + (e.bottom + e.top) / 2, b.left + 0.375,
                 0.2 + (e.bottom + e.top) / 2, 0.19, 0.29, 0.09)
        return q1, q2

    # Tie Q2's base to vb2 and its collector to the collector bus
    box(M1, x0 + 6.5, VB2_BUS[1] - 0.6, x0 + 9.5, b2.top)
    stack(x0 + 6.5, VB2_BUS[1] - 0.6, x0 + 9.5, VB2_BUS[1] + 0.1, M1, M3)
    box(M1, c2.left, c2.bottom, c2.right, COL_BUS[0] + 2.3)
    stack(x0 + 2.5, COL_BUS[0], x0 + 9.8, COL_BUS[0] + 2.3, M1, TM2)
    return q1, q2


def finger(x0, number):
    (c1, b1, e1), _ = cascode(x0, dummy=False)

    # Name the inner nets that benches probe
    name = f"xfinger{number:02d}"
    top.shapes(layout.layer(10, 25)).insert(db.DText(f"{name}/mid", db.DTrans(db.DVector(x0 + 3.8, 4.0))))
    top.shapes(layout.layer(8, 25)).insert(db.DText(f"{name}/base", db.DTrans(db.DVector(x0 + 8.1, -2.0))))

    # Run the base through the coupling cap's bottom plate to the ballast
    place(cap, x0 + 0.6, CAP_Y)
    box(M1, x0 + 6.6, -5.6, x0 + 9.6, b1.top)
    stack(x0 + 6.6, -5.6, x0 + 9.6, -3.6, M1, M5)
    stack(x0 + 6.6, CAP_Y - 2.4, x0 + 9.6, CAP_Y - 0.4, M1, M5)
    place(ballast, x0 + 7.6, BALLAST_Y)
    box(M1, x0 + 7.62, BALLAST_Y + 12.43, x0 + 8.58, CAP_Y - 2.4)
    box(M1, x0 + 7.62, BLINE[0] + 0.2, x0 + 8.58, BALLAST_Y - 0.13)
    stack(x0 + 7.0, BLINE[0] + 0.2, x0 + 9.2, BLINE[1] - 0.2, M1, M2)

    # Join the emitters of Q1 and the slivers, then take them down the right vss strap
    last = x0 + 16.0 + 7.35 * (per_finger - 1)
    box(M2, e1.right - 0.1, e1.bottom, last + 0.925, e1.top)
    stack(x0 + 10.6, -0.7, last + 0.9, 0.7, M2, M4)
    strap(x0 + 10.6, x0 + 16.4)
    box(M4, x0 + 10.6, RAIL[0], x0 + PITCH - 0.6, CAP_Y - 1.2)
    box(M4, x0 + 10.6, CAP_Y + 19.4, x0 + PITCH - 0.6, 0.7)

    for index in range(per_finger):
        sx = x0 + 16.0 + 7.35 * index
        cs, bs, es = terminals(unit, place(unit, sx, 0.0))

        # Tie the sliver's collector to the sense tap bus
        box(M1, sx - 0.8, cs.bottom, sx + 0.8, TAP_BUS[1])
        stack(sx - 0.8, TAP_BUS[0], sx + 0.8, TAP_BUS[1], M1, M3)

        # Run the sliver's base down to its ballast, four segments of 12.5 um in series
        box(M1, sx - 0.9, -3.2, sx + 2.0, bs.top)
        sliver = "sbase" if per_finger == 1 else f"sbase{index + 1}"
        top.shapes(layout.layer(8, 25)).insert(db.DText(f"{name}/{sliver}", db.DTrans(db.DVector(sx + 1.5, -2.0))))
        stack(sx + 1.0, -3.2, sx + 2.0, -2.4, M1, M2)
        box(M2, sx + 1.0, BALLAST_Y - 1.0, sx + 2.0, -2.4)
        place(long_ballast, sx - 5.0, BALLAST_Y)
        box(M1, sx + 1.02, BALLAST_Y - 1.0, sx + 1.98, BALLAST_Y - 0.13)
        stack(sx + 1.0, BALLAST_Y - 1.0, sx + 2.0, BALLAST_Y - 0.4, M1, M2)
        box(M1, sx - 4.98, BLINE[0] + 0.2, sx - 4.02, BALLAST_Y - 0.13)
        stack(sx - 5.1, BLINE[0] + 0.2, sx - 3.9, BLINE[1] - 0.2, M1, M2)


def replica(xr, number):
    c, b, e = terminals(unit, place(unit, xr, 0.0))
    top.shapes(layout.layer(8, 25)).insert(db.DText(f"rbase{number}", db.DTrans(db.DVector(xr, -2.0))))

    # Tie the collector to rep_c and the emitter to its own vss strap
    box(M1, xr - 0.9, c.bottom, xr + 0.9, REP_BUS[1])
    stack(xr - 0.9, REP_BUS[0], xr + 0.9, REP_BUS[1], M1, M2)

    stack(xr - 0.85, -0.7, xr + 0.85, 0.7, M2, M4)
    box(M4, xr - 0.9, RAIL[0], xr + 0.9, 0.7)

    # Run the base down to its ballast
    box(M1, xr - 0.9, -3.2, xr + 0.9, b.top)
    stack(xr - 0.5, -3.2, xr + 0.5, -2.4, M1, M2)
    box(M2, xr - 0.5, BALLAST_Y - 1.0, xr + 0.5, -2.4)
    place(long_ballast, xr - 6.5, BALLAST_Y)
    box(M1, xr - 0.48, BALLAST_Y - 1.0, xr + 0.48, BALLAST_Y - 0.13)
    stack(xr - 0.5, BALLAST_Y - 1.0, xr + 0.5, BALLAST_Y - 0.4, M1, M2)
    box(M1, xr - 6.48, BLINE[0] + 0.2, xr - 5.52, BALLAST_Y - 0.13)
    stack(xr - 6.6, BLINE[0] + 0.2, xr - 5.4, BLINE[1] - 0.2, M1, M2)


def sense_cascode(xq):
    c, b, e = terminals(sense_npn, place(sense_npn, xq, 0.0, rotate=True))

    # Tie the base to the vb2 bus
    box(M1, xq - 3.0, b.bottom, xq - 0.5, VB2_BUS[0] + 1.3)
    stack(xq - 3.0, VB2_BUS[0] + 0.5, xq - 0.5, VB2_BUS[0] + 1.3, M1, M3)

    # Tie the emitter to the sense tap bus
    stack(xq - 10.0, -0.6, xq - 6.0, 0.6, M2, M3)
    box(M3, xq - 10.0, -0.6, xq - 6.0, TAP_BUS[1])

    # Take the collector down to the sense port, away from the collector bus
    box(M1, xq - 16.0, -4.6, xq - 14.0, c.top)
    stack(xq - 16.0, -4.6, xq - 14.0, -3.8, M1, M3)
    box(M3, xq - 16.0, RAIL[0], xq - 14.0, -3.8)
    return xq - 15.0


# Place the row: dummy, fingers, replicas about the sense cascode, fingers, dummy
x = 0.0
cascode(x, dummy=True)
x += PITCH
for index in range(FINGERS // 2):
    finger(x, index + 1)
    x += PITCH
centre = x
replica(centre + 7.0, 1)
replica(centre + 7.0 + REP_PITCH, 2)
sense_x = sense_cascode(centre + 39.35)
replica(centre + 47.05, 3)
replica(centre + 47.05 + REP_PITCH, 4)
x += CENTRE
for index in range(FINGERS // 2, FINGERS):
    finger(x, index + 1)
    x += PITCH
cascode(x, dummy=True)
width = x + 12.65

# Draw the buses along the row
box(TM2, 0.0, COL_BUS[0], width, COL_BUS[1])
box(M3, 0.0, VB2_BUS[0], width, VB2_BUS[1])
box(M3, PITCH, TAP_BUS[0], width - 12.65, TAP_BUS[1])
box(M2, centre + 6.0, REP_BUS[0], centre + 48.05 + REP_PITCH, REP_BUS[1])
box(TM1, PITCH, RF_BUS[0], width - 12.65, RF_BUS[1])
box(M2, PITCH, BLINE[0], width - 12.65, BLINE[1])
stack(0.0, RAIL[0], width, RAIL[1], M4, TM2)

# Tie the substrate under the rail, once a column
for column in range(int(width // PITCH)):
    tx = column * PITCH + 2.0
    if centre - 2.0 < tx < centre + CENTRE:
        continue
    place(tie, tx, RAIL[0] + 2.0)
    box(M1, tx + 0.14, RAIL[0] + 2.14, tx + 15.86, RAIL[0] + 2.64)
    stack(tx + 0.5, RAIL[0] + 2.0, tx + 15.5, RAIL[0] + 2.78, M1, M4)

# Label the ports
middle = width / 2
label(TM2, "col", middle, (COL_BUS[0] + COL_BUS[1]) / 2, 2.0)
label(TM1, "rfb", middle, (RF_BUS[0] + RF_BUS[1]) / 2, 2.0)
label(M2, "bline", middle, (BLINE[0] + BLINE[1]) / 2)
label(M3, "vb2", middle, (VB2_BUS[0] + VB2_BUS[1]) / 2)
label(M2, "rep_c", middle - 8.0, (REP_BUS[0] + REP_BUS[1]) / 2, 0.5)
label(M3, "sense", sense_x, RAIL[0] + 1.0)
label(TM2, "vss", middle, (RAIL[0] + RAIL[1]) / 2, 2.0)

# Write the GDS
out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/core.gds"
os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
bbox = top.dbbox()
print(f"core: {bbox.width():.2f} x {bbox.height():.2f} um, written to {out}")
