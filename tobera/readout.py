import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tobera.density import LEAD, rising_edges, sample
from tobera.wrdata import read_columns

MINIMUM_READINGS = 8
WIDEST_BRACKET_DEG = 2.5            # readings either side of a flip, at most this far apart


# CROSSINGS
@dataclass(frozen=True)
class Crossing:
    below_deg: float                # last reading before the flip, input phase
    above_deg: float                # first reading after it, unwrapped to lie above below_deg

    @property
    def center_deg(self):
        return (self.below_deg + self.above_deg) / 2

    @property
    def width_deg(self):
        return self.above_deg - self.below_deg


@dataclass(frozen=True)
class Readout:
    rising: Crossing                # BIT from 0 to 1 as the sampling phase grows
    falling: Crossing
    phase_deg: float                # V2 against the input, in (-180, 180]
    offset_deg: float               # asin(offset / amplitude) of V2 at the comparator
    error_bound_deg: float          # largest error of phase_deg from the brackets
    readings: int


def _wrap(degrees):
    """Angle in (-180, 180]."""
    wrapped = math.fmod(degrees, 360.0)
    if wrapped <= -180.0:
        wrapped += 360.0
    elif wrapped > 180.0:
        wrapped -= 360.0
    return wrapped


def _readings(phases, bits):
    try:
        phases = np.asarray(phases, dtype=float)
        bits = np.asarray(bits, dtype=float)
    except (TypeError, ValueError):
        raise ValueError("readings are not numeric") from None
    if phases.ndim != 1 or phases.shape != bits.shape:
        raise ValueError("phases and bits differ in shape")
    if phases.size < MINIMUM_READINGS:
        raise ValueError(f"{phases.size} readings, at least {MINIMUM_READINGS} needed")
    if not np.all(np.isfinite(phases)):
        raise ValueError("non-finite phase")
    if not np.all((bits == 0) | (bits == 1)):
        raise ValueError("a bit is neither 0 nor 1")
    return np.mod(phases, 360.0), bits.astype(int)


def read_crossings(phases, bits, widest_bracket_deg=WIDEST_BRACKET_DEG):
    """V2's phase from BIT readings taken at known input phases.

    phases are the input's phase in degrees at each sampling edge (0 where the
    differential input rises through zero) and bits the decision of that edge, 1
    for V2 positive. Read around the circle, the bits must change exactly twice,
    once up and once down, and readings at one phase must agree. Each flip is
    placed midway between the readings that bracket it. An offset at the comparator
    moves the two flips apart by equal amounts, so their midpoint, less 90 degrees,
    is V2's phase free of it.
    """
    phases, bits = _readings(phases, bits)
    order = np.lexsort((bits, phases))
    phases, bits = phases[order], bits[order]
    same = np.diff(phases) == 0
    if np.any(same & (np.diff(bits) != 0)):
        raise ValueError("readings at one phase disagree")

    steps = np.diff(np.append(bits, bits[0]))
    ups = np.nonzero(steps == 1)[0]
    downs = np.nonzero(steps == -1)[0]
    if len(ups) != 1 or len(downs) != 1:
        raise ValueError(f"BIT flips {len(ups)} times up and {len(downs)} times down around the circle, "
                         f"not once each")

    def crossing(index):
        following = (index + 1) % len(phases)
        above = phases[following] + (360.0 if following == 0 else 0.0)
        return Crossing(below_deg=float(phases[index]), above_deg=float(above))

    rising, falling = crossing(ups[0]), crossing(downs[0])
    for name, flip in (("rising", rising), ("falling", falling)):
        if flip.width_deg > widest_bracket_deg:
            raise ValueError(f"the {name} crossing lies between readings {flip.width_deg:.2f} degrees apart, "
                             f"more than {widest_bracket_deg}")

    # V2 = B sin(theta + phi) + V0 rises through zero at -phi - asin(V0/B) and
    # falls at 180 - phi + asin(V0/B).
    gap = (falling.center_deg - rising.center_deg) % 360.0
    middle = rising.center_deg + gap / 2
    return Readout(rising=rising, falling=falling, phase_deg=_wrap(90.0 - middle), offset_deg=(gap - 180.0) / 2,
                   error_bound_deg=(rising.width_deg + falling.width_deg) / 4, readings=int(phases.size))


