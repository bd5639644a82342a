# ----------------------------------------------------------------------------
# comparator.py    Floorplan and routing of the SKY130 comparator
# ----------------------------------------------------------------------------

from collections import defaultdict, deque
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from . import sky130 as kit
from .netlist import LayoutError, read


class NoRoom(LayoutError):
    """A placement whose routing does not fit; the floorplan search tries the next one."""

# ----------------------------------------------------------------------------
# Floorplan constants in nm
# ----------------------------------------------------------------------------

TOP_CELL      = "comparator"
SUPPLY        = {"n": "vss", "p": "vdd"}
TAP_KIND      = {"n": "p", "p": "n"}
COLUMN        = 400     # pin pitch along a strip
ROW           = 460     # track pitch in a channel
FIRST_ROW     = kit.PCON_RISE + (kit.MCON + kit.VIA) // 2     # first track clears the gate mcons
STRIP_GAP     = kit.PCON_RISE + kit.LICON // 2 + kit.POLY_LICON_END + kit.POLY_SPACE + kit.ENDCAP
RISER_FLOOR   = kit.MCON_DROP + kit.MCON // 2 + kit.M1_MCON_END     # met1 below a strip's diffusion top
GATE_FLOOR    = kit.PCON_RISE - kit.MCON // 2 - kit.M1_MCON_END
TAP_HALF      = kit.LICON // 2 + kit.TAP_LICON
SEGMENT_GAP   = 200     # between two tracks that share a row
M3_PITCH      = kit.M3_WIDTH + kit.M3_SPACE
STACK_CLEAR   = 200     # via1 to via2 on one track
BUSY_NET      = 6       # terminals beyond which a net does not set placement levels
PAIR_PITCH    = 600     # track pitch inside the pair, wider than ROW against coupling
RING_CLEAR    = kit.DIFF_SPACE
RING_WIDTH    = kit.LICON + 2 * kit.DIFF_LICON
RING_INSET    = kit.PCON_RISE   # poly contact centre to the ring's inner edge
PORT_STUB     = 300
PAIR_ROWS     = 2       # tracks above and below the centre track of the pair

# ----------------------------------------------------------------------------
# Floorplan choice: wiring estimate in fF/um, and the area worth one fF
# ----------------------------------------------------------------------------

TRACK_FF      = 0.15
RISER_FF      = 0.10
LINE_FF       = 0.08
AREA_PER_FF   = 100.0
LINE_COUPLE   = 0.074   # fF um per um of met3 lines side by side, divided by gap plus LINE_OFFSET
LINE_OFFSET   = 400
CHANNEL_LINE  = 3.3     # um of met3 line per channel crossed

# ----------------------------------------------------------------------------
# Shared records
# ----------------------------------------------------------------------------


@dataclass
class Pin:
    net:   str
    x:     int
    low:   int          # met1 starts here when the pin leaves upwards
    high:  int          # and ends here when it leaves downwards
    side:  int = 1
    strip: int = 0

    def reach(self, y):
        """The pin's met1 from its contact to a track at y."""
        return (self.low, y + kit.VIA_REACH) if self.side > 0 else (y - kit.VIA_REACH, self.high)


@dataclass
class Element:
    device:   object
    kind:     str
    columns:  int
    column:   int = 0
    mirrored: bool = False
    net:      str = ""
    span:     int = 0       # columns per gate, when wider than the gate needs


