import math
import subprocess
import zlib
from dataclasses import dataclass, fields, replace
from pathlib import Path

import numpy as np

from tobera import loop, tester, transfer

ROOT = Path(__file__).resolve().parent.parent
BINARY = ROOT / "build" / "model" / "Vtobera_bench"
MAX_KNOTS = 241                     # knots a curve, the model's array size
SETTLE = 1024                       # clocks before the record when no start state is given
VREF = 0.6


# CURVES
@dataclass(frozen=True)
class Curve:
    """A current against an input as tobera_model evaluates it: between knots the cubic
    spline of the knots' currents and curvatures, beyond the end knots the end segments' tangents."""
    knots: tuple                    # V, increasing
    values: tuple                   # A at each knot
    curvatures: tuple               # A/V^2, d2i/dv2 at each knot

    def __post_init__(self):
        columns = [tuple(float(value) for value in getattr(self, name)) for name in ("knots", "values", "curvatures")]
        count = len(columns[0])
        if not 2 <= count <= MAX_KNOTS or any(len(column) != count for column in columns):
            raise ValueError(f"a curve needs 2 to {MAX_KNOTS} knots with a value and a curvature each, "
                             f"got {[len(column) for column in columns]}")
        if not all(math.isfinite(value) for column in columns for value in column):
            raise ValueError("a knot, value or curvature of the curve is not finite")
        if not all(high > low for low, high in zip(columns[0], columns[0][1:])):
            raise ValueError("the curve's knots are not increasing")
        for name, column in zip(("knots", "values", "curvatures"), columns):
            object.__setattr__(self, name, column)

    @classmethod
    def spline(cls, knots, values):
        """The natural cubic spline through the points, as tobera.transfer builds it."""
        return cls(tuple(knots), tuple(values), tuple(transfer.spline_curvature(knots, values)))

    @classmethod
    def line(cls, offset, slope, vref=VREF):
        """i = offset + slope v, two knots at +/-vref."""
        return cls((-vref, vref), (offset - slope * vref, offset + slope * vref), (0.0, 0.0))

    def __call__(self, points):
        return transfer.spline_at(self.knots, self.values, self.curvatures, points)

    def slope(self, point):
        """di/dv at one input."""
        x, y, c = self.knots, self.values, self.curvatures
        k = min(max(int(np.searchsorted(x, point)) - 1, 0), len(x) - 2)
        h = x[k + 1] - x[k]
        lower = min(max((x[k + 1] - point) / h, 0.0), 1.0)
        upper = 1 - lower
        return (y[k + 1] - y[k]) / h - (3 * lower**2 - 1) * c[k] * h / 6 + (3 * upper**2 - 1) * c[k + 1] * h / 6

    def plusargs(self, name):
        arguments = [f"+{name}_knots={len(self.knots)}"]
        for k, point in enumerate(zip(self.knots, self.values, self.curvatures)):
            arguments += [f"+{name}_{part}_{k}={value!r}" for part, value in zip(("v", "i", "d2"), point)]
        return arguments


