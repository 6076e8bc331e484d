"""Code-density DNL and INL from a ramp"""

import argparse
import sys

import numpy as np

from sar_measure.spectrum import checked_codes, read_codes

LEAST_MEAN_HITS = 4


def code_density(codes, bits=10):
    """DNL, INL and missing codes of a ramp record that overdrives both end codes.

    DNL and INL cover codes 1 to 2**bits - 2. INL of code k is the error of its
    lower transition against the end-point line through the first and last
    transitions, in LSB, so it is zero for code 1.
    """
    record = checked_codes(codes, bits)
    hits = np.bincount(record.astype(np.int64), minlength=2**bits)
    inner = hits[1:-1]
    mean_hits = inner.mean()
    if mean_hits < LEAST_MEAN_HITS:
        raise ValueError(f"the record holds {mean_hits:.2f} hits a code on average, at least {LEAST_MEAN_HITS} are needed")
    if hits[0] == 0 or hits[-1] == 0:
        raise ValueError("the ramp does not reach both end codes, so the inner code widths are unknown")

    dnl = inner / mean_hits - 1

    # place the transitions from code 1 upwards and remove the end-point line
    transitions = np.concatenate([[0.0], np.cumsum(inner / mean_hits)])
    line = np.linspace(transitions[0], transitions[-1], transitions.size)
    inl = (transitions - line)[:-1]

    return {
        "dnl": dnl,
        "inl": inl,
        "dnl_lsb": float(np.max(np.abs(dnl))),
        "inl_lsb": float(np.max(np.abs(inl))),
        "missing_codes": int(np.count_nonzero(inner == 0)),
        "hits": hits,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", help="text file of output codes of a ramp")
    parser.add_argument("--bits", type=int, default=10)
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.codes}", file=sys.stderr)
    try:
        codes = read_codes(arguments.codes)
        print(f"counting {codes.size} codes", file=sys.stderr)
        result = code_density(codes, arguments.bits)
    except ValueError as error:
        print(f"error: {error}")
        return 1

    print(f"dnl_lsb = {result['dnl_lsb']:.3f}")
    print(f"inl_lsb = {result['inl_lsb']:.3f}")
    print(f"missing_codes = {result['missing_codes']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
