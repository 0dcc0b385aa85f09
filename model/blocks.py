"""The model's block runs at one corner, and the parameters read from them.

Each run is a plain ngspice deck from model/decks, with the corner's models ($SIGNOFF_HEADER) and
the listed cells ($SIGNOFF_NETLIST, the drawn core as extracted) included; it runs in the run
folder, and any ngspice error stops the model with a clear message. Each run prints the range
latch's output and the range comparator's verdict, and a run that measured the range that
power-up does not set stops the model (bench/range_check.py)."""

import re
import string
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import ngrun  # noqa: E402
import range_check  # noqa: E402
import waves  # noqa: E402
from waves import BadData  # noqa: E402

import calibration  # noqa: E402
from channel import STEP_NS, Channel, ModelError, Parameters  # noqa: E402

DECKS = ROOT / "model" / "decks"
SOURCE_OHM = 50.0      # the cable, as the benches drive IN
OPERATING_POINT = ("v(vref)", "v(vterm)", "v(vrefb)", "v(vgfb)", "v(rseln)", "v(rel)", "i(vish)", "i(vvbn)",
                   "v(vint)", "v(sum)", "v(x1)", "v(x16)", "v(xx16.x16in)", "v(xx16.vb16f)")


def amplifier_nodes(netlist):
    """The integrator amplifier's first-stage node and Miller zero node, as the netlist names them:
    the drawn core is extracted flat (xamp_x), the schematic keeps the amplifier's instance."""
    try:
        text = Path(netlist).read_text(errors="replace")
    except OSError:
        raise ModelError(f"{netlist}: the cells' netlist can't be read") from None
    prefix = "xcore.xamp_" if re.search(r"\bxamp_x\b", text) else "xcore.xamp."
    return {"amp_x": prefix + "x", "amp_z": prefix + "z"}


def deck(name, values, header, netlist):
    values = {**amplifier_nodes(netlist), **values}
    body = string.Template((DECKS / name).read_text()).substitute(ROOT=ROOT, **values)
    levels = string.Template((DECKS / "levels.spice").read_text()).substitute(ROOT=ROOT)
    return f"* dualrange model: {name}\n.include {header}\n.include {netlist}\n{levels}{body}\n.end\n"


def simulate(name, folder, header, netlist, values=None, minutes=20):
    """Runs one deck in the folder and returns its log; a failed run raises ModelError."""
    path = Path(folder) / name
    path.write_text(deck(name, values or {}, header, netlist))
    try:
        return ngrun.ngspice(path, minutes)
    except ngrun.RunError as error:
        raise ModelError(str(error)) from None


def range_state(log, supply, name):
    """The range that the run measured, which must be the comparator's verdict (bench/range_check.py)."""
    try:
        return range_check.check(log, supply)[0]
    except BadData as error:
        raise ModelError(f"{name}: {error}") from None


def operating_point(log):
    """The printed operating point of block run 1, every value present."""
    found = dict(re.findall(r"^(\S+) = (\S+)$", log, re.M))
    missing = [name for name in OPERATING_POINT if name not in found]
    if missing:
        raise ModelError(f"block run 1 printed no operating point for {', '.join(missing)}")
    try:
        return {name: float(found[name]) for name in OPERATING_POINT}
    except ValueError as error:
        raise ModelError(f"block run 1: an operating point is not a number ({error})") from None


def slope_at(x, y, at, span):
    """Slope of y against x by a straight line over x within +-span of `at`."""
    near = np.abs(x - at) <= span
    if near.sum() < 3:
        raise ModelError(f"too few points near {at:.4g} to take a slope")
    return np.polyfit(x[near], y[near], 1)[0]


def first_order(frequency, response, low, high):
    """(G, w) of G / (1 + j f/fp) fitted to a complex response over low..high Hz; w = 2 pi fp."""
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 5:
        raise ModelError(f"the ac run has too few points from {low:g} to {high:g} Hz")
    f, h = frequency[band], response[band]
    sign = np.sign(np.real(h[0]))       # an inverting stage has G < 0

    def residual(x):
        model = sign * np.exp(x[0]) / (1 + 1j * f / np.exp(x[1]))
        return np.concatenate([np.log(np.abs(model) / np.abs(h)), np.angle(model / h)])
    fit = least_squares(residual, [np.log(np.abs(h[0])), np.log(f[-1])])
    return sign * np.exp(fit.x[0]), 2 * np.pi * np.exp(fit.x[1]), float(np.max(np.abs(fit.fun)))


