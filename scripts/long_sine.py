"""In-band SNDR of a long whole-circuit sine record, beside the time-stepped loop on the same input."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import bitstream  # noqa: E402
import loop  # noqa: E402


def sndr_at(codes, frequency, period):
    """In-band SNDR of codes with the sine at frequency, from the bin nearest to it."""
    signal_bin = int(round(frequency * period * len(codes)))
    return loop.sndr_db(codes, signal_bin)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cycles", type=int, default=2048)
    parser.add_argument("--dbfs", type=float, required=True)
    parser.add_argument("--frequency", type=float, required=True)
    parser.add_argument("--file", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bits.txt"))
    arguments = parser.parse_args(argv)
    try:
        table = bitstream.read_table(arguments.file)
        edges, level = bitstream.edges_after_valid(table)
        if len(edges) < arguments.cycles:
            raise bitstream.BadInput(f"only {len(edges)} clock edges after data_valid, {arguments.cycles} needed")
        edges = edges[: arguments.cycles]
        codes = bitstream.codes_at(table, edges, level)
    except bitstream.BadInput as error:
        print(f"long_sine: {error}", file=sys.stderr)
        return 1
    period = float(np.median(np.diff(edges)))
    # the same sine in codes at the same instants, into the ideal loop with and without G1
    amplitude = bitstream.FULL_SCALE * 10 ** (arguments.dbfs / 20) / bitstream.VOLTS_PER_CODE
    inputs = amplitude * np.sin(2 * np.pi * arguments.frequency * edges)
    coefficients, _ = loop.match_coefficients()
    with_g1, *_ = loop.simulate(inputs, pole=loop.enhancement_pole(), **coefficients)
    without_g1, *_ = loop.simulate(inputs, pole=None, **coefficients)
    print(f"sndr_db = {sndr_at(codes, arguments.frequency, period):.2f}")
    print(f"loop_sndr_db = {sndr_at(with_g1, arguments.frequency, period):.2f}")
    print(f"loop_without_g1_sndr_db = {sndr_at(without_g1, arguments.frequency, period):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
