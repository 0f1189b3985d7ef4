"""boostif output pair core layout"""

from drawing import HBT_PITCH, TOPVIA, UNIT_CURRENT, VIA, VIA_SPACE, Lead, report_leads
from gain2_core import stack

# Device values, kept equal to cells/boostif_outbuf_core.spice
UNITS = ["a", "b", "a", "b", "a", "b"]
PIECE_W, PIECE_L = 5.5, 3.45
COLLECTOR_W, COLLECTOR_L = 16.0, 7.0
TERMINATION_W, TERMINATION_L = 6.0, 40.0
BYPASS_SIDE = 63.0
PEAKING_W, PEAKING_L = 80.0, 40.0
PEAKING_GAP = 2.0

# Emitter impedance of one unit: re = VT / I_u at 27 C plus its piece, three pieces making the 2 ohm a side
RE_UNIT = 0.02585 / (UNIT_CURRENT * 1e-3)
PIECE = 6.0
COLLECTOR = 121.0
TERMINATION = 50.0
SIDE_CURRENT = 3 * UNIT_CURRENT

# Track heights and widths (um); every track that carries a side's current is 4 um wide for 3.825 mA
TRACK = 4.0
COLLECTOR_TRACKS = {"a": (4.4, 8.4), "b": (8.9, 12.9)}
COLLECTOR_HALF = 2.4
BASE_TRACKS = {"a": (-3.5, -2.9), "b": (-4.4, -3.8)}
NARROW_END = -4.7
EMITTER_TRACKS = {"a": (-9.2, -5.2), "b": (-13.7, -9.7)}
PIECE_Y = -17.6
FAR_BOTTOM = -24.0
PAD_HALF = PIECE_W / 2 - 0.02
RESISTOR_Y = 17.0
TERMINATION_Y = 27.5
JUNCTION = (RESISTOR_Y + COLLECTOR_L + 0.13, TERMINATION_Y - 0.07)
PEAKING_TOP = -26.5


def collector_and_base(drawing, x, unit):
    """Collector pad and strap up to the side's collector track, base lead down to the side's base track;
    returns the collector's Via1 and Via2 counts."""
    half = COLLECTOR_HALF
    low, high = COLLECTOR_TRACKS[unit]
    drawing.box("m1", x - half, 1.01, x + half, 2.7)
    via1 = drawing.via1(x - half, 1.01, x + half, 2.7)
    via2 = drawing.via2(x - half, low, x + half, high)
    if unit == "a":
        drawing.box("m2", x - half, 1.01, x + half, high)
    else:
        # Side b's strap narrows under side a's track to keep the collectors apart
        other = COLLECTOR_TRACKS["a"]
        drawing.box("m2", x - half, 1.01, x + half, other[0] - 0.3)
        drawing.box("m2", x - 0.925, other[0] - 0.3, x + 0.925, other[1] + 0.3)
        drawing.box("m2", x - half, other[1] + 0.3, x + half, high)

    base_low, base_high = BASE_TRACKS[unit]
    drawing.box("m1", x + 0.9, -1.26, x + 1.55, -1.02)
    drawing.via1(x + 1.0, -1.26, x + 1.5, -1.02)
    drawing.box("m2", x + 1.0, -1.04, x + 1.5, base_low)
    drawing.via2(x + 1.0, base_low, x + 1.5, base_high)
    return via1, via2


def emitter(drawing, x, unit, piece):
    """Emitter strap, the near pad down to its piece with an island up to the side's emitter track,
    the piece and its far pad; returns the cut counts of the signal path and of the island."""
    drawing.box("m2", x - 0.925, -0.5, x + 0.75, NARROW_END)
    near_bottom = PIECE_Y + PIECE_L + 0.07
    drawing.box("m1", x - PAD_HALF, near_bottom, x + PAD_HALF, NARROW_END)
    drawing.box("m2", x - PAD_HALF, near_bottom, x + PAD_HALF, NARROW_END)
    near_via1 = drawing.via1(x - PAD_HALF, near_bottom, x + PAD_HALF, NARROW_END)

    low, high = EMITTER_TRACKS[unit]
    drawing.box("m3", x - PAD_HALF, low, x + PAD_HALF, high)
    island_via2 = drawing.via2(x - PAD_HALF, low, x + PAD_HALF, high)
    island_via3 = drawing.via3(x - PAD_HALF, low, x + PAD_HALF, high)

    drawing.place(piece, x - PIECE_W / 2, PIECE_Y)
    far = stack(drawing, "m1", "m3", x - PAD_HALF, FAR_BOTTOM, x + PAD_HALF, PIECE_Y - 0.07)
    return near_via1, far["via1"], far["via2"], island_via2, island_via3