def gate_span(length):
    """Columns between the contact strips on either side of a gate."""
    return max(2, -(-(length + 2 * kit.GATE_LICON + kit.LICON) // COLUMN))


def columns_of(device):
    return device.nf * gate_span(device.length) + 1


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

class Pair:
    """Two common-centroid rows, ABBA over BAAB, with end dummies, in a guard ring."""

    def __init__(self, circuit):
        first, second = circuit.device("xin1"), circuit.device("xin2")
        self.dummies = [circuit.device(name) for name in sorted(circuit.devices) if name.startswith("xdum")]
        self.check(first, second)

        self.tail, self.vss = first.source, SUPPLY["n"]
        self.length, self.dummy_length = first.length, self.dummies[0].length
        self.fingers = {"A": first.finger, "B": second.finger, "D": self.dummies[0].finger}
        self.finger = max(self.fingers.values())
        pattern = "ABBA" * (first.nf // 8)
        self.rows = [self.tokens(pattern), self.tokens(pattern.translate(str.maketrans("AB", "BA")))]
        self.nets = {"A": (first.gate, first.drain), "B": (second.gate, second.drain)}
        self.geometry()

    def check(self, first, second):
        for device in (first, second):
            if device.kind != "n":
                raise LayoutError(f"{device.name} must be an nfet for the input pair")
            if device.nf % 8:
                raise LayoutError(f"{device.name} has nf = {device.nf}; the pair is drawn in units of two "
                                  "fingers, ABBA over BAAB, so nf must be a multiple of 8")
        if (first.length, first.nf) != (second.length, second.nf):
            raise LayoutError("xin1 and xin2 differ in length or finger count; the common-centroid pair needs "
                              "them equal")
        if first.source != second.source:
            raise LayoutError("xin1 and xin2 do not share a source net")
        if len(self.dummies) != 4:
            raise LayoutError(f"the pair needs four dummies xdum1..4, the netlist has {len(self.dummies)}")
        for dummy in self.dummies:
            if (dummy.drain, dummy.source, dummy.gate) != (first.source, first.source, SUPPLY["n"]):
                raise LayoutError(f"{dummy.name} must have drain and source on {first.source} and its gate on vss")
            if dummy.nf != 1:
                raise LayoutError(f"{dummy.name} must be one finger, not nf = {dummy.nf}")
        if len({(dummy.width, dummy.length) for dummy in self.dummies}) != 1:
            raise LayoutError("the four dummies differ in size")

    @staticmethod
    def tokens(pattern):
        return ["D", *pattern, "D"]

    # row geometry shared by both rows, which differ only in A and B
    def geometry(self):
        pitch = kit.snap_up(self.length + 2 * kit.GATE_LICON + kit.LICON, 10)
        dummy_pitch = kit.snap_up(self.dummy_length + 2 * kit.GATE_LICON + kit.LICON, 10)
        cells = []
        for index, token in enumerate(self.rows[0]):
            if token == "D":
                cells.append((index, self.dummy_length, dummy_pitch))
            else:
                cells += [(index, self.length, pitch)] * 2

        # A tail strip between units of unequal width holds a step in the diffusion, which must
        # overhang the wide gate by poly.7 and keep poly.4 from the narrow one, so it is widened.
        x, strips, gates = 0, [(0, "tail")], []
        for number, (index, length, cell) in enumerate(cells):
            gates.append((x + cell // 2, length, index))
            x += cell
            if number + 1 == len(cells):
                strips.append((x, "tail"))
            elif cells[number + 1][0] == index:
                strips.append((x, index))
            else:
                _, next_length, next_cell = cells[number + 1]
                gap = (cell - length) // 2 + (next_cell - next_length) // 2
                stepped = any(self.fingers[row[index]] != self.fingers[row[index + 1]] for row in self.rows)
                widen = kit.snap_up((kit.DIFF_OVERHANG + kit.POLY_DIFF - gap) / 2) if stepped else 0
                x += max(0, widen)
                strips.append((x, "tail"))
                x += max(0, widen)
        shift = x // 2
        self.strips = [(position - shift, role) for position, role in strips]
        self.gates = [(position - shift, length, index) for position, length, index in gates]

        self.inner = PAIR_ROWS * PAIR_PITCH + kit.VIA // 2 - kit.DIFF_LICON + kit.GRID
        self.contact = self.inner + self.finger + kit.PCON_RISE
        self.tracks = {"top_a": 2 * PAIR_PITCH, "top_b": PAIR_PITCH, "tail": 0,
                       "bottom_a": -PAIR_PITCH, "bottom_b": -2 * PAIR_PITCH}
        self.near, self.far = self.contact + ROW, self.contact + 2 * ROW
        self.edge = self.strips[-1][0] + kit.STRIP_HALF
        self.ring = self.edge + RING_CLEAR, self.contact + RING_INSET
        self.input = self.strips[-1][0] + COLUMN
        self.jumper = self.input + COLUMN
        self.shield = self.far + ROW
        self.first_row = self.shield + ROW
        self.feol_top = self.ring[1] + RING_WIDTH
        self.port_bottom = -self.far - kit.VIA_REACH - PORT_STUB
        tails = [position for position, role in self.strips if role == "tail" and 0 < position < self.strips[-1][0]]
        self.ring_tap = min(tails, key=lambda position: abs(position - self.strips[-1][0] / 2))
        self.half_width = self.jumper + kit.VIA_REACH + kit.M2_VIA_END

    def pins(self):
        drain_a, drain_b = self.nets["A"][1], self.nets["B"][1]
        jumper_bottom = self.tracks["bottom_b"] - kit.VIA_REACH
        ring_pin = self.ring[1] + kit.MCON_DROP - (kit.MCON // 2 + kit.M1_MCON_END)
        starts = [(drain_a, -self.jumper, jumper_bottom), (drain_b, self.jumper, jumper_bottom),
                  (self.tail, 0, -self.inner - RISER_FLOOR), (self.vss, -self.ring_tap, ring_pin),
                  (self.vss, self.ring_tap, ring_pin)]
        return [Pin(net, x, low, low) for net, x, low in starts]

    def ports(self):
        return {self.nets["A"][0]: (-self.input, self.port_bottom + PORT_STUB // 2),
                self.nets["B"][0]: (self.input, self.port_bottom + PORT_STUB // 2)}

    def summary(self):
        return ["".join(row) for row in self.rows]

    # drawing
    def draw(self, canvas):
        for number, tokens in enumerate(self.rows):
            self.draw_row(canvas, tokens, 1 if number == 0 else -1)
        self.draw_ring(canvas)
        self.draw_tracks(canvas)
        kit.implants(canvas)

    def span(self, finger, side):
        """Bottom and top of a row's diffusion of one finger width, from the row's inner edge."""
        return (self.inner, self.inner + finger) if side > 0 else (-self.inner - finger, -self.inner)

    def heights(self, tokens):
        return [self.fingers[tokens[index]] for _, _, index in self.gates]

    def diffusion_boxes(self, tokens, side):
        """Each gate at its own device's width, and each strip as tall as its shorter neighbour."""
        heights = self.heights(tokens)
        edges = [(kit.snap(centre - length / 2), kit.snap(centre - length / 2) + length)
                 for centre, length, _ in self.gates]
        found = [(left, right, height) for (left, right), height in zip(edges, heights)]
        for number, (position, _) in enumerate(self.strips):
            left = edges[number - 1][1] if number else position - kit.STRIP_HALF
            right = edges[number][0] if number < len(edges) else position + kit.STRIP_HALF
            near = heights[max(0, number - 1):number + 1]
            found.append((left, right, min(near)))

            # the step sits DIFF_OVERHANG from the wider gate
            if len(near) == 2 and near[0] > near[1]:
                found.append((left, left + kit.DIFF_OVERHANG, near[0]))
            elif len(near) == 2 and near[1] > near[0]:
                found.append((right - kit.DIFF_OVERHANG, right, near[1]))
        return [(left, bottom, right, top) for left, right, height in found
                for bottom, top in [self.span(height, side)]]

    def strip_spans(self, tokens, side):
        """Diffusion bottom and top under each contact strip."""
        heights = self.heights(tokens)
        return [self.span(min(heights[max(0, number - 1):number + 1]), side) for number in range(len(self.strips))]

    def draw_row(self, canvas, tokens, side):
        boxes = self.diffusion_boxes(tokens, side)
        region = db.Region()
        for box in boxes:
            region.insert(db.Box(*box))
        region.merge()
        if region.count() == 1 and region[0].is_box():
            box = region.bbox()
            boxes = [(box.left, box.bottom, box.right, box.top)]
        for box in boxes:
            kit.diffusion(canvas, "n", *box)

        # contact strips, drained towards the centre channel
        for (position, role), (low, high) in zip(self.strips, self.strip_spans(tokens, side)):
            centres = kit.contact_column(canvas, position, low, high, from_top=side < 0)
            kit.mcon(canvas, position, centres[0])
            end = centres[0] + side * (kit.MCON // 2 + kit.M1_MCON_END)
            if role == "tail":
                if side > 0:
                    kit.via1(canvas, position, self.tracks["tail"])
                if side > 0 and position:
                    canvas.box("met1", position - kit.WIRE_WIDTH // 2, -self.inner - RISER_FLOOR,
                               position + kit.WIRE_WIDTH // 2, self.inner + RISER_FLOOR)
                continue
            token = tokens[role]
            track = self.drain_track(token, side)
            kit.via1(canvas, position, track)
            low_end, high_end = sorted((end, track - side * kit.VIA_REACH))
            canvas.box("met1", position - kit.WIRE_WIDTH // 2, low_end, position + kit.WIRE_WIDTH // 2, high_end)

        # gates, joined in pairs by a poly bar over each unit's drain
        contact = side * self.contact
        units = defaultdict(list)
        for centre, length, index in self.gates:
            left = kit.snap(centre - length / 2)
            far_end = low - kit.ENDCAP if side > 0 else high + kit.ENDCAP
            canvas.box("poly", left, min(far_end, contact), left + length, max(far_end, contact))
            units[index].append((centre, left, length))
        for index, gates in units.items():
            token = tokens[index]
            if token == "D":
                centre, left, length = gates[0]
                self.draw_dummy_gate(canvas, centre, left, length, contact, side)
                continue
            drain = next(position for position, role in self.strips if role == index)
            bar_half = kit.LICON // 2 + kit.POLY_LICON
            canvas.box("poly", gates[0][1], contact - bar_half, gates[-1][1] + gates[-1][2], contact + bar_half)
            kit.poly_contact(canvas, drain, contact)
            kit.mcon(canvas, drain, contact)
            track = self.gate_track(token, side)
            kit.via1(canvas, drain, track)
            low_end, high_end = sorted((contact - side * (kit.MCON // 2 + kit.M1_MCON_END), track + side * kit.VIA_REACH))
            canvas.box("met1", drain - kit.WIRE_WIDTH // 2, low_end, drain + kit.WIRE_WIDTH // 2, high_end)

    def drain_track(self, token, side):
        near = "top_a" if side > 0 else "bottom_b"
        far = "top_b" if side > 0 else "bottom_a"
        first_near = (token == "A") == (side > 0)
        return self.tracks[near if first_near else far]

    def gate_track(self, token, side):
        first_near = (token == "A") == (side > 0)
        return side * (self.near if first_near else self.far)

    def draw_dummy_gate(self, canvas, centre, left, length, contact, side):
        kit.poly_pad(canvas, centre, contact, left, length)
        kit.poly_contact(canvas, centre, contact)
        ring_li = side * (self.ring[1] + RING_WIDTH - kit.DIFF_LICON)
        low, high = sorted((contact, ring_li))
        canvas.box("li1", centre - kit.LI_WIDTH // 2, low, centre + kit.LI_WIDTH // 2, high)

    def draw_ring(self, canvas):
        inner_x, inner_y = self.ring
        outer_x, outer_y = inner_x + RING_WIDTH, inner_y + RING_WIDTH
        sides = [(-outer_x, inner_y, outer_x, outer_y), (-outer_x, -outer_y, outer_x, -inner_y),
                 (-outer_x, -outer_y, -inner_x, outer_y), (inner_x, -outer_y, outer_x, outer_y)]
        for box in sides:
            canvas.box("tap", *box)
            canvas.box("psdm", box[0] - kit.IMPLANT, box[1] - kit.IMPLANT, box[2] + kit.IMPLANT, box[3] + kit.IMPLANT)

        # Each side's licons stop short of the corners, clear of the next side's.
        middle = RING_WIDTH // 2
        for along, level, horizontal in ((inner_x, inner_y + middle, True), (inner_x, -inner_y - middle, True),
                                         (inner_y, -inner_x - middle, False), (inner_y, inner_x + middle, False)):
            usable = along + kit.DIFF_LICON - kit.LICON_SPACE
            count = (2 * usable - kit.LICON) // kit.CONTACT_PITCH + 1
            start = -(count - 1) * kit.CONTACT_PITCH // 2
            for number in range(count):
                offset = start + number * kit.CONTACT_PITCH
                x, y = (offset, level) if horizontal else (level, offset)
                canvas.centred("licon", x, y, kit.LICON, kit.LICON)

        li_in, li_out = inner_x + kit.DIFF_LICON, outer_x - kit.DIFF_LICON
        li_low, li_high = inner_y + kit.DIFF_LICON, outer_y - kit.DIFF_LICON
        for box in [(-li_out, li_low, li_out, li_high), (-li_out, -li_high, li_out, -li_low),
                    (-li_out, -li_high, -li_in, li_high), (li_in, -li_high, li_out, li_high)]:
            canvas.box("li1", *box)

        for x in (-self.ring_tap, self.ring_tap):
            kit.mcon(canvas, x, inner_y + middle)

    def draw_tracks(self, canvas):
        half = kit.TRACK_WIDTH // 2
        span = self.jumper + kit.VIA_REACH
        for y in self.tracks.values():
            canvas.box("met2", -span, y - half, span, y + half)
        for x, tracks in ((-self.jumper, ("top_a", "bottom_a")), (self.jumper, ("top_b", "bottom_b"))):
            for name in tracks:
                kit.via1(canvas, x, self.tracks[name])

        # vss shield between the top gate track and the routing above
        canvas.box("met2", -span, self.shield - half, span, self.shield + half)
        for x in (-self.ring_tap, self.ring_tap):
            kit.via1(canvas, x, self.shield)

        span = self.input + kit.VIA_REACH
        for y in (self.near, self.far, -self.near, -self.far):
            canvas.box("met2", -span, y - half, span, y + half)
        for x, levels in ((-self.input, (self.near, -self.far)), (self.input, (self.far, -self.near))):
            for y in levels:
                kit.via1(canvas, x, y)
            canvas.box("met1", x - kit.WIRE_WIDTH // 2, self.port_bottom, x + kit.WIRE_WIDTH // 2, self.far + kit.VIA_REACH)


# ----------------------------------------------------------------------------
# Device strips
# ----------------------------------------------------------------------------

class Strip:
    """One row of transistors of one kind with taps at both ends; each pin leaves upwards or downwards."""

    def __init__(self, kind, units):
        self.kind, self.units = kind, units
        self.height = max(device.finger for unit in units for device in unit)
        self.y = 0
        self.arrange()

    def arrange(self):
        """Self-mirrored devices in the middle, tallest on the axis; mirrored pairs outside them."""
        singles = sorted((unit[0] for unit in self.units if len(unit) == 1), key=lambda device: (-device.finger, device.name))
        elements, low, high = [], 1, -1
        for number, device in enumerate(singles):
            width = columns_of(device)
            if number == 0:
                # An even column count would leave the device's two ends at unequal distances from the axis.
                span = gate_span(device.length) + (width - 1) % 2
                width = device.nf * span + 1
                low, high = -(width // 2), -(width // 2) + width - 1
                elements.append(Element(device, self.kind, width, low, span=span))
            elif number % 2:
                low -= width + 1
                elements.append(Element(device, self.kind, width, low, mirrored=True))
            else:
                elements.append(Element(device, self.kind, width, high + 2))
                high += width + 1

        column = max(-low, high) + 2
        for unit in (unit for unit in self.units if len(unit) == 2):
            width = columns_of(unit[1])
            elements.append(Element(unit[1], self.kind, width, column))
            elements.append(Element(unit[0], self.kind, width, -column - width + 1, mirrored=True))
            column += width + 1
        for side in (-column, column):
            elements.append(Element(None, TAP_KIND[self.kind], 1, side, net=SUPPLY[self.kind]))
        self.elements = sorted(elements, key=lambda element: element.column)
        self.left = self.elements[0].column * COLUMN - TAP_HALF
        self.right = self.elements[-1].column * COLUMN + TAP_HALF

    def strips_of(self, element):
        device, span = element.device, element.span or gate_span(element.device.length)
        positions = [(element.column + index * span) * COLUMN for index in range(device.nf + 1)]
        if element.mirrored:
            positions.reverse()
        nets = [device.source if index % 2 == 0 else device.drain for index in range(device.nf + 1)]
        return positions, nets, span

    def gates_of(self, element):
        positions, _, span = self.strips_of(element)
        gates = []
        for first, second in zip(positions, positions[1:]):
            low, high = sorted((first, second))
            pin = low + (span // 2) * COLUMN if not element.mirrored else high - (span // 2) * COLUMN
            gates.append(((low + high) / 2, pin))
        return gates

    def pins(self, number):
        diffusion = (-RISER_FLOOR, 0)
        gate = (GATE_FLOOR, GATE_FLOOR + kit.MCON + 2 * kit.M1_MCON_END)
        found = []
        for element in self.elements:
            if element.device is None:
                found.append(Pin(element.net, element.column * COLUMN, *diffusion, strip=number))
                continue
            positions, nets, _ = self.strips_of(element)
            for position, net in zip(positions, nets):
                found.append(Pin(net, position, *diffusion, strip=number))
            for _, pin in self.gates_of(element):
                found.append(Pin(element.device.gate, pin, *gate, strip=number))
        return found

    def nwell(self):
        """The strip's nwell box, in strip coordinates, or None for an nfet strip."""
        if self.kind != "p":
            return None
        top = kit.NWELL_PDIFF
        bottom = min(-self.height - kit.NWELL_PDIFF, top - kit.NWELL_WIDTH)
        return (self.left - kit.NWELL_PDIFF, bottom, self.right + kit.NWELL_PDIFF, top)

    def draw(self, canvas):
        for element in self.elements:
            if element.device is None:
                x = element.column * COLUMN
                kit.tap(canvas, element.kind, x - TAP_HALF, -self.height, x + TAP_HALF, 0)
                kit.mcon(canvas, x, -kit.MCON_DROP)
                continue
            self.draw_transistor(canvas, element)
        kit.implants(canvas)

    def contacts_of(self, element):
        """Contact strip centres; the two outer ones sit against their gate to keep the junctions small."""
        device = element.device
        positions, _, _ = self.strips_of(element)
        edges = [kit.snap(centre - device.length / 2) for centre, _ in self.gates_of(element)]
        reach = kit.GATE_LICON + kit.LICON // 2
        contacts = list(positions)
        low, high = min(range(len(positions)), key=positions.__getitem__), max(range(len(positions)), key=positions.__getitem__)
        contacts[low] = max(positions[low], min(edges) - reach)
        contacts[high] = min(positions[high], max(edges) + device.length + reach)
        return positions, contacts

    def draw_transistor(self, canvas, element):
        device = element.device
        positions, contacts = self.contacts_of(element)
        bottom = -device.finger
        kit.diffusion(canvas, self.kind, min(contacts) - kit.STRIP_HALF, bottom, max(contacts) + kit.STRIP_HALF, 0)
        for position, contact in zip(positions, contacts):
            kit.contact_column(canvas, contact, bottom, 0)
            kit.mcon(canvas, position, -kit.MCON_DROP)
            if contact != position:
                canvas.box("li1", min(contact, position) - kit.LI_WIDTH // 2, -kit.MCON_DROP - kit.MCON // 2,
                           max(contact, position) + kit.LI_WIDTH // 2, -kit.MCON_DROP + kit.MCON // 2)
        for centre, pin in self.gates_of(element):
            left = kit.snap(centre - device.length / 2)
            canvas.box("poly", left, bottom - kit.ENDCAP, left + device.length, kit.PCON_RISE)
            kit.poly_pad(canvas, pin, kit.PCON_RISE, left, device.length)
            kit.poly_contact(canvas, pin, kit.PCON_RISE)
            kit.mcon(canvas, pin, kit.PCON_RISE)


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

def mirror(circuit):
    """Pairs of devices and nets that are images of each other about the cell's axis."""
    image = {}
    for port in circuit.ports:
        partner = port[:-1] + {"p": "n", "n": "p"}.get(port[-1], port[-1])
        image[port] = partner if partner in circuit.ports and partner != port else port
    supplies = set(SUPPLY.values())
    devices, bound = circuit.devices, {}

    def options(device):
        found = []
        for other in devices.values():
            if other.name in bound or (other.kind, other.width, other.length, other.nf) != \
                    (device.kind, device.width, device.length, device.nf):
                continue
            for ends in ((other.drain, other.gate, other.source), (other.source, other.gate, other.drain)):
                anchored, fits = False, True
                for mine, theirs in zip(device.nets(), ends):
                    if mine in image:
                        fits &= image[mine] == theirs
                        anchored |= mine not in supplies
                    elif theirs in image:
                        fits = False
                if fits and anchored:
                    found.append((other, ends))
                    break
        return found

    changed = True
    while changed:
        changed = False
        for name in sorted(devices):
            if name in bound:
                continue
            found = options(devices[name])
            if len(found) == 1:
                other, ends = found[0]
                bound[name], bound[other.name] = other.name, name
                for mine, theirs in zip(devices[name].nets(), ends):
                    image.setdefault(mine, theirs)
                    image.setdefault(theirs, mine)
                changed = True
    for name in devices:
        bound.setdefault(name, name)
    return bound, image


def left_side(circuit, bound, image):
    """The member of each mirrored device pair that sits on the side of the positive ports.

    A device takes the side of its drain or source; its gate decides only where neither is known,
    because a cross-coupled gate comes from the other side.
    """
    nets = {port for port in circuit.ports if image[port] != port and port.endswith("p")}
    left, pending = set(), {name for name, other in bound.items() if other != name}

    def decide(name):
        device = circuit.devices[name]
        left.add(name)
        nets.update(net for net in (device.drain, device.source) if image.get(net, net) != net)
        pending.difference_update({name, bound[name]})

    while pending:
        for terminals in (lambda device: (device.drain, device.source), lambda device: (device.gate,)):
            found = [name for name in sorted(pending) if any(net in nets for net in terminals(circuit.devices[name]))]
            if found:
                decide(found[0])
                break
        else:
            decide(min(pending))
    return left


def levels(circuit, seeds):
    """Steps from the pair to each device, over nets that are neither supplies nor busy."""
    terminals = defaultdict(list)
    for device in circuit.devices.values():
        for net in set(device.nets()):
            terminals[net].append(device.name)
    skip = set(SUPPLY.values()) | {net for net, names in terminals.items() if len(names) > BUSY_NET}
    level, queue = {}, deque()
    for name in seeds:
        level[name] = 0
        queue.append(name)
    while queue:
        name = queue.popleft()
        for net in circuit.devices[name].nets():
            if net in skip:
                continue
            for other in terminals[net]:
                if other not in level:
                    level[other] = level[name] + 1
                    queue.append(other)
    deepest = max(level.values()) + 1
    return {name: level.get(name, deepest) for name in circuit.devices}


def signal_nets(unit):
    return {net for device in unit for net in device.nets()} - set(SUPPLY.values())


def fill(units, capacity, depth):
    """Strips of at most capacity columns, each grown from its shallowest unit by shared nets."""
    need = {id(unit): len(unit) * (columns_of(unit[0]) + 1) for unit in units}
    left, strips = list(units), []
    while left:
        current = [left.pop(0)]
        used, nets = need[id(current[0])], signal_nets(current[0])
        while True:
            fitting = [unit for unit in left if used + need[id(unit)] <= capacity]
            if not fitting or (depth is None and fitting[0] is not left[0]):
                break
            unit = max(fitting, key=lambda unit: (len(signal_nets(unit) & nets), -depth(unit))) if depth else fitting[0]
            left.remove(unit)
            current.append(unit)
            used += need[id(unit)]
            nets |= signal_nets(unit)
        strips.append(current)
    return strips


def chain(strips, start_nets):
    """Strips in stacking order, each next to the one it shares most signal nets with."""
    ordered, nets, left = [], set(start_nets), list(strips)
    while left:
        best = max(left, key=lambda members: len(nets & set().union(*map(signal_nets, members))))
        left.remove(best)
        ordered.append(best)
        nets = set().union(*map(signal_nets, best))
    return ordered


def place(circuit, pair_names, capacity, grouped=True, chained=True):
    bound, image = mirror(circuit)
    left = left_side(circuit, bound, image)
    depth = levels(circuit, pair_names)

    units = []
    for name in sorted(circuit.devices):
        if name in pair_names:
            continue
        other = bound[name]
        if other == name:
            units.append((circuit.devices[name],))
        elif name in left:
            units.append((circuit.devices[name], circuit.devices[other]))

    def unit_depth(unit):
        return min(depth[device.name] for device in unit)

    units.sort(key=lambda unit: (unit_depth(unit), unit[0].name))
    strips = []
    for kind in ("n", "p"):
        strips += fill([unit for unit in units if unit[0].kind == kind], capacity, unit_depth if grouped else None)
    if chained:
        pair_nets = {net for name in pair_names for net in circuit.devices[name].nets()} - set(SUPPLY.values())
        strips = chain(strips, pair_nets)
    else:
        strips.sort(key=lambda members: (sum(map(unit_depth, members)) / len(members), members[0][0].kind != "n"))
    return [Strip(members[0][0].kind, members) for members in strips], image


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

@dataclass
class Channel:
    pins:  list
    base:  int = 0
    rows:  dict = field(default_factory=dict)    # net to its rows, pins land on the first
    spans: dict = field(default_factory=dict)
    count: int = 0
    strap: int = 0                               # x of the straps joining a guard net's rows
    clear: int = 0                               # straps stay outside the pads of the strip below
    twins: dict = field(default_factory=dict)    # net to its cross-coupled image in the next row

    def nets(self):
        return sorted({pin.net for pin in self.pins})

    def riser(self, pin):
        """The pin's met1 to its track. A twin's pin runs on to the other twin's row, as the mirror
        pin of that twin crosses this one's row, so both twins carry the same risers."""
        low, high = pin.reach(self.row_y(pin.net))
        partner = self.twins.get(pin.net)
        if partner is None or any(other.net == partner and other.side != pin.side and abs(other.x - pin.x) < COLUMN
                                  for other in self.pins):
            return low, high
        y = self.row_y(partner)
        return (low, max(high, y + kit.VIA_REACH)) if pin.side > 0 else (min(low, y - kit.VIA_REACH), high)

    def row_y(self, net):
        return self.base + self.rows[net][0] * ROW

    def levels(self, net):
        return [self.base + number * ROW for number in self.rows[net]]


def assign_lines(channels, image, limit):
    """Met3 lines that join each net's tracks across channels: {net: [x]}."""
    where, spots = defaultdict(set), defaultdict(list)
    for index, channel in enumerate(channels):
        for pin in channel.pins:
            where[pin.net].add(index)
            spots[pin.net].append((index, pin.x))
    reach = {net: (min(found), max(found)) for net, found in where.items() if len(found) > 1}
    placed, lines = [], {}

    def free(x, net):
        low, high = reach[net]
        if abs(x) > limit:
            return False
        if any(low <= top and bottom <= high and abs(other - x) < M3_PITCH for other, bottom, top in placed):
            return False
        return all(abs(x - spot) >= STACK_CLEAR or x == spot for _, spot in spots[net])

    def take(net, x):
        placed.append((x, *reach[net]))
        lines.setdefault(net, []).append(x)

    def cost(net, x):
        """Estimated fF of a line at x: the track it adds, and its coupling to the nearest lines placed."""
        low, high = reach[net]
        added = 0.0
        for index in range(low, high + 1):
            found = [spot for number, spot in spots[net] if number == index]
            if image.get(net, net) == net:
                found += [-spot for spot in found]
            if found:
                added += TRACK_FF * (max(0, min(found) - x) + max(0, x - max(found))) / 1000
        for side in (-1, 1):
            near = [(abs(other - x), min(top, high) - max(bottom, low)) for other, bottom, top in placed
                    if (other - x) * side > 0 and bottom <= high and low <= top]
            if near:
                distance, shared = min(near)
                length = max(0.5, shared) * CHANNEL_LINE
                added += LINE_COUPLE * length / (distance - kit.M3_WIDTH + LINE_OFFSET)
        return added

    candidates = range(-limit // 55 * 55, limit + 1, 55)
    order = sorted(reach, key=lambda net: (net in SUPPLY.values(), image.get(net, net) != net,
                                           reach[net][0] - reach[net][1], net))
    for net in order:
        if net in lines:
            continue
        partner = image.get(net, net)
        mean = sum(x for _, x in spots[net]) / len(spots[net])
        symmetric = partner != net and partner in reach and reach[partner] == reach[net] and partner not in lines
        if symmetric:
            if mean > 0:
                net, partner, mean = partner, net, -mean
            for x in sorted(candidates, key=lambda x: (cost(net, x) + cost(partner, -x), x)):
                if x < 0 and -2 * x >= M3_PITCH and free(x, net) and free(-x, partner):
                    take(net, x)
                    take(partner, -x)
                    break
            else:
                raise NoRoom(f"no room for the met3 lines of {net} and {partner}")
        elif partner == net:
            if net not in SUPPLY.values() and free(0, net):
                take(net, 0)
                continue
            rank = (lambda x: -abs(x)) if net in SUPPLY.values() else (lambda x: cost(net, x) + cost(net, -x))
            for x in sorted((x for x in candidates if 2 * x >= M3_PITCH), key=rank):
                if free(x, net) and free(-x, net):
                    take(net, -x)
                    take(net, x)
                    break
            else:
                single = next((x for x in sorted(candidates, key=lambda x: (abs(x), x)) if free(x, net)), None)
                if single is None:
                    raise NoRoom(f"no room for the met3 lines of {net}")
                take(net, single)
        else:
            for x in sorted(candidates, key=lambda x: (cost(net, x), x)):
                if free(x, net):
                    take(net, x)
                    break
            else:
                raise NoRoom(f"no room for the met3 line of {net}")
    return lines


class Crossing(Exception):
    """Two pins of a channel that ask for opposite orders of their tracks."""

    def __init__(self, pin):
        super().__init__(f"tracks of {pin.net} cross at x = {pin.x}")
        self.pin = pin


def pack(channel, lines, image, floors, passing):
    """Track rows of one channel, each a mirror image of itself about the cell's axis.

    Self-mirrored nets are widened to symmetric spans, and a net shares a row with its image where
    they do not overlap. An overlapping (cross-coupled) pair takes two rows between guard rows of a
    supply, in name order in every channel so that their met3 lines come out equally long. Pins from
    below and above in one column fix the order of their tracks; floors gives the lowest row for
    each net's downward pins, and passing lists supplies whose met3 lines can feed guard rows.
    """
    if not channel.pins:
        return
    reach = kit.VIA_REACH
    for net in channel.nets():
        xs = [(pin.x, reach) for pin in channel.pins if pin.net == net]
        xs += [(x, kit.VIA2 // 2 + kit.M2_VIA2_END) for x in lines.get(net, [])]
        channel.spans[net] = (min(x - half for x, half in xs), max(x + half for x, half in xs))
    spans = channel.spans
    for net in channel.nets():
        partner, (low, high) = image.get(net, net), spans[net]
        if partner == net:
            spans[net] = (min(low, -high), max(high, -low))
        elif partner in spans:
            other_low, other_high = spans[partner]
            low, high = min(low, -other_high), max(high, -other_low)
            spans[net], spans[partner] = (low, high), (-high, -low)
    widest = max(max(-low, high) for low, high in spans.values())

    # items: one row shared by a net and its image, one net alone, or a cross-coupled twin
    items, done = [], set()
    for net in channel.nets():
        if net in done:
            continue
        partner = image.get(net, net)
        low, high = spans[net]
        if partner != net and partner in spans:
            apart = high + SEGMENT_GAP // 2 <= 0 or low - SEGMENT_GAP // 2 >= 0
            if apart:
                items.append([[net, partner]])
            else:
                items.append([[net], [partner]])
            done |= {net, partner}
        else:
            items.append([[net]])
            done.add(net)
    owner = {net: number for number, item in enumerate(items) for nets in item for net in nets}

    # orders asked by pins that share a column
    below, witness, inside = defaultdict(set), {}, defaultdict(dict)
    for up in (pin for pin in channel.pins if pin.side > 0):
        for down in (pin for pin in channel.pins if pin.side < 0):
            if up.net == down.net or abs(up.x - down.x) >= COLUMN:
                continue
            first, second = owner[up.net], owner[down.net]
            if first != second:
                below[second].add(first)
                witness[(first, second)] = down
            elif len(items[first]) == 1:
                raise Crossing(down)
            else:
                inside[first][(up.net, down.net)] = down
    for number, orders in inside.items():
        if len(orders) > 1:
            raise Crossing(next(iter(orders.values())))
        lower, _ = next(iter(orders))
        if items[number][0][0] != lower:
            items[number].reverse()

    # longest-path levels, or the pin that closes a cycle
    level, pending = {}, set(range(len(items)))
    while pending:
        ready = [number for number in pending if below[number] <= set(level)]
        if not ready:
            first, second = next((first, second) for second in sorted(pending) for first in sorted(below[second])
                                 if first in pending)
            raise Crossing(witness[(first, second)])
        for number in ready:
            level[number] = max((level[other] + 1 for other in below[number]), default=0)
            pending.discard(number)

    supplies = (SUPPLY["n"], SUPPLY["p"])
    guard = next((net for net in supplies if net in spans), next((net for net in supplies if net in passing), None))
    if guard and any(len(item) == 2 for item in items):
        channel.strap = max(widest, channel.clear) + COLUMN - reach
        outer = max([channel.strap + reach] + [abs(x) + kit.VIA2 // 2 + kit.M2_VIA2_END for x in lines.get(guard, [])])
        spans[guard] = (-outer, outer)
    else:
        guard = None

    rows, closed, top, guards = [], set(), {}, []

    def fits(number, nets):
        if number in closed:
            return False
        return number >= len(rows) or all(
            high + SEGMENT_GAP <= other_low or other_high + SEGMENT_GAP <= low
            for low, high in (spans[net] for net in nets) for other_low, other_high in rows[number])

    def floor_of(number):
        lowest = max((top[other] + 1 for other in below[number]), default=0)
        return max([lowest] + [floors.get(net, 0) for nets in items[number] for net in nets])

    # Twins go first, low in the channel, away from the strip above, whose diffusion can reach
    # under the top rows and would sit under one twin only.
    def rank(number):
        item = items[number]
        low, high = spans[item[0][0]]
        nets = {net for row in item for net in row}
        pull = sum(pin.side for pin in channel.pins if pin.net in nets)
        return level[number], len(item) == 1, -pull, len(item[0]) == 1, low - high, item[0][0]

    order = sorted(range(len(items)), key=rank)
    for number in order:
        item, lowest = items[number], floor_of(number)
        if len(item) == 1:
            row = next(row for row in range(lowest, max(lowest, len(rows)) + 1) if fits(row, item[0]))
            rows.extend([] for _ in range(row + 1 - len(rows)))
            rows[row].extend(spans[net] for net in item[0])
            for net in item[0]:
                channel.rows[net] = [row]
            top[number] = row
            continue
        start = max(lowest, len(rows))
        rows.extend([] for _ in range(start - len(rows)))
        block = ([[guard]] if guard else []) + item + ([[guard]] if guard else [])
        for offset, nets in enumerate(block):
            rows.append([(-widest, widest)])
            closed.add(start + offset)
            if nets == [guard]:
                guards.append(start + offset)
            else:
                channel.rows[nets[0]] = [start + offset]
        channel.twins.update({item[0][0]: item[1][0], item[1][0]: item[0][0]})
        top[number] = start + len(block) - 1
    if guard:
        channel.rows[guard] = channel.rows.get(guard, []) + sorted(set(guards))
    channel.count = len(rows)


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

class Floorplan:
    """The pair at the bottom, device strips stacked above it, and the channels between them."""

    def __init__(self, circuit, capacity, grouped=True, chained=True):
        self.circuit = circuit
        self.capacity = capacity
        for device in circuit.devices.values():
            if device.body != SUPPLY[device.kind]:
                raise LayoutError(f"{device.name} has its body on {device.body}; the layout ties every "
                                  f"{device.kind}fet body to {SUPPLY[device.kind]}")
        self.pair = Pair(circuit)
        pair_names = {"xin1", "xin2", *(dummy.name for dummy in self.pair.dummies)}
        self.strips, self.image = place(circuit, pair_names, capacity, grouped, chained)
        self.half_width = max([self.pair.half_width] + [max(-strip.left, strip.right) for strip in self.strips])

        self.pins = [self.pair.pins()] + [strip.pins(number) for number, strip in enumerate(self.strips, start=1)]
        self.choose_sides()
        for _ in range(sum(len(group) for group in self.pins)):
            self.channels = [Channel([pin for pin in group if pin.side > 0] + [pin for pin in above if pin.side < 0],
                                     clear=max(abs(pin.x) for pin in group) + kit.VIA_REACH)
                             for group, above in zip(self.pins, self.pins[1:] + [[]])]
            self.lines = assign_lines(self.channels, self.image, self.half_width + M3_PITCH)
            try:
                for number, channel in enumerate(self.channels):
                    pack(channel, self.lines, self.image, self.floors(number), self.passing(number))
                break
            except Crossing as crossing:
                self.lift(crossing.pin)
        else:
            raise NoRoom("no order of the channel tracks suits every pin")
        self.stack()

    def choose_sides(self):
        """Send each strip pin towards the neighbouring strip that holds more of its net, or on a tie
        towards the nearer strip that holds any."""
        counts = [defaultdict(int) for _ in self.pins] + [defaultdict(int)]
        for number, group in enumerate(self.pins):
            for pin in group:
                counts[number][pin.net] += 1

        def distance(number, net, step):
            found = [abs(other - number) for other in range(number + step, -1 if step < 0 else len(counts), step)
                     if counts[other][net]]
            return min(found, default=len(counts))

        for number, group in enumerate(self.pins[1:], start=1):
            for pin in group:
                below, above = counts[number - 1][pin.net], counts[number + 1][pin.net]
                if below == above:
                    below, above = -distance(number, pin.net, -1), -distance(number, pin.net, 1)
                pin.side = -1 if below > above else 1

    def lift(self, pin):
        """Send a downward pin, and its mirror image, upwards instead."""
        for other in self.pins[pin.strip]:
            if (other.x, other.net) in ((pin.x, pin.net), (-pin.x, self.image.get(pin.net, pin.net))):
                other.side = 1

    def passing(self, number):
        """Supplies whose met3 lines cross channel number."""
        found = set()
        for net in set(SUPPLY.values()) & set(self.lines):
            where = [index for index, channel in enumerate(self.channels) if any(pin.net == net for pin in channel.pins)]
            if min(where) <= number <= max(where):
                found.add(net)
        return found

    def floors(self, number):
        """Lowest row for the downward pins of each net, clear of the pins below leaving downwards too."""
        found = {}
        for down in (pin for pin in self.channels[number].pins if pin.side < 0):
            for pin in (pin for pin in self.pins[number] if pin.side < 0 and abs(pin.x - down.x) < COLUMN):
                clearance = pin.high + kit.M1_SPACE + kit.VIA_REACH - FIRST_ROW
                found[down.net] = max(found.get(down.net, 0), -(-clearance // ROW))
        return found

    def stack(self):
        anchor, below = self.pair.feol_top, self.channels[0]
        below.base = self.pair.first_row
        for number, strip in enumerate(self.strips, start=1):
            y = anchor + STRIP_GAP + strip.height
            if below.count:
                top_row = below.base + (below.count - 1) * ROW
                y = max(y, top_row + kit.VIA_REACH + kit.M1_SPACE + RISER_FLOOR)
            strip.y = kit.snap_up(y)
            for pin in self.pins[number]:
                pin.low += strip.y
                pin.high += strip.y
            below = self.channels[number]
            below.base = strip.y + FIRST_ROW
            anchor = strip.y

    def wiring(self):
        """Estimated wiring capacitance in fF of the nets other than the supplies."""
        total = 0.0
        for channel in self.channels:
            for net, (low, high) in channel.spans.items():
                if net not in SUPPLY.values():
                    total += TRACK_FF * len(channel.rows[net]) * (high - low) / 1000
            for pin in channel.pins:
                if pin.net not in SUPPLY.values():
                    low, high = channel.riser(pin)
                    total += RISER_FF * (high - low) / 1000
        for net, xs in self.lines.items():
            if net not in SUPPLY.values():
                levels = [y for channel in self.channels if net in channel.rows for y in channel.levels(net)]
                total += LINE_FF * len(xs) * (max(levels) - min(levels)) / 1000
        return total

    def summary(self):
        return {
            "pair_rows": self.pair.summary(),
            "strips": [[device.name for element in strip.elements if (device := element.device)]
                       for strip in self.strips],
        }

    # drawing
    def draw(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = kit.Canvas(layout, TOP_CELL)

        pair = kit.Canvas(layout, "input_pair")
        self.pair.draw(pair)
        top.place(pair)
        for number, strip in enumerate(self.strips, start=1):
            cell = kit.Canvas(layout, f"strip{number}_{strip.kind}fet")
            strip.draw(cell)
            top.place(cell, 0, strip.y)
            if (box := strip.nwell()) is not None:
                top.box("nwell", box[0], box[1] + strip.y, box[2], box[3] + strip.y)
        kit.wells(top)

        for channel in self.channels:
            self.draw_channel(top, channel)
        self.join_pads(top)
        for net, xs in self.lines.items():
            levels = sorted(y for channel in self.channels if net in channel.rows for y in channel.levels(net))
            for x in xs:
                top.box("met3", x - kit.LINE_WIDTH // 2, levels[0], x + kit.LINE_WIDTH // 2, levels[-1])

                # pads nearer than the met3 spacing are joined at full pad width, to leave no notch
                for low, high in zip(levels, levels[1:]):
                    if high - low < kit.M3_WIDTH + kit.M3_SPACE:
                        top.box("met3", x - kit.M3_WIDTH // 2, low, x + kit.M3_WIDTH // 2, high)
        self.draw_labels(top)
        return layout

    def join_pads(self, top):
        """Fill the narrow track between via pads closer than the met2 spacing, which would leave a notch."""
        shapes = top.cell.shapes(top.layer("met2"))
        boxes = sorted((shape.box for shape in shapes.each()), key=lambda box: box.left)
        for number, first in enumerate(boxes):
            for second in boxes[number + 1:]:
                if second.left - first.right >= kit.M2_SPACE:
                    break
                bottom, top_edge = max(first.bottom, second.bottom), min(first.top, second.top)
                if second.left > first.right and top_edge > bottom:
                    top.box("met2", first.right, bottom, second.left, top_edge)

    def draw_channel(self, top, channel):
        for pin in channel.pins:
            low, high = channel.riser(pin)
            top.box("met1", pin.x - kit.WIRE_WIDTH // 2, low, pin.x + kit.WIRE_WIDTH // 2, high)

        # A pair pin off the strip grid can land beside a strip pin of its own net: one via and a
        # met1 bridge serve both.
        for net in channel.nets():
            y, last = channel.row_y(net), None
            for x in sorted({pin.x for pin in channel.pins if pin.net == net}):
                if last is not None and x - last < COLUMN:
                    top.box("met1", last - kit.PIN_WIDTH // 2, y - kit.VIA_REACH, x + kit.PIN_WIDTH // 2, y + kit.VIA_REACH)
                if last is None or x - last >= kit.VIA + kit.VIA_SPACE:
                    kit.via1(top, x, y)
                    last = x
        for net, (low, high) in channel.spans.items():
            levels = channel.levels(net)
            for y in levels:
                top.box("met2", low, y - kit.TRACK_WIDTH // 2, high, y + kit.TRACK_WIDTH // 2)
                for x in self.lines.get(net, []):
                    kit.via2(top, x, y)
            if len(levels) > 1:
                for x in (-channel.strap, channel.strap):
                    top.box("met1", x - kit.WIRE_WIDTH // 2, min(levels) - kit.VIA_REACH,
                            x + kit.WIRE_WIDTH // 2, max(levels) + kit.VIA_REACH)
                    for y in levels:
                        kit.via1(top, x, y)

    def draw_labels(self, top):
        for net, (x, y) in self.pair.ports().items():
            top.label("met1", net, x, y)
        for net in self.circuit.ports:
            if net in self.pair.ports():
                continue
            if net in self.lines:
                levels = [channel.row_y(net) for channel in self.channels if net in channel.rows]
                top.label("met3", net, self.lines[net][0], (min(levels) + max(levels)) // 2)
                continue
            channel = next((channel for channel in self.channels if net in channel.rows), None)
            if channel is None:
                raise LayoutError(f"the port {net} reaches no device")
            low, high = channel.spans[net]
            top.label("met2", net, (low + high) // 2, channel.row_y(net))


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

CAPACITIES = range(12, 61, 4)


def plan(circuit, capacities=CAPACITIES):
    """The floorplan of least estimated switched wiring, counting area too, over the placements tried."""
    best = None
    for capacity in capacities:
        for grouped, chained in ((True, True), (True, False), (False, True), (False, False)):
            try:
                floorplan = Floorplan(circuit, capacity, grouped, chained)
            except NoRoom:
                continue
            layout = floorplan.draw()
            box = layout.top_cell().dbbox()
            cost = floorplan.wiring() + box.width() * box.height() / AREA_PER_FF
            if best is None or cost < best[0] - 1e-9:
                best = (cost, floorplan)
    if best is None:
        raise LayoutError("no placement left room for the routing")
    return best[1]


def build(netlist_path, gds_path, capacities=CAPACITIES):
    circuit = read(netlist_path)
    floorplan = plan(circuit, capacities)
    layout = floorplan.draw()
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    box = layout.top_cell().dbbox()
    return floorplan, box
