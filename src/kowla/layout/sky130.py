# ----------------------------------------------------------------------------
# sky130.py    SKY130 layers, rules and drawn device primitives
# ----------------------------------------------------------------------------

import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20),
    "diff":  (65, 20),
    "tap":   (65, 44),
    "poly":  (66, 20),
    "licon": (66, 44),
    "li1":   (67, 20),
    "mcon":  (67, 44),
    "met1":  (68, 20),
    "via":   (68, 44),
    "met2":  (69, 20),
    "via2":  (69, 44),
    "met3":  (70, 20),
    "nsdm":  (93, 44),
    "psdm":  (94, 20),
    "npc":   (95, 20),
}

LABELS = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}

# ----------------------------------------------------------------------------
# Rules in nm, from the kit's Magic and KLayout decks
# ----------------------------------------------------------------------------

GRID           = 5
DIFF_SPACE     = 270     # difftap.3
ENDCAP         = 130     # poly.8
POLY_SPACE     = 210     # poly.2
POLY_DIFF      = 75      # poly.4
DIFF_OVERHANG  = 250     # poly.7
LICON          = 170     # licon.1
LICON_SPACE    = 170     # licon.2
DIFF_LICON     = 60      # licon.5a and 5c, used on every side
GATE_LICON     = 55      # licon.11
TAP_LICON      = 120     # licon.7
POLY_LICON     = 50      # licon.8
POLY_LICON_END = 80      # licon.8a
NPC_LICON      = 100     # licon.15
PCON_DIFF      = 235     # licon.14 is 190, licon.9 with psdm.5a 235
LI_WIDTH       = 170     # li.1
LI_END         = 80      # li.5
MCON           = 170     # ct.1
MCON_SPACE     = 190     # ct.2
M1_MCON        = 45      # m1.4 is 30, the pin wire gives 45
M1_MCON_END    = 60      # m1.5
M1_WIDTH       = 140     # m1.1
M1_SPACE       = 140     # m1.2
VIA            = 150     # via.1a
VIA_SPACE      = 170     # via.2
M1_VIA_END     = 85      # via.5a
M2_WIDTH       = 140     # m2.1
M2_SPACE       = 140     # m2.2
M2_VIA         = 55      # m2.4
M2_VIA_END     = 85      # m2.5
VIA2           = 200     # via2.1a
M2_VIA2        = 40      # via2.4
M2_VIA2_END    = 85      # via2.5
M3_MIN         = 300     # met3.1
M3_VIA2        = 65      # met3.4
M3_SPACE       = 300     # m3.2
IMPLANT        = 125     # nsd.5a and psd.5a
IMPLANT_SPACE  = 380     # nsdm.1
NWELL_PDIFF    = 180     # difftap.8
NWELL_WIDTH    = 840     # nwell.1
NWELL_SPACE    = 1270    # nwell.2a
NPC_SPACE      = 270     # npc.2

# ----------------------------------------------------------------------------
# Derived sizes
# ----------------------------------------------------------------------------

PIN_WIDTH   = MCON + 2 * M1_MCON                 # met1 pad of a pin, 260
VIA_PAD     = VIA + 2 * M2_VIA                   # met2 across a via, 260
VIA2_PAD    = VIA2 + 2 * M2_VIA2                 # met2 under a via2, 280
M3_WIDTH    = VIA2 + 2 * M3_VIA2                 # met3 pad of a via2, 330
CONTACT_PITCH = LICON + LICON_SPACE              # 340
STRIP_HALF  = LICON // 2 + DIFF_LICON            # diffusion beyond a contact column, 145
PCON_RISE   = PCON_DIFF + LICON // 2             # diffusion edge to poly contact centre, 320
MCON_DROP   = DIFF_LICON + LICON // 2            # diffusion edge to end contact centre, 145
VIA_REACH   = VIA // 2 + M1_VIA_END              # via centre to met1 end, 160


def snap(value):
    return int(round(value / GRID)) * GRID


