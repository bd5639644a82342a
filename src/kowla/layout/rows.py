# ----------------------------------------------------------------------------
# rows.py    Rows of transistors sharing diffusion, with a tap rail
# ----------------------------------------------------------------------------

from dataclasses import dataclass, field, replace

import klayout.db as db

from . import sky130 as kit

# ----------------------------------------------------------------------------
# Row constants in nm
# ----------------------------------------------------------------------------

SUPPLY      = {"n": "vss", "p": "vdd"}
TAP_KIND    = {"n": "p", "p": "n"}
GATE_GAP    = 2 * kit.GATE_LICON + kit.LICON                      # gate to gate across a shared strip
GATE_PITCH  = kit.LICON + 2 * kit.POLY_LICON + kit.POLY_SPACE     # gate contacts side by side in one line
STEP_GAP    = kit.snap_up(kit.DIFF_OVERHANG + kit.POLY_DIFF)      # across a strip where the width steps
CHAIN_GAP   = kit.DIFF_SPACE
RAIL_GAP    = kit.DIFF_SPACE
RAIL_WIDTH  = kit.LICON + 2 * kit.DIFF_LICON
GATE_MARGIN = 80         # diffusion licons kept off the gate side, clear of the gate contact pads
GATE_PAD    = 350        # li1 pad on a poly contact, upright
CONTACT_END = kit.PCON_RISE + GATE_PAD // 2     # gate edge to the far end of a gate contact pad
RAIL_REACH  = 500
FINGER_MIN  = 420        # difftap.2


@dataclass
class Gate:
    device: object
    left:   int = 0


@dataclass
class Chain:
    """One diffusion: strips and gates alternating, each strip with its net."""
    nets:  list
    gates: list
    xs:    list = field(default_factory=list)

    def width_at(self, index):
        """Diffusion height under strip index: the shorter of its neighbouring gates."""
        near = [gate.device.finger for gate in self.gates[max(0, index - 1):index + 1]]
        return min(near)


def terminals(device, flipped):
    ends = (device.drain, device.source) if flipped else (device.source, device.drain)
    return [ends[index % 2] for index in range(device.nf + 1)]


def build_chains(devices):
    """Split devices, in order, into diffusions, each device turned to share the most strips."""
    best = {False: (0, []), True: (0, [])}
    for number, device in enumerate(devices):
        found = {}
        for flipped in (False, True):
            first = terminals(device, flipped)[0]
            options = []
            for last, (shares, turns) in best.items():
                shared = number > 0 and terminals(devices[number - 1], last)[-1] == first
                options.append((shares + shared, -sum(turns) - flipped, turns + [flipped]))
            shares, _, turns = max(options)
            found[flipped] = (shares, turns)
        best = found
    _, turns = max(best.values(), key=lambda value: (value[0], -sum(value[1])))

    chains = []
    for device, flipped in zip(devices, turns):
        strips = terminals(device, flipped)
        if chains and chains[-1].nets[-1] == strips[0]:
            chains[-1].nets.extend(strips[1:])
        else:
            chains.append(Chain(list(strips), []))
        chains[-1].gates.extend(Gate(device) for _ in range(device.nf))
    return chains


