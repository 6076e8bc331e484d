"""Model benches"""

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sar_measure import dc_transfer, linearity, settling, spectrum  # noqa: E402
from sar_measure.waveform import MeasurementError  # noqa: E402

DECKS = ROOT / "benches" / "model"
SOURCES = [ROOT / "rtl" / "sar_logic.sv", ROOT / "rtl" / "sar_adc_model.sv", ROOT / "benches" / "model_record.sv"]

PLATES = ["8", "7", "6", "5", "4", "3", "2", "1", "0", "d"]
PERIOD_NS = 31.25
FULL_SCALE = 1.2

# the eight DC inputs of convert_dc, in volts
DC_INPUTS = [-0.592969, -0.36, -0.12, 0.12, 0.36, 0.592969, -1.08, 1.08]

# record settings
SPECTRUM_POINTS = 4096
SPECTRUM_CYCLES = 2039
SPECTRUM_AMPLITUDE = FULL_SCALE * 10 ** (-0.5 / 20)
RAMP_CONVERSIONS = 8192
RAMP_SPAN = 1.23

# block run timing, from the decks in benches/model
SAMPLER_FIT_START = 100e-9
SAMPLER_FREQUENCY = 2e6 * SPECTRUM_CYCLES / SPECTRUM_POINTS
SETTLING_FIRST_EDGE = 20e-9
SETTLING_EDGE = 0.5e-9
SETTLING_SKIP = 10e-9
DECISION_AFTER_MOVE = 27e-9
SETTLING_LONGEST = 2


class BenchError(Exception):
    """A simulation or fit that failed."""


def environment():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vref": float(os.environ["SIGNOFF_VREF"]),
            "vcm": float(os.environ["SIGNOFF_VCM"]),
            "seed": int(os.environ.get("SIGNOFF_SEED") or 1),
        }
    except (KeyError, ValueError) as error:
        raise BenchError(f"sign-off environment incomplete: {error}") from None


def run(command, folder, log, what):
    print(f"model: {what}", flush=True)
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{what} ended with status {result.returncode}, see {log}")
    return result.stdout


# run the block simulations

def write_setup(setting, name, runs, *includes):
    lines = [f"* corner, models and cells of the {runs}", f".include {setting['header']}",
             f".include {setting['netlist']}", *[f".include {path}" for path in includes]]
    (setting["folder"] / name).write_text("\n".join(lines) + "\n")


def copy_deck(setting, name):
    # Fill in the corner's levels and the spectrum record's tone.
    text = (DECKS / name).read_text()
    fields = {"@HALF@": f"{setting['vdd'] / 2:.4f}", "@VDD@": f"{setting['vdd']:.4f}",
              "@AMPLITUDE@": f"{SPECTRUM_AMPLITUDE / 2:.9g}", "@FREQUENCY@": f"{SAMPLER_FREQUENCY:.12g}"}
    for field, value in fields.items():
        text = text.replace(field, value)
    (setting["folder"] / name).write_text(text)


def comparator_probe(netlist):
    # Copy the comparator with its first-stage outputs as two more ports.
    # Every device line stays as drawn, so the noise run biases the very
    # circuit that decides. The copy draws its own mismatch.
    text = Path(netlist).read_text().replace("\n+", " ")
    lines = text.splitlines()
    try:
        first = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt sar_comparator "))
        last = next(index for index in range(first, len(lines)) if lines[index].lower().startswith(".ends"))
    except StopIteration:
        raise BenchError("the netlist holds no sar_comparator") from None
    body = lines[first:last + 1]
    body[0] = body[0].replace("sar_comparator", "sar_comparator_probe", 1) + " di_p di_n"
    return "* comparator with its first stage brought out, written by model_bench.py\n" + "\n".join(body) + "\n"


