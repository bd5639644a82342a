# ----------------------------------------------------------------------------
# test_noise.py    Noise bench: fit, source sizing, parsing and full runs
# ----------------------------------------------------------------------------

import json
import math
import re
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

from kowla import noise, spice
from kowla.design import ROOT

CASES = Path(__file__).parent / "cases"
CELL = ROOT / "cells" / "comparator_sky130.spice"
RUNS = ROOT / "build" / "runs" / "test_noise"

LEVELS = [-1.0e-3, -0.5e-3, 0.0, 0.5e-3, 1.0e-3]


def expected_counts(levels, mean, sigma, decisions=400):
    return [int(round(decisions * stats.norm.cdf((x - mean) / sigma))) for x in levels]


# ----------------------------------------------------------------------------
# Gaussian fit
# ----------------------------------------------------------------------------

def test_fit_recovers_mean_and_sigma():
    fit = noise.fit_cdf(LEVELS, expected_counts(LEVELS, 0.1e-3, 0.8e-3), 400)
    assert fit.rising
    assert fit.mean == pytest.approx(0.1e-3, abs=0.02e-3)
    assert fit.sigma == pytest.approx(0.8e-3, rel=0.02)


def test_fit_of_counts_that_stalled_a_quasi_newton_search():
    levels = [-0.7605978e-3, -0.3824945e-3, -4.391125e-6, 0.3737122e-3, 0.7518156e-3]
    fit = noise.fit_cdf(levels, [18, 91, 189, 313, 374], 400)
    assert fit.rising and 0.4e-3 < fit.sigma < 0.6e-3


@pytest.mark.parametrize("ones", [[0] * 5, [400] * 5])
def test_fit_refuses_all_zero_and_all_full(ones):
    with pytest.raises(noise.NoiseError, match="strictly between"):
        noise.fit_cdf(LEVELS, ones, 400)


@pytest.mark.parametrize("ones, inside", [
    ([0, 20, 200, 380, 400], False),
    ([0, 21, 200, 379, 400], True),
    ([0, 0, 200, 400, 400], False),
    ([0, 0, 21, 400, 400], False),
    ([0, 0, 21, 379, 400], True),
])
def test_fit_needs_two_levels_strictly_inside(ones, inside):
    if inside:
        assert noise.fit_cdf(LEVELS, ones, 400).sigma > 0
    else:
        with pytest.raises(noise.NoiseError, match="strictly between"):
            noise.fit_cdf(LEVELS, ones, 400)


def test_reversed_counts_give_the_mirrored_fit():
    ones = [30, 90, 230, 330, 385]
    forward = noise.fit_cdf(LEVELS, ones, 400)
    backward = noise.fit_cdf(LEVELS, ones[::-1], 400)
    center = np.mean(LEVELS)
    assert forward.rising and not backward.rising
    assert backward.sigma == pytest.approx(forward.sigma, rel=1e-6)
    assert backward.mean - center == pytest.approx(center - forward.mean, abs=1e-9)


def test_fit_needs_400_decisions_at_every_level():
    ones = [30, 90, 200, 310, 370]
    assert noise.fit_cdf(LEVELS, ones, [400] * 5).sigma > 0
    with pytest.raises(noise.NoiseError, match="399 decisions"):
        noise.fit_cdf(LEVELS, ones, [400, 400, 399, 400, 400])


