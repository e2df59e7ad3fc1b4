from .mismatch import Device, vref_sigma
from .noise import Contribution, band_power, vref_noise
from .vref import (REFERENCE_CELSIUS, CurrentLaw, Curve, Follower, ModelError, Reference, Stage, VbeLaw,
                   box_tempco, thermal_voltage)
