"""Praxel loop: coefficients matched to the target NTF, element values, and a time-stepped loop."""

import numpy as np
from scipy.signal import lfilter

TS = 31.25e-9
LSB = 0.2  # volts differential at X_Q for one code step
NTF_POLES = (1.0, -1.219, 0.448)  # denominator of the base NTF in z^-1
SUBSTEPS = 64


def target_loop_filter(samples):
    """Impulse response of L(z) = 1/NTF - 1 at z^-1 .. z^-samples."""
    numerator = np.polysub(NTF_POLES, np.polymul([1, -1], [1, -1]))
    impulse = np.zeros(samples + 1)
    impulse[0] = 1.0
    return lfilter(numerator, np.polymul([1, -1], [1, -1]), impulse)[1:]


def pulse_responses(samples, substeps=SUBSTEPS, dac2b_start=1.0, retimed_delay=0.0):
    """X at t = 1 .. samples (in Ts) for a unit code at t = 0, one column per path.

    Paths: K1 (DAC1 through both integrators), K2 (DAC1 through the feedforward
    capacitor) and KH (DAC2a from Ts/2 to 3Ts/2 less DAC2b from Ts to 2Ts).
    Each column is for a coefficient of 1, with the loop's negative sign.
    retimed_delay (in Ts) moves DAC1 and DAC2a, which leave the same latch.
    """
    dt = 1.0 / substeps
    times = (np.arange(samples * substeps) + 0.5) * dt
    start = 0.5 + retimed_delay
    dac1 = ((times >= start) & (times < start + 1)).astype(float)
    dac2 = dac1 - ((times >= dac2b_start) & (times < dac2b_start + 1))
    first = -np.cumsum(dac1) * dt
    integrating = np.cumsum(first) * dt
    direct = -np.cumsum(dac2) * dt
    at_sample = np.arange(1, samples + 1) * substeps - 1
    return np.column_stack([integrating[at_sample], first[at_sample], direct[at_sample]])


def match_coefficients(samples=12, substeps=1024, dac2b_start=1.0):
    """K1, K2, KH that make the sampled loop equal to the target loop filter, and the worst residue."""
    responses = -pulse_responses(samples, substeps, dac2b_start)
    target = target_loop_filter(samples)
    coefficients, *_ = np.linalg.lstsq(responses, target, rcond=None)
    return dict(zip(("k1", "k2", "kh"), coefficients)), float(np.max(np.abs(responses @ coefficients - target)))


def ntf_peak(k1, k2, kh, retimed_delay=0.0, substeps=1024):
    """Largest |NTF| on the unit circle with DAC1 and DAC2a late by retimed_delay (in Ts).

    Once the pulses have ended, each path's response is at most a ramp, so
    L(z) (1 - z^-1)^2 is a short polynomial P and NTF = (1 - z^-1)^2 / ((1 - z^-1)^2 + P).
    """
    taps = -pulse_responses(8, substeps, retimed_delay=retimed_delay) @ np.array([k1, k2, kh])
    polynomial = np.convolve(np.concatenate([[0.0], taps]), [1, -2, 1])[:9]
    if np.max(np.abs(polynomial[5:])) > 1e-9:
        raise ValueError(f"retimed_delay {retimed_delay} Ts leaves L(z) (1 - z^-1)^2 longer than 5 taps")
    denominator = polynomial[:5] + np.array([1, -2, 1, 0, 0])
    powers = np.exp(-1j * np.outer(np.linspace(0, np.pi, 2001), np.arange(5)))
    return float(np.max(np.abs(powers[:, :3] @ np.array([1, -2, 1]) / (powers @ denominator))))


def elements(k1, k2, kh, c1=2e-12, c_f=0.25e-12, i_ref=15e-6):
    """Element values for the coefficients, with DAC1 elements of i_ref/4."""
    first_gain = 2 * (i_ref / 2) * TS / c1  # x1 differential volts for one code held for Ts
    return {
        "x1_volts_per_unit": first_gain,
        "r1_ohm": first_gain * TS / (LSB * k1 * c_f),
        "c_ff_farad": LSB * k2 * c_f / first_gain,
        "i_u2_amp": kh * LSB * c_f / (2 * TS) / 2,
    }


def enhancement_pole(c_s=2e-12, c_g=0.25e-12, r_g=41.7e3):
    """Pole of Geq1 with the hold capacitor in series with C_g."""
    series = c_s * c_g / (c_s + c_g)
    return 1 - c_s / (c_s + c_g) * (1 - np.exp(-TS / (r_g * series)))


def simulate(inputs, k1, k2, kh, pole=None, levels=2, substeps=SUBSTEPS):
    """Time-stepped loop. inputs are in codes (0.3 V differential is 1).

    Returns the codes, X_Q at the sampling instants (LSB) and the largest
    excursions of the first integrator (units of x1_volts_per_unit) and of X_Q.
    pole is the G1 path's pole, or None for no G1 path.
    """
    dt = 1.0 / substeps
    first = integral = direct = g1 = 0.0
    held_error = 0.0
    retimed = 0.0
    codes, samples, first_peak, x_peak = [], [], 0.0, 0.0
    lag = -np.log(pole) if pole else None  # per Ts
    for value in inputs:
        x = k2 * first + k1 * integral + direct + g1
        code = float(np.clip(np.round(x), -levels, levels))
        codes.append(code)
        samples.append(x)
        if pole is not None:
            held_error = x - code
        for step in range(substeps):
            late = step >= substeps // 2
            dac1 = code if late else retimed
            dac2 = code - retimed if late else 0.0
            first += (value - dac1) * dt
            integral += first * dt
            direct -= kh * dac2 * dt
            if lag is not None:
                g1 += (held_error - g1) * lag * dt
            x = k2 * first + k1 * integral + direct + g1
            first_peak = max(first_peak, abs(first))
            x_peak = max(x_peak, abs(x))
        retimed = code
    return np.array(codes), np.array(samples), first_peak, x_peak


def sndr_db(codes, signal_bin, band_fraction=1 / 64):
    """SNDR over the band, Hann window, signal taken as its bin and two either side."""
    window = np.hanning(len(codes))
    spectrum = np.abs(np.fft.rfft(codes * window)) ** 2
    band = spectrum[1 : int(len(codes) * band_fraction) + 1]
    signal_bins = slice(signal_bin - 3, signal_bin + 2)
    signal = np.sum(band[signal_bins])
    return 10 * np.log10(signal / (np.sum(band) - signal))


if __name__ == "__main__":
    coefficients, residue = match_coefficients()
    print(" ".join(f"{name} = {value:.4f}" for name, value in coefficients.items()), f"residue = {residue:.2g}")
    for name, value in elements(**coefficients).items():
        print(f"{name} = {value:.4g}")
    print(f"pole = {enhancement_pole():.3f}")
    count = 1 << 14
    cycle = np.arange(count)
    sine = 2 * 10 ** (-3 / 20) * np.sin(2 * np.pi * 37 / count * cycle)
    for label, pole in (("with_g1", enhancement_pole()), ("without_g1", None)):
        codes, samples, first_peak, x_peak = simulate(sine, pole=pole, **coefficients)
        print(f"{label}: first_peak = {first_peak:.2f} x_peak_lsb = {x_peak:.2f} sndr_db = {sndr_db(codes, 37):.1f}")