@dataclass(frozen=True)
class Parameters:
    """Plusargs of tobera_model. Currents in A, the curves against the differential pair A input."""
    int1_plus: Curve                # int1 current, pair B at +VREF
    int1_minus: Curve               # pair B at -VREF
    int2_plus: Curve                # int2 current against V1
    int2_minus: Curve
    c1_f: float                     # capacitance on each output, so C dV/dt = i for differential V and i
    c2_f: float
    gout1_s: float = 0.0            # differential output conductance
    gout2_s: float = 0.0
    xpole1_hz: float = 0.0          # X element of each Gm: a pole (lag), 0 for none
    xpole2_hz: float = 0.0
    xzero1_hz: float = 0.0          # a zero (lead), 0 for none
    xzero2_hz: float = 0.0
    cmp_delay_ns: float = 0.0
    cmp_offset_v: float = 0.0       # on V2
    cmp_hysteresis_v: float = 0.0
    noise_white_v2hz: float = 0.0   # input-referred, one-sided, estimate from .noise
    noise_flicker_v2: float = 0.0   # K of K/f
    dac_delay_ns: float = 1e9 * loop.CLOCK_TO_Q
    vref: float = VREF
    period_ns: float = 1e9 * loop.PERIOD
    substeps: int = 64
    code: int = 0                   # trim code the block runs were made at

    def __post_init__(self):
        for name in ("int1_plus", "int1_minus", "int2_plus", "int2_minus"):
            if not isinstance(getattr(self, name), Curve):
                raise ValueError(f"{name} is not a Curve")
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, float) and not math.isfinite(value):
                raise ValueError(f"{item.name} = {value} is not finite")
        if not (self.c1_f > 0 and self.c2_f > 0 and self.vref > 0 and self.period_ns > 0):
            raise ValueError("C1, C2, VREF and the period must be positive")
        if min(self.xpole1_hz, self.xpole2_hz, self.xzero1_hz, self.xzero2_hz) < 0:
            raise ValueError("an X pole or zero is negative, 0 is none")
        if not 0 <= self.code <= 31:
            raise ValueError(f"code {self.code} is outside 0 to 31")

    # DERIVED LOOP
    # Gm of each pair at a pair A input of 0
    def _curve_pair(self, plus, minus):
        gm_a = (plus.slope(0.0) + minus.slope(0.0)) / 2
        gm_b = float(minus(0.0) - plus(0.0)) / (2 * self.vref)
        return gm_a, gm_b

    @property
    def gm1a(self):
        return self._curve_pair(self.int1_plus, self.int1_minus)[0]

    @property
    def gm1b(self):
        return self._curve_pair(self.int1_plus, self.int1_minus)[1]

    @property
    def gm2a(self):
        return self._curve_pair(self.int2_plus, self.int2_minus)[0]

    @property
    def gm2b(self):
        return self._curve_pair(self.int2_plus, self.int2_minus)[1]

    @property
    def period(self):
        return self.period_ns * 1e-9

    @property
    def k1(self):
        return self.gm1b * self.gm2a * self.period**2 / (self.c1_f * self.c2_f)

    @property
    def k2(self):
        return self.gm2b * self.period / self.c2_f

    @property
    def scale1(self):
        return self.gm1b * self.period / self.c1_f

    def plusargs(self):
        arguments = []
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, Curve):
                arguments += value.plusargs(item.name)
            elif item.name == "code":
                arguments.append(f"+code={value}")
            else:
                arguments.append(f"+{item.name}={value!r}")
        return arguments

    def figures(self):
        """The parameters as name = value pairs for a bench's log."""
        values = {"k1": self.k1, "k2": self.k2, "scale1": self.scale1,
                  "gm1a_us": 1e6 * self.gm1a, "gm1b_us": 1e6 * self.gm1b,
                  "gm2a_us": 1e6 * self.gm2a, "gm2b_us": 1e6 * self.gm2b,
                  "c1_pf": 1e12 * self.c1_f, "c2_pf": 1e12 * self.c2_f,
                  "gout1_ns": 1e9 * self.gout1_s, "gout2_ns": 1e9 * self.gout2_s,
                  "xpole1_mhz": 1e-6 * self.xpole1_hz, "xpole2_mhz": 1e-6 * self.xpole2_hz,
                  "xzero1_mhz": 1e-6 * self.xzero1_hz, "xzero2_mhz": 1e-6 * self.xzero2_hz,
                  "cmp_delay_ns": self.cmp_delay_ns, "cmp_offset_mv": 1e3 * self.cmp_offset_v,
                  "cmp_hysteresis_mv": 1e3 * self.cmp_hysteresis_v,
                  "noise_white_nv_rthz": 1e9 * math.sqrt(self.noise_white_v2hz),
                  "noise_flicker_uv": 1e6 * math.sqrt(self.noise_flicker_v2)}
        return values


def linear_curves(gm_a, gm_b, vref=VREF):
    """i+ and i- of a linear pair A of gm_a with pair B of gm_b at +vref and -vref."""
    return Curve.line(-gm_b * vref, gm_a, vref), Curve.line(gm_b * vref, gm_a, vref)


