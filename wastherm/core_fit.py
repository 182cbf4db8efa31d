# =============================================================================
# core_fit.py  Physical fit of the core's VBE and ΔVBE
# =============================================================================
#
# VBE(T) takes the form given in "Analysis and Design of Analog Integrated
# Circuits" (Gray, Hurst, Lewis and Meyer), Section 4.4.3, on band-gap
# referenced bias circuits. The curvature term is analysed in "Accurate
# Analysis of Temperature Effects in IC-VBE Characteristics with Application
# to Bandgap Reference Sources" (Tsividis).

import math
from dataclasses import dataclass, replace

from .waveform import MeasurementError, finite, finite_rows

BOLTZMANN    = 1.380649e-23      # J/K
CHARGE       = 1.602176634e-19   # C
ZERO_CELSIUS = 273.15            # K
DENSITY      = 8                 # current density of Qb over that of Qa
REFERENCE    = 27.0              # °C, Tr
PTAT         = 1.0               # m of a current proportional to T

# three unknowns of VBE(T), so at least three temperatures
FEWEST = 3


def kelvin(temperature):
    absolute = finite(temperature, "a temperature") + ZERO_CELSIUS
    if absolute <= 0:
        raise MeasurementError(f"{temperature:g} °C lies at or below absolute zero")
    return absolute


def thermal_voltage(temperature):
    """kT/q in volts at a temperature in °C."""
    return BOLTZMANN * kelvin(temperature) / CHARGE


# -----------------------------------------------------------------------------
# Fitted core
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class CoreFit:
    """VBE(T) and ΔVBE(T) of the core, with temperatures in °C.

        VBE(T)  = VG0 − (VG0 − VBE(Tr))·T/Tr − (η − m)·(kT/q)·ln(T/Tr)
        ΔVBE(T) = (kT/q)·ln(8·r)·(1 + tn·(T − Tr))

    vg0 is VG0, the bandgap voltage extrapolated to 0 K, and vbe_tr is
    VBE(Tr) at the reference temperature tr. eta (η) is the temperature
    exponent of the saturation current and m that of the collector current.
    r takes up the departure of the collector-current density ratio of Qb
    to Qa from 8, and is 1 for an ideal pair. tn is the relative slope of
    ΔVBE/(kT/q) with temperature, which the emission coefficient's own
    temperature coefficient and the reverse Early effect give the npn13G2
    pair. The residuals are the largest magnitudes of the fitted less the
    given values, in volts.
    """

    vg0: float
    vbe_tr: float
    eta: float
    m: float
    r: float
    tr: float
    vbe_residual: float
    dvbe_residual: float
    tn: float = 0.0

    def vbe(self, temperature):
        share = kelvin(temperature) / kelvin(self.tr)
        return (self.vg0 - (self.vg0 - self.vbe_tr) * share
                - (self.eta - self.m) * thermal_voltage(temperature) * math.log(share))

    def dvbe(self, temperature):
        return thermal_voltage(temperature) * math.log(DENSITY * self.r) * (1 + self.tn * (temperature - self.tr))


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------

def fit_core(points, tr=REFERENCE, m=PTAT):
    """CoreFit of (temperature in °C, VBE, ΔVBE) points, VBE and ΔVBE in volts.

    For a given m and Tr, VBE(T) is linear in VG0, VBE(Tr) and η, so one
    linear least-squares solve gives all three. ΔVBE/(kT/q) is a straight
    line in temperature, ln(8·r) at Tr, fitted in the least-squares sense on
    ΔVBE itself.
    """
    rows = sorted(finite_rows(points, 3, "a core point"))
    tr, m = finite(tr, "Tr"), finite(m, "m")
    reference = kelvin(tr)

    # Point checks
    temperatures = [temperature for temperature, _, _ in rows]
    if len(set(temperatures)) != len(temperatures):
        raise MeasurementError("a temperature appears more than once among the core points")
    if len(rows) < FEWEST:
        raise MeasurementError(f"{len(rows)} core points, at least {FEWEST} temperatures needed")
    for temperature, vbe, dvbe in rows:
        if not 0 < dvbe < vbe:
            raise MeasurementError(f"at {temperature:g} °C VBE is {vbe:g} V and ΔVBE {dvbe:g} V, "
                                   "but 0 < ΔVBE < VBE must hold")

    # VBE, with the known m term on the target side
    design, target = [], []
    for temperature, vbe, _ in rows:
        share = kelvin(temperature) / reference
        curvature = -thermal_voltage(temperature) * math.log(share)
        design.append((1 - share, share, curvature))
        target.append(vbe + m * curvature)
    vg0, vbe_tr, eta = least_squares(design, target)

    # ΔVBE
    voltages = [thermal_voltage(temperature) for temperature in temperatures]
    logarithm, rise = least_squares([(voltage, voltage * (temperature - tr))
                                      for voltage, temperature in zip(voltages, temperatures)],
                                     [dvbe for _, _, dvbe in rows])
    r, tn = math.exp(logarithm) / DENSITY, rise / logarithm

    # VBE must fall with temperature
    slope = -(vg0 - vbe_tr) / reference - (eta - m) * BOLTZMANN / CHARGE
    if slope >= 0:
        raise MeasurementError(f"the fitted VBE rises by {slope * 1e3:.3g} mV/K at Tr, so the points are not a VBE")

    # Residuals
    found = CoreFit(vg0, vbe_tr, eta, m, r, tr, 0.0, 0.0, tn)
    return replace(found,
                   vbe_residual=max(abs(found.vbe(temperature) - vbe) for temperature, vbe, _ in rows),
                   dvbe_residual=max(abs(found.dvbe(temperature) - dvbe) for temperature, _, dvbe in rows))


def least_squares(design, target):
    """Coefficients that minimise the squared residual, by modified Gram-Schmidt.

    Orthogonalising the columns avoids the normal equations, which square the
    condition number. That matters here, because over 0 to 85 °C the η column
    is close to a mix of the other two.
    """
    columns = [list(column) for column in zip(*design)]
    scales = [math.sqrt(sum(value * value for value in column)) for column in columns]
    rest = list(target)
    size = len(columns)
    upper = [[0.0] * size for _ in range(size)]
    projections = []
    for index, column in enumerate(columns):
        norm = math.sqrt(sum(value * value for value in column))
        if scales[index] == 0 or norm <= 1e-9 * scales[index]:
            raise MeasurementError("the points do not fix the fit, because its columns are dependent")
        unit = [value / norm for value in column]
        upper[index][index] = norm
        for later in range(index + 1, size):
            upper[index][later] = sum(a * b for a, b in zip(unit, columns[later]))
            columns[later] = [b - upper[index][later] * a for a, b in zip(unit, columns[later])]
        projections.append(sum(a * b for a, b in zip(unit, rest)))
        rest = [b - projections[-1] * a for a, b in zip(unit, rest)]

    # Back substitution
    solution = [0.0] * size
    for index in range(size - 1, -1, -1):
        known = sum(upper[index][later] * solution[later] for later in range(index + 1, size))
        solution[index] = (projections[index] - known) / upper[index][index]
    return solution
