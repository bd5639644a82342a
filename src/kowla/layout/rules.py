# ----------------------------------------------------------------------------
# rules.py    Own layout rule check of the input pair
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

# ----------------------------------------------------------------------------
# SKY130 layers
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
}

LABEL_LAYERS = {
    (67, 5):  "li1",
    (67, 16): "li1",
    (68, 5):  "met1",
    (68, 16): "met1",
    (69, 5):  "met2",
    (69, 16): "met2",
    (70, 5):  "met3",
    (70, 16): "met3",
}

CONDUCTORS = ("sd", "tap", "poly", "licon", "li1", "mcon",
              "met1", "via", "met2", "via2", "met3")

CONTACTS = (
    ("sd",    "licon"),
    ("tap",   "licon"),
    ("poly",  "licon"),
    ("licon", "li1"),
    ("li1",   "mcon"),
    ("mcon",  "met1"),
    ("met1",  "via"),
    ("via",   "met2"),
    ("met2",  "via2"),
    ("via2",  "met3"),
)

PORTS = ("inp", "inn", "vss")
RULES = ("guard_ring", "end_dummies", "drain_match")


class Undecided(Exception):
    pass


@dataclass
class Result:
    rule:   str
    passed: bool
    detail: str

    def line(self):
        return f"{self.rule:<12} {'PASS' if self.passed else 'FAIL'}  {self.detail}"


# ----------------------------------------------------------------------------
# Geometry helpers
# ----------------------------------------------------------------------------

def inner_point(polygon):
    pieces = polygon.decompose_convex()
    if pieces:
        piece = max(pieces, key=lambda simple: simple.area())
        points = list(piece.each_point())
        point = db.Point(round(sum(p.x for p in points) / len(points)),
                         round(sum(p.y for p in points) / len(points)))
        if polygon.inside(point):
            return point
    point = polygon.bbox().center()
    if polygon.inside(point):
        return point
    raise Undecided(f"no inner point found in polygon at {polygon.bbox()}")


def microns(value, dbu, power=1):
    return value * dbu ** power


# ----------------------------------------------------------------------------
# Connectivity from the GDS
# ----------------------------------------------------------------------------

class Extraction:

    def __init__(self, path, cell_name):
        path = Path(path)
        if not path.is_file():
            raise Undecided(f"{path} not found")

        layout = db.Layout()
        try:
            layout.read(str(path))
        except Exception as error:
            raise Undecided(f"{path} unreadable ({str(error).splitlines()[0]})")
        cell = layout.cell(cell_name)
        if cell is None:
            raise Undecided(f"cell {cell_name} not in {path}")

        # The cell is flattened so that every net lives in one circuit and
        # probing never lands on a net inside a subcell.
        cell.flatten(True)
        self.dbu = layout.dbu

        drawn = {}
        for name, (layer, datatype) in LAYERS.items():
            index = layout.find_layer(layer, datatype)
            drawn[name] = (db.Region() if index is None
                           else db.Region(cell.begin_shapes_rec(index)).merged())

        # derived layers
        self.diff = drawn["diff"]
        self.poly = drawn["poly"]
        self.gates = drawn["poly"] & drawn["diff"]
        self.ndiff = (drawn["diff"] & drawn["nsdm"]) - drawn["nwell"]
        self.ngates = drawn["poly"] & self.ndiff
        self.ptap = (drawn["tap"] & drawn["psdm"]) - drawn["nwell"]
        conductors = dict(drawn, sd=drawn["diff"] - drawn["poly"])

        # nets
        self.l2n = db.LayoutToNetlist(cell_name, layout.dbu)
        self.conductors = {}
        for name in CONDUCTORS:
            region = conductors[name]
            self.l2n.register(region, name)
            self.l2n.connect(region)
            self.conductors[name] = region
        for lower, upper in CONTACTS:
            self.l2n.connect(self.conductors[lower], self.conductors[upper])
        self.l2n.extract_netlist()
        self.nets = {}

        # port labels on metal
        self.labels = {}
        self.texts = set()
        for (layer, datatype), conductor in LABEL_LAYERS.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                continue
            for text in db.Texts(cell.begin_shapes_rec(index)).each():
                name = text.string.strip()
                self.texts.add(name)
                net = self.probe(conductor, text.position())
                if net is not None:
                    self.labels.setdefault(net, set()).add(name)

    def probe(self, conductor, point):
        net = self.l2n.probe_net(self.conductors[conductor], point)
        if net is None:
            return None
        self.nets[net.cluster_id] = net
        return net.cluster_id

    def probe_polygon(self, conductor, polygon):
        net = self.probe(conductor, inner_point(polygon))
        if net is None:
            raise Undecided(f"{conductor} at {polygon.bbox()} has no net")
        return net

    def names(self, net):
        return self.labels.get(net, set())

    def labelled(self, name):
        return {net for net, names in self.labels.items() if name in names}

    def describe(self, net):
        names = sorted(self.names(net))
        return ",".join(names) if names else "unlabelled"


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