def linear_fit(columns, target, name):
    """Real coefficients c of sum(c_i column_i) = target over complex data, and the worst residual
    as a fraction of the target's largest value."""
    a = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([target.real, target.imag]),
                                       rcond=None)
    if not np.all(np.isfinite(coefficients)):
        raise ModelError(f"ac.txt: the fit of {name} has no solution")
    return coefficients, float(np.max(np.abs(a @ coefficients - target)) / np.max(np.abs(target)))


def input_network(frequency, nodes, core, low=1e3, high=1e6):
    """(g1a, g1x, g1b, Ccomp, worst residual) from the ac run: the core's current into R1a and the
    leg, and M's node, g1a (a - m) = g1b (m - s) + j w Ccomp m."""
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 5:
        raise ModelError(f"the ac run has too few points from {low:g} to {high:g} Hz")
    a, m, s = (nodes[name][band] for name in ("in", "m", "sum"))
    jw = 2j * np.pi * frequency[band]
    (g_1a, g_1x), worst_core = linear_fit([a - m, a - s], core[band], "the core's current")
    (g_1b, c_comp), worst_m = linear_fit([m - s, jw * m], g_1a * (a - m), "node M")
    return g_1a, g_1x, g_1b, c_comp, max(worst_core, worst_m)


def sum_node(frequency, nodes, parameters, low=1e5, high=3e8):
    """(Cs, CF, worst residual) from SUM's node in the ac run, the input network known:
    j w Cs s + j w CF (s - v) = g1b (m - s) + g1x (a - s) + I_T, with I_T = v / R_T + s / R_s."""
    band = (frequency >= low) & (frequency <= high)
    a, m, s, v = (nodes[name][band] for name in ("in", "m", "sum", "vint"))
    jw = 2j * np.pi * frequency[band]
    into = parameters.g_1b * (m - s) + parameters.g_1x * (a - s)
    (c_sum, c_f, _, _), worst = linear_fit([jw * s, jw * (s - v), -v, -s], into, "node SUM")
    return c_sum, c_f, worst


def miller_zero(frequency, nodes, low=1e4, high=1e7):
    """Rz Cc (s) from the zero's node: x - z = Rz j w Cc (z - v)."""
    band = (frequency >= low) & (frequency <= high)
    x, z, v = (nodes[name][band] for name in ("x", "z", "vint"))
    (product,), worst = linear_fit([2j * np.pi * frequency[band] * (z - v)], x - z, "the Miller zero")
    if product <= 0:
        raise ModelError("ac.txt: the Miller zero's node does not lag X")
    return product, worst


AMPLIFIER = ("g_m1", "c_1", "c_c", "g_m2", "c_out")
FLOOR = {"c_out": 0.1e-12}     # VINT's capacitance: at least its wiring


def amplifier_response(parameters, frequency, rz_cc, vsum, probe=0.0):
    """VINT and X from the node equations' rows of VINT, X and W, with SUM given and a current
    probe (A) into X."""
    parameters.r_z = rz_cc / parameters.c_c
    g, _, _ = parameters.conductance()
    matrix = 2j * np.pi * frequency[:, None, None] * parameters.capacitance() + g
    rows = [2, 3, 4]
    right = -matrix[:, rows, 1] * vsum[:, None] + np.array([0, 1, 0]) * np.atleast_1d(probe)[:, None]
    solved = np.linalg.solve(matrix[:, rows][:, :, rows], right[..., None])[..., 0]
    return solved[:, 0], solved[:, 1]


