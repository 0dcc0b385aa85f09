"""The model's command bench (signoff: bench `model`), once a corner.

    python3 model/bench.py          (signoff sets SIGNOFF_DIR, _HEADER, _NETLIST, _CORNER, _TEMP)

Runs the block runs at the corner, builds the model from them, and prints its figures:
inl_x1_pct and inl_x16_pct (each range fitted on its own), the model's gains and compressions,
and gain_error_pct, the model's x1 gain at 100 pC against block run 3, the whole channel as
transistors at the same corner; compression_error_pp holds the model's compressions against the
same run's. Noise figures are estimates from .noise. It writes params.json and transfer.csv into
the run folder for model/report.py, and keeps nothing else: no other bench reads them."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import blocks  # noqa: E402
import waves  # noqa: E402  (bench/, put on the path by blocks)
import calibration  # noqa: E402
from channel import RANGES, READ_NS, Channel, ModelError, compression_pct, range_inl_pct  # noqa: E402
from noise_cds import after_sampling  # noqa: E402  (the benches' weighting by 2(1 - cos wT))

PULSES_PC = (6.0, 30.0, 100.0, 500.0)
BURST_CYCLE_S, BURST_S = 0.8e-3, 5e-3     # the logic's minimum cycle; a burst of 5 ms at code 63
FIRST_US, APART_US = 2.0, 30.0
BOLTZMANN = 1.380649e-23


def pulse_times():
    return [FIRST_US + APART_US * n for n in range(len(PULSES_PC))]


def pwl():
    points = []
    for start, charge in zip(pulse_times(), PULSES_PC):
        points += [f"{start}u 0", f"{start * 1e3 + 6:g}n {-charge * 8e-3:g}", f"{start * 1e3 + 25:g}n 0"]
    return " ".join(points)


def transistor_gains(path):
    """{charge: (x1 gain, x16 gain)} in mV/pC from block run 3, read as the benches read."""
    columns = waves.read(path)
    time = columns[next(iter(columns))]
    x1, x16, qint = (waves.column(columns, name, path) for name in ("v(x1)", "v(x16)", "v(qint)"))
    if time[-1] < pulse_times()[-1] * 1e-6 + READ_NS * 1e-9:
        raise ModelError(f"{path}: the run stops before the last readout")
    found = {}
    for start, nominal in zip(pulse_times(), PULSES_PC):
        t0, t1 = start * 1e-6, start * 1e-6 + READ_NS * 1e-9
        charge = -(np.interp(t1, time, qint) - np.interp(t0 - 5e-9, time, qint))   # pC drawn from IN
        if not 0.8 * nominal < charge < 1.2 * nominal:
            raise ModelError(f"{path}: the pulse at {start} us drew {charge:.4g} pC, not about {nominal:g} pC")
        x1_gain = -(np.interp(t1, time, x1) - np.interp(t0, time, x1)) / charge * 1e3
        x16_gain = (np.interp(t1, time, x16) - np.interp(t0, time, x16)) / charge * 1e3
        found[nominal] = (charge, x1_gain, x16_gain)
    return found


def calibration_reference(path, supply):
    """X1's fall and X16's rise (V) READ_NS after the channel's CAL rises in block run 5, each
    against its level just before."""
    columns = waves.read(path)
    time = columns[next(iter(columns))]
    x1, x16, cal = (waves.column(columns, name, path) for name in ("v(x1)", "v(x16)", "v(xtop.cal)"))
    high = np.flatnonzero((cal[1:] >= supply / 2) & (cal[:-1] < supply / 2))
    if high.size != 1:
        raise ModelError(f"{path}: CAL rises {high.size} times, not once")
    n = high[0]
    rise = time[n] + (supply / 2 - cal[n]) / (cal[n + 1] - cal[n]) * (time[n + 1] - time[n])
    read = rise + READ_NS * 1e-9
    if time[-1] < read:
        raise ModelError(f"{path}: the run stops before the readout")
    before = rise - 5e-9
    return (-(np.interp(read, time, x1) - np.interp(before, time, x1)),
            np.interp(read, time, x16) - np.interp(before, time, x16))


def compressions(model, reference):
    """Each range's compression, signed, from the model and the transistors ({charge: (charge,
    x1 gain, x16 gain)} each), and the worse range's difference in percentage points."""
    found, errors = {}, []
    for output, column, small, full in (("x1", 1, 100.0, 500.0), ("x16", 2, 6.0, 30.0)):
        mine = compression_pct(model[small][column], model[full][column])
        theirs = compression_pct(reference[small][column], reference[full][column])
        found[f"model_{output}_compression_pct"] = mine
        found[f"transistor_{output}_compression_pct"] = theirs
        errors.append(abs(mine - theirs))
    found["compression_error_pp"] = max(errors)
    return found


