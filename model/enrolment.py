import math

import numpy as np

from model import population
from model.conditions import ENROLMENT, weights

# the margin mirror copies this share of the tune unit at every corner, and its chip-to-chip
# spread, relative, from the margin leaf's bench over eight mismatch samples at tt
MARGIN_SHARE = 0.05
MARGIN_SPREAD = 0.09

# the typical chip's tune unit, the nominal cell current
TYPICAL_TUNE_NA = 10.0


def margin_na(tune_na=TYPICAL_TUNE_NA):
    return tune_na * MARGIN_SHARE


def chip_margins(margin, count, rng):
    """Each chip's margin in nA (chips x 1), drawn about the design's with the mirror's spread."""
    return margin * (1.0 + MARGIN_SPREAD * rng.standard_normal((count, 1)))


def enrol(chips, statistics, margin, rng):
    """An enrolment read of every chip: the plain read's bits, and the mask of cells whose two
    margin reads agree, each read with its own noise. The margin is one value or one a chip."""
    bits = population.read(chips, statistics, ENROLMENT, rng)
    sunk_from_a = population.read(chips, statistics, ENROLMENT, rng, margin)
    sunk_from_b = population.read(chips, statistics, ENROLMENT, rng, -margin)
    return bits, sunk_from_a == sunk_from_b


def margin_read(inputs_na, margin, sink_a, sink_b):
    """A settled read of cells with these inputs while the margin current is sunk from ina, inb
    or neither (both sinks together cancel)."""
    return np.asarray(inputs_na) + margin * (int(sink_a) - int(sink_b)) > 0.0


def chip_enrolment(seed, margin=None):
    """The typical chip's response and mask, rows x columns, as its settled margin reads give
    them."""
    margin = margin_na() if margin is None else margin
    inputs = population.chip_inputs(seed)
    return (population.chip_bits(seed),
            margin_read(inputs, margin, True, False) == margin_read(inputs, margin, False, True))


def _tail(z):
    """Probability that a standard normal draw exceeds z."""
    return 0.5 * np.frompyfunc(math.erfc, 1, 1)(np.asarray(z) / math.sqrt(2.0)).astype(float)


def flip_probability(chips, statistics, enrolled, condition):
    """Each cell's probability that a read at this condition disagrees with its enrolled bit,
    over the read's noise."""
    ia, ib = population.currents_na(chips, condition)
    noise = statistics.noise_na(ia, ib, weights(condition))
    settled = population.settled_inputs(chips, condition)
    towards = np.where(enrolled, settled, -settled)
    return _tail(towards / np.maximum(noise, 1e-12))


def kept_rate(values, kept):
    """Mean of values over the kept cells of every chip, and its standard error from the chips'
    own spread (a ratio estimate over chips)."""
    values, kept = np.asarray(values, dtype=float), np.asarray(kept, dtype=bool)
    totals, counts = (values * kept).sum(axis=1), kept.sum(axis=1)
    rate = totals.sum() / counts.sum()
    residual = totals - rate * counts
    error = np.std(residual, ddof=1) / (counts.mean() * np.sqrt(len(counts)))
    return float(rate), float(error)
