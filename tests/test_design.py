# ----------------------------------------------------------------------------
# test_design.py    Sized designs, kits and rendered netlists
# ----------------------------------------------------------------------------

import re

import pytest

from kowla import design, kits
from kowla.design import ROOT

SPEC = ROOT / "specs" / "accelerometer_quantizer.toml"
SKY130 = kits.kit("sky130")


def test_unknown_kit_is_refused():
    with pytest.raises(kits.KitError, match="nokit"):
        kits.kit("nokit")


def test_rendered_netlist_equals_the_committed_one():
    committed = (ROOT / "cells" / "comparator_sky130.spice").read_text()
    assert design.render_netlist(SPEC, "sky130") == committed


def test_every_device_carries_its_sizes_and_junctions():
    text = design.render_netlist(SPEC, "sky130")
    devices = [line for line in text.split("\n") if line.startswith("x")]
    assert len(devices) == 42
    for line in devices:
        assert re.search(r" w=\S+ l=\S+ nf=\d+ ad=\S+ as=\S+ pd=\S+ ps=\S+$", line), line


def test_junctions_of_a_single_finger():
    # one finger: one drain and one source strip, 0.29 um long
    text = design._junctions(design.Size(0.42, 0.15, 1), SKY130)
    assert text == "ad=0.1218 as=0.1218 pd=1.42 ps=1.42"


def test_junctions_of_eight_fingers_put_four_drains_inside():
    text = design._junctions(design.Size(6.72, 0.5, 8), SKY130)
    assert text == "ad=0.9744 as=1.218 pd=9.04 ps=11.3"


def test_junctions_take_a_size_written_as_a_table():
    written = {"w": 3.36, "l": 0.5, "nf": 8}
    assert design._junctions(written, SKY130) == design._junctions(design.Size(3.36, 0.5, 8), SKY130)


def write_design(folder, device_lines):
    (folder / "designs" / "sky130").mkdir(parents=True)
    (folder / "templates").mkdir()
    (folder / "templates" / "comparator.spice.j2").write_text((ROOT / "templates" / "comparator.spice.j2").read_text())
    text = (ROOT / "designs" / "sky130" / "accelerometer.toml").read_text()
    for old, new in device_lines.items():
        text = re.sub(rf"(?m)^{old}\s*=.*$", new, text)
    (folder / "designs" / "sky130" / "accelerometer.toml").write_text(text)


def test_off_grid_finger_is_refused(tmp_path):
    write_design(tmp_path, {"latch_in": "latch_in = { w = 1.402, l = 0.25 }"})
    with pytest.raises(design.DesignError, match="off the sky130 grid"):
        design.render_netlist(SPEC, "sky130", root=tmp_path)


def test_on_grid_finger_just_inside_is_taken(tmp_path):
    write_design(tmp_path, {"latch_in": "latch_in = { w = 1.405, l = 0.25 }"})
    assert "w=1.405" in design.render_netlist(SPEC, "sky130", root=tmp_path)


def test_missing_role_is_refused(tmp_path):
    write_design(tmp_path, {"latch_in": ""})
    with pytest.raises(design.DesignError, match="no size for latch_in"):
        design.render_netlist(SPEC, "sky130", root=tmp_path)


def test_garbled_design_is_refused(tmp_path):
    write_design(tmp_path, {"latch_in": "latch_in = { w = , l = 0.25 }"})
    with pytest.raises(design.DesignError, match="not valid TOML"):
        design.render_netlist(SPEC, "sky130", root=tmp_path)


def test_missing_spec_is_refused(tmp_path):
    with pytest.raises(design.DesignError, match="does not exist"):
        design.load_spec(tmp_path / "absent.toml")


def test_bench_parameters_come_from_the_spec_file():
    text = design.render_bench_parameters(SPEC)
    assert ".param chold=2e-12" in text
    assert ".param cload=5e-15" in text
    assert text == (ROOT / "benches" / "accelerometer_quantizer.spice").read_text()
