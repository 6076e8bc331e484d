"""Settling, tracking lag and harmonic fits of transient waveforms"""

import argparse
import sys

import numpy as np
from scipy.optimize import brentq, minimize_scalar

from sar_measure.waveform import MeasurementError, read_wrdata

GRID_PER_DECADE = 40
LONGEST_TAU_WINDOWS = 100


def checked_waveform(time, *signals, least=5):
    """Time and signals as float arrays of one length, time never falling."""
    arrays = []
    for name, data in zip(["time", *[f"signal {index + 1}" for index in range(len(signals))]], [time, *signals]):
        try:
            array = np.asarray(data)
        except (TypeError, ValueError) as error:
            raise ValueError(f"{name} cannot be read as numbers: {error}") from None
        if array.dtype.kind not in "iuf":
            raise ValueError(f"{name} holds {array.dtype.name} values, not numbers")
        if array.ndim != 1:
            raise ValueError(f"{name} has {array.ndim} dimensions, expected 1")
        array = array.astype(float)
        if np.any(~np.isfinite(array)):
            raise ValueError(f"{name} holds {np.count_nonzero(~np.isfinite(array))} NaN or infinite values")
        arrays.append(array)
    lengths = {array.size for array in arrays}
    if len(lengths) != 1:
        raise ValueError(f"time and signals differ in length: {', '.join(str(array.size) for array in arrays)}")
    if arrays[0].size < least:
        raise ValueError(f"the record holds {arrays[0].size} points, at least {least} are needed")
    falling = np.nonzero(np.diff(arrays[0]) < 0)[0]
    if falling.size:
        raise ValueError(f"time is not sorted, it falls after {arrays[0][falling[0]]:g} s")
    return arrays


def exponential_fit(elapsed, value, tau):
    """Final value, step and squared residual of the best exponential with this tau."""
    decay = np.exp(-elapsed / tau)
    spread = decay - decay.mean()
    spread_power = np.dot(spread, spread)
    if spread_power <= 0:
        step = 0.0
    else:
        step = np.dot(spread, value - value.mean()) / spread_power
    final = value.mean() - step * decay.mean()
    residual = value - final - step * decay
    return final, step, float(np.dot(residual, residual))


def fit_settling(time, value, start, stop, longest=None):
    """Fit value(t) = final + (initial - final) exp(-(t - start) / tau) over start <= t <= stop.

    tau is searched from a tenth of the shortest sample spacing in the window to
    longest, 100 windows unless given. A drift slower than longest is fitted
    with tau = longest. A step that settled within the noise before the second sample
    cannot be resolved, and tau is then the upper bound that the data set: the
    largest tau whose squared residual stays within a factor 1 + 4 / (n - 3) of
    the best fit's (about two sigma). A window with no step above the noise
    returns the shortest tau of the search, with initial and final both the
    window's mean.
    """
    time, value = checked_waveform(time, value, least=2)
    if not stop > start:
        raise ValueError(f"the window from {start:g} s to {stop:g} s is empty")
    inside = (time >= start) & (time <= stop)
    count = int(np.count_nonzero(inside))
    if count < 5:
        raise ValueError(f"{count} points lie from {start:g} s to {stop:g} s, at least 5 are needed")
    elapsed = time[inside] - start
    window = value[inside]

    spacing = np.diff(elapsed)
    spacing = spacing[spacing > 0]
    if spacing.size < 4:
        raise ValueError(f"the window holds only {spacing.size + 1} distinct times")
    shortest = spacing.min() / 10
    if longest is None:
        longest = LONGEST_TAU_WINDOWS * (stop - start)
    if not longest > shortest:
        raise ValueError(f"the longest tau {longest:g} s lies below the shortest {shortest:g} s")

    # search a coarse grid in log tau
    decades = np.log10(longest / shortest)
    grid = np.logspace(np.log10(shortest), np.log10(longest), int(np.ceil(decades * GRID_PER_DECADE)) + 1)
    squares = np.array([exponential_fit(elapsed, window, tau)[2] for tau in grid])
    best = int(np.argmin(squares))

    # refine between the neighbours of the best grid point
    low, high = np.log10(grid[max(best - 1, 0)]), np.log10(grid[min(best + 1, grid.size - 1)])
    refined = minimize_scalar(
        lambda exponent: exponential_fit(elapsed, window, 10**exponent)[2],
        bounds=(low, high),
        method="bounded",
        options={"xatol": 1e-7},
    )
    tau = 10**refined.x if refined.fun <= squares[best] else grid[best]
    least_squares = min(refined.fun, squares[best])

    # set the residual that the noise cannot tell apart from the best
    floor = count * (1e-9 * np.ptp(window)) ** 2
    threshold = least_squares * (1 + 4 / max(count - 3, 1)) + floor
    flat = float(np.dot(window - window.mean(), window - window.mean()))
    if flat <= threshold:
        return {
            "tau": float(shortest),
            "final": float(window.mean()),
            "initial": float(window.mean()),
            "rms_residual": float(np.sqrt(flat / count)),
        }

    within = squares <= threshold
    if within[0] and within.all():
        tau = longest
    elif within[0]:
        # take the bound on tau where the residual leaves the noise, not an estimate
        above = int(np.argmin(within))
        exponent = brentq(
            lambda exponent: exponential_fit(elapsed, window, 10**exponent)[2] - threshold,
            np.log10(grid[above - 1]),
            np.log10(grid[above]),
            xtol=1e-9,
        )
        tau = 10**exponent

    final, step, squared = exponential_fit(elapsed, window, tau)
    return {
        "tau": float(tau),
        "final": float(final),
        "initial": float(final + step),
        "rms_residual": float(np.sqrt(squared / count)),
    }