@dataclass
class Gate:
    polygon: db.Polygon
    net:     int
    role:    str
    sides:   set = field(default_factory=set)


@dataclass
class Row:
    polygon: db.Polygon
    gates:   list


@dataclass
class Pair:
    rows: list
    tail: int
    dip:  int
    din:  int

    def name(self, net, extraction):
        roles = {self.tail: "tail", self.dip: "dip", self.din: "din"}
        if net in roles:
            return roles[net]
        names = sorted(extraction.names(net))
        return "net " + ",".join(names) if names else "an unlabelled net"


def gate_role(extraction, net):
    names = extraction.names(net) & {"inp", "inn"}
    if len(names) > 1:
        raise Undecided("one gate net carries both inp and inn")
    return names.pop() if names else "dummy"


def order_gates(gates):
    if len(gates) < 2:
        return gates
    centres = [gate.polygon.bbox().center() for gate in gates]
    spread_x = max(c.x for c in centres) - min(c.x for c in centres)
    spread_y = max(c.y for c in centres) - min(c.y for c in centres)
    if spread_x == spread_y:
        raise Undecided("row direction undecided")
    if spread_x > spread_y:
        return sorted(gates, key=lambda gate: gate.polygon.bbox().center().x)
    return sorted(gates, key=lambda gate: gate.polygon.bbox().center().y)


def find_pair(extraction):
    for name in ("inp", "inn"):
        if name not in extraction.texts:
            raise Undecided(f"label {name} missing")
        if not extraction.labelled(name):
            raise Undecided(f"label {name} not on metal")

    # input gates
    inputs = db.Region()
    for polygon in extraction.ngates.each():
        net = extraction.probe_polygon("poly", polygon)
        if gate_role(extraction, net) != "dummy":
            inputs.insert(polygon)
    if inputs.is_empty():
        raise Undecided("no NMOS gate on inp or inn, no pair found")

    # rows and their gates
    rows = []
    for row_polygon in extraction.diff.interacting(inputs).each():
        row_region = db.Region(row_polygon)
        strips = row_region - extraction.poly
        gates = []
        for polygon in (extraction.poly & row_region).each():
            net = extraction.probe_polygon("poly", polygon)
            gate = Gate(polygon, net, gate_role(extraction, net))
            for strip in strips.interacting(db.Region(polygon)).each():
                gate.sides.add(extraction.probe_polygon("sd", strip))
            gates.append(gate)
        rows.append(Row(row_polygon, order_gates(gates)))
    rows.sort(key=lambda row: (-row.polygon.bbox().center().y,
                               row.polygon.bbox().center().x))

    # tail and drain nets
    sides = {"inp": set(), "inn": set()}
    for row in rows:
        for gate in row.gates:
            if gate.role in sides:
                sides[gate.role] |= gate.sides
    if not sides["inp"] or not sides["inn"]:
        missing = "inp" if not sides["inp"] else "inn"
        raise Undecided(f"no {missing} device in the pair rows, no pair found")
    tail = sides["inp"] & sides["inn"]
    if len(tail) != 1:
        raise Undecided(f"{len(tail)} nets shared by inp and inn devices, "
                        "tail net undecided")
    tail = tail.pop()
    dip = sides["inp"] - {tail}
    din = sides["inn"] - {tail}
    if len(dip) != 1 or len(din) != 1:
        raise Undecided(f"inp devices drain into {len(dip)} nets and inn "
                        f"devices into {len(din)}, drain nets undecided")
    return Pair(rows, tail, dip.pop(), din.pop())


# ----------------------------------------------------------------------------
# Rule 1, guard ring
# ----------------------------------------------------------------------------

def check_ring(extraction, pair):
    rows = db.Region()
    for row in pair.rows:
        rows.insert(row.polygon)

    rings = []
    for polygon in extraction.ptap.each():
        for hole in range(polygon.holes()):
            inside = db.Region(db.Polygon(list(polygon.each_point_hole(hole))))
            if (rows - inside).is_empty():
                rings.append(polygon)
                break
    if not rings:
        holed = sum(1 for polygon in extraction.ptap.each() if polygon.holes())
        return Result("guard_ring", False,
                      f"no closed p+ tap ring holds the {len(pair.rows)} pair rows "
                      f"({extraction.ptap.count()} p+ tap shapes, {holed} with a hole)")

    nets = [extraction.probe_polygon("tap", ring) for ring in rings]
    for ring, net in zip(rings, nets):
        if extraction.names(net) == {"vss"}:
            box = ring.bbox()
            size = f"{microns(box.width(), extraction.dbu):.3f} x " \
                   f"{microns(box.height(), extraction.dbu):.3f} um"
            return Result("guard_ring", True,
                          f"closed p+ tap ring ({size}) holds "
                          f"{len(pair.rows)} pair rows, ring net vss")
    found = "; ".join(extraction.describe(net) for net in nets)
    return Result("guard_ring", False,
                  f"closed p+ tap ring holds {len(pair.rows)} pair rows, "
                  f"ring net {found}, expected vss alone")


