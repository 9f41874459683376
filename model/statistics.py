from dataclasses import dataclass

import numpy as np

from model.conditions import MEASURED

CONDITIONS = len(MEASURED)


@dataclass
class BlockStatistics:
    """Spread of the cells and the readout at the six measured conditions.

    A cell is its log-ratio x = ln(IA/IB) and its log common current s = ln(sqrt(IA IB) / 1 nA)
    at each condition, and a readout is its input-referred offset in nA. The read noise of a
    cell, referred to IA - IB, has the variance flicker (IA^2 + IB^2) + shot (IA + IB) + rest.
    """
    ratio_mean: np.ndarray
    ratio_covariance: np.ndarray
    common_mean: np.ndarray
    common_covariance: np.ndarray
    offset_mean: np.ndarray
    offset_covariance: np.ndarray
    flicker: np.ndarray
    shot: np.ndarray
    rest: np.ndarray
    cells: int = 0
    readouts: int = 0
    ratio_sample_mean: np.ndarray = None
    offset_sample_mean: np.ndarray = None

    def __post_init__(self):
        vectors = ("ratio_mean", "common_mean", "offset_mean", "flicker", "shot", "rest")
        for name in vectors + ("ratio_covariance", "common_covariance", "offset_covariance"):
            shape = (CONDITIONS,) if name in vectors else (CONDITIONS, CONDITIONS)
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != shape or not np.all(np.isfinite(value)):
                raise ValueError(f"{name} must be finite with shape {shape}, got {value.shape}")
            setattr(self, name, value)

    @property
    def ratio_sigma(self):
        return float(np.sqrt(self.ratio_covariance[0, 0]))

    @property
    def offset_sigma_na(self):
        return float(np.sqrt(self.offset_covariance[0, 0]))

    def noise_na(self, ia_na, ib_na, w):
        """Rms read noise of cells with these currents, at the condition of weights w."""
        variance = (self.flicker @ w) * (ia_na ** 2 + ib_na ** 2) + (self.shot @ w) * (ia_na + ib_na) + self.rest @ w
        return np.sqrt(np.maximum(variance, 0.0))


@dataclass
class Nominal:
    """The systematic part at the six measured conditions, from a mismatch-free run of the same
    blocks: the cell's log-ratio and log common current, and the readout's offset in nA."""
    ratio: np.ndarray
    common: np.ndarray
    offset: np.ndarray

    def __post_init__(self):
        for name in ("ratio", "common", "offset"):
            value = np.asarray(getattr(self, name), dtype=float)
            if value.shape != (CONDITIONS,) or not np.all(np.isfinite(value)):
                raise ValueError(f"nominal {name} must be finite with shape ({CONDITIONS},), got {value.shape}")
            setattr(self, name, value)


def nominal_part(ia_na, ib_na, offset_na):
    """The systematic part from the currents of mismatch-free cells (conditions x cells), which
    are alike, and one mismatch-free readout's offset (conditions)."""
    ia_na, ib_na = np.atleast_2d(ia_na).astype(float), np.atleast_2d(ib_na).astype(float)
    if np.any(ia_na <= 0) or np.any(ib_na <= 0):
        raise ValueError("a mismatch-free cell carries no current")
    return Nominal(ratio=np.log(ia_na / ib_na).mean(axis=1), common=0.5 * np.log(ia_na * ib_na).mean(axis=1),
                   offset=np.ravel(offset_na))


def fit(ia_na, ib_na, offset_na, flicker, shot, rest, nominal):
    """Statistics from cell currents (conditions x cells), readout offsets (conditions x
    instances) and the noise parts at each condition. The means are the nominal run's, and the
    samples give only the spread, so that the sampling error of a few readouts' mean never
    becomes an offset of every chip."""
    ia_na, ib_na = np.asarray(ia_na, dtype=float), np.asarray(ib_na, dtype=float)
    offset_na = np.asarray(offset_na, dtype=float)
    if ia_na.shape != ib_na.shape or ia_na.ndim != 2 or ia_na.shape[0] != CONDITIONS or ia_na.shape[1] < 2:
        raise ValueError(f"cell currents of shapes {ia_na.shape} and {ib_na.shape}")
    if np.any(ia_na <= 0) or np.any(ib_na <= 0):
        raise ValueError("a cell carries no current")
    if offset_na.ndim != 2 or offset_na.shape[0] != CONDITIONS or offset_na.shape[1] < 2:
        raise ValueError(f"readout offsets of shape {offset_na.shape}")

    ratio = np.log(ia_na / ib_na).T
    common = 0.5 * np.log(ia_na * ib_na).T
    offsets = offset_na.T
    return BlockStatistics(
        ratio_mean=nominal.ratio,
        ratio_covariance=np.cov(ratio, rowvar=False),
        common_mean=nominal.common,
        common_covariance=np.cov(common, rowvar=False),
        offset_mean=nominal.offset,
        offset_covariance=np.cov(offsets, rowvar=False),
        flicker=flicker, shot=shot, rest=rest,
        cells=ratio.shape[0],
        readouts=offsets.shape[0],
        ratio_sample_mean=ratio.mean(axis=0),
        offset_sample_mean=offsets.mean(axis=0),
    )


def sigma_error(sigma, count):
    """Standard error of a sample standard deviation of count normal draws."""
    return sigma / np.sqrt(2.0 * (count - 1))


def typical():
    """Round figures of a typical chip, for benches that need a chip's bits but no block runs:
    ln(IA/IB) sigma 0.55, 10 nA, 0.47 nA readout offset and 0.06 nA noise, the same at every
    condition."""
    same = np.ones((CONDITIONS, CONDITIONS))
    zero = np.zeros(CONDITIONS)
    return BlockStatistics(
        ratio_mean=zero,
        ratio_covariance=0.55 ** 2 * same,
        common_mean=np.full(CONDITIONS, np.log(10.0)),
        common_covariance=0.02 ** 2 * same,
        offset_mean=zero,
        offset_covariance=0.47 ** 2 * same,
        flicker=zero, shot=zero, rest=np.full(CONDITIONS, 0.06 ** 2),
    )
