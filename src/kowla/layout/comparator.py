# ----------------------------------------------------------------------------
# comparator.py    Floorplan and routing of the SKY130 comparator
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db

from . import sky130 as kit
from .netlist import LayoutError, read
from .pair import Pair
from .router import Pin, Router, Unroutable
from .rows import Row, SUPPLY

# ----------------------------------------------------------------------------
# Floorplan, top to bottom under the pair
# ----------------------------------------------------------------------------
# Each row: name, kind, strip side (+1 up, -1 down), chains centred on the axis, chains of the
# left half from the axis outwards (the right half holds their images), tracks of routing space
# above the row, and whether it shares its rail with the row above.

TOP_CELL = "comparator"
PLAN = [
    ("latch_n", "n", 1, [["xtail/2"]], [["xlr3", "xln1", "xlr1"], ["xbf1n"]], 0, False),
    ("latch_p", "p", -1, [["xlp1", "xlin1", "xlt/2", "xlin2", "xlp2"]], [["xrst1"], ["xbf1p"]], 7, False),
    ("logic_p", "p", 1, [["xck2p", "xck1p"]], [["xsr2p", "xsr1p", "xout2p"]], 0, True),
    ("logic_n", "n", -1, [["xck2n", "xck1n"]], [["xsr2n", "xsr1n"], ["xout2n"]], 6, False),
    ("cap", "n", -1, [["xcap", "xcrst"]], [], 1, False),
]
PITCH       = 460        # routing grid
MARGIN      = 2          # tracks beside the widest row
QUIET       = ("vdd", "vss")
GUARD       = "vss"
SINGLE_BAND = 460        # reach past the pins without an image for the wiring that joins them
ROUNDS      = 30
PRESSURE    = 0.5
GROWTH      = 1.6
HISTORY     = 0.3
ORDER       = ("dip", "xp", "lp", "lpb", "q", "sa", "outn", "lt", "tail", "clkb", "clki", "ct", "clk",
               "vss", "vdd")


# ----------------------------------------------------------------------------
# Mirror images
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


# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------

