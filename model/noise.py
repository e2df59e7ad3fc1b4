from dataclasses import dataclass

import numpy as np

from .vref import ModelError

BAND_LOW = 0.1
BAND_HIGH = 10.0


@dataclass
class Contribution:
    """The noise density of one device at the output of one block run, and the signed gain
    from that output to VREF."""

    device: str
    block: str
    gain: float
    density: np.ndarray


def band_power(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """Integral of the squared density over the band, with the edges interpolated on log scales."""
    frequency = np.asarray(frequency, float)
    density = np.asarray(density, float)
    if frequency.ndim != 1 or density.shape != frequency.shape or frequency.size < 2:
        raise ModelError("noise data differ in length or hold under two points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ModelError("noise data hold a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise ModelError("noise frequencies do not rise from above zero")
    if np.any(density < 0):
        raise ModelError("a noise density is negative")
    if frequency[0] > low * (1 + 1e-6) or frequency[-1] < high * (1 - 1e-6):
        raise ModelError(f"noise data cover {frequency[0]:g} to {frequency[-1]:g} Hz, not {low:g} to {high:g} Hz")

    power = density**2
    inside = (frequency > low) & (frequency < high)
    edges = np.interp(np.log10([low, high]), np.log10(frequency), power)
    span = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([edges[0]], power[inside], [edges[1]]))
    return float(np.sum(np.diff(span) * (values[1:] + values[:-1]) / 2))


def vref_noise(frequency, contributions, low=BAND_LOW, high=BAND_HIGH):
    """Band noise at VREF and its share by block.

    The contributions of one device add in amplitude with the sign of their gain, because every
    transfer is real so far below the loop bandwidths, and devices add in power."""
    devices = {}
    for item in contributions:
        density = np.asarray(item.density, float)
        block, total = devices.get(item.device, (item.block, np.zeros_like(density)))
        if block != item.block:
            raise ModelError(f"{item.device} is placed in {block} and {item.block}")
        if total.shape != density.shape:
            raise ModelError(f"{item.device} has spectra of different lengths")
        devices[item.device] = (block, total + item.gain * density)

    blocks = {}
    for block, density in devices.values():
        blocks[block] = blocks.get(block, 0.0) + band_power(frequency, np.abs(density), low, high)
    return np.sqrt(sum(blocks.values())), {block: np.sqrt(power) for block, power in blocks.items()}
