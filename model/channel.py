"""The channel's error model: the equations, with their parameters taken from block runs.

A charge Q leaves IN as the benches' pulse: a triangle of 6 ns rise and 25 ns base, a Norton
current iN = Q p(t) beside the cable's 50 ohm, Rsrc, and the termination, Rterm, together
Rp = Rterm || Rsrc. From IN the input network reaches SUM through R1a to M, where Ccomp spreads
the edge, and R1b, with the range leg g1x beside them while RSELN is low. Every voltage below is
taken from its rest: IN a, M m, SUM s, VINT v. IN has no capacitance of its own worth keeping:

    a = (-iN + g1a m + g1x s) / (1/Rp + g1a + g1x)
    Ccomp dm/dt = g1a (a - m) - g1b (m - s)

SUM carries its own capacitance Cs (the pair's gates, wiring) and CF up to VINT, and takes the
T network's DC current I_T(v), a static sweep of the core:

    Cs ds/dt + CF d(s - v)/dt = g1b (m - s) + g1x (a - s) + I_T(v)

The integrator amplifier is the usual two-stage macromodel. The input pair turns its tail
current Itail into the first-stage node X (voltage x, capacitance C1) with the pair's law; the
second stage turns x into a current at VINT, clipped at its source and sink limits; the Miller
capacitor Cc with its zero resistor Rz joins X to VINT (w is the voltage on Cc); VINT's load is CF,
its own capacitance CL (the output stages' inputs, wiring) and the DC load that the second stage
supplies where X sits at its static level X(v), from the same sweep:

    vd = -s - E(v)                                  i1 = Itail tanh(gm1 vd / Itail)
    C1 dx/dt = -i1 - ic                             ic = (x - v - w) / Rz,   Cc dw/dt = ic
    CL dv/dt + CF d(v - s)/dt = i2(x) - i2(X(v)) + ic      i2(x) = clip(-gm2 x, -Isink, Isource)

The input the pair sees is SUM below its rest less the loop's static error E(v), from the same
sweep, so that at DC the error is E(v) and the first stage has no conductance of its own. At DC
this gives the split Rterm / (Rterm + R1 + Zsum) with SUM's impedance Zsum = R_T / A0. The front
network and SUM's node are read from an ac run of the blocks (their node voltages and the core's
current; the range leg g1x from two static sweeps, as run and with the leg held open); the amplifier's gm1, C1 and Cc from X's node in the same run and in a second one
with a current probe into X, gm2 and CL fitted to both runs' VINT and X (Rz Cc from the zero's
node), and Itail, Isource and Isink to a large-step transient of the core: 40 mA drawn from
IN, which the tail limits, and 10 mA pushed into it, which the output sink limits.

Each output stage is its static transfer F (a DC sweep of the block) followed by a first-order
lag w from an ac run of the block; X16's input is VINT through the coupling divider r:

    dx1/dt  = w1  (F1(VINT0 + v) - X10 - x1)
    dx16/dt = w16 (F16(X16IN0 + r v) - X160 - x16)

The node equations are stiff (Cs against R1b is tens of ps), so they are integrated by the
second-order backward difference with Newton's method, in steps of 0.1 ns; the output stages'
lags follow VINT by the trapezoidal rule.

The charge a bench meters is the cable's current, iN + a / Rsrc. A range reads its output 300 ns
after the pulse starts against its level at the start, as the benches do, and its gain is that
change over the metered charge. INL is the largest distance from the straight line fitted to a
range, as a percentage of the line's span over the range. Noise is the .noise spectrum after
correlated sampling, N^2 = integral of S(f) 2 (1 - cos 2 pi f T) df, an estimate (ngspice's
devices are silent in a transient), weighted as the noise bench weighs it (bench/noise_cds.py)."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

READ_NS = 300.0        # the benches' readout, after the pulse starts
RISE_NS, BASE_NS = 6.0, 25.0
STEP_NS = 0.1          # fixed step of the integration: the edge is 6 ns, the Miller zero 9 ns
NEWTON = 8             # most iterations a step; two or three are the rule
RANGES = {"x1": (5.0, 500.0), "x16": (0.3, 30.0)}      # pC, the specification's fits
POINTS = 111           # charges in each fit (the specification asks for at least 100)
SENSE = {"x1": -1, "x16": 1}   # X1 falls and X16 rises as charge is drawn from IN
M, S, V, X, W = range(5)       # the node equations' unknowns: M, SUM, VINT, X and the Miller voltage


class ModelError(Exception):
    """A parameter set that the equations can't use (missing, not finite, out of range)."""


