"""Spectrum measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from sar_measure import spectrum

CASES = Path(__file__).parent / "cases"
LENGTH = 4096
CYCLES = 2039
SAMPLE = np.arange(LENGTH)


def tone(frequency_bin, amplitude, phase=0.0):
    return amplitude * np.sin(2 * np.pi * frequency_bin * SAMPLE / LENGTH + phase)


def quantise(volts_in_lsb):
    """Ideal 10-bit quantiser, input in LSB from the bottom of the range."""
    return np.clip(np.floor(volts_in_lsb), 0, 1023).astype(int)


def ideal_sndr(amplitude):
    return 10 * np.log10(amplitude**2 / 2 * 12)


def test_ideal_quantiser_full_scale():
    print("checking SNDR and ENOB of an ideal 10-bit quantiser at full scale")
    result = spectrum.analyse(quantise(512 + tone(CYCLES, 511.5, 0.3)), CYCLES)
    assert result["sndr_db"] == pytest.approx(61.96, abs=0.15)
    assert result["enob"] == pytest.approx(10.0, abs=0.03)
    assert result["signal_dbfs"] == pytest.approx(20 * np.log10(511.5 / 512), abs=0.001)
    assert result["signal_bin"] == CYCLES
    assert result["sfdr_db"] > 75
    assert result["thd_db"] < -75


def test_half_scale_enob():
    print("checking that ENOB is referred to full scale for a -6 dBFS tone")
    result = spectrum.analyse(quantise(512 + tone(CYCLES, 256, 1.1)), CYCLES)
    assert result["signal_dbfs"] == pytest.approx(-6.02, abs=0.01)
    assert result["sndr_db"] == pytest.approx(ideal_sndr(256), abs=0.15)
    assert result["enob"] == pytest.approx(10.0, abs=0.03)


def harmonic_record(spurs):
    """A tone of 480 LSB with spurs given as (bin, dBc)."""
    signal = 512 + tone(CYCLES, 480)
    for frequency_bin, dbc in spurs:
        signal += tone(frequency_bin, 480 * 10 ** (dbc / 20), 0.7)
    expected_sndr = -10 * np.log10(10 ** (-ideal_sndr(480) / 10) + sum(10 ** (dbc / 10) for _, dbc in spurs))
    return quantise(signal), expected_sndr


def test_known_harmonics():
    print("checking THD, SFDR and SNDR with HD2 at -60 dBc and HD3 at -54 dBc")
    codes, expected_sndr = harmonic_record([(2 * CYCLES, -60), (3 * CYCLES, -54)])
    result = spectrum.analyse(codes, CYCLES)
    assert result["thd_db"] == pytest.approx(10 * np.log10(10**-6 + 10**-5.4), abs=0.2)
    assert result["sfdr_db"] == pytest.approx(54, abs=0.2)
    assert result["sndr_db"] == pytest.approx(expected_sndr, abs=0.2)


def test_harmonics_fold_into_first_zone():
    print("checking that HD5 at -56 dBc folds to bin 2003 and counts in THD")
    codes, _ = harmonic_record([(5 * CYCLES, -56)])
    assert spectrum.folded_bin(5 * CYCLES, LENGTH) == 2003
    assert spectrum.analyse(codes, CYCLES)["thd_db"] == pytest.approx(-56, abs=0.2)
    assert spectrum.analyse(codes, CYCLES, harmonics=4)["thd_db"] < -70


def test_largest_spur_below_and_above_signal():
    print("checking SFDR with the larger spur below, then above, the signal bin")
    below = 3 * CYCLES
    above = 2045
    for large, small in ((below, above), (above, below)):
        codes, _ = harmonic_record([(large, -55), (small, -62)])
        result = spectrum.analyse(codes, CYCLES)
        assert result["sfdr_db"] == pytest.approx(55, abs=0.2)

    print("checking that the spur off the harmonics stays out of THD")
    codes, _ = harmonic_record([(below, -62), (above, -55)])
    assert spectrum.analyse(codes, CYCLES)["thd_db"] == pytest.approx(-62, abs=0.4)


def test_wrong_cycles_fail():
    print("checking a record whose tone is not in the given bin")
    codes = quantise(512 + tone(CYCLES, 400))
    with pytest.raises(ValueError, match="largest bin"):
        spectrum.analyse(codes, 2037)
    with pytest.raises(ValueError, match="share a factor"):
        spectrum.analyse(codes, 2040)


@pytest.mark.parametrize(
    "codes, reason",
    [
        ([], "empty"),
        ("text", "not numbers"),
        (["512", "513"] * 2048, "not numbers"),
        (list(range(1000)), "power of two"),
        ([512.0] * 4095 + [float("nan")], "NaN"),
        ([512.5] * 4096, "whole codes"),
        ([512] * 4095 + [1024], "outside"),
        ([512] * 4095 + [-1], "outside"),
    ],
)
def test_bad_records_fail(codes, reason):
    print(f"checking that a bad record fails ({reason})")
    with pytest.raises(ValueError, match=reason):
        spectrum.analyse(codes, CYCLES)


def test_command(tmp_path, capsys):
    print("checking the printed figures of a record file")
    path = tmp_path / "codes.txt"
    np.savetxt(path, quantise(512 + tone(CYCLES, 511.5, 0.3)), fmt="%d")
    assert spectrum.main([str(path), "--cycles", str(CYCLES)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert list(printed)[:4] == ["sndr_db", "sfdr_db", "thd_db", "enob"]
    assert float(printed["sndr_db"]) == pytest.approx(61.96, abs=0.15)


def test_command_garbled_and_missing(tmp_path, capsys):
    print("checking a record file with text in it, and a missing one")
    assert spectrum.main([str(CASES / "codes_with_text.txt"), "--cycles", "3"]) == 1
    assert "error:" in capsys.readouterr().out
    assert spectrum.main([str(tmp_path / "absent.txt"), "--cycles", "3"]) == 1
    assert "error:" in capsys.readouterr().out
