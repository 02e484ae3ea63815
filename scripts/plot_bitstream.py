"""Plot of a whole-circuit run: output code and X_Q, from the bench's bits.txt."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

import bitstream  # noqa: E402


def main(source, target):
    table = bitstream.read_table(source)
    level = np.max(table["v(clk)"]) / 2
    edges = bitstream.crossings(table["time"], table["v(clk)"], level)
    edges = edges[edges > table["time"][0]]
    codes = bitstream.codes_at(table, edges, level)
    valid = bitstream.crossings(table["time"], table["v(data_valid)"], level)
    release = bitstream.crossings(table["time"], table["v(pd)"], level, rising=False)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 3.6), sharex=True, dpi=100)
    top.step(edges * 1e6, codes, where="post", linewidth=0.6, color="tab:blue")
    top.set_ylabel("code")
    top.set_yticks([-2, -1, 0, 1, 2])
    bottom.plot(table["time"] * 1e6, table["xq"], linewidth=0.5, color="tab:red")
    bottom.set_ylabel("X_Q (V diff)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        for time in release[:1]:
            axis.axvline(time * 1e6, color="gray", linestyle=":", linewidth=0.8)
        for time in valid[:1]:
            axis.axvline(time * 1e6, color="green", linestyle="--", linewidth=0.8)
        axis.grid(True, linewidth=0.3)
    top.set_title("pd release (dotted), data_valid (dashed)", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
