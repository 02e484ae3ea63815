import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import modulator  # noqa: E402

IDEAL = modulator.Parameters()
BAND_FREQUENCIES = np.arange(2, 129) / (modulator.CYCLES * modulator.TS)


def fitted_ntf(parameters, order, cycles=4096, level=0.3137):
    """NTF coefficients fitted to the codes of a small DC input.

    With STF(1) = 1 the codes are v = u + NTF q, q = v - X_Q, so
    d[n] + sum a_i d[n - i] = q[n] + sum b_i q[n - i] with d = v - u.
    """
    run = modulator.simulate(np.full(cycles, level), parameters)
    error = run.codes - run.xq_volts / modulator.LSB
    shaped = run.codes - level
    rows, target = [], []
    for n in range(50, cycles):
        rows.append(np.concatenate([-shaped[n - order : n][::-1], error[n - order : n][::-1]]))
        target.append(shaped[n] - error[n])
    solution, *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)
    return solution[:order], solution[order:]


def white_noise_reduction_db(gain, pole):
    """Band integral of |NTF|^2 without G1 over that with it, for white q."""
    w = np.exp(-2j * np.pi * BAND_FREQUENCIES * modulator.TS)
    base = (1 - w) ** 2 / (loop.NTF_POLES[0] + loop.NTF_POLES[1] * w + loop.NTF_POLES[2] * w**2)
    enhanced = base * (1 - (pole + gain * (1 - pole)) * w) / (1 - pole * w)
    return 10 * math.log10(np.sum(np.abs(base) ** 2) / np.sum(np.abs(enhanced) ** 2))


def mean_code(parameters, level, cycles=8192):
    return float(np.mean(modulator.simulate(np.full(cycles + 256, level), parameters).codes[256:]))


def noise_change_db(parameters):
    """Quantization noise of the record against the ideal one, and the linear NTF's in-band change.

    One 8192-cycle record scatters by about 1 dB between nearby parameter
    sets, and q grows less white as the loop nears overload, so the tests
    allow 2 dB.
    """
    _, ntf = modulator.transfer_functions(parameters, BAND_FREQUENCIES)
    _, ideal_ntf = modulator.transfer_functions(IDEAL, BAND_FREQUENCIES)
    expected = 10 * math.log10(np.sum(np.abs(ntf) ** 2) / np.sum(np.abs(ideal_ntf) ** 2))
    found = 10 * math.log10(modulator.quantization_noise(parameters) / modulator.quantization_noise(IDEAL))
    return found, expected


# ideal loop against the target NTF

def test_ideal_ntf_without_g1():
    poles, zeros = fitted_ntf(dataclasses.replace(IDEAL, g1_gain=0.0), order=2)
    assert poles == pytest.approx(loop.NTF_POLES[1:], abs=0.005)
    assert zeros == pytest.approx([-2, 1], abs=0.005)


def test_ideal_ntf_with_g1():
    poles, zeros = fitted_ntf(IDEAL, order=3)
    assert poles == pytest.approx(np.polymul(loop.NTF_POLES, [1, -IDEAL.g1_pole])[1:], abs=0.005)
    assert zeros == pytest.approx([-3, 3, -1], abs=0.005)


def test_linear_loop_matches_target_and_stf():
    z = np.exp(2j * np.pi * BAND_FREQUENCIES * modulator.TS)
    target = (1 - 1 / z) ** 3 / np.polyval(np.polymul(loop.NTF_POLES, [1, -IDEAL.g1_pole])[::-1], 1 / z)
    stf, ntf = modulator.transfer_functions(IDEAL, BAND_FREQUENCIES)
    assert np.max(np.abs(ntf / target - 1)) < 1e-3
    # 1.014 at 250 kHz from the loop's own STF
    assert abs(modulator.transfer_functions(IDEAL, [250e3])[0][0]) == pytest.approx(1.014, abs=0.001)


# first integrator gain error