# ----------------------------------------------------------------------------
# Rule 2, end dummies
# ----------------------------------------------------------------------------

def check_dummies(extraction, pair):
    faults = []
    for number, row in enumerate(pair.rows, start=1):
        for end, gate in (("first", row.gates[0]), ("last", row.gates[-1])):
            if gate.role != "dummy":
                faults.append(f"row {number} {end} gate is on {gate.role}")
            elif gate.sides != {pair.tail}:
                others = sorted(pair.name(net, extraction)
                                for net in gate.sides - {pair.tail})
                faults.append(f"row {number} {end} dummy touches "
                              f"{', '.join(others)} besides tail")
    counts = " and ".join(str(len(row.gates)) for row in pair.rows)
    if faults:
        return Result("end_dummies", False,
                      f"{len(pair.rows)} rows of {counts} gates, " + "; ".join(faults))
    return Result("end_dummies", True,
                  f"{len(pair.rows)} rows of {counts} gates, "
                  "every row ends in dummies on tail")


# ----------------------------------------------------------------------------
# Rule 3, drain nets
# ----------------------------------------------------------------------------

@dataclass
class Drain:
    area:      int
    perimeter: int
    edges:     int


QUANTITIES = ("area", "perimeter", "edges")


def drain_figures(extraction, net):
    shapes = extraction.l2n.shapes_of_net(extraction.nets[net],
                                          extraction.conductors["sd"], True).merged()
    shared = (shapes.edges() & extraction.gates.edges()).merged()
    return Drain(shapes.area(), shapes.perimeter(), shared.count())


def compare_drains(dip, din):
    return [name for name in QUANTITIES if getattr(dip, name) != getattr(din, name)]


def format_drain(drain, dbu):
    return (f"{microns(drain.area, dbu, 2):.6f} um2 "
            f"{microns(drain.perimeter, dbu):.3f} um {drain.edges} gate edges")


def check_drains(extraction, pair):
    dip = drain_figures(extraction, pair.dip)
    din = drain_figures(extraction, pair.din)
    if dip.edges == 0 or din.edges == 0:
        raise Undecided("a drain net has no gate edge")
    differ = compare_drains(dip, din)
    text = (f"dip {format_drain(dip, extraction.dbu)}, "
            f"din {format_drain(din, extraction.dbu)}")
    if differ:
        return Result("drain_match", False, f"{text}, differ in {', '.join(differ)}")
    return Result("drain_match", True, text)


# ----------------------------------------------------------------------------
# Check and command
# ----------------------------------------------------------------------------

def check(path, cell_name="comparator"):
    try:
        extraction = Extraction(path, cell_name)
    except Undecided as error:
        return [Result("layout", False, str(error))] + \
               [Result(rule, False, "not run") for rule in RULES]

    results = []
    missing = [name for name in PORTS if not extraction.labelled(name)]
    if missing:
        results.append(Result("layout", False,
                              f"cell {cell_name}, no label on metal for "
                              f"{' '.join(missing)}"))
    else:
        results.append(Result("layout", True,
                              f"cell {cell_name}, labels {' '.join(PORTS)} on metal"))

    try:
        pair = find_pair(extraction)
    except Undecided as error:
        return results + [Result(rule, False, f"undecided, {error}") for rule in RULES]

    for rule, judge in zip(RULES, (check_ring, check_dummies, check_drains)):
        try:
            results.append(judge(extraction, pair))
        except Undecided as error:
            results.append(Result(rule, False, f"undecided, {error}"))
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m kowla.layout.rules",
        description="Own layout rule check of the comparator input pair")
    parser.add_argument("gds", help="layout to check")
    parser.add_argument("--cell", default="comparator", help="top cell to check")
    arguments = parser.parse_args(argv)

    try:
        results = check(arguments.gds, arguments.cell)
    except Exception as error:
        results = [Result("layout", False, f"check aborted ({error})")] + \
                  [Result(rule, False, "not run") for rule in RULES]
    for result in results:
        print(result.line())
    return 0 if all(result.passed for result in results) else 1


if __name__ == "__main__":
    sys.exit(main())
