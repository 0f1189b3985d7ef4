"""boostif output pair core layout"""


def draw_outbuf_core(drawing):
    raise SystemExit("not drawn yet")
