"""Settling, lag and harmonic fit tests"""

from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from sar_measure import settling

CASES = Path(__file__).parent / "cases"
START = 2e-9
STOP = START + 25e-9
FREQUENCY = 0.996e6
OMEGA = 2 * np.pi * FREQUENCY


def spice_time(first_step, largest_step, seed, stop=STOP):
    """Uneven time points as a transient writes them: short steps after the edge, growing."""
    rng = np.random.default_rng(seed)
    points = [0.0, START - 1e-9, START]
    step = first_step
    while points[-1] < stop:
        points.append(points[-1] + step * (1 + 0.3 * rng.random()))
        step = min(step * 1.3, largest_step)
    return np.array(points)


def step_record(initial, final, tau, noise, seed, first_step=1e-12, largest_step=0.2e-9):
    time = spice_time(first_step, largest_step, seed)
    value = np.where(time < START, initial, final + (initial - final) * np.exp(-(time - START) / tau))
    value += np.random.default_rng(seed + 100).normal(0, noise, time.size)
    return time, value


@pytest.mark.parametrize(
    "initial, final, tau, noise",
    [
        (0.3, 0.9, 1.5e-9, 10e-6),
        (0.9, 0.3, 1.5e-9, 10e-6),
        (0.6, 0.601, 20e-12, 1e-6),
        (0.601, 0.6, 20e-12, 1e-6),
        (0.9, 0.3, 20e-9, 10e-6),
        (0.6, 0.601, 20e-9, 1e-6),
    ],
)
def test_known_step(initial, final, tau, noise):
    print(f"checking a step from {initial} V to {final} V with tau {tau * 1e9:g} ns")
    time, value = step_record(initial, final, tau, noise, seed=7)
    result = settling.fit_settling(time, value, START, STOP)
    assert result["tau"] == pytest.approx(tau, rel=0.01)
    assert result["final"] == pytest.approx(final, abs=3 * noise)
    assert result["initial"] == pytest.approx(initial, abs=10 * noise)
    assert result["rms_residual"] == pytest.approx(noise, rel=0.3)


def test_settled_step_returns_a_bound():
    print("checking a 20 ps step seen at 0.5 ns spacing, settled before the second point")
    time, value = step_record(0.6, 0.601, 20e-12, 1e-6, seed=8, first_step=0.5e-9, largest_step=0.5e-9)
    result = settling.fit_settling(time, value, START, STOP)
    assert 20e-12 <= result["tau"] <= 0.5e-9
    assert result["final"] == pytest.approx(0.601, abs=3e-6)

    print("checking that a 0.3 ns step at the same spacing is still resolved")
    time, value = step_record(0.6, 0.601, 0.3e-9, 1e-6, seed=8, first_step=0.5e-9, largest_step=0.5e-9)
    assert settling.fit_settling(time, value, START, STOP)["tau"] == pytest.approx(0.3e-9, rel=0.05)


def test_slow_drift_takes_the_longest_tau():
    print("checking a 1 us tail in a 25 ns window, bounded to 50 ns, falling and rising")
    for initial, final in ((0.9, 0.88), (0.88, 0.9)):
        time, value = step_record(initial, final, 1e-6, 1e-6, seed=9)
        result = settling.fit_settling(time, value, START, STOP, longest=50e-9)
        assert result["tau"] == pytest.approx(50e-9)
        moved = (final - initial) * (1 - np.exp(-(STOP - START) / 1e-6))
        fitted = (result["final"] - result["initial"]) * (1 - np.exp(-(STOP - START) / 50e-9))
        assert fitted == pytest.approx(moved, rel=0.05)

    print("checking that a bound below the shortest tau fails")
    with pytest.raises(ValueError):
        settling.fit_settling(time, value, START, STOP, longest=1e-15)


def test_flat_window_returns_a_bound():
    print("checking a window with no step above the noise")
    time, value = step_record(0.6, 0.6, 1e-9, 1e-6, seed=9)
    result = settling.fit_settling(time, value, START, STOP)
    assert result["tau"] <= 1e-12
    assert result["final"] == pytest.approx(0.6, abs=1e-6)
    assert result["initial"] == result["final"]


@pytest.mark.parametrize(
    "time, value, reason",
    [
        ([], [], "at least"),
        ("text", "text", "not numbers"),
        (np.linspace(START, STOP, 4), np.ones(4), "at least 5"),
        (np.linspace(START, STOP, 50), np.ones(49), "length"),
        (np.linspace(START, STOP, 50), np.r_[np.ones(49), np.nan], "NaN"),
        (np.linspace(STOP, START, 50), np.ones(50), "not sorted"),
    ],
)
def test_bad_step_records_fail(time, value, reason):
    print(f"checking that a bad step record fails ({reason})")
    with pytest.raises(ValueError, match=reason):
        settling.fit_settling(time, value, START, STOP)


