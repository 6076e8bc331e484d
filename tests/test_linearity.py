"""Code-density measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from sar_measure import linearity

CASES = Path(__file__).parent / "cases"
SAMPLES_PER_CODE = 40


def ramp(transitions, seed=None):
    """Codes of a ramp from -3 to 1027 LSB through the given transition levels."""
    levels = np.linspace(-3, 1027, 1030 * SAMPLES_PER_CODE, endpoint=False) + 0.5 / SAMPLES_PER_CODE
    if seed is not None:
        levels = levels + np.random.default_rng(seed).normal(0, 0.01, levels.size)
    return np.searchsorted(transitions, levels, side="right")


def ideal_transitions():
    return np.arange(1, 1024, dtype=float)


def test_ideal_ramp():
    print("checking an ideal ramp with a little noise")
    result = linearity.code_density(ramp(ideal_transitions(), seed=5))
    assert result["dnl"].size == 1022 and result["inl"].size == 1022
    assert result["dnl_lsb"] < 0.1
    assert result["inl_lsb"] < 0.1
    assert result["missing_codes"] == 0
    assert result["hits"].size == 1024


def test_double_width_and_missing_code():
    print("checking code 300 of double width followed by missing code 301")
    transitions = ideal_transitions()
    transitions[300] += 1.0
    result = linearity.code_density(ramp(transitions))
    assert result["dnl"][299] == pytest.approx(1.0, abs=0.03)
    assert result["dnl"][300] == pytest.approx(-1.0, abs=0.03)
    assert result["inl"][300] == pytest.approx(1.0, abs=0.03)
    assert abs(result["inl"][299]) < 0.03 and abs(result["inl"][301]) < 0.03
    assert result["missing_codes"] == 1
    assert result["hits"][301] == 0


def test_inl_of_a_bow():
    print("checking the INL of a bowed transfer against the end-point line")
    transitions = ideal_transitions()
    position = (transitions - 1) / 1022
    transitions += 2.0 * 4 * position * (1 - position)
    result = linearity.code_density(ramp(transitions))
    assert result["inl_lsb"] == pytest.approx(2.0, abs=0.05)
    assert result["inl"][0] == pytest.approx(0.0, abs=0.03)
    assert result["inl"][511] > 1.9


def two_codes_changed(first, second):
    """Ramp with code 300 wider by `first` LSB and code 700 wider by `second` LSB."""
    transitions = ideal_transitions()
    transitions[300:] += first
    transitions[700:] += second
    return ramp(transitions)


def two_plateaus(first, second):
    """Ramp whose transitions of codes 201 to 400 move by `first` and of 601 to 800 by `second`."""
    transitions = ideal_transitions()
    transitions[200:400] += first
    transitions[600:800] += second
    return ramp(transitions)


def test_worst_dnl_in_both_orders():
    print("checking the largest |DNL| when it is positive first, then negative first")
    for first, second in ((1.0, -0.5), (-0.5, 1.0), (-1.0, 0.5), (0.5, -1.0)):
        result = linearity.code_density(two_codes_changed(first, second))
        assert result["dnl"][299] == pytest.approx(first, abs=0.03)
        assert result["dnl"][699] == pytest.approx(second, abs=0.03)
        assert result["dnl_lsb"] == pytest.approx(1.0, abs=0.03)
        assert result["missing_codes"] == (1 if -1.0 in (first, second) else 0)


def test_worst_inl_in_both_orders():
    print("checking the largest |INL| when it is positive first, then negative first")
    for first, second in ((0.8, -0.5), (-0.8, 0.5), (0.5, -0.8), (-0.5, 0.8)):
        result = linearity.code_density(two_plateaus(first, second))
        assert result["inl"][250] == pytest.approx(first, abs=0.03)
        assert result["inl"][650] == pytest.approx(second, abs=0.03)
        assert result["inl_lsb"] == pytest.approx(0.8, abs=0.03)


@pytest.mark.parametrize(
    "codes, reason",
    [
        ([], "empty"),
        ("text", "not numbers"),
        ([0, 1023] + list(range(1, 1023)) * 3, "hits a code"),
        ([0, 1023, 1024] + list(range(1, 1023)) * 8, "outside"),
        ([0.0, 1023.0, float("nan")] + list(range(1, 1023)) * 8, "NaN"),
        ([0.5, 1023] + list(range(1, 1023)) * 8, "whole codes"),
        (list(range(1, 1024)) * 8, "end codes"),
    ],
)
def test_bad_records_fail(codes, reason):
    print(f"checking that a bad record fails ({reason})")
    with pytest.raises(ValueError, match=reason):
        linearity.code_density(codes)


def test_command(tmp_path, capsys):
    print("checking the printed figures of a record file")
    transitions = ideal_transitions()
    transitions[300] += 1.0
    path = tmp_path / "ramp.txt"
    np.savetxt(path, ramp(transitions), fmt="%d")
    assert linearity.main([str(path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["dnl_lsb"]) == pytest.approx(1.0, abs=0.03)
    assert float(printed["inl_lsb"]) == pytest.approx(1.0, abs=0.03)
    assert printed["missing_codes"] == "1"


def test_command_garbled_and_missing(tmp_path, capsys):
    print("checking a record file with text in it, and a missing one")
    assert linearity.main([str(CASES / "codes_with_text.txt")]) == 1
    assert "error:" in capsys.readouterr().out
    assert linearity.main([str(tmp_path / "absent.txt")]) == 1
    assert "error:" in capsys.readouterr().out
