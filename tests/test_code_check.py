"""Code check tests"""

import pytest

from sar_measure import code_check
from test_dc_transfer import write_record

LSB = 2.4 / 1024


def test_ideal_codes():
    print("checking errors of ideal and offset codes")
    assert code_check.code_errors([(665, 0.36)], 1.2)[0] == pytest.approx(665.5 - 512 - 0.36 / LSB)
    assert code_check.code_errors([(358, -0.36)], 1.2)[0] == pytest.approx(358.5 - 512 + 0.36 / LSB)


def run(tmp_path, capsys, monkeypatch, codes, limit):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    record = tmp_path / "codes.txt"
    write_record(record, [0.0, 0.36, -0.36], codes)
    status = code_check.main([str(record), "--conversions", "3", "--check", "2", "3", "--limit", str(limit), "--input-lead", "330e-9"])
    return status, capsys.readouterr().out


def test_good_codes_pass(tmp_path, capsys, monkeypatch):
    print("checking codes near their inputs")
    status, out = run(tmp_path, capsys, monkeypatch, [512, 665, 358], 2)
    assert status == 0
    assert "code3 = 358" in out


def test_swapped_codes_fail(tmp_path, capsys, monkeypatch):
    print("checking codes of swapped inputs")
    status, out = run(tmp_path, capsys, monkeypatch, [512, 358, 665], 2)
    assert status == 1
    assert "error:" in out


def test_missing_conversion_fails(tmp_path, capsys, monkeypatch):
    print("checking a short record")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    record = tmp_path / "codes.txt"
    write_record(record, [0.0, 0.36], [512, 665])
    assert code_check.main([str(record), "--conversions", "3", "--check", "2", "--limit", "2"]) == 1