class Row:
    """Transistors of one kind in a row; the gates are contacted on one side and the strips
    reach the other, where a tap rail runs along the row."""

    def __init__(self, kind, centre, sides, devices, image, bound, name):
        self.kind, self.name = kind, name
        self.supply = SUPPLY[kind]
        self.chains = []
        self.devices, self.image, self.bound = devices, image, bound
        self.place(centre, sides)
        self.height = max(gate.device.finger for chain in self.chains for gate in chain.gates)
        self.y, self.side = 0, 1

    def device(self, name):
        """A device of the netlist. A name ending in /2 asks for it drawn with twice its fingers,
        and one ending in :2 for one of two halves, drawn apart; either only where the fingers stay
        wide enough and on the grid."""
        if "/" in name or ":" in name:
            base, mark, parts = name.replace(":", "|:").replace("/", "|/").partition("|")[0], \
                (":" if ":" in name else "/"), int(name.split(":" if ":" in name else "/")[1])
            device = self.devices[base]
            finger = device.width / (device.nf * parts)
            if finger < FINGER_MIN or finger % kit.GRID:
                return device
            if mark == "/":
                return replace(device, nf=device.nf * parts)
            return replace(device, width=device.width // parts)
        return self.devices[name]

    def spec(self, device):
        """The name that draws device again, with its fold or split."""
        original = self.devices[device.name]
        if device.nf != original.nf:
            return f"{device.name}/{device.nf // original.nf}"
        if device.width != original.width:
            return f"{device.name}:{original.width // device.width}"
        return device.name

    def chains_of(self, names):
        return build_chains([self.device(name) for name in names])

    # ------------------------------------------------------------------------
    # Placement along x
    # ------------------------------------------------------------------------

    def layout_chain(self, chain, start):
        """Strip centres from start rightwards, returning the right edge of the diffusion."""
        xs, offset = [start], kit.LICON // 2 + kit.GATE_LICON
        for index, gate in enumerate(chain.gates):
            gate.left = xs[-1] + offset
            right = gate.left + gate.device.length
            if index + 1 < len(chain.gates):
                following = chain.gates[index + 1]
                gap = GATE_GAP
                if following.device.name != gate.device.name:
                    gap = max(gap, GATE_PITCH - (gate.device.length + following.device.length) // 2)
                if following.device.finger != gate.device.finger:
                    gap = max(gap, STEP_GAP)
                gap = kit.snap_up(gap, 2 * kit.GRID)
                xs.append(right + gap // 2)
                offset = gap - gap // 2
            else:
                xs.append(right + kit.GATE_LICON + kit.LICON // 2)
        chain.xs = xs
        return xs[-1] + kit.STRIP_HALF

    def place(self, centre, sides):
        # centre chains side by side, the middle strip or gate of the group on the axis
        centre_chains = [chain for names in centre for chain in self.chains_of(names)]
        x = 0
        for chain in centre_chains:
            x = self.layout_chain(chain, x + kit.STRIP_HALF) + CHAIN_GAP
        if centre_chains:
            first, last = centre_chains[0].xs[0], centre_chains[-1].xs[-1]
            shift = kit.snap((first + last) / 2)
            for chain in centre_chains:
                move(chain, -shift)
            self.chains.extend(centre_chains)
            x = max(value for chain in centre_chains for value in chain.xs) + kit.STRIP_HALF + CHAIN_GAP
        else:
            x = CHAIN_GAP // 2

        # Side pairs from the axis outwards: a list is drawn on the left and its image on the
        # right; a pair of lists gives each side its own devices.
        for item in sides:
            if isinstance(item, tuple):
                left = [chain for chain in self.chains_of(item[0])]
                right = [chain for chain in self.chains_of(item[1])]
            else:
                left = self.chains_of(item)
                right = None
            end = x
            for chain in left:
                end = self.layout_chain(chain, end + kit.STRIP_HALF) + CHAIN_GAP
            if right is None:
                right = [Chain([self.image.get(net, net) for net in chain.nets],
                               [Gate(self.device(self.spec(gate.device).replace(gate.device.name,
                                                                                  self.bound[gate.device.name])), gate.left)
                                for gate in chain.gates],
                               list(chain.xs)) for chain in left]
                other = end
            else:
                other = x
                for chain in right:
                    other = self.layout_chain(chain, other + kit.STRIP_HALF) + CHAIN_GAP
            for chain in left:
                flip(chain)
            self.chains.extend(left + right)
            x = max(end, other)
        self.half_width = max(max(abs(value) for value in chain.xs) for chain in self.chains) + kit.STRIP_HALF

    # ------------------------------------------------------------------------
    # Coordinates: gate edge of the diffusion at self.y, strips towards self.side
    # ------------------------------------------------------------------------

    def at(self, local):
        return self.y + self.side * local

    def box(self, canvas, layer, left, low, right, high):
        a, b = self.at(low), self.at(high)
        canvas.box(layer, left, min(a, b), right, max(a, b))

    def extent(self):
        """Lowest and highest y of the row's shapes."""
        gate_end = -CONTACT_END - kit.NPC_LICON
        rail_end = self.rail_y() + RAIL_WIDTH // 2 + kit.IMPLANT
        if self.kind == "p":
            rail_end += kit.NWELL_PDIFF
        ends = sorted((self.at(gate_end), self.at(rail_end)))
        return ends[0], ends[1]

    def rail_y(self):
        """Local y of the rail's centre line."""
        return self.height + RAIL_GAP + RAIL_WIDTH // 2

    def rail_span(self):
        """The rail reaches past the row's ends, where the supply can land clear of the signal pins."""
        return -self.half_width - RAIL_REACH, self.half_width + RAIL_REACH

    # ------------------------------------------------------------------------
    # Pins
    # ------------------------------------------------------------------------

    def strip_pins(self, chain, index):
        """y of the two places where a strip's mcon may land: at its strip side end and at its gate side end."""
        return self.at(chain.width_at(index) - kit.MCON_DROP), self.at(kit.MCON_DROP)

    def gate_pin(self):
        return self.at(-kit.PCON_RISE)

    def pins(self):
        """(net, x, [y], device or None) of every signal strip and every gate contact; a strip may be
        joined at either of its ends."""
        found = []
        for chain in self.chains:
            for index, net in enumerate(chain.nets):
                if net != self.supply:
                    found.append((net, chain.xs[index], self.strip_pins(chain, index), None))
            for device, x in self.gate_contacts(chain):
                found.append((device.gate, x, (self.gate_pin(),), device))
        return found

    def gate_contacts(self, chain):
        """One contact per device, over its middle gate or between its two middle gates."""
        runs = []
        for gate in chain.gates:
            if runs and runs[-1][0] is gate.device:
                runs[-1][1].append(gate)
            else:
                runs.append((gate.device, [gate]))
        found = []
        for device, gates in runs:
            middle = len(gates) // 2
            if len(gates) % 2:
                x = gates[middle].left + device.length // 2
            else:
                x = kit.snap((gates[middle - 1].left + gates[middle].left + device.length) / 2)
            found.append((device, x))
        return found

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self, canvas):
        for chain in self.chains:
            self.draw_chain(canvas, chain)
        self.draw_rail(canvas)
        if self.kind == "p":
            left, right = self.rail_span()
            left, right = left - kit.NWELL_PDIFF, right + kit.NWELL_PDIFF
            self.box(canvas, "nwell", left, -kit.NWELL_PDIFF, right, self.rail_y() + RAIL_WIDTH // 2 + kit.NWELL_PDIFF)

    def draw_chain(self, canvas, chain):
        heights = [gate.device.finger for gate in chain.gates]
        region = db.Region()
        for index, x in enumerate(chain.xs):
            left = chain.gates[index - 1].left + chain.gates[index - 1].device.length if index else x - kit.STRIP_HALF
            right = chain.gates[index].left if index < len(chain.gates) else x + kit.STRIP_HALF
            near = heights[max(0, index - 1):index + 1]
            region.insert(self.local_box(left, 0, right, min(near)))
            if len(near) == 2 and near[0] > near[1]:
                region.insert(self.local_box(left, 0, left + kit.DIFF_OVERHANG, near[0]))
            elif len(near) == 2 and near[1] > near[0]:
                region.insert(self.local_box(right - kit.DIFF_OVERHANG, 0, right, near[1]))
        for gate in chain.gates:
            region.insert(self.local_box(gate.left, 0, gate.left + gate.device.length, gate.device.finger))
        for polygon in region.merged().each():
            canvas.fill("diff", db.Region(polygon))
            implant = "nsdm" if self.kind == "n" else "psdm"
            canvas.fill(implant, db.Region(polygon).sized(kit.IMPLANT))

        # contact strips; supply strips run on to the rail in li1
        for index, (x, net) in enumerate(zip(chain.xs, chain.nets)):
            height = chain.width_at(index)
            low, high = sorted((self.at(GATE_MARGIN), self.at(height)))
            centres = kit.contact_column(canvas, x, low, high, from_top=self.side > 0)
            if net == self.supply:
                self.box(canvas, "li1", x - kit.LI_WIDTH // 2, height - kit.DIFF_LICON, x + kit.LI_WIDTH // 2,
                         self.rail_y())
            else:
                self.box(canvas, "li1", x - kit.LI_WIDTH // 2, kit.MCON_DROP - kit.MCON // 2, x + kit.LI_WIDTH // 2,
                         height - kit.DIFF_LICON)

        # gates, a poly bar over the fingers of one device, and one contact per device
        contact = -kit.PCON_RISE
        for gate in chain.gates:
            self.box(canvas, "poly", gate.left, contact, gate.left + gate.device.length,
                     gate.device.finger + kit.ENDCAP)
        for device, x in self.gate_contacts(chain):
            gates = [gate for gate in chain.gates if gate.device is device]
            half = kit.LICON // 2 + kit.POLY_LICON
            left = min(gates[0].left, x - half)
            right = max(gates[-1].left + device.length, x + half)
            reach = kit.LICON // 2 + kit.POLY_LICON_END
            self.box(canvas, "poly", left, contact - reach, right, contact + reach)
            y = self.at(contact)
            canvas.centred("licon", x, y, kit.LICON, kit.LICON)
            canvas.centred("npc", x, y, kit.LICON + 2 * kit.NPC_LICON, kit.LICON + 2 * kit.NPC_LICON)
            canvas.centred("li1", x, y, kit.LI_WIDTH, GATE_PAD)
            kit.mcon(canvas, x, y)

    def local_box(self, left, low, right, high):
        a, b = self.at(low), self.at(high)
        return db.Box(left, min(a, b), right, max(a, b))

    def draw_rail(self, canvas):
        y = self.at(self.rail_y())
        left, right = self.rail_span()
        kit.horizontal_tap(canvas, TAP_KIND[self.kind], left, y, right)

    def rail_points(self, xs):
        """x positions along the rail where an mcon may land."""
        left, right = self.rail_span()
        reach = kit.MCON // 2 + kit.LI_END
        return [x for x in xs if left + reach <= x <= right - reach]


def move(chain, offset):
    chain.xs = [value + offset for value in chain.xs]
    for gate in chain.gates:
        gate.left += offset


def flip(chain):
    """Mirror a chain about the axis, keeping its lists in left to right order."""
    chain.xs = [-value for value in reversed(chain.xs)]
    chain.nets.reverse()
    chain.gates.reverse()
    for gate in chain.gates:
        gate.left = -gate.left - gate.device.length
