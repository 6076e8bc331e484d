"""Coherent spectrum of converter codes"""

import argparse
import math
import sys

import numpy as np


def checked_codes(codes, bits):
    """The record as a float array, refusing anything that is not a list of codes."""
    try:
        record = np.asarray(codes)
    except (TypeError, ValueError) as error:
        raise ValueError(f"the record cannot be read as codes: {error}") from None
    if record.dtype.kind not in "iuf":
        raise ValueError(f"the record holds {record.dtype.name} values, not numbers")
    if record.ndim != 1:
        raise ValueError(f"the record has {record.ndim} dimensions, expected a 1-D list of codes")
    if record.size == 0:
        raise ValueError("the record is empty")
    record = record.astype(float)
    if np.any(np.isnan(record)):
        raise ValueError(f"the record holds {np.count_nonzero(np.isnan(record))} NaN values")
    if np.any(record != np.round(record)):
        raise ValueError("the record holds values that are not whole codes")
    top = 2**bits - 1
    outside = (record < 0) | (record > top)
    if np.any(outside):
        raise ValueError(f"{np.count_nonzero(outside)} codes lie outside 0 to {top}, the first is {record[outside][0]:g}")
    return record


def folded_bin(frequency_bin, length):
    """The first-Nyquist-zone bin that a bin of any order aliases to."""
    folded = frequency_bin % length
    return min(folded, length - folded)


def analyse(codes, cycles, bits=10, harmonics=7):
    """SNDR, SFDR, THD, ENOB and signal level of a coherent single-tone record."""
    record = checked_codes(codes, bits)
    length = record.size
    if length < 16 or length & (length - 1):
        raise ValueError(f"the record holds {length} samples, expected a power of two of at least 16")
    if int(cycles) != cycles or not 0 < cycles < length // 2:
        raise ValueError(f"cycles = {cycles} is not a whole number between 0 and {length // 2}")
    cycles = int(cycles)
    if math.gcd(cycles, length) != 1:
        raise ValueError(f"cycles = {cycles} and {length} samples share a factor, so the record repeats codes")
    if int(harmonics) != harmonics or harmonics < 2:
        raise ValueError(f"harmonics = {harmonics} must be a whole number of at least 2")

    # take the one-sided power of each bin in codes squared
    spectrum = np.fft.rfft(record - record.mean())
    power = 2 * np.abs(spectrum) ** 2 / length**2
    power[0] /= 2
    power[-1] /= 2

    largest = 1 + int(np.argmax(power[1:]))
    if largest != cycles:
        raise ValueError(f"the largest bin is {largest}, not the signal bin {cycles}")
    signal = power[cycles]

    # sum everything but DC and the signal
    others = power.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    noise_and_distortion = others.sum()

    # fold harmonics 2 and up into the first Nyquist zone
    harmonic_bins = {folded_bin(order * cycles, length) for order in range(2, int(harmonics) + 1)}
    harmonic_bins -= {0, cycles}
    distortion = sum(power[index] for index in harmonic_bins)

    full_scale = 2 ** (bits - 1)
    with np.errstate(divide="ignore"):
        sndr_db = float(10 * np.log10(signal / noise_and_distortion))
        sfdr_db = float(10 * np.log10(signal / others.max()))
        thd_db = float(10 * np.log10(distortion / signal))
    signal_dbfs = float(10 * np.log10(signal / (full_scale**2 / 2)))

    # refer ENOB to full scale: (SNDR - 1.76 dB - signal dBFS) / 6.02 dB
    enob = (sndr_db - 1.76 - signal_dbfs) / 6.02

    return {
        "sndr_db": sndr_db,
        "sfdr_db": sfdr_db,
        "thd_db": thd_db,
        "enob": enob,
        "signal_dbfs": signal_dbfs,
        "signal_bin": cycles,
    }


def read_codes(path):
    """Codes from a text file, whitespace or one a line."""
    try:
        return np.loadtxt(path, ndmin=1).ravel()
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="text file of output codes")
    parser.add_argument("--cycles", type=int, required=True, help="periods of the tone in the record")
    parser.add_argument("--bits", type=int, default=10)
    parser.add_argument("--harmonics", type=int, default=7)
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.codes}", file=sys.stderr)
    try:
        codes = read_codes(arguments.codes)
        print(f"analysing {codes.size} codes, tone in bin {arguments.cycles}", file=sys.stderr)
        result = analyse(codes, arguments.cycles, arguments.bits, arguments.harmonics)
    except ValueError as error:
        print(f"error: {error}")
        return 1

    print(f"sndr_db = {result['sndr_db']:.3f}")
    print(f"sfdr_db = {result['sfdr_db']:.3f}")
    print(f"thd_db = {result['thd_db']:.3f}")
    print(f"enob = {result['enob']:.3f}")
    print(f"signal_dbfs = {result['signal_dbfs']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
