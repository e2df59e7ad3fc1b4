from dataclasses import dataclass

import numpy as np

from .vref import ModelError

# kit mismatch coefficients, one sigma, over the square root of the gate area
THRESHOLD_COEFFICIENT = {"nmos": 3.9e-3 * 1e-6, "pmos": 2.2e-3 * 1e-6}
CURRENT_FACTOR_COEFFICIENT = {"nmos": 0.005 * 1e-6, "pmos": 0.0033 * 1e-6}

# kit mismatch of the drawn width and length, one sigma, whatever the size
WIDTH_SIGMA = 4e-9
LENGTH_SIGMA = 2e-9

# emitter area of each npn13G2, one sigma
NPN_AREA_SIGMA = 0.1


@dataclass
class Device:
    """One device and how far VREF moves for a shift of its threshold (MOS, V/V) or of its
    relative emitter area (npn13G2, V)."""

    name: str
    block: str
    kind: str
    width: float = 0.0
    length: float = 0.0
    gm_over_id: float = 0.0
    sensitivity: float = 0.0

    def sigma(self):
        return abs(self.sensitivity) * spread(self)


def threshold_sigma(kind, width, length):
    return THRESHOLD_COEFFICIENT[kind] / np.sqrt(width * length)


def current_sigma(kind, width, length):
    factor = CURRENT_FACTOR_COEFFICIENT[kind] / np.sqrt(width * length)
    return np.sqrt(factor**2 + (WIDTH_SIGMA / width) ** 2 + (LENGTH_SIGMA / length) ** 2)


def spread(device):
    """One sigma of the quantity that the sensitivity refers to."""
    if device.kind == "npn":
        return NPN_AREA_SIGMA
    if device.kind not in THRESHOLD_COEFFICIENT:
        raise ModelError(f"{device.name} is of no kind with mismatch coefficients: {device.kind}")
    if not (device.width > 0 and device.length > 0):
        raise ModelError(f"{device.name} has no gate area")
    if not device.gm_over_id >= 0:
        raise ModelError(f"{device.name} has a negative or missing gm/Id")

    # current-factor and size errors are referred to the gate through gm/Id; a device
    # that carries no current has none
    threshold = threshold_sigma(device.kind, device.width, device.length)
    if device.gm_over_id == 0:
        return threshold
    return np.hypot(threshold, current_sigma(device.kind, device.width, device.length) / device.gm_over_id)


def vref_sigma(devices):
    """Total sigma of VREF and its share by block, each device drawn on its own."""
    blocks = {}
    for device in devices:
        blocks[device.block] = blocks.get(device.block, 0.0) + device.sigma() ** 2
    return np.sqrt(sum(blocks.values())), {block: np.sqrt(power) for block, power in blocks.items()}