def test_first_integrator_gain_error_on_stf():
    # GE(s) of a 20 dB, 16 MHz op-amp, well short of the first op-amp's budget
    parameters = dataclasses.replace(IDEAL, first_gain_db=20.0, first_ugf_mhz=16.0)
    inputs = modulator.sine()[modulator.WARMUP :]
    codes = modulator.record(parameters).codes
    window = np.hanning(len(codes))
    bin_ = modulator.SIGNAL_BIN
    measured = np.fft.rfft(codes * window)[bin_] / np.fft.rfft(inputs * window)[bin_]
    frequency = bin_ / (modulator.CYCLES * modulator.TS)
    expected = modulator.transfer_functions(parameters, [frequency])[0][0]
    ideal = modulator.transfer_functions(IDEAL, [frequency])[0][0]
    assert abs(expected - ideal) > 0.01
    assert abs(measured - expected) < 1e-4


def test_first_integrator_gain_error_on_dc_code():
    # DC loop gain A1 A2 (0.3 V per code at the input over 0.2 V per code at X_Q)
    parameters = dataclasses.replace(IDEAL, first_gain_db=20.0, last_gain_db=20.0)
    loop_gain = 10 * 10 * 0.3 / 0.2
    assert mean_code(parameters, 1.0) == pytest.approx(loop_gain / (1 + loop_gain), abs=3e-4)
    assert mean_code(dataclasses.replace(IDEAL, first_gain_db=20.0), 1.0) == pytest.approx(1.0, abs=3e-4)


@pytest.mark.parametrize("rc_error", [0.21, -0.19])
def test_rc_corner_moves_the_noise_with_both_integrators(rc_error):
    # in band the NTF goes as the inverse of both integrators' gains, so as (1 + rc)^2
    found, expected = noise_change_db(dataclasses.replace(IDEAL, rc_error=rc_error))
    assert expected == pytest.approx(40 * math.log10(1 + rc_error), abs=0.3)
    assert found == pytest.approx(expected, abs=2)


# comparator offsets

def test_small_offsets_keep_the_code_of_zero_input():
    parameters = dataclasses.replace(IDEAL, comparator_offsets_v=(0.09, -0.09, 0.09, -0.09))
    codes = modulator.simulate(np.zeros(2048), parameters).codes
    assert np.all(codes == 0)


def test_offset_beyond_half_a_step_moves_the_code():
    # The +0.1 V comparator now sits at -0.02 V and fires at X_Q = 0. The loop
    # then moves X_Q into what is left of the zero window, and the offset is
    # shaped like quantization error, so the mean code stays at the input.
    parameters = dataclasses.replace(IDEAL, comparator_offsets_v=(0.0, 0.0, -0.12, 0.0))
    codes = modulator.simulate(np.zeros(8192), parameters).codes
    assert codes[0] == 1
    assert np.mean(codes) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("offset", [0.18, -0.18])
def test_offset_moves_the_dc_code_through_the_leak(offset):
    # With leaky integrators and no G1 the loop holds X_Q off zero only with
    # a mean input of X_Q/L0, L0 = 1.5 A1 A2. G1 feeds X_Q - v back with a DC
    # gain of 1 and takes the shift away.
    leaky = dataclasses.replace(IDEAL, first_gain_db=20.0, last_gain_db=20.0, g1_gain=0.0)
    loop_gain = 1.5 * 10 * 10
    offsets = (0.0, 0.0, -offset, 0.0) if offset > 0 else (0.0, -offset, 0.0, 0.0)
    run = modulator.simulate(np.zeros(8192 + 256), dataclasses.replace(leaky, comparator_offsets_v=offsets))
    resting = np.mean(run.xq_volts[256:]) / modulator.LSB
    assert abs(resting) > 0.2
    assert np.mean(run.codes[256:]) == pytest.approx(-resting / loop_gain, rel=0.05)
    small_offsets = dataclasses.replace(leaky, comparator_offsets_v=(0.09, -0.09, 0.09, -0.09))
    assert np.all(modulator.simulate(np.zeros(2048), small_offsets).codes == 0)
    enhanced = dataclasses.replace(leaky, g1_gain=1.0, comparator_offsets_v=offsets)
    assert abs(mean_code(enhanced, 0.0)) < 3e-4