def ideal_parameters(k1=loop.DESIGN_K1, k2=loop.DESIGN_RATIO * loop.DESIGN_K1, scale1=loop.DESIGN_SCALE1,
                     c1=loop.DESIGN_C1, c2=loop.DESIGN_C2, **options):
    """Linear integrators, no output conductance, X pole, noise or comparator error.

    The DAC edge follows the sampling edge by T/2 plus tobera.loop's clock-to-Q delay.
    """
    ideal = loop.loop_from_coefficients(k1, k2, scale1, c1, c2)
    int1_plus, int1_minus = linear_curves(ideal.gm1a, ideal.gm1b)
    int2_plus, int2_minus = linear_curves(ideal.gm2a, ideal.gm2b)
    return Parameters(int1_plus=int1_plus, int1_minus=int1_minus, int2_plus=int2_plus, int2_minus=int2_minus,
                      c1_f=c1, c2_f=c2, **options)


def ideal_like(parameters):
    """The ideal loop of the same k1, k2 and Gm1b T/C1."""
    return ideal_parameters(parameters.k1, parameters.k2, parameters.scale1, parameters.c1_f, parameters.c2_f,
                            period_ns=parameters.period_ns, substeps=parameters.substeps, code=parameters.code)


def quiet(parameters):
    """The same model with its noise source off."""
    return replace(parameters, noise_white_v2hz=0.0, noise_flicker_v2=0.0)


# RECORD
@dataclass(frozen=True)
class Record:
    bits: np.ndarray                # decision of each sampling edge, 1 means V2 above the threshold
    v1: np.ndarray                  # differential, at each sampling edge
    v2: np.ndarray
    v1_peak_v: float                # per side, over the record
    v2_peak_v: float                # differential
    echoed: dict                    # parameters as the model read them

    @property
    def levels(self):
        """The bit stream as +/-1."""
        return 2.0 * self.bits - 1.0


def read_record(path, clocks):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no record")
    echoed = {}
    rows = []
    end = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields_ = line.split()
        if not fields_ or line.startswith("#"):
            continue
        if end is not None:
            raise ValueError(f"{path}:{number}: text after the end line")
        if fields_[0] == "parameter":
            if len(fields_) != 3:
                raise ValueError(f"{path}:{number}: garbled parameter line")
            echoed[fields_[1]] = float(fields_[2])
        elif fields_[0] == "end":
            if len(fields_) != 2 or not fields_[1].isdigit():
                raise ValueError(f"{path}:{number}: garbled end line")
            end = int(fields_[1])
        else:
            if len(fields_) != 5 or fields_[0] not in ("0", "1"):
                raise ValueError(f"{path}:{number}: garbled record line {line!r}")
            try:
                rows.append([float(value) for value in fields_])
            except ValueError:
                raise ValueError(f"{path}:{number}: garbled record line {line!r}") from None
    if end is None:
        raise ValueError(f"{path}: no end line, the record is cut short")
    if end != clocks or len(rows) != clocks:
        raise ValueError(f"{path}: {len(rows)} clocks recorded, end line says {end}, {clocks} asked")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a state is not finite")
    return Record(bits=table[:, 0].astype(np.int8), v1=table[:, 1], v2=table[:, 2],
                  v1_peak_v=float(table[:, 3].max()) / 2, v2_peak_v=float(table[:, 4].max()), echoed=echoed)


# SIMULATION
def seed_number(name):
    """The noise seed of a named sequence, a positive 31-bit integer."""
    if not name:
        raise ValueError("a noise seed needs a name")
    return zlib.crc32(name.encode()) % (2**31 - 1) + 1


