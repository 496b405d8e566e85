import argparse
import math
from dataclasses import dataclass

import numpy as np

from tobera import spectrum

CLOCK = 6.4e6
PERIOD = 1.0 / CLOCK
CLOCK_TO_Q = 1e-9
VREF = 0.6                          # VREFP - VREFN, differential full scale
BAND = 25e3
RECORD = 2**16
SETTLE = 1024
TONE = 5.18e3                       # bin 53 of a record of 2^16 clocks
TONE_AMPLITUDE = 0.3                # -6 dBFS, peak differential

DESIGN_RATIO = 3.0                  # k2/k1
DESIGN_K1 = 0.1
DESIGN_SCALE1 = 0.22                # Gm1b T/C1
DESIGN_C1 = 15e-12
DESIGN_C2 = 2e-12
V1_BUDGET = 0.25                     # per side
V2_BUDGET = 0.5                      # differential

V1, V2, COSINE, SINE, DAC, ONE = range(6)


@dataclass(frozen=True)
class Loop:
    gm1a: float
    gm1b: float
    gm2a: float
    gm2b: float
    c1: float                       # differential, 2 C1 from each output to VSS
    c2: float
    gain1: float = math.inf         # Gm1a over the int1 output conductance
    gain2: float = math.inf         # Gm2a over the int2 output conductance
    offset1: float = 0.0            # referred to the int1 input
    offset2: float = 0.0            # referred to the int2 input
    offset_comparator: float = 0.0
    x_pole1_hz: float = math.inf    # pole at the int1 nodes X, (1 - alpha) g_load / (2 pi C_X)
    x_pole2_hz: float = math.inf    # same for int2
    vref: float = VREF
    period: float = PERIOD
    delay: float = PERIOD / 2 + CLOCK_TO_Q   # sampling edge to DAC edge

    @property
    def k1(self):
        return self.gm1b * self.gm2a * self.period**2 / (self.c1 * self.c2)

    @property
    def k2(self):
        return self.gm2b * self.period / self.c2

    @property
    def scale1(self):
        return self.gm1b * self.period / self.c1

    @property
    def test_fo(self):
        return math.sqrt(self.k1) / (2 * math.pi * self.period)

    @property
    def test_q(self):
        return math.sqrt(self.k1) / self.k2


def x_pole_hz(alpha, load_conductance, capacitance):
    """Pole of the nodes X of a partially positive feedback load, in Hz."""
    return (1 - alpha) * load_conductance / (2 * math.pi * capacitance)


def loop_from_coefficients(k1, k2, scale1=DESIGN_SCALE1, c1=DESIGN_C1, c2=DESIGN_C2, **options):
    gm1 = scale1 * c1 / PERIOD
    return Loop(gm1a=gm1, gm1b=gm1, gm2a=k1 * c2 / (scale1 * PERIOD), gm2b=k2 * c2 / PERIOD,
                c1=c1, c2=c2, **options)


# STATE EQUATIONS
def x_states(loop):
    """Indices of the X states of int1 and int2, None where the pole is infinite."""
    indices = []
    size = ONE + 1
    for pole in (loop.x_pole1_hz, loop.x_pole2_hz):
        if math.isnan(pole) or pole <= 0:
            raise ValueError(f"X pole {pole} Hz is not positive")
        if math.isinf(pole):
            indices.append(None)
        else:
            indices.append(size)
            size += 1
    return tuple(indices)


def state_size(loop):
    return ONE + 1 + sum(index is not None for index in x_states(loop))


def state_matrix(loop, amplitude=0.0, frequency=0.0, dc=0.0):
    """dz/dt = M z for z = (V1, V2, cos wt, sin wt, Vdac, 1[, X1][, X2]), Vin = dc + amplitude sin wt."""
    go1 = loop.gm1a / loop.gain1
    go2 = loop.gm2a / loop.gain2
    omega = 2 * math.pi * frequency
    x1, x2 = x_states(loop)
    size = state_size(loop)
    matrix = np.zeros((size, size))

    # C1 dV1/dt = Gm1a (Vin + Vos1) - Gm1b Vdac - Go1 V1
    current = np.zeros(size)
    current[SINE] = loop.gm1a * amplitude / loop.c1
    current[ONE] = loop.gm1a * (dc + loop.offset1) / loop.c1
    current[DAC] = -loop.gm1b / loop.c1
    _charge(matrix, V1, current, x1, loop.x_pole1_hz, loop.gm1a / loop.c1)
    matrix[V1, V1] -= go1 / loop.c1

    # C2 dV2/dt = Gm2a (V1 + Vos2) - Gm2b Vdac - Go2 V2
    current = np.zeros(size)
    current[V1] = loop.gm2a / loop.c2
    current[ONE] = loop.gm2a * loop.offset2 / loop.c2
    current[DAC] = -loop.gm2b / loop.c2
    _charge(matrix, V2, current, x2, loop.x_pole2_hz, loop.gm2a / loop.c2)
    matrix[V2, V2] -= go2 / loop.c2

    # input tone
    matrix[COSINE, SINE] = -omega
    matrix[SINE, COSINE] = omega
    return matrix


