"""The channel's error model: the equations, with their parameters taken from block runs.

A charge Q leaves IN as the benches' pulse: a triangle of 6 ns rise and 25 ns base, a Norton
current iN = Q p(t) beside the cable's 50 ohm, Rsrc. At IN it splits between the termination and
the integrator's input resistor R1, which ends on SUM. SUM sits below its rest by the loop's
error e, so that

    iR1 = (Rp iN - e) / (Rp + R1),      Rp = Rterm || Rsrc

The charge on CF, whose voltage is u = v + e (v = VINT - VINT0), grows with iR1 and falls with
the T network's DC current I_T(v), a static sweep of the core; the amplifier drives v with its
gain-bandwidth wa until the error equals its static value E(v), from the same sweep:

    CF du/dt = iR1 - I_T(v)             dv/dt = SR tanh(wa (u - v - E(v)) / SR)

where the input pair's tanh limits the rise to the slew rate SR, the fastest rise of VINT that
a block run of the core gives with 40 mA (the largest pulse's peak) drawn from IN for 12 ns.
This amplifier is the model's weakest term: the core's output first dips with SUM through CF
and takes some 10 ns to reach its slew, which one pole and a tanh do not follow; the model's
compression at full scale is held against a transistor run (compression_error_pp).
At DC this gives the split Rterm / (Rterm + R1 + Zsum) with SUM's impedance Zsum = R_T / A0;
above the decay's corner SUM's impedance is 1 / (CF wa). Each output stage is its static
transfer F (a DC sweep of the block) followed by a first-order lag w from an ac run of the
block; X16's input is VINT through the coupling divider r:

    dx1/dt  = w1  (F1(VINT0 + v) - X10 - x1)
    dx16/dt = w16 (F16(X16IN0 + r v) - X160 - x16)

The charge a bench meters is the cable's current, iN + V_IN / Rsrc with V_IN = -Rp (iN - iR1).
A range reads its output 300 ns after the pulse starts against its level at the start, as the
benches do, and its gain is that change over the metered charge. INL is the largest distance
from the straight line fitted to a range, as a percentage of the line's span over the range.
Noise is the .noise spectrum after correlated sampling, N^2 = integral of S(f) 2 (1 - cos 2 pi f T) df,
an estimate (ngspice's devices are silent in a transient), weighted as the noise bench weighs it
(bench/noise_cds.py)."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

READ_NS = 300.0        # the benches' readout, after the pulse starts
RISE_NS, BASE_NS = 6.0, 25.0
STEP_NS = 0.25         # fixed step of the integration: wu and w are tens of ns
RANGES = {"x1": (5.0, 500.0), "x16": (0.3, 30.0)}      # pC, the specification's fits
POINTS = 111           # charges in each fit (the specification asks for at least 100)
SENSE = {"x1": -1, "x16": 1}   # X1 falls and X16 rises as charge is drawn from IN


class ModelError(Exception):
    """A parameter set that the equations can't use (missing, not finite, out of range)."""