def print_figure(name, value):
    if not np.isfinite(value):
        raise ModelError(f"{name} is not a number")
    print(f"{name} = {value:.6g}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        corner, temp = os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_TEMP"])
        supply = float(os.environ["SIGNOFF_VDD"])
    except KeyError as error:
        sys.exit(f"model bench: {error.args[0]} is not set (run it through signoff)")
    try:
        parameters = blocks.parameters(folder, header, netlist, corner, temp, supply)
        parameters.save(folder / "params.json")
        channel = Channel(parameters)
        print_figure("r_term_ohm", parameters.r_term)
        print_figure("r_1_ohm", parameters.r_1)
        print_figure("z_sum_ohm", parameters.z_sum)
        print_figure("k_split", parameters.k)
        print_figure("k_measured", parameters.extra["k_measured"])
        print_figure("cf_pf", parameters.c_f * 1e12)
        print_figure("csum_pf", parameters.c_sum * 1e12)
        print_figure("ccomp_pf", parameters.c_comp * 1e12)
        print_figure("tau_us", parameters.r_t * parameters.c_f * 1e6)
        print_figure("gbw_mhz", parameters.gbw / 2 / np.pi / 1e6)
        print_figure("gm2_ms", parameters.g_m2 * 1e3)
        print_figure("cc_pf", parameters.c_c * 1e12)
        print_figure("i_tail_ma", parameters.i_tail * 1e3)
        print_figure("i_source_ma", parameters.i_source * 1e3)
        print_figure("i_sink_ma", parameters.i_sink * 1e3)
        print_figure("slew_v_per_ns", parameters.slew * 1e-9)
        print_figure("x1_lag_mhz", parameters.w_1 / 2 / np.pi / 1e6)
        print_figure("x16_lag_mhz", parameters.w_16 / 2 / np.pi / 1e6)

        lines = ["charge_pc,output,amplitude_v"]
        for output in RANGES:
            charges, outputs = channel.transfer(output)
            lines += [f"{q:.6g},{output},{a:.8g}" for q, a in zip(charges, outputs)]
            print_figure(f"inl_{output}_pct", range_inl_pct(charges, outputs, output))
        (folder / "transfer.csv").write_text("\n".join(lines) + "\n")

        log = blocks.simulate("pulses.sp", folder, header, netlist,
                              {"pwl": pwl(), "stop": f"{pulse_times()[-1] + 0.4:g}u"}, minutes=25)
        blocks.range_state(log, supply, "block run 3")
        reference = transistor_gains(folder / "pulses.txt")
        model = {}
        for nominal, (charge, _, _) in reference.items():
            found = channel.readout([charge], ("x1", "x16") if nominal <= RANGES["x16"][1] else ("x1",))
            model[nominal] = (charge, -found["x1"][0] / charge * 1e3, found["x16"][0] / charge * 1e3)
        print_figure("model_x1_gain", model[100.0][1])
        print_figure("transistor_x1_gain", reference[100.0][1])
        print_figure("gain_error_pct", 100 * abs(model[100.0][1] / reference[100.0][1] - 1))
        for name, value in compressions(model, reference).items():
            print_figure(name, value)

        # noise: each output's .noise spectrum after correlated sampling (an estimate)
        spectra = {name: blocks.spectrum(folder / f"noise_{name}.txt") for name in ("x16", "x1", "vint")}
        for output in ("x16", "x1"):
            print_figure(f"noise_{output}_mv", 1e3 * after_sampling(*spectra[output], READ_NS * 1e-9))
        # the front end's share of X16's noise: S_X16 = |X16/VINT|^2 S_VINT + S_stage
        ac = waves.read(folder / "ac.txt")
        f_ac = ac[next(iter(ac))]
        through = np.abs(waves.column(ac, "v(x16)") / waves.column(ac, "v(vint)"))
        frequency, vint_density = spectra["vint"]
        reach = frequency <= f_ac[-1]
        carried = np.interp(np.log(frequency[reach]), np.log(f_ac), through) * vint_density[reach]
        print_figure("noise_x16_frontend_mv", 1e3 * after_sampling(frequency[reach], carried, READ_NS * 1e-9))
        # a thermal source resistance beside the noiseless cable: 4kTR in series with the signal source
        source = np.sqrt(4 * BOLTZMANN * (temp + 273.15) * blocks.SOURCE_OHM) * np.abs(waves.column(ac, "v(x16)"))
        print_figure("noise_x16_thermal_source_mv",
                     1e3 * np.hypot(after_sampling(*spectra["x16"], READ_NS * 1e-9),
                                    after_sampling(f_ac, source, READ_NS * 1e-9)))
        calibrate(channel, parameters, folder, header, netlist, supply)
    except (ModelError, blocks.BadData) as error:
        sys.exit(f"model bench: {error}")