def amplifier(frequency, runs, parameters, rz_cc, low=1e3, high=2e8):
    """gm1, C1, Cc, gm2 and CL from the ac runs: the signal's (no probe) and the probe's (1 A
    into X). A first guess from the node equations of X and VINT as linear fits, then all five
    fitted to VINT and X of both runs, SUM given (log of the magnitude and the phase, every point
    weighed alike); the worst residual is returned."""
    band = (frequency >= low) & (frequency <= high)
    f = frequency[band]
    jw = 2j * np.pi * f
    cut = [{name: run[name][band] for name in ("sum", "vint", "x", "z")} for run in runs]
    probes = (0.0, 1.0)
    both = lambda name: np.concatenate([run[name] for run in cut])
    s, v, x, z = (both(name) for name in ("sum", "vint", "x", "z"))
    jw2, probe = np.concatenate([jw, jw]), np.repeat(probes, f.size)
    (c_1, c_c, g_m1), _ = linear_fit([jw2 * x, jw2 * (z - v), -s], probe, "node X")
    upper = np.concatenate([f, f]) >= 1e6
    (c_out, g_m2, _), _ = linear_fit([(jw2 * v)[upper], x[upper], v[upper]],
                                         (-jw2 * parameters.c_f * (v - s) + jw2 * c_c * (z - v))[upper], "node VINT")
    guess = np.array([g_m1, c_1, c_c, g_m2, c_out])
    floor = np.array([1e-4, 1e-14, 1e-13, 1e-4, 1e-14])
    guess = np.maximum(guess, floor)

    def residual(values):
        for name, value in zip(AMPLIFIER, np.exp(values)):
            setattr(parameters, name, value)
        parts = []
        for run, current in zip(cut, probes):
            model_v, model_x = amplifier_response(parameters, f, rz_cc, run["sum"], current)
            for found, wanted in ((model_v, run["vint"]), (model_x, run["x"])):
                parts += [np.log(np.abs(found / wanted)), np.angle(found / wanted)]
        return np.concatenate(parts)
    fit = least_squares(residual, np.log(guess))
    residual(fit.x)
    return float(np.max(np.abs(fit.fun)))


def step_drive(drive_a):
    """Block run 2's step: drive_a drawn from IN from 2.5 to 14.5 ns, with 0.5 ns edges."""
    return lambda t: np.atleast_1d(drive_a * np.interp(t, [0, 2, 2.5, 14.5, 15], [0, 0, 1, 1, 0]))


def source_drawn(parameters, path, drive_a, r_p):
    """The most the second stage sources in the equations' answer to the step, and whether it
    reaches the source limit there."""
    run = waves.read(path)
    swept = np.asarray(parameters.t_curve[0]) - parameters.vint0
    vint = waves.column(run, "v(vint)", path) - parameters.vint0
    time = run[next(iter(run))]
    inside = vint < swept[-1] - 0.1
    until = time[np.argmin(inside)] if not np.all(inside) else time[-1]
    channel = Channel(parameters)
    _, nodes = channel.solve(step_drive(drive_a), until * 1e9 - STEP_NS, r_p)
    current, _ = channel.second_stage(nodes[:, 4, 0])
    return float(np.max(current)), bool(np.max(current) >= parameters.i_source)


def large_step(parameters, path, drive_a, names, r_p):
    """Fits the named current limits of the amplifier to a large step of the core (a current drawn
    from IN of drive_a for 12 ns, as block run 2 draws it): VINT and SUM of the equations against
    the run's, while VINT stays within the static sweep. Returns the rms misfit (V)."""
    run = waves.read(path)
    time = run[next(iter(run))]
    vint = waves.column(run, "v(vint)", path) - parameters.vint0
    vsum = waves.column(run, "v(sum)", path)
    vsum = vsum - vsum[0]
    if time[-1] < 25e-9:
        raise ModelError(f"{path}: the step's run stops at {time[-1] * 1e9:.3g} ns")
    swept = np.asarray(parameters.t_curve[0]) - parameters.vint0
    kept = (vint > 0.7 * swept[0]) & (vint < swept[-1] - 0.1)      # room for the equations to miss
    until = time[np.argmin(kept)] if not np.all(kept) else time[-1]
    grid = np.arange(0, until * 1e9 - STEP_NS, STEP_NS)
    if grid.size < 40:
        raise ModelError(f"{path}: VINT leaves the static sweep within {until * 1e9:.3g} ns of the step")
    step = step_drive(drive_a)
    wanted_v, wanted_s = np.interp(grid * 1e-9, time, vint), np.interp(grid * 1e-9, time, vsum)

    def residual(x):
        for name, value in zip(names, np.exp(x)):
            setattr(parameters, name, value)
        try:
            _, nodes = Channel(parameters).solve(step, grid[-1], r_p)
        except ModelError:
            return np.full(2 * grid.size, 1.0)
        return np.concatenate([nodes[:, 3, 0] - wanted_v, nodes[:, 2, 0] - wanted_s])
    start = np.log([getattr(parameters, name) for name in names])
    lowest = np.log([FLOOR.get(name, 1e-30) for name in names])
    fit = least_squares(residual, np.maximum(start, lowest + 1e-3), diff_step=0.02, max_nfev=40,
                        bounds=(lowest, np.inf))
    residual(fit.x)
    return float(np.sqrt(np.mean(fit.fun ** 2)))


