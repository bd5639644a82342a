# ----------------------------------------------------------------------------
# pair.py    Common-centroid input pair in its guard ring
# ----------------------------------------------------------------------------

from collections import defaultdict

import klayout.db as db

from . import sky130 as kit
from .netlist import LayoutError

# ----------------------------------------------------------------------------
# Pair constants in nm
# ----------------------------------------------------------------------------

SUPPLY      = {"n": "vss", "p": "vdd"}
RING_CLEAR  = kit.DIFF_SPACE
RING_WIDTH  = kit.LICON + 2 * kit.DIFF_LICON
RING_INSET  = kit.PCON_RISE      # poly contact centre to the ring's inner edge
TRACK       = 700                # drain tracks above and below the tail track
GATE_RISE   = 460                # gate contact line to the input wire beyond it
EXIT_DROP   = 150                # exit lines below the ring


class Metal:
    """Boxes and cuts of a block, each box with its net, so the router can avoid them."""

    def __init__(self):
        self.boxes = []
        self.cuts = []

    def box(self, layer, net, left, bottom, right, top):
        self.boxes.append((layer, net, (min(left, right), min(bottom, top), max(left, right), max(bottom, top))))

    def wire(self, layer, net, x1, y1, x2, y2):
        """A straight wire of minimum width between two points, square ended."""
        half = kit.M3_MIN // 2 if layer == "met3" else kit.M1_WIDTH // 2
        self.box(layer, net, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def mcon(self, net, x, y):
        self.cuts.append(("mcon", x, y, kit.MCON))
        half = (kit.MCON + 2 * kit.M1_MCON_END) // 2
        self.box("met1", net, x - half, y - half, x + half, y + half)

    def via1(self, net, x, y):
        self.cuts.append(("via", x, y, kit.VIA))
        half = kit.VIA // 2 + kit.M1_VIA_END
        self.box("met1", net, x - half, y - half, x + half, y + half)
        self.box("met2", net, x - half, y - half, x + half, y + half)

    def via2(self, net, x, y):
        self.cuts.append(("via2", x, y, kit.VIA2))
        half = kit.VIA2 // 2 + kit.M2_VIA2_END
        self.box("met2", net, x - half, y - half, x + half, y + half)
        half = kit.M3_WIDTH // 2
        self.box("met3", net, x - half, y - half, x + half, y + half)

    def draw(self, canvas):
        regions = defaultdict(db.Region)
        for layer, net, box in self.boxes:
            regions[(layer, net)].insert(db.Box(*box))
        for (layer, _), region in sorted(regions.items()):
            canvas.fill(layer, region.merged())
        for name, x, y, size in self.cuts:
            canvas.centred(name, x, y, size, size)


class Pair:
    """Two common-centroid rows, ABBA over BAAB, with end dummies, in a guard ring.

    The drains run on two tracks either side of the tail track, and the two rows are images of
    each other under a half turn, which swaps the devices. The drains and the tail leave
    downwards on met3 lines that are images of each other about the cell's axis.
    """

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
        self.metal = Metal()
        self.contacts = defaultdict(list)
        self.runs = defaultdict(list)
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

    # ------------------------------------------------------------------------
    # Geometry shared by both rows, which differ only in A and B
    # ------------------------------------------------------------------------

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

        # a met3 riser's via2 pad at its contact clears the via1 pad on the track below
        stacked = kit.VIA_REACH + kit.M2_SPACE + kit.VIA2 // 2 + kit.M2_VIA2_END - kit.DIFF_LICON - kit.LICON // 2
        self.inner = TRACK + kit.snap_up(max(kit.VIA_REACH + kit.M1_SPACE + 4 * kit.GRID, stacked), 10)
        self.contact = self.inner + self.finger + kit.PCON_RISE
        self.tracks = {"A": TRACK, "tail": 0, "B": -TRACK}
        self.edge = self.strips[-1][0] + kit.STRIP_HALF
        self.ring = self.edge + RING_CLEAR, self.contact + RING_INSET
        self.top = self.ring[1] + RING_WIDTH + GATE_RISE
        self.half_width = self.ring[0] + RING_WIDTH
        self.gate_wire = self.contact + GATE_RISE
        self.far_wire = self.gate_wire + GATE_RISE

        # exits: the tail at the centre and the drains over the tail strips that bound the centre
        # units; the inputs drop over the tail strips next to the dummies
        tails = sorted(position for position, role in self.strips if role == "tail" and position > 0)
        self.exit = tails[0]
        outer = [position for position in tails if position > self.exit]
        if not outer:
            raise LayoutError("the pair has no room for its input lines beside the exits")
        self.drop = outer[-2] if len(outer) > 1 else outer[-1]
        self.exit_bottom = -self.ring[1] - RING_WIDTH - EXIT_DROP

    def summary(self):
        return ["".join(row) for row in self.rows]

    def exits(self):
        """Net, x and y of each met3 line end below the pair."""
        drain_a, drain_b = self.nets["A"][1], self.nets["B"][1]
        return [(drain_a, -self.exit, self.exit_bottom), (self.tail, 0, self.exit_bottom),
                (drain_b, self.exit, self.exit_bottom)]

    def ports(self):
        """Label spots of the inputs, on their met3 drops."""
        return {self.nets["A"][0]: ("met3", -self.drop, 0), self.nets["B"][0]: ("met3", self.drop, 0)}

    def ring_ties(self):
        """Points on the ring's left and right sides where vss may land on met1."""
        x = self.ring[0] + RING_WIDTH // 2
        return [(-x, 0), (x, 0)]

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self, canvas):
        for number, tokens in enumerate(self.rows):
            self.draw_row(canvas, tokens, 1 if number == 0 else -1)
        self.draw_ring(canvas)
        self.draw_tracks()
        self.draw_inputs()
        kit.implants(canvas)
        self.metal.draw(canvas)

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

        # Contact strips. The drains drop to the centre channel. Where both rows hold a drain that
        # crosses the channel, one riser runs on met1 and the one above it on met3, chosen by the
        # side of the axis so that the half turn maps each onto its own kind.
        for (position, role), (low, high) in zip(self.strips, self.strip_spans(tokens, side)):
            centres = kit.contact_column(canvas, position, low, high, from_top=side < 0, count=1)
            pad = centres[0]
            if role == "tail":
                self.metal.mcon(self.tail, position, pad)
                self.metal.wire("met1", self.tail, position, pad, position, 0)
                if side > 0:
                    self.metal.via1(self.tail, position, 0)
                continue
            net, track = self.nets[tokens[role]][1], self.tracks[tokens[role]]
            self.metal.mcon(net, position, pad)
            if side * track < 0 and (side > 0) == (position > 0):
                self.metal.via1(net, position, pad)
                self.metal.via2(net, position, pad)
                self.metal.wire("met3", net, position, pad, position, track)
                self.metal.via2(net, position, track)
            else:
                self.metal.wire("met1", net, position, pad, position, track)
                self.metal.via1(net, position, track)

        # gates, joined by a poly bar over each run of units of one device
        contact = side * self.contact
        units = defaultdict(list)
        for centre, length, index in self.gates:
            left = kit.snap(centre - length / 2)
            far_end = low - kit.ENDCAP if side > 0 else high + kit.ENDCAP
            canvas.box("poly", left, min(far_end, contact), left + length, max(far_end, contact))
            units[index].append((centre, left, length))
        runs = []
        for index in sorted(units):
            token = tokens[index]
            if token == "D":
                centre, left, length = units[index][0]
                self.draw_dummy_gate(canvas, centre, left, length, contact, side)
            elif runs and runs[-1][0] == token and runs[-1][2] == index - 1:
                runs[-1][1].extend(units[index])
                runs[-1][2] = index
            else:
                runs.append([token, list(units[index]), index])

        # every gate contacted, and a run of one device's gates joined by li1 rather than poly
        for token, gates, _ in runs:
            for centre, left, length in gates:
                kit.poly_pad(canvas, centre, contact, left, length)
                canvas.centred("licon", centre, contact, kit.LICON, kit.LICON)
                canvas.centred("npc", centre, contact, kit.LICON + 2 * kit.NPC_LICON, kit.LICON + 2 * kit.NPC_LICON)
            reach = kit.LICON // 2 + kit.LI_END
            canvas.box("li1", gates[0][0] - reach, contact - kit.LI_WIDTH // 2, gates[-1][0] + reach,
                       contact + kit.LI_WIDTH // 2)
            middle = len(gates) // 2
            self.contacts[(side, token)].append(kit.snap((gates[middle - 1][0] + gates[middle][0]) / 2))
            self.runs[(side, token)].append([centre for centre, _, _ in gates])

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

        for x, y in self.ring_ties():
            self.metal.mcon(self.vss, x, y)

    def draw_tracks(self):
        drain_a, drain_b = self.nets["A"][1], self.nets["B"][1]
        risers = [position for position, role in self.strips if role != "tail"]
        reach = max(max(abs(x) for x in risers) + kit.VIA2_PAD // 2, self.exit)
        for net, y in ((drain_a, self.tracks["A"]), (drain_b, self.tracks["B"])):
            self.metal.wire("met2", net, -reach, y, reach, y)

        tails = [position for position, role in self.strips if role == "tail"]
        self.metal.wire("met2", self.tail, min(tails), 0, max(tails), 0)

        # Exits cross the channel and the bottom row. The exit of B reaches up to the A track too,
        # so both drain exits cross the same tracks.
        self.metal.via2(drain_a, -self.exit, self.tracks["A"])
        self.metal.via2(drain_b, self.exit, self.tracks["B"])
        self.metal.via2(self.tail, 0, 0)
        for net, x, start in ((drain_a, -self.exit, self.tracks["A"]), (self.tail, 0, 0),
                              (drain_b, self.exit, self.tracks["A"])):
            self.metal.wire("met3", net, x, start, x, self.exit_bottom)

    def draw_inputs(self):
        """Each input joins its contacts on one edge with met1 beyond the contact line and drops to
        the other edge on met3 over a tail strip. There it runs on met2 beyond the other input's
        wire, clear of that input's contacts, and steps down to its own. The other input is the
        image under a half turn."""
        gate_a, gate_b = self.nets["A"][0], self.nets["B"][0]
        for net, sign, token in ((gate_a, 1, "A"), (gate_b, -1, "B")):
            y_contact, y_near, y_far = sign * self.contact, sign * self.gate_wire, -sign * self.far_wire
            x = -sign * self.drop
            near = self.contacts[(sign, token)]
            far = [min(run, key=lambda centre: abs(centre - x)) for run in self.runs[(-sign, token)]]

            for spot in near:
                self.metal.mcon(net, spot, y_contact)
                self.metal.wire("met1", net, spot, y_contact, spot, y_near)
            self.metal.wire("met1", net, min(near + [x]), y_near, max(near + [x]), y_near)
            self.metal.via1(net, x, y_near)
            self.metal.via2(net, x, y_near)
            self.metal.wire("met3", net, x, y_near, x, y_far)
            self.metal.via2(net, x, y_far)
            # The far wire crosses the drain exit on its own side, so it runs on past the other
            # exit too, to load both drains alike.
            beyond = sign * (self.exit + kit.M3_MIN // 2 + kit.M2_SPACE + kit.M2_WIDTH // 2)
            self.metal.wire("met2", net, min(far + [x, beyond]), y_far, max(far + [x, beyond]), y_far)
            for spot in far:
                self.metal.mcon(net, spot, -y_contact)
                self.metal.via1(net, spot, -y_contact)
                self.metal.wire("met2", net, spot, -y_contact, spot, y_far)
