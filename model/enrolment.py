import numpy as np

from model import population
from model.conditions import ENROLMENT

# the margin mirror is this many series units of the tune diode, so its current is the tune
# unit over this count at every corner
MARGIN_UNITS = 20

# the typical chip's tune unit, the nominal cell current
TYPICAL_TUNE_NA = 10.0


def margin_na(tune_na=TYPICAL_TUNE_NA):
    return tune_na / MARGIN_UNITS


def enrol(chips, statistics, margin, rng):
    """An enrolment read of every chip: the plain read's bits, and the mask of cells whose two
    margin reads agree, each read with its own noise."""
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
