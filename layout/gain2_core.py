"""boostif gain pair core layout"""

from drawing import HBT_PITCH, TOPVIA, UNIT_CURRENT, VIA, VIA_SPACE, Lead, report_leads

# Device values, kept equal to cells/boostif_gain2_core.spice
UNITS = ["a", "b", "b", "a"]
LOAD_W, LOAD_L = 10.0, 6.5
FIXED_W, FIXED_L = 30.0, 0.5
MIDDLE_W, MIDDLE_L = 10.0, 1.2
PEAKING_W, PEAKING_L = 55.0, 55.0

# Emitter impedance of one unit: re = VT / I_u at 27 C, and the resistances its lead is budgeted against
RE_UNIT = 0.02585 / (UNIT_CURRENT * 1e-3)
DEGENERATION = 2 * 3.3 + 38.0
LOAD = 176.0

# Track heights and widths (um)
COLLECTOR_Y, BASE_Y, EMITTER_Y = 5.4, -3.2, -5.7
TRACK, NARROW, BRIDGE = 2.8, 0.6, 1.4
LOAD_Y = 9.8
FIXED_TOP = -8.5
HEAD = 2.1


def stack(drawing, lower, upper, x1, y1, x2, y2):
    """Metal on every level from lower to upper over one box, with a full via array between each;
    returns the cut count of each via level."""
    levels = ["m1", "m2", "m3", "m4", "m5"]
    counts = {}
    for index in range(levels.index(lower), levels.index(upper) + 1):
        drawing.box(levels[index], x1, y1, x2, y2)
        if index > levels.index(lower):
            name = f"via{index}"
            counts[name] = drawing.cuts(name, x1, y1, x2, y2, VIA, VIA_SPACE, 0.06)
    return counts


def head_pad(drawing, x1, y1, x2, y2, upper="m3"):
    """A Metal1 pad over a resistor head, stacked up to upper; returns the Via1 count."""
    return stack(drawing, "m1", upper, x1, y1, x2, y2)["via1"]


def split_tracks(drawing, centres, units, names, y, height, reach, bridge):
    """One Metal3 track a side at height y: side b in one piece under its inner units, side a in
    two pieces joined over it by a Metal4 bridge. Returns the bridge's Via3 count."""
    outer = [x for x, unit in zip(centres, units) if unit == "a"]
    inner = [x for x, unit in zip(centres, units) if unit == "b"]
    drawing.port("m3", names[1], inner[0] - reach[0], y - height / 2, inner[-1] + reach[1], y + height / 2)
    pieces = [(x - reach[0], x + reach[1]) for x in outer]
    drawing.port("m3", names[0], pieces[0][0], y - height / 2, pieces[0][1], y + height / 2)
    drawing.box("m3", pieces[1][0], y - height / 2, pieces[1][1], y + height / 2)
    width = min(bridge, height)
    drawing.box("m4", pieces[0][0], y - width / 2, pieces[1][1], y + width / 2)
    return min(drawing.via3(x1, y - width / 2, x2, y + width / 2) for x1, x2 in pieces)


def collector_and_base(drawing, x):
    """Collector strap up to the collector tracks, base lead down to the base tracks; returns the
    collector's Via1 and Via2 counts."""
    half = 0.925
    drawing.box("m1", x - half, 1.01, x + half, 2.7)
    via1 = drawing.via1(x - half, 1.01, x + half, 2.7)
    drawing.box("m2", x - half, 1.01, x + half, COLLECTOR_Y + TRACK / 2)
    via2 = drawing.via2(x - half, COLLECTOR_Y - TRACK / 2, x + half, COLLECTOR_Y + TRACK / 2)

    drawing.box("m1", x + 0.9, -1.26, x + 1.55, -1.02)
    drawing.via1(x + 1.0, -1.26, x + 1.5, -1.02)
    drawing.box("m2", x + 1.0, -1.04, x + 1.5, BASE_Y - NARROW / 2)
    drawing.via2(x + 1.0, BASE_Y - NARROW / 2, x + 1.5, BASE_Y + NARROW / 2)
    return via1, via2


