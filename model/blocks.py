"""The model's block runs at one corner, and the parameters read from them.

Each run is a plain ngspice deck from model/decks, with the corner's models ($SIGNOFF_HEADER) and
the listed cells ($SIGNOFF_NETLIST, the drawn core as extracted) included; it runs in the run
folder, and any ngspice error stops the model with a clear message."""

import re
import string
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import waves  # noqa: E402
from waves import BadData  # noqa: E402

from channel import ModelError, Parameters  # noqa: E402

DECKS = ROOT / "model" / "decks"
SOURCE_OHM = 50.0      # the cable, as the benches drive IN
# the lines of an ngspice log that make its results worthless
FAILED = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|Unable to open input file|singular matrix", re.M)
OPERATING_POINT = ("v(vref)", "v(vterm)", "v(vrefb)", "v(vgfb)", "v(rseln)", "v(rel)", "i(vish)", "i(vvbn)",
                   "v(vint)", "v(sum)", "v(x1)", "v(x16)", "v(xx16.x16in)", "v(xx16.vb16f)")


def deck(name, values, header, netlist):
    body = string.Template((DECKS / name).read_text()).substitute(ROOT=ROOT, **values)
    levels = string.Template((DECKS / "levels.spice").read_text()).substitute(ROOT=ROOT)
    return f"* dualrange model: {name}\n.include {header}\n.include {netlist}\n{levels}{body}\n.end\n"


def simulate(name, folder, header, netlist, values=None, minutes=20):
    """Runs one deck in the folder and returns its log; a failed run raises ModelError."""
    folder = Path(folder)
    path = folder / name
    path.write_text(deck(name, values or {}, header, netlist))
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except FileNotFoundError:
        raise ModelError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    failed = FAILED.search(log)
    if done.returncode != 0 or failed:
        reason = failed.group(0).strip() if failed else f"exit code {done.returncode}"
        raise ModelError(f"{name}: ngspice failed ({reason}); see {path.with_suffix('.log')}")
    return log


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


def front_end(frequency, z, split, parameters, low, high):
    """(CF, wa) fitted to the ac run's VINT and R1 current over the metered current, with the DC
    terms given; the worst residual (log of the magnitude, radians) is returned."""
    band = (frequency >= low) & (frequency <= high)
    if band.sum() < 5:
        raise ModelError(f"the ac run has too few points from {low:g} to {high:g} Hz")
    f, h, k = frequency[band], z[band], split[band]

    def residual(x):
        parameters.c_f, parameters.w_a = np.exp(x)
        v, metered, i_r1 = parameters.front_end(f)
        return np.concatenate([np.log(np.abs(v / metered) / np.abs(h)), np.angle(v / metered / h),
                               np.log(np.abs(i_r1 / metered) / np.abs(k)), np.angle(i_r1 / metered / k)])
    fit = least_squares(residual, [np.log(45e-12), np.log(5e8)])
    parameters.c_f, parameters.w_a = np.exp(fit.x)
    return float(np.max(np.abs(fit.fun)))


def spectrum(path):
    """(frequency, V/rtHz) of a .noise run's output spectrum."""
    columns = waves.read(path)
    return columns[next(iter(columns))], waves.column(columns, "onoise_spectrum", path)


def parameters(folder, header, netlist, corner, temp):
    """Runs the two block runs in the folder and reads the model's parameters from them."""
    folder = Path(folder)
    log = simulate("smallsignal.sp", folder, header, netlist)
    op = operating_point(log)
    values = {f"op_{name}": f"{op[key]:.10g}" for name, key in
              (("vref", "v(vref)"), ("vterm", "v(vterm)"), ("vrefb", "v(vrefb)"), ("vgfb", "v(vgfb)"),
               ("rseln", "v(rseln)"), ("rel", "v(rel)"), ("ish", "i(vish)"), ("vbn", "i(vvbn)"),
               ("x16in", "v(xx16.x16in)"))}
    values["x16in_low"] = f"{op['v(xx16.x16in)'] - 0.02:.6g}"
    values["x16in_high"] = f"{op['v(xx16.x16in)'] + 0.14:.6g}"
    simulate("static.sp", folder, header, netlist, values)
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
    # keep the sweep up to where the integrator's output stops following (it must reach 2 V of swing)
    following = np.gradient(vint, i_core) > 0.2 * r_t
    top = np.argmin(following[rest:]) + rest if not np.all(following[rest:]) else len(vint)
    if vint[top - 1] - vint0 < 2.0:
        raise ModelError(f"front.txt: the integrator follows only to {vint[top - 1]:.3f} V")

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

    slewing = waves.read(folder / "slew.txt")
    # the fastest rise of VINT under 40 mA drawn from IN (the amplifier's slew; see channel.py)
    slew = float(np.max(np.gradient(waves.column(slewing, "v(vint)"), slewing[next(iter(slewing))])))
    if slew <= 0:
        raise ModelError("slew.txt: VINT does not rise under the drive")

    x16 = waves.read(folder / "x16.txt")
    forced = x16[next(iter(x16))]
    out16 = waves.column(x16, "v(x16)")
    if not np.all(np.diff(out16) > 0):
        raise ModelError("x16.txt: X16 does not rise with X16IN over the swept range")
    x1_0 = float(np.interp(vint0, vint, x1))
    x16in0 = op["v(xx16.x16in)"]
    parameters = Parameters(
        corner=corner, r_term=float(r_term), r_1=float(r_1), r_src=SOURCE_OHM, c_f=45e-12, w_a=5e8, slew=slew,
        r_t=float(r_t), a_0=float(a_0), vint0=vint0,
        t_curve=[vint[:top].tolist(), i_core[:top].tolist()], e_curve=[vint[:top].tolist(), error[:top].tolist()],
        x1_0=x1_0, f1_curve=[vint[:top].tolist(), x1[:top].tolist()], w_1=float(w_1),
        x16in0=x16in0, x16_0=float(np.interp(x16in0, forced, out16)), r_16=r_16,
        f16_curve=[forced.tolist(), out16.tolist()], w_16=float(w_16))
    split = -waves.column(ac, "i(vic)") / i_drawn
    fit_front = front_end(frequency, z, split, parameters, 3e3, 2e6)
    parameters.extra = {"temp": float(temp), "k_measured": float(k_measured), "fit_front_worst": fit_front,
                        "x1_stage_gain": float(gain_1), "fit_x1_worst": fit_1, "x16_stage_gain": float(gain_16),
                        "fit_x16_worst": fit_16, "operating_point": op}
    parameters.check()
    return parameters
