# ----------------------------------------------------------------------------
# test_layout.py    SKY130 comparator layout generator
# ----------------------------------------------------------------------------

from pathlib import Path

import klayout.db as db
import pytest

from kowla.layout import comparator, netlist, sky130

ROOT     = Path(__file__).resolve().parents[1]
NETLIST  = ROOT / "cells" / "comparator_sky130.spice"
OFF_GRID = ROOT / "tests" / "cases" / "comparator_off_grid.spice"
UNEQUAL  = ROOT / "tests" / "cases" / "comparator_unequal_pair.spice"
PORTS    = ("inp", "inn", "clk", "outp", "outn", "vdd", "vss")

CONTACTS   = (("sd", "licon", "li1"), ("tap", "licon", "li1"), ("poly", "licon", "li1"), ("li1", "mcon", "met1"),
              ("met1", "via", "met2"), ("met2", "via2", "met3"))
METALS     = ("li1", "met1", "met2", "met3")


# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "comparator_sky130.gds"
    floorplan, _ = comparator.build(NETLIST, path)
    layout = db.Layout()
    layout.read(str(path))
    return floorplan, layout


@pytest.fixture(scope="module")
def nets(built):
    """Connectivity of the flattened layout from diffusion up to met3, and the port labels."""
    _, layout = built
    top = layout.top_cell()
    flat = layout.dup()
    flat.top_cell().flatten(True)
    cell = flat.top_cell()

    def region(name):
        index = flat.find_layer(*sky130.LAYERS[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()

    tracer = db.LayoutToNetlist(db.RecursiveShapeIterator(flat, cell, []))
    names = ("tap", "poly", "licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")
    shapes = {name: region(name) for name in names} | {"sd": region("diff") - region("poly")}
    for name, shape in shapes.items():
        tracer.register(shape, name)
        tracer.connect(shape)
    for lower, cut, upper in CONTACTS:
        tracer.connect(shapes[lower], shapes[cut])
        tracer.connect(shapes[cut], shapes[upper])
    tracer.extract_netlist()

    labels = {}
    for metal, (number, purpose) in sky130.LABELS.items():
        index = layout.find_layer(number, purpose)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            net = tracer.probe_net(shapes[metal], db.Point(text.x, text.y))
            labels.setdefault(text.string, []).append((metal, net))
    return tracer, shapes, labels


# ----------------------------------------------------------------------------
# Top cell and ports
# ----------------------------------------------------------------------------

def test_top_cell_is_comparator(built):
    _, layout = built
    assert [cell.name for cell in layout.top_cells()] == ["comparator"]


def test_every_port_is_labelled_on_its_own_metal(nets):
    _, _, labels = nets
    assert sorted(labels) == sorted(PORTS)
    found = {}
    for port in PORTS:
        assert len(labels[port]) == 1, f"{port} is labelled {len(labels[port])} times"
        metal, net = labels[port][0]
        assert metal.startswith("met"), f"{port} is labelled on {metal}"
        assert net is not None, f"the {port} label touches no {metal}"
        found[port] = net.cluster_id
    assert len(set(found.values())) == len(PORTS), "two port labels sit on one net"


def test_no_metal_floats(nets):
    tracer, shapes, _ = nets
    circuit = next(tracer.netlist().each_circuit_top_down())
    for net in circuit.each_net():
        metal = sum((tracer.shapes_of_net(net, shapes[name], True).area() for name in METALS), 0)
        devices = sum((tracer.shapes_of_net(net, shapes[name], True).area() for name in ("sd", "tap", "poly")), 0)
        assert not metal or devices, f"metal at {tracer.shapes_of_net(net, shapes['met1'], True).bbox()} reaches no device"


# ----------------------------------------------------------------------------
# Finger widths
# ----------------------------------------------------------------------------

def test_finger_widths_are_on_the_grid():
    circuit = netlist.read(NETLIST)
    for device in circuit.devices.values():
        assert device.finger % netlist.GRID_NM == 0, device.name
        assert device.finger * device.nf == device.width, device.name


def test_drawn_gates_have_the_netlist_finger_widths(built):
    floorplan, layout = built
    top = layout.top_cell()
    poly = db.Region(top.begin_shapes_rec(layout.find_layer(*sky130.LAYERS["poly"])))
    diff = db.Region(top.begin_shapes_rec(layout.find_layer(*sky130.LAYERS["diff"])))
    circuit = netlist.read(NETLIST)

    # a row may draw a device folded into more, narrower fingers, never at another total width
    placed = [gate.device for row in floorplan.rows for chain in row.chains for gate in chain.gates]
    totals = {}
    for device in placed:
        totals[device.name] = totals.get(device.name, 0) + device.finger
    for name, total in totals.items():
        assert total == circuit.device(name).width, f"{name} is drawn {total} nm wide"

    pair = [circuit.device(name) for name in circuit.devices if name not in totals]
    expected = sorted([device.finger for device in placed]
                      + [device.finger for device in pair for _ in range(device.nf)])
    gates = (poly & diff).merged()
    heights = sorted(gate.bbox().height() for gate in gates.each())
    assert all(height % sky130.GRID == 0 for height in heights)
    assert heights == expected


def test_off_grid_finger_width_is_refused(tmp_path):
    with pytest.raises(netlist.LayoutError, match=r"xin1 finger width w/nf = 0\.7525 um is off the 5 nm grid"):
        comparator.build(OFF_GRID, tmp_path / "off_grid.gds")
    assert not (tmp_path / "off_grid.gds").exists()


# ----------------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------------

def test_pair_rows_are_abba_over_baab_with_end_dummies(built):
    floorplan, _ = built
    assert floorplan.summary()["pair_rows"] == ["DABBAD", "DBAABD"]


def test_drawn_pair_rows_follow_the_plan(built, nets):
    _, layout = built
    tracer, shapes, labels = nets
    pair = layout.cell("input_pair")
    poly = db.Region(pair.begin_shapes_rec(layout.find_layer(*sky130.LAYERS["poly"])))
    diff = db.Region(pair.begin_shapes_rec(layout.find_layer(*sky130.LAYERS["diff"])))
    ports = {port: labels[port][0][1].cluster_id for port in ("inp", "inn", "vss")}
    names = {ports["inp"]: "A", ports["inn"]: "B", ports["vss"]: "D"}

    rows = []
    for row in sorted(diff.merged().each(), key=lambda polygon: -polygon.bbox().center().y):
        gates = sorted((poly & db.Region(row)).each(), key=lambda polygon: polygon.bbox().center().x)
        letters = ""
        for gate in gates:
            net = tracer.probe_net(shapes["poly"], gate.bbox().center())
            letters += names.get(net.cluster_id, "?") if net else "?"
        rows.append(letters)
    # every unit is two fingers, so each letter of the plan is two gates
    assert rows == ["DAABBBBAAD", "DBBAAAABBD"]


def test_unequal_pair_draws_every_unit_at_its_own_width(tmp_path):
    path = tmp_path / "unequal.gds"
    floorplan, _ = comparator.build(UNEQUAL, path)
    layout = db.Layout()
    layout.read(str(path))
    pair = layout.cell("input_pair")
    poly = db.Region(pair.begin_shapes_rec(layout.find_layer(*sky130.LAYERS["poly"])))
    diff = db.Region(pair.begin_shapes_rec(layout.find_layer(*sky130.LAYERS["diff"]))).merged()
    sd = diff - poly

    circuit = netlist.read(UNEQUAL)
    fingers = {"A": circuit.device("xin1").finger, "B": circuit.device("xin2").finger,
               "D": circuit.device("xdum1").finger}
    assert len(set(fingers.values())) == 3

    rows = sorted(diff.each(), key=lambda polygon: -polygon.bbox().center().y)
    assert len(rows) == 2
    for row, plan in zip(rows, floorplan.summary()["pair_rows"]):
        gates = sorted((poly & db.Region(row)).each(), key=lambda polygon: polygon.bbox().center().x)
        expected = [fingers[letter] for letter in plan for _ in range(1 if letter == "D" else 2)]
        assert [gate.bbox().height() for gate in gates] == expected

        # both sides of every gate face source or drain over its full width
        for gate in gates:
            shared = db.Region(gate).edges() & sd.edges()
            assert shared.length() == 2 * gate.bbox().height(), f"gate at {gate.bbox()}"

    mirrored = diff.transformed(db.Trans(db.Trans.M90))
    assert (mirrored ^ diff).is_empty(), "the pair rows are not symmetric about the cell's axis"


# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

def metal_of(floorplan, net, layer):
    region = db.Region()
    for box in floorplan.router.shapes.get((layer, net), []):
        region.insert(db.Box(*box))
    return region.merged()


def test_mirrored_nets_are_drawn_as_images(built):
    floorplan, _ = built
    pair = {floorplan.pair.nets[token][index] for token in "AB" for index in (0, 1)}
    twins = sorted((net, image) for net, image in floorplan.image.items() if net < image and net not in pair)
    assert twins, "no net has a mirror image"
    flip = db.Trans(db.Trans.M90)
    for net, image in twins:
        bridged = net in floorplan.guards or image in floorplan.guards
        for layer in (1, 2, 3):
            own, other = metal_of(floorplan, net, layer), metal_of(floorplan, image, layer)
            if bridged:
                # the two bridges lie on different rows but carry the same metal
                assert abs(own.area() - other.area()) <= 0.01 * max(own.area(), 1), f"{net} and {image} on met{layer}"
            else:
                assert (own.transformed(flip) ^ other).is_empty(), f"{net} and {image} differ on met{layer}"


def test_cross_coupled_bridges_lie_between_symmetric_guards(built):
    floorplan, _ = built
    assert floorplan.guards, "no cross-coupled net was bridged"
    flip = db.Trans(db.Trans.M90)
    for net, (owner, rows) in floorplan.guards.items():
        guard = metal_of(floorplan, owner, 2)
        assert not guard.is_empty(), f"no guard drawn for {net}"
        assert (guard.transformed(flip) ^ guard).is_empty(), f"the guard of {net} is not symmetric"
        assert len(rows) == 3