def run_blocks(setting):
    folder = setting["folder"]
    write_setup(setting, "setup.spice", "block runs", ROOT / "spice" / "sar_dac.spice")
    (folder / "comparator_probe.spice").write_text(comparator_probe(setting["netlist"]))
    for deck in [*DECKS.glob("*.cir"), DECKS / "blocks.sp"]:
        copy_deck(setting, deck.name)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    output = run(["ngspice", "-b", "blocks.sp"], folder, "blocks.log", "running the block simulations")
    if "progress: done" not in output:
        raise BenchError("the block simulations stopped early, see blocks.log")
    errors = [line for line in output.splitlines() if line.lower().startswith("error")]
    if errors:
        raise BenchError(f"the block simulations reported: {errors[0]}")

    values = {}
    delays = []
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "parameter":
            values[fields[1]] = float(fields[2])
        elif len(fields) == 3 and fields[0] == "trim_shift":
            values[f"trim_shift{fields[1]}"] = float(fields[2])
        elif len(fields) == 5 and fields[0] == "delay":
            delays.append([float(field) for field in fields[1:]])
    needed = [f"cap_{side}{plate}" for side in "pn" for plate in PLATES]
    needed += ["top_p", "top_n", "threshold", "offset", "trim_shift0", "trim_shift63"]
    missing = [name for name in needed if name not in values]
    if missing or len(delays) != 3:
        raise BenchError(f"the block log lacks {', '.join(missing) or 'the three delays'}")
    return values, np.array(delays)


# fit the model's parameters

def comparator_delay(delays):
    level, decision_ns, ready_ns, _ = delays.T
    slope, intercept = np.polyfit(np.log(1e-3 / level), decision_ns, 1)
    return {
        "delay_1mv": intercept,
        "regen_tau": max(slope, 0.0),
        "delay_min": decision_ns.min(),
        "ready_lag": ready_ns.mean(),
    }


def comparator_noise(folder, integration_ns):
    # Integrate the input-referred density through the first stage's window.
    # The first stage integrates for integration_ns, so its noise bandwidth is
    # the sinc-squared response of that window, 1/(2T) for white noise.
    table = np.loadtxt(folder / "noise.txt", skiprows=1, ndmin=2)
    if table.shape[0] < 10 or not np.all(np.isfinite(table)):
        raise BenchError("noise.txt holds no usable spectrum")
    frequency, density = table[:, 0], table[:, 1]
    window = integration_ns * 1e-9
    weight = np.sinc(frequency * window) ** 2
    return math.sqrt(np.trapezoid(density**2 * weight, frequency))


def sampler_lag(folder, values, vcm):
    table = np.loadtxt(folder / "sampler.txt", skiprows=1, ndmin=2)
    if table.shape[1] != 1 + 2 + 2 * len(PLATES):
        raise BenchError(f"sampler.txt has {table.shape[1]} columns")
    keep = table[:, 0] >= SAMPLER_FIT_START
    time = table[keep, 0]
    lags = {}
    for index, side in enumerate("pn"):
        vin = table[keep, 1 + index]
        plates = table[keep, 3 + index * len(PLATES):3 + (index + 1) * len(PLATES)]
        weights = np.array([values[f"cap_{side}{plate}"] for plate in PLATES])
        vout = plates @ weights / weights.sum()
        fit = settling.fit_lag(time, vin, vout, vcm)
        tone = settling.harmonics(time, vout, SAMPLER_FREQUENCY)
        lags[side] = {"lag": [fit["tau0"] * 1e9, fit["tau1"] * 1e9, fit["tau2"] * 1e9],
                      "hd2_db": tone["hd2_db"], "hd3_db": tone["hd3_db"]}
    return lags


def plate_settling(folder):
    # Fit each step from 10 ns after its edge, where the driver has finished
    # and only the slow part that can reach the next decision is left. The
    # fit is carried back to the edge as a share of the whole step. A drift
    # slower than twice the window cannot be told from a tail, so it is fitted
    # with that time constant instead of being carried on for microseconds.
    table = np.loadtxt(folder / "settling.txt", skiprows=1, ndmin=2)
    if table.shape[1] != 3:
        raise BenchError(f"settling.txt has {table.shape[1]} columns")
    time = table[:, 0]
    result = {}
    residues = {}
    for index, side in enumerate("pn"):
        top = table[:, 1 + index]
        for plate in range(9):
            edge = SETTLING_FIRST_EDGE + (8 - plate) * PERIOD_NS * 1e-9 + SETTLING_EDGE / 2
            start = edge + SETTLING_SKIP
            stop = edge + PERIOD_NS * 1e-9 - SETTLING_EDGE
            fit = settling.fit_settling(time, top, start, stop, longest=SETTLING_LONGEST * (stop - start))
            step = fit["final"] - np.interp(edge, time, top)
            if abs(step) < 1e-4:
                raise BenchError(f"capacitor {plate} of array {side.upper()} moved its top plate by {step * 1e3:.3f} mV")
            share = 0.0
            if fit["tau"] > SETTLING_SKIP / 40:
                share = (fit["initial"] - fit["final"]) / step * math.exp(SETTLING_SKIP / fit["tau"])
            result[f"settle_tau_{side}{plate}"] = fit["tau"] * 1e9
            result[f"settle_share_{side}{plate}"] = share
            residues[f"{side}{plate}"] = share * step * math.exp(-DECISION_AFTER_MOVE / fit["tau"])
        # The dummy moves only at the hold, through a switch the size of capacitor 0's.
        result[f"settle_tau_{side}9"] = result[f"settle_tau_{side}0"]
        result[f"settle_share_{side}9"] = result[f"settle_share_{side}0"]
    return result, residues