def _charge(matrix, output, current, x_index, pole_hz, gain):
    # The X state is the pair current over Gm_a, in volts. It settles to the
    # current through the pole, and the capacitor integrates gain times it.
    if x_index is None:
        matrix[output] += current
        return
    pole = 2 * math.pi * pole_hz
    matrix[x_index] += pole * current / gain
    matrix[x_index, x_index] -= pole
    matrix[output, x_index] += gain


def expm(matrix):
    norm = np.linalg.norm(matrix, np.inf)
    squarings = max(0, math.ceil(math.log2(norm)) + 1) if norm > 0 else 0
    scaled = matrix / 2.0**squarings
    term = np.eye(len(matrix))
    result = term.copy()
    for k in range(1, 18):
        term = term @ scaled / k
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


# SIMULATION
class Extremes:
    def __init__(self):
        self.high = -math.inf
        self.low = math.inf

    def add(self, values):
        values = np.atleast_1d(values)
        if values.size:
            self.high = max(self.high, float(values.max()))
            self.low = min(self.low, float(values.min()))

    def add_segment(self, start, end, slope_start, slope_end, duration):
        # Over a short enough piece the slope is linear in time, so the turning
        # point follows from the end slopes. Arrays hold one piece per element.
        self.add(end)
        start, slope_start, slope_end = (np.atleast_1d(value) for value in (start, slope_start, slope_end))
        turning = slope_start * slope_end < 0
        fraction = slope_start[turning] / (slope_start[turning] - slope_end[turning])
        self.add(start[turning] + 0.5 * slope_start[turning] * fraction * duration)

    @property
    def peak(self):
        return max(self.high, -self.low)


@dataclass
class Run:
    bits: np.ndarray                # 1 where V2 was above the comparator threshold
    v1_peak: float                  # differential
    v2_peak: float                  # differential


def piece_ends(loop, duration):
    """Times from a DAC edge at which the states are traced for their peaks.

    Without an X pole the slopes are linear between edges and one piece is
    exact. An X pole bends them for a few time constants after each edge, so
    the pieces start at an eighth of the fastest time constant and grow by
    sqrt(2), which keeps each piece short against the decay still left in it.
    """
    fastest = max((pole for pole in (loop.x_pole1_hz, loop.x_pole2_hz) if math.isfinite(pole)), default=None)
    ends = []
    if fastest is not None:
        end = 0.125 / (2 * math.pi * fastest)
        while end < duration:
            ends.append(end)
            end *= math.sqrt(2)
    ends.append(duration)
    return ends


def initial_state(loop):
    # The X states start at zero, as the pair currents do in the loop without
    # X poles, where they first flow at time zero.
    state = np.zeros(state_size(loop))
    state[COSINE] = 1.0
    state[DAC] = -loop.vref
    state[ONE] = 1.0
    return state


def simulate(loop, clocks=RECORD, amplitude=0.0, frequency=0.0, dc=0.0, settle=SETTLE):
    matrix = state_matrix(loop, amplitude, frequency, dc)
    rest = loop.period - loop.delay
    to_edge = expm(matrix * loop.delay)
    to_sample = expm(matrix * rest)
    state = initial_state(loop)
    bits = np.zeros(clocks, dtype=np.int8)
    at_sample = np.zeros((clocks, len(state)))    # old DAC level until the retimed edge
    at_edge = np.zeros((clocks, len(state)))      # new DAC level until the next sample

    for n in range(settle + clocks):
        bit = state[V2] > loop.offset_comparator
        recording = n >= settle
        if recording:
            bits[n - settle] = bit
            at_sample[n - settle] = state
        state = to_edge @ state
        state[DAC] = loop.vref if bit else -loop.vref
        if recording:
            at_edge[n - settle] = state
        state = to_sample @ state

    # PEAKS
    v1 = Extremes()
    v2 = Extremes()
    for starts, duration in ((at_sample, loop.delay), (at_edge, rest)):
        before = starts
        previous = 0.0
        for end in piece_ends(loop, duration):
            after = starts @ expm(matrix * end).T
            slope_before = before @ matrix.T
            slope_after = after @ matrix.T
            for extremes, index in ((v1, V1), (v2, V2)):
                extremes.add_segment(before[:, index], after[:, index], slope_before[:, index],
                                     slope_after[:, index], end - previous)
            before = after
            previous = end

    return Run(bits=bits, v1_peak=v1.peak, v2_peak=v2.peak)


