import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import bitstream  # noqa: E402

TS = 31.25e-9
VDD = 1.2


def write_table(path, codes, valid_cycle=20, before=-2, points_per_cycle=8, valid=True, xq_levels=None,
                wrong_selects=(), spike=None, sleep=None):
    """A wrdata file: codes and selects change at each falling edge, data_valid rises just after edge valid_cycle.

    The comparators decide one sample after each rising edge. X_Q is 0.1 sin(2 pi t / 4 Ts),
    or xq_levels[k] through cycle k of the codes. The selects hold code + 2 ones except
    in the cycles of wrong_selects, where one more is on. spike = (time, volts) adds one
    X_Q point. reset falls 10 cycles before data_valid.
    """
    sequence = [before] * valid_cycle + list(codes)
    cycles = len(sequence) + 2
    sample = np.arange(cycles * points_per_cycle)
    time = sample * TS / points_per_cycle
    cycle, phase = np.divmod(sample, points_per_cycle)
    clock = np.where(2 * phase >= points_per_cycle, 0.0, VDD)
    decision = np.where((phase >= 1) & (2 * phase < points_per_cycle), VDD, 0.0)
    code_index = np.clip(np.where(2 * phase >= points_per_cycle, cycle, cycle - 1), 0, len(sequence) - 1)
    code = np.array(sequence)[code_index] & 7
    ones = np.array(sequence)[code_index] + 2
    wrong = np.isin(code_index - valid_cycle, wrong_selects)
    ones = np.where(wrong, ones + 1, ones)
    valid = np.where(valid & (time >= (valid_cycle + 1 / points_per_cycle) * TS), VDD, 0.0)
    if sleep is not None:
        asleep = (cycle >= valid_cycle + sleep[0]) & (cycle <= valid_cycle + sleep[1])
        valid = np.where(asleep, 0.0, valid)
    reset = np.where(time < max(valid_cycle - 10, 0.5) * TS, VDD, 0.0)
    pd = np.zeros_like(time)
    if xq_levels is None:
        xq = 0.1 * np.sin(2 * np.pi * time / (4 * TS))
    else:
        levels = np.array([0.0] * valid_cycle + list(xq_levels) + [xq_levels[-1]] * 2)
        xq = levels[cycle]
    if spike is not None:
        xq[np.argmin(np.abs(time - spike[0]))] = spike[1]
    selects = [np.where(ones > element, VDD, 0.0) for element in range(4)]
    columns = [time, clock, pd, valid] + [np.where((code >> bit) & 1, VDD, 0.0) for bit in (2, 1, 0)]
    columns += [xq, decision, reset] + selects
    names = "time v(clk) v(pd) v(data_valid) v(code2) v(code1) v(code0) xq clkq reset sel0 sel1 sel2 sel3"
    lines = [names] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys, *arguments, module=bitstream):
    assert module.main(list(arguments)) == 0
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


def test_selects_known_answer(tmp_path, capsys):
    codes = [-2, -1, 0, 1, 2, 1, 0, -1] * 16 + [0] * 6
    path = write_table(tmp_path / "bits.txt", codes)
    assert figures(capsys, "dc", "--input", "0.3", "--file", str(path))["select_errors"] == 0
    path = write_table(tmp_path / "bits.txt", codes, wrong_selects=(3, 5, 50))
    assert figures(capsys, "dc", "--input", "0.3", "--file", str(path))["select_errors"] == 3


def test_stuck_select_counts_each_cycle(tmp_path, capsys):
    # one element left on while the code stays at -2 for 34 cycles
    codes = [0] * 100 + [-2] * 34 + [0] * 4
    path = write_table(tmp_path / "bits.txt", codes, wrong_selects=range(100, 134))
    assert figures(capsys, "dc", "--input", "0.3", "--file", str(path))["select_errors"] == 34


def test_codes_against_ideal_thresholds(tmp_path, capsys):
    codes = [-2, -1, 0, 1, 2, 1, 0, -1] * 16 + [0] * 6
    levels = [0.2 * code for code in codes]
    path = write_table(tmp_path / "bits.txt", codes, xq_levels=levels)
    found = figures(capsys, "dc", "--input", "0.3", "--file", str(path))
    assert found["code_errors"] == 0
    assert found["codes_judged"] == len(codes) + 1  # the last code is held past the record
    # the sign of X_Q swapped: every code but 0 disagrees
    path = write_table(tmp_path / "bits.txt", codes, xq_levels=[-level for level in levels])
    found = figures(capsys, "dc", "--input", "0.3", "--file", str(path))
    assert found["code_errors"] == sum(1 for code in codes + [codes[-1]] if code != 0)