@dataclass
class Parameters:
    """Everything the equations use; curves are (x, y) lists from the block runs."""
    corner: str
    r_term: float          # ohm, IN to VTERM
    r_1: float             # ohm, IN to SUM at DC
    r_src: float           # ohm, the cable (the benches' source)
    g_1a: float            # S, IN to M
    g_1b: float            # S, M to SUM
    g_1x: float            # S, the range leg, IN to SUM (zero while RSELN is high)
    c_comp: float          # F, M to ground
    c_sum: float           # F, SUM to ground
    c_f: float             # F, SUM to VINT
    g_m1: float            # S, the input pair into X
    i_tail: float          # A, the most the pair can turn into X
    c_1: float             # F, X to ground
    c_c: float             # F, the Miller capacitor, X to VINT through Rz
    r_z: float             # ohm, the Miller zero's resistor
    g_m2: float            # S, the second stage, X to VINT
    i_source: float        # A, the most the second stage can source into VINT
    i_sink: float          # A, the most it can sink from VINT
    c_out: float           # F, VINT to ground
    r_t: float             # ohm, T network's DC transresistance at rest
    a_0: float             # the amplifier's DC gain at rest
    vint0: float           # V, VINT at rest
    t_curve: list          # [[VINT], [current into the core, A]]: the T network's static transfer
    e_curve: list          # [[VINT], [SUM below its rest, V]]: the loop's static error
    x_curve: list          # [[VINT], [X]]: the first-stage node's static level, where the second
                           # stage supplies VINT's load (the T network, Rg of x1, its own conductance)
    x1_0: float
    f1_curve: list         # [[VINT], [X1]]
    w_1: float
    x16in0: float
    x16_0: float
    r_16: float            # X16IN / VINT at mid band
    f16_curve: list        # [[X16IN], [X16]]
    w_16: float
    extra: dict = field(default_factory=dict)   # figures of the fits, for the record
    # the calibration path (model/calibration.py); zero where a parameter set has none
    c_cal: float = 0.0     # F, the calibration capacitor as SUM sees it through S_sum
    r_cal: float = 0.0     # ohm, S_sum's resistance in series with it
    v_refb: float = 0.0    # V, VREFB at rest: the DAC's top
    v_sum: float = 0.0     # V, SUM at rest
    tau_hp: float = 0.0    # s, X16IN's high-pass behind VINT

    POSITIVE = ("r_term", "r_1", "r_src", "g_1a", "g_1b", "c_comp", "c_sum", "c_f", "g_m1", "i_tail", "c_1",
                "c_c", "r_z", "g_m2", "i_source", "i_sink", "c_out", "r_t", "a_0", "w_1", "w_16", "r_16")

    @property
    def g_out(self):
        """VINT's load conductance at rest, gm2 times the static fall of X with VINT."""
        x, y = (np.asarray(part, float) for part in self.x_curve)
        return float(-self.g_m2 * np.interp(self.vint0, x, np.gradient(y, x)))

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
    def gbw(self):
        """The amplifier's gain-bandwidth, gm1 / Cc (rad/s)."""
        return self.g_m1 / self.c_c

    @property
    def slew(self):
        """VINT's fastest rise while the tail limits, Itail / Cc (V/s)."""
        return self.i_tail / self.c_c

    def check(self):
        for name, value in asdict(self).items():
            if isinstance(value, float) and not np.isfinite(value):
                raise ModelError(f"parameter {name} is not a number")
        for name in self.POSITIVE:
            if not isinstance(getattr(self, name), (int, float)):
                raise ModelError(f"parameter {name} is not a number")
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} = {getattr(self, name):g} must be positive")
        for name in ("g_1x",):
            if getattr(self, name) < 0:
                raise ModelError(f"parameter {name} = {getattr(self, name):g} must not be negative")
        for name in ("t_curve", "e_curve", "x_curve", "f1_curve", "f16_curve"):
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

    def capacitance(self):
        """The node equations' capacitance matrix, rows and columns M, SUM, VINT, X, W."""
        c = np.zeros((5, 5))
        c[M, M] = self.c_comp
        c[S, S], c[S, V] = self.c_sum + self.c_f, -self.c_f
        c[V, S], c[V, V] = -self.c_f, self.c_f + self.c_out
        c[X, X], c[W, W] = self.c_1, self.c_c
        return c

    def conductance(self, r_p=None):
        """The node equations' conductance matrix at rest (currents into each node are -G y), and
        the column a unit iN drives; DC terms from the static curves at rest: 1 / R_T and 1 / A0."""
        r_p = self.r_p if r_p is None else r_p
        d = 1 / r_p + self.g_1a + self.g_1x
        da_m, da_s, da_i = self.g_1a / d, self.g_1x / d, -1 / d
        j = np.zeros((5, 5))
        j[M, M], j[M, S] = self.g_1a * (da_m - 1) - self.g_1b, self.g_1a * da_s + self.g_1b
        j[S, M], j[S, S], j[S, V] = self.g_1b + self.g_1x * da_m, -self.g_1b - self.g_1x * (1 - da_s), 1 / self.r_t
        gz = 1 / self.r_z
        j[V, V], j[V, X], j[V, W] = -self.g_out - gz, -self.g_m2 + gz, -gz
        j[X, S], j[X, V], j[X, X], j[X, W] = self.g_m1, self.g_m1 / self.a_0 + gz, -gz, gz
        j[W, V], j[W, X], j[W, W] = -gz, gz, -gz
        drive = np.zeros(5)
        drive[M], drive[S] = self.g_1a * da_i, self.g_1x * da_i
        return -j, drive, (da_m, da_s, da_i)

    def front_end(self, frequency, r_p=None):
        """The node equations linearised at rest, at s = j w: each node over iN ({name: array}),
        with IN, the core's current (into R1a and the leg) and the metered current."""
        r_p = self.r_p if r_p is None else r_p
        g, drive, (da_m, da_s, da_i) = self.conductance(r_p)
        c = self.capacitance()
        s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, float))
        y = np.linalg.solve(s[:, None, None] * c + g, np.broadcast_to(drive, (s.size, 5))[..., None])[..., 0]
        a = da_i + da_m * y[:, M] + da_s * y[:, S]
        core = self.g_1a * (a - y[:, M]) + self.g_1x * (a - y[:, S])
        found = {name: y[:, index] for name, index in (("m", M), ("sum", S), ("vint", V), ("x", X))}
        found.update(vin=a, core=core, metered=1 + a / self.r_src)
        return found