# FO FROM THE PHASE
def biquad_phase_deg(ratio, q):
    """Phase of a second-order low-pass at f/fo = ratio, in (-180, 0)."""
    return -math.degrees(math.atan2(ratio / q, 1 - ratio * ratio))


def readout_fo(phase_deg, applied_hz, q, extra_phase_deg, target_hz):
    """fo of a biquad of the given Q whose phase at applied_hz reads phase_deg.

    The extra phase is a delay that gives extra_phase_deg at target_hz (negative
    is a lag), as the tester's applied frequency assumes, so it is scaled to
    applied_hz and taken out first. What is left is inverted exactly:
    tan(-phase) = (f/fo) / (Q (1 - (f/fo)^2)).
    """
    for name, value in (("applied frequency", applied_hz), ("target", target_hz), ("Q", q)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value} is not positive")
    biquad = phase_deg - extra_phase_deg * applied_hz / target_hz
    if not -180.0 < biquad < 0.0:
        raise ValueError(f"phase {phase_deg} degrees leaves {biquad:.2f} degrees to the biquad, "
                         f"outside a low-pass's range")
    cotangent = 1.0 / math.tan(math.radians(-biquad))
    ratio = (-cotangent / q + math.sqrt((cotangent / q)**2 + 4)) / 2
    return applied_hz / ratio


def ac_extra_phase(phase_deg, applied_hz, fo_hz, q, target_hz):
    """Extra phase at target_hz, as a delay, from a phase read at applied_hz on a biquad of fitted fo and Q.

    This is the extra phase that the search and the readout see, so it is what
    readout_fo and the tester's applied frequency take out. It differs from a fit's
    delay term wherever the extra phase is not a pure delay.
    """
    for name, value in (("applied frequency", applied_hz), ("fo", fo_hz), ("target", target_hz), ("Q", q)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} {value} is not positive")
    if not math.isfinite(phase_deg):
        raise ValueError(f"phase {phase_deg} is not finite")
    return (phase_deg - biquad_phase_deg(applied_hz / fo_hz, q)) * target_hz / applied_hz


# EXPECTED CROSSINGS AND THE EDGE PLAN
def expected_crossings(phase_deg, offset_v, amplitude_v):
    """Input phases in [0, 360) where V2 = B sin(theta + phi) + V0 rises and falls through zero."""
    if not amplitude_v > abs(offset_v):
        raise ValueError(f"V2 of {amplitude_v} V peak never crosses an offset of {offset_v} V")
    shift = math.degrees(math.asin(offset_v / amplitude_v))
    return (-phase_deg - shift) % 360.0, (180.0 - phase_deg + shift) % 360.0


@dataclass(frozen=True)
class EdgePlan:
    times: np.ndarray               # rising clock edges, s
    counted_from: float             # s, edges from here on are read
    counted_to: float               # s, the last counted edge; one more edge follows it


def plan_edges(frequency_hz, multiple, settle_periods, counted_periods, rising_deg, falling_deg, slide_deg,
               earliest_s=0.0):
    """Clock edges at multiple times the sine, two of each period placed on the crossings.

    In every period one edge sits at rising_deg + slide and one at falling_deg +
    slide + half a step of the slide, and the edges between them are spread evenly,
    so the clock stays within a few percent of its mean period. The half step
    interleaves the two grids, which halves the step of their midpoint. The slide
    holds at -slide_deg/2 while settling and then steps evenly to +slide_deg/2 over
    the counted periods. Edges before earliest_s are left out.
    """
    if not (frequency_hz > 0 and multiple >= 4 and settle_periods >= 0 and counted_periods >= 2):
        raise ValueError("a plan needs a positive frequency, 4 edges a period and 2 counted periods")
    stagger = slide_deg / (counted_periods - 1) / 2
    gap = (falling_deg - rising_deg) % 360.0 + stagger
    between = round(gap / 360.0 * multiple)
    if not 1 <= between <= multiple - 1:
        raise ValueError(f"crossings {rising_deg} and {falling_deg} degrees are too close to share a period")

    periods = settle_periods + counted_periods
    slides = np.full(periods + 1, -slide_deg / 2)
    slides[settle_periods:periods] = np.linspace(-slide_deg / 2, slide_deg / 2, counted_periods)
    slides[periods] = slide_deg / 2

    phases = []
    for period in range(periods + 1):
        rising = 360.0 * period + rising_deg % 360.0 + slides[period]
        falling = rising + gap
        following = 360.0 * (period + 1) + rising_deg % 360.0 + slides[min(period + 1, periods)]
        phases += list(np.linspace(rising, falling, between, endpoint=False))
        phases += list(np.linspace(falling, following, multiple - between, endpoint=False))
    times = np.array(phases) / (360.0 * frequency_hz)

    counted_from = (360.0 * settle_periods + rising_deg % 360.0 + slides[settle_periods]) / (360.0 * frequency_hz)
    keep = times >= earliest_s
    times = times[keep]
    counted = times[times >= counted_from - 1e-15]
    last = counted[counted_periods * multiple - 1]
    return EdgePlan(times=times[:np.searchsorted(times, last) + 2], counted_from=float(counted[0]),
                    counted_to=float(last))