@dataclass
class Parameters:
    """Everything the equations use; curves are (x, y) lists from the block runs."""
    corner: str
    r_term: float          # ohm, IN to VTERM
    r_1: float             # ohm, IN to SUM
    r_src: float           # ohm, the cable (the benches' source)
    c_f: float             # F, fitted to the front end's ac run
    w_a: float             # rad/s, the integrator amplifier's gain-bandwidth, fitted with CF
    slew: float            # V/s, the core's fastest rise under 40 mA drawn from IN
    r_t: float             # ohm, T network's DC transresistance at rest
    a_0: float             # the amplifier's DC gain at rest
    vint0: float           # V, VINT at rest
    t_curve: list          # [[VINT], [current into the core, A]]: the T network's static transfer
    e_curve: list          # [[VINT], [SUM below its rest, V]]: the loop's static error
    x1_0: float
    f1_curve: list         # [[VINT], [X1]]
    w_1: float
    x16in0: float
    x16_0: float
    r_16: float            # X16IN / VINT at mid band
    f16_curve: list        # [[X16IN], [X16]]
    w_16: float
    extra: dict = field(default_factory=dict)   # figures of the fits, for the record

    @property
    def r_p(self):
        return self.r_term * self.r_src / (self.r_term + self.r_src)

    @property
    def z_sum(self):
        """SUM's impedance at DC, R_T / A0."""
        return self.r_t / self.a_0

    @property
    def k(self):
        """The DC split of a current drawn from IN: Rterm / (Rterm + R1 + Zsum)."""
        return self.r_term / (self.r_term + self.r_1 + self.z_sum)

    @property
    def k_pulse(self):
        """The split above the decay's corner, where SUM's impedance is 1 / (CF wa)."""
        return self.r_term / (self.r_term + self.r_1 + 1 / (self.c_f * self.w_a))

    def check(self):
        for name, value in asdict(self).items():
            if isinstance(value, float) and not np.isfinite(value):
                raise ModelError(f"parameter {name} is not a number")
        for name in ("r_term", "r_1", "r_src", "c_f", "w_a", "slew", "r_t", "a_0", "w_1", "w_16", "r_16"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} = {getattr(self, name):g} must be positive")
        for name in ("t_curve", "e_curve", "f1_curve", "f16_curve"):
            try:
                x, y = (np.asarray(part, float) for part in getattr(self, name))
            except (TypeError, ValueError):
                raise ModelError(f"curve {name} is garbled") from None
            if len(x) < 4 or len(x) != len(y) or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
                raise ModelError(f"curve {name} is garbled")
            if not np.all(np.diff(x) > 0):
                raise ModelError(f"curve {name} does not rise monotonically in its input")

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"{path}: no such file (run the model bench first: make model)")
        try:
            found = json.loads(path.read_text())
            parameters = cls(**found)
        except (ValueError, TypeError) as error:
            raise ModelError(f"{path}: not a parameter set of the model ({error})") from None
        parameters.check()
        return parameters

    def front_end(self, frequency):
        """VINT and the metered current over iN, linearised at rest: the equations above at s = j w."""
        s = 2j * np.pi * np.asarray(frequency, float)
        a = s / self.w_a + 1 / self.a_0                     # e = a v
        v = (self.r_p / (self.r_p + self.r_1)) / (s * self.c_f * (1 + a) + 1 / self.r_t
                                                   + a / (self.r_p + self.r_1))
        i_r1 = (self.r_p - a * v) / (self.r_p + self.r_1)
        metered = 1 - self.r_p * (1 - i_r1) / self.r_src
        return v, metered, i_r1


def curve(points, name):
    """A monotone interpolant; outside the swept range the channel is unknown, so it fails."""
    x, y = (np.asarray(part, float) for part in points)
    interpolant = PchipInterpolator(x, y, extrapolate=False)

    def value(at):
        result = interpolant(at)
        if not np.all(np.isfinite(result)):
            low, high = np.nanmin(at), np.nanmax(at)
            raise ModelError(f"{name}: asked at {low:.4g} to {high:.4g}, swept only {x[0]:.4g} to {x[-1]:.4g}")
        return result
    return value


def pulse(time_ns):
    """The benches' pulse shape, of unit area (per ns)."""
    peak = 2.0 / BASE_NS
    rising = np.clip(time_ns / RISE_NS, 0, None) * (time_ns < RISE_NS)
    falling = np.clip((BASE_NS - time_ns) / (BASE_NS - RISE_NS), 0, None) * (time_ns >= RISE_NS)
    return peak * (rising + falling)


