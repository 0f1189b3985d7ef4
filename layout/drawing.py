"""boostif layout primitives"""

import os
import shutil
import sys
import tempfile

import klayout.db as db

# Load the kit's PCells with a private temporary folder: the library writes its preprocessed
# modules there under fixed names, so two runs sharing /tmp would overwrite each other's
PYCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [PYCELLS, os.path.join(PYCELLS, "pycell4klayout-api/source/python")]
tempfile.tempdir = tempfile.mkdtemp(prefix="boostif_pycells_")
try:
    import sg13g2_pycell_lib  # noqa: F401
finally:
    shutil.rmtree(tempfile.tempdir)
    tempfile.tempdir = None

# Pitches and cuts (um)
HBT_PITCH = 6.7
GRID = 0.005
VIA = 0.19
VIA_SPACE = 0.23
VIA_ARRAY_SPACE = 0.29
CONT = 0.16
TOPVIA = 0.42

# Current-density limits at 125 C. The kit's rules (SG13G2 Process Specification, section Maximum
# Current Densities) hold for 11 years at 105 C: 1 mA/um on Metal1, 2 mA/um on Metal2 to Metal5
# wider than 0.3 um, 0.4 mA a Via1 to Via4 cut. They are halved here for 125 C, which is Black's
# equation with a current exponent of 2 and an assumed activation energy of 0.9 eV (factor 0.50).
JMAX_METAL1 = 0.5
JMAX_METAL = 1.0
IMAX_VIA = 0.2
UNIT_CURRENT = 1.275

# Sheet and cut resistances of the kit at 27 C, typical (the kit's Magic extraction rules, where
# TopMetal1 and TopVia1 are metal6 and via5), in ohm a square and ohm a cut
SHEET = {"m1": 0.110, "m2": 0.088, "m3": 0.088, "m4": 0.088, "m5": 0.088, "topmetal1": 0.018}
CUT = {"cont": 17.0, "via1": 9.0, "via2": 9.0, "via3": 9.0, "via4": 9.0, "topvia1": 2.2}

PRIMITIVES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "thickox": (44, 0),
          "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
          "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
          "mim": (36, 0)}
