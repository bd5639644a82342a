# ----------------------------------------------------------------------------
# noise.py    Input-referred comparator noise from noisy decisions
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import subprocess
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2
import numpy as np
from scipy import stats

from . import spice
from .design import ROOT

# ----------------------------------------------------------------------------
# Bench rules and settings
# ----------------------------------------------------------------------------

BOLTZMANN      = 1.380649e-23
ZERO_CELSIUS   = 273.15

# NT is set at each corner to a tenth of the preamp integration time that the
# setup run measures there on the given netlist, rounded down to 0.01 ps. An
# extracted netlist integrates longer, so it runs with a longer NT.
STEPS_PER_TINT = 10
STEP_GRID      = 1e-14
MIN_DECISIONS  = 400
MIN_LEVELS     = 5
LEVELS_SIGMA   = (-1.2, -0.6, 0.0, 0.6, 1.2)
INSIDE         = (0.05, 0.95)
MIN_INSIDE     = 2
SPAN_SIGMA     = 2.0
FIT_ITERATIONS = 50
ATTEMPTS       = 2
MAX_PERIOD     = 40e-9
MAX_UNDECIDED  = 0.005
SOURCE_MATCH   = 0.10

# The noise sources carry samples only inside each decision's window and are
# 0 elsewhere. The window opens LEAD NT before the clock edge reaches the
# preamp (the tail starts to fall). It closes END_MARGINS latch times after
# the latch starts to regenerate at the slower of the trip +/- 0.1 mV
# decisions, taking the first margin at which the input no longer changes the
# decision, which the window run checks by reversing the input by REVERSAL at
# the window end. The window never runs past the output delay.
LEAD           = 3
END_MARGINS    = (0.5, 1.5, 3.0, 5.0)
REVERSAL       = 10e-3
REACHED        = 0.1

# Outside the windows the step is held to half the latch time. Trapezoidal
# steps much longer than the latch time constant reverse a latch that is still
# regenerating after its window has closed.
TMAX_LATCH     = 0.5

SEED           = 4051
STATIC         = 0

EDGE           = 50e-12
GUARD          = 100e-12
LOW            = 1.5e-9
MARGIN         = 0.5e-9
MARGIN_LATCH   = 5
SWITCH_RON     = 20.0
HOLD_L         = 1e3
WARMUP         = 2
SETTLED        = 0.8

# A read is a decision only when outp and outn are complementary and each
# lies within RAIL of the supply of its own rail. SETTLED only times the end
# of a decision for the output delay and never reads one.
RAIL           = 0.1
UNDECIDED      = -1

BRACKET        = 0.15
SKEW           = 37e-6
RESOLUTION     = 1e-5
PRIOR          = 10e-3
DELTA          = 0.1e-3
SETUP_HIGH     = 20e-9
SETUP_LOW      = 3e-9
SETUP_STEP     = 5e-12
TRIAL_STEP     = 20e-12

PARAMETERS     = ROOT / "benches" / "accelerometer_quantizer.spice"
TEMPLATES      = ROOT / "benches"
LIMITS         = ROOT / "signoff" / "quantizer_sky130.limits.toml"
WAVES          = ("clk", "tail", "dip", "din", "xp", "xn", "lp", "ln", "outp", "outn")


class NoiseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Gaussian fit of the counts
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Fit:
    mean: float
    sigma: float
    rising: bool


def fit_cdf(levels, ones, decisions):
    """Probit fit of P(one) = Phi((x - mean) / sigma) by maximum likelihood, for either slope sign."""
    try:
        levels = np.asarray(levels, dtype=float)
        ones = np.asarray(ones, dtype=float)
        decisions = np.broadcast_to(np.asarray(decisions, dtype=float), ones.shape).copy()
    except (TypeError, ValueError):
        raise NoiseError("the counts are not numbers") from None
    if levels.ndim != 1 or levels.shape != ones.shape:
        raise NoiseError(f"{levels.size} input levels against {ones.size} counts")
    if levels.size < MIN_LEVELS:
        raise NoiseError(f"{levels.size} input levels, the fit needs {MIN_LEVELS}")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(ones)) and np.all(np.isfinite(decisions))):
        raise NoiseError("a level or a count is not finite")
    if np.unique(levels).size != levels.size:
        raise NoiseError("two counts share one input level")
    if np.any(ones != np.round(ones)) or np.any(decisions != np.round(decisions)):
        raise NoiseError("a count is not a whole number")
    if np.any(decisions < MIN_DECISIONS):
        raise NoiseError(f"{int(decisions.min())} decisions at a level, the fit needs {MIN_DECISIONS}")
    if np.any(ones < 0) or np.any(ones > decisions):
        raise NoiseError("a count of ones lies outside 0 to the number of decisions")

    fraction = ones / decisions
    inside = int(np.sum((fraction > INSIDE[0]) & (fraction < INSIDE[1])))
    if inside < MIN_INSIDE:
        raise NoiseError(f"{inside} of {levels.size} levels give counts strictly between "
                         f"{INSIDE[0]:.0%} and {INSIDE[1]:.0%}, the fit needs {MIN_INSIDE}")

    center, scale = levels.mean(), levels.std()
    x = (levels - center) / scale
    clipped = np.clip(fraction, 0.5 / decisions, 1 - 0.5 / decisions)
    slope, intercept = np.polyfit(x, stats.norm.ppf(clipped), 1)
    p = np.array([intercept, slope])

    # Fisher scoring on the probit likelihood, z = a + b x
    for _ in range(FIT_ITERATIONS):
        z = p[0] + p[1] * x
        up = np.exp(stats.norm.logpdf(z) - stats.norm.logcdf(z))
        down = np.exp(stats.norm.logpdf(z) - stats.norm.logcdf(-z))
        weight = ones * up - (decisions - ones) * down
        information = decisions * up * down
        score = np.array([weight.sum(), (weight * x).sum()])
        matrix = np.array([[information.sum(), (information * x).sum()],
                           [(information * x).sum(), (information * x * x).sum()]])
        try:
            step = np.linalg.solve(matrix, score)
        except np.linalg.LinAlgError:
            raise NoiseError("the Gaussian fit met a singular information matrix") from None
        p = p + step
        if not np.all(np.isfinite(p)):
            break
        if np.max(np.abs(step)) < 1e-12 * (1 + np.max(np.abs(p))):
            a, b = p
            if b == 0:
                break
            return Fit(mean=float(center - a / b * scale), sigma=float(scale / abs(b)), rising=bool(b > 0))
    raise NoiseError(f"the Gaussian fit did not converge in {FIT_ITERATIONS} steps")


