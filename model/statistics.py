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


def fit(ia_na, ib_na, offset_na, flicker, shot, rest):
    """Statistics from cell currents (conditions x cells), readout offsets (conditions x
    instances) and the noise parts at each condition."""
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
        ratio_mean=ratio.mean(axis=0),
        ratio_covariance=np.cov(ratio, rowvar=False),
        common_mean=common.mean(axis=0),
        common_covariance=np.cov(common, rowvar=False),
        offset_mean=offsets.mean(axis=0),
        offset_covariance=np.cov(offsets, rowvar=False),
        flicker=flicker, shot=shot, rest=rest,
        cells=ratio.shape[0],
        readouts=offsets.shape[0],
    )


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
