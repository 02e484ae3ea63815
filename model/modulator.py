#!/usr/bin/env python3
"""Praxel modulator model: every block with its non-ideal figures, stepped from clock edge to clock edge."""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import expm

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loop  # noqa: E402

TS = loop.TS
LSB = loop.LSB  # V differential at X_Q per code step
VOLTS_PER_CODE = 0.3  # V differential at the input per code
FULL_SCALE = 2.0  # codes
BAND = 500e3
CYCLES = 8192
SIGNAL_BIN = 39  # 152.3 kHz, so H3 (457 kHz) falls in band
WARMUP = 512
THRESHOLDS_V = (-0.3, -0.1, 0.1, 0.3)
ELEMENTS = 4

# scaling of the two integrators
R_IN, C1 = 20e3, 2e-12
FIRST_UNITY = TS / (R_IN * C1)  # rad per Ts
_coefficients, _ = loop.match_coefficients()
K1, K2, KH = _coefficients["k1"], _coefficients["k2"], _coefficients["kh"]
# One x1 unit is 0.3 V Ts/(R_in C1), so K1 gives R1 C_F.
LAST_UNITY = K1 * LSB / (VOLTS_PER_CODE * FIRST_UNITY)


IDEAL_AT_INFINITY = {"first_gain_db", "first_ugf_mhz", "last_gain_db", "last_ugf_mhz", "last_swing_1db_v"}