# DAC1 elements and DWA

def test_dwa_follows_the_logic_trace():
    rotation = modulator.DataWeightedAveraging()
    for line in (ROOT / "tests" / "cases" / "dwa_trace.txt").read_text().splitlines():
        if line.startswith("#") or not line.strip():
            continue
        code, selects = line.split()
        expected = [bit == "1" for bit in reversed(selects)]
        assert rotation.select(int(code) + 2) == expected


ERRORS = (0.02, 0.0, 0.015, 0.005)


def test_dwa_shapes_element_error():
    parameters = dataclasses.replace(IDEAL, dac1_errors=ERRORS)
    mean_error = float(np.mean(ERRORS))
    bound = sum(abs(error - mean_error) for error in ERRORS)
    residues = {}
    for dwa in (True, False):
        run = modulator.record(parameters, dwa=dwa)
        residue = run.dac1_levels - (1 + mean_error) * run.codes
        residues[dwa] = (residue, np.max(np.abs(np.cumsum(residue))))
    # first-order shaped: its running sum stays within sum |e_k - mean|
    assert residues[True][1] <= bound + 1e-9
    assert residues[False][1] > 10 * bound
    shaped = np.sum(modulator.band_power(residues[True][0])[2:])
    unshaped = np.sum(modulator.band_power(residues[False][0])[2:])
    assert 10 * math.log10(unshaped / shaped) > 20


def test_mean_element_error_moves_the_dc_gain():
    parameters = dataclasses.replace(IDEAL, dac1_errors=ERRORS)
    assert mean_code(parameters, 1.0) == pytest.approx(1 / (1 + np.mean(ERRORS)), abs=1e-3)


# G1 path

@pytest.mark.parametrize("gain, pole", [(1.0, math.exp(-3)), (0.8, math.exp(-3)), (0.6, math.exp(-3)), (1.0, 0.3)])
def test_qnoise_reduction_follows_the_enhanced_ntf(gain, pole):
    # With G1 the loop runs close to overload and q is no longer white (its
    # in-band density is about 1 dB over the flat one), so the record may fall
    # up to 3 dB short of the white-noise figure.
    reduction = modulator.qnoise_reduction_db(dataclasses.replace(IDEAL, g1_gain=gain, g1_pole=pole))
    expected = white_noise_reduction_db(gain, pole)
    assert expected - 3 < reduction < expected + 0.5


def test_qnoise_reduction_falls_with_the_gain():
    reductions = [modulator.qnoise_reduction_db(dataclasses.replace(IDEAL, g1_gain=gain)) for gain in (1.0, 0.8, 0.6)]
    assert reductions[0] > reductions[1] > reductions[2]


def test_sndr_at_the_planned_pole():
    planned = dataclasses.replace(IDEAL, g1_pole=loop.enhancement_pole())
    assert modulator.sndr_db(planned) == pytest.approx(80, abs=1.5)
    assert modulator.sndr_db(dataclasses.replace(planned, g1_gain=0.6)) == pytest.approx(69, abs=2)


# excess loop delay

def test_small_excess_delay_costs_little():
    found, expected = noise_change_db(dataclasses.replace(IDEAL, excess_delay=0.05))
    assert abs(expected) < 0.1
    assert found == pytest.approx(expected, abs=2)


def test_excess_delay_beyond_the_limit_runs_away():
    # the linear loop is still stable at Ts/2, but the out-of-band gain overloads the quantizer
    bounded = modulator.record(dataclasses.replace(IDEAL, excess_delay=0.25))
    runaway_parameters = dataclasses.replace(IDEAL, excess_delay=0.5)
    runaway = modulator.record(runaway_parameters)
    assert np.max(np.abs(bounded.xq_volts)) < 0.65
    assert np.max(np.abs(runaway.xq_volts)) > 10
    assert np.max(np.abs(modulator.closed_loop_poles(runaway_parameters))) < 1


