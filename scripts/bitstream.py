"""Figures of the whole-circuit benches from the output codes that the deck wrote to bits.txt."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

VOLTS_PER_CODE = 0.3  # differential input for one code step
FULL_SCALE = 0.6
WINDOW = 128
THRESHOLDS = (-0.3, -0.1, 0.1, 0.3)  # ideal comparisons at X_Q, volts differential
GUARD = 0.03  # X_Q this close to a threshold may give either code
CODE_COLUMNS = ("time", "v(clk)", "v(data_valid)", "v(code2)", "v(code1)", "v(code0)")
SELECT_COLUMNS = ("sel0", "sel1", "sel2", "sel3")
LOOP_COLUMNS = CODE_COLUMNS + ("v(pd)", "xq", "clkq", "reset") + SELECT_COLUMNS


class BadInput(Exception):
    pass


def read_table(path, columns=LOOP_COLUMNS):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}") from None
    names = lines[0].split()
    missing = [name for name in columns if name not in names]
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


def edges_after_valid(table, wake=1):
    """Every rising clock edge after data_valid rises for the wake-th time, and the logic level."""
    level = np.max(table["v(clk)"]) / 2
    valid = crossings(table["time"], table["v(data_valid)"], level)
    if len(valid) < wake:
        raise BadInput(f"data_valid rises {len(valid)} times, not {wake}")
    edges = crossings(table["time"], table["v(clk)"], level)
    return edges[edges > valid[wake - 1]], level


def window(table, wake=1):
    """The first 128 rising clock edges after data_valid rises for the wake-th time, and the logic level."""
    edges, level = edges_after_valid(table, wake)
    if len(edges) < WINDOW:
        raise BadInput(f"only {len(edges)} clock edges after data_valid, {WINDOW} needed")
    return edges[:WINDOW], level


def select_errors(table, edges, level):
    """Edges at which the DAC selects do not hold code + 2 ones.

    Selects and code both change on the falling edge, so at a rising edge
    they belong to the same decision.
    """
    if len(edges) == 0:
        raise BadInput("no clock edge to check the selects at")
    ones = sum(np.interp(edges, table["time"], table[name]) > level for name in SELECT_COLUMNS)
    return int(np.count_nonzero(ones != codes_at(table, edges, level) + 2))


def ideal_codes(xq):
    """Codes of X_Q against the ideal thresholds, and whether X_Q is clear of them by the guard band."""
    codes = np.searchsorted(THRESHOLDS, xq) - 2
    clear = np.min(np.abs(np.subtract.outer(xq, THRESHOLDS)), axis=1) > GUARD
    return codes, clear


def code_errors(table, edges, level):
    """Decisions after data_valid whose code disagrees with X_Q at the decision instant, and how many were judged.

    The comparators decide on the rising edge of clkq and the logic passes
    the code on at the falling edge after it, so the code is read three
    quarters of a period after the decision.
    """
    decisions = crossings(table["time"], table["clkq"], level)
    period = np.median(np.diff(edges))
    decisions = decisions[(decisions > edges[0] - period) & (decisions < table["time"][-1] - period)]
    if len(decisions) == 0:
        raise BadInput("no quantizer clock edge after data_valid")
    wanted, clear = ideal_codes(np.interp(decisions, table["time"], table["xq"]))
    given = codes_at(table, decisions + 0.75 * period, level)
    return int(np.count_nonzero((given != wanted) & clear)), int(np.count_nonzero(clear))


def recovery_cycles(codes, input_volts, average=32, limit_pct=2.0):
    """Edges from the first one given until the average of the next 32 codes is within 2 % of full scale."""
    for start in range(len(codes) - average + 1):
        if abs(dc_error_pct(codes[start : start + average], input_volts)) <= limit_pct:
            return start
    raise BadInput(f"no {average}-cycle average within {limit_pct} % of {input_volts} V")


def peak_after_release(table, end, level):
    """Largest |X_Q| from the fall of reset to end."""
    release = crossings(table["time"], table["reset"], level, rising=False)
    if len(release) == 0:
        raise BadInput("reset never falls")
    span = (table["time"] >= release[-1]) & (table["time"] <= end)
    return float(np.max(np.abs(table["xq"][span])))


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
    parser.add_argument("mode", choices=("dc", "sine", "overload", "selects"))
    parser.add_argument("--input", type=float, help="DC input (after the step for overload), volts differential")
    parser.add_argument("--dbfs", type=float, help="sine level, dB below full scale")
    parser.add_argument("--frequency", type=float, help="sine frequency, Hz")
    parser.add_argument("--step", type=float, help="time of the input step for overload, seconds")
    parser.add_argument("--wake", type=int, default=1, help="window after the wake-th rise of data_valid")
    parser.add_argument("--file", help="wrdata file (default bits.txt, or selects.txt, in SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    default = "selects.txt" if arguments.mode == "selects" else "bits.txt"
    path = arguments.file or os.path.join(os.environ.get("SIGNOFF_DIR", "."), default)
    try:
        if arguments.mode == "selects":
            table = read_table(path, CODE_COLUMNS + SELECT_COLUMNS)
            edges, level = edges_after_valid(table)
            print(f"select_errors = {select_errors(table, edges, level)}")
            print(f"selects_checked = {len(edges)}")
            return 0
        table = read_table(path)
        edges, level = window(table, arguments.wake)
        codes = codes_at(table, edges, level)
        every_edge, _ = edges_after_valid(table, arguments.wake)
        selects_wrong = select_errors(table, every_edge, level)
        codes_wrong, codes_judged = code_errors(table, every_edge, level)
        peak = peak_after_release(table, edges[-1], level)
        if arguments.mode == "overload":
            after = every_edge[every_edge > arguments.step]
            recovery = recovery_cycles(codes_at(table, after, level), arguments.input)
    except BadInput as error:
        print(f"bitstream: {error}", file=sys.stderr)
        return 1
    held = np.interp(edges, table["time"], table["xq"])
    print(f"mean_code = {np.mean(codes):.6f}")
    print(f"xq_ac_rms_v = {np.std(held):.6f}")
    print(f"select_errors = {selects_wrong}")
    print(f"code_errors = {codes_wrong}")
    print(f"codes_judged = {codes_judged}")
    print(f"xq_peak_after_release_v = {peak:.6f}")
    # The rows bound the size of an error, so it is printed without its sign too.
    if arguments.mode == "dc":
        error = dc_error_pct(codes, arguments.input)
        print(f"signed_error_pct = {error:.4f}")
        print(f"error_pct = {abs(error):.4f}")
    elif arguments.mode == "sine":
        amplitude = sine_amplitude(codes, edges, arguments.frequency)
        error = (amplitude / (FULL_SCALE * 10 ** (arguments.dbfs / 20)) - 1) * 100
        print(f"amplitude_v = {amplitude:.6f}")
        print(f"signed_gain_error_pct = {error:.4f}")
        print(f"gain_error_pct = {abs(error):.4f}")
    else:
        print(f"recovery_cycles = {recovery}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