@pytest.mark.parametrize("levels, ones, decisions, message", [
    (LEVELS[:4], [30, 90, 200, 310], 400, "fit needs 5"),
    (LEVELS, [30, 90, 200, 310], 400, "against"),
    (LEVELS, [30, 90, -1, 310, 370], 400, "outside 0"),
    (LEVELS, [30, 90, 401, 310, 370], 400, "outside 0"),
    (LEVELS, [30, 90, float("nan"), 310, 370], 400, "not finite"),
    (LEVELS, [30, 90, 200.5, 310, 370], 400, "whole number"),
    ([0.0, 0.0, 1e-3, 2e-3, 3e-3], [30, 90, 200, 310, 370], 400, "share"),
    (LEVELS, ["a", 90, 200, 310, 370], 400, "not numbers"),
])
def test_fit_refuses_malformed_counts(levels, ones, decisions, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.fit_cdf(levels, ones, decisions)


@pytest.mark.parametrize("offset", [2.0e-3, -2.0e-3])
def test_levels_at_two_sigma_pass(offset):
    noise.check_levels([0.0, offset], 0.0, 1e-3)


@pytest.mark.parametrize("levels", [[0.0, 2.001e-3], [-2.001e-3, 0.0], [2.001e-3, -1e-3], [-1e-3, 2.001e-3]])
def test_levels_past_two_sigma_fail(levels):
    with pytest.raises(noise.NoiseError, match="outside"):
        noise.check_levels(levels, 0.0, 1e-3)


# ----------------------------------------------------------------------------
# Source sizing and checks
# ----------------------------------------------------------------------------

def test_source_rms():
    assert noise.source_rms(2e-16, 10e-12) == pytest.approx(math.sqrt(2e-16 / 20e-12))


def test_samples_repeat_with_the_seed_and_differ_between_streams():
    first = noise.draw((1, 0, 0), 1e-3, 3, 2000)
    assert np.array_equal(first, noise.draw((1, 0, 0), 1e-3, 3, 2000))
    assert not np.array_equal(first, noise.draw((1, 0, 1), 1e-3, 3, 2000))
    assert first.std() == pytest.approx(1e-3, rel=0.03)


def test_split_samples_keep_the_coarse_mean_and_double_the_variance():
    coarse = noise.draw((2,), 1e-3, 2, 500)
    fine = noise.draw((2,), 1e-3, 2, 500, fine=2)
    assert fine.shape == (2, 1000)
    assert np.allclose(fine.reshape(2, 500, 2).mean(axis=-1), coarse)
    assert fine.std() == pytest.approx(1e-3 * math.sqrt(2), rel=0.05)


def test_windowed_source_is_zero_outside_its_window():
    samples = np.arange(1.0, 21.0).reshape(2, 10)
    text = noise.windowed(samples, 10, 1e-9, 3, 6)
    numbers = [float(value) for value in re.findall(r"-?\d\.\d+e[+-]\d+", text)]
    times, values = numbers[0::2], numbers[1::2]
    assert times == pytest.approx([0, 3e-9, 4e-9, 5e-9, 6e-9, 13e-9, 14e-9, 15e-9, 16e-9])
    assert values == pytest.approx([0, 0, 5, 6, 0, 0, 15, 16, 0])


def test_sample_grid_must_increase():
    assert noise.grid([1e-9, 2e-9], 4e-9).startswith("pwl(0.0000000000e+00 0 1.0000000000e-09 0")
    with pytest.raises(noise.NoiseError, match="strictly increasing"):
        noise.grid([2e-9, 1e-9], 4e-9)


@pytest.mark.parametrize("density, step", [(0, 1e-11), (-1e-16, 1e-11), (1e-16, 0), (float("nan"), 1e-11)])
def test_source_refuses_bad_values(density, step):
    with pytest.raises(noise.NoiseError):
        noise.source_rms(density, step)


def test_white_density_removes_flicker():
    frequency = np.logspace(6, 10, 81)
    assert noise.white_density(frequency, 2e-16 + 5e-9 / frequency, 1e8, 1e9) == pytest.approx(2e-16, rel=1e-6)


@pytest.mark.parametrize("frequency, density, message", [
    (np.array([1e8, 2e8]), np.array([1e-16, 1e-16]), "2 points"),
    (np.logspace(8, 9, 5), np.array([1e-16, np.nan, 1e-16, 1e-16, 1e-16]), "not finite"),
    (np.logspace(8, 9, 5), -np.ones(5), "white noise density"),
    (np.logspace(8, 9, 5), np.ones(4), "unequal"),
])
def test_white_density_refuses_bad_spectra(frequency, density, message):
    with pytest.raises(noise.NoiseError, match=message):
        noise.white_density(frequency, density, 1e8, 1e9)


def test_step_limit():
    noise.check_step(20e-12, 200e-12)
    with pytest.raises(noise.NoiseError, match="over a tenth"):
        noise.check_step(20.02e-12, 200e-12)
    with pytest.raises(noise.NoiseError, match="integration time"):
        noise.check_step(20e-12, 0.0)


@pytest.mark.parametrize("transient, reference, good", [
    (1.10, 1.0, True), (0.90, 1.0, True), (1.0, 1.10, True),
    (1.1002, 1.0, False), (0.8998, 1.0, False), (1.0, 1.1115, False), (1.0, 0.909, False),
    (0.0, 1.0, False),
])
def test_source_match_limit(transient, reference, good):
    if good:
        noise.check_match(transient, reference)
    else:
        with pytest.raises(noise.NoiseError):
            noise.check_match(transient, reference)


def test_hand_value():
    kt = noise.BOLTZMANN * 300.15
    expected = math.sqrt(4 * kt * 1.2 / (15 * 10e-15 * 0.9))
    assert noise.hand_sigma(27.0, 1.2, 15, 10e-15, 0.9) == pytest.approx(expected)
    with pytest.raises(noise.NoiseError):
        noise.hand_sigma(27.0, 1.2, 15, 0.0, 0.9)


def test_referred_noise_and_total():
    kt = noise.BOLTZMANN * 300.15
    reset, latch = noise.referred(27.0, 4e-15, 10.0, 4e-16, 0.2e-9)
    assert reset == pytest.approx(2 * kt / 4e-15 / 100)
    assert latch == pytest.approx(4e-16 / 0.4e-9 / 100)
    assert noise.total_density(2e-16, reset, latch, 0.25e-9) == pytest.approx(2e-16 + 0.5e-9 * (reset + latch))
    with pytest.raises(noise.NoiseError):
        noise.referred(27.0, 4e-15, 0.0, 4e-16, 0.2e-9)


# ----------------------------------------------------------------------------
# Clock plan
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("step", [10e-12, 15e-12, 17.5e-12, 25e-12, 50e-12, 100e-12])
def test_edges_fall_between_noise_breakpoints(step):
    timing = noise.plan_timing(step, high=2e-9)
    for fraction in timing.fractions():
        assert 0.1 < fraction < 0.9
    for time in (timing.rise, timing.open, timing.rise + timing.high * step, timing.stop(10)):
        assert 0.1 < (time / step) % 1 < 0.9
    assert timing.period / step == pytest.approx(round(timing.period / step))
    assert timing.open + timing.edge < timing.rise
    assert timing.open + timing.edge + timing.open_width > timing.rise + timing.width + timing.edge


def test_period_limit():
    assert noise.plan_timing(20e-12, high=38.5e-9, low=1.5e-9).period <= 40e-9
    with pytest.raises(noise.NoiseError, match="over 40 ns"):
        noise.plan_timing(20e-12, high=38.52e-9, low=1.5e-9)


# ----------------------------------------------------------------------------
# Reading a decision
# ----------------------------------------------------------------------------

# outp and outn as fractions of the supply, and the decision they give
RAIL_READS = [
    (0.91, 0.00, 1), (0.89, 0.00, None), (1.00, 0.09, 1), (1.00, 0.11, None),
    (0.09, 1.00, 0), (0.11, 1.00, None), (0.00, 0.91, 0), (0.00, 0.89, None),
    (1.00, 0.00, 1), (0.00, 1.00, 0),
    (1.00, 1.00, None), (0.00, 0.00, None), (0.50, 0.50, None), (0.91, 0.89, None), (0.89, 0.91, None),
]


def expected(read):
    return noise.UNDECIDED if read is None else read


@pytest.mark.parametrize("supply", [1.8, 1.2])
@pytest.mark.parametrize("outp, outn, read", RAIL_READS)
def test_decision_needs_each_output_near_its_own_rail(outp, outn, read, supply):
    assert noise.decision(outp * supply, outn * supply, supply) == expected(read)


def test_decision_reads_arrays_as_single_reads():
    outp, outn, reads = zip(*RAIL_READS)
    found = noise.decision(np.array(outp) * 1.8, np.array(outn) * 1.8, 1.8)
    assert found.tolist() == [expected(read) for read in reads]


@pytest.mark.parametrize("outp, outn, supply", [
    ("high", 0.0, 1.8), (0.0, "", 1.8), (1.8, None, 1.8), (float("nan"), 0.0, 1.8), (0.0, float("nan"), 1.8),
    ([1.8, float("inf")], [0.0, 0.0], 1.8), (1.8, 0.0, 0.0), (1.8, 0.0, float("nan")),
])
def test_decision_refuses_garbled_reads(outp, outn, supply):
    with pytest.raises(noise.NoiseError):
        noise.decision(outp, outn, supply)


def window_reads(up=(1.8, 0.0), dn=(0.0, 1.8)):
    return {"up_outp": [up[0]], "up_outn": [up[1]], "dn_outp": [dn[0]], "dn_outn": [dn[1]]}


def test_window_keeps_or_follows_the_reversal():
    assert noise.kept_decisions(window_reads(), 1.8)
    assert noise.kept_decisions(window_reads(up=(0.91 * 1.8, 0.09 * 1.8), dn=(0.09 * 1.8, 0.91 * 1.8)), 1.8)
    assert not noise.kept_decisions(window_reads(up=(0.0, 1.8)), 1.8)
    assert not noise.kept_decisions(window_reads(dn=(1.8, 0.0)), 1.8)
    assert not noise.kept_decisions(window_reads(up=(0.0, 1.8), dn=(1.8, 0.0)), 1.8)


@pytest.mark.parametrize("up, dn", [
    ((0.89 * 1.8, 0.0), (0.0, 1.8)), ((1.8, 0.11 * 1.8), (0.0, 1.8)),
    ((1.8, 0.0), (0.11 * 1.8, 1.8)), ((1.8, 0.0), (0.0, 0.89 * 1.8)),
    ((1.8, 0.9), (0.0, 1.8)), ((1.8, 0.0), (0.0, 0.0)),
])
def test_window_refuses_outputs_off_their_rails(up, dn):
    with pytest.raises(noise.NoiseError, match="undecided"):
        noise.kept_decisions(window_reads(up, dn), 1.8)


def test_window_needs_all_four_reads():
    found = window_reads()
    del found["dn_outn"]
    with pytest.raises(noise.NoiseError, match="no 'dn_outn"):
        noise.kept_decisions(found, 1.8)


# ----------------------------------------------------------------------------
# Logs and output files
# ----------------------------------------------------------------------------

def bisection_trials(trip=1.234e-3):
    low, high = -noise.BRACKET, noise.BRACKET + noise.SKEW
    levels, ones = [low, high], [False, True]
    for _ in range(15):
        middle = (low + high) / 2
        one = middle > trip
        levels.append(middle)
        ones.append(one)
        low, high = (low, middle) if one else (middle, high)
    outp = [1.8 if one else 0.0 for one in ones]
    outn = [0.0 if one else 1.8 for one in ones]
    return levels, ones, outp, outn


def test_bisection_from_trials():
    levels, _, outp, outn = bisection_trials()
    assert noise.bisect(levels, outp, outn, 1.8) == pytest.approx(1.234e-3, abs=1e-5)
    with pytest.raises(noise.NoiseError, match="bracket"):
        noise.bisect(levels, [1.8] + outp[1:], [0.0] + outn[1:], 1.8)
    with pytest.raises(noise.NoiseError, match="bracket"):
        noise.bisect(levels, outp[:1] + [0.0] + outp[2:], outn[:1] + [1.8] + outn[2:], 1.8)
    with pytest.raises(noise.NoiseError, match="wide"):
        noise.bisect(levels[:10], outp[:10], outn[:10], 1.8)
    with pytest.raises(noise.NoiseError, match="against"):
        noise.bisect(levels, outp, outn[:-1], 1.8)
    with pytest.raises(noise.NoiseError, match="against"):
        noise.bisect(levels, outp[:-1], outn, 1.8)


@pytest.mark.parametrize("one", [True, False])
@pytest.mark.parametrize("outp, outn, read", RAIL_READS)
def test_bisection_takes_each_trial_by_the_rail_rule(one, outp, outn, read):
    levels, ones, trial_outp, trial_outn = bisection_trials()
    trial = ones.index(one, 2)
    trial_outp[trial], trial_outn[trial] = outp * 1.8, outn * 1.8
    if read is None:
        with pytest.raises(noise.NoiseError, match=f"trial {trial + 1} left the outputs undecided"):
            noise.bisect(levels, trial_outp, trial_outn, 1.8)
    elif read == one:
        assert noise.bisect(levels, trial_outp, trial_outn, 1.8) == pytest.approx(1.234e-3, abs=1e-5)
    else:
        with pytest.raises(noise.NoiseError, match="outside the remaining bracket"):
            noise.bisect(levels, trial_outp, trial_outn, 1.8)


def test_missing_and_garbled_logs_fail(tmp_path):
    with pytest.raises(noise.NoiseError, match="no 'supply"):
        noise.figure({}, "supply")
    with pytest.raises(noise.NoiseError, match="3 'trial_level' lines"):
        noise.figure({"trial_level": [1.0, 2.0, 3.0]}, "trial_level", 17)
    for garbled in ("trial_outp = 1.8V", "trial_outn = nan", "trial_outn = "):
        with pytest.raises(spice.SpiceError, match="not a number"):
            spice.values(f"trial_level = -0.15\n{garbled}\ntrial_level = 0.15\n")
    with pytest.raises(noise.NoiseError, match="temperature"):
        noise.temperature("no analysis ran")
    with pytest.raises(noise.NoiseError, match="not written"):
        noise.read_columns(tmp_path / "missing.txt", ["a"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1\n1e-9 nan-ish\n")
    with pytest.raises(noise.NoiseError, match="garbled"):
        noise.read_columns(garbled, ["a"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(noise.NoiseError, match="columns"):
        noise.read_columns(short, ["a"])


def write_decisions(path, period, rows, copies, reads=None):
    lines = []
    for k in range(rows):
        values = []
        for copy in range(copies):
            high = (k + copy) % 3 == 0
            outp, outn = (reads or {}).get((k, copy), (1.8, 0.0) if high else (0.0, 1.8))
            values += [k * period, outp, k * period, outn]
        lines.append(" ".join(f"{value:.10e}" for value in values))
    Path(path).write_text("\n".join(lines) + "\n")


def test_decisions_are_counted(tmp_path):
    path = tmp_path / "decisions.txt"
    write_decisions(path, 3e-9, 13, 2, reads={(5, 1): (0.9, 0.9)})
    ones, undecided = noise.read_decisions(path, 2, 12, 3e-9, 1.8, warmup=2)
    assert ones == [sum((k % 3 == 0) for k in range(3, 13)), sum(((k + 1) % 3 == 0) for k in range(3, 13) if k != 5)]
    assert undecided == 1


def test_decisions_take_the_rail_rule(tmp_path):
    # copy 0 is high at rows 3, 6, 9 and 12 and low elsewhere
    near = {(3, 0): (0.91 * 1.8, 0.09 * 1.8), (4, 0): (0.09 * 1.8, 0.91 * 1.8),
            (6, 0): (0.89 * 1.8, 0.0), (7, 0): (0.0, 0.89 * 1.8), (9, 0): (1.8, 0.11 * 1.8),
            (10, 0): (0.11 * 1.8, 1.8), (11, 0): (0.0, 0.0), (12, 0): (1.8, 1.8),
            (1, 0): (0.0, 0.0), (2, 0): (1.8, 1.8)}
    path = tmp_path / "decisions.txt"
    write_decisions(path, 3e-9, 13, 2, reads=near)
    ones, undecided = noise.read_decisions(path, 2, 12, 3e-9, 1.8, warmup=2)
    assert ones[0] == 1 and undecided == 6


def test_decisions_refuse_short_or_shifted_files(tmp_path):
    path = tmp_path / "decisions.txt"
    write_decisions(path, 3e-9, 10, 2)
    with pytest.raises(noise.NoiseError, match="samples"):
        noise.read_decisions(path, 2, 12, 3e-9, 1.8)
    with pytest.raises(noise.NoiseError, match="one sample a period"):
        noise.read_decisions(path, 2, 8, 3.1e-9, 1.8)
    with pytest.raises(noise.NoiseError, match="not written"):
        noise.read_decisions(tmp_path / "none.txt", 2, 8, 3e-9, 1.8)
    with pytest.raises(noise.NoiseError, match="columns"):
        noise.read_decisions(path, 3, 8, 3e-9, 1.8)
    text = path.read_text().split("\n")
    text[4] = text[4].replace("1.8000000000e+00", "nan", 1)
    path.write_text("\n".join(text))
    with pytest.raises(noise.NoiseError, match="not finite"):
        noise.read_decisions(path, 2, 8, 3e-9, 1.8)


def test_cell_devices_are_found_by_connection(tmp_path):
    devices = noise.parse_cell(CELL)
    assert noise.find_device(devices, "pfet", "xp", "dip")[0] == "xlin1"
    assert noise.find_device(devices, "nfet", "dip", "inp")[0] == "xin1"
    with pytest.raises(noise.NoiseError, match="no pfet"):
        noise.find_device(devices, "pfet", "xp", "nowhere")
    with pytest.raises(noise.NoiseError, match="does not exist"):
        noise.parse_cell(tmp_path / "missing.spice")
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt other a b\nr1 a b 1k\n.ends\n")
    with pytest.raises(noise.NoiseError, match="no devices"):
        noise.parse_cell(empty)


def test_command_refuses_a_corner_it_does_not_know(capsys):
    assert noise.main(["--corner", "nokit", "--netlist", str(CELL)]) == 1
    assert "no corner nokit" in capsys.readouterr().err
    assert noise.main([]) == 1


# ----------------------------------------------------------------------------
# Static case: trnoise through an RC against .noise (ngspice, a few seconds)
# ----------------------------------------------------------------------------

def test_source_matches_noise_on_a_static_rc():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = RUNS / "rc"
    shutil.rmtree(folder, ignore_errors=True)
    transient, reference = noise.check_source(CASES / "noise_rc.sp.j2", folder)
    assert transient == pytest.approx(reference, rel=noise.SOURCE_MATCH)


# ----------------------------------------------------------------------------
# Full bench runs on the schematic at tt
# ----------------------------------------------------------------------------
# Each run takes about 3 CPU-minutes on the present schematic and the run at
# NT/2 somewhat more; the three run side by side. The samples come from the
# fixed bench seed, so each run repeats exactly, and the runs with and
# without the series source see the same noise.


def series_netlist(folder):
    text = CELL.read_text()
    header = re.search(r"(?im)^\.subckt\s+comparator\s+inp\s+(.*)$", text)
    assert header, "the comparator subcircuit does not start with its inp port"
    lines = [line for line in (CASES / "noise_series_3mv.spice").read_text().split("\n")
             if line.strip() and not line.startswith("*")]
    replaced = f".subckt comparator inp_pin {header[1]}\n" + "\n".join(lines)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "comparator_series.spice"
    path.write_text(text[:header.start()] + replaced + text[header.end():])
    return path


def bench_run(name, netlist, refine, hand=False):
    folder = RUNS / name
    shutil.rmtree(folder, ignore_errors=True)
    arguments = ["--corner", "tt", "--netlist", str(netlist), "--folder", str(folder), "--refine", str(refine)]
    status = noise.main(arguments + ["--hand"] * hand)
    summary = json.loads((folder / "noise.json").read_text())
    assert status == 0, f"the noise bench failed in {folder}"
    return summary


@pytest.fixture(scope="module")
def runs():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    jobs = {"base": (CELL, 1, True), "half": (CELL, 2, False),
            "series": (series_netlist(RUNS / "series_cell"), 1, False)}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {name: pool.submit(bench_run, name, *job) for name, job in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def test_noise_agrees_at_half_the_step(runs):
    assert runs["half"]["step"] == runs["base"]["step"]
    assert runs["half"]["sigma"] == pytest.approx(runs["base"]["sigma"], rel=0.10)


# The estimate is sqrt(S / (2 T_int)) from the .noise density alone, so it
# does not pass through the sources, the transient or the fit.
def test_noise_lies_near_the_noise_estimate(runs):
    ratio = runs["base"]["sigma"] / runs["base"]["estimate"]
    assert 1 / 1.4 <= ratio <= 1.4


# Listed miss: at tt the bench gives 0.468 mV against a hand value of
# 0.781 mV, a ratio of 0.60. The hand value takes the pair's gm/ID at the
# latch turn-on for the whole integration, while the pair starts the phase at
# a gm/ID near 7; the case stays in as a miss until the two agree.
@pytest.mark.xfail(strict=True, reason="listed miss: bench over hand value is 0.60 at tt, outside 1/1.3 to 1.3")
def test_noise_lies_near_the_hand_value(runs):
    ratio = runs["base"]["sigma"] / runs["base"]["hand"]
    assert 1 / 1.3 <= ratio <= 1.3


def test_series_source_moves_the_trip_point_and_not_the_noise(runs):
    assert runs["series"]["trip"] - runs["base"]["trip"] == pytest.approx(3e-3, abs=0.1e-3)
    assert runs["series"]["sigma"] == pytest.approx(runs["base"]["sigma"], rel=0.10)


# ----------------------------------------------------------------------------
# Broken outn on the schematic at tt (one setup run, under a minute each)
# ----------------------------------------------------------------------------

def inlined_case(core, case):
    """The wrapper case with its comparator_core instance replaced by the core's own devices.

    The bench probes inner nets of the comparator (tail, dip, xp and others)
    by name, and finds its latch input device by connection, so a core one
    level down would stop it before its first run. The core is inlined with
    its ports renamed to the nets of the instance.
    """
    found = re.search(r"(?ms)^\.subckt\s+comparator_core\s+([^\n]*)\n(.*?)^\.ends", core.read_text())
    assert found, "the core netlist holds no subcircuit comparator_core"
    text = (CASES / case).read_text()
    instance = re.search(r"(?m)^x\w*\s+(.*?)\s+comparator_core\s*$", text)
    assert instance, f"{case} does not instantiate comparator_core"
    ports, nets = found[1].split(), instance[1].split()
    assert len(ports) == len(nets), f"{case} connects {len(nets)} nets to {len(ports)} ports"
    renamed = dict(zip(ports, nets))
    devices = [" ".join(renamed.get(word, word) for word in line.split())
               for line in found[2].split("\n") if line.strip() and not line.startswith("*")]
    path = core.parent / f"inlined_{case}"
    path.write_text(text[:instance.start()] + "\n".join(devices) + text[instance.end():])
    return path


@pytest.mark.parametrize("case", ["comparator_outn_midrail.spice", "comparator_outn_stuck.spice"])
def test_wrapped_core_is_refused_before_its_first_run(tmp_path, kit_core, case):
    combined = tmp_path / f"combined_{case}"
    combined.write_text(kit_core.read_text() + "\n" + (CASES / case).read_text())
    bench = noise.Bench(combined, tmp_path / "runs", corner=spice.corners(noise.LIMITS)["tt"])
    with pytest.raises(noise.NoiseError, match="no pfet with its gate on dip"):
        bench.run()
    assert not (tmp_path / "runs").exists()


@pytest.mark.parametrize("case, outn", [("comparator_outn_midrail.spice", 0.9), ("comparator_outn_stuck.spice", 0.0)])
def test_broken_outn_is_refused_at_the_setup_run(tmp_path, kit_core, case, outn):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = spice.corners(noise.LIMITS)["tt"]
    bench = noise.Bench(inlined_case(kit_core, case), tmp_path / "runs", corner=corner)
    with pytest.raises(noise.NoiseError, match=r"bisection trial 1 left the outputs undecided") as failure:
        bench.run()
    assert f"outn {outn:.4g} V" in str(failure.value)
    assert sorted(path.name for path in (tmp_path / "runs").iterdir()) == ["setup"]