def calibrate(channel, parameters, folder, header, netlist, supply):
    """The calibration path: the whole code range, its INL against code, the transistor run at
    code 43 against the model, and X16's baseline after a burst at the minimum cycle."""
    print_figure("cal_c_pf", parameters.c_cal * 1e12)
    print_figure("cal_r_ohm", parameters.r_cal)
    print_figure("k_cal_split", calibration.k_cal(parameters))
    print_figure("x16_high_pass_ms", parameters.tau_hp * 1e3)
    codes = np.arange(calibration.CODES)
    x1 = -calibration.response(channel, codes, ("x1",))["x1"]
    low = codes[:calibration.X16_LAST_CODE + 1]
    x16 = calibration.response(channel, low, ("x16",))["x16"]
    print_figure("cal_x1_mv_per_code", 1e3 * np.polyfit(codes, x1, 1)[0])
    print_figure("cal_x16_mv_per_code", 1e3 * np.polyfit(low, x16, 1)[0])
    print_figure("cal_inl_x1_pct", calibration.inl_against_code(codes, x1))
    print_figure("cal_inl_x16_pct", calibration.inl_against_code(low, x16))
    (folder / "calibration.csv").write_text("code,x1_v,x16_v\n" + "".join(
        f"{code},{a:.8g},{x16[code] if code < low.size else float('nan'):.8g}\n" for code, a in zip(codes, x1)))

    blocks.simulate("calpulse.sp", folder, header, netlist, minutes=20)
    x1_t, x16_t = calibration_reference(folder / "calpulse.txt", supply)
    x1_m, x16_m = x1[43], x16[43]
    print_figure("cal_x1_code43_mv", 1e3 * x1_m)
    print_figure("cal_x16_code43_mv", 1e3 * x16_m)
    print_figure("transistor_cal_x1_code43_mv", 1e3 * x1_t)
    print_figure("transistor_cal_x16_code43_mv", 1e3 * x16_t)
    print_figure("cal_agreement_pct", 100 * max(abs(x1_m / x1_t - 1), abs(x16_m / x16_t - 1)))

    x, y = (np.asarray(part, float) for part in parameters.f16_curve)
    slope = float(np.interp(parameters.x16in0, x, np.gradient(y, x)))
    drop = -calibration.burst_baseline(parameters, 63, BURST_CYCLE_S, BURST_S, parameters.tau_hp, slope)
    print_figure("x16_burst_drop_mv", 1e3 * drop)
    print_figure("x16_burst_baseline_v", parameters.x16_0 - drop)


if __name__ == "__main__":
    main()
