# ----------------------------------------------------------------------------
# test_layout_rules.py    Own layout rule check on toy pairs
# ----------------------------------------------------------------------------

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from kowla.layout import rules

CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("pair_layout", CASES / "pair_layout.py")
pair_layout = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pair_layout)


def run(tmp_path, **variation):
    path = pair_layout.build(tmp_path / "pair.gds", **variation)
    return {result.rule: result for result in rules.check(path)}


def failed(results):
    return {rule for rule, result in results.items() if not result.passed}


# ----------------------------------------------------------------------------
# Clean pair
# ----------------------------------------------------------------------------

def test_clean_pair_passes(tmp_path):
    results = run(tmp_path)
    assert failed(results) == set()
    assert "8 gate edges" in results["drain_match"].detail
    assert "2 rows of 10 and 10 gates" in results["end_dummies"].detail


def test_command_exit_codes(tmp_path):
    clean = pair_layout.build(tmp_path / "clean.gds")
    broken = pair_layout.build(tmp_path / "broken.gds", ring_gap=5)
    command = [sys.executable, "-m", "kowla.layout.rules"]

    passed = subprocess.run(command + [str(clean)], capture_output=True, text=True)
    assert passed.returncode == 0
    assert [line.split()[:2] for line in passed.stdout.splitlines()] == [
        ["layout", "PASS"], ["guard_ring", "PASS"],
        ["end_dummies", "PASS"], ["drain_match", "PASS"]]

    refused = subprocess.run(command + [str(broken)], capture_output=True, text=True)
    assert refused.returncode == 1
    assert "guard_ring   FAIL" in refused.stdout


# ----------------------------------------------------------------------------
# Guard ring
# ----------------------------------------------------------------------------

def test_ring_gap_of_one_grid_fails(tmp_path):
    results = run(tmp_path, ring_gap=5)
    assert failed(results) == {"guard_ring"}
    assert "no closed p+ tap ring" in results["guard_ring"].detail


def test_ring_implant_gap_of_one_grid_fails(tmp_path):
    results = run(tmp_path, implant_gap=5)
    assert failed(results) == {"guard_ring"}
    assert "no closed p+ tap ring" in results["guard_ring"].detail


def test_ring_not_tied_to_vss_fails(tmp_path):
    results = run(tmp_path, ring_tied=False)
    assert failed(results) == {"guard_ring"}
    assert "unlabelled" in results["guard_ring"].detail


# ----------------------------------------------------------------------------
# End dummies
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("end", ["first", "last"])
def test_missing_dummy_fails(tmp_path, end):
    results = run(tmp_path, drop_dummy=end)
    assert failed(results) == {"end_dummies"}
    assert f"row 1 {end} gate is on inp" in results["end_dummies"].detail


def test_dummy_off_tail_fails(tmp_path):
    results = run(tmp_path, float_dummy=True)
    assert failed(results) == {"end_dummies"}
    assert "row 1 first dummy touches" in results["end_dummies"].detail


# ----------------------------------------------------------------------------
# Drain nets
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("larger", ["dip", "din"])
def test_extra_drain_strip_fails(tmp_path, larger):
    results = run(tmp_path, island=larger)
    assert failed(results) == {"drain_match"}
    assert f"{larger} 1.450000 um2 12.900 um" in results["drain_match"].detail


@pytest.mark.parametrize("larger", ["dip", "din"])
def test_drain_one_grid_larger_fails(tmp_path, larger):
    results = run(tmp_path, grow=larger)
    assert failed(results) == {"drain_match"}
    assert f"{larger} 1.161450 um2 10.330 um" in results["drain_match"].detail


@pytest.mark.parametrize("quantity", rules.QUANTITIES)
@pytest.mark.parametrize("larger", ["dip", "din"])
def test_each_drain_comparison_in_both_orders(quantity, larger):
    even = rules.Drain(area=290000, perimeter=2580, edges=2)
    bigger = rules.Drain(**{**even.__dict__, quantity: getattr(even, quantity) + 1})
    dip, din = (bigger, even) if larger == "dip" else (even, bigger)
    assert rules.compare_drains(dip, din) == [quantity]
    assert rules.compare_drains(even, even) == []


# ----------------------------------------------------------------------------
# Missing and garbled input
# ----------------------------------------------------------------------------

def assert_all_fail(results):
    assert failed(results) == {"layout", *rules.RULES}


def test_missing_gds_fails(tmp_path):
    results = {result.rule: result for result in rules.check(tmp_path / "none.gds")}
    assert_all_fail(results)
    assert "not found" in results["layout"].detail


@pytest.mark.parametrize("content", ["garbage", "empty", "truncated"])
def test_unreadable_gds_fails(tmp_path, content):
    path = tmp_path / "bad.gds"
    if content == "garbage":
        path.write_bytes(b"not a layout\n")
    elif content == "empty":
        path.write_bytes(b"")
    else:
        whole = pair_layout.build(tmp_path / "whole.gds").read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    results = {result.rule: result for result in rules.check(path)}
    assert_all_fail(results)
    assert "unreadable" in results["layout"].detail


def test_missing_cell_fails(tmp_path):
    path = pair_layout.build(tmp_path / "pair.gds", cell_name="other")
    results = {result.rule: result for result in rules.check(path)}
    assert_all_fail(results)
    assert "cell comparator not in" in results["layout"].detail


def test_missing_inp_label_fails(tmp_path):
    results = run(tmp_path, labels=("inn", "vss"))
    assert_all_fail(results)
    assert "label inp missing" in results["end_dummies"].detail


def test_missing_vss_label_fails(tmp_path):
    results = run(tmp_path, labels=("inp", "inn"))
    assert failed(results) == {"layout", "guard_ring"}