class Floorplan:
    def __init__(self, circuit, plan=PLAN, tolerant=False):
        self.circuit, self.tolerant = circuit, tolerant
        for device in circuit.devices.values():
            if device.body != SUPPLY[device.kind]:
                raise LayoutError(f"{device.name} has its body on {device.body}; the layout ties every "
                                  f"{device.kind}fet body to {SUPPLY[device.kind]}")
        self.bound, self.image = mirror(circuit)
        self.pair = Pair(circuit)
        placed = {"xin1", "xin2", *(dummy.name for dummy in self.pair.dummies)}
        self.rows = []
        for name, kind, side, centre, sides, tracks, shared in plan:
            row = Row(kind, centre, sides, circuit.devices, self.image, self.bound, name)
            row.side, row.tracks, row.shared = side, tracks, shared
            names = {gate.device.name for chain in row.chains for gate in chain.gates}
            if names & placed:
                raise LayoutError(f"row {name} places {', '.join(sorted(names & placed))} again")
            placed |= names
            self.rows.append(row)
        missing = set(circuit.devices) - placed
        if missing:
            raise LayoutError(f"the floorplan places no {', '.join(sorted(missing))}")
        self.stack()

    def stack(self):
        """Row positions from the pair downwards."""
        bottom = -self.pair.top
        previous = None
        for row in self.rows:
            if row.shared and previous is not None:
                rail = previous.at(previous.rail_y())
                row.y = rail - row.side * row.rail_y()
            else:
                row.y = 0
                top = row.extent()[1]
                row.y = bottom - row.tracks * PITCH - top
            bottom = row.extent()[0]
            previous = row
        self.bottom = bottom
        self.half_width = max([self.pair.half_width] + [row.rail_span()[1] + kit.NWELL_PDIFF for row in self.rows])

    def summary(self):
        return {"pair_rows": self.pair.summary(),
                "rows": [[gate.device.name for chain in row.chains for gate in chain.gates] for row in self.rows]}

    # ------------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------------

    def grid(self):
        reach = self.half_width + MARGIN * PITCH
        xs = {0}
        x = PITCH
        while x <= reach:
            xs |= {x, -x}
            x += PITCH
        ys = set()
        y = -self.pair.top
        while y >= self.bottom - MARGIN * PITCH:
            ys.add(y)
            y -= PITCH
        for row in self.rows:
            for net, x, places, _ in row.pins():
                xs |= {x, -x}
                ys |= set(places)
            ys.add(row.at(row.rail_y()))
        for net, x, y in self.pair.exits():
            xs |= {x, -x}
            ys.add(y)
        for x, y in self.pair.ring_ties():
            xs |= {x, -x}
            ys.add(y)
        y = self.pair.exit_bottom + PITCH
        while y <= self.pair.top + PITCH:
            ys.add(y)
            y += PITCH
        return sorted(xs), sorted(ys)

    def route(self):
        xs, ys = self.grid()
        central = {net for net in self.image if self.image[net] == net} | \
            {net for device in self.circuit.devices.values() for net in device.nets() if net not in self.image}
        twins = {net for net, image in self.image.items() if image != net}
        router = Router(xs, ys, quiet=QUIET, central=central, twins=twins)
        self.router = router

        # fixed metal: the pair's wiring and every device pin pad
        for layer, net, box in self.pair.metal.boxes:
            router.add(int(layer[-1]), box, net)
        pins = {}
        half_x, half_y = kit.PIN_WIDTH // 2, (kit.MCON + 2 * kit.M1_MCON_END) // 2
        for row in self.rows:
            for net, x, places, device in row.pins():
                label = device.name if device else f"{row.name} strip at {x}"
                nodes = []
                for y in places:
                    box = (x - half_x, y - half_y, x + half_x, y + half_y)
                    if device:
                        router.add(1, box, net)
                        nodes.append((router.node(1, x, y), None))
                    else:
                        router.reserve(1, box, net)
                        node = router.node(1, x, y)
                        nodes.append((node, (("m", 1, node[1], node[2]),)))
                pins.setdefault(net, []).append(Pin(net, nodes, label))
            rail_y = row.at(row.rail_y())
            j = router.row[rail_y]
            nodes = [((1, router.column[x], j), (("m", 1, router.column[x], j),)) for x in row.rail_points(xs)]
            pins.setdefault(row.supply, []).append(Pin(row.supply, nodes, f"{row.name} rail"))
        for net, x, y in self.pair.exits():
            pins.setdefault(net, []).append(Pin(net, [(router.node(3, x, y), None)], f"pair exit {net}"))
        for x, y in self.pair.ring_ties():
            pins.setdefault(self.pair.vss, []).append(Pin(self.pair.vss, [(router.node(1, x, y), None)], "ring"))
        self.pins = pins

        # Negotiated routing: every net is routed, overlaps allowed at a price that grows, and the
        # nets in conflict are torn up and routed again until none is left.
        groups, done = [], set()
        for net in list(ORDER) + sorted(pins):
            if net in done or net not in pins:
                continue
            partner = self.image.get(net, net)
            done |= {net, partner}
            groups.append((net, partner))
        self.failures = []
        router.pressure = PRESSURE
        pending = groups
        self.guards = {}
        supplies = {group for group in groups if group[0] == GUARD}
        for _ in range(ROUNDS):
            if any(net in self.guards or partner in self.guards for net, partner in pending):
                pending = [group for group in pending if group not in supplies] + sorted(supplies)
            for net, partner in pending:
                for this in {net, partner}:
                    router.rip(this)
                    if this in self.guards:
                        router.rip(self.guards.pop(this)[0])
                try:
                    self.route_net(router, net, partner, pins)
                except Unroutable as error:
                    self.failures.append(str(error))
            clashes = {net: router.conflicts(net) + (router.conflicts(self.guards[net][0]) if net in self.guards else [])
                       for group in groups for net in set(group)}
            pending = [group for group in groups if any(clashes[net] for net in set(group))]
            if not pending or self.failures:
                break
            for found in clashes.values():
                router.blame(found, HISTORY)
            router.pressure *= GROWTH
        if pending:
            self.failures.append("nets still in conflict: " + ", ".join(net for group in pending for net in set(group)))
        if self.failures and not self.tolerant:
            raise Unroutable("; ".join(self.failures))

    def route_net(self, router, net, partner, pins):
        own = pins[net] + [pin for owner, rows in self.guards.values() for pin in rows if pin.net == net]
        xs = [router.xs[node[1]] for pin in own for node, _ in pin.nodes]
        if len(own) < 2 and len(pins.get(partner, [])) < 2:
            return
        if partner != net:
            if max(xs) < 0:
                router.route(net, own, partner)
                return
            if min(xs) > 0:
                router.route(partner, pins[partner], net)
                return
            # cross-coupled: each side's pins mirrored, then guarded bridges across the axis
            left = [pin for pin in own if max(router.xs[node[1]] for node, _ in pin.nodes) < 0]
            right = [pin for pin in own if pin not in left]
            router.route(net, left, partner)
            router.route(net, right, partner)
            parts = self.components(router, net)
            if len(parts) > 2:
                raise Unroutable(f"{net} falls into {len(parts)} parts")
            if len(parts) == 2:
                ordered = sorted(parts, key=lambda part: min(router.xs[node[1]] for node in part))
                owner, rows = router.guarded(net, partner, ordered[0], ordered[1], GUARD, ceiling=self.pair.exit_bottom)
                self.guards[net] = (owner, [Pin(GUARD, [(node, None) for node in row], f"guard of {net}") for row in rows])
            return
        # A net of its own image: the pins that come in mirror pairs are routed on the left and
        # drawn on both sides, and the others join that tree without an image.
        paired, single = self.split(router, own)
        if len(paired) < 2:
            router.route(net, own)
            return
        left = [pin for pin in paired if min(router.xs[node[1]] for node, _ in pin.nodes) <= 0]
        router.route(net, left, net, bound=0, axis=True)
        if single:
            # Pins without an image join the tree close to the axis, so that their wiring stays
            # about as far from each half of a mirrored net as from the other.
            tree = self.components(router, net)
            reach = max(abs(router.xs[node[1]]) for pin in single for node, _ in pin.nodes) + SINGLE_BAND
            joined = [Pin(net, [(node, None) for node in part], f"{net} tree") for part in tree]
            before = len(router.paths.get(net, []))
            try:
                router.route(net, joined + single, bound=(-reach, reach))
            except Unroutable:
                router.route(net, joined + single)
            router.shadow(net, router.paths[net][before:])

    def split(self, router, pins):
        """Pins whose mirror image is a pin of the same net, and the rest."""
        def places(pin):
            return {(router.xs[node[1]], router.ys[node[2]]) for node, _ in pin.nodes}
        everywhere = set().union(*(places(pin) for pin in pins))
        paired = [pin for pin in pins if all((-x, y) in everywhere for x, y in places(pin))]
        return paired, [pin for pin in pins if pin not in paired]

    def components(self, router, net):
        """Node sets of the separate parts of a routed net."""
        nodes, links = set(), []
        for path in router.paths.get(net, []):
            nodes |= set(path)
            links += list(zip(path, path[1:]))
        for node, _ in router.pads.get(net, []):
            nodes.add(node)
        for pin in self.pins.get(net, []):
            nodes |= {node for node, pad in pin.nodes if pad is None}
        parent = {node: node for node in nodes}

        def find(node):
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        for a, b in links:
            parent[find(a)] = find(b)
        groups = {}
        for node in nodes:
            groups.setdefault(find(node), set()).add(node)
        return sorted(groups.values(), key=len, reverse=True)

    # ------------------------------------------------------------------------
    # Drawing
    # ------------------------------------------------------------------------

    def draw(self):
        layout = db.Layout()
        layout.dbu = 0.001
        top = kit.Canvas(layout, TOP_CELL)

        pair = kit.Canvas(layout, "input_pair")
        self.pair.draw(pair)
        top.place(pair)
        for row in self.rows:
            row.draw(top)
        kit.implants(top)
        kit.merge_gaps(top, "npc", kit.NPC_SPACE)
        kit.wells(top)

        self.route()
        self.router.draw(top)
        self.draw_labels(top)
        return layout

    def draw_labels(self, top):
        for net, (metal, x, y) in self.pair.ports().items():
            top.label(metal, net, x, y)
        for net in self.circuit.ports:
            if net in self.pair.ports():
                continue
            spot = self.label_spot(net)
            if spot is None:
                raise LayoutError(f"the port {net} reaches no metal")
            top.label(*spot)

    def label_spot(self, net):
        for layer in (1, 2, 3):
            boxes = self.router.shapes.get((layer, net), [])
            if boxes:
                box = max(boxes, key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
                return f"met{layer}", net, (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        return None


# ----------------------------------------------------------------------------
# Build
# ----------------------------------------------------------------------------

def build(netlist_path, gds_path):
    circuit = read(netlist_path)
    floorplan = Floorplan(circuit)
    layout = floorplan.draw()
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds_path))
    box = layout.top_cell().dbbox()
    return floorplan, box