def spectrum(path):
    """(frequency, V/rtHz) of a .noise run's output spectrum."""
    columns = waves.read(path)
    return columns[next(iter(columns))], waves.column(columns, "onoise_spectrum", path)


def calibration_capacitor(folder):
    """(Ccal, Rcal) from block run 4: SUM's admittance with S_sum closed less that with it open,
    Y = j w C / (1 + j w R C). C from 10 to 100 kHz, where the switch is no part of it; R from
    the real part of 1 / Y where Y's phase is 20 to 85 deg (w R C from about 0.09 to 2.7)."""
    on, off = (waves.read(Path(folder) / name) for name in ("calon.txt", "caloff.txt"))
    frequency = on[next(iter(on))]
    if not np.array_equal(off[next(iter(off))], frequency):
        raise ModelError("caloff.txt: not at the frequencies of calon.txt")
    y = -(waves.column(on, "i(vs)") - waves.column(off, "i(vs)"))
    w = 2 * np.pi * frequency
    low = (frequency >= 1e4) & (frequency <= 1e5)
    if low.sum() < 5:
        raise ModelError("calon.txt: too few points from 10 to 100 kHz")
    c_cal = float(np.median(np.imag(y[low]) / w[low]))
    if not c_cal > 0:
        raise ModelError(f"block run 4: S_sum closed adds {c_cal * 1e12:.4g} pF at SUM, not a capacitor")
    phase = np.degrees(np.angle(y))
    mid = (phase < 85) & (phase > 20)
    if mid.sum() < 5:
        raise ModelError("block run 4: the switch's resistance shows at too few frequencies")
    r_cal = float(np.median(np.real(1 / y[mid])))
    if not r_cal > 0:
        raise ModelError("block run 4: no series resistance of the switch could be read")
    return c_cal, r_cal


def parameters(folder, header, netlist, corner, temp, supply):
    """Runs the two block runs in the folder and reads the model's parameters from them."""
    folder = Path(folder)
    log = simulate("smallsignal.sp", folder, header, netlist)
    range_state(log, supply, "block run 1")
    op = operating_point(log)
    values = {f"op_{name}": f"{op[key]:.10g}" for name, key in
              (("vref", "v(vref)"), ("vterm", "v(vterm)"), ("vrefb", "v(vrefb)"), ("vgfb", "v(vgfb)"),
               ("rseln", "v(rseln)"), ("rel", "v(rel)"), ("ish", "i(vish)"), ("vbn", "i(vvbn)"),
               ("x16in", "v(xx16.x16in)"), ("vint", "v(vint)"))}
    values["x16in_low"] = f"{op['v(xx16.x16in)'] - 0.02:.6g}"
    values["x16in_high"] = f"{op['v(xx16.x16in)'] + 0.14:.6g}"
    values["op_range_cmp"] = f"{range_check.printed(log, 'range_cmp'):.10g}"
    range_state(simulate("static.sp", folder, header, netlist, values), supply, "block run 2")
    simulate("cal.sp", folder, header, netlist, {"op_vrefb": values["op_vrefb"], "op_sum": f"{op['v(sum)']:.10g}"})
    return read(folder, op, corner, temp)


def read(folder, op, corner, temp):
    """The parameters from the block runs' files in the folder; a missing or garbled file fails."""
    try:
        return _read(Path(folder), op, corner, temp)
    except BadData as error:
        raise ModelError(str(error)) from None