def parameters(setting):
    values, delays = run_blocks(setting)
    folder = setting["folder"]
    print("model: fitting the block results", flush=True)
    model = {"vref": setting["vref"], "vcm": setting["vcm"]}
    for side in "pn":
        total = 0.0
        for plate in PLATES:
            slot = 9 if plate == "d" else int(plate)
            model[f"cap_{side}{slot}"] = values[f"cap_{side}{plate}"]
            total += values[f"cap_{side}{plate}"]
        model[f"parasitic_{side}"] = values[f"top_{side}"] - total
    model["offset"] = values["offset"]
    model["trim_step"] = (values["trim_shift63"] - values["trim_shift0"]) / 63
    model.update(comparator_delay(delays))
    integration_ns = delays[0, 3]
    model["noise"] = comparator_noise(folder, integration_ns)
    lags = sampler_lag(folder, values, setting["vcm"])
    for side in "pn":
        for order, value in enumerate(lags[side]["lag"]):
            model[f"lag_{side}{order}"] = value
    shares, residues = plate_settling(folder)
    model.update(shares)

    with open(folder / "model.par", "w") as file:
        for name, value in model.items():
            file.write(f"{name} {value:.9g}\n")

    # report the block figures
    # Offset and noise are referred to the converter's input through the
    # top plate's attenuation, as the offset bench measures them.
    attenuation = sum(model[f"cap_p{slot}"] for slot in range(10)) / values["top_p"]
    print(f"comparator_offset_mv = {model['offset'] / attenuation * 1e3:.4f}")
    print(f"comparator_noise_mv = {model['noise'] / attenuation * 1e3:.4f}")
    print(f"comparator_integration_ns = {integration_ns:.3f}")
    print(f"comparator_delay_1mv_ns = {model['delay_1mv']:.3f}")
    print(f"trim_step_model_mv = {model['trim_step'] / attenuation * 1e3:.4f}")
    for side in "pn":
        print(f"sampler_hd2_{side}_db = {lags[side]['hd2_db']:.1f}")
        print(f"sampler_hd3_{side}_db = {lags[side]['hd3_db']:.1f}")
        worst = max(abs(value) for key, value in residues.items() if key.startswith(side))
        print(f"settling_residue_{side}_mv = {worst * 1e3:.4f}")
    return model, attenuation


# run the model

def compile_model(folder):
    run(["iverilog", "-g2012", "-o", "record.vvp", *map(str, SOURCES)], folder, "compile.log", "compiling the model")


def record(folder, name, arguments, seed, noiseless=False):
    options = ["+parameters=model.par", f"+codes={name}.txt", f"+seed={seed}", *arguments]
    if noiseless:
        options.append("+noiseless")
    run(["vvp", "-n", "record.vvp", *options], folder, f"{name}.log", f"recording {name}")
    codes = np.loadtxt(folder / f"{name}.txt", dtype=int, ndmin=1)
    if codes.size == 0:
        raise BenchError(f"{name} holds no codes")
    return codes


def spectrum_bench(setting):
    model, attenuation = parameters(setting)
    folder = setting["folder"]
    compile_model(folder)
    arguments = [f"+amplitude={SPECTRUM_AMPLITUDE:.6f}", f"+cycles={SPECTRUM_CYCLES}",
                 f"+conversions={SPECTRUM_POINTS}"]
    codes = record(folder, "spectrum", arguments, setting["seed"])
    result = spectrum.analyse(codes, SPECTRUM_CYCLES)
    print(f"offset_mv = {model['offset'] / attenuation * 1e3:.4f}")
    print(f"lowest_code = {codes.min()}")
    print(f"highest_code = {codes.max()}")
    print(f"thd_db = {result['thd_db']:.2f}")
    print(f"sfdr_db = {result['sfdr_db']:.2f}")
    print(f"enob = {result['enob']:.3f}")
    print(f"sndr_db = {result['sndr_db']:.2f}")