def collector_resistor(drawing, resistor, x1, side, riser):
    """Collector resistor over the tracks, its bottom head down to the side's collector track; returns the
    cut counts of its head pad."""
    x2 = x1 + COLLECTOR_W
    drawing.place(resistor, x1, RESISTOR_Y)
    bottom = (COLLECTOR_TRACKS["b"][1] + 0.5, RESISTOR_Y - 0.13)
    if side == "b":
        counts = stack(drawing, "m1", "m3", x1 + 0.02, bottom[0], x2 - 0.02, bottom[1])
        drawing.box("m3", x1 + 0.02, COLLECTOR_TRACKS["b"][0], x2 - 0.02, bottom[0])
        return counts

    # Side a's head reaches the lower track on a Metal4 riser beyond the end of the upper track, so that
    # the two collectors do not overlap
    counts = stack(drawing, "m1", "m4", x1 + 0.02, bottom[0], x2 - 0.02, bottom[1])
    drawing.box("m4", riser[0], COLLECTOR_TRACKS["a"][0], riser[1], bottom[0])
    return counts


def bypass(drawing, capacitor, side, junction_x, plate_x, collector):
    """6 pF MIM beside the resistors: top plate to the collector's Metal4 through a TopMetal1 tab, bottom
    plate to the output junction through a Metal5 tab. Returns the cut counts of both tabs."""
    sign = -1 if side == "a" else 1
    inner = sign * (plate_x + 0.6)
    drawing.place(capacitor, inner if side == "b" else inner - BYPASS_SIDE, RESISTOR_Y - 10.0)

    # Top plate to the collector: TopMetal1 onto a Metal5 island over the collector's Metal4
    island = sorted((sign * (COLLECTOR_W + 3.5), sign * (plate_x - 1.1)))
    low, high = collector
    joined = sorted((island[0] if side == "a" else island[1], sign * COLLECTOR_W))
    drawing.box("m4", joined[0], low, joined[1], high)
    drawing.box("m5", island[0], low, island[1], high)
    via4 = drawing.cuts("via4", island[0], low, island[1], high, VIA, VIA_SPACE, 0.06)
    topvia1 = drawing.cuts("topvia1", island[0], low, island[1], high, TOPVIA, TOPVIA, 0.42)
    reach = sorted((sign * (COLLECTOR_W + 3.5), sign * (plate_x + 3.0)))
    drawing.box("topmetal1", reach[0], low, reach[1], high)

    # Bottom plate to the output junction: a Metal5 tab down a stack to the junction's Metal2
    x1, x2 = sorted(junction_x)
    junction = (x1 + 0.5, JUNCTION[0] + 0.07, x2 - 0.5, JUNCTION[1])
    counts = stack(drawing, "m2", "m5", *junction)
    tab = sorted((sign * (plate_x + 0.6), sign * 1.5))
    drawing.box("m5", tab[0], junction[1], tab[1], junction[3])
    return {"via4": via4, "topvia1": topvia1}, counts


