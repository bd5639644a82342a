# ----------------------------------------------------------------------------
# test_benches.py    Sign-off benches on known and kit comparators
# ----------------------------------------------------------------------------

import math
import re

import pytest

from kowla import design, spice
from kowla.design import ROOT

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
BEHAVIOURAL = CASES / "comparator_behavioural.spice"
SCHEMATIC = ROOT / "cells" / "comparator_sky130.spice"
TYPICAL = spice.Corner("tt", "tt", 1.8, 27.0)
DECISION = design.DECISION_BENCHES


def simulate(bench, cells, folder, kit=None, params=None, edit=None):
    text = spice.read_bench(BENCHES / f"{bench}.sp")
    if edit:
        text = edit(text)
    cells = cells if isinstance(cells, list) else [cells]
    deck = spice.assemble(text, cells, kit, TYPICAL, params=params)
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


@pytest.mark.parametrize("bench", DECISION)
@pytest.mark.parametrize("trip", [0.2, -0.17])
def test_trip_point_outside_search_range_fails(tmp_path, bench, trip):
    with pytest.raises(spice.SpiceError, match="no_trip_point"):
        simulate(bench, BEHAVIOURAL, tmp_path, params={"case_trip": trip, "case_hysteresis": 0})


# ----------------------------------------------------------------------------
# Reading a decision
# ----------------------------------------------------------------------------
# A read needs each output within a tenth of the supply of its rail. Each
# level is set just inside and just outside that band, on either rail.

RAIL_CASES = [
    ("case_outp_low", 0.09, True), ("case_outp_low", 0.11, False),
    ("case_outp_high", 0.91, True), ("case_outp_high", 0.89, False),
    ("case_outn_low", 0.09, True), ("case_outn_low", 0.11, False),
    ("case_outn_high", 0.91, True), ("case_outn_high", 0.89, False),
]


@pytest.mark.parametrize("bench", DECISION)
@pytest.mark.parametrize("level, fraction, taken", RAIL_CASES)
def test_outputs_must_lie_near_their_rails(tmp_path, bench, level, fraction, taken):
    params = {"case_trip": 0.01234, "case_hysteresis": 0, level: fraction}
    if taken:
        found = simulate(bench, BEHAVIOURAL, tmp_path, params=params)
        first = found["offset_mv" if bench == "offset" else "trip_mv"]
        assert first == [pytest.approx(12.34, abs=0.05)]
    else:
        with pytest.raises(spice.SpiceError, match="outputs_off_rails"):
            simulate(bench, BEHAVIOURAL, tmp_path, params=params)


@pytest.mark.parametrize("bench", DECISION)
def test_outputs_high_together_are_refused(tmp_path, bench):
    params = {"case_trip": 0.01234, "case_hysteresis": 0, "case_outn_low": 1}
    with pytest.raises(spice.SpiceError, match="outputs_off_rails"):
        simulate(bench, BEHAVIOURAL, tmp_path, params=params)


@pytest.mark.parametrize("bench", DECISION)
@pytest.mark.parametrize("case", ["comparator_outn_midrail.spice", "comparator_outn_stuck.spice"])
def test_kit_cell_with_a_broken_outn_is_refused(tmp_path, kit_core, bench, case):
    with pytest.raises(spice.SpiceError, match="outputs_off_rails"):
        simulate(bench, [kit_core, CASES / case], tmp_path, kit="sky130")


def stop_early(text):
    """The bench with every transient halted at 1 us, before any read."""
    assert text.count("\n.control\n") == 1
    return text.replace("\n.control\n", "\n.control\nstop when time > 1u\n")


@pytest.mark.parametrize("bench", DECISION)
def test_a_transient_that_stops_early_is_not_read(tmp_path, bench):
    with pytest.raises(spice.SpiceError, match="stopped_transient"):
        simulate(bench, BEHAVIOURAL, tmp_path, edit=stop_early)


# ----------------------------------------------------------------------------
# Decisions after the high phase
# ----------------------------------------------------------------------------
# With a latch time constant tau, inputs within exp(-9 ns / tau) volts of the
# trip point are decided after the read, 9 ns into the high phase. That is
# 126 uV at 1 ns, past the 50 uV step of the check, and 26 uV at 0.85 ns.

@pytest.mark.parametrize("bench", DECISION)
@pytest.mark.parametrize("tau", [1e-9, 2e-9])
def test_late_decisions_are_refused(tmp_path, bench, tau):
    params = {"case_trip": 0.01234, "case_hysteresis": -0.00077, "case_tau": tau}
    with pytest.raises(spice.SpiceError, match="late_decision"):
        simulate(bench, BEHAVIOURAL, tmp_path, params=params)


def test_decisions_late_within_the_resolution_are_taken(tmp_path):
    params = {"case_trip": 0.01234, "case_hysteresis": -0.00077, "case_tau": 0.85e-9}
    found = simulate("offset", BEHAVIOURAL, tmp_path, params=params)
    assert found["offset_mv"] == [pytest.approx(12.34, abs=0.05)]
    assert found["hysteresis_mv"] == [pytest.approx(-0.77, abs=0.1)]


def test_delay_follows_the_latch_time_constant(tmp_path):
    params = {"case_trip": 0.01234, "case_hysteresis": 0, "case_tau": 0.5e-9}
    delays = simulate("delay", BEHAVIOURAL, tmp_path, params=params)["delay_ns"]
    assert delays == pytest.approx([0.5e-9 * math.log(1 / 1e-3) * 1e9] * 4, rel=0.02)


