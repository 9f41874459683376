import json
import os
import sys

import numpy as np

from model import agreement, blocks, decks, metrics, population
from model.conditions import ENROLMENT, MEASURED, READS, Condition, weights
from model.statistics import fit

CHIPS = 1000
CHIP_SEED = 1


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SystemExit(f"model: {', '.join(missing)} not set; run it as a signoff command bench")
    header, netlist, folder, temp, vdd = (os.environ[name] for name in names)
    return header, netlist, folder, Condition("corner", float(temp), float(vdd))


def block_runs(header, netlist, folder, corner):
    blocks.simulate("cells", decks.cells(header, netlist), folder)
    blocks.simulate("readouts", decks.readouts(header, netlist), folder)
    blocks.simulate("noise", decks.noise(header, netlist), folder)
    blocks.simulate("agreement", decks.agreement(header, netlist, corner), folder)


def amplifier_inputs(folder, corner):
    """The model's amplifier input for the 16 cells of the read at the corner's own condition:
    their currents carried there from the six measured conditions, through the fitted
    pseudo-resistors of the same readout."""
    ia, ib = blocks.cell_conditions(folder)
    cells, sweep = blocks.read_cells(folder)
    w = weights(corner)
    model_ia, model_ib = population.branch_currents(np.log(ia / ib).T @ w, 0.5 * np.log(ia * ib).T @ w)

    side_a = agreement.fit_pseudoresistor(sweep[:, 0], sweep[:, 1])
    side_b = agreement.fit_pseudoresistor(sweep[:, 0], sweep[:, 2])
    model_v = agreement.drop(model_ia, *side_a) - agreement.drop(model_ib, *side_b)
    return cells, model_v, agreement.error_ratios(model_v, cells[:, 2]), side_a, side_b


def chips_and_reads(statistics):
    chips = population.draw_chips(statistics, CHIPS, CHIP_SEED)
    rng = np.random.default_rng(CHIP_SEED + 1)
    enrolled = population.read(chips, statistics, ENROLMENT, rng)
    rates = {condition.name: metrics.bit_error_rate(enrolled, population.read(chips, statistics, condition, rng))
             for condition in READS}

    # the same chips read without noise: what temperature and supply alone cost
    settled = population.settled_bits(chips, ENROLMENT)
    drift = {condition.name: metrics.bit_error_rate(settled, population.settled_bits(chips, condition))
             for condition in READS}
    return enrolled, rates, drift


def main():
    header, netlist, folder, corner = environment()
    try:
        block_runs(header, netlist, folder, corner)
        ia, ib = blocks.cell_currents(folder)
        offsets = blocks.readout_offsets(folder)
        flicker, shot, rest, (mos, poly) = blocks.noise_parts(folder)
        if mos == 0 or poly == 0:
            raise blocks.SimulationError(f"the noise run shows {mos} noisy mos devices and {poly} noisy poly resistors")
        cells, model_v, ratios, side_a, side_b = amplifier_inputs(folder, corner)
    except blocks.SimulationError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    statistics = fit(ia, ib, offsets, flicker, shot, rest)
    enrolled, rates, drift_rates = chips_and_reads(statistics)
    worst_name, worst_rate = metrics.worst(rates)
    distances = metrics.inter_chip_fhd_values(enrolled)

    typical_na = np.exp(statistics.common_mean)
    noise = [float(statistics.noise_na(typical_na[k], typical_na[k], np.eye(len(MEASURED))[k]))
             for k in range(len(MEASURED))]
    hot = next(k for k, condition in enumerate(MEASURED) if condition.name == "70C_1.80V")
    drift = offsets[hot] - offsets[0]
    difference = ia[0] - ib[0]
    figures = {
        "fhd": float(distances.mean()),
        "ber_pct": 100.0 * worst_rate,
        "entropy": metrics.pooled_entropy(enrolled),
        "vin_error_ratio": float(ratios.max()),
        "cell_ratio_sigma": statistics.ratio_sigma,
        "cell_ratio_mean": float(statistics.ratio_mean[0]),
        "cell_ratio_mean_error": statistics.ratio_sigma / np.sqrt(statistics.cells),
        "cell_difference_rms_na": float(np.sqrt(np.mean(difference ** 2))),
        "cell_common_na": float(typical_na[0]),
        "offset_sigma_na": statistics.offset_sigma_na,
        "offset_mean_na": float(statistics.offset_mean[0]),
        "offset_mean_error_na": statistics.offset_sigma_na / np.sqrt(statistics.readouts),
        "offset_drift_hot_sigma_na": float(np.std(drift, ddof=1)),
        "noise_estimate_na": noise[0],
        "noise_estimate_worst_na": max(noise),
        "noise_flicker_share": float(statistics.flicker[0] * 2 * typical_na[0] ** 2 / noise[0] ** 2),
        "drift_ber_pct": 100.0 * metrics.worst(drift_rates)[1],
        "noisy_mos_devices": mos,
        "noisy_poly_resistors": poly,
    }
    figures.update({f"ber_pct_{name.replace('.', 'p')}": 100.0 * rate for name, rate in rates.items()})

    print(f"model of {CHIPS} chips from block runs at this corner ({statistics.cells} cells, "
          f"{statistics.readouts} readouts); the noise is an estimate from .noise, with flicker counted "
          f"from {decks.NOISE_LOW_HZ:.3g} Hz, a read {decks.RETENTION_S / 3.15576e7:.0f} years after enrolment")
    print(f"worst condition: {worst_name}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    metrics.write_chips(os.path.join(folder, "chips.txt"), enrolled)
    with open(os.path.join(folder, "model.json"), "w") as handle:
        json.dump({"figures": figures, "worst_condition": worst_name,
                   "fhd_values": np.round(distances, 5).tolist(),
                   "pseudoresistor_a": side_a, "pseudoresistor_b": side_b,
                   "cells": cells.tolist(), "model_vin": model_v.tolist()}, handle)
    return 0


if __name__ == "__main__":
    sys.exit(main())