# SPECTRUM
def band_bins(length, band=BAND, clock=CLOCK):
    return int(length * band / clock)


def tone_bin(length, tone=TONE, clock=CLOCK):
    # An odd bin is coprime with a record of 2^n clocks, so every sample
    # falls on a different phase of the tone.
    return max(3, round(length * tone / clock)) | 1


def sqnr(samples, tone_bin, band_bins):
    """SQNR in dB of a coherent tone through tobera.spectrum, bins 1 to band_bins."""
    length = len(samples)
    return spectrum.analyse(samples, CLOCK, band_bins * CLOCK / length, tone_bin * CLOCK / length).sndr_db


@dataclass
class Measurement:
    loop: Loop
    sqnr: float
    v1_peak: float                  # differential
    v2_peak: float                  # differential

    @property
    def v1_per_side(self):
        return self.v1_peak / 2

    @property
    def v1_full_scales(self):
        return self.v1_peak / (self.loop.scale1 * self.loop.vref)

    @property
    def v2_full_scales(self):
        return self.v2_peak / (self.loop.k1 * self.loop.vref)


def measure(loop, clocks=RECORD, amplitude=TONE_AMPLITUDE):
    signal_bin = tone_bin(clocks)
    run = simulate(loop, clocks, amplitude=amplitude, frequency=signal_bin * CLOCK / clocks)
    levels = 2.0 * run.bits - 1.0
    return Measurement(loop, sqnr(levels, signal_bin, band_bins(clocks)), run.v1_peak, run.v2_peak)


# DESIGN
def design_loop(c1=DESIGN_C1, c2=DESIGN_C2, **options):
    return loop_from_coefficients(DESIGN_K1, DESIGN_RATIO * DESIGN_K1, DESIGN_SCALE1, c1, c2, **options)


def _against(value, budget):
    if value > budget:
        return f"(budget {budget} V, over by {100 * (value / budget - 1):.0f}%)"
    return f"(budget {budget} V)"


def print_table(c1, c2, clocks):
    print(f"Two Gm-C integrators, 1-bit NRZ DAC {PERIOD / 2 * 1e9:.2f} ns + {CLOCK_TO_Q * 1e9:.0f} ns "
          f"after sampling, Vref {VREF} V")
    print(f"{clocks} clocks, periodic Hann window, tone {TONE_AMPLITUDE} V peak at "
          f"{tone_bin(clocks) * CLOCK / clocks / 1e3:.2f} kHz, band {BAND / 1e3:.0f} kHz")
    print()

    # RATIO SWEEP
    print(f"k2/k1 sweep at k1 = {DESIGN_K1}, Gm1b T/C1 = {DESIGN_SCALE1}")
    print(f"{'k2/k1':>6} {'SQNR dB':>8} {'V1/(Gm1b T/C1 Vref)':>20} {'V2/(k1 Vref)':>13}")
    for ratio in (1.5, 2.0, 2.5, 3.0, 3.5, 4.0, 5.0):
        result = measure(loop_from_coefficients(DESIGN_K1, ratio * DESIGN_K1), clocks)
        print(f"{ratio:6.1f} {result.sqnr:8.1f} {result.v1_full_scales:20.2f} {result.v2_full_scales:13.2f}")
    reference = measure(loop_from_coefficients(1.0, 1.5, delay=0.0), clocks)
    print(f"no excess delay, k1 = 1, k2 = 1.5: SQNR {reference.sqnr:.1f} dB")
    print()

    # K1 SWEEP
    print(f"k1 sweep at k2/k1 = {DESIGN_RATIO}, Gm1b T/C1 = {DESIGN_SCALE1}")
    print(f"{'k1':>6} {'SQNR dB':>8} {'V1 side V':>10} {'V2 diff V':>10} {'fo kHz':>8} {'Q':>6}")
    for k1 in (0.08, 0.09, 0.1, 0.15, 0.2):
        result = measure(loop_from_coefficients(k1, DESIGN_RATIO * k1), clocks)
        loop = result.loop
        print(f"{k1:6.2f} {result.sqnr:8.1f} {result.v1_per_side:10.3f} {result.v2_peak:10.3f} "
              f"{loop.test_fo / 1e3:8.1f} {loop.test_q:6.2f}")
    print()

    # FINITE GAIN
    print("Design loop with finite integrator DC gain")
    print(f"{'A':>6} {'SQNR dB':>8} {'V1 side V':>10} {'V2 diff V':>10}")
    for gain in (math.inf, 1000.0, 100.0, 30.0):
        result = measure(design_loop(c1, c2, gain1=gain, gain2=gain), clocks)
        print(f"{gain:6.0f} {result.sqnr:8.1f} {result.v1_per_side:10.3f} {result.v2_peak:10.3f}")
    print()

    # TARGETS
    result = measure(design_loop(c1, c2), clocks)
    loop = result.loop
    print(f"Design: k1 = {loop.k1:.3f}, k2 = {loop.k2:.3f}, Gm1b T/C1 = {loop.scale1:.3f}, "
          f"C1 = {c1 * 1e12:g} pF, C2 = {c2 * 1e12:g} pF")
    print(f"{'Gm1a = Gm1b':>12} {loop.gm1b * 1e6:8.2f} uS")
    print(f"{'Gm2a':>12} {loop.gm2a * 1e6:8.2f} uS")
    print(f"{'Gm2b':>12} {loop.gm2b * 1e6:8.2f} uS")
    print(f"{'test fo':>12} {loop.test_fo / 1e3:8.1f} kHz")
    print(f"{'test Q':>12} {loop.test_q:8.3f}")
    print(f"{'SQNR':>12} {result.sqnr:8.1f} dB")
    print(f"{'V1 per side':>12} {result.v1_per_side:8.3f} V {_against(result.v1_per_side, V1_BUDGET)}")
    print(f"{'V2 diff':>12} {result.v2_peak:8.3f} V {_against(result.v2_peak, V2_BUDGET)}")