# thermal noise and compression

def test_thermal_noise_reaches_the_codes():
    # white N0 through the STF into every noise bin of width fs/N
    density = 1e-6
    noisy = dataclasses.replace(IDEAL, thermal_noise_v_rthz=density)
    _, noise = modulator.signal_and_noise(modulator.record(noisy).codes)
    bins = np.r_[2 : modulator.SIGNAL_BIN - 2, modulator.SIGNAL_BIN + 3 : 129]
    stf, _ = modulator.transfer_functions(IDEAL, bins / (modulator.CYCLES * modulator.TS))
    expected = density**2 / modulator.VOLTS_PER_CODE**2 / (modulator.CYCLES * modulator.TS) * np.sum(np.abs(stf) ** 2)
    assert 10 * math.log10(noise / expected) == pytest.approx(0, abs=1)


def test_compression_is_one_db_down_at_its_swing():
    swing = 0.45
    limit = swing / math.sqrt(1 - 10 ** (-1 / 20))
    inner = limit * math.atanh(swing / limit)
    step = 1e-6
    slope = (modulator.compress(inner + step, swing) - modulator.compress(inner - step, swing)) / (2 * step)
    assert modulator.compress(inner, swing) == pytest.approx(swing, rel=1e-9)
    assert 20 * math.log10(slope) == pytest.approx(-1, abs=1e-4)


# parameters from a file

def write(tmp_path, values):
    path = tmp_path / "parameters.json"
    path.write_text(values if isinstance(values, str) else json.dumps(values))
    return str(path)


MEASURED = {
    "first_gain_db": 45.0, "first_ugf_mhz": 64.0, "last_gain_db": 50.0, "last_ugf_mhz": 96.0,
    "last_swing_1db_v": 0.6, "rc_error": 0.21, "comparator_offsets_v": [0.005, -0.012, 0.003, 0.01],
    "dac1_errors": [0.003, -0.002, 0.001, -0.001], "dac2_ratio": 0.98, "g1_gain": 0.96, "g1_pole": 0.166,
    "excess_delay": 0.01, "thermal_noise_v_rthz": 60e-9,
}


def test_measured_parameters_give_figures(tmp_path, capsys):
    assert modulator.main([write(tmp_path, MEASURED)]) == 0
    printed = capsys.readouterr().out
    found = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert set(found) == {"sndr_db", "sndr_without_g1_db", "qnoise_reduction_db", "xq_peak_v", "input_khz"}
    assert float(found["qnoise_reduction_db"]) > 10
    assert "thermal noise" in printed


@pytest.mark.parametrize(
    "change",
    [
        {"g1_gain": math.nan},
        {"comparator_offsets_v": [0.0, math.nan, 0.0, 0.0]},
        {"dac1_errors": [0.0, 0.0, 0.0]},
        {"g1_gain": [1.0, 1.0, 1.0, 1.0]},
        {"excess_delay": "0.1"},
        {"rc_error": math.inf},
        {"unknown_figure": 1.0},
    ],
)
def test_garbled_parameter_fails(tmp_path, change):
    assert modulator.main([write(tmp_path, {**MEASURED, **change})]) == 1


def test_missing_parameter_fails(tmp_path):
    values = dict(MEASURED)
    del values["g1_pole"]
    assert modulator.main([write(tmp_path, values)]) == 1


def test_command_exits_non_zero_on_bad_input(tmp_path):
    for text in ("{not json", json.dumps({**MEASURED, "g1_pole": math.nan})):
        result = subprocess.run(
            [sys.executable, str(ROOT / "model" / "modulator.py"), write(tmp_path, text)],
            capture_output=True, text=True, check=False,
        )
        assert result.returncode != 0
        assert "modulator:" in result.stderr
    missing = subprocess.run(
        [sys.executable, str(ROOT / "model" / "modulator.py"), str(tmp_path / "absent.json")],
        capture_output=True, text=True, check=False,
    )
    assert missing.returncode != 0
