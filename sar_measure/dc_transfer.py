"""DC transfer from converter codes"""

import argparse
import os
import sys

import numpy as np

from sar_measure.waveform import MeasurementError, read_wrdata, rising_edges, value_at

BITS = 10
DATA = [f"data{bit}" for bit in range(BITS - 1, -1, -1)]
SIGNALS = ["vin_p", "vin_n", "valid", *DATA]


def codes(time, signals, vdd, read_after=10e-9):
    """The code loaded at each rising edge of valid."""
    found = []
    for edge in rising_edges(time, signals["valid"], vdd / 2):
        bits = [value_at(time, signals[name], edge + read_after) > vdd / 2 for name in DATA]
        found.append((edge, int("".join("1" if bit else "0" for bit in bits), 2)))
    return found


def dc_errors(codes_and_inputs, vref):
    """Error of each input in LSB: its code step from the zero input less the ideal step.

    The first entry is the warm-up conversion and the second the zero input.
    """
    if len(codes_and_inputs) < 3:
        raise MeasurementError("a warm-up, a zero input and at least one more input are needed")
    lsb = 2 * vref / 2**BITS
    zero_code, zero_input = codes_and_inputs[1]
    if abs(zero_input) > lsb / 4:
        raise MeasurementError(f"the second conversion's input is {zero_input * 1e3:.3f} mV, not zero")
    return [(code - zero_code) - (volts - zero_input) / lsb for code, volts in codes_and_inputs[2:]]


def worst(values):
    return max(abs(value) for value in values)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="file written by the convert_dc deck")
    parser.add_argument("--conversions", type=int, default=10)
    parser.add_argument("--input-lead", type=float, default=340e-9, help="seconds from the sampling instant to valid")
    arguments = parser.parse_args(argv)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))

    print(f"reading {arguments.wrdata}", file=sys.stderr)
    try:
        time, signals = read_wrdata(arguments.wrdata, SIGNALS)
        found = codes(time, signals, vdd)
        if len(found) != arguments.conversions:
            raise MeasurementError(f"found {len(found)} conversions, expected {arguments.conversions}")
        pairs = []
        for edge, code in found:
            moment = edge - arguments.input_lead
            pairs.append((code, value_at(time, signals["vin_p"], moment) - value_at(time, signals["vin_n"], moment)))
        errors = dc_errors(pairs, vref)
    except MeasurementError as error:
        print(f"error: {error}")
        return 1

    print(f"warmup_code = {pairs[0][0]}")
    print(f"zero_code = {pairs[1][0]}")
    for index, ((code, volts), error) in enumerate(zip(pairs[2:], errors), start=1):
        print(f"input{index}_mv = {volts * 1e3:.3f}")
        print(f"code{index} = {code}")
        print(f"error{index}_lsb = {error:.3f}")
    print(f"dc_error_lsb = {worst(errors):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
