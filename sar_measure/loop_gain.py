"""Loop gain from a double injection"""

import argparse
import sys

import numpy as np

from sar_measure.waveform import MeasurementError

COLUMNS = ["frequency", "voltage_ratio", "voltage_ratio", "injected", "injected"]


def read_injection(path):
    """Frequency, voltage ratio and injected-current share from one wrdata file."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
        table = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if header != COLUMNS:
        raise MeasurementError(f"{path} has columns {' '.join(header)}, expected {' '.join(COLUMNS)}")
    if table.shape[0] < 3 or table.shape[1] != len(COLUMNS):
        raise MeasurementError(f"{path} holds {table.shape[0]} rows of {table.shape[1]} columns")
    frequency = table[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path} has no rising frequency column")
    voltage_ratio = table[:, 1] + 1j * table[:, 2]
    injected = table[:, 3] + 1j * table[:, 4]
    return frequency, voltage_ratio, injected


def loop_gain(voltage_ratio, injected):
    """Middlebrook's double injection.

    voltage_ratio: v(return side) / v(forward side) with a series source
    injected: share of an injected current that flows into the return side
    """
    tv = -voltage_ratio
    ti = injected / (1 - injected)
    return (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """Unity-gain crossings, each with its frequency and phase margin."""
    magnitude = np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    phase_deg = np.degrees(phase)
    log_f = np.log10(frequency)

    crossings = []
    for index in np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]:
        fraction = magnitude[index] / (magnitude[index] - magnitude[index + 1])
        crossing = 10 ** (log_f[index] + fraction * (log_f[index + 1] - log_f[index]))
        at_crossing = phase_deg[index] + fraction * (phase_deg[index + 1] - phase_deg[index])
        crossings.append((crossing, 180 + at_crossing))
    return crossings


def worst_mode(results):
    """The mode with the smallest phase margin, as (name, crossing, margin, count)."""
    return min(results, key=lambda result: result[2])


def measure(path):
    frequency, voltage_ratio, injected = read_injection(path)
    crossings = margins(frequency, loop_gain(voltage_ratio, injected))
    if not crossings:
        raise MeasurementError(f"{path}: the loop gain never crosses unity")
    crossing, margin = min(crossings, key=lambda found: found[1])
    return crossing, margin, len(crossings)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("modes", nargs="+", help="NAME=FILE written by the loop deck")
    arguments = parser.parse_args(argv)

    results = []
    try:
        for mode in arguments.modes:
            name, _, path = mode.partition("=")
            if not path:
                raise MeasurementError(f"{mode} is not NAME=FILE")
            crossing, margin, count = measure(path)
            results.append((name, crossing, margin, count))
    except MeasurementError as error:
        print(f"error: {error}")
        return 1

    for name, crossing, margin, count in results:
        print(f"phase_margin_{name}_deg = {margin:.3f}")
        print(f"unity_gain_{name}_mhz = {crossing / 1e6:.4f}")
    name, crossing, margin, count = worst_mode(results)
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"unity_gain_mhz = {crossing / 1e6:.4f}")
    print(f"unity_crossings = {max(result[3] for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