def fit_lag(time, vin, vout, centre):
    """Fit vin - vout = (tau0 + tau1 x + tau2 x**2) dvin/dt with x = vin - centre.

    dvin/dt is taken by numpy.gradient on the record's own time base, which is
    second order on an uneven grid. The record is not resampled, because linear
    interpolation onto an even grid gave equal or larger errors in tau0, tau1
    and tau2 on uneven test records with 0.5 ns and 2 ns mean steps.
    """
    time, vin, vout = checked_waveform(time, vin, vout, least=5)
    if np.any(np.diff(time) <= 0):
        raise ValueError("time repeats a value, so dvin/dt is undefined there")
    slope = np.gradient(vin, time, edge_order=2)
    x = vin - centre
    basis = np.column_stack([slope, x * slope, x**2 * slope])
    lag = vin - vout
    coefficients, _, rank, _ = np.linalg.lstsq(basis, lag, rcond=None)
    if rank < 3:
        raise ValueError("the input does not move enough to separate tau0, tau1 and tau2")
    residual = lag - basis @ coefficients
    tau0, tau1, tau2 = (float(value) for value in coefficients)
    return {"tau0": tau0, "tau1": tau1, "tau2": tau2, "rms_residual": float(np.sqrt(np.mean(residual**2)))}


def harmonics(time, value, frequency):
    """Fundamental amplitude, HD2 and HD3 of a waveform, from whole periods.

    Each sample is weighted by its share of the time axis (trapezoid rule), so
    that dense ngspice steps near the edges do not outweigh the rest.
    """
    time, value = checked_waveform(time, value, least=7)
    if not frequency > 0:
        raise ValueError(f"frequency = {frequency} must be positive")
    periods = int(np.floor((time[-1] - time[0]) * frequency * (1 + 1e-9)))
    if periods < 1:
        raise ValueError(f"the record of {time[-1] - time[0]:g} s holds no whole period of {frequency:g} Hz")
    inside = time <= time[0] + periods / frequency * (1 + 1e-9)
    moment = time[inside]
    signal = value[inside]
    if moment.size < 14:
        raise ValueError(f"{moment.size} points in {periods} periods, at least 14 are needed")

    # weight each sample by the trapezoid rule
    spacing = np.diff(moment)
    weight = np.zeros_like(moment)
    weight[:-1] += spacing / 2
    weight[1:] += spacing / 2

    phase = 2 * np.pi * frequency * (moment - moment[0])
    columns = [np.ones_like(moment)]
    for order in (1, 2, 3):
        columns += [np.sin(order * phase), np.cos(order * phase)]
    basis = np.column_stack(columns)
    root = np.sqrt(weight)
    coefficients, _, rank, _ = np.linalg.lstsq(basis * root[:, None], signal * root, rcond=None)
    if rank < 7:
        raise ValueError("the record is too sparse to separate three harmonics")

    amplitudes = [np.hypot(coefficients[2 * order - 1], coefficients[2 * order]) for order in (1, 2, 3)]
    if amplitudes[0] == 0:
        raise ValueError("the record holds no fundamental")
    with np.errstate(divide="ignore"):
        hd2_db, hd3_db = (float(20 * np.log10(amplitude / amplitudes[0])) for amplitude in amplitudes[1:])
    return {"amplitude": float(amplitudes[0]), "hd2_db": hd2_db, "hd3_db": hd3_db}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wrdata", help="ngspice wrdata file of one signal")
    parser.add_argument("--start", type=float, required=True, help="step time in seconds")
    parser.add_argument("--stop", type=float, required=True, help="end of the fit in seconds")
    arguments = parser.parse_args(argv)

    print(f"reading {arguments.wrdata}", file=sys.stderr)
    try:
        time, signals = read_wrdata(arguments.wrdata, ["value"])
        print(f"fitting from {arguments.start:g} s to {arguments.stop:g} s", file=sys.stderr)
        result = fit_settling(time, signals["value"], arguments.start, arguments.stop)
    except (MeasurementError, ValueError) as error:
        print(f"error: {error}")
        return 1

    print(f"tau_ns = {result['tau'] * 1e9:.4f}")
    print(f"final_v = {result['final']:.6f}")
    print(f"initial_v = {result['initial']:.6f}")
    print(f"rms_residual_mv = {result['rms_residual'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
