"""The calibration path in the channel's model: a code on the shared DAC, the charge that the
channel's calibration capacitor carries into SUM, and the channel's answer to it.

The DAC divides VREFB by its string, and the capacitor Ccal sits on VCAL while idle:

    VCAL(code) = VREFB (64 - code) / 64

CAL closes S_sum at t = 0, and Ccal, with the switch's resistance Rcal in series, takes SUM's rest
level: it draws from SUM the charge

    Q(code) = Ccal (VSUM - VCAL(code)),      i_SUM(t) = -(Q / tau_s) exp(-t / tau_s),  tau_s = Rcal Ccal

(pushed into SUM, so negative). The charge splits at SUM as the node equations split it: the
amplifier supplies most through CF, the input network (R1 to IN, Rterm beside the cable) the rest;
at DC the amplifier's share is

    k_cal = (R1 + Rp) / (R1 + Rp + Zsum).

Each range reads its output READ_NS after CAL rises against its level before, as for a pulse at
IN. The model takes the string as exact: the DAC's own errors are the transistor runs'.

A burst of calibration pulses at the cycle T lowers X16's baseline: X16IN follows VINT through a
high-pass of time constant tau_hp (the coupling capacitor against the bias element at VB16F), so
each pulse, whose VINT area is A = k_cal R_T Q, leaves behind it a tail of -r16 A / tau_hp
decaying with tau_hp. After the n-th pulse, through the stage's slope F16' at rest:

    X16 baseline = -F16' r16 (A / tau_hp) sum_i exp(-(t - t_i) / tau_hp)

which is deepest just after the last pulse of the burst."""

import numpy as np

from channel import READ_NS, STEP_NS, ModelError, inl_pct

CODES = 64
X16_LAST_CODE = 43      # x16's 30 pC: the highest code inside the x16 range


def check(parameters):
    for name in ("c_cal", "r_cal", "v_refb", "v_sum"):
        value = getattr(parameters, name, None)
        if not isinstance(value, (int, float)) or not np.isfinite(value) or value <= 0:
            raise ModelError(f"parameter {name} is missing or not positive: the calibration needs it")


def vcal(parameters, codes):
    codes = np.atleast_1d(np.asarray(codes, float))
    if np.any(codes < 0) or np.any(codes > CODES - 1) or np.any(codes != np.round(codes)):
        raise ModelError(f"a code is a whole number from 0 to {CODES - 1}")
    return parameters.v_refb * (CODES - codes) / CODES


def charge(parameters, codes):
    """Q(code), C: the charge that Ccal draws from SUM when CAL rises."""
    check(parameters)
    return parameters.c_cal * (parameters.v_sum - vcal(parameters, codes))


def k_cal(parameters):
    """The amplifier's share at DC of a charge drawn from SUM."""
    outside = parameters.r_1 + parameters.r_p
    return outside / (outside + parameters.z_sum)


def response(channel, codes, outputs=("x1", "x16")):
    """Each code's output changes READ_NS after CAL rises (V; X1 falls, X16 rises), VINT's, and the
    charge Q drawn from SUM (C)."""
    p = channel.p
    q = charge(p, codes)
    tau = p.r_cal * p.c_cal * 1e9
    if tau < 2 * STEP_NS:
        raise ModelError(f"Rcal Ccal = {tau:.3g} ns is below two steps of the integration")
    into_sum = lambda t: -q / tau * 1e9 * np.exp(-t / tau)
    time, nodes = channel.solve(lambda t: np.zeros(q.size), READ_NS, into_sum=into_sum)
    record = channel.stages(time, nodes, outputs)
    return {"vint": record[-1, 0], "x1": record[-1, 1], "x16": record[-1, 2], "charge": q}


def inl_against_code(codes, outputs):
    """INL of a range against the code: the largest distance from the straight line fitted over
    the codes, in % of the line's span."""
    codes = np.asarray(codes, float)
    if codes.size < 8:
        raise ModelError("an INL against code needs eight codes or more")
    return inl_pct(codes, outputs)


def tau_hp(frequency, through, r_16):
    """The high-pass time constant of X16IN behind VINT, from |X16IN / VINT| of an ac run: the
    frequency where it is 3 dB below its mid-band value r16. The run must reach 10 dB below."""
    frequency, gain = np.asarray(frequency, float), np.abs(np.asarray(through))
    if frequency.size < 4 or not np.all(np.diff(frequency) > 0) or not np.all(np.isfinite(gain)):
        raise ModelError("the X16IN / VINT response is garbled")
    if gain[0] > r_16 / np.sqrt(10):
        raise ModelError("the ac run does not start low enough to see X16IN's high-pass")
    edge = int(np.argmax(gain >= r_16 / np.sqrt(2)))
    if edge == 0:
        raise ModelError("X16IN never reaches 3 dB below its mid-band gain")
    low, high = np.log(frequency[edge - 1:edge + 1])
    corner = np.exp(np.interp(r_16 / np.sqrt(2), gain[edge - 1:edge + 1], [low, high]))
    return 1 / (2 * np.pi * corner)


def burst_baseline(parameters, code, cycle_s, duration_s, tau_hp_s, stage_slope):
    """X16's baseline just after the last pulse of a burst from rest (V, negative: down): pulses at
    0, T, 2T, ... within the duration."""
    if cycle_s <= 0 or duration_s < 0 or tau_hp_s <= 0:
        raise ModelError("a cycle, a burst and a time constant must be positive")
    area = k_cal(parameters) * parameters.r_t * float(charge(parameters, [code])[0])     # V s of VINT
    times = np.arange(0, duration_s + 1e-12, cycle_s)
    tails = np.exp(-(times[-1] - times) / tau_hp_s)
    return -stage_slope * parameters.r_16 * area / tau_hp_s * float(np.sum(tails))
