# ----------------------------------------------------------------------------
# test_benches.py    Sign-off benches on known and kit comparators
# ----------------------------------------------------------------------------

import re

import pytest

from kowla import spice
from kowla.design import ROOT

BENCHES = ROOT / "benches"
BEHAVIOURAL = ROOT / "tests" / "cases" / "comparator_behavioural.spice"
SCHEMATIC = ROOT / "cells" / "comparator_sky130.spice"
TYPICAL = spice.Corner("tt", "tt", 1.8, 27.0)


def simulate(bench, cell, folder, kit=None, params=None, edit=None):
    text = spice.read_bench(BENCHES / f"{bench}.sp")
    if edit:
        text = edit(text)
    deck = spice.assemble(text, [cell], kit, TYPICAL, params=params)
    return spice.values(spice.run(deck, folder, kit_name=kit))


def series_source(text):
    """The bench with 3 mV in series with the inn gate, so the trip point moves by +3 mV."""
    instance = re.compile(r"(?m)^(xdut\s+hp\s+)hn(\s)")
    assert instance.search(text), "the bench no longer instantiates xdut on hp and hn"
    return instance.sub(r"vshift hn_gate hn 3m\n\1hn_gate\2", text)


# ----------------------------------------------------------------------------
# Offset
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trip, hysteresis", [(0.01234, -0.00077), (-0.0473, 0.00055)])
def test_offset_recovers_trip_and_hysteresis(tmp_path, trip, hysteresis):
    found = simulate("offset", BEHAVIOURAL, tmp_path, params={"case_trip": trip, "case_hysteresis": hysteresis})
    assert found["offset_mv"] == [pytest.approx(trip * 1e3, abs=0.05)]
    assert found["hysteresis_mv"] == [pytest.approx(hysteresis * 1e3, abs=0.05)]


@pytest.mark.parametrize("trip", [0.2, -0.17])
def test_offset_outside_search_range_fails(tmp_path, trip):
    with pytest.raises(spice.SpiceError, match="offset_mv"):
        simulate("offset", BEHAVIOURAL, tmp_path, params={"case_trip": trip, "case_hysteresis": 0})


# ----------------------------------------------------------------------------
# Delay and energy about a shifted trip point
# ----------------------------------------------------------------------------

def test_delay_with_series_source(tmp_path):
    found = simulate("delay", SCHEMATIC, tmp_path, kit="sky130", edit=series_source)
    assert found["trip_mv"] == [pytest.approx(3.0, abs=0.1)]
    assert len(found["delay_ns"]) == 2
    assert all(0 < delay < 9 for delay in found["delay_ns"])


def test_energy_with_series_source(tmp_path):
    found = simulate("energy", SCHEMATIC, tmp_path, kit="sky130", edit=series_source)
    assert found["trip_mv"] == [pytest.approx(3.0, abs=0.1)]
    assert found["toggles"] == [4]
    assert 10 < found["energy_fj"][0] < 1000


def test_energy_fails_without_a_toggle_at_every_decision(tmp_path):
    # After a low decision this comparator trips 2 mV above the mean, so +1 mV stays low.
    with pytest.raises(spice.SpiceError, match="toggled"):
        simulate("energy", BEHAVIOURAL, tmp_path, params={"case_trip": 0.005, "case_hysteresis": -0.004})


# ----------------------------------------------------------------------------
# Kickback window
# ----------------------------------------------------------------------------

def test_kickback_ignores_a_reload_step(tmp_path):
    plain = simulate("kickback", SCHEMATIC, tmp_path / "plain", kit="sky130")
    stepped = simulate("kickback", SCHEMATIC, tmp_path / "stepped", kit="sky130", params={"reload_step": 0.1})
    assert len(plain["kickback_mv"]) == 4
    assert all(0 < kick < 50 for kick in plain["kickback_mv"])
    assert stepped["kickback_mv"] == pytest.approx(plain["kickback_mv"], abs=0.01)


def test_kickback_window_past_the_reload_sees_the_step(tmp_path):
    # The ideal comparator leaves its inputs alone, so only the reload can show.
    inside = simulate("kickback", BEHAVIOURAL, tmp_path / "inside", params={"reload_step": 0.1})
    past = simulate("kickback", BEHAVIOURAL, tmp_path / "past", params={"reload_step": 0.1, "window_margin": "-3n"})
    assert max(inside["kickback_mv"]) < 0.01
    assert past["kickback_mv"] == pytest.approx([50] * 4, abs=0.5)


# ----------------------------------------------------------------------------
# Runner
# ----------------------------------------------------------------------------

def test_values_allow_listed_failures():
    log = "trip_mv = 1.5\n meas tran probe when v(outp)=-1.000000e+00 failed!\ndelay_ns = 1.2\ndelay_ns = 1.3\n"
    with pytest.raises(spice.SpiceError, match="probe"):
        spice.values(log)
    assert spice.values(log, may_fail=["probe"]) == {"trip_mv": [1.5], "delay_ns": [1.2, 1.3]}


def test_read_bench_makes_includes_whole(tmp_path):
    (tmp_path / "parameters.spice").write_text(".param chold=2p\n")
    (tmp_path / "bench.sp").write_text('* bench\n.include "parameters.spice"\n.end\n')
    text = spice.read_bench(tmp_path / "bench.sp")
    assert f'.include "{tmp_path / "parameters.spice"}"' in text


def test_benches_share_circuit_and_search():
    # The four decks are kept alike by hand, so a change to one must reach all.
    def section(text, start, stop):
        return re.search(rf"(?ms)^{start}.*?^{stop}", text)[0]

    decks = {name: (BENCHES / f"{name}.sp").read_text() for name in ("offset", "delay", "energy", "kickback")}
    circuits = {section(text, "vdd ", "cloadn .*?$") for text in decks.values()}
    searches = {section(text, "foreach before", "end$") for text in decks.values()}
    assert len(circuits) == 1 and len(searches) == 1
