#!/usr/bin/env python3
"""Plot the model's inter-chip FHD histogram, its bit error rate at the eight conditions, and what the
enrolment margin trades between the kept share and the kept bits' error rate."""
import argparse
import json
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model.conditions import READS  # noqa: E402

BER_LIMIT_PCT = 2.0
KEPT_SHARE_LIMIT = 0.9
KEPT_BER_LIMIT_PCT = 0.01
MARGIN_SHARES = (0.03, 0.04, 0.05, 0.06, 0.07)


def load(folder):
    with open(os.path.join(folder, "model.json")) as handle:
        return json.load(handle)


def label(folder):
    return os.path.basename(os.path.normpath(folder)).replace("_sample_", ", sample ")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="model run folders holding model.json")
    parser.add_argument("--run", required=True, help="the run that made the figures, for the titles")
    parser.add_argument("--output", required=True, help="folder for model_fhd.png, model_ber.png and model_margin.png")
    args = parser.parse_args()
    runs = [(label(folder), load(folder)) for folder in args.folders]

    figure, axis = plt.subplots(figsize=(6.4, 3.2))
    # one bin a bit, since a distance is a whole number of bits over 256
    bins = (np.arange(90, 168) - 0.5) / 256
    for name, run in runs:
        axis.hist(run["fhd_values"], bins=bins, histtype="step", label=f"{name}, mean {run['figures']['fhd']:.4f}")
    axis.set_xlabel("fractional Hamming distance between two chips")
    axis.set_ylabel("chip pairs")
    axis.set_title(f"1000 model chips of 256 bits ({args.run})", fontsize=9)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(args.output, "model_fhd.png"), dpi=100)

    figure, axis = plt.subplots(figsize=(6.4, 3.4))
    names = [condition.name for condition in READS]
    width = 0.8 / len(runs)
    for k, (name, run) in enumerate(runs):
        rates = [run["figures"][f"ber_pct_{condition.replace('.', 'p')}"] for condition in names]
        axis.bar(np.arange(len(names)) + (k - (len(runs) - 1) / 2) * width, rates, width, label=name)
    axis.axhline(BER_LIMIT_PCT, color="black", linewidth=0.8, linestyle="--", label="limit")
    axis.set_xticks(np.arange(len(names)))
    axis.set_xticklabels([name.replace("_", "\n") for name in names], fontsize=7)
    axis.set_ylabel("bit error rate (%)")
    axis.set_title(f"against enrolment at 27 C and 1.8 V, model ({args.run})", fontsize=9)
    axis.legend(fontsize=6, ncol=3)
    figure.tight_layout()
    figure.savefig(os.path.join(args.output, "model_ber.png"), dpi=100)

    figure, (share_axis, rate_axis) = plt.subplots(1, 2, figsize=(6.4, 3.0))
    for name, run in runs:
        labels = [f"{share:.2f}".replace(".", "p") for share in MARGIN_SHARES]
        kept = [run["figures"][f"kept_share_margin_{label}"] for label in labels]
        rates = [max(run["figures"][f"kept_ber_pct_margin_{label}"], 1e-7) for label in labels]
        share_axis.plot(MARGIN_SHARES, kept, marker="o", markersize=3, label=name)
        rate_axis.semilogy(MARGIN_SHARES, rates, marker="o", markersize=3, label=name)
    share_axis.axhline(KEPT_SHARE_LIMIT, color="black", linewidth=0.8, linestyle="--")
    rate_axis.axhline(KEPT_BER_LIMIT_PCT, color="black", linewidth=0.8, linestyle="--")
    for axis in (share_axis, rate_axis):
        axis.axvline(0.05, color="grey", linewidth=0.8, linestyle=":")
        axis.set_xlabel("margin current over the tune unit")
    share_axis.set_ylabel("share of cells kept")
    rate_axis.set_ylabel("worst error rate of kept bits (%)")
    share_axis.legend(fontsize=6)
    figure.suptitle(f"enrolment at 27 C and 1.8 V, 1000 model chips ({args.run})", fontsize=9)
    figure.tight_layout()
    figure.savefig(os.path.join(args.output, "model_margin.png"), dpi=100)


if __name__ == "__main__":
    main()