def place_levels(trip, sigma):
    return [trip + z * sigma for z in LEVELS_SIGMA]


def check_levels(levels, trip, sigma):
    outside = [level for level in levels if abs(level - trip) > SPAN_SIGMA * sigma * (1 + 1e-12)]
    if outside:
        furthest = max(abs(level - trip) for level in outside) / sigma
        raise NoiseError(f"{len(outside)} input levels lie outside +/-{SPAN_SIGMA:g} sigma of the trip point "
                         f"(the furthest at {furthest:.3f} sigma)")


# ----------------------------------------------------------------------------
# Noise source
# ----------------------------------------------------------------------------

def white_density(frequency, density, low, high):
    """White part a of S(f) = a + b/f fitted from low to high, in V^2/Hz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape:
        raise NoiseError("the noise spectrum has unequal columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise NoiseError("the noise spectrum holds a value that is not finite")
    band = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if np.sum(band) < 3:
        raise NoiseError(f"the noise spectrum has {int(np.sum(band))} points from {low:.3g} to {high:.3g} Hz")
    columns = np.column_stack([np.ones(int(np.sum(band))), 1 / frequency[band]])
    (white, _), *_ = np.linalg.lstsq(columns, density[band], rcond=None)
    if not white > 0:
        raise NoiseError(f"the white noise density is {white:.3g} V^2/Hz")
    return float(white)


def source_rms(density, step):
    """rms of a white source sampled every NT with the given one-sided density (V^2/Hz)."""
    if not (math.isfinite(density) and math.isfinite(step) and density > 0 and step > 0):
        raise NoiseError(f"a noise source needs a positive density and step, not {density!r} and {step!r}")
    return math.sqrt(density / (2 * step))


def generator(*parts):
    return np.random.default_rng(np.random.SeedSequence([SEED, *parts]))


def draw(parts, rms, rows, points, fine=1):
    """Gaussian samples at every NT/fine point, rows by points * fine.

    The NT samples are drawn first and each is split into fine samples whose
    mean is the NT sample, so a run at NT/fine carries the low-frequency part
    of the run at NT. The split is exact: the fine samples are independent,
    with sqrt(fine) times the NT rms, as trnoise would draw them at NT/fine.
    """
    if not (rms > 0 and rows > 0 and points > 0 and fine >= 1):
        raise NoiseError("the noise samples need a positive rms and size")
    rng = generator(*parts)
    coarse = rng.normal(0.0, rms, (rows, points))
    if fine == 1:
        return coarse
    spread = rng.normal(0.0, rms * math.sqrt(fine), (rows, points, fine))
    return (coarse[..., None] + spread - spread.mean(axis=-1, keepdims=True)).reshape(rows, points * fine)


def pwl(times, values):
    """Value of a B source, pwl() of time through the given corners."""
    pairs = [f"{time:.10e}, {value:.6e}" for time, value in zip(times, values)]
    return "v=pwl(time,\n+ " + ",\n+ ".join(", ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)) + ")"


def grid(times, period):
    """PWL of zeros with a corner at each of times, repeated every period.

    A B source sets no breakpoints, and without them ngspice steps across the
    corners of its pwl() and smooths the noise. ngspice puts a breakpoint at
    every corner of a PWL voltage source, so this source, placed beside the B
    sources, lands a time point on each of their corners. Its own PWL is short
    and repeats, which keeps the lookup of the corners cheap.
    """
    corners = [0.0, *times, period]
    if any(b <= a for a, b in zip(corners, corners[1:])):
        raise NoiseError("the sample grid is not strictly increasing within one period")
    return "pwl(" + " ".join(f"{time:.10e} 0" for time in corners) + ") r=0"


def windowed(samples, points, step, first, last):
    """B source value: the samples from grid point first to last of every period, 0 elsewhere."""
    corners = np.arange(first, last + 1)
    index = np.arange(samples.shape[0])[:, None] * points + corners[None, :]
    values = np.zeros(index.shape)
    values[:, 1:-1] = samples[:, corners[1:-1]]
    return pwl(np.concatenate(([0.0], index.ravel() * step)), np.concatenate(([0.0], values.ravel())))


def thermal(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS)


# The reset noise is the kT/C that each preamp output keeps when its reset
# device opens. The latch noise is the latch's own input-referred noise at the
# preamp outputs, its white density over twice its integration time. Both are
# divided by the preamp gain at the latch turn-on and turned into the white
# density that gives the same variance over the preamp integration time,
# 2 T_int sigma^2, which is added to the preamp density S.
#
# S is a differential density, and each gate has its own independent source,
# so each source carries S/2 and the two together give S across the pair.

def referred(temp_c, cap, gain, latch_density, latch_time):
    if not (cap > 0 and gain > 0 and latch_density > 0 and latch_time > 0):
        raise NoiseError("the reset and latch noise need a positive capacitance, gain, density and time")
    reset = 2 * thermal(temp_c) / cap / gain ** 2
    latch = latch_density / (2 * latch_time) / gain ** 2
    return reset, latch


def total_density(preamp_density, reset_variance, latch_variance, integration):
    return preamp_density + 2 * integration * (reset_variance + latch_variance)


def hand_sigma(temp_c, gamma, gm_over_id, cap, vtp):
    """sqrt(4 k T gamma / ((gm/ID) C abs(Vtp))) in volts."""
    if not (gamma > 0 and gm_over_id > 0 and cap > 0 and vtp > 0):
        raise NoiseError("the hand value needs a positive gamma, gm/ID, C and abs(Vtp)")
    return math.sqrt(4 * thermal(temp_c) * gamma / (gm_over_id * cap * vtp))


def check_step(step, integration):
    if not integration > 0:
        raise NoiseError(f"the integration time is {integration!r}")
    if step > integration / STEPS_PER_TINT * (1 + 1e-9):
        raise NoiseError(f"NT = {step * 1e12:.2f} ps is over a tenth of the preamp integration time "
                         f"({integration * 1e12:.1f} ps at this corner)")


def check_match(transient, reference, tolerance=SOURCE_MATCH):
    if not (transient > 0 and reference > 0):
        raise NoiseError(f"the rms values {transient!r} and {reference!r} are not positive")
    if abs(transient / reference - 1) > tolerance * (1 + 1e-9):
        raise NoiseError(f"the noise source gives {transient:.4g} V rms against {reference:.4g} V from .noise")


# ----------------------------------------------------------------------------
# Clock plan of the counting run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Timing:
    step: float
    high: int
    low: int
    guard: int
    phase: float
    edge: float = EDGE
    fine: int = 1

    @property
    def period(self):
        return (self.high + self.low) * self.step

    @property
    def grid(self):
        return self.step / self.fine

    @property
    def points(self):
        return (self.high + self.low) * self.fine

    @property
    def rise(self):
        return (self.guard + 1 + self.phase) * self.step

    @property
    def width(self):
        return self.high * self.step - self.edge

    @property
    def fall(self):
        return self.rise + self.high * self.step

    @property
    def open(self):
        return self.rise - self.guard * self.step

    @property
    def open_width(self):
        return (self.high + 2 * self.guard) * self.step - self.edge

    @property
    def change(self):
        return self.fall + self.edge + (self.guard + 2) * self.step

    def stop(self, periods):
        # ngspice leaves out the last interpolated output when the run stops
        # just after it, so the run goes on to the middle of the next period.
        return periods * self.period + (self.high // 2 + self.phase / 2) * self.step

    def fractions(self):
        """Where the pulse edges and the stop time fall between noise breakpoints, in NT/fine."""
        return [(value * self.fine) % 1 for value in (self.phase, self.phase + self.edge / self.step, self.phase / 2)]


def plan_timing(step, high, low=LOW, edge=EDGE, guard=GUARD, fine=1):
    """Clock and switch edges at a whole number of NT plus one phase.

    ngspice stops with 'timestep too small' when a pulse corner lands within
    rounding of a noise breakpoint, so every corner and the stop time are kept
    a fraction of NT/fine away from the breakpoint grid.
    """
    if not step > 0:
        raise NoiseError(f"NT must be positive, not {step!r}")
    if fine < 1 or fine != int(fine):
        raise NoiseError(f"NT can only be split into a whole number of steps, not {fine!r}")
    guard_steps = math.ceil((guard + edge) / step - 1e-9)
    best = None
    for phase in np.arange(0.15, 0.86, 0.05):
        fractions = sorted({round((value * fine) % 1, 9) for value in (phase, phase + edge / step, phase / 2)})
        gaps = [min(abs(a - b), 1 - abs(a - b)) for i, a in enumerate([0.0] + fractions) for b in fractions[i:]]
        if best is None or min(gaps) > best[0] + 1e-12:
            best = (min(gaps), float(round(phase, 2)))
    timing = Timing(step=step, high=math.ceil(high / step - 1e-9),
                    low=max(math.ceil(low / step - 1e-9), 2 * guard_steps + 3),
                    guard=guard_steps, phase=best[1], edge=edge, fine=int(fine))
    if timing.period > MAX_PERIOD * (1 + 1e-12):
        raise NoiseError(f"the clock period would be {timing.period * 1e9:.2f} ns, over {MAX_PERIOD * 1e9:g} ns")
    return timing


def place_window(clock, start, end):
    """First and last grid points of the noise window, from start to end after the clock edge."""
    edge = clock.rise + clock.edge / 2
    first = math.floor((edge + start) / clock.grid + 1e-9)
    last = math.ceil((edge + end) / clock.grid - 1e-9)
    if not end > start:
        raise NoiseError("the noise window closes before it opens")
    if first * clock.grid < clock.open + clock.edge:
        raise NoiseError(f"the noise window opens {(clock.open + clock.edge - first * clock.grid) * 1e12:.1f} ps "
                         f"before the input switch has opened")
    if last * clock.grid > clock.fall:
        raise NoiseError(f"the noise window closes {(last * clock.grid - clock.fall) * 1e12:.1f} ps "
                         f"after the clock has fallen")
    return first, last


# ----------------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------------

def read_columns(path, names):
    """wrdata output as {name: (abscissa, values)}. A missing or garbled file raises."""
    path = Path(path)
    try:
        data = np.loadtxt(path, ndmin=2)
    except FileNotFoundError:
        raise NoiseError(f"{path} was not written") from None
    except ValueError as error:
        raise NoiseError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise NoiseError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                         f"not {2 * len(names)} columns")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return {name: (data[:, 2 * k], data[:, 2 * k + 1]) for k, name in enumerate(names)}


def figure(found, name, count=None):
    values = found.get(name.lower())
    if not values:
        raise NoiseError(f"the log has no '{name} = number' line")
    if count is None:
        return values[-1]
    if len(values) != count:
        raise NoiseError(f"the log has {len(values)} '{name}' lines, not {count}")
    return values


def temperature(log):
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if not found:
        raise NoiseError("the log does not state the temperature")
    return float(found[-1])


def decision(outp, outn, supply):
    """1 or 0 for each read of outp and outn, UNDECIDED where the two are not on opposite rails."""
    try:
        outp, outn = np.asarray(outp, dtype=float), np.asarray(outn, dtype=float)
    except (TypeError, ValueError):
        raise NoiseError("an output read is not a number") from None
    if not (np.all(np.isfinite(outp)) and np.all(np.isfinite(outn))):
        raise NoiseError("an output read is not a finite number")
    if not supply > 0:
        raise NoiseError(f"the supply is {supply!r}")
    high, low = (1 - RAIL) * supply, RAIL * supply
    read = np.where((outp >= high) & (outn <= low), 1, np.where((outp <= low) & (outn >= high), 0, UNDECIDED))
    return read if read.ndim else int(read)


def bisect(levels, outp, outn, supply, low=-BRACKET, high=BRACKET + SKEW, resolution=RESOLUTION):
    """Trip point from the bisection trials: the bracket ends first, then the halvings."""
    if not len(levels) == len(outp) == len(outn) or len(levels) < 3:
        raise NoiseError(f"{len(levels)} bisection levels against {len(outp)} outp and {len(outn)} outn reads")
    reads = decision(outp, outn, supply)
    if np.any(reads == UNDECIDED):
        trial = int(np.argmax(reads == UNDECIDED))
        raise NoiseError(f"bisection trial {trial + 1} left the outputs undecided "
                         f"(outp {outp[trial]:.4g} V, outn {outn[trial]:.4g} V)")
    if abs(levels[0] - low) > resolution or abs(levels[1] - high) > resolution:
        raise NoiseError("the bisection did not start from its bracket")
    if reads[0] == 1 or reads[1] == 0:
        raise NoiseError(f"{low * 1e3:g} to {high * 1e3:g} mV does not bracket the trip point")
    for level, read in zip(levels[2:], reads[2:]):
        if not low < level < high:
            raise NoiseError("a bisection trial lies outside the remaining bracket")
        if read == 1:
            high = level
        else:
            low = level
    if high - low > 2 * resolution:
        raise NoiseError(f"the bisection ended {(high - low) * 1e3:.4f} mV wide")
    return (low + high) / 2


def crossing(time, values, level, after, falling):
    """First time after 'after' at which values cross level in the given direction."""
    start = int(np.searchsorted(time, after))
    above = values[start:] > level
    change = np.nonzero(above[:-1] & ~above[1:])[0] if falling else np.nonzero(~above[:-1] & above[1:])[0]
    if change.size == 0:
        raise NoiseError(f"no {'falling' if falling else 'rising'} crossing of {level:.4g} "
                         f"after {after * 1e9:.3f} ns")
    i = start + int(change[0])
    return float(time[i] + (level - values[i]) * (time[i + 1] - time[i]) / (values[i + 1] - values[i]))


def at(time, values, when):
    if not time[0] <= when <= time[-1]:
        raise NoiseError(f"{when * 1e9:.3f} ns lies outside the simulated time")
    return float(np.interp(when, time, values))


def decision_timing(wave, supply, vtp, after):
    """Integration and latch windows and the evaluation biases of one decision that starts after 'after'."""
    time = wave["clk"][0]
    value = {name: wave[name][1] for name in WAVES}
    edge = crossing(time, value["clk"], supply / 2, after, falling=False)
    window = (time >= edge) & (time <= edge + 2e-9)
    if not np.any(window):
        raise NoiseError("the waveform ends at the clock edge")
    reset = at(time, value["tail"], edge)
    common = (value["dip"] + value["din"]) / 2
    inner = (value["xp"] + value["xn"]) / 2

    # integration from the tail halfway down to the latch turn-on at VDD - abs(Vtp)
    floor = value["tail"][window].min()
    reach = crossing(time, value["tail"], reset - REACHED * (reset - floor), edge, falling=True)
    start = crossing(time, value["tail"], (reset + floor) / 2, edge, falling=True)
    latch = crossing(time, common, supply - vtp, edge, falling=True)
    regenerate = crossing(time, inner, vtp, latch, falling=False)
    decided = crossing(time, np.abs(value["outp"] - value["outn"]), SETTLED * supply, edge, falling=False)

    # evaluation points halfway through each swing
    middle = crossing(time, common, supply - vtp / 2, edge, falling=True)
    latch_middle = crossing(time, inner, vtp / 2, latch, falling=False)

    def pairs(when):
        return {net: at(time, (value[net] + value[other]) / 2, when)
                for net, other in (("xp", "xn"), ("xn", "xp"), ("lp", "ln"), ("ln", "lp"))}

    return dict(
        integration=latch - start, latch_time=regenerate - latch, delay=decided - edge,
        reach=reach - edge, regenerate=regenerate - edge,
        split=at(time, value["dip"] - value["din"], latch),
        preamp={"dip": at(time, common, middle), "din": at(time, common, middle),
                "tail": at(time, value["tail"], middle), **pairs(middle)},
        latch_input=at(time, common, latch_middle), latch=pairs(latch_middle))


def read_decisions(path, count, periods, period, supply, warmup=WARMUP):
    """Ones and undecided decisions of each copy from the once-a-period output samples."""
    names = [f"o{k}{side}" for k in range(count) for side in "pn"]
    waves = read_columns(path, names)
    time = waves[names[0]][0]
    if time.size < periods + 1:
        raise NoiseError(f"{path} holds {time.size} samples, not {periods + 1}")
    if np.max(np.abs(time[:periods + 1] - np.arange(periods + 1) * period)) > period * 1e-3:
        raise NoiseError(f"{path} does not hold one sample a period")
    ones, undecided = [], 0
    for k in range(count):
        outp, outn = (waves[f"o{k}{side}"][1][warmup + 1:periods + 1] for side in "pn")
        reads = decision(outp, outn, supply)
        undecided += int(np.sum(reads == UNDECIDED))
        ones.append(int(np.sum(reads == 1)))
    return ones, undecided


def kept_decisions(found, supply):
    """True when the up copy still decides high and the dn copy low after the reversal."""
    reads = []
    for copy in ("up", "dn"):
        outp, outn = figure(found, f"{copy}_outp"), figure(found, f"{copy}_outn")
        reads.append(decision(outp, outn, supply))
        if reads[-1] == UNDECIDED:
            raise NoiseError(f"the {copy} copy of the window run left the outputs undecided "
                             f"(outp {outp:.4g} V, outn {outn:.4g} V)")
    return reads == [1, 0]


def parse_cell(netlist, cell="comparator"):
    """Device lines of a subcircuit as (name, [d, g, s, b], model, {parameter: text})."""
    try:
        text = Path(netlist).read_text()
    except FileNotFoundError:
        raise NoiseError(f"the netlist {netlist} does not exist") from None
    text = re.sub(r"\n\+", " ", text)
    inside, devices = False, []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            inside = len(words) > 1 and words[1].lower() == cell
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xm":
            positional = [word for word in words[1:] if "=" not in word]
            settings = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(positional) >= 5:
                devices.append((words[0].lower(), [node.lower() for node in positional[:4]],
                                positional[4].lower(), settings))
    if not devices:
        raise NoiseError(f"{netlist} has no devices in a subcircuit {cell}")
    return devices


def find_device(devices, kind, drain, gate):
    for name, nodes, model, settings in devices:
        if kind in model and nodes[1] == gate and drain in (nodes[0], nodes[2]):
            return name, model, settings
    raise NoiseError(f"the cell has no {kind} with its gate on {gate} and its drain on {drain}")


# ----------------------------------------------------------------------------
# Running ngspice
# ----------------------------------------------------------------------------

def run_spice(text, folder, kit="sky130", used=None):
    """Run one deck in its own folder and return its log. Its CPU seconds are appended to used.

    The CPU is read from this one child by wait4. spice.run reaps its child
    itself, which leaves only RUSAGE_CHILDREN, and that also counts the runs
    of other benches in threads of the same process.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spice.spiceinit(kit))
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as output:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                       stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise NoiseError("ngspice is not on PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    if used is not None:
        used.append(usage.ru_utime + usage.ru_stime)
    log = (folder / "run.log").read_text(errors="replace")
    errors = [line.strip() for line in log.split("\n") if spice.ERROR.search(line) and not spice.FAILED.match(line)]
    if errors or process.returncode != 0:
        cause = [f"measure {name} failed" for name in spice.failed_measures(log)]
        raise NoiseError(f"ngspice failed in {folder}: {(cause + errors + [f'exit code {process.returncode}'])[0]}")
    return log


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

@dataclass
class Result:
    trip: float = None
    supply: float = None
    temp: float = None
    vtp: float = None
    integration: float = None
    latch_time: float = None
    delay: float = None
    reach: float = None
    decided: float = None
    gain: float = None
    cap: float = None
    preamp_density: float = None
    latch_density: float = None
    reset_variance: float = None
    latch_variance: float = None
    density: float = None
    step: float = None
    refine: int = 1
    rms: float = None
    seed: int = None
    period: float = None
    window_start: float = None
    window_end: float = None
    tmax: float = None
    estimate: float = None
    levels: list = None
    ones: list = None
    decisions: int = None
    undecided: int = None
    mean: float = None
    sigma: float = None
    attempts: int = 0
    gm_over_id: float = None
    gamma: float = None
    hand: float = None
    cpu_s: float = None


class Bench:
    """The noise bench at one corner: trip point and timing, densities, window check, then counts."""

    def __init__(self, netlist, folder, header=None, corner=None, kit="sky130",
                 decisions=MIN_DECISIONS, hand=False, refine=1, seed=None):
        if decisions < MIN_DECISIONS:
            raise NoiseError(f"{decisions} decisions a level, the bench needs {MIN_DECISIONS}")
        if header is None and corner is None:
            raise NoiseError("the bench needs a sign-off header or a corner")
        if refine < 1:
            raise NoiseError(f"NT cannot be split into {refine} steps")
        self.netlist = Path(netlist).resolve()
        self.folder = Path(folder)
        self.header = Path(header).resolve() if header else None
        self.corner = corner
        self.kit = kit
        self.decisions = decisions
        self.hand = hand
        self.refine = refine
        self.used = []
        self.clock = None
        self.window = None
        self.result = Result(decisions=decisions, refine=refine, seed=seed)
        self.bias = None
        self.templates = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATES)),
                                            undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

    def deck(self, template, **values):
        text = self.templates.get_template(template).render(parameters=PARAMETERS, **values)
        if self.header:
            title, _, body = text.partition("\n")
            return spice.assemble(f'{title}\n.include "{self.header}"\n{body}', [self.netlist])
        return spice.assemble(text, [self.netlist], self.kit, self.corner)

    def simulate(self, name, text):
        folder = self.folder / name
        log = run_spice(text, folder, self.kit, self.used)
        try:
            return log, spice.values(log), folder
        except spice.SpiceError as error:
            raise NoiseError(f"{error} in {folder}") from None

    # ------------------------------------------------------------------------
    # Trip point, integration time, gain and NT
    # ------------------------------------------------------------------------

    def setup(self):
        pmos = find_device(parse_cell(self.netlist), "pfet", "xp", "dip")
        clock = Timing(step=SETUP_STEP, high=round(SETUP_HIGH / SETUP_STEP), low=round(SETUP_LOW / SETUP_STEP),
                       guard=round((GUARD + EDGE) / SETUP_STEP), phase=0.5)
        # The bracket is skewed so that no trial lands exactly on 0 V, where a
        # symmetric schematic stays metastable for the whole clock phase.
        halvings = math.ceil(math.log2((2 * BRACKET + SKEW) / RESOLUTION))
        text = self.deck("noise_setup.sp.j2", clock=clock, ron=SWITCH_RON, pmos=pmos,
                         low=-BRACKET, high=BRACKET + SKEW, halvings=halvings, prior=PRIOR, delta=DELTA,
                         change=clock.change, sample=clock.rise + clock.width - 0.1e-9,
                         stop=clock.rise + clock.width + clock.edge,
                         stop_timing=clock.period + clock.rise + clock.width + clock.edge,
                         tmax=SETUP_STEP, trial_tmax=TRIAL_STEP)
        log, found, folder = self.simulate("setup", text)

        result = self.result
        result.supply = figure(found, "supply")
        result.vtp = figure(found, "vtp")
        result.temp = temperature(log)
        trials = halvings + 2
        result.trip = bisect(figure(found, "trial_level", trials), figure(found, "trial_outp", trials),
                             figure(found, "trial_outn", trials), result.supply)
        if abs(result.trip - figure(found, "trip")) > RESOLUTION:
            raise NoiseError("the trip point in the log differs from its trials")

        up, down = (decision_timing(read_columns(folder / f"timing_{copy}.txt", WAVES), result.supply,
                                    result.vtp, clock.period) for copy in ("up", "dn"))
        result.integration = (up["integration"] + down["integration"]) / 2
        result.latch_time = (up["latch_time"] + down["latch_time"]) / 2
        result.delay = max(up["delay"], down["delay"])
        result.reach = min(up["reach"], down["reach"])
        result.decided = max(up["regenerate"], down["regenerate"])
        result.gain = abs(up["split"] - down["split"]) / (2 * DELTA)
        if not (result.integration > 0 and result.latch_time > 0 and result.gain > 0):
            raise NoiseError("the integration time, latch time or gain is not positive")
        result.step = math.floor(result.integration / STEPS_PER_TINT / STEP_GRID) * STEP_GRID
        check_step(result.step, result.integration)
        self.bias = up
        return result

    # ------------------------------------------------------------------------
    # Densities at the evaluation bias
    # ------------------------------------------------------------------------

    def densities(self):
        result = self.result
        hand = None
        if self.hand:
            name, model, _ = find_device(parse_cell(self.netlist), "nfet", "dip", "inp")
            hand = f"@m.xpre.{name}.m{model}"
        band = (1 / (20 * result.integration), 1 / (2 * result.integration))
        latch_band = (1 / (20 * result.latch_time), 1 / (2 * result.latch_time))
        text = self.deck("noise_density.sp.j2", trip=result.trip, preamp=self.bias["preamp"], hold=HOLD_L,
                         latch_input=self.bias["latch_input"], latch=self.bias["latch"], hand=hand,
                         low=min(band[0], latch_band[0]) / 2, high=max(band[1], latch_band[1]) * 2,
                         probe=math.sqrt(band[0] * band[1]))
        log, found, folder = self.simulate("density", text)

        preamp = read_columns(folder / "preamp_noise.txt", ["inoise"])["inoise"]
        latch = read_columns(folder / "latch_noise.txt", ["inoise"])["inoise"]
        result.preamp_density = white_density(preamp[0], preamp[1] ** 2, *band)
        result.latch_density = white_density(latch[0], latch[1] ** 2, *latch_band)
        result.cap = figure(found, "cap")
        result.reset_variance, result.latch_variance = referred(
            result.temp, result.cap, result.gain, result.latch_density, result.latch_time)
        result.density = total_density(result.preamp_density, result.reset_variance, result.latch_variance,
                                       result.integration)
        result.rms = source_rms(result.density / 2, result.step / self.refine)
        result.estimate = math.sqrt(result.density / (2 * result.integration))
        if hand:
            gm, current = figure(found, "gm"), figure(found, "id")
            result.gm_over_id = gm / current
            result.gamma = result.preamp_density * gm / (8 * thermal(result.temp))
            result.hand = hand_sigma(result.temp, result.gamma, result.gm_over_id, result.cap, result.vtp)
        return result

    # ------------------------------------------------------------------------
    # Noise window, checked at the slowest decisions
    # ------------------------------------------------------------------------

    def check_window(self):
        # A decision still regenerating when the clock falls leaves the
        # set-reset latch on its previous state, which the counts cannot
        # tell apart, so the high phase runs five latch times past the delay.
        result = self.result
        margin = max(MARGIN, MARGIN_LATCH * result.latch_time)
        self.clock = plan_timing(result.step, high=result.delay + margin, fine=self.refine)
        result.period = self.clock.period
        result.window_start = result.reach - LEAD * result.step
        result.tmax = TMAX_LATCH * result.latch_time

        for attempt, latch_times in enumerate(END_MARGINS, start=1):
            result.window_end = min(result.decided + latch_times * result.latch_time, result.delay)
            self.window = place_window(self.clock, result.window_start, result.window_end)
            close = self.clock.period + self.window[1] * self.clock.grid
            text = self.deck("noise_window.sp.j2", clock=self.clock, ron=SWITCH_RON, trip=result.trip,
                             prior=PRIOR, delta=DELTA, reversal=REVERSAL, close=close, stop=self.clock.stop(2),
                             sample=2 * self.clock.period, tmax=result.tmax)
            log, found, folder = self.simulate(f"window{attempt}", text)
            if kept_decisions(found, result.supply):
                return
            if result.window_end >= result.delay:
                break
        raise NoiseError(f"a {REVERSAL * 1e3:g} mV reversal at the window end "
                         f"({result.window_end * 1e9:.3f} ns after the clock edge) still changes the decision at "
                         f"trip +/- {DELTA * 1e3:g} mV, so the window closes before the latch has decided")

    # ------------------------------------------------------------------------
    # Decisions with the windowed noise sources
    # ------------------------------------------------------------------------

    def count(self, levels, attempt):
        # Every level and input has its own stream, fixed by the bench seed,
        # the sign-off sample seed and the attempt.
        result, clock = self.result, self.clock
        first, last = self.window
        periods = self.decisions + WARMUP
        extra = () if result.seed is None else (result.seed,)
        sources = [[windowed(draw((*extra, attempt, level, side), result.rms / math.sqrt(self.refine), periods,
                                  clock.high + clock.low, self.refine), clock.points, clock.grid, first, last)
                    for side in range(2)] for level in range(len(levels))]
        times = np.arange(first, last + 1) * clock.grid
        text = self.deck("noise_count.sp.j2", clock=clock, ron=SWITCH_RON, levels=levels, sources=sources,
                         grid=grid(times, clock.period), stop=clock.stop(periods), tmax=result.tmax)
        log, found, folder = self.simulate(f"count{attempt}", text)
        ones, undecided = read_decisions(folder / "decisions.txt", len(levels), periods, clock.period,
                                         result.supply)
        result.ones, result.undecided = ones, undecided
        if undecided > MAX_UNDECIDED * self.decisions * len(levels):
            raise NoiseError(f"{undecided} decisions left the outputs off their rails at the end of their period")
        return ones

    def run(self):
        result = self.setup()
        self.densities()
        self.check_window()
        sigma = result.estimate
        for attempt in range(1, ATTEMPTS + 1):
            result.attempts = attempt
            result.levels = place_levels(result.trip, sigma)
            fit = fit_cdf(result.levels, self.count(result.levels, attempt), self.decisions)
            if not fit.rising:
                raise NoiseError("outp is high more often at the lower inputs")
            result.mean, result.sigma = fit.mean, fit.sigma
            try:
                check_levels(result.levels, result.trip, fit.sigma)
                return result
            except NoiseError:
                if attempt == ATTEMPTS:
                    raise
                sigma = fit.sigma