def snap_up(value, step=GRID):
    return -(-int(round(value)) // step) * step


class Canvas:
    """A cell that takes boxes by layer name, in nm."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.indexes = {}

    def layer(self, name):
        if name not in self.indexes:
            self.indexes[name] = self.layout.layer(*LAYERS[name])
        return self.indexes[name]

    def box(self, name, left, bottom, right, top):
        if right <= left or top <= bottom:
            raise ValueError(f"empty {name} box {left} {bottom} {right} {top}")
        self.cell.shapes(self.layer(name)).insert(db.Box(left, bottom, right, top))

    def centred(self, name, x, y, width, height):
        self.box(name, x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layer(name)))

    def fill(self, name, region):
        self.cell.shapes(self.layer(name)).insert(region)

    def label(self, metal, text, x, y):
        index = self.layout.layer(*LABELS[metal])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))

    def place(self, child, x=0, y=0):
        self.cell.insert(db.CellInstArray(child.cell.cell_index(), db.Trans(x, y)))


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------

def licons_down(top, bottom):
    """Centres of a column of licons hung from top, inside [bottom, top]."""
    count = max(1, (top - bottom + LICON_SPACE) // CONTACT_PITCH)
    return [top - LICON // 2 - index * CONTACT_PITCH for index in range(count)]


def contact_column(canvas, x, bottom, top, from_top=True, count=None):
    """Licons and li1 over a diffusion strip whose edges are bottom and top, at most count of them."""
    inner_top, inner_bottom = top - DIFF_LICON, bottom + DIFF_LICON
    if inner_top - inner_bottom < LICON:
        raise ValueError(f"diffusion of {top - bottom} nm is too narrow for a contact")
    centres = licons_down(inner_top, inner_bottom)[:count]
    if not from_top:
        centres = [inner_bottom + inner_top - centre for centre in centres]
    for y in centres:
        canvas.centred("licon", x, y, LICON, LICON)
    low, high = min(centres) - LICON // 2 - LI_END, max(centres) + LICON // 2 + LI_END
    canvas.box("li1", x - LI_WIDTH // 2, low, x + LI_WIDTH // 2, high)
    return centres


def mcon(canvas, x, y):
    canvas.centred("mcon", x, y, MCON, MCON)
    canvas.centred("met1", x, y, PIN_WIDTH, MCON + 2 * M1_MCON_END)


def poly_contact(canvas, x, y, pad_width=None):
    """Licon, npc and li1 pad on poly at (x, y); the poly under them is the caller's."""
    canvas.centred("licon", x, y, LICON, LICON)
    canvas.centred("npc", x, y, LICON + 2 * NPC_LICON, LICON + 2 * NPC_LICON)
    # The pad is 40 nm wider than li.5 asks, to pass li.6 on area.
    width = pad_width or LICON + 2 * (LI_END + 20)
    canvas.centred("li1", x, y, width, LI_WIDTH)


def poly_pad(canvas, x, y, gate_left, gate_length):
    """Poly around a poly licon at (x, y), joined to the gate that starts at gate_left."""
    half = LICON // 2 + POLY_LICON
    canvas.box("poly", min(gate_left, x - half), y - LICON // 2 - POLY_LICON_END,
               max(gate_left + gate_length, x + half), y + LICON // 2 + POLY_LICON_END)


# ----------------------------------------------------------------------------
# Diffusion, taps and wells
# ----------------------------------------------------------------------------

def diffusion(canvas, kind, left, bottom, right, top):
    canvas.box("diff", left, bottom, right, top)
    canvas.box("nsdm" if kind == "n" else "psdm",
               left - IMPLANT, bottom - IMPLANT, right + IMPLANT, top + IMPLANT)


def horizontal_tap(canvas, kind, left, y, right):
    """A tap strip along x centred on y, contacted along its length and covered in li1."""
    half = (LICON + 2 * DIFF_LICON) // 2
    canvas.box("tap", left, y - half, right, y + half)
    canvas.box("nsdm" if kind == "n" else "psdm", left - IMPLANT, y - half - IMPLANT, right + IMPLANT, y + half + IMPLANT)
    usable = right - left - 2 * TAP_LICON
    count = max(1, (usable - LICON) // CONTACT_PITCH + 1)
    start = (left + right) // 2 - (count - 1) * CONTACT_PITCH // 2
    for number in range(count):
        canvas.centred("licon", start + number * CONTACT_PITCH, y, LICON, LICON)
    end = (count - 1) * CONTACT_PITCH // 2 + LICON // 2 + LI_END
    canvas.box("li1", min(left + DIFF_LICON, (left + right) // 2 - end), y - LI_WIDTH // 2,
               max(right - DIFF_LICON, (left + right) // 2 + end), y + LI_WIDTH // 2)


def implants(canvas):
    """Merge implant gaps narrower than the spacing rule, keeping n+ off p+ areas."""
    close = IMPLANT_SPACE // 2
    regions = {}
    for name in ("nsdm", "psdm"):
        region = canvas.region(name).merged()
        regions[name] = region.sized(close).sized(-close)
    regions["nsdm"] -= canvas.region("psdm")
    regions["psdm"] -= canvas.region("nsdm")
    for name, region in regions.items():
        canvas.cell.shapes(canvas.layer(name)).clear()
        canvas.fill(name, region.merged())


def merge_gaps(canvas, name, space):
    """Close gaps of one layer narrower than its spacing rule."""
    close = space // 2 + GRID
    region = canvas.region(name).merged().sized(close).sized(-close)
    canvas.cell.shapes(canvas.layer(name)).clear()
    canvas.fill(name, region)


def wells(canvas):
    """Merge nwell gaps narrower than the spacing rule."""
    close = NWELL_SPACE // 2 + GRID
    region = canvas.region("nwell").merged().sized(close).sized(-close)
    canvas.cell.shapes(canvas.layer("nwell")).clear()
    canvas.fill("nwell", region)