@dataclasses.dataclass(frozen=True)
class Parameters:
    """Block figures, ideal by default. Offsets are volts at X_Q, errors relative to the plan."""

    # integrators, as loop_first and loop_last print them
    first_gain_db: float = math.inf
    first_ugf_mhz: float = math.inf
    last_gain_db: float = math.inf
    last_ugf_mhz: float = math.inf
    last_swing_1db_v: float = math.inf
    rc_error: float = 0.0

    # quantizer and DACs
    comparator_offsets_v: tuple = (0.0, 0.0, 0.0, 0.0)
    dac1_errors: tuple = (0.0, 0.0, 0.0, 0.0)
    dac2_ratio: float = 1.0

    # G1 path as g1_path prints it
    g1_gain: float = 1.0
    g1_pole: float = math.exp(-3)

    # timing and noise
    excess_delay: float = 0.0  # Ts beyond the planned Ts/2
    thermal_noise_v_rthz: float = 0.0

    def __post_init__(self):
        for field in dataclasses.fields(self):
            value = getattr(self, field.name)
            if isinstance(field.default, tuple):
                if not isinstance(value, (tuple, list)) or len(value) != ELEMENTS:
                    raise ValueError(f"{field.name} needs a list of {ELEMENTS} values, got {value!r}")
                values = value
            else:
                values = (value,)
            for item in values:
                if isinstance(item, bool) or not isinstance(item, (int, float)):
                    raise ValueError(f"{field.name} is not a number: {item!r}")
                if math.isnan(item) or item == -math.inf:
                    raise ValueError(f"{field.name} is {item}")
                if math.isinf(item) and field.name not in IDEAL_AT_INFINITY:
                    raise ValueError(f"{field.name} must be finite")
            if isinstance(value, list):
                object.__setattr__(self, field.name, tuple(value))
        for name in ("first_gain_db", "last_gain_db", "first_ugf_mhz", "last_ugf_mhz", "last_swing_1db_v"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be above 0")
        if not 0 <= self.g1_pole < 1:
            raise ValueError("g1_pole must lie in [0, 1)")
        if not 0 <= self.excess_delay <= 1:
            raise ValueError("excess_delay must lie in [0, 1] Ts")
        if self.rc_error <= -1 or min(self.dac1_errors) <= -1:
            raise ValueError("rc_error and dac1_errors must stay above -1")
        if min(self.g1_gain, self.dac2_ratio, self.thermal_noise_v_rthz) < 0:
            raise ValueError("g1_gain, dac2_ratio and thermal_noise_v_rthz must not be negative")

    @classmethod
    def from_json(cls, path):
        """Every field must be given, and nothing else."""
        with open(path) as stream:
            values = json.load(stream)
        if not isinstance(values, dict):
            raise ValueError(f"{path} does not hold an object")
        names = {field.name for field in dataclasses.fields(cls)}
        missing, unknown = names - values.keys(), values.keys() - names
        if missing or unknown:
            raise ValueError(f"{path}: missing {sorted(missing)}, unknown {sorted(unknown)}")
        return cls(**values)


# blocks

def integrator_rates(unity, gain_db, ugf_mhz):
    """Leak and output pole, per Ts, of an active-RC integrator on a one-pole op-amp.

    I(s) = w_i/(s + w_i/A) * w_u/(s + w_u), the two real poles of the
    gain-error function GE(s) (Noise-Shaping Enhancement in Continuous-Time
    Delta-Sigma Modulators, Section 4.2, eq. 4.8 and 4.9). w_i is the
    integrator's unity frequency and w_u the unity-gain frequency of the
    loaded loop, the ugf_mhz of loop_first and loop_last.
    """
    leak = unity / 10 ** (gain_db / 20)
    pole = 2 * math.pi * ugf_mhz * 1e6 * TS
    return leak, pole


def compress(x_volts, swing_1db):
    """X_Q = V_s tanh(x/V_s), whose incremental gain 1 - (X_Q/V_s)^2 is 1 dB down at swing_1db.

    The gain falls with the output as in eq. 4.13 of the same thesis.
    """
    if math.isinf(swing_1db):
        return x_volts
    limit = swing_1db / math.sqrt(1 - 10 ** (-1 / 20))
    return limit * math.tanh(x_volts / limit)


def quantize(xq_volts, offsets):
    """Thermometer t_k = X_Q > threshold_k + offset_k; the code is the number of ones less 2."""
    return [xq_volts > threshold + offset for threshold, offset in zip(THRESHOLDS_V, offsets)]


class DataWeightedAveraging:
    """Element k is on when (k - pointer) mod 4 < ones, then the pointer steps by ones (rtl/praxel_logic.sv)."""

    def __init__(self):
        self.pointer = 0

    def select(self, ones):
        selects = [(element - self.pointer) % ELEMENTS < ones for element in range(ELEMENTS)]
        self.pointer = (self.pointer + ones) % ELEMENTS
        return selects


def thermometer_select(ones):
    """Elements 0 .. ones - 1, with no rotation."""
    return [element < ones for element in range(ELEMENTS)]


def dac1_level(selects, errors):
    """Push-pull elements: sum_k (sel_k - 1/2)(1 + e_k), which is the code when every e_k is 0."""
    return sum((selected - 0.5) * (1 + error) for selected, error in zip(selects, errors))


class EnhancementPath:
    """G1 as g1_path measures it: e[n] reaches X_Q[n + 1 + m] as g1_gain (1 - p) p^m e[n]."""

    def __init__(self, gain, pole):
        self.gain = gain
        self.pole = pole
        self.state = 0.0

    def hold(self, error):
        self.state = self.pole * self.state + self.gain * (1 - self.pole) * error


class LoopFilter:
    """Both integrators as one linear system, solved exactly from edge to edge.

    Time is in Ts, the input in codes, x1 in units of 0.3 V Ts/(R_in C1) and X_Q
    in LSB. With r = 1/(1 + rc_error):

        dw1/dt = r (u - d1) - a1 w1            first integrator, leak a1
        dx1/dt = b1 (w1 - x1)                  its op-amp (x1 = w1 if ideal)
        dq2/dt = r (K1 x1 - KH d2) + K2 dx1/dt - a2 q2
        dy/dt  = b2 (q2 - y)                   last op-amp (y = q2 if ideal)

    d1 is DAC1's level, which switches Ts/2 + excess_delay after each edge,
    and d2 is DAC2a's code less DAC2b's, DAC2b switching excess_delay after the
    edge. The inputs are held over each segment between those switching times,
    so one period maps the state as x[n + 1] = Phi x[n] + b_u u[n]
    + sum_k (B1_k d1[n - k] + B2_k c[n - k]).
    """

    def __init__(self, parameters):
        scale = 1 / (1 + parameters.rc_error)
        a1, b1 = integrator_rates(scale * FIRST_UNITY, parameters.first_gain_db, parameters.first_ugf_mhz)
        a2, b2 = integrator_rates(scale * LAST_UNITY, parameters.last_gain_db, parameters.last_ugf_mhz)

        names = ["w1"] + (["x1"] if math.isfinite(b1) else []) + ["q2"] + (["y"] if math.isfinite(b2) else [])
        index = {name: position for position, name in enumerate(names)}
        size = len(names)
        a = np.zeros((size, size))
        b = np.zeros((size, 3))  # inputs u, d1, d2

        # first integrator
        w1 = index["w1"]
        a[w1, w1] = -a1
        b[w1] = [scale, -scale, 0.0]
        x1 = index.get("x1", w1)
        if x1 != w1:
            a[x1, w1], a[x1, x1] = b1, -b1

        # last integrator, with the feedforward capacitor's charge K2 dx1/dt
        q2 = index["q2"]
        a[q2] = K2 * a[x1]
        b[q2] = K2 * b[x1]
        a[q2, x1] += scale * K1
        a[q2, q2] -= a2
        b[q2, 2] -= scale * KH * parameters.dac2_ratio
        y = index.get("y", q2)
        if y != q2:
            a[y, q2], a[y, y] = b2, -b2

        self.output = np.zeros(size)
        self.output[y] = 1.0
        self.a, self.b = a, b
        self._period_map(parameters.excess_delay)

    def _period_map(self, delay):
        size = len(self.output)
        dac1_edge = (0.5 + delay) % 1
        dac2b_edge = delay % 1
        bounds = sorted({0.0, dac1_edge, dac2b_edge, 1.0})
        segments = []
        for start, end in zip(bounds[:-1], bounds[1:]):
            middle = (start + end) / 2
            # lag in periods of the code that drives DAC1 (and DAC2a), and DAC2b
            segments.append((start, end, -math.floor(middle - 0.5 - delay), -math.floor(middle - 1 - delay)))
        self.lags = max(segment[3] for segment in segments) + 1
        self.phi = expm(self.a)
        self.b_input = np.zeros(size)
        self.b_level = np.zeros((size, self.lags))
        self.b_code = np.zeros((size, self.lags))
        for start, end, lag_a, lag_b in segments:
            augmented = np.zeros((size + 3, size + 3))
            augmented[:size, :size] = self.a
            augmented[:size, size:] = self.b
            step = expm(augmented * (end - start))
            drive = expm(self.a * (1 - end)) @ step[:size, size:]
            self.b_input += drive[:, 0]
            self.b_level[:, lag_a] += drive[:, 1]
            self.b_code[:, lag_a] += drive[:, 2]
            self.b_code[:, lag_b] -= drive[:, 2]


@dataclasses.dataclass
class Run:
    codes: np.ndarray
    xq_volts: np.ndarray  # at each decision
    dac1_levels: np.ndarray  # DAC1 output in codes


def simulate(inputs, parameters=Parameters(), dwa=True, seed=1):
    """Codes for inputs in codes (0.3 V differential is 1), each held from its edge to the next."""
    inputs = np.asarray(inputs, dtype=float)
    count = len(inputs)
    loop_filter = LoopFilter(parameters)
    enhancement = EnhancementPath(parameters.g1_gain, parameters.g1_pole)
    rotation = DataWeightedAveraging()
    select = rotation.select if dwa else thermometer_select

    # input-referred thermal noise, averaged over each period
    sigma = parameters.thermal_noise_v_rthz / math.sqrt(2 * TS) / VOLTS_PER_CODE
    if sigma > 0:
        inputs = inputs + sigma * np.random.default_rng(seed).standard_normal(count)

    lags = loop_filter.lags
    levels = np.zeros(count + lags - 1)  # newest at index n + lags - 1
    codes = np.zeros(count + lags - 1)
    xq_volts = np.zeros(count)
    b_level = loop_filter.b_level[:, ::-1]
    b_code = loop_filter.b_code[:, ::-1]
    state = np.zeros(len(loop_filter.output))
    for n in range(count):
        xq = compress(LSB * (loop_filter.output @ state + enhancement.state), parameters.last_swing_1db_v)
        ones = sum(quantize(xq, parameters.comparator_offsets_v))
        code = ones - 2
        newest = n + lags - 1
        codes[newest] = code
        levels[newest] = dac1_level(select(ones), parameters.dac1_errors)
        xq_volts[n] = xq
        enhancement.hold(xq / LSB - code)  # DAC3 takes the code's level off the held X_Q
        state = (loop_filter.phi @ state + loop_filter.b_input * inputs[n]
                 + b_level @ levels[n : n + lags] + b_code @ codes[n : n + lags])
    return Run(codes[lags - 1 :], xq_volts, levels[lags - 1 :])


# linear loop, quantizer taken as its code plus an error q

def transfer_functions(parameters, frequencies):
    """STF and NTF at frequencies (Hz) of the loop with the quantizer taken as gain 1.

    v = (H_u u + (1 - G) q)/(1 + L), with H_u the input's path to X_Q, L the
    DACs' and G(z) = g1_gain (1 - p) z^-1/(1 - p z^-1) the G1 path's. DAC1 is
    taken at its mean element error.
    """
    loop_filter = LoopFilter(parameters)
    mean_error = float(np.mean(parameters.dac1_errors))
    size = len(loop_filter.output)
    delays = np.arange(loop_filter.lags)
    stf, ntf = [], []
    for frequency in np.atleast_1d(frequencies):
        z = np.exp(2j * np.pi * frequency * TS)
        resolvent = np.linalg.inv(z * np.eye(size) - loop_filter.phi)
        feedback = (loop_filter.b_level * (1 + mean_error) + loop_filter.b_code) @ z ** (-delays.astype(float))
        input_path = loop_filter.output @ resolvent @ loop_filter.b_input
        loop_gain = -loop_filter.output @ resolvent @ feedback
        pole = parameters.g1_pole
        enhancement = parameters.g1_gain * (1 - pole) / (z - pole)
        stf.append(input_path / (1 + loop_gain))
        ntf.append((1 - enhancement) / (1 + loop_gain))
    return np.array(stf), np.array(ntf)


def closed_loop_poles(parameters):
    """Poles of the loop without G1, whose own pole is g1_pole, from the state and the code history."""
    loop_filter = LoopFilter(parameters)
    size, lags = len(loop_filter.output), loop_filter.lags
    mean_error = float(np.mean(parameters.dac1_errors))
    feedback = loop_filter.b_level * (1 + mean_error) + loop_filter.b_code
    matrix = np.zeros((size + lags - 1, size + lags - 1))
    matrix[:size, :size] = loop_filter.phi + np.outer(feedback[:, 0], loop_filter.output)
    matrix[:size, size:] = feedback[:, 1:]
    if lags > 1:
        matrix[size, :size] = loop_filter.output
        matrix[size + 1 :, size : size + lags - 2] = np.eye(lags - 2)
    return np.linalg.eigvals(matrix)


# figures

def sine(amplitude_dbfs=-3.0, cycles=CYCLES, signal_bin=SIGNAL_BIN, warmup=WARMUP):
    cycle = np.arange(-warmup, cycles)
    return FULL_SCALE * 10 ** (amplitude_dbfs / 20) * np.sin(2 * np.pi * signal_bin / cycles * cycle)


def band_power(codes):
    """One-sided power per bin (codes^2) through bin N/64 (500 kHz), Hann window."""
    window = np.hanning(len(codes))
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2 * 2 / (len(codes) * np.sum(window**2))
    return spectrum[: int(round(len(codes) * BAND * TS)) + 1]


def signal_and_noise(codes, signal_bin=SIGNAL_BIN, exclude_harmonics=False):
    """Signal power (its bin and two either side) and in-band power left, from bin 2 up."""
    power = band_power(codes)
    wanted = np.zeros(len(power), dtype=bool)
    wanted[2:] = True
    signal_bins = slice(signal_bin - 2, signal_bin + 3)
    wanted[signal_bins] = False
    if exclude_harmonics:
        for harmonic in range(2, len(power) // signal_bin + 1):
            wanted[harmonic * signal_bin - 2 : harmonic * signal_bin + 3] = False
    return float(np.sum(power[signal_bins])), float(np.sum(power[wanted]))


def record(parameters, **options):
    """The -3 dBFS sine record after warm-up."""
    run = simulate(sine(), parameters, **options)
    return Run(run.codes[WARMUP:], run.xq_volts[WARMUP:], run.dac1_levels[WARMUP:])


def ratio_db(numerator, denominator):
    return 10 * math.log10(numerator / denominator)


def sndr_db(parameters=Parameters(), **options):
    return ratio_db(*signal_and_noise(record(parameters, **options).codes))


def quantization_noise(parameters, **options):
    """In-band power of the sine record apart from the signal and its harmonics, thermal noise off."""
    quiet = dataclasses.replace(parameters, thermal_noise_v_rthz=0.0)
    return signal_and_noise(record(quiet, **options).codes, exclude_harmonics=True)[1]


def qnoise_reduction_db(parameters=Parameters(), **options):
    """In-band quantization noise without the G1 path over that with it, in dB."""
    without = quantization_noise(dataclasses.replace(parameters, g1_gain=0.0), **options)
    return ratio_db(without, quantization_noise(parameters, **options))


def figures(parameters):
    """The model's figures for the -3 dBFS record, one run with G1 and one without."""
    with_g1 = record(parameters)
    without_g1 = record(dataclasses.replace(parameters, g1_gain=0.0))
    if parameters.thermal_noise_v_rthz > 0:
        reduction = qnoise_reduction_db(parameters)
    else:
        reduction = ratio_db(signal_and_noise(without_g1.codes, exclude_harmonics=True)[1],
                             signal_and_noise(with_g1.codes, exclude_harmonics=True)[1])
    return {
        "sndr_db": ratio_db(*signal_and_noise(with_g1.codes)),
        "sndr_without_g1_db": ratio_db(*signal_and_noise(without_g1.codes)),
        "qnoise_reduction_db": reduction,
        "xq_peak_v": float(np.max(np.abs(with_g1.xq_volts))),
        "input_khz": SIGNAL_BIN / (CYCLES * TS) / 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parameters", nargs="?", help="JSON file with every field of Parameters")
    arguments = parser.parse_args(argv)
    try:
        parameters = Parameters.from_json(arguments.parameters) if arguments.parameters else Parameters()
    except (OSError, ValueError, TypeError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.5g}")
    if parameters.thermal_noise_v_rthz > 0:
        print(f"note: sndr_db and sndr_without_g1_db include input-referred thermal noise of "
              f"{parameters.thermal_noise_v_rthz * 1e9:.1f} nV/rtHz, an estimate from .noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
