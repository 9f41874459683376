#!/usr/bin/env python3
"""Plot the waveforms of one read: wake and en, the amplifier inputs, latch_clk and dout."""
import argparse

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIGNALS = ("wake", "en", "latch_clk", "ina", "inb", "dout", "dout_valid")


def load(path):
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != 2 * len(SIGNALS):
        raise SystemExit(f"{path}: {table.shape[1]} columns, expected {2 * len(SIGNALS)}")
    return table[:, 0] * 1e6, {name: table[:, 2 * k + 1] for k, name in enumerate(SIGNALS)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("wave", help="read_wave.txt of a read run")
    parser.add_argument("--title", required=True)
    parser.add_argument("--output", required=True)
    args = parser.parse_args()
    time, wave = load(args.wave)

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.0), sharex=True, gridspec_kw={"height_ratios": [1, 2, 1]})
    axes[0].plot(time, wave["wake"], label="wake")
    axes[0].plot(time, wave["en"], label="en")
    axes[0].plot(time, wave["latch_clk"], label="latch_clk", linewidth=0.6)
    axes[1].plot(time, wave["ina"], label="ina", linewidth=0.7)
    axes[1].plot(time, wave["inb"], label="inb", linewidth=0.7)
    axes[2].plot(time, wave["dout"], label="dout")
    axes[2].plot(time, wave["dout_valid"], label="dout_valid", linestyle="--")
    # the inputs while the analog section is powered, not its power-up and power-down
    on = np.nonzero(wave["en"] > 0.5 * wave["en"].max())[0]
    powered = (time > time[on[0]] + 3.0) & (time < time[on[-1]] - 0.5)
    inputs = np.concatenate([wave["ina"][powered], wave["inb"][powered]])
    axes[1].set_ylim(inputs.min() - 0.01, inputs.max() + 0.01)
    axes[0].set_ylabel("V")
    axes[1].set_ylabel("V")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    for axis in axes:
        axis.legend(fontsize=7, loc="upper right")
    axes[0].set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output, dpi=100)


if __name__ == "__main__":
    main()