def centred_pass(coarse, slide_deg, counted_periods, margin_deg):
    """Anchors and slide of a plan whose grids are centred on the brackets of an earlier readout.

    The slide covers the wider bracket with margin_deg to spare, and the falling
    anchor is moved down by the half step that plan_edges adds to it.
    """
    slide = max(slide_deg, max(coarse.rising.width_deg, coarse.falling.width_deg) + margin_deg)
    stagger = slide / (counted_periods - 1) / 2
    return coarse.rising.center_deg, coarse.falling.center_deg - stagger, slide


def clock_source(name, node, plan, vdd, transition_s=1e-9):
    """A PWL clock with rising edges centred on the plan and falling edges midway between them."""
    times = plan.times
    if np.any(np.diff(times) <= 2 * transition_s):
        raise ValueError("clock edges closer than two transitions")
    half = transition_s / 2
    points = [(0.0, 0.0)]
    for index, edge in enumerate(times):
        points += [(edge - half, 0.0), (edge + half, vdd)]
        following = times[index + 1] if index + 1 < len(times) else edge + (edge - times[index - 1])
        middle = (edge + following) / 2
        points += [(middle - half, vdd), (middle + half, 0.0)]
    if points[1][0] <= 0.0:
        raise ValueError("the first clock edge is too early")
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {time:.12e} {value:.4g}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


# READINGS FROM A TRANSIENT
def transient_readings(time, clock, bit, vdd, frequency_hz, counted_from, counted_to, lead=LEAD):
    """Input phases at the counted rising CLK edges and the bit each one decides.

    BIT changes on the falling edge after the comparator decides, so the decision of
    an edge is read lead seconds before the next rising edge. The input is a sine of
    phase zero at time zero.
    """
    edges = rising_edges(time, clock, vdd / 2)
    tolerance = 1e-10
    counted = np.nonzero((edges >= counted_from - tolerance) & (edges <= counted_to + tolerance))[0]
    if counted.size < MINIMUM_READINGS:
        raise ValueError(f"{counted.size} clock edges between {counted_from} s and {counted_to} s")
    if counted[-1] + 1 >= len(edges):
        raise ValueError("no clock edge after the last counted one, so its decision cannot be read")
    levels = sample(time, bit, edges[counted + 1] - lead)
    phases = np.mod(360.0 * frequency_hz * edges[counted], 360.0)
    return phases, (levels > vdd / 2).astype(int)


# READINGS FROM A FILE
def read_readings(path):
    """Readings from a tester's file.

    One reading a line: the input's phase in degrees at the sampling edge, then
    the bit (0 or 1), separated by white space. Lines that are blank or start with
    # are skipped. Any other line fails.
    """
    path = Path(path)
    phases, bits = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            if len(fields) != 2 or fields[1] not in ("0", "1"):
                raise ValueError
            phase = float(fields[0])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a phase and a bit: {text!r}") from None
        if not math.isfinite(phase):
            raise ValueError(f"{path}:{number}: non-finite phase")
        phases.append(phase)
        bits.append(int(fields[1]))
    if not phases:
        raise ValueError(f"{path}: no readings")
    return np.array(phases), np.array(bits)


def read_wrdata(path, vdd, frequency_hz, counted_from, counted_to):
    """Readings from an ngspice wrdata file of v(CLK) and v(BIT)."""
    data = read_columns(path, 4)
    if not np.array_equal(data[:, 0], data[:, 2]):
        raise ValueError(f"{path}: time columns differ")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise ValueError(f"{path}: time is not increasing")
    return transient_readings(time, data[:, 1], data[:, 3], vdd, frequency_hz, counted_from, counted_to)