def _read(folder, op, corner, temp):
    # the static transfers: a current drawn from IN (i0 > 0) splits into the termination and the core
    front = waves.read(folder / "front.txt")
    drawn = front[next(iter(front))]
    i_term = -waves.column(front, "i(vit)")
    i_core = -waves.column(front, "i(vic)")
    v_in, v_term = waves.column(front, "v(in)"), waves.column(front, "v(vterm)")
    v_sum, vint, x1 = waves.column(front, "v(sum)"), waves.column(front, "v(vint)"), waves.column(front, "v(x1)")
    first = [column for column in front if column in ("v(xcore.xamp_x)", "v(xcore.xamp.x)")]
    if not first:
        raise ModelError("front.txt: no column of the amplifier's first-stage node")
    x_node = front[first[0]]
    if not np.allclose(i_term + i_core, drawn, rtol=1e-3, atol=1e-9):
        raise ModelError("front.txt: the termination and the core do not carry the current drawn from IN")
    rest = int(np.argmin(np.abs(drawn)))
    if abs(drawn[rest]) > 1e-12 or drawn[-1] < 100e-6:
        raise ModelError("front.txt: the sweep must hold zero and reach 100 uA")
    span = 12e-6
    r_term = slope_at(drawn, v_term - v_in, 0, span) / slope_at(drawn, i_term, 0, span)
    r_1 = slope_at(drawn, v_sum - v_in, 0, span) / slope_at(drawn, i_core, 0, span)
    k_measured = slope_at(drawn, i_core, 0, span)
    error = v_sum[rest] - v_sum                    # SUM below its rest
    r_t = slope_at(i_core, vint, i_core[rest], 2.5e-6)
    a_0 = slope_at(error, vint, 0, 2.5e-6 * r_t / 5e3)
    vint0 = float(vint[rest])
    if not np.all(np.diff(vint) > 0):
        raise ModelError("front.txt: VINT does not rise with the current drawn from IN")
    # keep the sweep where the integrator's output follows (it must reach 2 V of swing up, and
    # 0.1 V down for the large steps)
    following = np.gradient(vint, i_core) > 0.2 * r_t
    top = np.argmin(following[rest:]) + rest if not np.all(following[rest:]) else len(vint)
    bottom = rest - int(np.argmin(following[rest::-1])) + 1 if not np.all(following[:rest + 1]) else 0
    if vint[top - 1] - vint0 < 2.0:
        raise ModelError(f"front.txt: the integrator follows only to {vint[top - 1]:.3f} V")
    if vint0 - vint[bottom] < 0.1:
        raise ModelError(f"front.txt: the integrator follows down only to {vint[bottom]:.3f} V")

    ac = waves.read(folder / "ac.txt")
    frequency = ac[next(iter(ac))]
    i_drawn = waves.column(ac, "i(vsig)")
    v_int = waves.column(ac, "v(vint)")
    z = v_int / i_drawn
    if np.real(z[0]) <= 0:
        raise ModelError("ac.txt: VINT does not rise with the current drawn from IN")
    # the lag that matters at the readout is each stage's first pole: fitted below its second
    gain_1, w_1, fit_1 = first_order(frequency, waves.column(ac, "v(x1)") / v_int, 1e4, 3e6)
    x16in = waves.column(ac, "v(xx16.x16in)")
    at = int(np.argmin(np.abs(frequency - 1e6)))
    r_16 = float(np.abs(x16in[at] / v_int[at]))
    gain_16, w_16, fit_16 = first_order(frequency, waves.column(ac, "v(x16)") / x16in, 1e4, 3e6)

    # the input network, SUM's node and the amplifier, from the same ac run (VREF holds still)
    nodes = {name: waves.column(ac, f"v({node})") for name, node in
             (("in", "in"), ("m", "xcore.m"), ("sum", "sum"), ("vint", "vint"))}
    for name in ("x", "z"):
        found = [column for column in ac if column in (f"v(xcore.xamp_{name})", f"v(xcore.xamp.{name})")]
        if not found:
            raise ModelError(f"ac.txt: no column of the amplifier's node {name}")
        nodes[name] = ac[found[0]]
    core = waves.column(ac, "i(vic)")      # from IN into the core
    g_1a, g_1x, g_1b, c_comp, fit_network = input_network(frequency, nodes, core)
    if g_1a <= 0 or g_1b <= 0 or c_comp <= 0:
        raise ModelError(f"ac.txt: the input network fits to R1a {1 / g_1a:.4g}, R1b {1 / g_1b:.4g} ohm, "
                         f"Ccomp {c_comp * 1e12:.4g} pF: not a network of resistors and a capacitor")
    g_1x = max(g_1x, 0.0)   # the leg is open while RSELN is high
    x16 = waves.read(folder / "x16.txt")
    forced = x16[next(iter(x16))]
    out16 = waves.column(x16, "v(x16f)")
    if not np.all(np.diff(out16) > 0):
        raise ModelError("x16.txt: X16 does not rise with X16IN over the swept range")
    x1_0 = float(np.interp(vint0, vint, x1))
    x16in0 = op["v(xx16.x16in)"]
    parameters = Parameters(
        corner=corner, r_term=float(r_term), r_1=float(r_1), r_src=SOURCE_OHM,
        g_1a=float(g_1a), g_1b=float(g_1b), g_1x=float(g_1x), c_comp=float(c_comp), c_sum=5e-12, c_f=45e-12,
        g_m1=0.02, i_tail=1e-3, c_1=5e-12, c_c=10e-12, r_z=1e3, g_m2=5e-3, i_source=20e-3, i_sink=2e-3,
        c_out=2e-12, r_t=float(r_t), a_0=float(a_0), vint0=vint0,
        t_curve=[vint[bottom:top].tolist(), i_core[bottom:top].tolist()],
        e_curve=[vint[bottom:top].tolist(), error[bottom:top].tolist()],
        x_curve=[vint[bottom:top].tolist(), x_node[bottom:top].tolist()],
        x1_0=x1_0, f1_curve=[vint[bottom:top].tolist(), x1[bottom:top].tolist()], w_1=float(w_1),
        x16in0=x16in0, x16_0=float(np.interp(x16in0, forced, out16)), r_16=r_16,
        f16_curve=[forced.tolist(), out16.tolist()], w_16=float(w_16))
    c_sum, c_f, fit_sum = sum_node(frequency, nodes, parameters)
    if c_sum <= 0 or c_f <= 0:
        raise ModelError(f"ac.txt: SUM's node fits to Cs {c_sum * 1e12:.4g} pF, CF {c_f * 1e12:.4g} pF")
    parameters.c_sum, parameters.c_f = float(c_sum), float(c_f)
    rz_cc, fit_zero = miller_zero(frequency, nodes)
    probe = waves.read(folder / "probe.txt")
    if not np.array_equal(probe[next(iter(probe))], frequency):
        raise ModelError("probe.txt: not at the frequencies of ac.txt")
    probed = {"sum": waves.column(probe, "v(sum)"), "vint": waves.column(probe, "v(vint)"),
              "x": probe[next(name for name in probe if name.endswith("_x)") or name.endswith(".x)"))],
              "z": probe[next(name for name in probe if name.endswith("_z)") or name.endswith(".z)"))]}
    fit_amplifier = amplifier(frequency, (nodes, probed), parameters, rz_cc)
    # the current limits from the large steps: the sink while VINT falls, the tail while it rises.
    # VINT's own capacitance shows in the rising step, where the ac run leaves it ill-defined (the
    # input pair's mirror pole, which the two stages do not hold, moves it there)
    parameters.i_sink = 1e-3
    large_step(parameters, folder / "sink.txt", -10e-3, ("i_sink",), parameters.r_term)
    fit_tail = large_step(parameters, folder / "slew.txt", 40e-3, ("i_tail", "c_out"), parameters.r_term)
    fit_sink = large_step(parameters, folder / "sink.txt", -10e-3, ("i_sink",), parameters.r_term)
    # the 40 mA step asks more of the second stage than any pulse; where it stays below its source
    # limit, the limit is set at the most the step drew
    drawn, reached = source_drawn(parameters, folder / "slew.txt", 40e-3, parameters.r_term)
    if not reached:
        parameters.i_source = drawn
    # the calibration path: its capacitor (block run 4), its levels, and X16IN's high-pass
    parameters.c_cal, parameters.r_cal = calibration_capacitor(folder)
    parameters.v_refb, parameters.v_sum = float(op["v(vrefb)"]), float(op["v(sum)"])
    parameters.tau_hp = float(calibration.tau_hp(frequency, x16in / v_int, r_16))
    parameters.extra = {"temp": float(temp), "k_measured": float(k_measured), "fit_network_worst": fit_network,
                        "fit_sum_worst": fit_sum, "fit_zero_worst": fit_zero, "fit_amplifier_worst": fit_amplifier,
                        "fit_tail_rms_v": fit_tail, "fit_sink_rms_v": fit_sink, "source_limit_reached": reached,
                        "x1_stage_gain": float(gain_1), "fit_x1_worst": fit_1, "x16_stage_gain": float(gain_16),
                        "fit_x16_worst": fit_16, "operating_point": op}
    parameters.check()
    return parameters
