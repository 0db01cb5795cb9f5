#!/usr/bin/env python3
"""Block benches on the transistors, the model's fit, and the model's figures from Icarus."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import fit  # noqa: E402
from prodtest import measure, spice, tester, trim  # noqa: E402

# In mission mode the test path's open switch hangs about 4.4 fF on out (test_path
# bench, load_ff at tt). The blocks that use buffer directly carry it as this capacitor.
PATH_LOAD = "5f"

SWEEP = "dec 40 1meg 30g"
# M5's stage is fitted up to 5 GHz. Above it the distributed gate string and M1's drains
# pull a second-order fit off its peak, which then reads 0.1 dB low.
STAGE_FIT_HIGH = 5e9
REFERENCE_HZ = 10e6
UNTRIMMED = 4
MODEL_SOURCES = ["model/habfcg_model.sv", "model/habfcg_model_run.sv"]

IMPULSE_STEP = 1e-12
IMPULSE_LENGTH = 25e-9
STEP = 2e-12
SEED = 20261222

BIT_TIME = 800e-12
EDGE = 80e-12
AVERAGE_UA = 10
HIGH_UA = 20
BITS = 1016
SKIPPED_BITS = 16
EYE_SETTLE = 4e-9

# one column group of wrdata for each vector, in this order
VECTORS = {
    "out": "v(out)",
    "open_current": "i(vdrive_open)",
    "open_in": "v(in_open)",
    "open_y": "v(y_open)",
    "open_o": "v(o_open)",
    "forward_current": "i(vheld_fwd)",
    "forward_yc": "v(yc_fwd)",
    "forward_o": "v(o_fwd)",
    "stage_o": "v(o_stage)",
    "stage_out": "v(out_stage)",
    "return": "v(vpd_return)",
}

# the photodiode's return filter in bias at its nominal values: outer resistor, outer
# capacitor, inner resistor, inner capacitor at vpd; the corner's values are scaled from them
RETURN_NOMINAL = (300.0, 1e-12, 700.0, 3e-12)

CONDITIONS = {
    "corner": [],
    "test": [f"alterparam supply={trim.TEST_VDD}"],
}


def block(tag, extra):
    """One copy of the front end's blocks with the photodiode's DC current fed in through a choke."""
    return [
        f"xpd_{tag} vpd_{tag} 0 pd_{tag} photodiode_dc",
        f"lpd_{tag} pd_{tag} in_{tag} 1k",
        f"xcore_{tag} vdd 0 in_{tag} o_{tag} y_{tag} yc_{tag} sink_{tag} sink_{tag} "
        f"trim2_{tag} trim1_{tag} trim0_{tag} icore_{tag} vtrim_{tag} tia_core",
        *[f"rtrim{pin}_{tag} trimdrive{pin} trim{pin}_{tag} 1k" for pin in (2, 1, 0)],
        f"xo_{tag} o_{tag} vdd 0 o_loads",
        f"xbias_{tag} vdd 0 icore_{tag} ibuf_{tag} vtrim_{tag} vpd_{tag} bias",
        f"xbuffer_{tag} vdd 0 o_{tag} out_{tag} ibuf_{tag} level_{tag} level_{tag} buffer",
        f"xload_{tag} out_{tag} 0 la_input",
        f"cpath_{tag} out_{tag} 0 {PATH_LOAD}",
        *extra,
    ]


def blocks_deck(header, netlist, folder, kept):
    """.ac of the blocks and the whole front end at every code, .noise at the kept code, in both conditions.

    The 1 F couplings and 1 kH chokes hold a node's AC or pass only its DC.
    """
    lines = [
        "* model blocks",
        ".param b2=1 b1=0 b0=0",
        *spice.front_end(header, netlist, ROOT, [".param supply={vdd}"], "vsupply vdd 0 {supply}",
                         ["vdrive drive 0 dc 10 ac 1"]),
        "* loop open at y and yc, in driven, yc held at y's level",
        *block("open", ["cdrive_open in_open acdrive_open 1", "vdrive_open acdrive_open 0 dc 0 ac 1",
                        "lloop_open y_open yc_open 1k", "chold_open yc_open 0 1", "cload_open y_open yc_load 1"]),
        "* y of the open loop loaded by the yc side of a copy with in held",
        *block("load", ["chold_load in_load 0 1", "lloop_load y_load yc_load 1k"]),
        "* loop open, yc driven, in held",
        *block("fwd", ["chold_fwd in_fwd held_fwd 1", "vheld_fwd held_fwd 0 dc 0",
                       "lloop_fwd y_fwd yc_fwd 1k", "cdrive_fwd yc_fwd acdrive_fwd 1",
                       "vdrive_fwd acdrive_fwd 0 dc 0 ac 1"]),
        "* the photodiode's return filter alone, current into vpd",
        "xbias_return vdd 0 icore_return ibuf_return vtrim_return vpd_return bias",
        "rcore_return icore_return 0 10k",
        "rbuffer_return ibuf_return 0 10k",
        "ireturn 0 vpd_return dc 0 ac 1",
        "* loop closed, in held, current into o",
        *block("stage", ["chold_stage in_stage 0 1", "vloop_stage y_stage yc_stage 0", "iinject_stage 0 o_stage dc 0 ac 1"]),
        ".control",
    ]
    vectors = " ".join(VECTORS.values())
    for label, setup in CONDITIONS.items():
        lines += setup
        for code in trim.CODES:
            lines += trim.code_commands(code)
            if label == "test":
                lines.append(f"option temp={trim.TEST_TEMP}")
            if code == UNTRIMMED:
                lines += ["op", "let level = v(out)", f"echo level_{label} = $&level"]
            lines += [f"ac {SWEEP}", f"wrdata {folder}/{label}_code{code}.txt {vectors}"]
        lines += trim.code_commands(kept)
        if label == "test":
            lines.append(f"option temp={trim.TEST_TEMP}")
        # drive is in microamperes per volt, so the density reads in uA/sqrt(Hz)
        # the spectrum is the plot before the integrated noise
        lines += [f"noise v(out) vdrive {SWEEP}", "setplot previous", f"wrdata {folder}/{label}_noise.txt inoise_spectrum"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parameters(folder, label, log, kept):
    """The model's parameters from the block responses in one set of conditions."""
    responses = [fit.read_responses(folder / f"{label}_code{code}.txt", list(VECTORS)) for code in trim.CODES]
    frequency, blocks = responses[UNTRIMMED]

    loop_gain, tau1, tau2 = fit.two_pole(frequency, -blocks["open_y"] / blocks["open_in"])
    gm1, cgs1 = fit.admittance(frequency, blocks["forward_current"] / blocks["forward_yc"])
    low, high, lag, capacitance = fit.input_admittance(frequency, -blocks["open_current"] / blocks["open_in"])
    gm5, cgs5, load, resistances, stage_error = fit.output_stage_codes(
        frequency, [each[1]["stage_o"] for each in responses], high=STAGE_FIT_HIGH)
    impedance = blocks["stage_o"]
    gm1_drain = fit.drain_transconductance(frequency, blocks["open_o"] / blocks["open_in"] / impedance,
                                           blocks["forward_o"] / blocks["forward_yc"] / impedance, loop_gain)
    _, coupling = fit.high_pass(frequency, -blocks["forward_o"] / blocks["forward_yc"] / impedance)
    buffer = blocks["stage_out"] / blocks["stage_o"]
    _, buffer_coupling = fit.high_pass(frequency, buffer)
    buffer_gain, buffer_pole, buffer_zero = fit.pole_zero(frequency,
                                                          buffer / fit.high_pass_response(frequency, buffer_coupling))

    noise_frequency, density = spice.read_wrdata(folder / f"{label}_noise.txt")
    white, rising = fit.noise_shape(noise_frequency, 1e-6 * density)
    noise = noise_at_out(noise_frequency, 1e-6 * density, white, rising, frequency, responses[kept][1]["out"])

    outer, outer_capacitor, inner, inner_capacitor = RETURN_NOMINAL
    resistance_scale, capacitance_scale = fit.return_scales(frequency, blocks["return"], outer + inner,
                                                            inner_capacitor)

    values = {
        "r_return_outer": outer * resistance_scale, "c_return_outer": outer_capacitor * capacitance_scale,
        "r_return_inner": inner * resistance_scale, "c_return_inner": inner_capacitor * capacitance_scale,
        "gm1": gm1, "cgs1": cgs1, "c_in": capacitance - cgs1,
        "gm2_low": low - gm1, "gm2_high": high - gm1, "tau_m2": lag,
        "loop_gain": loop_gain, "loop_tau1": tau1, "loop_tau2": tau2, "coupling_hz": coupling,
        "gm1_drain": gm1_drain, "gm5": gm5, "cgs5": cgs5, "c_load": load,
        "buffer_gain": buffer_gain, "buffer_pole_hz": buffer_pole, "buffer_zero_hz": buffer_zero,
        "buffer_coupling_hz": buffer_coupling,
        "out_level": spice.printed(log, [f"level_{label}"])[f"level_{label}"],
        "noise_white": white, "noise_rising": rising,
    }
    for code, resistance in zip(trim.CODES, resistances):
        values[f"r_gate{code}"] = resistance
    if values["c_in"] <= 0 or values["gm2_low"] <= 0 or values["gm2_high"] <= 0:
        raise fit.FitError(f"{label}: the input stage splits into a negative gm2 or Cin")
    return values, stage_error, {code: each[1]["out"] for code, each in enumerate(responses)}, frequency, noise