def draw_outbuf_core(drawing):
    count = len(UNITS)
    centres = [(index - (count - 1) / 2) * HBT_PITCH for index in range(count)]
    dummies = [centres[0] - HBT_PITCH, centres[-1] + HBT_PITCH]
    left, right = dummies[0] - 3.35, dummies[1] + 3.35
    drawing.port("m1", "vss", left, 3.13, right, 3.53)
    drawing.hbt_row(centres, dummies)
    sides = {side: [x for x, unit in zip(centres, UNITS) if unit == side] for side in "ab"}

    # Collectors, bases and their tracks
    collector_cuts = [collector_and_base(drawing, x, unit) for x, unit in zip(centres, UNITS)]
    for side, name in (("a", "ka"), ("b", "kb")):
        low, high = COLLECTOR_TRACKS[side]
        drawing.port("m3", name, sides[side][0] - COLLECTOR_HALF, low, sides[side][-1] + COLLECTOR_HALF, high)
    for side, name in (("a", "inp"), ("b", "inn")):
        low, high = BASE_TRACKS[side]
        drawing.port("m3", name, sides[side][0] + 0.5, low, sides[side][-1] + 1.9, high)

    # Emitters, degeneration pieces and the tail tracks
    piece = drawing.pcell("rsil", w=f"{PIECE_W}u", l=f"{PIECE_L}u")
    emitter_cuts = [emitter(drawing, x, unit, piece) for x, unit in zip(centres, UNITS)]
    for side, name in (("a", "ea"), ("b", "eb")):
        low, high = EMITTER_TRACKS[side]
        drawing.port("m4", name, sides[side][0] - PAD_HALF, low, sides[side][-1] + PAD_HALF, high)
    drawing.box("m3", centres[0] - PAD_HALF, FAR_BOTTOM, centres[-1] + PAD_HALF, PIECE_Y - 0.4)

    # Peaking MIM in two halves under the pieces: top plates to pa through TopMetal1 tabs under the side-a
    # units, bottom plates to eb through Metal4 straps down from the eb track under the side-b units
    capacitor = drawing.pcell("cmim", w=f"{PEAKING_W}u", l=f"{PEAKING_L}u")
    lower = PEAKING_TOP - 2 * PEAKING_L - PEAKING_GAP
    for y in (PEAKING_TOP - PEAKING_L, lower):
        drawing.place(capacitor, -PEAKING_W / 2, y)
    drawing.box("m5", -PEAKING_W / 2, lower, PEAKING_W / 2, PEAKING_TOP)
    half = PAD_HALF - 0.13
    tab_cuts = []
    for x in sides["a"]:
        island = (x - half, FAR_BOTTOM, x + half, PIECE_Y - 0.4)
        cuts = stack(drawing, "m3", "m5", *island)
        cuts["topvia1"] = drawing.cuts("topvia1", *island, TOPVIA, TOPVIA, 0.42)
        drawing.box("topmetal1", x - half, lower + 3.5, x + half, island[3])
        tab_cuts.append(cuts)
    strap_cuts = []
    for x in sides["b"]:
        drawing.box("m4", x - half, FAR_BOTTOM, x + half, EMITTER_TRACKS["b"][0])
        drawing.box("m5", x - half, PEAKING_TOP + 0.6, x + half, PIECE_Y - 0.4)
        strap_cuts.append(drawing.cuts("via4", x - half, FAR_BOTTOM, x + half, PIECE_Y - 0.4, VIA, VIA_SPACE, 0.06))

    # Collector resistors side by side over the tracks, side a on the left
    resistor = drawing.pcell("rppd", w=f"{COLLECTOR_W}u", l=f"{COLLECTOR_L}u")
    spans = {"a": (-COLLECTOR_W - 1.0, -1.0), "b": (1.0, COLLECTOR_W + 1.0)}
    riser = (spans["a"][0] + 0.02, sides["b"][0] - COLLECTOR_HALF - 0.5)
    head_cuts = {side: collector_resistor(drawing, resistor, spans[side][0], side, riser) for side in "ab"}

    # Metal4 over each collector track, side a's along its whole length in parallel with the Metal3
    low, high = COLLECTOR_TRACKS["a"]
    drawing.box("m4", sides["a"][0] - COLLECTOR_HALF, low, sides["a"][-1] + COLLECTOR_HALF, high)
    track_via3 = drawing.via3(sides["a"][0] - COLLECTOR_HALF, low, sides["a"][-1] + COLLECTOR_HALF, high)
    drawing.box("m4", spans["b"][0] + 0.02, COLLECTOR_TRACKS["b"][0], spans["b"][1] + 2.5, RESISTOR_Y - 0.13)
    drawing.via3(spans["b"][0] + 0.02, COLLECTOR_TRACKS["b"][0], spans["b"][1] - 0.02, COLLECTOR_TRACKS["b"][1])
    collectors = {"a": (low, low + 7.6), "b": (COLLECTOR_TRACKS["b"][0], RESISTOR_Y - 0.5)}

    # Back-terminations over the resistors, each on an output junction with its resistor's top head
    termination = drawing.pcell("rsil", w=f"{TERMINATION_W}u", l=f"{TERMINATION_L}u")
    rail = (TERMINATION_Y + TERMINATION_L + 0.07, TERMINATION_Y + TERMINATION_L + 2.5)
    vdd_cuts = {}
    junction_cuts = {}
    for side, name in (("a", "outn"), ("b", "outp")):
        x1, x2 = spans[side]
        middle = (x1 + x2) / 2
        drawing.place(termination, middle - TERMINATION_W / 2, TERMINATION_Y)
        drawing.box("m1", x1 + 0.02, JUNCTION[0], x2 - 0.02, JUNCTION[1])
        drawing.port("m2", name, x1 + 0.02, JUNCTION[0], x2 - 0.02, JUNCTION[1])
        junction_cuts[side] = drawing.via1(x1 + 0.02, JUNCTION[0], x2 - 0.02, JUNCTION[1])
        pad = (middle - TERMINATION_W / 2 + 0.02, middle + TERMINATION_W / 2 - 0.02)
        vdd_cuts[side] = stack(drawing, "m1", "m2", pad[0], rail[0], pad[1], rail[1])["via1"]
    drawing.port("m2", "vdd", spans["a"][0] + 0.02, rail[0] + 0.4, spans["b"][1] - 0.02, rail[1])

    # Bypass MIMs outside the resistors, clear of the row's dummies
    bypass_capacitor = drawing.pcell("cmim", w=f"{BYPASS_SIDE}u", l=f"{BYPASS_SIDE}u")
    plate_x = right + 0.8
    bypass_cuts = {side: bypass(drawing, bypass_capacitor, side, spans[side], plate_x, collectors[side])
                   for side in "ab"}

    # Leads of one unit's emitter: the strap, the near pad down to its piece, the far pad up to pa
    leads = []
    budget = 0.03 * (RE_UNIT + PIECE)
    against = f"3 % of re {RE_UNIT:.1f} ohm plus the unit's {PIECE:.1f} ohm piece"
    near_via1, far_via1, far_via2, island_via2, island_via3 = (min(cuts[index] for cuts in emitter_cuts)
                                                               for index in range(5))
    leads.append(Lead("emitter lead, pin through the near pad and the piece's far pad to pa", UNIT_CURRENT, budget, against)
                 .wire("m2", -0.785 - NARROW_END, 1.675)
                 .wire("m2", NARROW_END - (PIECE_Y + PIECE_L + 0.07), 2 * PAD_HALF)
                 .cuts("via1", near_via1).cuts("via1", far_via1).cuts("via2", far_via2))

    # The peaking link carries a side's signal current, so it counts three times against one unit
    tab = {level: min(cuts[level] for cuts in tab_cuts) for level in ("via3", "via4", "topvia1")}
    leads.append(Lead("peaking link, side b pads through the eb straps, the MIM and the pa tabs", 0.0, budget / 3,
                      "a third of the unit budget, three units a side")
                 .cuts("via2", 3 * island_via2).cuts("via3", 3 * island_via3)
                 .wire("m4", EMITTER_TRACKS["b"][0] - FAR_BOTTOM, 3 * 2 * half).cuts("via4", sum(strap_cuts))
                 .cuts("via3", 3 * tab["via3"]).cuts("via4", 3 * tab["via4"]).cuts("topvia1", 3 * tab["topvia1"]))

    # Tail leads, which end at the ea and eb ports
    span = sides["a"][-1] - sides["a"][0]
    tail = (Lead("tail lead, the far unit's pad to the middle of its emitter track", SIDE_CURRENT, 5e-3 / (SIDE_CURRENT * 1e-3),
                 "5 mV of the tails' headroom at the side current")
            .cuts("via2", island_via2).cuts("via3", island_via3).wire("m4", span / 2, TRACK))
    leads.append(tail)

    # Collector leads to the resistor's head: side a reaches its head over Metal4, side b on Metal3
    collector_via1 = min(count[0] for count in collector_cuts)
    collector_via2 = min(count[1] for count in collector_cuts)
    for side in "ab":
        middle = sum(spans[side]) / 2
        along = max(abs(x - middle) for x in sides[side]) - COLLECTOR_W / 2
        heads = head_cuts[side]
        lead = (Lead(f"collector lead, side {side}'s far pin along its track to the resistor head", SIDE_CURRENT,
                     0.01 * COLLECTOR, "1 % of the 121 ohm collector resistor")
                .cuts("via1", collector_via1, UNIT_CURRENT)
                .wire("m2", COLLECTOR_TRACKS[side][1] - 2.7, 2 * COLLECTOR_HALF, UNIT_CURRENT)
                .cuts("via2", collector_via2, UNIT_CURRENT))
        if side == "b":
            lead.wire("m2", TRACK + 0.6, 1.85, UNIT_CURRENT)
        if side == "a":
            # Metal3 and Metal4 in parallel have the sheet of one layer at twice the width
            along = max(sides["a"]) - sum(riser) / 2
            lead.wire("m3", along, 2 * TRACK).wire("m4", COLLECTOR_TRACKS["b"][1] + 0.5 - COLLECTOR_TRACKS["a"][1],
                                                   riser[1] - riser[0])
            lead.cuts("via3", heads["via3"])
        else:
            lead.wire("m3", along, TRACK)
            lead.wire("m3", RESISTOR_Y - COLLECTOR_TRACKS["b"][1], COLLECTOR_W)
        leads.append(lead.cuts("via2", heads["via2"]).cuts("via1", heads["via1"]))

    # Output junction: the resistor's top head and the back-termination's bottom head share one plate.
    # The current rises through the cuts of the plate's lower half and falls through those of the upper
    # half that lie over the back-termination's head.
    junction = min(junction_cuts.values()) // 2
    leads.append(Lead("output junction, resistor top head to the back-termination's bottom head", SIDE_CURRENT,
                      0.01 * TERMINATION, "1 % of the 50 ohm back-termination")
                 .cuts("via1", junction).wire("m2", (JUNCTION[1] - JUNCTION[0]) / 2, TERMINATION_W)
                 .cuts("via1", int(junction * TERMINATION_W / COLLECTOR_W)))
    vdd = min(vdd_cuts.values())
    leads.append(Lead("back-termination lead, top head to the vdd rail", SIDE_CURRENT, 0.01 * TERMINATION,
                      "1 % of the 50 ohm back-termination")
                 .cuts("via1", vdd).wire("m2", TERMINATION_W / 3, 2 * (rail[1] - rail[0])))

    # Bypass MIM leads, counted against the resistor that they bypass
    top, bottom = min(bypass_cuts.values(), key=lambda cuts: cuts[0]["via4"])
    leads.append(Lead("bypass lead, collector Metal4 to the MIM's top plate", 0.0, 0.01 * COLLECTOR,
                      "1 % of the 121 ohm collector resistor")
                 .cuts("via4", top["via4"]).cuts("topvia1", top["topvia1"])
                 .wire("topmetal1", plate_x - COLLECTOR_W - 3.5, collectors["a"][1] - collectors["a"][0]))
    leads.append(Lead("bypass lead, output junction to the MIM's bottom plate", 0.0, 0.01 * COLLECTOR,
                      "1 % of the 121 ohm collector resistor")
                 .cuts("via2", bottom["via2"]).cuts("via3", bottom["via3"]).cuts("via4", bottom["via4"])
                 .wire("m5", plate_x + 0.6 - 1.0 - COLLECTOR_W / 2, JUNCTION[1] - JUNCTION[0] - 0.07))
    report_leads(leads)
    return leads
