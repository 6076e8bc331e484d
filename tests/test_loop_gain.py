"""Loop gain measurement tests"""

import numpy as np
import pytest

from sar_measure import loop_gain

POLE = 2 * np.pi * 30e6


def injections(frequency, gain, return_impedance=1e4, forward_impedance=1e4):
    """What the two injections see around a loop with the given true gain.

    The return side is a source of -A v(forward) behind return_impedance, and
    the forward side loads the break with forward_impedance.
    """
    zx, zy = forward_impedance, return_impedance
    amplifier = gain * (zx + zy) / zx
    forward = 1 / (1 + amplifier + zy / zx)
    voltage_ratio = (forward - 1) / forward
    node = 1 / (1 / zx + (1 + amplifier) / zy)
    injected = node * (1 + amplifier) / zy
    return voltage_ratio, injected


def integrator_loop(frequency, margin_deg):
    """An integrator and one pole, crossing unity at POLE with the given margin."""
    s = 2j * np.pi * frequency
    pole = POLE / np.tan(np.radians(90 - margin_deg))
    gain_at = abs(1 / (1j * POLE * (1 + 1j * POLE / pole)))
    return 1 / (s * (1 + s / pole) * gain_at)


def write(path, frequency, voltage_ratio, injected):
    rows = np.column_stack([frequency, voltage_ratio.real, voltage_ratio.imag, injected.real, injected.imag])
    header = " ".join(loop_gain.COLUMNS)
    np.savetxt(path, rows, header=header, comments="")


FREQUENCY = np.logspace(3, 10, 281)


def test_known_margin():
    print("checking a 45 deg loop and a 70 deg loop")
    for margin in (45, 70):
        voltage_ratio, injected = injections(FREQUENCY, integrator_loop(FREQUENCY, margin))
        crossings = loop_gain.margins(FREQUENCY, loop_gain.loop_gain(voltage_ratio, injected))
        assert len(crossings) == 1
        crossing, found = crossings[0]
        assert found == pytest.approx(margin, abs=0.5)
        assert crossing == pytest.approx(POLE / (2 * np.pi), rel=0.02)


def test_unequal_sides():
    print("checking a break between unequal impedances")
    gain = integrator_loop(FREQUENCY, 60)
    voltage_ratio, injected = injections(FREQUENCY, gain, return_impedance=1e6, forward_impedance=3e3)
    crossing, found = loop_gain.margins(FREQUENCY, loop_gain.loop_gain(voltage_ratio, injected))[0]
    assert found == pytest.approx(60, abs=0.5)


def test_swapped_current_sign():
    print("checking that a reversed current injection is not taken for the loop")
    voltage_ratio, injected = injections(FREQUENCY, integrator_loop(FREQUENCY, 60))
    crossings = loop_gain.margins(FREQUENCY, loop_gain.loop_gain(voltage_ratio, -injected))
    assert not any(abs(margin - 60) < 5 for _, margin in crossings)


def test_worst_mode_either_order(tmp_path, capsys):
    print("checking that the worse mode is printed in either order")
    paths = {}
    for margin in (50, 72):
        voltage_ratio, injected = injections(FREQUENCY, integrator_loop(FREQUENCY, margin))
        paths[margin] = tmp_path / f"loop_{margin}.txt"
        write(paths[margin], FREQUENCY, voltage_ratio, injected)
    for order in ((50, 72), (72, 50)):
        assert loop_gain.main([f"m{margin}={paths[margin]}" for margin in order]) == 0
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
        assert float(printed["phase_margin_deg"]) == pytest.approx(50, abs=0.5)
        assert float(printed["phase_margin_m72_deg"]) == pytest.approx(72, abs=0.5)
        assert printed["unity_crossings"] == "1"


def test_missing_file(tmp_path, capsys):
    print("checking a missing record")
    assert loop_gain.main([f"track={tmp_path / 'absent.txt'}"]) == 1
    assert "error:" in capsys.readouterr().out


def test_garbled_file(tmp_path, capsys):
    print("checking a record with a broken row")
    voltage_ratio, injected = injections(FREQUENCY, integrator_loop(FREQUENCY, 60))
    path = tmp_path / "loop.txt"
    write(path, FREQUENCY, voltage_ratio, injected)
    lines = path.read_text().splitlines()
    lines[40] = lines[40][:20]
    path.write_text("\n".join(lines) + "\n")
    assert loop_gain.main([f"track={path}"]) == 1
    assert "error:" in capsys.readouterr().out


def test_wrong_header(tmp_path, capsys):
    print("checking a record with other columns")
    path = tmp_path / "loop.txt"
    path.write_text("frequency gain gain\n1 2 3\n2 3 4\n3 4 5\n")
    assert loop_gain.main([f"track={path}"]) == 1
    assert "error:" in capsys.readouterr().out
