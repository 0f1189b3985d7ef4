"""boostif attenuator layout"""

import klayout.db as db

from drawing import CUT, SHEET, Lead, report_leads

# Device values, kept equal to cells/boostif_atten.spice
SECTIONS = 15
ARM_W, ARM_L = 2.0, 5.63
SHUNT_W, SHUNT_L, SHUNT_SEGMENTS = 0.5, 24.97, 10
TERMINATION_W, TERMINATION_L = 0.8, 24.15
SWITCH_W, SWITCH_L, SWITCH_NG = 16.0, 0.13, 4
ARM_OHM = 23.4
SWITCH_OHM = 230.0
TAP_OHM = 107.0
PATH_OHM = SWITCH_OHM + TAP_OHM

# Tap pitch and the heights of the p half; the n half is its mirror image about y = 0 (um)
PITCH = 8.0
BUS = (1.0, 3.0)
ACTIVE = 3.5
FINGER = SWITCH_W / SWITCH_NG
SEGMENT_BOTTOM = 10.4
LADDER_Y = 37.5
TAP_WIRE = 3.0

# Layers that the shared primitives do not name
KIT_LAYERS = {"nwell": (31, 0), "extblock": (111, 0)}

# Columns of the kit's pMOS PCell at ng = 4: sources, drains and gate fingers (local x)
SOURCES = (0.15, 1.17, 2.19)
DRAINS = (0.66, 1.68)
GATES = (0.34, 2.0)
DEVICE_WIDTH = 2.34


class Half:
    """Boxes and cuts of one half, given in the p half's coordinates and mirrored for the n half."""

    def __init__(self, drawing, sign):
        self.drawing = drawing
        self.sign = sign

    def y(self, y1, y2):
        return sorted((self.sign * y1, self.sign * y2))

    def box(self, layer, x1, y1, x2, y2):
        low, high = self.y(y1, y2)
        if layer in KIT_LAYERS:
            shape = db.DBox(x1, low, x2, high)
            self.drawing.top.shapes(self.drawing.layout.layer(*KIT_LAYERS[layer])).insert(shape)
        else:
            self.drawing.box(layer, x1, low, x2, high)

    def port(self, layer, name, x1, y1, x2, y2):
        low, high = self.y(y1, y2)
        self.drawing.port(layer, name, x1, low, x2, high)

    def via(self, level, x1, y1, x2, y2):
        low, high = self.y(y1, y2)
        return getattr(self.drawing, f"via{level}")(x1, low, x2, high)

    def cont(self, x1, y1, x2, y2):
        low, high = self.y(y1, y2)
        return self.drawing.cuts("cont", x1, low, x2, high, 0.16, 0.18, 0.07)

    def vertical(self, cell, x, bottom, length):
        """Place a resistor PCell upright with its body from bottom to bottom + length."""
        y = bottom if self.sign > 0 else -bottom - length
        self.drawing.place(cell, x, y)

    def horizontal(self, cell, x, y, length, width):
        """Place a resistor PCell lying along x, its body centred on (x, y)."""
        trans = db.DCplxTrans(1.0, 90, False, db.DVector(x + length / 2, self.sign * y - width / 2))
        self.drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def switch(self, cell, x):
        trans = db.DCplxTrans(1.0, 0, self.sign < 0, db.DVector(x, self.sign * ACTIVE))
        self.drawing.top.insert(db.DCellInstArray(cell.cell_index(), trans))