def load_pair(drawing, centres, units, fixed_layer="m2"):
    """The two loads side by side in one orientation over the collector tracks, the vdd rail on
    their tops. Returns the leads of one load (its output and vdd ends)."""
    load = drawing.pcell("rppd", w=f"{LOAD_W}u", l=f"{LOAD_L}u")
    gap = 2.5
    spans = {"a": (-gap / 2 - LOAD_W, -gap / 2), "b": (gap / 2, gap / 2 + LOAD_W)}
    outer = [x for x, unit in zip(centres, units) if unit == "a"]
    inner = [x for x, unit in zip(centres, units) if unit == "b"]
    own = {"a": (outer[0] - 1.4, outer[0] + 1.4), "b": (inner[0] - 1.4, inner[-1] + 1.4)}
    bottom = (LOAD_Y - 2.6, LOAD_Y - 0.13)
    top = (LOAD_Y + LOAD_L + 0.13, LOAD_Y + LOAD_L + 2.6)
    counts = {}
    for side, (x1, x2) in spans.items():
        drawing.place(load, x1, LOAD_Y)

        # Output end: head pad to Metal2, then Metal3 down to the side's own track piece
        via1 = stack(drawing, "m1", "m2", x1 + 0.02, bottom[0], x2 - 0.02, bottom[1])["via1"]
        join = (max(x1 + 0.02, own[side][0]), min(x2 - 0.02, own[side][1]))
        drawing.box("m3", join[0], COLLECTOR_Y + TRACK / 2 - 0.1, join[1], bottom[1])
        via2 = drawing.via2(join[0], bottom[0], join[1], bottom[1])

        # vdd end
        vdd_via1 = stack(drawing, "m1", "m2", x1 + 0.02, top[0], x2 - 0.02, top[1])["via1"]
        counts[side] = (via1, via2, join[1] - join[0], vdd_via1)
    drawing.port("m2", "vdd", spans["a"][0], top[0], spans["b"][1], top[1])

    # Report the worse side
    via1, via2, join, vdd_via1 = min(counts.values(), key=lambda count: count[1])
    # The pads spread the current along the head both ways from where it enters, so a third of
    # the head's length is taken at twice the pad's height
    rise = bottom[1] - (COLLECTOR_Y + TRACK / 2)
    current = 2 * UNIT_CURRENT
    output = (Lead("load lead, output track to the load head", current, 0.01 * LOAD, "1 % of the 176 ohm load")
              .wire("m3", rise, join).cuts("via2", via2).wire("m2", LOAD_W / 3, 2 * (bottom[1] - bottom[0]))
              .cuts("via1", via1))
    supply = (Lead("load lead, load head to the vdd rail", current, 0.01 * LOAD, "1 % of the 176 ohm load")
              .cuts("via1", vdd_via1).wire("m2", LOAD_W / 3, 2 * (top[1] - top[0])))
    return [output, supply]


