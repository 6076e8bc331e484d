"""Converter offset from a zero-input code"""

import argparse
import os
import sys

from sar_measure.dc_transfer import BITS, SIGNALS, codes
from sar_measure.waveform import MeasurementError, read_wrdata


def offset_volts(code, vref):
    """Input offset implied by the code of a zero input, taken at the code's centre."""
    lsb = 2 * vref / 2**BITS
    return (code + 0.5 - 2 ** (BITS - 1)) * lsb


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="file written by the offset deck")
    arguments = parser.parse_args(argv)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))

    print(f"reading {arguments.wrdata}", file=sys.stderr)
    try:
        time, signals = read_wrdata(arguments.wrdata, SIGNALS)
        found = codes(time, signals, vdd)
        if len(found) != 3:
            raise MeasurementError(f"found {len(found)} conversions, expected a warm-up, one before "
                                   "the calibration and one after")
    except MeasurementError as error:
        print(f"error: {error}")
        return 1

    print(f"warmup_code = {found[0][1]}")
    print(f"zero_code = {found[1][1]}")
    print(f"offset_mv = {offset_volts(found[1][1], vref) * 1e3:.3f}")
    print(f"calibrated_code = {found[2][1]}")
    print(f"calibrated_code_error_lsb = {abs(found[2][1] - 2 ** (BITS - 1))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