def draw_half(drawing, sign, cells, leads):
    half = Half(drawing, sign)
    segment, termination, switch = cells
    side = "p" if sign > 0 else "n"
    taps = [tap * PITCH for tap in range(SECTIONS + 1)]
    segment_top = SEGMENT_BOTTOM + SHUNT_L

    # Series arms along the ladder line, every one the same way round; lengths[k] is the arm
    # that ends at tap k
    lengths = [ARM_L] * (SECTIONS + 1)
    arm = {length: drawing.pcell("rsil", w=f"{ARM_W}u", l=f"{length:g}u") for length in set(lengths)}
    for tap in range(1, SECTIONS + 1):
        half.horizontal(arm[lengths[tap]], taps[tap] - PITCH / 2, LADDER_Y, lengths[tap], ARM_W)

    for tap, x in enumerate(taps):
        # Join the arm heads at the tap, and take the tap down to its switch
        left = x - PITCH / 2 + lengths[tap] / 2 + 0.07 if tap > 0 else x - 2.5
        right = x + PITCH / 2 - lengths[tap + 1] / 2 - 0.07 if tap < SECTIONS else x + 6.0
        half.box("m1", left, LADDER_Y - 0.98, right, LADDER_Y + 0.98)
        if tap == 0:
            half.port("m1", f"in{side}", x - 2.5, LADDER_Y - 0.98, x - 1.5, LADDER_Y + 0.98)
        half.box("m2", x - TAP_WIRE / 2, LADDER_Y + 0.98, x + TAP_WIRE / 2, ACTIVE + FINGER + 0.9)
        junction = half.via(1, x - 1.0, LADDER_Y - 0.98, x + 1.0, LADDER_Y + 0.98)

        # Place the switch with its drains towards the bus and its sources towards the ladder
        origin = x - DEVICE_WIDTH / 2
        half.switch(switch, origin)
        top = ACTIVE + FINGER

        # Sources go up to Metal2 over the top of the fingers alone and drains down on Metal1, so
        # that no Metal2 runs beside a drain column; the bus would otherwise take about 6 fF from
        # every tap, as the first drawing did.
        source_cuts = 0
        for column in SOURCES:
            cx = origin + column
            half.box("m1", cx - 0.145, top - 1.55, cx + 0.145, top - 0.05)
            source_cuts += half.via(1, cx - 0.145, top - 1.55, cx + 0.145, top - 0.05)
            half.box("m2", cx - 0.145, top - 1.55, cx + 0.145, top + 1.5)
        for column in DRAINS:
            cx = origin + column
            half.box("m1", cx - 0.08, ACTIVE - 0.5, cx + 0.08, ACTIVE + 0.2)
        half.box("m2", origin, top + 0.9, origin + DEVICE_WIDTH, top + 1.5)
        bar = (origin + DRAINS[0] - 0.08, BUS[0], origin + DRAINS[1] + 0.08, ACTIVE - 0.5)
        half.box("m1", *bar)
        half.box("m2", *bar)
        drain_cuts = half.via(1, *bar)
        drain = half.via(2, *bar)

        # Gate strap over the fingers' far ends, out to the link between the halves
        half.box("poly", origin + GATES[0], top + 0.18, origin + GATES[1], top + 0.62)
        half.cont(origin + GATES[0], top + 0.25, origin + GATES[1], top + 0.55)
        half.box("m1", origin + GATES[0] - 0.04, top + 0.27, x + 3.2, top + 0.53)
        half.box("m1", x + 2.8, 0.0, x + 3.2, top + 0.53)

        # Each tap's lead: tap wire, the device's source columns, and its drains to the bus
        leads.append(Lead(f"switch {side}{tap}, tap to source", 0.0, PATH_OHM / 100, "1 % of the switch and the tap")
                     .cuts("via1", junction).wire("m2", LADDER_Y - top - 1.2, TAP_WIRE).cuts("via1", source_cuts))
        leads.append(Lead(f"switch {side}{tap}, drain to bus", 0.0, PATH_OHM / 100, "1 % of the switch and the tap")
                     .cuts("via1", drain_cuts).cuts("via2", drain))

        if tap == 0:
            continue

        # Shunt arm, the p half's segments down to a crossing at the centre line
        for index in range(SHUNT_SEGMENTS // 2):
            half.vertical(segment, x - SHUNT_W / 2 + index, SEGMENT_BOTTOM, SHUNT_L)
        half.box("m1", x - 0.23, segment_top + 0.07, x + 0.23, LADDER_Y - 0.9)
        for index in range(1, SHUNT_SEGMENTS // 2, 2):
            half.box("m1", x + index - 1 - 0.23, SEGMENT_BOTTOM - 0.33, x + index + 0.23, SEGMENT_BOTTOM - 0.07)
            half.box("m1", x + index - 0.23, segment_top + 0.07, x + index + 1 + 0.23, segment_top + 0.33)
        end = x + SHUNT_SEGMENTS // 2 - 1
        # One EXTBlock over the serpentine, whose segments sit closer than its spacing rule
        half.box("extblock", x - 0.43, SEGMENT_BOTTOM - 0.53, end + 0.43, segment_top + 0.53)

        # Drop the crossing's via below the segment's head
        half.box("m1", end - 0.23, SEGMENT_BOTTOM - 1.4, end + 0.23, SEGMENT_BOTTOM - 0.07)
        half.via(1, end - 0.23, SEGMENT_BOTTOM - 1.4, end + 0.23, SEGMENT_BOTTOM - 0.9)
        half.box("m2", end - 0.23, SEGMENT_BOTTOM - 0.9, end + 0.23, 0.0)

        # Termination half beside the last shunt, crossing in the same way
        if tap == SECTIONS:
            column = x + 5.6
            bottom = LADDER_Y - 1.95 - TERMINATION_L
            half.vertical(termination, column - TERMINATION_W / 2, bottom, TERMINATION_L)
            half.box("m1", column - 0.38, bottom + TERMINATION_L + 0.07, column + 0.38, LADDER_Y - 0.9)
            half.box("m1", column - 0.38, bottom - 1.4, column + 0.38, bottom - 0.07)
            half.via(1, column - 0.38, bottom - 1.4, column + 0.38, bottom - 0.9)
            half.box("m2", column - 0.38, bottom - 0.9, column + 0.38, 0.0)
            leads.append(Lead(f"termination {side}, tap 15 to the head", 0.0, 2.15, "1 % of the 215 ohm half")
                         .wire("m1", 5.6, 1.96))

    # Arm wiring, half a junction at either end
    for tap in range(1, SECTIONS + 1):
        leads.append(Lead(f"arm {side}{tap}, its two half junctions", 0.0, ARM_OHM / 100, "1 % of 23.4 ohm")
                     .wire("m1", 1.97, 1.96))
    return taps


def draw_atten(drawing):
    segment = drawing.pcell("rsil", w=f"{SHUNT_W}u", l=f"{SHUNT_L}u")
    termination = drawing.pcell("rsil", w=f"{TERMINATION_W}u", l=f"{TERMINATION_L}u")
    switch = drawing.pcell("pmos", w=f"{SWITCH_W}u", l=f"{SWITCH_L}u", ng=SWITCH_NG)
    tap_well = drawing.pcell("ntap1", w="1u", l="4u")
    substrate = drawing.pcell("ptap1", w="1u", l="4u")
    cells = (segment, termination, switch)

    leads = []
    for sign in (1, -1):
        taps = draw_half(drawing, sign, cells, leads)

    # One n-well under both switch rows, tied to vdd at the row's left end and between columns
    left, right = taps[0] - 5.0, taps[-1] + 7.5
    outer = ACTIVE + FINGER + 0.31
    Half(drawing, 1).box("nwell", left, -outer, right, outer)
    drawing.place(tap_well, left + 0.5, -2.0)

    # Keep every p+ diffusion within 20 um of a well tie (LU.a)
    column_tie = drawing.pcell("ntap1", w="1u", l="1.6u")
    for x in taps[:-1]:
        drawing.place(column_tie, x + 5.0, -0.8)
    drawing.port("m1", "vdd", left + 0.58, -1.83, left + 1.42, 1.83)

    # Buses along the centre line on Metal3 and Metal4, out to the gain pair at the tap-0 end
    for name, (low, high) in (("busp", BUS), ("busn", (-BUS[1], -BUS[0]))):
        drawing.box("m3", left + 2.0, low, taps[-1] + 1.5, high)
        drawing.box("m4", left + 2.0, low, taps[-1] + 1.5, high)
        for x in taps[:-1]:
            drawing.via3(x + 4.8, low, x + 6.4, high)
        drawing.port("m3", name, left + 2.0, low, left + 3.0, high)

    # Gate ports on the links between the halves
    for tap, x in enumerate(taps):
        drawing.port("m1", f"g{tap}", x + 2.8, -0.2, x + 3.2, 0.2)

    # Substrate tie beside the p ladder's input
    drawing.place(substrate, taps[0] - 5.0, LADDER_Y - 2.0)
    drawing.port("m1", "vss", taps[0] - 4.92, LADDER_Y - 1.78, taps[0] - 4.08, LADDER_Y + 1.78)

    # Bus run from the far switch to the port, the worst case for the band
    run = taps[-1] + 1.0 - (left + 2.5)
    bus = Lead("bus, far switch to its port", 0.0, PATH_OHM / 100, "1 % of the switch and the tap")
    bus.pieces.append(("m3", SHEET["m3"] * run / (BUS[1] - BUS[0]) / 2, 0.0, 1.0,
                       f"m3 and m4 in parallel, {run:g} by {BUS[1] - BUS[0]:g} um"))
    leads.append(bus)
    report_leads(leads)
    print(f"  via cuts at {CUT['via1']} ohm; the arm heads' own contacts are in the kit's rsil model")
