# ----------------------------------------------------------------------------
# pair_layout.py    Toy two-row input pair for the rule check
# ----------------------------------------------------------------------------

import klayout.db as db

# ----------------------------------------------------------------------------
# Dimensions in nm
# ----------------------------------------------------------------------------

WIDTH    = 1000
LENGTH   = 150
STRIP    = 290
CONTACT  = 170
INSET    = 60
PAD      = 270
ENDCAP   = 130
WIRE     = 300
IMPLANT  = 125
RING     = 340

TOP_ROW    = (6400, "ABBA")
BOTTOM_ROW = (2400, "BAAB")

# Bus heights of each row's source and drain nets, and of its gates.
TOP_BUSES       = {"tail": 8000, "dip": 8600, "din": 9200}
BOTTOM_BUSES    = {"tail": 1800, "dip": 1200, "din": 600}
TOP_GATES       = {"inp": 5800, "inn": 5200, "dummy": 9800}
BOTTOM_GATES    = {"inp": 4000, "inn": 4600, "dummy": 0}

LEFT_COLUMNS  = {"tail": -600, "dip": -1200, "inp": -1800}
RIGHT_COLUMNS = {"din": 600, "inn": 1200}

RING_INNER = (-2400, -900, 1800, 10700)

LAYERS = {
    "diff":  (65, 20), "tap":   (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li1":   (67, 20), "mcon":  (67, 44), "met1": (68, 20), "met1_label": (68, 5),
    "met1_pin": (68, 16), "via": (68, 44), "met2": (69, 20),
    "nsdm":  (93, 44), "psdm":  (94, 20),
}

DEVICE = {"A": ("inp", "dip"), "B": ("inn", "din")}


def row_tokens(units):
    tokens = ["tail", "dummy"]
    for unit in units:
        device, drain = DEVICE[unit]
        tokens += ["tail", device, drain, device]
    return tokens + ["tail", "dummy", "tail"]


def row_length(tokens):
    return sum(STRIP if index % 2 == 0 else LENGTH for index in range(len(tokens)))


class Canvas:

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def box(self, layer, left, bottom, right, top, cell=None):
        index = self.layout.layer(*LAYERS[layer])
        (cell or self.cell).shapes(index).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size, cell=None):
        half = size // 2
        self.box(layer, x - half, y - half, x + size - half, y + size - half, cell)

    def label(self, text, x, y):
        index = self.layout.layer(*LAYERS["met1_label"])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(x, y)))
        self.square("met1_pin", x, y, WIRE)


# ----------------------------------------------------------------------------
# Pair rows
# ----------------------------------------------------------------------------

def draw_row(canvas, bottom, tokens, buses, gate_buses, top_side, floating,
             grow=None):
    top = bottom + WIDTH
    x = 0
    grown = False
    for index, token in enumerate(tokens):
        if index % 2 == 0:
            canvas.box("diff", x, bottom, x + STRIP, top)
            if token == grow and not grown:
                canvas.box("diff", x, top, x + STRIP, top + 5)
                grown = True
            if index not in floating:
                draw_strip_contacts(canvas, x, bottom, top, buses[token], top_side)
            x += STRIP
        else:
            canvas.box("diff", x, bottom, x + LENGTH, top)
            draw_gate(canvas, x, bottom, top, gate_buses[token], top_side, token)
            x += LENGTH
    canvas.box("nsdm", -IMPLANT, bottom - IMPLANT, x + IMPLANT, top + IMPLANT)


