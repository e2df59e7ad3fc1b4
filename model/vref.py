from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# the laws are written about the kit's nominal temperature
REFERENCE_CELSIUS = 27.0


class ModelError(Exception):
    pass


def kelvin(celsius):
    return np.asarray(celsius, float) + ZERO_CELSIUS


def thermal_voltage(celsius):
    return BOLTZMANN * kelvin(celsius) / CHARGE


def samples(celsius, *curves, least):
    celsius = np.asarray(celsius, float)
    curves = [np.asarray(curve, float) for curve in curves]
    if celsius.ndim != 1 or any(curve.shape != celsius.shape for curve in curves):
        raise ModelError("temperature and data differ in length")
    if celsius.size < least:
        raise ModelError(f"{celsius.size} temperatures, at least {least} needed")
    if not all(np.all(np.isfinite(values)) for values in (celsius, *curves)):
        raise ModelError("data hold a value that is not finite")
    if np.unique(celsius).size != celsius.size:
        raise ModelError("a temperature repeats")
    return celsius, curves


@dataclass
class Curve:
    """A smooth quantity over temperature, as a polynomial in T - 27 C."""

    coefficients: tuple

    def __call__(self, celsius):
        return np.polynomial.polynomial.polyval(np.asarray(celsius, float) - REFERENCE_CELSIUS, self.coefficients)

    @classmethod
    def fit(cls, celsius, values, degree):
        celsius, (values,) = samples(celsius, values, least=degree + 2)
        return cls(tuple(np.polynomial.polynomial.polyfit(celsius - REFERENCE_CELSIUS, values, degree)))


@dataclass
class CurrentLaw:
    """ln I(T) as a cubic Curve, so I(T) = I0 exp(a1 (T - T0) + a2 (T - T0)^2 + a3 (T - T0)^3)."""

    logarithm: Curve

    def __call__(self, celsius):
        return np.exp(self.logarithm(celsius))

    @classmethod
    def fit(cls, celsius, current, degree=3):
        celsius, (current,) = samples(celsius, current, least=degree + 2)
        if np.any(current <= 0):
            raise ModelError("a bias current is not positive")
        return cls(Curve.fit(celsius, np.log(current), degree))


@dataclass
class VbeLaw:
    """VBE(T) = VG0 - (VG0 - VBE0) T/T0 - eta VT ln(T/T0) + VT ln(I(T)/I(T0)), with T0 at 27 C
    and I(T) the current of the bipolar."""

    vbe0: float
    vg0: float
    eta: float
    current: CurrentLaw

    def __call__(self, celsius):
        ratio = kelvin(celsius) / kelvin(REFERENCE_CELSIUS)
        bias = thermal_voltage(celsius) * np.log(self.current(celsius) / self.current(REFERENCE_CELSIUS))
        return self.vg0 - (self.vg0 - self.vbe0) * ratio - self.eta * thermal_voltage(celsius) * np.log(ratio) + bias

    @classmethod
    def fit(cls, celsius, vbe, current):
        celsius, (vbe,) = samples(celsius, vbe, least=4)
        ratio = kelvin(celsius) / kelvin(REFERENCE_CELSIUS)
        bias = thermal_voltage(celsius) * np.log(current(celsius) / current(REFERENCE_CELSIUS))

        # linear in vbe0, vg0 and eta once the current's share is taken out
        basis = np.column_stack([ratio, 1 - ratio, -thermal_voltage(celsius) * np.log(ratio)])
        (vbe0, vg0, eta), *_ = np.linalg.lstsq(basis, vbe - bias, rcond=None)
        return cls(float(vbe0), float(vg0), float(eta), current)


@dataclass
class Follower:
    """TOP = VBE + offset(T), MID = ratio(T) TOP."""

    ratio: Curve
    offset: Curve

    def top(self, vbe, celsius):
        return vbe + self.offset(celsius)

    def mid(self, vbe, celsius):
        return self.ratio(celsius) * self.top(vbe, celsius)

    @classmethod
    def fit(cls, celsius, vbe, top, mid, degree=2):
        celsius, (vbe, top, mid) = samples(celsius, vbe, top, mid, least=degree + 2)
        if np.any(top <= 0):
            raise ModelError("TOP is not positive")
        return cls(Curve.fit(celsius, mid / top, degree), Curve.fit(celsius, top - vbe, degree))


@dataclass
class Stage:
    """step(T) = n(T) VT ln(D rho(T)), with D the density ratio of the pair at equal currents and
    rho(T) the current ratio that the tail and the diode feed leave it."""

    density: float
    current_ratio: Curve
    slope: Curve

    def step(self, celsius):
        return self.slope(celsius) * thermal_voltage(celsius) * np.log(self.density * self.current_ratio(celsius))

    @classmethod
    def fit(cls, celsius, step, current_ratio, density, degree=2):
        celsius, (step, current_ratio) = samples(celsius, step, current_ratio, least=degree + 2)
        if density <= 1:
            raise ModelError(f"density ratio {density:g} is not above 1")
        if np.any(current_ratio <= 0):
            raise ModelError("a current ratio is not positive")
        logarithm = np.log(density * current_ratio)
        if np.any(logarithm <= 0):
            raise ModelError("the pair runs at no density ratio")
        slope = step / (thermal_voltage(celsius) * logarithm)
        return cls(float(density), Curve.fit(celsius, current_ratio, degree), Curve.fit(celsius, slope, degree))


@dataclass
class Reference:
    """VREF = MID + sum of the steps, with MID the halved and buffered VBE."""

    vbe: VbeLaw
    follower: Follower
    stages: list

    def mid(self, celsius):
        return self.follower.mid(self.vbe(celsius), celsius)

    def stage_input(self, index, celsius):
        return self.mid(celsius) + sum(stage.step(celsius) for stage in self.stages[:index])

    def vref(self, celsius):
        return self.stage_input(len(self.stages), celsius)


def box_tempco(celsius, vref):
    celsius, (vref,) = samples(celsius, vref, least=2)
    return (vref.max() - vref.min()) / (vref.mean() * (celsius.max() - celsius.min())) * 1e6
