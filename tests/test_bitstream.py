import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bitstream  # noqa: E402

TS = 31.25e-9
VDD = 1.2


def write_table(path, codes, valid_cycle=20, before=-2, points_per_cycle=8, valid=True):
    """A wrdata file: codes change at each falling edge, data_valid rises just after edge valid_cycle."""
    sequence = [before] * valid_cycle + list(codes)
    cycles = len(sequence) + 2
    time = np.arange(cycles * points_per_cycle) * TS / points_per_cycle
    cycle = np.floor(time / TS).astype(int)
    clock = np.where((time % TS) >= TS / 2, 0.0, VDD)
    code_index = np.clip(np.floor((time - TS / 2) / TS).astype(int), 0, len(sequence) - 1)
    code = np.array(sequence)[code_index] & 7
    valid = np.where(valid & (time >= (valid_cycle + 1 / points_per_cycle) * TS), VDD, 0.0)
    pd = np.zeros_like(time)
    xq = 0.1 * np.sin(2 * np.pi * time / (4 * TS))
    columns = [time, clock, pd, valid] + [np.where((code >> bit) & 1, VDD, 0.0) for bit in (2, 1, 0)] + [xq]
    names = "time v(clk) v(pd) v(data_valid) v(code2) v(code1) v(code0) xq"
    lines = [names] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys, *arguments):
    assert bitstream.main(list(arguments)) == 0
    found = {}
    for line in capsys.readouterr().out.split("\n"):
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_dc_known_answer(tmp_path, capsys):
    path = write_table(tmp_path / "bits.txt", [1] * 128 + [2] * 10)
    found = figures(capsys, "dc", "--input", "0.3", "--file", str(path))
    assert found["mean_code"] == pytest.approx(1.0)
    assert found["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_dc_error_size_and_sign(tmp_path, capsys):
    path = write_table(tmp_path / "bits.txt", [1, 2] * 64)
    found = figures(capsys, "dc", "--input", "0.3", "--file", str(path))
    assert found["signed_error_pct"] == pytest.approx(25.0)
    assert found["error_pct"] == pytest.approx(25.0)
    path = write_table(tmp_path / "bits.txt", [0, 1] * 64)
    found = figures(capsys, "dc", "--input", "0.3", "--file", str(path))
    assert found["signed_error_pct"] == pytest.approx(-25.0)
    assert found["error_pct"] == pytest.approx(25.0)


def test_negative_codes_and_bit_order(tmp_path, capsys):
    path = write_table(tmp_path / "bits.txt", [-1, -2] * 64)
    found = figures(capsys, "dc", "--input", "-0.45", "--file", str(path))
    assert found["mean_code"] == pytest.approx(-1.5)
    assert found["error_pct"] == pytest.approx(0.0, abs=1e-9)


def test_xq_rms_about_its_mean(tmp_path, capsys):
    # X_Q is 0.1 sin(2 pi t / 4 Ts), sampled at the edges: 0, 0.1, 0, -0.1, ...
    path = write_table(tmp_path / "bits.txt", [1] * 128, points_per_cycle=16)
    found = figures(capsys, "dc", "--input", "0.3", "--file", str(path))
    assert found["xq_ac_rms_v"] == pytest.approx(0.1 / np.sqrt(2), rel=0.02)


def test_window_starts_at_data_valid(tmp_path, capsys):
    path = write_table(tmp_path / "bits.txt", [1] * 128 + [-2] * 40, valid_cycle=30, before=2)
    found = figures(capsys, "dc", "--input", "0.3", "--file", str(path))
    assert found["mean_code"] == pytest.approx(1.0)


def test_sine_amplitude_known_answer():
    times = np.arange(128) * TS
    for amplitude in (0.2, 0.4248):
        codes = amplitude / 0.3 * np.sin(2 * np.pi * 250e3 * times + 0.7) + 0.1
        assert bitstream.sine_amplitude(codes, times, 250e3) == pytest.approx(amplitude, rel=1e-9)


def test_sine_gain_error(tmp_path, capsys):
    times = TS / 2 + np.arange(128) * TS
    codes = np.round(1.2 * np.sin(2 * np.pi * 250e3 * times)).astype(int)
    path = write_table(tmp_path / "bits.txt", codes, valid_cycle=1, before=0)
    found = figures(capsys, "sine", "--dbfs", "-3", "--frequency", "250e3", "--file", str(path))
    expected = bitstream.sine_amplitude(codes, np.arange(128) * TS, 250e3)
    assert found["amplitude_v"] == pytest.approx(expected, rel=1e-3)
    assert found["signed_gain_error_pct"] == pytest.approx((expected / 0.42479 - 1) * 100, abs=0.05)


@pytest.mark.parametrize("damage", ["missing", "garbled", "column", "short", "never_valid", "bad_code"])
def test_bad_input_fails(tmp_path, capsys, damage):
    path = write_table(tmp_path / "bits.txt", [1] * 128)
    text = path.read_text()
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(text.replace("e-", "x-", 3))
    elif damage == "column":
        path.write_text(text.replace("v(code1)", "v(other)", 1))
    elif damage == "short":
        write_table(path, [1] * 100)
    elif damage == "never_valid":
        write_table(path, [1] * 128, valid=False)
    elif damage == "bad_code":
        write_table(path, [3] * 128)
    assert bitstream.main(["dc", "--input", "0.3", "--file", str(path)]) == 1
    assert "bitstream:" in capsys.readouterr().err
