"""Converter codes against their inputs"""

import argparse
import os
import sys

from sar_measure.dc_transfer import BITS, SIGNALS, codes, worst
from sar_measure.waveform import MeasurementError, read_wrdata, value_at


def code_errors(codes_and_inputs, vref):
    """Error of each code in LSB against an ideal converter with no offset."""
    lsb = 2 * vref / 2**BITS
    return [code + 0.5 - 2 ** (BITS - 1) - volts / lsb for code, volts in codes_and_inputs]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata")
    parser.add_argument("--conversions", type=int, required=True)
    parser.add_argument("--check", type=int, nargs="+", required=True, help="1-based conversions to check")
    parser.add_argument("--limit", type=float, required=True, help="largest error in LSB")
    parser.add_argument("--input-lead", type=float, default=340e-9)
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
        for number in arguments.check:
            edge, code = found[number - 1]
            moment = edge - arguments.input_lead
            pairs.append((code, value_at(time, signals["vin_p"], moment) - value_at(time, signals["vin_n"], moment)))
        errors = code_errors(pairs, vref)
        for number, (code, volts), error in zip(arguments.check, pairs, errors):
            print(f"code{number} = {code}")
            print(f"code{number}_error_lsb = {error:.2f}")
        if worst(errors) > arguments.limit:
            raise MeasurementError(f"a code is {worst(errors):.1f} LSB from its input, over {arguments.limit} LSB")
    except MeasurementError as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