def test_codes_within_guard_band_are_not_judged(tmp_path, capsys):
    codes = [1] * 134
    levels = [0.2] * 134
    levels[10] = 0.32  # code 2 would be right, but 20 mV from the threshold
    levels[20] = 0.34  # 40 mV past it: the code 1 is wrong
    path = write_table(tmp_path / "bits.txt", codes, xq_levels=levels)
    found = figures(capsys, "dc", "--input", "0.3", "--file", str(path))
    assert found["code_errors"] == 1
    assert found["codes_judged"] == len(codes)


def test_peak_after_release(tmp_path, capsys):
    # valid_cycle 20, so reset falls at 10 Ts; a larger spike before it does not count
    for early, late in ((0.9, -0.6), (-0.9, 0.6)):
        path = write_table(tmp_path / "bits.txt", [1] * 134, spike=(5.3 * TS, early))
        assert figures(capsys, "dc", "--input", "0.3", "--file", str(path))["xq_peak_after_release_v"] == pytest.approx(0.1)
        path = write_table(tmp_path / "bits.txt", [1] * 134, spike=(40.3 * TS, late))
        assert figures(capsys, "dc", "--input", "0.3", "--file", str(path))["xq_peak_after_release_v"] == pytest.approx(0.6)


def test_selects_mode(tmp_path, capsys):
    codes = [-2, -1, 0, 1, 2, 1, 0, -1] * 4
    path = write_table(tmp_path / "selects.txt", codes, wrong_selects=(7,))
    found = figures(capsys, "selects", "--file", str(path))
    assert found["select_errors"] == 1
    assert found["selects_checked"] == len(codes) + 1
    path.write_text(path.read_text().replace("sel2", "other", 1))
    assert bitstream.main(["selects", "--file", str(path)]) == 1


def test_second_wake_window(tmp_path, capsys):
    codes = [-2] * 80 + [1] * 128 + [0] * 4
    path = write_table(tmp_path / "bits.txt", codes, sleep=(40, 79))
    found = figures(capsys, "dc", "--input", "0.3", "--wake", "2", "--file", str(path))
    assert found["mean_code"] == pytest.approx(1.0)
    assert found["error_pct"] == pytest.approx(0.0, abs=1e-9)
    path = write_table(tmp_path / "bits.txt", codes)
    assert bitstream.main(["dc", "--input", "0.3", "--wake", "2", "--file", str(path)]) == 1


def test_overload_recovery(tmp_path, capsys):
    codes = [2] * 50 + [-1] * 90
    path = write_table(tmp_path / "bits.txt", codes)
    step = (20 + 10.5) * TS  # ten codes of +2 before the step
    found = figures(capsys, "overload", "--input", "-0.3", "--step", str(step), "--file", str(path))
    assert found["recovery_cycles"] == 40
    # -1 and -2 alternating average -1.5, a 25 % error: never back within 2 %
    path = write_table(tmp_path / "bits.txt", [2] * 50 + [-1, -2] * 45)
    assert bitstream.main(["overload", "--input", "-0.3", "--step", str(step), "--file", str(path)]) == 1
    assert bitstream.recovery_cycles(np.array([2] * 3 + [0] * 40), 0.0) == 3
    assert bitstream.recovery_cycles(np.array([-2] * 7 + [0] * 40), 0.0) == 7


@pytest.mark.parametrize("damage", ["missing", "garbled", "column", "short", "never_valid", "bad_code",
                                    "no_decision", "no_release", "select_column"])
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
    elif damage == "no_decision":
        lines = text.split("\n")
        column = lines[0].split().index("clkq")
        path.write_text("\n".join([lines[0]] + [" ".join(word if index != column else "0" for index, word in
                                                          enumerate(line.split())) for line in lines[1:] if line]))
    elif damage == "no_release":
        lines = text.split("\n")
        column = lines[0].split().index("reset")
        path.write_text("\n".join([lines[0]] + [" ".join(word if index != column else "1.2" for index, word in
                                                          enumerate(line.split())) for line in lines[1:] if line]))
    elif damage == "select_column":
        path.write_text(text.replace("sel3", "other", 1))
    assert bitstream.main(["dc", "--input", "0.3", "--file", str(path)]) == 1
    assert "bitstream:" in capsys.readouterr().err