def simulate(run, name, parameters, clocks, *, dc=0.0, amplitude=0.0, frequency=0.0, noise_seed=None,
             start=None, common_mode=None, settle=None, binary=BINARY):
    """Run the Verilator model and return its record of `clocks` counted clocks.

    The input is dc + amplitude sin(2 pi frequency t) differential about common_mode
    (volts, default mid-supply 0.9 V, which the model does not use). The noise source
    is on only with a noise_seed, a name or a positive 31-bit integer. start = (v1, v2, dac) holds the states and the DAC
    state (+1 or -1) at the first free sampling edge. Without a start the loop starts
    from zero and settles for SETTLE clocks (settle overrides both).
    """
    binary = Path(binary)
    if not binary.is_file():
        raise RuntimeError(f"no model binary {binary}: run make model")
    if clocks < 1:
        raise ValueError(f"{clocks} clocks")
    if isinstance(noise_seed, str):
        noise_seed = seed_number(noise_seed)
    if noise_seed is None:
        parameters = quiet(parameters)
    elif not (isinstance(noise_seed, int) and 0 < noise_seed < 2**31):
        raise ValueError(f"noise seed {noise_seed} is not a positive 31-bit integer")
    arguments = parameters.plusargs()
    if start is not None:
        v1, v2, dac = start
        if dac not in (1, -1) or not (math.isfinite(v1) and math.isfinite(v2)):
            raise ValueError(f"start {start} is not (V1, V2, +1 or -1)")
        arguments += [f"+v1_start={float(v1)!r}", f"+v2_start={float(v2)!r}", f"+dac_start={dac}"]
        settle = 0 if settle is None else settle
    else:
        settle = SETTLE if settle is None else settle
    if noise_seed is not None:
        arguments.append(f"+noise_seed={noise_seed}")
    common_mode = 0.9 if common_mode is None else common_mode
    for value in (dc, amplitude, frequency, common_mode):
        if not math.isfinite(value):
            raise ValueError("a stimulus value is not finite")

    run = Path(run)
    record = run / f"{name}.txt"
    log = run / f"{name}.log"
    arguments += [f"+dc={float(dc)!r}", f"+amplitude={float(amplitude)!r}", f"+frequency={float(frequency)!r}",
                  f"+cm={float(common_mode)!r}", f"+settle={settle}", f"+clocks={clocks}", f"+record={record}"]
    if record.exists():
        record.unlink()
    with log.open("w") as stream:
        result = subprocess.run([str(binary)] + arguments, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"model failed (exit {result.returncode}), see {log}")
    return read_record(record, clocks)


def curve_transfer(plus, minus, vrefp, vrefn):
    """Gain and HD3 of tobera.transfer's -6 dBFS sine through two curves as the model evaluates them.

    The curves are evaluated at each sample of the sine, not at the sweep's points, and
    give the ones density p = i- / (i- - i+) of each sample.
    """
    sine = transfer.sine_samples(vrefp, vrefn)
    density = transfer.density_of(plus(sine), minus(sine))
    if not np.all(np.isfinite(density)):
        raise ValueError("the two curves give equal currents under the sine")
    if np.any((density < 0) | (density > 1)):
        raise ValueError("ones density of the curves outside 0 to 1 under the sine: both DAC states push one way")
    return transfer.sampled_transfer(density, vrefp, vrefn)


# BLOCK RUNS
TRANSFER_DECK = ROOT / "benches" / "transfer.sp"
NOISE_DECK = ROOT / "benches" / "noise.sp"
XPOLE_DECK = ROOT / "benches" / "xpole.sp"
DECISION_DECK = ROOT / "benches" / "decision.sp"
LOW_HZ = 100.0                      # output conductance and Gm read here
CAPACITANCE_HZ = 300e3              # C read here, where it dominates the output admittance

# X ELEMENT
# One real pole (lag) or zero (lead) per Gm: tan(lag) = 2 pi f tau, tau signed, least squares on the lags at fo and 1 MHz
X_LAG_HZ = (tester.TARGET_HZ, 1e6)  # fo is the trim's target for the test-mode fo
X_LAG_NAMES = ("fo", "1mhz")
X_TOLERANCE_DEG = 0.4               # largest lag error of the fit: at fo it moves the test-mode
                                    # -90 degree crossing by 0.4 % (lag / 2Q, Q near 0.9), a tenth of a trim step
X_NEGLIGIBLE_DEG = 1e-3             # an element lagging or leading less at the top frequency is none


def _edit(text, old, new, path):
    if text.count(old) != 1:
        raise ValueError(f"{path}: expected exactly one '{old.strip()}'")
    return text.replace(old, new)


def _with_netlist(text, header, netlist, path):
    # The corner's header sets vdd, so the deck's own typical value is dropped.
    title, _, body = text.partition("\n")
    body = _edit(body, ".param vdd=1.8\n", "", path)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def transfer_deck(header, netlist, code, run):
    """benches/transfer.sp at one code, writing its sweeps into the run folder."""
    text = TRANSFER_DECK.read_text()
    text = _edit(text, "foreach code 0 31\n", f"foreach code {code}\n", TRANSFER_DECK)
    text = _edit(text, "wrdata transfer_code", f"wrdata {Path(run).resolve()}/transfer_code", TRANSFER_DECK)
    return _with_netlist(text, header, netlist, TRANSFER_DECK)