def draw_strip_contacts(canvas, x, bottom, top, bus, top_side):
    left, right = x + INSET, x + INSET + CONTACT
    for y in range(bottom + 100, top - CONTACT - 40, 2 * CONTACT):
        canvas.box("licon", left, y, right, y + CONTACT)
    if top_side:
        canvas.box("li1", left, bottom + 50, right, bus + WIRE // 2)
    else:
        canvas.box("li1", left, bus - WIRE // 2, right, top - 50)
    canvas.square("mcon", x + STRIP // 2, bus, CONTACT)


def draw_gate(canvas, x, bottom, top, bus, top_side, token):
    centre = x + LENGTH // 2
    dummy_up = token == "dummy"
    if top_side != dummy_up:
        canvas.box("poly", x, bus - PAD // 2, x + LENGTH, top + ENDCAP)
    else:
        canvas.box("poly", x, bottom - ENDCAP, x + LENGTH, bus + PAD // 2)
    canvas.square("poly", centre, bus, PAD)
    canvas.square("licon", centre, bus, CONTACT)
    canvas.square("li1", centre, bus, PAD)
    if token == "dummy":
        ring_bottom, ring_top = RING_INNER[1], RING_INNER[3]
        if top_side:
            canvas.box("li1", centre - CONTACT // 2, bus, centre + CONTACT // 2,
                       ring_top + RING)
        else:
            canvas.box("li1", centre - CONTACT // 2, ring_bottom - RING,
                       centre + CONTACT // 2, bus)
    else:
        canvas.square("mcon", centre, bus, CONTACT)


# ----------------------------------------------------------------------------
# Buses and columns
# ----------------------------------------------------------------------------

def draw_buses(canvas, length):
    columns = dict(LEFT_COLUMNS)
    columns.update({net: length + offset for net, offset in RIGHT_COLUMNS.items()})
    heights = {net: [] for net in columns}
    for buses in (TOP_BUSES, BOTTOM_BUSES):
        for net, y in buses.items():
            heights[net].append(y)
    for gates in (TOP_GATES, BOTTOM_GATES):
        for net in ("inp", "inn"):
            heights[net].append(gates[net])

    for net, column in columns.items():
        for y in heights[net]:
            left = min(column - WIRE // 2, 0)
            right = max(column + WIRE // 2, length)
            canvas.box("met1", left, y - WIRE // 2, right, y + WIRE // 2)
            canvas.square("via", column, y, 150)
        canvas.box("met2", column - WIRE // 2, min(heights[net]) - WIRE // 2,
                   column + WIRE // 2, max(heights[net]) + WIRE // 2)
    return columns


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def ring_boxes(left, bottom, right, top, width, gap):
    boxes = [
        (left - width, top, right + width, top + width),
        (left - width, bottom - width, right + width, bottom),
        (right, bottom, right + width, top),
    ]
    if gap:
        middle = (bottom + top) // 2
        boxes += [(left - width, bottom, left, middle),
                  (left - width, middle + gap, left, top)]
    else:
        boxes.append((left - width, bottom, left, top))
    return boxes


def draw_ring(canvas, length, gap, implant_gap, tied, labelled):
    layout = canvas.layout
    ring = layout.create_cell("ring")
    left, bottom, right, top = RING_INNER
    right += length

    for box in ring_boxes(left, bottom, right, top, RING, gap):
        canvas.box("tap", *box, cell=ring)
    for layer in ("li1", "met1"):
        for box in ring_boxes(left, bottom, right, top, RING, 0):
            canvas.box(layer, *box, cell=ring)
    for box in ring_boxes(left - IMPLANT, bottom - IMPLANT, right + IMPLANT,
                          top + IMPLANT, RING + 2 * IMPLANT, implant_gap):
        canvas.box("psdm", *box, cell=ring)

    # contacts along the top and bottom sides
    for x in range(left, right - CONTACT, 500):
        for y in (top + RING // 2, bottom - RING // 2):
            if tied:
                canvas.square("licon", x, y, CONTACT, cell=ring)
            canvas.square("mcon", x, y, CONTACT, cell=ring)

    canvas.cell.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    if labelled:
        canvas.label("vss", left - RING // 2, (bottom + top) // 2)


# ----------------------------------------------------------------------------
# Extra diffusion on a drain net
# ----------------------------------------------------------------------------

def draw_island(canvas, net, length):
    if net == "dip":
        left, y = -1000, TOP_BUSES["dip"]
    else:
        left, y = length + 200, TOP_BUSES["din"]
    canvas.box("diff", left, y - WIDTH // 2, left + STRIP, y + WIDTH // 2)
    canvas.box("nsdm", left - IMPLANT, y - WIDTH // 2 - IMPLANT,
               left + STRIP + IMPLANT, y + WIDTH // 2 + IMPLANT)
    canvas.square("licon", left + STRIP // 2, y, CONTACT)
    canvas.square("li1", left + STRIP // 2, y, PAD)
    canvas.square("mcon", left + STRIP // 2, y, CONTACT)


# ----------------------------------------------------------------------------
# Whole layout
# ----------------------------------------------------------------------------

def build(path, *, cell_name="comparator", ring_gap=0, implant_gap=0,
          ring_tied=True, drop_dummy=None, float_dummy=False, island=None,
          grow=None, labels=("inp", "inn", "vss")):
    """Write the toy pair to path.

    ring_gap and implant_gap cut the tap or the psdm of the ring's left side
    (in nm), drop_dummy is "first" or "last" and removes that dummy of the top
    row, island adds an unshared drain strip on "dip" or "din", and grow
    extends the first drain strip of that net in the top row by 5 nm.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    canvas = Canvas(layout, layout.create_cell(cell_name))

    top_tokens = row_tokens(TOP_ROW[1])
    if drop_dummy == "first":
        top_tokens = top_tokens[2:]
    elif drop_dummy == "last":
        top_tokens = top_tokens[:-2]
    bottom_tokens = row_tokens(BOTTOM_ROW[1])
    length = row_length(bottom_tokens)

    floating = {0} if float_dummy else set()
    draw_row(canvas, TOP_ROW[0], top_tokens, TOP_BUSES, TOP_GATES, True,
             floating, grow)
    draw_row(canvas, BOTTOM_ROW[0], bottom_tokens, BOTTOM_BUSES, BOTTOM_GATES,
             False, set())
    columns = draw_buses(canvas, length)
    draw_ring(canvas, length, ring_gap, implant_gap, ring_tied, "vss" in labels)
    if island:
        draw_island(canvas, island, length)

    for net in ("inp", "inn"):
        if net in labels:
            canvas.label(net, columns[net], TOP_GATES[net])

    layout.write(str(path))
    return path