def draw_gain2_core(drawing):
    count = len(UNITS)
    centres = [(index - (count - 1) / 2) * HBT_PITCH for index in range(count)]
    dummies = [centres[0] - HBT_PITCH, centres[-1] + HBT_PITCH]
    left, right = dummies[0] - 3.35, dummies[1] + 3.35
    drawing.port("m1", "vss", left, 3.13, right, 3.53)
    drawing.hbt_row(centres, dummies)

    # Collectors and bases
    collector_cuts = [collector_and_base(drawing, x) for x in centres]
    split_tracks(drawing, centres, UNITS, ("outn", "outp"), COLLECTOR_Y, TRACK, (1.4, 1.4), BRIDGE)
    split_tracks(drawing, centres, UNITS, ("inp", "inn"), BASE_Y, NARROW, (0.5, 1.9), BRIDGE)
    leads = load_pair(drawing, centres, UNITS)

    # Emitter tracks, where the tails take the DC current out
    bridge_via3 = split_tracks(drawing, centres, UNITS, ("ea", "eb"), EMITTER_Y, TRACK, (1.4, 1.4), TRACK)

    # Fixed degeneration parts, one a unit under its emitter, the far heads towards the row centre
    fixed = drawing.pcell("rppd", w=f"{FIXED_W}u", l=f"{FIXED_L}u")
    bottom = FIXED_TOP - FIXED_W
    far_heads = []
    emitter_cuts = []
    for x, unit in zip(centres, UNITS):
        direction = 1 if x < 0 else -1
        origin = x + 0.78 if direction > 0 else x - 0.28
        drawing.place(fixed, origin, bottom, rotation=90)

        # Emitter strap from the kit cell's Metal2 pin, widened away from the base lead once past the base track
        drawing.box("m2", x - 0.925, -0.5, x + 0.75, BASE_Y - NARROW / 2 - 0.3)
        near = (x - HEAD, x + 0.15) if direction > 0 else (x - 0.15, x + HEAD)
        wide = (min(near[0], x - 0.925), max(near[1], x + 0.75))
        stack(drawing, "m2", "m3", wide[0], FIXED_TOP + 0.6, wide[1], BASE_Y - NARROW / 2 - 0.3)
        emitter_cuts.append(head_pad(drawing, near[0], bottom, near[1], FIXED_TOP + 0.6))

        # Far head, to pa for side a and pb for side b
        far = (x + 0.91, x + 0.91 + HEAD) if direction > 0 else (x - 0.91 - HEAD, x - 0.91)
        head_pad(drawing, far[0], bottom, far[1], FIXED_TOP)
        far_heads.append((far, unit))

    # Middle part between the pb track above it and the pa track below it
    pb_track = (bottom - 2.0, bottom - 0.8)
    middle_y = pb_track[0] - 2.8
    pa_track = (middle_y - 2.6, middle_y - 1.4)
    for (x1, x2), unit in far_heads:
        end = pb_track[0] if unit == "b" else pa_track[0]
        drawing.box("m2", x1, end, x2, bottom + 0.5)
        drawing.box("m3", x1, end, x2, bottom + 0.5)
        drawing.via2(x1, end, x2, bottom - 0.2)
    pa_span = (min(x1 for (x1, _), unit in far_heads if unit == "a"), max(x2 for (_, x2), unit in far_heads if unit == "a"))
    pb_span = (min(x1 for (x1, _), unit in far_heads if unit == "b"), max(x2 for (_, x2), unit in far_heads if unit == "b"))
    drawing.box("m3", pb_span[0], pb_track[0], pb_span[1], pb_track[1])
    drawing.box("m3", pa_span[0], pa_track[0], pa_span[1], pa_track[1])

    middle = drawing.pcell("rppd", w=f"{MIDDLE_W}u", l=f"{MIDDLE_L}u")
    drawing.place(middle, -MIDDLE_W / 2, middle_y)
    top_head = (middle_y + MIDDLE_L + 0.13, pb_track[0])
    stack(drawing, "m1", "m2", -MIDDLE_W / 2 + 0.02, top_head[0], MIDDLE_W / 2 - 0.02, middle_y + MIDDLE_L + 0.43)
    drawing.box("m2", -MIDDLE_W / 2 + 0.02, top_head[0], MIDDLE_W / 2 - 0.02, pb_track[1])
    stack(drawing, "m1", "m2", -MIDDLE_W / 2 + 0.02, middle_y - 0.43, MIDDLE_W / 2 - 0.02, middle_y - 0.13)
    drawing.box("m2", -MIDDLE_W / 2 + 0.02, pa_track[0], MIDDLE_W / 2 - 0.02, middle_y - 0.13)
    drawing.via2(-MIDDLE_W / 2 + 0.02, pa_track[0], MIDDLE_W / 2 - 0.02, pa_track[1])

    # Peaking MIM under the middle part: top plate to pa through TopMetal1 tabs under each pa head,
    # bottom plate to pb through a Metal5 tab and a Metal4 strap over the pa track
    capacitor = drawing.pcell("cmim", w=f"{PEAKING_W}u", l=f"{PEAKING_L}u")
    mim_top = pa_track[0] - 4.5
    drawing.place(capacitor, -PEAKING_W / 2, mim_top - PEAKING_L)
    tab_cuts = []
    for (x1, x2), unit in far_heads:
        if unit != "a":
            continue
        island = (mim_top + 1.2, pa_track[1])
        drawing.box("topmetal1", x1 - 1.0, mim_top - 2.0, x2 + 1.0, island[1])
        drawing.box("m5", x1 - 1.0, island[0], x2 + 1.0, island[1])
        topvias = drawing.cuts("topvia1", x1 - 1.0, island[0], x2 + 1.0, island[1], TOPVIA, TOPVIA, 0.42)
        cuts = stack(drawing, "m3", "m5", x1 - 0.8, island[0] + 0.2, x2 + 0.8, pa_track[1])
        tab_cuts.append((topvias, cuts["via3"], cuts["via4"]))
    strap = (-3.0, 3.0)
    drawing.box("m5", strap[0], mim_top + 0.6, strap[1], mim_top + 3.6)
    plate_via4 = drawing.cuts("via4", strap[0], mim_top + 1.0, strap[1], mim_top + 3.6, VIA, VIA_SPACE, 0.06)
    drawing.box("m4", strap[0], mim_top + 1.0, strap[1], pb_track[1])
    plate_via3 = drawing.via3(pb_span[0] + 0.1, pb_track[0], pb_span[1] - 0.1, pb_track[1])

    # Leads of one unit: the emitter lead runs from the kit cell's Metal2 pin through its fixed part's
    # near head; the far head and the middle link are shared by the side's two units
    unit_impedance = RE_UNIT + DEGENERATION
    budget = 0.03 * unit_impedance
    against = f"3 % of re {RE_UNIT:.1f} ohm plus the unit's {DEGENERATION:.1f} ohm of degeneration"
    strap_long = FIXED_TOP + 0.6
    leads.append(Lead("emitter lead, pin to the fixed part", UNIT_CURRENT, budget, against)
                 .wire("m2", -0.78 - (BASE_Y - NARROW / 2 - 0.3), 1.675)
                 .wire("m2", (BASE_Y - NARROW / 2 - 0.3) - strap_long, 2 * (HEAD + 0.15))
                 .wire("m2", FIXED_W / 3, 2 * (HEAD + 0.15))
                 .cuts("via1", min(emitter_cuts)))
    topvias, tab_via3, tab_via4 = min(tab_cuts)
    # The link carries the side's signal current, so it counts twice against one unit. Both side-a
    # tabs take it in parallel.
    leads.append(Lead("peaking link, side a far heads through the MIM to the pb track", 0.0, budget / 2,
                      "half the unit budget, two units a side")
                 .wire("m3", FIXED_W / 3, 2 * HEAD).cuts("via3", 2 * tab_via3).cuts("via4", 2 * tab_via4)
                 .cuts("topvia1", 2 * topvias).cuts("via4", plate_via4).cuts("via3", plate_via3))
    span = centres[-1] - centres[0] + 2.8
    leads.append(Lead("emitter bridge, the far unit's tail current to the ea port", UNIT_CURRENT, 0.01 * LOAD,
                      "1 % of the load, though only the tails are in series")
                 .wire("m4", span, TRACK).cuts("via3", bridge_via3))
    collector_via1 = min(count[0] for count in collector_cuts)
    collector_via2 = min(count[1] for count in collector_cuts)
    leads.append(Lead("collector lead, pin to the output track", UNIT_CURRENT, 0.01 * LOAD, "1 % of the 176 ohm load")
                 .cuts("via1", collector_via1).wire("m2", COLLECTOR_Y - 1.75, 1.85).cuts("via2", collector_via2))
    report_leads(leads)
    return leads
