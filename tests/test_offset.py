"""Offset measurement tests"""

import pytest

from sar_measure import offset
from test_dc_transfer import write_record


def test_centre_codes():
    print("checking offsets of codes around mid-scale")
    lsb = 2.4 / 1024
    assert offset.offset_volts(512, 1.2) == pytest.approx(0.5 * lsb)
    assert offset.offset_volts(511, 1.2) == pytest.approx(-0.5 * lsb)
    assert offset.offset_volts(514, 1.2) == pytest.approx(2.5 * lsb)
    assert offset.offset_volts(509, 1.2) == pytest.approx(-2.5 * lsb)


def test_record(tmp_path, capsys, monkeypatch):
    print("checking the offset read from a record")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    record = tmp_path / "codes.txt"
    write_record(record, [0.0, 0.0, 0.0], [300, 514, 511])
    assert offset.main([str(record)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert printed["warmup_code"] == "300"
    assert float(printed["offset_mv"]) == pytest.approx(2.5 * 2.4 / 1024 * 1e3, abs=1e-3)
    assert printed["calibrated_code"] == "511"
    assert printed["calibrated_code_error_lsb"] == "1"


def test_missing_record(tmp_path, capsys):
    print("checking a missing record")
    assert offset.main([str(tmp_path / "absent.txt")]) == 1
    assert "error:" in capsys.readouterr().out


def test_two_conversions_fail(tmp_path, capsys, monkeypatch):
    print("checking a record without the calibrated conversion")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    record = tmp_path / "codes.txt"
    write_record(record, [0.0, 0.0], [300, 514])
    assert offset.main([str(record)]) == 1
    assert "error:" in capsys.readouterr().out


def test_one_conversion_fails(tmp_path, capsys, monkeypatch):
    print("checking a record without a warm-up")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    record = tmp_path / "codes.txt"
    write_record(record, [0.0], [512])
    assert offset.main([str(record)]) == 1