# ----------------------------------------------------------------------------
# Static check of the source
# ----------------------------------------------------------------------------

def check_source(case, folder):
    """rms of a PWL noise source through a static filter against .noise of the same circuit.

    The case is a template with a source line, a resistor noise flag and the
    analysis to run. Its .noise run writes the input-referred spectrum and
    prints the integrated output noise as 'reference', the sample step as
    'step' and the transient length as 'stop'. Its transient run prints the
    output rms as 'transient'. The source is sized as the bench sizes its gate
    sources, from the white density of the spectrum, and drawn from the bench
    seed.
    """
    case = Path(case)
    templates = jinja2.Environment(loader=jinja2.FileSystemLoader(str(case.parent)),
                                   undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    template = templates.get_template(case.name)
    folder = Path(folder)
    first = template.render(analysis="noise", source=None, grid=None, noisy=1, step=0, stop=0)
    log = run_spice(first, folder / "noise")
    try:
        found = spice.values(log)
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None
    reference = figure(found, "reference")
    band = figure(found, "band", 2)
    step, stop = figure(found, "step"), figure(found, "stop")
    spectrum = read_columns(folder / "noise" / "source_noise.txt", ["inoise"])["inoise"]
    density = white_density(spectrum[0], spectrum[1] ** 2, *band)

    points = math.ceil(stop / step) + 1
    samples = draw((STATIC,), source_rms(density, step), 1, points)[0]
    second = template.render(analysis="tran", source=pwl(np.arange(points) * step, samples),
                             grid=grid([], step), noisy=0, step=step, stop=stop)
    log = run_spice(second, folder / "tran")
    try:
        transient = figure(spice.values(log), "transient")
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None
    check_match(transient, reference)
    return transient, reference


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def report(result, stream):
    for key, value in asdict(result).items():
        if value is not None:
            print(f"  {key:16s} {value}", file=stream)


def sample_seed():
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return None
    try:
        return int(text)
    except ValueError:
        raise NoiseError(f"SIGNOFF_SEED is '{text}', not a whole number") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="noise", description="input-referred noise of the comparator")
    parser.add_argument("--refine", type=int, default=1,
                        help="run at NT/N, each noise sample at NT split into N (convergence check)")
    parser.add_argument("--decisions", type=int, default=MIN_DECISIONS, help="decisions at each input level")
    parser.add_argument("--corner", help="corner of the limits file, outside sign-off")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--netlist", help="cell netlist, outside sign-off")
    parser.add_argument("--folder", help="run folder, outside sign-off")
    parser.add_argument("--hand", action="store_true", help="also compute the hand value (schematic only)")
    args = parser.parse_args(argv)

    bench, failure = None, None
    try:
        seed = sample_seed()
        if os.environ.get("SIGNOFF_HEADER"):
            bench = Bench(os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_DIR"],
                          header=os.environ["SIGNOFF_HEADER"], decisions=args.decisions, hand=args.hand,
                          refine=args.refine, seed=seed)
        else:
            if not (args.corner and args.netlist):
                raise NoiseError("outside sign-off the bench needs --corner and --netlist")
            corner = spice.corners(args.limits).get(args.corner)
            if corner is None:
                raise NoiseError(f"{args.limits} has no corner {args.corner}")
            folder = args.folder or ROOT / "build" / "runs" / "noise" / args.corner
            bench = Bench(args.netlist, folder, corner=corner, decisions=args.decisions, hand=args.hand,
                          refine=args.refine, seed=seed)
        result = bench.run()
    except (NoiseError, spice.SpiceError, KeyError) as error:
        failure = error
    if bench is not None:
        bench.result.cpu_s = round(sum(bench.used), 1)
        bench.folder.mkdir(parents=True, exist_ok=True)
        (bench.folder / "noise.json").write_text(json.dumps(asdict(bench.result), indent=2) + "\n")
        report(bench.result, sys.stderr)
    if failure is not None:
        print(f"noise: {failure}", file=sys.stderr)
        return 1
    print(f"trip_mv = {result.trip * 1e3:.4f}")
    print(f"noise_mv = {result.sigma * 1e3:.4f}")
    return 0