def print_x_poles(c1, c2, clocks, poles):
    print(f"Design loop with X poles, tone {TONE_AMPLITUDE} V peak, {clocks} clocks, "
          f"C1 = {c1 * 1e12:g} pF, C2 = {c2 * 1e12:g} pF")
    print(f"{'X1 MHz':>7} {'X2 MHz':>7} {'SQNR dB':>8} {'change':>7} {'V1 side V':>10} {'change':>7} "
          f"{'V2 diff V':>10} {'change':>7}")
    reference = measure(design_loop(c1, c2), clocks)
    print(f"{'none':>7} {'none':>7} {reference.sqnr:8.1f} {'':>7} {reference.v1_per_side:10.3f} {'':>7} "
          f"{reference.v2_peak:10.3f}")
    for pole1, pole2 in poles:
        result = measure(design_loop(c1, c2, x_pole1_hz=pole1 * 1e6, x_pole2_hz=pole2 * 1e6), clocks)
        v1_change = 100 * (result.v1_per_side / reference.v1_per_side - 1)
        v2_change = 100 * (result.v2_peak / reference.v2_peak - 1)
        print(f"{pole1:7g} {pole2:7g} {result.sqnr:8.1f} {result.sqnr - reference.sqnr:+7.1f} "
              f"{result.v1_per_side:10.3f} {v1_change:+6.1f}% {result.v2_peak:10.3f} {v2_change:+6.1f}%")


def x_pole_pair(text):
    """MHz for both integrators, or int1,int2; inf for no pole."""
    parts = text.split(",")
    try:
        poles = [float(part) for part in parts]
    except ValueError:
        poles = []
    if len(poles) not in (1, 2) or not all(pole > 0 for pole in poles):
        raise argparse.ArgumentTypeError(f"'{text}' is not one positive X pole in MHz or two joined by a comma")
    return poles[0], poles[-1]


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Loop coefficients and Gm targets of Tobera-sigma")
    parser.add_argument("--c1", type=float, default=DESIGN_C1 * 1e12, help="C1 in pF")
    parser.add_argument("--c2", type=float, default=DESIGN_C2 * 1e12, help="C2 in pF")
    parser.add_argument("--clocks", type=int, default=RECORD, help="record length, a power of 2")
    parser.add_argument("--x-poles", type=x_pole_pair, nargs="+", metavar="MHZ[,MHZ]",
                        help="compare the design loop with these X poles against none: one value sets "
                             "both integrators, two set int1 and int2, inf is no pole")
    arguments = parser.parse_args(arguments)
    if arguments.c1 <= 0 or arguments.c2 <= 0:
        parser.error("C1 and C2 must be positive")
    if arguments.clocks < 2**12 or arguments.clocks & (arguments.clocks - 1):
        parser.error("clocks must be a power of 2, at least 4096")
    if arguments.x_poles:
        print_x_poles(arguments.c1 * 1e-12, arguments.c2 * 1e-12, arguments.clocks, arguments.x_poles)
    else:
        print_table(arguments.c1 * 1e-12, arguments.c2 * 1e-12, arguments.clocks)


if __name__ == "__main__":
    main()
