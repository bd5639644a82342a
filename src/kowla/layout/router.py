# ----------------------------------------------------------------------------
# router.py    Negotiated grid router on met1, met2 and met3
# ----------------------------------------------------------------------------

from bisect import bisect_left, bisect_right
from collections import defaultdict

import klayout.db as db
import numpy as np
from scipy.sparse import csr_matrix
from scipy.sparse.csgraph import dijkstra

from . import sky130 as kit
from .netlist import LayoutError

# ----------------------------------------------------------------------------
# Layers, widths, spacings and via pads in nm
# ----------------------------------------------------------------------------

METALS  = {1: "met1", 2: "met2", 3: "met3"}
WIDTH   = {1: kit.M1_WIDTH, 2: kit.M2_WIDTH, 3: kit.M3_MIN}
SPACE   = {1: kit.M1_SPACE, 2: kit.M2_SPACE, 3: kit.M3_SPACE}
CUTS    = {1: ("via", kit.VIA), 2: ("via2", kit.VIA2)}
CUT_GAP = {1: kit.VIA_SPACE, 2: 200}

# Pads as width and height: the larger enclosure of each rule goes on the top and bottom, so
# that pads stay narrow across the dense columns of a row.
PADS = {
    ("p", 1, 1): (kit.VIA + 2 * kit.M2_VIA, kit.VIA + 2 * kit.M1_VIA_END),           # via1 on met1
    ("p", 1, 2): (kit.VIA + 2 * kit.M2_VIA, kit.VIA + 2 * kit.M2_VIA_END),           # via1 on met2
    ("p", 2, 2): (kit.VIA2 + 2 * kit.M2_VIA2, kit.VIA2 + 2 * kit.M2_VIA2_END),       # via2 on met2
    ("p", 2, 3): (kit.M3_WIDTH, kit.M3_WIDTH),                                         # via2 on met3
    ("m", 1): (kit.MCON + 2 * kit.M1_MCON, kit.MCON + 2 * kit.M1_MCON_END),            # mcon on met1
}

# ----------------------------------------------------------------------------
# Costs, in nm of wire
# ----------------------------------------------------------------------------

VIA_COST       = {1: 450, 2: 800}
WRONG_WAY      = {1: 1.4, 2: 1.4, 3: 2.0}    # met1 and met3 run vertically, met2 horizontally
LAYER_COST     = {1: 1.0, 2: 1.0, 3: 1.1}
NEAR_COST      = 0.5                         # extra per nm run beside another signal net
NEAR_RANGE     = 600
LOPSIDED_COST  = 1.5                         # extra per nm run without an image beside a mirrored net
AXIS_PULL      = 0.5                         # cost factor on the axis for nets of their own image
IMAGE_COST     = 1.2                         # extra per nm run at a gap of 0.7 um from the net's image
BRIDGE_WINDOW  = 10                          # rows searched either side of a twin's parts
BRIDGE_CHOICES = 24                          # nodes of each part tried, nearest the axis first
BRIDGE_APART   = 460                         # between a riser of a twin and the facing one of its image
GUARD_PITCH    = 400                         # least gap from a guard row to a twin
SMALL_HOLE     = 200000                      # nm2, above every metal's least hole area
HARD           = 10 ** 9

HORIZONTAL, VERTICAL = "h", "v"
PREFERRED = {1: VERTICAL, 2: HORIZONTAL, 3: VERTICAL}


class Unroutable(LayoutError):
    pass


class Pin:
    """Nodes where a net may be joined: (layer, i, j) with the pad elements to draw there, or None
    where the pad is drawn already."""

    def __init__(self, net, nodes, name=""):
        self.net, self.nodes, self.name = net, nodes, name