def noise_at_out(noise_frequency, density, white, rising, frequency, output):
    """rms noise at out (V) of the transistors' density and of its fit, both through the transistors' response."""
    gain = np.interp(np.log(noise_frequency), np.log(frequency), np.abs(output) / 1e-6)
    fitted = np.sqrt(white + rising * noise_frequency ** 2)
    return fit.output_noise(noise_frequency, density, gain), fit.output_noise(noise_frequency, fitted, gain)


def compile_model(folder):
    binary = folder / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(binary), *[str(ROOT / each) for each in MODEL_SOURCES]],
                          capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise spice.SimulationError(f"iverilog: {done.stdout}{done.stderr}")
    return binary


def run_model(binary, folder, values, step, settings, minutes=5):
    arguments = [f"+{name}={value:.9g}" for name, value in values.items()]
    arguments += [f"+step={step:g}", f"+seed={SEED}", f"+folder={folder}"]
    arguments += [f"+{name}={value}" for name, value in settings.items()]
    try:
        done = subprocess.run(["vvp", "-n", str(binary), *arguments], capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise spice.SimulationError(f"vvp ran past {minutes} minutes") from error
    text = done.stdout + done.stderr
    (folder / f"model_{settings['mode']}.log").write_text(text)
    if done.returncode != 0 or "FATAL" in text or f"{settings['mode']} done" not in text:
        raise spice.SimulationError(f"vvp {settings['mode']}: exit code {done.returncode}; {text.strip()[-300:]}")


def without_couplings(values):
    """The parameters with both AC couplings left out, for the impulse runs.

    Their tails of a microsecond outlast any impulse record, while at the 10 MHz reference
    they move the response by less than 0.01 dB.
    """
    return {**values, "coupling_hz": 0.0, "buffer_coupling_hz": 0.0}


def impulse_response(path, frequency):
    return fit.frequency_response(*spice.read_wrdata(path), frequency)


def main():
    header, netlist, folder = spice.signoff_files()
    model_folder = folder / "model"
    model_folder.mkdir(exist_ok=True)

    transistor_code, _, _ = trim.lean_trim(header, netlist, ROOT, folder)

    deck = folder / "model_blocks.sp"
    deck.write_text(blocks_deck(header, netlist, folder, transistor_code))
    log = spice.run(deck)
    figures(folder, log, transistor_code)


def figures(folder, log, transistor_code):
    model_folder = folder / "model"
    corner, stage_error, outputs, frequency, noise = parameters(folder, "corner", log, transistor_code)
    test, *_ = parameters(folder, "test", log, transistor_code)

    binary = compile_model(model_folder)

    # Production trim on the model at test conditions: noiseless steps read through the
    # averaged tester with the model's own noise at out, input-referred density times its
    # response at test conditions. The model has no test path, so the tester's own noise,
    # which belongs to the path's 50 ohm, is left out.
    run_model(binary, model_folder, test, STEP, {
        "mode": "trim", "step_time": trim.STEP_TIME, "edge": trim.STEP_EDGE,
        "stop": trim.STEP_STOP, "low": trim.STEP_LOW_UA * 1e-6, "high": trim.STEP_HIGH_UA * 1e-6})
    test_folder = model_folder / "test"
    test_folder.mkdir(exist_ok=True)
    run_model(binary, test_folder, without_couplings(test), IMPULSE_STEP,
              {"mode": "impulse", "duration": IMPULSE_LENGTH, "code": trim.NOISE_CODE})
    impedance = np.abs(impulse_response(test_folder / f"impulse_code{trim.NOISE_CODE}.txt", frequency))
    density = impedance * np.sqrt(test["noise_white"] + test["noise_rising"] * frequency ** 2)
    read = tester.NoisyTester(frequency, density, tester_noise=0).reader(SEED)
    overshoots = {code: read(*spice.read_wrdata(model_folder / f"step{code}.txt"), code) for code in trim.CODES}
    model_code, model_ok = trim.pick(overshoots, trim.TARGET)

    # noiseless responses at the corner
    run_model(binary, model_folder, without_couplings(corner), IMPULSE_STEP,
              {"mode": "impulse", "duration": IMPULSE_LENGTH})
    responses = {code: np.abs(impulse_response(model_folder / f"impulse_code{code}.txt", frequency))
                 for code in trim.CODES}
    model_figures = {code: measure.response(frequency, responses[code], REFERENCE_HZ) for code in trim.CODES}
    transistor_figures = {code: measure.response(frequency, np.abs(outputs[code]), REFERENCE_HZ) for code in trim.CODES}

    run_model(binary, model_folder, corner, STEP, {
        "mode": "eye", "code": model_code, "bits": BITS, "bit_time": BIT_TIME, "edge": EDGE,
        "average": AVERAGE_UA * 1e-6, "high": HIGH_UA * 1e-6, "settle": EYE_SETTLE})
    time, value = spice.read_wrdata(model_folder / "eye.txt")
    eye = measure.eye_opening(time, value, measure.prbs7(BITS), BIT_TIME, SKIPPED_BITS)

    errors = {code: 100 * abs(model_figures[code][0] / transistor_figures[code][0] - 1) for code in trim.CODES}
    for code in trim.CODES:
        print(f"bw_error_pct = {errors[code]:.3g}")
    print(f"bw_error_kept_pct = {errors[transistor_code]:.3g}")
    for code in trim.CODES:
        print(f"bw_model_code{code}_ghz = {model_figures[code][0] / 1e9:.4g}")
        print(f"bw_transistors_code{code}_ghz = {transistor_figures[code][0] / 1e9:.4g}")
    for code in trim.CODES:
        print(f"zt_dbohm = {20 * math.log10(np.interp(math.log10(REFERENCE_HZ), np.log10(frequency), responses[code])):.4g}")
    for code, value in overshoots.items():
        print(f"overshoot_code{code}_pct = {100 * value:.4g}")
    print(f"trim_code = {model_code}")
    print(f"trim_ok = {int(model_ok)}")
    print(f"trim_code_transistors = {transistor_code}")
    print(f"trim_code_error = {abs(model_code - transistor_code)}")
    print(f"bw_ghz = {model_figures[model_code][0] / 1e9:.5g}")
    print(f"peaking_db = {model_figures[model_code][1]:.4g}")
    print(f"eye_pct = {eye:.4g}")

    # fitted parameters at the corner
    poles = fit.pole_pair(corner["loop_tau1"], corner["loop_tau2"])
    print(f"gm1_ms = {1e3 * corner['gm1']:.4g}")
    print(f"cgs1_ff = {1e15 * corner['cgs1']:.4g}")
    print(f"gm1_drain_ms = {1e3 * corner['gm1_drain']:.4g}")
    print(f"gm2_low_ms = {1e3 * corner['gm2_low']:.4g}")
    print(f"gm2_high_ms = {1e3 * corner['gm2_high']:.4g}")
    print(f"m2_lag_ghz = {1 / (2 * math.pi * corner['tau_m2']) / 1e9:.4g}")
    print(f"cin_ff = {1e15 * corner['c_in']:.4g}")
    print(f"loop_gain = {corner['loop_gain']:.4g}")
    if all(abs(pole.imag) < 1e-6 * abs(pole) for pole in poles):
        print(f"pole_x_ghz = {poles[0].real / 1e9:.4g}")
        print(f"pole_y_ghz = {poles[1].real / 1e9:.4g}")
    else:
        print(f"loop_pole_pair_ghz = {abs(poles[0]) / 1e9:.4g}")
        print(f"loop_pole_pair_q = {corner['loop_tau2'] ** 0.5 / corner['loop_tau1']:.4g}")
    print(f"gm5_ms = {1e3 * corner['gm5']:.4g}")
    print(f"cgs5_ff = {1e15 * corner['cgs5']:.4g}")
    print(f"cl_ff = {1e15 * corner['c_load']:.4g}")
    for code in trim.CODES:
        print(f"r_gate_code{code}_kohm = {1e-3 * corner[f'r_gate{code}']:.4g}")
    print(f"stage_fit_error_pct = {100 * stage_error:.3g}")
    print(f"buffer_gain = {corner['buffer_gain']:.4g}")
    print(f"buffer_pole_ghz = {corner['buffer_pole_hz'] / 1e9:.4g}")
    print(f"buffer_zero_ghz = {corner['buffer_zero_hz'] / 1e9:.4g}")
    print(f"buffer_coupling_khz = {corner['buffer_coupling_hz'] / 1e3:.4g}")
    print(f"m1_coupling_khz = {corner['coupling_hz'] / 1e3:.4g}")
    print(f"out_level_v = {corner['out_level']:.4g}")
    print(f"noise_white_pa = {1e12 * corner['noise_white'] ** 0.5:.4g}")
    if corner["noise_rising"] > 0:
        print(f"noise_corner_ghz = {(corner['noise_white'] / corner['noise_rising']) ** 0.5 / 1e9:.4g}")
    # the fitted density against the transistors' own, both through the transistors' response
    print(f"noise_out_transistors_mv = {1e3 * noise[0]:.4g}")
    print(f"noise_out_fit_mv = {1e3 * noise[1]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, fit.FitError, spice.SimulationError, subprocess.TimeoutExpired, KeyError,
            ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