LABELS = {"m1": (8, 25), "m2": (10, 25), "m3": (30, 25), "m4": (50, 25)}
PINS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2), "m4": (50, 2)}


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(shape)

    def port(self, layer, name, x1, y1, x2, y2):
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*PINS[layer])).insert(db.DBox(x1, y1, x2, y2))
        label = db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(*LABELS[layer])).insert(label)

    def cuts(self, layer, x1, y1, x2, y2, size, space, margin):
        """Fill a box with square cuts, centred, keeping margin to its edges; returns their count."""
        def fit(space):
            columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
            rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
            return columns, rows

        # An array of more than three rows and three columns needs the wider via space (V1.b1, Vn.b1)
        columns, rows = fit(space)
        if layer.startswith("via") and columns > 3 and rows > 3:
            space = max(space, VIA_ARRAY_SPACE)
            columns, rows = fit(space)
        x0 = round((x1 + x2 - columns * size - (columns - 1) * space) / 2 / GRID) * GRID
        y0 = round((y1 + y2 - rows * size - (rows - 1) * space) / 2 / GRID) * GRID
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * (size + space)
                y = y0 + row * (size + space)
                self.box(layer, x, y, x + size, y + size)
        return columns * rows

    def via1(self, x1, y1, x2, y2):
        return self.cuts("via1", x1, y1, x2, y2, VIA, VIA_SPACE, 0.06)

    def via2(self, x1, y1, x2, y2):
        return self.cuts("via2", x1, y1, x2, y2, VIA, VIA_SPACE, 0.06)

    def via3(self, x1, y1, x2, y2):
        return self.cuts("via3", x1, y1, x2, y2, VIA, VIA_SPACE, 0.06)

    def place(self, cell, x, y, rotation=0):
        trans = db.DCplxTrans(1.0, rotation, False, db.DVector(x, y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def pcell(self, name, **params):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            sys.exit(f"the kit has no PCell {name}")
        return cell

    def fixed(self, name):
        library = db.Layout()
        library.read(PRIMITIVES)
        cell = self.layout.create_cell(name)
        cell.copy_tree(library.cell(name))
        return cell

    def without(self, cell, name, layers):
        """A flat copy of a cell that lacks some layers."""
        copy = self.layout.create_cell(name)
        copy.copy_tree(cell)
        copy.flatten(True)
        for layer in layers:
            copy.shapes(self.layout.layer(*layer)).clear()
        return copy

    def hbt_row(self, centres, dummies):
        """The kit's npn13G2 at each centre and an emitterless copy at each dummy, with the substrate
        contacts over their ring tops and the dummies' terminals tied to that strap; returns the npn cell."""
        # Draw the end dummies without the emitter window. A zero-biased npn13G2 made the trim
        # bench's operating points 2.5 times slower, and a dummy needs only the surroundings.
        npn = self.fixed("npn13G2")
        dummy = self.without(npn, "npn13G2_dummy", [(33, 0)])
        for x in centres + dummies:
            self.place(npn if x in centres else dummy, x, 0)
            self.cuts("cont", x - 3.0, 3.13, x + 3.0, 3.53, CONT, 0.2, 0.08)

        # Tie the dummies' terminals to the strap; with no device around them, their contact bars
        # need the plain Metal1 enclosure
        for x in dummies:
            self.box("m1", x - 0.81, -1.27, x + 0.81, -1.01)
            self.box("m1", x - 0.875, 1.0, x + 0.875, 1.26)
            self.box("m2", x - 0.975, -1.26, x + 0.975, 1.25)
            self.box("m2", x - 0.6, 1.0, x + 0.6, 3.53)
            self.via1(x - 0.9, -1.26, x + 0.9, -1.02)
            self.via1(x - 0.85, 1.01, x + 0.85, 1.25)
            self.via1(x - 0.6, 3.13, x + 0.6, 3.53)
        return npn

    def write(self, path):
        self.layout.write(path)
        print(f"wrote {path}")


class Lead:
    """A wire from a device to where its current leaves, with its resistance and current density."""

    def __init__(self, name, current, budget, against):
        self.name = name
        self.current = current
        self.budget = budget
        self.against = against
        self.pieces = []

    def wire(self, layer, length, width, current=None):
        """A piece of metal; current, when given, is what this piece alone carries."""
        current = self.current if current is None else current
        self.pieces.append((layer, SHEET[layer] * length / width, current / width,
                            JMAX_METAL1 if layer == "m1" else JMAX_METAL, f"{layer} {length:g} by {width:g} um"))
        return self

    def cuts(self, layer, count, current=None):
        current = self.current if current is None else current
        self.pieces.append((layer, CUT[layer] / count, current / count, IMAX_VIA, f"{count} {layer} cuts"))
        return self

    @property
    def resistance(self):
        return sum(piece[1] for piece in self.pieces)


def report_leads(leads):
    """Print every lead's resistance against its budget and each piece's density against the rule at 125 C;
    stop on any lead over either."""
    over = []
    print("lead resistance (typical sheet and cut values) and current density at 125 C")
    for lead in leads:
        mark = "" if lead.resistance <= lead.budget else "  OVER BUDGET"
        print(f"  {lead.name}: {lead.resistance * 1e3:.1f} mohm, budget {lead.budget * 1e3:.1f} mohm "
              f"({lead.against}), {lead.current:g} mA{mark}")
        if mark:
            over.append(lead.name)
        for layer, resistance, density, limit, size in lead.pieces:
            unit = "mA a cut" if layer in CUT else "mA/um"
            flag = "" if density <= limit else "  OVER RULE"
            print(f"    {size}: {resistance * 1e3:.1f} mohm, {density:.3f} {unit}, rule {limit:g}{flag}")
            if flag:
                over.append(f"{lead.name} ({size})")
    if over:
        sys.exit("leads over their budget or the current-density rule: " + ", ".join(over))

