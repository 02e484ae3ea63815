"""Figures of the whole-circuit benches from the output codes that the deck wrote to bits.txt."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

VOLTS_PER_CODE = 0.3  # differential input for one code step
FULL_SCALE = 0.6
WINDOW = 128
COLUMNS = ("time", "v(clk)", "v(pd)", "v(data_valid)", "v(code2)", "v(code1)", "v(code0)", "xq")


class BadInput(Exception):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}") from None
    names = lines[0].split()
    missing = [name for name in COLUMNS if name not in names]
    if missing:
        raise BadInput(f"{path} has no column {', '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BadInput(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) < 2:
        raise BadInput(f"{path} holds no complete table")
    return {name: rows[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, rising=True):
    """Times at which wave crosses level, interpolated between points."""
    above = wave > level
    index = np.flatnonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def codes_at(table, times, level):
    """Two's-complement codes at the given times. A code outside -2..2 is an error."""
    bits = [np.interp(times, table["time"], table[f"v(code{bit})"]) > level for bit in (2, 1, 0)]
    codes = 4 * bits[0] + 2 * bits[1] + bits[2]
    codes = np.where(codes >= 4, codes - 8, codes)
    if np.any(np.abs(codes) > 2):
        raise BadInput(f"codes outside -2..2: {sorted(set(codes[np.abs(codes) > 2].tolist()))}")
    return codes


def window(table):
    """The first 128 rising clock edges after data_valid rises, and the logic level."""
    level = np.max(table["v(clk)"]) / 2
    valid = crossings(table["time"], table["v(data_valid)"], level)
    if len(valid) == 0:
        raise BadInput("data_valid never rises")
    edges = crossings(table["time"], table["v(clk)"], level)
    edges = edges[edges > valid[0]][:WINDOW]
    if len(edges) < WINDOW:
        raise BadInput(f"only {len(edges)} clock edges after data_valid, {WINDOW} needed")
    return edges, level


def dc_error_pct(codes, input_volts):
    """Error of the average code against the input, in % of full scale."""
    return (np.mean(codes) * VOLTS_PER_CODE - input_volts) / FULL_SCALE * 100


def sine_amplitude(codes, times, frequency):
    """Amplitude in volts of the sine at frequency fitted, with an offset, to the codes."""
    phase = 2 * np.pi * frequency * times
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(phase)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, codes * VOLTS_PER_CODE, rcond=None)
    return float(np.hypot(sine, cosine))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("mode", choices=("dc", "sine"))
    parser.add_argument("--input", type=float, help="DC input, volts differential")
    parser.add_argument("--dbfs", type=float, help="sine level, dB below full scale")
    parser.add_argument("--frequency", type=float, help="sine frequency, Hz")
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bits.txt"))
    arguments = parser.parse_args(argv)
    try:
        table = read_table(arguments.file)
        edges, level = window(table)
        codes = codes_at(table, edges, level)
    except BadInput as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    held = np.interp(edges, table["time"], table["xq"])
    print(f"mean_code = {np.mean(codes):.6f}")
    print(f"xq_ac_rms_v = {np.std(held):.6f}")
    # The rows bound the size of an error, so it is printed without its sign too.
    if arguments.mode == "dc":
        error = dc_error_pct(codes, arguments.input)
        print(f"signed_error_pct = {error:.4f}")
        print(f"error_pct = {abs(error):.4f}")
    else:
        amplitude = sine_amplitude(codes, edges, arguments.frequency)
        error = (amplitude / (FULL_SCALE * 10 ** (arguments.dbfs / 20)) - 1) * 100
        print(f"amplitude_v = {amplitude:.6f}")
        print(f"signed_gain_error_pct = {error:.4f}")
        print(f"gain_error_pct = {abs(error):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