# ----------------------------------------------------------------------------
# Delay
# ----------------------------------------------------------------------------

def test_delay_with_series_source(tmp_path):
    found = simulate("delay", SCHEMATIC, tmp_path, kit="sky130", edit=series_source)
    assert found["trip_mv"] == [pytest.approx(3.0, abs=0.1)]
    assert len(found["delay_ns"]) == 4
    assert all(0 < delay < 9 for delay in found["delay_ns"])


def test_delay_times_the_slower_output(tmp_path, kit_core):
    # outp rising, outn falling, outp falling, outn rising
    plain = simulate("delay", SCHEMATIC, tmp_path / "plain", kit="sky130")["delay_ns"]
    slow = simulate("delay", [kit_core, CASES / "comparator_outn_slow.spice"], tmp_path / "slow",
                    kit="sky130")["delay_ns"]
    assert slow[0] == pytest.approx(plain[0], rel=0.01) and slow[2] == pytest.approx(plain[2], rel=0.01)
    assert slow[1] > plain[1] + 0.1 and slow[3] > plain[3] + 0.1
    assert max(slow) in (slow[1], slow[3])


# ----------------------------------------------------------------------------
# Energy
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def shifted_energy(tmp_path_factory):
    return simulate("energy", SCHEMATIC, tmp_path_factory.mktemp("energy"), kit="sky130", edit=series_source)


def test_energy_with_series_source(shifted_energy):
    assert shifted_energy["trip_mv"] == [pytest.approx(3.0, abs=0.1)]
    assert shifted_energy["toggles"] == [4]
    assert 10 < shifted_energy["energy_fj"][0] < 1000
    assert 0 < shifted_energy["clock_fj"][0] < shifted_energy["energy_fj"][0]


# Oxide thickness and gate overlap per width, from the tt models of the bins
# of the clock inverter's devices (ngspice showmod).
OXIDE = {"nfet": 4.148e-9, "pfet": 4.23e-9}
OVERLAP = {"nfet": 2 * 2.449e-10, "pfet": 2 * 5.249e-11}
PERMITTIVITY = 3.9 * 8.854e-12


def clock_gate_capacitance(netlist):
    """Oxide and overlap capacitance of every gate on clk, in farads."""
    total = 0.0
    for line in netlist.read_text().split("\n"):
        words = line.split()
        if not words or words[0][0].lower() != "x" or len(words) < 6 or words[2] != "clk":
            continue
        kind = "nfet" if "nfet" in words[5] else "pfet"
        size = dict(word.split("=", 1) for word in words[6:] if "=" in word)
        width, length = float(size["w"]) * 1e-6, float(size["l"]) * 1e-6
        total += PERMITTIVITY / OXIDE[kind] * width * length + OVERLAP[kind] * width
    return total


def test_clock_share_against_the_gate_capacitance(shifted_energy):
    capacitance = clock_gate_capacitance(SCHEMATIC)
    assert 1e-15 < capacitance < 10e-15
    hand = capacitance * TYPICAL.vdd ** 2 * 1e15
    assert shifted_energy["clock_fj"] == [pytest.approx(hand, rel=0.3)]


def test_energy_fails_without_a_toggle_at_every_decision(tmp_path):
    # After a low decision this comparator trips 2 mV above the mean, so +1 mV stays low.
    with pytest.raises(spice.SpiceError, match="missed_toggle"):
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
# Runner and rendering
# ----------------------------------------------------------------------------

def test_values_allow_listed_failures():
    log = "trip_mv = 1.5\n meas tran probe when v(outp)=-1.000000e+00 failed!\ndelay_ns = 1.2\ndelay_ns = 1.3\n"
    with pytest.raises(spice.SpiceError, match="probe"):
        spice.values(log)
    assert spice.values(log, may_fail=["probe"]) == {"trip_mv": [1.5], "delay_ns": [1.2, 1.3]}


@pytest.mark.parametrize("line", ["delay_ns = 1.2ns", "delay_ns = nan", "delay_ns = "])
def test_values_refuse_a_figure_that_is_not_a_number(line):
    with pytest.raises(spice.SpiceError, match="not a number"):
        spice.values(f"trip_mv = 1.5\n{line}\n")


def test_read_bench_makes_includes_whole(tmp_path):
    (tmp_path / "parameters.spice").write_text(".param chold=2p\n")
    (tmp_path / "bench.sp").write_text('* bench\n.include "parameters.spice"\n.end\n')
    text = spice.read_bench(tmp_path / "bench.sp")
    assert f'.include "{tmp_path / "parameters.spice"}"' in text


def test_decks_print_only_figures():
    # The timing measures would print their own 'name = value' lines, which are not figures.
    printed = {"trip_mv", "toggles", "offset_mv", "hysteresis_mv", "delay_ns", "energy_fj", "clock_fj", "kickback_mv"}
    for name, text in design.render_benches(ROOT / "specs" / "accelerometer_quantizer.toml").items():
        assert set(re.findall(r'(?m)^\s*echo "(\w+) = ', text)) <= printed, name
        for line in re.findall(r"(?m)^\s*meas\s+tran\s+\w+\s+trig\s.*$", text):
            assert line.rstrip().endswith("> /dev/null"), line
