"""DC transfer measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from sar_measure import dc_transfer
from sar_measure.waveform import MeasurementError, read_wrdata

CASES = Path(__file__).parent / "cases"
VDD = 1.8
VREF = 1.2
LSB = 2 * VREF / 1024
PERIOD = 500e-9


def write_record(path, inputs, codes, garbage_after_valid=True):
    """Write a wrdata file with one conversion per period."""
    time = np.arange(0, PERIOD * len(codes) + 50e-9, 1e-9)
    vin_p = np.full_like(time, 0.6)
    vin_n = np.full_like(time, 0.6)
    valid = np.zeros_like(time)
    bits = np.zeros((10, time.size))
    for index, (volts, code) in enumerate(zip(inputs, codes)):
        start = index * PERIOD
        window = (time >= start) & (time < start + PERIOD)
        vin_p[window] = 0.6 + volts / 2
        vin_n[window] = 0.6 - volts / 2
        loaded = time >= start + 469e-9
        valid[(time >= start + 469e-9) & (time < start + 500e-9)] = VDD
        for bit in range(10):
            level = VDD if (code >> (9 - bit)) & 1 else 0.0
            bits[bit, loaded] = level
            if garbage_after_valid:
                bits[bit, time >= start + 500e-9] = VDD - level
    columns = []
    for signal in [vin_p, vin_n, valid, *bits]:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def measure(path, capsys, conversions=None):
    arguments = [str(path), "--input-lead", "330e-9"]
    if conversions:
        arguments += ["--conversions", str(conversions)]
    status = dc_transfer.main(arguments)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return status, printed


def ideal_code(volts):
    return int(np.floor(512 + volts / LSB))


def test_known_errors(tmp_path, capsys, monkeypatch):
    print("checking a record with errors of +2 and -1 LSB")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VREF", str(VREF))
    inputs = [0.0, 0.0] + [k * 0.25 * LSB * 400 for k in (-4, -3, -2, -1, 1, 2, 3, 4)]
    exact = [512 + volts / LSB for volts in inputs]
    codes = [round(value) for value in exact]
    codes[3] += 2
    codes[7] -= 1
    record = tmp_path / "codes.txt"
    write_record(record, inputs, codes)
    status, printed = measure(record, capsys)
    assert status == 0
    expected = [code - codes[1] - volts / LSB for code, volts in zip(codes[2:], inputs[2:])]
    for index, value in enumerate(expected, start=1):
        assert float(printed[f"error{index}_lsb"]) == pytest.approx(value, abs=0.01)
    assert float(printed["dc_error_lsb"]) == pytest.approx(2.0, abs=0.01)
    assert printed["zero_code"] == str(codes[1])


def test_swapped_inputs_fail(tmp_path, capsys, monkeypatch):
    print("checking that a swapped input sign shows as a large error")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    inputs = [0.0, 0.0, -1.08, 1.08]
    codes = [512, 512, ideal_code(1.08), ideal_code(-1.08)]
    record = tmp_path / "codes.txt"
    write_record(record, inputs, codes)
    status, printed = measure(record, capsys, conversions=4)
    assert status == 0
    assert float(printed["dc_error_lsb"]) > 900


def test_worst_in_both_orders():
    print("checking the worst error in both orders")
    assert dc_transfer.worst([0.5, -1.5]) == 1.5
    assert dc_transfer.worst([-1.5, 0.5]) == 1.5
    assert dc_transfer.worst([1.25, -0.25]) == 1.25


def test_codes_read_on_rising_valid(tmp_path):
    print("checking that codes come from the rising edge of valid")
    record = tmp_path / "codes.txt"
    write_record(record, [0.0, 0.5], [100, 900])
    time, signals = read_wrdata(record, dc_transfer.SIGNALS)
    found = dc_transfer.codes(time, signals, VDD)
    assert [code for _, code in found] == [100, 900]
    assert found[0][0] == pytest.approx(469e-9, abs=1e-9)


def test_nonzero_second_input_fails():
    print("checking that a non-zero second input is refused")
    with pytest.raises(MeasurementError):
        dc_transfer.dc_errors([(512, 0.0), (520, 0.02), (600, 0.2)], VREF)


def test_missing_file_fails(tmp_path, capsys):
    print("checking a missing record")
    status, _ = measure(tmp_path / "absent.txt", capsys)
    assert status == 1


def test_garbled_file_fails(capsys):
    print("checking a garbled record")
    status, _ = measure(CASES / "garbled_codes.txt", capsys)
    assert status == 1


def test_wrong_count_fails(tmp_path, capsys, monkeypatch):
    print("checking a record with too few conversions")
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    record = tmp_path / "codes.txt"
    write_record(record, [0.0, 0.0, 0.5], [512, 512, 725])
    status, _ = measure(record, capsys)
    assert status == 1
