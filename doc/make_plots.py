"""Datasheet plots"""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sar_measure import linearity  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SIZE = (6.0, 3.2)


def figures(path):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(-?[0-9.eE+-]+)\s*$", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def run_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise SystemExit(f"no run folder {folder}")
    return folder


# plot the DC error at each corner

def dc_error(run, output):
    print("plotting the DC error", flush=True)
    fig, axis = plt.subplots(figsize=SIZE)
    for corner, style in zip(CORNERS, ["o-", "s--", "^:"]):
        values = figures(run_folder(run, "convert_dc", corner) / "post.log")
        inputs = [values[f"input{index}_mv"] for index in range(1, 9)]
        errors = [values[f"error{index}_lsb"] for index in range(1, 9)]
        order = np.argsort(inputs)
        axis.plot(np.array(inputs)[order], np.array(errors)[order], style, label=corner)
    axis.axhline(2, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-2, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("error (LSB)")
    axis.set_title("DC error on transistors, extracted CDAC")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(output, dpi=100)


# plot the model spectrum

def spectrum_plot(run, corner, output):
    print("plotting the spectrum", flush=True)
    folder = run_folder(run, "model_spectrum", corner)
    codes = np.loadtxt(folder / "spectrum.txt")
    values = figures(folder / "command.log")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power /= power.max()
    frequency = np.arange(power.size) / codes.size * 2.0
    fig, axis = plt.subplots(figsize=SIZE)
    axis.plot(frequency, 10 * np.log10(power + 1e-20), linewidth=0.6)
    axis.set_ylim(-130, 5)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBc)")
    axis.set_title(f"Model spectrum, {corner.replace('_', ' ')}: SNDR {values['sndr_db']:.1f} dB, "
                   f"SFDR {values['sfdr_db']:.1f} dB", fontsize=9)
    fig.tight_layout()
    fig.savefig(output, dpi=100)


# plot DNL and INL

def linearity_plot(run, corner, output):
    print("plotting DNL and INL", flush=True)
    folder = run_folder(run, "model_linearity", corner)
    result = linearity.code_density(np.loadtxt(folder / "ramp.txt", dtype=int))
    codes = np.arange(1, 1023)
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(6.0, 4.2), sharex=True)
    upper.plot(codes, result["dnl"], linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    lower.plot(codes, result["inl"], linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    upper.set_title(f"Model code density, {corner.replace('_', ' ')}", fontsize=9)
    fig.tight_layout()
    fig.savefig(output, dpi=100)


# pick the worst record at 125 C and 1.62 V

def worst_spectrum(run):
    folders = sorted((Path(run) / "spec" / "model_spectrum").glob("*_temp_125_vdd_1.62_sample_*"))
    found = [(figures(folder / "command.log").get("sndr_db"), folder.name) for folder in folders]
    found = [entry for entry in found if entry[0] is not None]
    if not found:
        raise SystemExit(f"no model_spectrum record at 125 C and 1.62 V under {run}")
    return min(found)[1]


def main():
    parser = argparse.ArgumentParser(description="datasheet plots from a sign-off run folder")
    parser.add_argument("run", help="for example build/signoff/sar_adc")
    parser.add_argument("--spectrum", help="run folder of the spectrum, by default the worst SNDR at 125 C and 1.62 V")
    parser.add_argument("--linearity", default="tt")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()
    out = Path(arguments.out)
    dc_error(arguments.run, out / "dc_error.png")
    spectrum_plot(arguments.run, arguments.spectrum or worst_spectrum(arguments.run), out / "spectrum.png")
    linearity_plot(arguments.run, arguments.linearity, out / "linearity.png")
    print(f"wrote three plots in {out}")


if __name__ == "__main__":
    main()
