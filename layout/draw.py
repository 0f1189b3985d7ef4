"""boostif core layout"""

import sys

from drawing import (CONT, HBT_PITCH, IMAX_VIA, JMAX_METAL, JMAX_METAL1, LAYERS, UNIT_CURRENT,
                     VIA, Drawing)
from atten import draw_atten
from gain2_core import draw_gain2_core
from outbuf_core import draw_outbuf_core

# Device values, kept equal to cells/boostif_inpair_core.spice and cells/boostif_dac_units.spice
PAIR_UNITS = ["a", "b", "b", "a"]
DEGENERATION_W = 10.0
DEGENERATION_L = 0.5
DAC_W = 10.0
DAC_L = 1.5
DAC_BITS = 5

# DAC row pitch, and the leads and tracks of the input pair core (um)
DAC_PITCH = DAC_L + 1.6
SIDE_CURRENT = 2 * UNIT_CURRENT
# The collector strap is as wide as the kit cell's collector pin
COLLECTOR_STRAP = 1.85
EMITTER_STRAP = 1.5
TRACK = 2.8
BRIDGE = 1.4


def draw_inpair_core(drawing):
    resistor = drawing.pcell("rppd", w=f"{DEGENERATION_W}u", l=f"{DEGENERATION_L}u")
    half_l = DEGENERATION_L / 2
    count = len(PAIR_UNITS)
    centres = [(index - (count - 1) / 2) * HBT_PITCH for index in range(count)]
    dummies = [centres[0] - HBT_PITCH, centres[-1] + HBT_PITCH]
    left, right = dummies[0] - 4.2, dummies[1] + 4.2

    # Track heights, the same for both sides so that every unit sees the same leads, and clear of
    # the kit cell's TRANS region (y from -2.43 to 2.88), where only its own connections may go
    collector_y, base_y, emitter_y = 5.4, -3.2, -5.7
    wide, narrow = TRACK, 0.6
    resistor_y = -12.0
    bottom_rail = resistor_y - DEGENERATION_W / 2 - 1.2

    # Substrate frame on the ring tops, the sides and under the resistors
    drawing.box("m1", left, 3.13, right, 3.53)
    drawing.box("m1", left, bottom_rail - 0.5, right, bottom_rail)
    drawing.box("m1", left, bottom_rail - 0.5, left + 0.5, 3.53)
    drawing.box("m1", right - 0.5, bottom_rail - 0.5, right, 3.53)
    drawing.port("m1", "vss", left, bottom_rail - 0.5, right, bottom_rail)

    # Place the HBT row, dummies at the ends
    npn = drawing.hbt_row(centres, dummies)

    # Wire every active unit the same way: collector up, base and emitter down
    leads = []
    for x in centres:
        half = COLLECTOR_STRAP / 2
        drawing.box("m1", x - half, 1.01, x + half, 1.75)
        collector_via1 = drawing.via1(x - half, 1.01, x + half, 1.75)
        drawing.box("m2", x - half, 1.01, x + half, collector_y + wide / 2)
        collector_via2 = drawing.via2(x - half, collector_y - 0.45, x + half, collector_y + 0.45)

        drawing.box("m1", x + 0.9, -1.26, x + 1.55, -1.02)
        drawing.via1(x + 1.0, -1.26, x + 1.5, -1.02)
        drawing.box("m2", x + 1.0, -1.04, x + 1.5, base_y - narrow / 2)
        drawing.via2(x + 1.0, base_y - narrow / 2, x + 1.5, base_y + narrow / 2)

        half = EMITTER_STRAP / 2
        drawing.box("m2", x - half, -0.5, x + half, resistor_y - 0.5)
        emitter_via2 = drawing.via2(x - half, emitter_y - 0.65, x + half, emitter_y + 0.65)
        leads.append((collector_via1, collector_via2, emitter_via2))

    # Tracks: side b in one Metal3 piece under its two inner units, side a in two pieces joined
    # over it by a Metal4 bridge. The bridge carries at most one unit's current and is kept narrow,
    # because it adds capacitance to side a alone.
    outer = {side: [x for x, unit in zip(centres, PAIR_UNITS) if unit == side] for side in "ab"}
    bridges = []
    for name, y, height, reach in (("c", collector_y, wide, (1.4, 1.4)), ("e", emitter_y, wide, (1.4, 1.4)),
                                   ("b", base_y, narrow, (0.5, 1.9))):
        inner = outer["b"]
        drawing.port("m3", name + "b", inner[0] - reach[0], y - height / 2, inner[1] + reach[1], y + height / 2)
        pieces = [(x - reach[0], x + reach[1]) for x in outer["a"]]
        drawing.port("m3", name + "a", pieces[0][0], y - height / 2, pieces[0][1], y + height / 2)
        drawing.box("m3", pieces[1][0], y - height / 2, pieces[1][1], y + height / 2)
        bridge = min(BRIDGE, height)
        drawing.box("m4", pieces[0][0], y - bridge / 2, pieces[1][1], y + bridge / 2)
        cuts = [drawing.via3(x1, y - bridge / 2, x2, y + bridge / 2) for x1, x2 in pieces]
        bridges.append((name, bridge, min(cuts)))

    # Degeneration halves between unit pairs, each emitter jogging to its nearer head
    heads = []
    for pair in range(count // 2):
        x = (centres[2 * pair] + centres[2 * pair + 1]) / 2
        drawing.place(resistor, x + half_l, resistor_y - DEGENERATION_W / 2, rotation=90)
        heads.append((x - half_l - 0.28, centres[2 * pair]))
        heads.append((x + half_l + 0.28, centres[2 * pair + 1]))
    for head, emitter in heads:
        drawing.box("m2", head - 0.15, resistor_y - DEGENERATION_W / 2 + 0.02, head + 0.15, resistor_y + DEGENERATION_W / 2 - 0.02)
        drawing.cuts("via1", head - 0.15, resistor_y - DEGENERATION_W / 2 + 0.02, head + 0.15, resistor_y + DEGENERATION_W / 2 - 0.02, VIA, 0.23, 0.055)
        drawing.box("m2", emitter, resistor_y - 0.5, head, resistor_y + 0.5)

    # Dummy halves between the dummies and the row, and at the centre, tied down
    for x in (dummies[0] + HBT_PITCH / 2, 0.0, dummies[1] - HBT_PITCH / 2):
        drawing.place(resistor, x + half_l, resistor_y - DEGENERATION_W / 2, rotation=90)
        for head in (x - half_l - 0.28, x + half_l + 0.28):
            drawing.box("m1", head - 0.15, resistor_y, head + 0.15, bottom_rail)

    # Check each lead's current density against the kit's rule at 125 C
    collector_via1, collector_via2, emitter_via2 = (min(counts) for counts in zip(*leads))
    kit_via1 = sum(1 for _ in npn.begin_shapes_rec(drawing.layout.layer(*LAYERS["via1"])))
    densities = [
        ("collector lead, Via1", UNIT_CURRENT / collector_via1, IMAX_VIA, f"mA a cut, {collector_via1} cuts"),
        ("collector lead, Metal1 to the second Via1 row", UNIT_CURRENT / 2 / COLLECTOR_STRAP, JMAX_METAL1,
         f"mA/um, {COLLECTOR_STRAP} um"),
        ("collector lead, Metal2 strap", UNIT_CURRENT / COLLECTOR_STRAP, JMAX_METAL, f"mA/um, {COLLECTOR_STRAP} um"),
        ("collector lead, Via2", UNIT_CURRENT / collector_via2, IMAX_VIA, f"mA a cut, {collector_via2} cuts"),
        ("emitter lead, the kit cell's own Via1", UNIT_CURRENT / kit_via1, IMAX_VIA, f"mA a cut, {kit_via1} cuts"),
        ("emitter lead, Metal2 strap", UNIT_CURRENT / EMITTER_STRAP, JMAX_METAL, f"mA/um, {EMITTER_STRAP} um"),
        ("emitter lead, Via2", UNIT_CURRENT / emitter_via2, IMAX_VIA, f"mA a cut, {emitter_via2} cuts"),
    ]
    for name, bridge, cuts in bridges:
        if name == "b":
            continue
        kind = {"c": "collector", "e": "emitter"}[name]
        densities.append((f"{kind} track, Metal3, the side's current", SIDE_CURRENT / TRACK, JMAX_METAL,
                          f"mA/um, {TRACK} um"))
        densities.append((f"{kind} bridge, Metal4, one unit's current", UNIT_CURRENT / bridge, JMAX_METAL,
                          f"mA/um, {bridge} um"))
        densities.append((f"{kind} bridge, Via3", UNIT_CURRENT / cuts, IMAX_VIA, f"mA a cut, {cuts} cuts"))
    print(f"current density at 125 C: {UNIT_CURRENT} mA a unit lead, {SIDE_CURRENT} mA a side track")
    over = []
    for name, density, limit, unit in densities:
        print(f"  {name}: {density:.3f} {unit}, rule {limit:g}")
        if density > limit:
            over.append(name)
    print("  base leads carry the base current alone, a few uA")
    if over:
        sys.exit("current density over the rule: " + ", ".join(over))


def dac_bit(position):
    """Bit of the unit at a row position: the ruler sequence, symmetric about the centre."""
    if position == 0:
        return 0
    trailing = (abs(position) & -abs(position)).bit_length() - 1
    return DAC_BITS - 1 - trailing


def draw_dac_units(drawing):
    unit = drawing.pcell("nmosHV", w=f"{DAC_W}u", l=f"{DAC_L}u", ng=1)
    half = 2 ** (DAC_BITS - 1) - 1
    positions = range(-half - 1, half + 2)
    gate = (0.34, 0.34 + DAC_L)
    drain = (DAC_L + 0.38, DAC_L + 0.68)
    source = (0.07, 0.23)

    # Track heights
    rail = (-1.7, -1.1)
    tracks = {bit: -2.4 - 0.9 * bit for bit in range(DAC_BITS)}
    bottom = tracks[DAC_BITS - 1] - 0.5
    gate_track = (DAC_W + 0.45, DAC_W + 0.95)

    # Thick oxide over the whole row
    first, last = positions[0] * DAC_PITCH, positions[-1] * DAC_PITCH
    drawing.box("thickox", first - 0.6, -0.7, last + drain[1] + 0.6, DAC_W + 1.3)

    # Substrate ties under the source rail
    end = last + drain[1] + 0.3
    drawing.box("activ", first - 0.3, rail[0] + 0.1, end, rail[1] - 0.1)
    drawing.box("psd", first - 0.4, rail[0], end + 0.1, rail[1])
    drawing.cuts("cont", first - 0.3, rail[0] + 0.1, end, rail[1] - 0.1, CONT, 0.3, 0.12)
    drawing.port("m1", "vss", first - 0.3, rail[0], end, rail[1])

    for position in positions:
        x = position * DAC_PITCH
        drawing.place(unit, x, 0)
        drawing.box("m1", x + source[0], 0.0, x + source[1], rail[1])
        if abs(position) > half:
            # Tie an end dummy's gate and drain to the rail
            drawing.box("poly", x + gate[0], -0.6, x + gate[1], -0.1)
            drawing.cuts("cont", x + gate[0], -0.6, x + gate[1], -0.1, CONT, 0.2, 0.08)
            drawing.box("m1", x + source[0], -0.2, x + drain[1] - 0.07, rail[1])
            drawing.box("m1", x + drain[1] - 0.23, 0.0, x + drain[1] - 0.07, -0.2)
            continue

        # Gate up to the bias line, drain down to its bit's track
        bit = dac_bit(position)
        drawing.box("poly", x + gate[0], DAC_W, x + gate[1], gate_track[1])
        drawing.cuts("cont", x + gate[0], gate_track[0], x + gate[1], gate_track[1], CONT, 0.2, 0.08)
        drawing.box("m1", x + drain[0], 0.0, x + drain[1], DAC_W)
        drawing.via1(x + drain[0], 0.0, x + drain[1], DAC_W)
        drawing.box("m2", x + drain[0] - 0.05, DAC_W, x + drain[1] + 0.05, bottom)
        drawing.via2(x + drain[0] - 0.05, tracks[bit] - 0.3, x + drain[1] + 0.05, tracks[bit] + 0.3)

    # Bias line and drain tracks
    inner = (-half * DAC_PITCH, half * DAC_PITCH + drain[1])
    drawing.port("m1", "tailgate", inner[0], gate_track[0], inner[1], gate_track[1])
    for bit, y in tracks.items():
        drawing.port("m3", f"d{bit}", inner[0] - 0.1, y - 0.3, inner[1] + 0.1, y + 0.3)


CELLS = {"boostif_inpair_core": draw_inpair_core, "boostif_dac_units": draw_dac_units,
         "boostif_gain2_core": draw_gain2_core, "boostif_outbuf_core": draw_outbuf_core, "boostif_atten": draw_atten}


def main(name, path):
    # Stop on sizes off the 10 nm grid, which the kit's PCells draw as broken devices without a warning
    for size in (DEGENERATION_W, DEGENERATION_L, DAC_W, DAC_L):
        if abs(size * 100 - round(size * 100)) > 1e-6:
            sys.exit(f"size {size} um is not a multiple of 10 nm")

    print(f"drawing {name}")
    drawing = Drawing(name)
    CELLS[name](drawing)
    drawing.write(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