def curve(points, name):
    """A monotone interpolant; outside the swept range the channel is unknown, so it fails."""
    x, y = (np.asarray(part, float) for part in points)
    interpolant = PchipInterpolator(x, y, extrapolate=False)
    slope = interpolant.derivative()

    def value(at, derivative=False):
        result = interpolant(at)
        if not np.all(np.isfinite(result)):
            low, high = np.nanmin(at), np.nanmax(at)
            raise ModelError(f"{name}: asked at {low:.4g} to {high:.4g}, swept only {x[0]:.4g} to {x[-1]:.4g}")
        return (result, slope(at)) if derivative else result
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
        x, y = self.relative(parameters.x_curve)
        self.x_static = curve((x, y - float(np.interp(0.0, x, y))), "first stage at rest")
        self.f1 = curve(parameters.f1_curve, "x1 stage")
        self.f16 = curve(parameters.f16_curve, "x16 stage")

    def relative(self, points):
        """A curve of VINT taken from the rest: (v, y - y(VINT0))."""
        x, y = (np.asarray(part, float) for part in points)
        return x - self.p.vint0, y - float(np.interp(self.p.vint0, x, y))

    def second_stage(self, x):
        """The second stage's current into VINT from rest, and its slope: a line clipped at the
        sink and source limits."""
        p = self.p
        wanted = -p.g_m2 * x
        inside = (wanted > -p.i_sink) & (wanted < p.i_source)
        return np.clip(wanted, -p.i_sink, p.i_source), -p.g_m2 * inside

    def currents(self, y, i_n, r_p, i_s=0.0):
        """The node equations' right-hand sides (currents into each node, A) and their Jacobian;
        i_n is drawn from IN, i_s pushed into SUM (the calibration capacitor's)."""
        p = self.p
        m, s, v, x, w = y
        d = 1 / r_p + p.g_1a + p.g_1x
        a = (-i_n + p.g_1a * m + p.g_1x * s) / d
        i_t, di_t = self.i_t(v, derivative=True)
        e, de = self.e(v, derivative=True)
        vd = -s - e
        ratio = np.tanh(p.g_m1 * vd / p.i_tail)
        i_1, di_1 = p.i_tail * ratio, p.g_m1 * (1 - ratio ** 2)
        i_2, di_2 = self.second_stage(x)
        x_load, dx_load = self.x_static(v, derivative=True)
        i_load, di_load = self.second_stage(x_load)
        i_c = (x - v - w) / p.r_z
        f = np.array([p.g_1a * (a - m) - p.g_1b * (m - s),
                      p.g_1b * (m - s) + p.g_1x * (a - s) + i_t + i_s,
                      i_2 - i_load + i_c,
                      -i_1 - i_c,
                      i_c])
        gz = 1 / p.r_z
        zero = np.zeros_like(v)
        j = np.array([
            [zero + p.g_1a * (p.g_1a / d - 1) - p.g_1b, zero + p.g_1a * p.g_1x / d + p.g_1b, zero, zero, zero],
            [zero + p.g_1b + p.g_1x * p.g_1a / d, zero - p.g_1b - p.g_1x * (1 - p.g_1x / d), di_t, zero, zero],
            [zero, zero, -di_load * dx_load - gz, di_2 + gz, zero - gz],
            [zero, di_1, di_1 * de + gz, zero - gz, zero + gz],
            [zero, zero, zero - gz, zero + gz, zero - gz]])
        return f, j, a

    def solve(self, drive, until_ns, r_p=None, into_sum=None):
        """The node equations under a current drawn from IN (drive(time_ns) -> A, one per column)
        and one pushed into SUM (into_sum, alike; none if not given), from rest: the time (ns) and,
        against it, IN and the five unknowns (V), shape (steps, 6, n)."""
        r_p = self.p.r_p if r_p is None else r_p
        into_sum = into_sum or (lambda t: 0.0)
        steps = int(round(until_ns / STEP_NS))
        h = STEP_NS * 1e-9
        c = self.p.capacitance()
        n = np.atleast_1d(drive(0.0)).size
        y = np.zeros((5, n))
        record = np.empty((steps + 1, 6, n))
        record[0] = 0.0
        previous = None
        for step in range(1, steps + 1):
            i_n = np.broadcast_to(drive(step * STEP_NS), (n,))
            i_s = np.broadcast_to(into_sum(step * STEP_NS), (n,))
            # second-order backward difference (backward Euler on the first step):
            # C (k0 y_new - k1 y + k2 y_old) / h = f(y_new)
            k0, k1, k2 = (1.0, 1.0, 0.0) if previous is None else (1.5, 2.0, 0.5)
            past = k1 * y - (k2 * previous if previous is not None else 0)
            guess = y + (y - previous) if previous is not None else y.copy()
            for _ in range(NEWTON):
                f, j, a = self.currents(guess, i_n, r_p, i_s)
                residual = np.einsum("ij,jn->in", c, k0 * guess - past) / h - f
                jacobian = k0 * c[None] / h - np.moveaxis(j, 2, 0)
                delta = np.linalg.solve(jacobian, -residual.T[..., None])[..., 0].T
                guess = guess + delta
                if np.max(np.abs(delta)) < 1e-9:
                    break
            else:
                raise ModelError(f"the node equations do not converge at {step * STEP_NS:.1f} ns")
            previous, y = y, guess
            _, _, a = self.currents(y, i_n, r_p, i_s)
            record[step, 0], record[step, 1:] = a, y
        return np.arange(steps + 1) * STEP_NS, record

    def waves(self, norton_pc, outputs=("x1", "x16"), until_ns=READ_NS):
        """Against time, for each Norton charge (pC) beside the cable: v, X1 - X10, X16 - X160 (V)
        and the metered charge (C). An output not asked for stays zero (X16 beyond its range is
        past its swept transfer)."""
        p = self.p
        q_n = np.atleast_1d(np.asarray(norton_pc, float)) * 1e-12
        time, nodes = self.solve(lambda t: q_n * pulse(t) * 1e9, until_ns)
        record = self.stages(time, nodes, outputs)
        h = STEP_NS * 1e-9
        cable = q_n * pulse(time)[:, None] * 1e9 + nodes[:, 0] / p.r_src
        record[1:, 3] = np.cumsum((cable[1:] + cable[:-1]) / 2, axis=0) * h
        return time, record

    def stages(self, time, nodes, outputs):
        """The output stages behind VINT from the node equations' answer: against time, v,
        X1 - X10 and X16 - X160 (V), and a fourth column left zero; an output not asked for stays
        zero."""
        p = self.p
        v = nodes[:, 1 + V]
        h = STEP_NS * 1e-9
        record = np.zeros((time.size, 4, v.shape[1]))
        record[:, 0] = v
        for index, (name, stage, w, rest, through) in enumerate(
                (("x1", self.f1, p.w_1, p.x1_0, lambda v: p.vint0 + v),
                 ("x16", self.f16, p.w_16, p.x16_0, lambda v: p.x16in0 + p.r_16 * v)), start=1):
            if name not in outputs:
                continue
            target = stage(through(v)) - rest
            lag = w * h / 2
            for n in range(1, time.size):      # trapezoidal rule on the first-order lag
                record[n, index] = ((1 - lag) * record[n - 1, index] + lag * (target[n] + target[n - 1])) / (1 + lag)
        return record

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