def noise_deck(header, netlist, code, run):
    """benches/noise.sp at one code, writing its noise1 plot into the run folder."""
    text = NOISE_DECK.read_text()
    text = _edit(text, ".param code=0\n", f".param code={code}\n", NOISE_DECK)
    control = text.index(".control")
    text = text[:control] + (
        ".control\n"
        "set num_threads=1\n"
        "set filetype=ascii\n"
        "noise v(V2P,V2N) vd dec 20 97.65625 30k 1\n"
        "setplot noise1\n"
        f"write {Path(run).resolve()}/model_noise.raw\n"
        ".endc\n"
        ".end\n")
    return _with_netlist(text, header, netlist, NOISE_DECK)


def own_deck(path, header, netlist, run):
    text = Path(path).read_text()
    for name, value in (("$SIGNOFF_HEADER", header), ("$SIGNOFF_NETLIST", netlist),
                        ("$SIGNOFF_DIR", str(Path(run).resolve()))):
        text = text.replace(name, str(value))
    return text


def read_complex(path):
    """Frequency and one complex vector written by wrdata."""
    from tobera.wrdata import read_columns
    data = read_columns(path, 3)
    frequency = data[:, 0]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError(f"{path}: frequency is not rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def _at(frequency, values, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise ValueError(f"{point} Hz is outside the sweep")
    return complex(np.interp(np.log(point), np.log(frequency), values.real)
                   + 1j * np.interp(np.log(point), np.log(frequency), values.imag))


def noise_levels(thermal_uv, flicker_uv, low=loop.CLOCK / loop.RECORD, high=loop.BAND):
    """White density (V^2/Hz) and flicker K (V^2, of K/f) that give the two parts over low to high."""
    if not (thermal_uv >= 0 and flicker_uv >= 0):
        raise ValueError(f"noise parts {thermal_uv} and {flicker_uv} uV are not both positive or zero")
    return (thermal_uv * 1e-6)**2 / (high - low), (flicker_uv * 1e-6)**2 / math.log(high / low)


@dataclass(frozen=True)
class XElement:
    frequencies: tuple              # Hz, rising
    lags_deg: tuple                 # Gm's lag at each, negative for a lead
    tau_s: float                    # tan(lag) = 2 pi f tau: positive a pole, negative a zero, 0 none
    residual_deg: float             # largest lag error of the fit

    @property
    def pole_hz(self):
        return 1 / (2 * math.pi * self.tau_s) if self.tau_s > 0 else 0.0

    @property
    def zero_hz(self):
        return -1 / (2 * math.pi * self.tau_s) if self.tau_s < 0 else 0.0

    def figures(self, name):
        """The lags and the fit as name = value pairs, the lags named after X_LAG_HZ."""
        if self.frequencies != tuple(sorted(X_LAG_HZ)):
            raise ValueError(f"lags read at {self.frequencies} Hz, not at X_LAG_HZ")
        values = {f"{name}_lag_{label}_deg": lag for label, lag in zip(X_LAG_NAMES, self.lags_deg)}
        values.update({f"{name}_x_tau_ns": 1e9 * self.tau_s, f"{name}_x_residual_deg": self.residual_deg})
        return values


def fit_x_element(frequencies, lags_deg, name="Gm"):
    """The X element of X_LAG_HZ's model from Gm's lags (degrees, negative for a lead) at the frequencies.

    A lag or lead of 90 degrees or more, or lags the element misses by more than
    X_TOLERANCE_DEG, fail. An element within X_NEGLIGIBLE_DEG at the top frequency is none.
    """
    points = sorted(zip((float(value) for value in frequencies), (float(value) for value in lags_deg)))
    if len(points) < 2 or len(points) != len(frequencies) or len(points) != len(lags_deg):
        raise ValueError(f"{name}: {len(frequencies)} frequencies and {len(lags_deg)} lags, need two or more each")
    frequency = np.array([point[0] for point in points])
    lag = np.array([point[1] for point in points])
    listed = ", ".join(f"{value:.4g} deg at {point / 1e3:.1f} kHz" for point, value in zip(frequency, lag))
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise ValueError(f"{name}: frequencies {frequencies} are not distinct, finite and positive")
    if not (np.all(np.isfinite(lag)) and np.all(np.abs(lag) < 90)):
        raise ValueError(f"{name}: lags {listed}: one pole or zero lags or leads less than 90 degrees")
    slope = np.tan(np.radians(lag))
    tau = float(np.sum(frequency * slope) / (2 * math.pi * np.sum(frequency**2)))
    fitted = np.degrees(np.arctan(2 * math.pi * frequency * tau))
    residual = float(np.max(np.abs(fitted - lag)))
    if not (math.isfinite(tau) and math.isfinite(residual)):
        raise ValueError(f"{name}: lags {listed} give no finite fit")
    if residual > X_TOLERANCE_DEG:
        best = f"a pole at {1e-6 / (2 * math.pi * tau):.4g} MHz" if tau > 0 else \
            f"a zero at {-1e-6 / (2 * math.pi * tau):.4g} MHz" if tau < 0 else "no element"
        raise ValueError(f"{name}: lags {listed} are not one pole or zero: the best, {best}, "
                         f"misses by {residual:.3f} degrees, more than {X_TOLERANCE_DEG}")
    if abs(math.degrees(math.atan(2 * math.pi * frequency[-1] * tau))) < X_NEGLIGIBLE_DEG:
        tau = 0.0
    return XElement(frequencies=tuple(frequency.tolist()), lags_deg=tuple(lag.tolist()), tau_s=tau,
                    residual_deg=residual)


@dataclass(frozen=True)
class Integrator:
    gm_a: float                     # A/V at LOW_HZ
    capacitance: float              # F on each output
    conductance: float              # S, differential output
    x: XElement                     # X pole or zero, from Gm's lags at X_LAG_HZ

    @property
    def x_pole_hz(self):
        return self.x.pole_hz

    @property
    def x_zero_hz(self):
        return self.x.zero_hz


def integrator(held, free, name="integrator"):
    """Gm, C, Gout and X element from gm(f) with the output held and the gain h(f) with it free.

    gm(f) / h(f) is the output admittance Gout + j w C, since the X nodes do not see
    the output. The X element is the pole or zero that fits gm's lags at X_LAG_HZ.
    """
    frequency, gm = held
    frequency_free, gain = free
    if not np.array_equal(frequency, frequency_free):
        raise ValueError(f"{name}: held and free sweeps differ in frequency")
    admittance_low = _at(frequency, gm / gain, LOW_HZ)
    admittance = _at(frequency, gm / gain, CAPACITANCE_HZ)
    capacitance = admittance.imag / (2 * math.pi * CAPACITANCE_HZ)
    gm_low = _at(frequency, gm, LOW_HZ)
    if not (gm_low.real > 0 and capacitance > 0):
        raise ValueError(f"{name}: Gm {gm_low.real} A/V or C {capacitance} F is not positive")
    lags = [-math.degrees(math.atan2(value.imag, value.real)) for value in (_at(frequency, gm, f) for f in X_LAG_HZ)]
    element = fit_x_element(X_LAG_HZ, lags, f"{name} Gm")
    return Integrator(gm_a=gm_low.real, capacitance=capacitance, conductance=max(admittance_low.real, 0.0), x=element)


@dataclass(frozen=True)
class Blocks:
    parameters: Parameters
    gm1a_ac: float                  # int1 pair A from .ac, beside the transfer's
    gain_pct: float                 # two-state transfer at the common mode
    hd3_dbc: float
    curve_hd3_dbc: float            # the same sine through int1's curves as the model evaluates them
    noise_uv: float                 # .noise estimate, first bin to 25 kHz
    flicker_uv: float
    thermal_uv: float
    int1_x: XElement                # Gm's lags and the X element fitted to them
    int2_x: XElement

    @property
    def curve_hd3_error_db(self):
        """How far the model's int1 curves put HD3 from the transfer's own, magnitude."""
        error = abs(self.curve_hd3_dbc - self.hd3_dbc)
        if not math.isfinite(error):
            raise ValueError(f"HD3 of the curves {self.curve_hd3_dbc} dBc or of the transfer {self.hd3_dbc} dBc "
                             "is not finite")
        return error


def block_parameters(run, header, netlist, code, vdd, common_mode="mid"):
    """Model parameters from block runs at the corner (header) and trim code."""
    return block_runs(run, header, netlist, code, vdd, common_mode).parameters


def block_runs(run, header, netlist, code, vdd, common_mode="mid"):
    """Model parameters and the block figures behind them, at the corner and trim code.

    Every deck runs through the corner's header and netlist, so nothing is shared
    between corners or benches. The transfer is read at the common mode given
    (low, mid or high); .ac, .noise and the comparator at mid-supply.
    """
    from tobera import noise
    from tobera.netlist import shorted_resistors

    if common_mode not in transfer.LEVELS:
        raise ValueError(f"common mode {common_mode!r} is not one of {transfer.LEVELS}")
    if not 0 <= code <= 31:
        raise ValueError(f"code {code} is outside 0 to 31")
    run = Path(run)

    # TWO-STATE TRANSFER OF INT1
    tester.simulate(run, "model_transfer", transfer_deck(header, netlist, code, run))
    plus = transfer.read_sweep(transfer.sweep_path(run, code, common_mode, "plus"))
    minus = transfer.read_sweep(transfer.sweep_path(run, code, common_mode, "minus"))
    vref = plus.vrefp - plus.vrefn
    shape = transfer.transfer(plus, minus)

    # INTEGRATORS FROM .AC
    (run / "xpole_code.spice").write_text(f".param code={code}\n")
    tester.simulate(run, "model_xpole", own_deck(XPOLE_DECK, header, netlist, run))
    sweeps = {name: read_complex(run / f"xpole_{name}.txt") for name in ("gm1a", "h1", "gm2a", "h2", "gm1b", "gm2b")}
    int1 = integrator(sweeps["gm1a"], sweeps["h1"], "int1")
    int2 = integrator(sweeps["gm2a"], sweeps["h2"], "int2")
    gm2b = _at(*sweeps["gm2b"], LOW_HZ).real
    if not gm2b > 0:
        raise ValueError(f"int2 pair B Gm {gm2b} A/V is not positive")

    # COMPARATOR
    figures = tester.read_figures(tester.simulate(run, "model_decision", own_deck(DECISION_DECK, header, netlist, run)),
                                  ("offset_mv", "hysteresis_mv", "delay_ns"))
    if not 0 < figures["delay_ns"] < 1e3:
        raise ValueError(f"comparator delay {figures['delay_ns']} ns")

    # NOISE ESTIMATE
    tester.simulate(run, "model_noise", noise_deck(header, netlist, code, run))
    vectors = noise.read_raw(run / "model_noise.raw")
    silent = noise.silent_resistors(vectors, shorted_resistors(run / "model_noise.sp"))
    if silent:
        raise ValueError(f"poly resistors without noise: {', '.join(silent)}")
    spread = noise.breakdown(vectors)
    white, flicker = noise_levels(spread.thermal_uv, spread.flicker_uv)

    int2_plus, int2_minus = linear_curves(int2.gm_a, gm2b, vref)
    int1_plus, int1_minus = Curve.spline(plus.input, plus.current), Curve.spline(minus.input, minus.current)
    curves = curve_transfer(int1_plus, int1_minus, plus.vrefp, plus.vrefn)
    parameters = Parameters(
        int1_plus=int1_plus, int1_minus=int1_minus, int2_plus=int2_plus, int2_minus=int2_minus,
        c1_f=int1.capacitance, c2_f=int2.capacitance, gout1_s=int1.conductance, gout2_s=int2.conductance,
        xpole1_hz=int1.x_pole_hz, xpole2_hz=int2.x_pole_hz, xzero1_hz=int1.x_zero_hz, xzero2_hz=int2.x_zero_hz,
        cmp_delay_ns=figures["delay_ns"],
        cmp_offset_v=1e-3 * figures["offset_mv"], cmp_hysteresis_v=1e-3 * figures["hysteresis_mv"],
        noise_white_v2hz=white, noise_flicker_v2=flicker, vref=vref, code=code)
    return Blocks(parameters=parameters, gm1a_ac=int1.gm_a, gain_pct=shape.gain_pct, hd3_dbc=shape.hd3_dbc,
                  curve_hd3_dbc=curves.hd3_dbc, noise_uv=spread.total_uv, flicker_uv=spread.flicker_uv, thermal_uv=spread.thermal_uv,
                  int1_x=int1.x, int2_x=int2.x)