def lag_record(tau0, tau1, tau2, seed, periods=3):
    """Input sine and an output that lags it by the given input-dependent tau."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(0.2e-9 + 0.6e-9 * rng.random(int(periods / FREQUENCY / 0.5e-9)))
    vin = 0.6 + 0.3 * np.sin(OMEGA * time + 0.2)
    slope = 0.3 * OMEGA * np.cos(OMEGA * time + 0.2)
    x = vin - 0.6
    return time, vin, vin - (tau0 + tau1 * x + tau2 * x**2) * slope


@pytest.mark.parametrize("tau1, tau2", [(0.4e-9, 0.8e-9), (-0.4e-9, -0.8e-9), (0.4e-9, -0.8e-9)])
def test_known_lag(tau1, tau2):
    print(f"checking a lag of tau0 1.5 ns, tau1 {tau1 * 1e9:g} ns/V, tau2 {tau2 * 1e9:g} ns/V2")
    result = settling.fit_lag(*lag_record(1.5e-9, tau1, tau2, seed=11), 0.6)
    assert result["tau0"] == pytest.approx(1.5e-9, rel=1e-3)
    assert result["tau1"] == pytest.approx(tau1, rel=1e-3)
    assert result["tau2"] == pytest.approx(tau2, rel=1e-3)
    assert result["rms_residual"] < 1e-6


def test_lag_of_a_tracking_switch():
    print("checking the lag of a switch integrated in time, tau 1.5 ns + 0.4 ns/V x + 0.8 ns/V2 x2")
    rng = np.random.default_rng(12)
    time = np.cumsum(0.1e-9 + 0.4e-9 * rng.random(12000))
    time -= time[0]

    def vin(moment):
        return 0.6 + 0.3 * np.sin(OMEGA * moment)

    def tau(x):
        return 1.5e-9 + 0.4e-9 * x + 0.8e-9 * x**2

    solution = solve_ivp(
        lambda moment, vout: (vin(moment) - vout) / tau(vin(moment) - 0.6),
        (0, time[-1]),
        [0.6],
        t_eval=time,
        rtol=1e-10,
        atol=1e-13,
        method="DOP853",
    )
    tracking = time > 50e-9
    result = settling.fit_lag(time[tracking], vin(time[tracking]), solution.y[0][tracking], 0.6)
    assert result["tau0"] == pytest.approx(1.5e-9, rel=0.005)
    assert result["tau1"] == pytest.approx(0.4e-9, rel=0.02)
    assert result["tau2"] == pytest.approx(0.8e-9, rel=0.02)


def test_bad_lag_records_fail():
    print("checking that bad lag records fail")
    time, vin, vout = lag_record(1.5e-9, 0, 0, seed=13)
    with pytest.raises(ValueError, match="length"):
        settling.fit_lag(time, vin, vout[:-1], 0.6)
    with pytest.raises(ValueError, match="NaN"):
        settling.fit_lag(time, vin, np.r_[vout[:-1], np.nan], 0.6)
    with pytest.raises(ValueError, match="not sorted"):
        settling.fit_lag(time[::-1], vin, vout, 0.6)
    with pytest.raises(ValueError, match="at least"):
        settling.fit_lag([], [], [], 0.6)
    with pytest.raises(ValueError, match="does not move"):
        settling.fit_lag(time, np.full_like(vin, 0.6), vout, 0.6)


def distorted_sine(hd2_db, hd3_db, seed, periods=3.4):
    rng = np.random.default_rng(seed)
    time = np.cumsum(0.2e-9 + 0.6e-9 * rng.random(int(periods / FREQUENCY / 0.5e-9)))
    phase = OMEGA * time
    value = 0.6 + 0.3 * np.sin(phase + 0.4)
    value += 0.3 * 10 ** (hd2_db / 20) * np.sin(2 * phase + 1.0)
    value += 0.3 * 10 ** (hd3_db / 20) * np.cos(3 * phase + 2.0)
    value += 0.3e-3 * np.sin(4 * phase) + 0.3e-3 * np.sin(7 * phase)
    return time, value


def test_known_harmonics_in_both_orders():
    print("checking HD2 at -60 dB and HD3 at -70 dB, then the other way round")
    for hd2_db, hd3_db in ((-60, -70), (-70, -60)):
        time, value = distorted_sine(hd2_db, hd3_db, seed=14)
        result = settling.harmonics(time, value, FREQUENCY)
        assert result["amplitude"] == pytest.approx(0.3, rel=1e-4)
        assert result["hd2_db"] == pytest.approx(hd2_db, abs=0.05)
        assert result["hd3_db"] == pytest.approx(hd3_db, abs=0.05)


def test_bad_harmonic_records_fail():
    print("checking that bad harmonic records fail")
    time, value = distorted_sine(-60, -70, seed=15)
    with pytest.raises(ValueError, match="no whole period"):
        settling.harmonics(time[: time.size // 4], value[: time.size // 4], FREQUENCY)
    with pytest.raises(ValueError, match="NaN"):
        settling.harmonics(time, np.r_[value[:-1], np.nan], FREQUENCY)
    with pytest.raises(ValueError, match="not numbers"):
        settling.harmonics("text", "text", FREQUENCY)
    with pytest.raises(ValueError, match="positive"):
        settling.harmonics(time, value, 0)


def test_command(tmp_path, capsys):
    print("checking the printed figures of a wrdata step")
    time, value = step_record(0.3, 0.9, 1.5e-9, 10e-6, seed=16)
    path = tmp_path / "step.txt"
    np.savetxt(path, np.column_stack([time, value]))
    assert settling.main([str(path), "--start", str(START), "--stop", str(STOP)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["tau_ns"]) == pytest.approx(1.5, rel=0.01)
    assert float(printed["final_v"]) == pytest.approx(0.9, abs=1e-4)


def test_command_garbled_and_missing(tmp_path, capsys):
    print("checking a garbled wrdata step, and a missing one")
    assert settling.main([str(CASES / "garbled_step.txt"), "--start", "0", "--stop", "1e-9"]) == 1
    assert "error:" in capsys.readouterr().out
    assert settling.main([str(tmp_path / "absent.txt"), "--start", "0", "--stop", "1e-9"]) == 1
    assert "error:" in capsys.readouterr().out
