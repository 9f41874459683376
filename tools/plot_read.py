#!/usr/bin/env python3
"""Plot the branch-current differences of a read and the bits that came out."""
import argparse
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import read_post  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="read run folders holding read_cells.txt and read_bits.txt")
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()

    threshold = read_post.JUDGED_SIGMAS * read_post.OFFSET_SIGMA_NA
    figure, axes = plt.subplots(len(args.folders), 1, figsize=(6.4, 1.9 * len(args.folders) + 0.6),
                                sharex=True, squeeze=False)
    for axis, folder in zip(axes[:, 0], args.folders):
        cells, bits, _ = read_post.load(folder)
        columns = sorted(cells)
        difference = [(cells[column][0] - cells[column][1]) * 1e9 for column in columns]
        colours = ["tab:red" if bits[column] else "tab:blue" for column in columns]
        axis.bar(columns, difference, color=colours)
        axis.axhspan(-threshold, threshold, color="0.85", zorder=0)
        axis.axhline(0, color="0.3", linewidth=0.6)
        axis.set_ylabel("IA - IB (nA)")
        axis.set_title(f"{os.path.basename(os.path.normpath(folder))}: red bit 1, blue bit 0, grey band within 3 offset sigmas",
                       fontsize=8)
    axes[-1, 0].set_xlabel("column")
    axes[-1, 0].set_xticks(range(read_post.COLUMNS))
    figure.suptitle(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=90)


if __name__ == "__main__":
    main()