def linearity_bench(setting):
    model, attenuation = parameters(setting)
    folder = setting["folder"]
    compile_model(folder)
    arguments = [f"+ramp_from={-RAMP_SPAN}", f"+ramp_to={RAMP_SPAN}", f"+conversions={RAMP_CONVERSIONS}"]
    noisy = linearity.code_density(record(folder, "ramp", arguments, setting["seed"]))
    quiet = linearity.code_density(record(folder, "ramp_noiseless", arguments, setting["seed"], noiseless=True))
    print(f"inl_lsb = {noisy['inl_lsb']:.3f}")
    print(f"noiseless_dnl_lsb = {quiet['dnl_lsb']:.3f}")
    print(f"dnl_lsb = {noisy['dnl_lsb']:.3f}")
    print(f"missing_codes = {quiet['missing_codes']}")

    # search the trim with the comparator's noise
    # The residual is what the code leaves of the sample's offset, referred
    # to the converter's input.
    code = int(record(folder, "search", ["+search"], setting["seed"])[0])
    residual = abs(model["offset"] - model["trim_step"] * (code - 32)) / attenuation
    print(f"calibrated_code = {code}")
    print(f"calibrated_offset_mv = {residual * 1e3:.4f}")


def transistor_codes(setting):
    folder = setting["folder"]
    logic = (ROOT / "spice" / "sar_logic_cosim.spice").read_text().replace("$ROOT", str(ROOT))
    (folder / "sar_logic_cosim.spice").write_text(logic)
    write_setup(setting, "setup_converter.spice", "transistor conversions", ROOT / "spice" / "sar_adc.spice",
                "sar_logic_cosim.spice")
    output = run(["ngspice", "-b", "converter.cir"], folder, "converter.log", "running the transistor conversions")
    time, signals = dc_transfer.read_wrdata(folder / "codes.txt", dc_transfer.SIGNALS)
    found = [code for _, code in dc_transfer.codes(time, signals, setting["vdd"])]
    if len(found) != len(DC_INPUTS) + 1:
        raise BenchError(f"the transistor run gave {len(found)} conversions, expected {len(DC_INPUTS) + 1}")

    # read the VCM error at each used sampling instant
    errors = {}
    for line in output.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "vcm_error":
            errors[int(fields[1])] = float(fields[2])
    if sorted(errors) != list(range(2, len(DC_INPUTS) + 2)):
        raise BenchError(f"the transistor run gave VCM errors for conversions {sorted(errors)}")
    return found[1:], [errors[conversion] for conversion in sorted(errors)]


def dc_bench(setting):
    parameters(setting)
    folder = setting["folder"]
    transistor, vcm_errors = transistor_codes(setting)

    # Run the model without comparator noise, because the transistor
    # run has none: ngspice devices are silent in a transient.
    compile_model(folder)
    (folder / "inputs.txt").write_text("".join(f"{value}\n" for value in DC_INPUTS))
    model = record(folder, "model_codes", ["+inputs=inputs.txt"], setting["seed"], noiseless=True)
    if len(model) != len(DC_INPUTS):
        raise BenchError(f"the model gave {len(model)} codes, expected {len(DC_INPUTS)}")

    for index, (volts, ours, theirs) in enumerate(zip(DC_INPUTS, model, transistor), start=1):
        print(f"input{index}_mv = {volts * 1e3:.3f}")
        print(f"transistor_code{index} = {theirs}")
        print(f"model_code{index} = {ours}")
    for index, error in enumerate(vcm_errors, start=1):
        print(f"vcm_error{index}_mv = {error:.4f}")
    print(f"vcm_error_mv = {max(vcm_errors):.4f}")
    print(f"code_difference_lsb = {max(abs(int(a) - int(b)) for a, b in zip(model, transistor))}")


def main():
    parser = argparse.ArgumentParser(description="model benches")
    parser.add_argument("bench", choices=["dc", "spectrum", "linearity"])
    bench = parser.parse_args().bench
    setting = environment()
    {"dc": dc_bench, "spectrum": spectrum_bench, "linearity": linearity_bench}[bench](setting)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasurementError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