class Channel:
    def __init__(self, parameters):
        parameters.check()
        self.p = parameters
        self.i_t = curve(self.relative(parameters.t_curve), "T network")
        self.e = curve(self.relative(parameters.e_curve), "loop error")
        self.f1 = curve(parameters.f1_curve, "x1 stage")
        self.f16 = curve(parameters.f16_curve, "x16 stage")

    def relative(self, points):
        """A curve of VINT taken from the rest: (v, y - y(VINT0))."""
        x, y = (np.asarray(part, float) for part in points)
        return x - self.p.vint0, y - float(np.interp(self.p.vint0, x, y))

    def waves(self, norton_pc, outputs=("x1", "x16"), until_ns=READ_NS):
        """Against time, for each Norton charge (pC) beside the cable: v, X1 - X10, X16 - X160 (V)
        and the metered charge (C). An output not asked for stays zero (X16 beyond its range is
        past its swept transfer)."""
        p = self.p
        r_p, r_src = p.r_p, p.r_src
        q_n = np.atleast_1d(np.asarray(norton_pc, float)) * 1e-12
        steps = int(round(until_ns / STEP_NS))
        dt = STEP_NS * 1e-9
        state = np.zeros((5, q_n.size))          # u, v, x1, x16, metered charge

        def slope(time_ns, s):
            u, v, x1, x16, _ = s
            i_n = q_n * pulse(time_ns) * 1e9
            i_r1 = (r_p * i_n - (u - v)) / (r_p + p.r_1)
            v_in = -r_p * (i_n - i_r1)
            return np.array([(i_r1 - self.i_t(v)) / p.c_f,
                             p.slew * np.tanh(p.w_a * (u - v - self.e(v)) / p.slew),
                             p.w_1 * (self.f1(p.vint0 + v) - p.x1_0 - x1) if "x1" in outputs else 0 * v,
                             p.w_16 * (self.f16(p.x16in0 + p.r_16 * v) - p.x16_0 - x16) if "x16" in outputs else 0 * v,
                             i_n + v_in / r_src])
        record = np.empty((steps + 1, 4, q_n.size))
        record[0] = state[1:]
        for n in range(steps):                     # fourth-order Runge-Kutta
            t = n * STEP_NS
            a = slope(t, state)
            b = slope(t + STEP_NS / 2, state + dt / 2 * a)
            c = slope(t + STEP_NS / 2, state + dt / 2 * b)
            d = slope(t + STEP_NS, state + dt * c)
            state = state + dt / 6 * (a + 2 * b + 2 * c + d)
            record[n + 1] = state[1:]
        return np.arange(steps + 1) * STEP_NS, record

    def readout(self, charges_pc, outputs=("x1", "x16")):
        """At the readout, for charges into IN as a bench meters them (pC): each output's change
        (V; x1 falls, x16 rises) and the metered charge. The Norton charge that meters each is
        found in two passes: about half of it enters IN, the rest the cable's resistance."""
        charges = np.atleast_1d(np.asarray(charges_pc, float))
        if not np.all(np.isfinite(charges)) or np.any(charges <= 0):
            raise ModelError("a charge must be a positive number of pC")
        _, first = self.waves(2 * charges, ())
        _, record = self.waves(2 * charges * charges / (first[-1, 3] * 1e12), outputs)
        return {"vint": record[-1, 0], "x1": record[-1, 1], "x16": record[-1, 2], "metered_pc": record[-1, 3] * 1e12}

    def gain(self, output, charge_pc):
        """mV/pC of metered charge, positive for the range's own direction (X1 falls, X16 rises)."""
        found = self.readout([charge_pc], (output,))
        return abs(found[output][0]) / found["metered_pc"][0] * 1e3

    def transfer(self, output):
        """The range's charges (pC, drawn) and its output changes (V) at the readout."""
        low, high = RANGES[output]
        charges = np.linspace(low, high, POINTS)
        outputs = self.readout(charges, (output,))[output]
        if np.any(np.sign(outputs) != SENSE[output]):
            raise ModelError(f"{output} does not {'fall' if SENSE[output] < 0 else 'rise'} with the charge: "
                             "a stage's transfer has the wrong sign")
        return charges, outputs


def x16_baseline_shift(parameters, rate_hz, charge_pc):
    """X16's level between pulses at a steady rate, against its rest (V, negative: down).

    X16IN is coupled to VINT by a capacitor and its mean is held at VB16F, so X16's mean stays
    at its rest and its baseline moves down by the mean of its excursion: each pulse adds the
    area of VINT's response, k R_T Q (the transimpedance at DC times the charge), through the
    stage's gain r16 F16'. The bias element's time constant (milliseconds) sets how fast."""
    if rate_hz < 0 or charge_pc < 0:
        raise ModelError("a rate and a charge must not be negative")
    x, y = (np.asarray(part, float) for part in parameters.f16_curve)
    stage = float(np.interp(parameters.x16in0, x, np.gradient(y, x)))
    area = parameters.k * parameters.r_t * charge_pc * 1e-12            # V s of VINT a pulse
    return -rate_hz * area * parameters.r_16 * stage


def inl_pct(charges, outputs):
    """Largest distance from the least-squares line, in % of the line's span over the charges."""
    charges, outputs = np.asarray(charges, float), np.asarray(outputs, float)
    if charges.size < 3 or charges.size != outputs.size:
        raise ModelError("a fit needs three or more charges, each with its output")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(outputs))):
        raise ModelError("a charge or an output is not a number")
    slope, offset = np.polyfit(charges, outputs, 1)
    span = abs(slope * (charges.max() - charges.min()))
    if span == 0:
        raise ModelError("the range has no span")
    return 100 * np.max(np.abs(outputs - (slope * charges + offset))) / span


def range_inl_pct(charges, outputs, output):
    """INL of one range, refusing a fit over other charges than the specification's or too few."""
    low, high = RANGES[output]
    charges = np.asarray(charges, float)
    if charges.size < 100:
        raise ModelError(f"{output}: {charges.size} charges, the fit needs at least 100")
    if not (np.isclose(charges.min(), low) and np.isclose(charges.max(), high)):
        raise ModelError(f"{output}: fitted over {charges.min():g} to {charges.max():g} pC, not {low:g} to {high:g} pC")
    return inl_pct(charges, outputs)


def compression_pct(small_gain, full_gain):
    """Signed change of the gain at full scale against the gain at a fifth of it."""
    return 100 * (full_gain / small_gain - 1)