def grown(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def mirrored(box):
    return (-box[2], box[1], -box[0], box[3])


class Router:
    def __init__(self, xs, ys, quiet=(), central=(), twins=()):
        self.xs, self.ys = sorted(set(xs)), sorted(set(ys))
        self.ax, self.ay = np.array(self.xs), np.array(self.ys)
        self.nx, self.ny = len(self.xs), len(self.ys)
        self.column = {x: i for i, x in enumerate(self.xs)}
        self.row = {y: j for j, y in enumerate(self.ys)}
        self.quiet = set(quiet)
        self.central = set(central)
        self.twins = set(twins)
        self.family = defaultdict(set)                # net -> owners of its shapes (guards)

        self.keys = {}
        for layer in METALS:
            self.keys[("n", layer)] = (self.nx, self.ny)
            self.keys[("h", layer)] = (self.nx - 1, self.ny)
            self.keys[("v", layer)] = (self.nx, self.ny - 1)
            self.keys[("near", "h", layer)] = (self.nx - 1, self.ny)
            self.keys[("near", "v", layer)] = (self.nx, self.ny - 1)
        for key in PADS:
            self.keys[key] = (self.nx, self.ny)
        for level in CUTS:
            self.keys[("cut", level)] = (self.nx, self.ny)
        self.count = {key: np.zeros(shape, np.int16) for key, shape in self.keys.items()}
        self.fixed = {key: np.zeros(shape, np.int16) for key, shape in self.keys.items()}
        self.own = {}                                 # (net, fixed) -> {key: bool array}
        self.history = {key: np.zeros(shape) for key, shape in self.keys.items()}
        self.shapes = defaultdict(list)               # (layer, net) -> boxes, fixed and routed
        self.routed = defaultdict(list)               # net -> (layer, box) of its routing
        self.cuts = defaultdict(list)                 # net -> (level, x, y)
        self.pads = defaultdict(list)                 # net -> (node, pad elements) landed
        self.used = defaultdict(set)                  # net -> elements its paths occupy
        self.paths = defaultdict(list)
        self.pressure = 0.0
        self.build_graph()

    # ------------------------------------------------------------------------
    # Coordinates
    # ------------------------------------------------------------------------

    def node(self, layer, x, y):
        return (layer, self.column[x], self.row[y])

    def mirror(self, node):
        layer, i, j = node
        return (layer, self.nx - 1 - i, j)

    def nid(self, layer, i, j):
        return ((layer - 1) * self.nx + i) * self.ny + j

    def unpack(self, index):
        layer, rest = divmod(index, self.nx * self.ny)
        i, j = divmod(rest, self.ny)
        return (layer + 1, i, j)

    # ------------------------------------------------------------------------
    # Footprints: index ranges of the elements of key that come within reach of a box
    # ------------------------------------------------------------------------

    def half(self, key):
        """Half width and half height of an element's footprint."""
        if key[0] in ("n", "h", "v"):
            return WIDTH[key[1]] // 2, WIDTH[key[1]] // 2
        if key[0] == "near":
            return WIDTH[key[2]] // 2, WIDTH[key[2]] // 2
        if key[0] == "cut":
            return 0, 0
        return PADS[key][0] // 2, PADS[key][1] // 2

    def ranges(self, key, box):
        """Slices of the elements of key whose footprint overlaps box (open)."""
        x0, y0, x1, y1 = box
        kind = key[1] if key[0] == "near" else key[0]
        half_x, half_y = self.half(key)
        if kind == "h":
            i0 = max(0, bisect_right(self.xs, x0 - half_x) - 1)
            i1 = min(self.nx - 1, bisect_left(self.xs, x1 + half_x))
        else:
            i0 = bisect_right(self.xs, x0 - half_x)
            i1 = bisect_left(self.xs, x1 + half_x)
        if kind == "v":
            j0 = max(0, bisect_right(self.ys, y0 - half_y) - 1)
            j1 = min(self.ny - 1, bisect_left(self.ys, y1 + half_y))
        else:
            j0 = bisect_right(self.ys, y0 - half_y)
            j1 = bisect_left(self.ys, y1 + half_y)
        return slice(i0, max(i0, i1)), slice(j0, max(j0, j1))

    def keys_on(self, layer):
        found = [("n", layer), ("h", layer), ("v", layer)]
        return found + [key for key in PADS if key[-1] == layer]

    # ------------------------------------------------------------------------
    # Shapes
    # ------------------------------------------------------------------------

    def base(self, owner):
        return owner.split("@")[0]

    def owners(self, net):
        return {net} | self.family[self.base(net)] | {self.base(net)}

    def owned(self, net, fixed):
        owner = (net, fixed)
        if owner not in self.own:
            self.own[owner] = {key: np.zeros(shape, bool) for key, shape in self.keys.items()}
        return self.own[owner]

    def mark(self, key, box, net, fixed):
        own = self.owned(net, fixed)[key]
        region = self.ranges(key, box)
        fresh = ~own[region]
        self.count[key][region] += fresh
        if fixed:
            self.fixed[key][region] += fresh
        own[region] = True

    def add(self, layer, box, net, mirror_net=None, fixed=True, drawn=True):
        """A shape of net on layer, and its mirror image for mirror_net."""
        self._add(layer, box, net, fixed, drawn)
        if mirror_net is not None:
            self._add(layer, mirrored(box), mirror_net, fixed, drawn)

    def reserve(self, layer, box, net):
        """Keep other nets clear of box without drawing it."""
        self._add(layer, box, net, True, False)

    def _add(self, layer, box, net, fixed, drawn):
        near = grown(box, SPACE[layer])
        for key in self.keys_on(layer):
            self.mark(key, near, net, fixed)
        if drawn:
            self.shapes[(layer, net)].append(box)
            if not fixed:
                self.routed[net].append((layer, box))
        if drawn and self.base(net) not in self.quiet:
            wide = grown(box, NEAR_RANGE)
            for kind in ("h", "v"):
                self.mark(("near", kind, layer), wide, net, fixed)

    def add_cut(self, level, x, y, net, fixed=False):
        reach = CUTS[level][1] + CUT_GAP[level]
        self.mark(("cut", level), (x - reach, y - reach, x + reach, y + reach), net, fixed)
        self.cuts[net].append((level, x, y))

    def rip(self, net):
        """Take away every routed shape of net."""
        owner = (net, False)
        if owner in self.own:
            for key, own in self.own[owner].items():
                self.count[key] -= own
                own[:] = False
        for layer, box in self.routed.pop(net, []):
            self.shapes[(layer, net)].remove(box)
        self.cuts.pop(net, None)
        self.pads.pop(net, None)
        self.used.pop(net, None)
        self.paths.pop(net, None)

    # ------------------------------------------------------------------------
    # Graph
    # ------------------------------------------------------------------------

    def build_graph(self):
        nx, ny = self.nx, self.ny
        ii, jj = np.meshgrid(np.arange(nx), np.arange(ny), indexing="ij")
        self.edges = []
        for layer in METALS:
            base = (layer - 1) * nx * ny
            h_u = base + ii[:-1, :] * ny + jj[:-1, :]
            self.edges.append((("h", layer), h_u.ravel(), (h_u + ny).ravel(),
                               np.broadcast_to(np.diff(self.ax)[:, None], (nx - 1, ny)).ravel().astype(float)))
            v_u = base + ii[:, :-1] * ny + jj[:, :-1]
            self.edges.append((("v", layer), v_u.ravel(), (v_u + 1).ravel(),
                               np.broadcast_to(np.diff(self.ay)[None, :], (nx, ny - 1)).ravel().astype(float)))
        for level in CUTS:
            u = (level - 1) * nx * ny + ii * ny + jj
            self.edges.append((("via", level), u.ravel(), (u + nx * ny).ravel(), np.full(nx * ny, float(VIA_COST[level]))))
        self.size = len(METALS) * nx * ny

        # A wire of a mirrored net couples to its own image across the axis, so runs near the
        # axis cost more, as the sidewall coupling over that gap would.
        self.image_coupling = {}
        for layer in METALS:
            for kind, centres in (("h", (self.ax[:-1] + self.ax[1:]) / 2), ("v", self.ax)):
                gap = np.maximum(2 * np.abs(centres) - WIDTH[layer], 0) / 1000
                shape = self.keys[(kind, layer)]
                self.image_coupling[(kind, layer)] = np.broadcast_to((IMAGE_COST / (gap + 0.3))[:, None], shape)

        # elements too near the axis to stand beside their own image
        self.axis_clear = {}
        for key, shape in self.keys.items():
            if key[0] in ("near", "cut"):
                continue
            kind, (half, _) = key[0], self.half(key)
            space = SPACE[key[-1]] if kind in ("n", "h", "v") else SPACE[key[2] if kind == "p" else 1]
            if kind == "h":
                low, high = self.ax[:-1] - half, self.ax[1:] + half
            else:
                low, high = self.ax - half, self.ax + half
            gap = np.where(low > 0, 2 * low, np.where(high < 0, -2 * high, -1))
            self.axis_clear[key] = np.broadcast_to((gap >= space)[:, None], shape)

    def others(self, key, net, hard):
        """Per element, how many other nets forbid it; fixed shapes of other nets forbid outright."""
        fixed = self.fixed[key].astype(np.int64)
        total = self.count[key].astype(np.int64)
        for owner in self.owners(net):
            own_fixed = self.own.get((owner, True), {}).get(key)
            own_routed = self.own.get((owner, False), {}).get(key)
            if own_fixed is not None:
                fixed = fixed - own_fixed
                total = total - own_fixed
            if own_routed is not None:
                total = total - own_routed
        total = total - fixed
        return np.where(fixed > 0, HARD, total) if hard else total

    def element_costs(self, key, net, partner):
        """Cost factor per element for net (and the mirror image for partner): HARD where forbidden."""
        cost = self.others(key, net, True).astype(float)
        if partner is not None:
            cost = np.maximum(cost, self.others(key, partner, True)[::-1, :])
            if partner != net:
                cost = np.where(self.axis_clear[key], cost, HARD)
        return cost

    def weights(self, net, partner, bound):
        layers_cost = {}
        central = net in self.central
        quiet = self.base(net) in self.quiet
        for layer in METALS:
            node = self.element_costs(("n", layer), net, partner)
            for kind in ("h", "v"):
                key = (kind, layer)
                cost = self.element_costs(key, net, partner)
                if kind == "h":
                    cost = np.maximum(cost, np.maximum(node[:-1, :], node[1:, :]))
                else:
                    cost = np.maximum(cost, np.maximum(node[:, :-1], node[:, 1:]))
                factor = LAYER_COST[layer] * (1.0 if PREFERRED[layer] == kind else WRONG_WAY[layer])
                weight = factor * (1.0 + self.history[key]) * (1.0 + self.pressure * np.minimum(cost, HARD))
                if not quiet:
                    near = self.others(("near", kind, layer), net, False) > 0
                    weight = weight + NEAR_COST * near
                if partner is not None and partner != net:
                    weight = weight + self.image_coupling[key]
                if partner is None:
                    # wiring without an image keeps away from the mirrored nets, whose halves
                    # would otherwise see different neighbours
                    beside = np.zeros(self.keys[key], bool)
                    for twin in self.twins:
                        own = self.own.get((twin, False))
                        if own is not None:
                            beside |= own[("near", kind, layer)]
                    weight = weight + LOPSIDED_COST * beside

                if central and kind == "v":
                    # nets of their own image keep their long runs on the axis
                    weight = weight.copy()
                    weight[self.nx // 2, :] *= AXIS_PULL
                weight = np.where(cost >= HARD, np.inf, weight)
                layers_cost[key] = weight
        for level in CUTS:
            cost = np.maximum(self.element_costs(("p", level, level), net, partner),
                              self.element_costs(("p", level, level + 1), net, partner))
            # cut spacing holds between cuts of one net too
            cut = self.count[("cut", level)]
            if partner is not None and partner != net:
                cut = np.maximum(cut, cut[::-1, :])
            cost = np.maximum(cost, np.where(cut > 0, HARD, 0))
            history = self.history[("p", level, level)]
            weight = (1.0 + history) * (1.0 + self.pressure * np.minimum(cost, HARD))

            layers_cost[("via", level)] = np.where(cost >= HARD, np.inf, weight)

        rows, cols, data = [], [], []
        for key, u, v, length in self.edges:
            weight = layers_cost[key].ravel() * length
            keep = np.isfinite(weight)
            if bound is not None:
                keep &= bound[u] & bound[v]
            rows.append(u[keep])
            cols.append(v[keep])
            data.append(weight[keep])
        return csr_matrix((np.concatenate(data), (np.concatenate(rows), np.concatenate(cols))),
                          shape=(self.size, self.size))

    def pad_cost(self, pad, net, partner, costs):
        """Price of landing a pad, with costs caching the element costs of this net."""
        if pad is None:
            return 0.0
        worst = 0.0
        for element in pad:
            key, i, j = element[:-2], element[-2], element[-1]
            if key not in costs:
                costs[key] = self.element_costs(key, net, partner)
            worst = max(worst, costs[key][i, j])
        return np.inf if worst >= HARD else 200.0 * self.pressure * worst

    # ------------------------------------------------------------------------
    # Nets
    # ------------------------------------------------------------------------

    def route(self, net, pins, partner=None, bound=None, axis=False):
        """Join the pins of net; with a partner, draw the mirror image for it too. With axis, the
        tree also reaches the axis, so that it joins its own image."""
        pins = [pin for pin in pins if pin.nodes]
        mask = None
        if bound is not None:
            mask = np.zeros(self.size, bool)
            for layer in METALS:
                start = (layer - 1) * self.nx * self.ny
                block = mask[start:start + self.nx * self.ny].reshape(self.nx, self.ny)
                low, high = bound if isinstance(bound, tuple) else (-np.inf, bound)
                block[(self.ax >= low) & (self.ax <= high), :] = True
        if axis:
            middle = self.nx // 2
            pins.append(Pin(net, [((layer, middle, j), None) for layer in METALS for j in range(self.ny)], "axis"))
        if not pins:
            return
        graph = self.weights(net, partner, mask)

        centre = np.mean([[self.xs[node[1]], self.ys[node[2]]] for pin in pins for node, _ in pin.nodes], axis=0)

        def distance(pin):
            return min(abs(self.xs[node[1]] - centre[0]) + abs(self.ys[node[2]] - centre[1]) for node, _ in pin.nodes)

        first = min((pin for pin in pins if pin.name != "axis"), key=distance)
        costs = {}
        choices = [item for item in first.nodes if np.isfinite(self.pad_cost(item[1], net, partner, costs))]
        if not choices:
            raise Unroutable(f"no free landing for {net} at {first.name}")
        start = min(choices, key=lambda item: self.pad_cost(item[1], net, partner, costs))
        self.land(net, start, partner)
        tree = [self.nid(*start[0])]
        left = [pin for pin in pins if pin is not first]
        while left:
            distances, previous, _ = dijkstra(graph, directed=False, indices=tree, min_only=True,
                                              return_predecessors=True)
            best = None
            for pin in left:
                for item in pin.nodes:
                    index = self.nid(*item[0])
                    cost = distances[index] + self.pad_cost(item[1], net, partner, costs)
                    if np.isfinite(cost) and (best is None or cost < best[0]):
                        best = (cost, pin, item, index)
            if best is None:
                raise Unroutable(f"no path for {net} to " + ", ".join(pin.name for pin in left))
            _, pin, item, index = best
            path = [index]
            while previous[path[-1]] >= 0:
                path.append(previous[path[-1]])
            path = [self.unpack(step) for step in reversed(path)]
            self.land(net, item, partner)
            self.commit(net, path, partner)
            tree.extend(self.nid(*node) for node in path)
            left.remove(pin)
            if left:
                graph = self.weights(net, partner, mask)
                costs = {}

    def land(self, net, item, partner):
        node, pad = item
        if pad is None:
            return
        for element in pad:
            key, i, j = element[:-2], element[-2], element[-1]
            half_x, half_y = PADS[key][0] // 2, PADS[key][1] // 2
            x, y = self.xs[i], self.ys[j]
            self.add(key[-1], (x - half_x, y - half_y, x + half_x, y + half_y), net, partner, fixed=False)
            self.used[net].add((key, i, j))
        self.pads[net].append((node, pad))
        if partner is not None:
            image = tuple((*element[:-2], self.nx - 1 - element[-2], element[-1]) for element in pad)
            self.pads[partner].append((self.mirror(node), image))
            self.used[partner].update(((*element[:-2],), element[-2], element[-1]) for element in image)

    def commit(self, net, path, partner):
        for a, b in zip(path, path[1:]):
            if a[0] == b[0]:
                layer = a[0]
                i, j = min(a[1], b[1]), min(a[2], b[2])
                kind = HORIZONTAL if a[2] == b[2] else VERTICAL
                half = WIDTH[layer] // 2
                i2, j2 = (i + 1, j) if kind == HORIZONTAL else (i, j + 1)
                box = (self.xs[i] - half, self.ys[j] - half, self.xs[i2] + half, self.ys[j2] + half)
                self.add(layer, box, net, partner, fixed=False)
                elements = [((kind, layer), i, j), (("n", layer), a[1], a[2]), (("n", layer), b[1], b[2])]
            else:
                level = min(a[0], b[0])
                _, i, j = a
                for layer in (level, level + 1):
                    half_x, half_y = PADS[("p", level, layer)][0] // 2, PADS[("p", level, layer)][1] // 2
                    box = (self.xs[i] - half_x, self.ys[j] - half_y, self.xs[i] + half_x, self.ys[j] + half_y)
                    self.add(layer, box, net, partner, fixed=False)
                self.add_cut(level, self.xs[i], self.ys[j], net)
                if partner is not None:
                    self.add_cut(level, -self.xs[i], self.ys[j], partner)
                elements = [(("p", level, level), i, j), (("p", level, level + 1), i, j)]
            self.used[net].update(elements)
            if partner is not None:
                self.used[partner].update((key, self.mirror_index(key, i), j) for key, i, j in elements)
        self.paths[net].append(path)
        if partner is not None:
            self.paths[partner].append([self.mirror(node) for node in path])

    def mirror_index(self, key, i):
        return self.nx - (2 if key[0] == "h" else 1) - i

    # ------------------------------------------------------------------------
    # Twin bridges
    # ------------------------------------------------------------------------

    def guarded(self, net, partner, left, right, guard, window=BRIDGE_WINDOW, choices=BRIDGE_CHOICES, ceiling=None):
        """Join the two parts of a cross-coupled net, and of its image, over two met2 rows of equal
        span, each held between guard rows at equal gaps.

        The net and its image cross the axis on different rows, so their bridges cannot be
        images of each other. With a guard on both sides of each, they see the same neighbours
        whatever runs outside. Returns the guard owner and its three rows.
        """
        owner = f"{guard}@{net}"
        self.family[guard].add(owner)

        def both(key):
            own = self.others(key, net, True).astype(float)
            image = self.others(key, partner, True).astype(float)[::-1, :]
            return np.maximum(own, image) + self.history[key] + self.history[key][::-1, :]

        def running(cost, axis):
            pad = [(0, 0), (0, 0)]
            pad[axis] = (1, 0)
            return np.pad(np.cumsum(np.minimum(cost, HARD), axis=axis), pad)

        h, n = both(("h", 2)), both(("n", 2))
        twin_rows = running(h + n[:-1, :] + n[1:, :], 0)
        h = self.others(("h", 2), owner, True).astype(float) + self.history[("h", 2)]
        n = self.others(("n", 2), owner, True).astype(float) + self.history[("n", 2)]
        guard_rows = running(h + n[:-1, :] + n[1:, :], 0)
        columns = {}
        for layer in (1, 3):
            v, n = both(("v", layer)), both(("n", layer))
            columns[layer] = (running(v + n[:, :-1] + n[:, 1:], 1), n)
        cuts = {level: (self.count[("cut", level)] > 0) | (self.count[("cut", level)] > 0)[::-1, :] for level in CUTS}
        pads = {key: both(key) for key in PADS if key[0] == "p"}
        own = {(level, i, j) for this, image in ((net, False), (partner, True))
               for level, x, y in self.cuts.get(this, ()) for i, j in [(self.column[-x if image else x], self.row[y])]}

        def via_cost(level, i, j):
            if (level, i, j) in own:
                return 0.0
            if cuts[level][i, j]:
                return HARD
            return max(pads[("p", level, level)][i, j], pads[("p", level, level + 1)][i, j])

        def stack_cost(low, high, i, j):
            return sum(via_cost(level, i, j) for level in range(min(low, high), max(low, high)))

        def spots(part, sign):
            found = [node for node in part if sign * self.xs[node[1]] > 0]
            found.sort(key=lambda node: abs(self.xs[node[1]]))
            return found[:choices]

        ys = np.array(self.ys, dtype=float)
        steps = np.diff(ys)
        guards, twins, span = (0, 2, 4), (1, 3), 5
        price = 1000.0 * (1.0 + self.pressure)
        best = None
        for layer in (1, 3):
            clear = self.axis_clear[("v", layer)][:, 0]
            sums, nodes = columns[layer]
            for a in spots(left, -1):
                for b in spots(right, 1):
                    if not (clear[a[1]] and clear[b[1]]) or abs(self.xs[a[1]] + self.xs[b[1]]) < BRIDGE_APART:
                        continue
                    reach = max(-self.xs[a[1]], self.xs[b[1]])
                    low_i, high_i = self.column[-reach], self.column[reach]
                    ends = stack_cost(a[0], layer, a[1], a[2]) + stack_cost(b[0], layer, b[1], b[2])
                    if ends >= HARD:
                        continue
                    low_j = max(0, min(a[2], b[2]) - window)
                    high_j = min(self.ny - span, max(a[2], b[2]) + window)
                    base = np.arange(low_j, high_j + 1)
                    if ceiling is not None:
                        base = base[ys[base + span - 1] < ceiling]
                    # each twin sees the same gaps to the guards on its two sides
                    fits = (steps[base] == steps[base + 2]) & (steps[base + 1] == steps[base + 3]) \
                        & (np.minimum(steps[base], steps[base + 1]) >= GUARD_PITCH)
                    base = base[fits]
                    if not len(base):
                        continue
                    j1, j2 = base + twins[0], base + twins[1]
                    rows = twin_rows[high_i, j1] - twin_rows[low_i, j1] + twin_rows[high_i, j2] - twin_rows[low_i, j2]
                    for offset in guards:
                        rows = rows + guard_rows[high_i, base + offset] - guard_rows[low_i, base + offset]
                    vias = np.array([stack_cost(layer, 2, a[1], j) + stack_cost(layer, 2, b[1], j)
                                     + stack_cost(layer, 2, a[1], k) + stack_cost(layer, 2, b[1], k)
                                     for j, k in zip(j1, j2)])
                    risers, heights = 0.0, 0.0
                    for end in (a, b):
                        low = np.minimum(j1, end[2])
                        high = np.maximum(j2, end[2])
                        risers = risers + sums[end[1], high] - sums[end[1], low] + nodes[end[1], low] + nodes[end[1], high]
                        heights = heights + ys[high] - ys[low]
                    conflict = rows + vias + risers
                    length = 2 * (heights + 2 * reach) + len(guards) * 2 * reach
                    cost = np.where(conflict < HARD, length + price * conflict, np.inf)
                    index = int(np.argmin(cost))
                    if np.isfinite(cost[index]) and (best is None or cost[index] < best[0]):
                        best = (float(cost[index]), layer, a, b, int(base[index]), low_i, high_i)
        if best is None:
            raise Unroutable(f"no guarded bridge for {net} and {partner}")
        _, layer, a, b, start, low_i, high_i = best
        j1, j2 = start + twins[0], start + twins[1]

        def stack(i, j, low, high):
            step = 1 if high >= low else -1
            return [(level, i, j) for level in range(low, high + step, step)]

        def column(i, j_from, j_to):
            step = 1 if j_to >= j_from else -1
            return [(layer, i, j) for j in range(j_from, j_to + step, step)]

        def row(j, i_from, i_to):
            return [(2, i, j) for i in range(i_from, i_to + 1)]

        for this, join, image in ((net, j1, False), (partner, j2, True)):
            paths = [row(join, low_i, high_i)]
            for end in (a, b):
                paths.append(stack(end[1], end[2], end[0], layer))
                paths.append(column(end[1], min(j1, end[2]), max(j2, end[2])))
                paths.append(stack(end[1], join, layer, 2))
            for path in paths:
                if len(path) > 1:
                    self.commit(this, [self.mirror(node) if image else node for node in path], None)
        self.rip(owner)
        for offset in guards:
            self.commit(owner, row(start + offset, low_i, high_i), None)
        return owner, [[(2, i, start + offset) for i in range(low_i, high_i + 1)] for offset in guards]

    def shadow(self, net, paths):
        """Draw the mirror image of each path of net as far out from the tree as the image is free.

        The paths join pins without an image; their shadows give the mirrored nets nearby the
        same neighbours on both sides. A shadow stops one step before the first blocked element,
        so it always hangs from metal of the net."""
        zone = self.twin_zone()
        reached = set()
        for path in self.paths.get(net, []):
            if path not in paths:
                reached.update(path)
        for path in paths:
            image = [self.mirror(node) for node in path]
            if image[0] not in reached:
                continue
            end = 1
            for a, b in zip(image, image[1:]):
                if not self.free_step(net, a, b):
                    break
                end += 1
            # a shadow that runs on past every mirrored net is cut back
            while end > 1 and not any(zone[node[1], node[2]] for node in (path[end - 1], image[end - 1])):
                end -= 1
            if end > 1:
                self.commit(net, image[:end], None)
                reached.update(image[:end])
            reached.update(path)

    def twin_zone(self):
        """Nodes, on any layer, that lie beside or over wiring of a mirrored net."""
        near = np.zeros((self.nx, self.ny), bool)
        for twin in self.twins:
            for fixed in (False, True):
                own = self.own.get((twin, fixed))
                if own is None:
                    continue
                for layer in METALS:
                    h, v = own[("near", "h", layer)], own[("near", "v", layer)]
                    near[:-1, :] |= h
                    near[1:, :] |= h
                    near[:, :-1] |= v
                    near[:, 1:] |= v
        return near

    def free_step(self, net, a, b):
        if a[0] == b[0]:
            layer = a[0]
            kind = HORIZONTAL if a[2] == b[2] else VERTICAL
            i, j = min(a[1], b[1]), min(a[2], b[2])
            elements = [((kind, layer), i, j), (("n", layer), a[1], a[2]), (("n", layer), b[1], b[2])]
        else:
            level = min(a[0], b[0])
            _, i, j = a
            if self.count[("cut", level)][i, j] > 0 and (level, self.xs[i], self.ys[j]) not in self.cuts.get(net, []):
                return False
            elements = [(("p", level, level), i, j), (("p", level, level + 1), i, j)]
        return all(self.taken(key, net, i, j) == 0 for key, i, j in elements)

    def taken(self, key, net, i, j):
        """others() at one element."""
        fixed, total = int(self.fixed[key][i, j]), int(self.count[key][i, j])
        for owner in self.owners(net):
            for is_fixed in (True, False):
                own = self.own.get((owner, is_fixed), {}).get(key)
                if own is not None and own[i, j]:
                    total -= 1
                    fixed -= is_fixed
        return HARD if fixed > 0 else total - fixed

    def conflicts(self, net):
        """Elements that net occupies and another net's shapes forbid."""
        by_key = defaultdict(list)
        for key, i, j in self.used.get(net, ()):
            by_key[key].append((i, j))
        found = []
        for key, spots in by_key.items():
            others = self.others(key, net, True)
            found += [(key, i, j) for i, j in spots if others[i, j] > 0]
        return found

    def blame(self, elements, amount):
        for key, i, j in elements:
            self.history[key][i, j] += amount

    # ------------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------------

    def draw(self, canvas):
        """Metal of every net, closed over gaps narrower than the spacing rule, and the cuts."""
        merged = defaultdict(list)
        for (layer, net), boxes in self.shapes.items():
            merged[(layer, self.base(net))] += boxes
        for (layer, net), boxes in sorted(merged.items()):
            if not boxes:
                continue
            region = db.Region()
            for box in boxes:
                region.insert(db.Box(*box))
            close = (SPACE[layer] - kit.GRID + 1) // 2
            region = region.merged().sized(close).sized(-close).merged()
            # a loop of one net round a hole too small for another net's metal is filled
            region = (region + region.holes().with_area(0, SMALL_HOLE, False)).merged()
            canvas.fill(METALS[layer], region)
        drawn = set()
        for net, cuts in self.cuts.items():
            for level, x, y in cuts:
                if (level, x, y) in drawn:
                    continue
                drawn.add((level, x, y))
                name, size = CUTS[level]
                canvas.centred(name, x, y, size, size)
        # An mcon closer than the cut spacing to one of its own net on the same strip or rail is
        # left out; the met1 pads of the two join anyway.
        reach = kit.MCON + kit.MCON_SPACE
        for net, pads in self.pads.items():
            placed = []
            for node, pad in pads:
                if not any(element[0] == "m" for element in pad):
                    continue
                x, y = self.xs[node[1]], self.ys[node[2]]
                if any((x == other_x and abs(y - other_y) < reach) or (y == other_y and abs(x - other_x) < reach)
                       for other_x, other_y in placed):
                    continue
                placed.append((x, y))
                canvas.centred("mcon", x, y, kit.MCON, kit.MCON)
