"""Waveform file reading"""

import numpy as np


class MeasurementError(Exception):
    """A waveform or result that cannot be measured."""


def read_wrdata(path, names):
    """Signals of an ngspice wrdata file, one time column shared by all."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path} has {table.shape[1]} columns, expected {2 * len(names)} for {', '.join(names)}")
    time = table[:, 0]
    if np.any(np.diff(time) < 0) or not np.allclose(table[:, 0::2], time[:, None]):
        raise MeasurementError(f"{path} has no common rising time column")
    return time, {name: table[:, 1 + 2 * index] for index, name in enumerate(names)}


def rising_edges(time, signal, threshold):
    """Times where the signal crosses the threshold upwards, interpolated."""
    above = signal > threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[starts]) / (signal[starts + 1] - signal[starts])
    return time[starts] + fraction * (time[starts + 1] - time[starts])


def value_at(time, signal, moment):
    if not time[0] <= moment <= time[-1]:
        raise MeasurementError(f"{moment:g} s lies outside the record")
    return float(np.interp(moment, time, signal))
