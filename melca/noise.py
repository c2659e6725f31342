import math

import numpy as np

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19


def kelvin(temp_c: float) -> float:
    return temp_c + 273.15


def rms_from_density(freq_hz, density_v_rthz, low_hz=None, high_hz=None) -> float:
    """RMS value of a one-sided noise density (V/rtHz) between low_hz and high_hz."""
    freq = np.asarray(freq_hz, dtype=float)
    density = np.asarray(density_v_rthz, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("noise spectrum needs matching frequency and density vectors")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("noise spectrum holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise ValueError("noise spectrum frequencies must rise")
    if np.any(density < 0):
        raise ValueError("noise density is negative")
    keep = np.ones(freq.size, dtype=bool)
    if low_hz is not None:
        keep &= freq >= low_hz
    if high_hz is not None:
        keep &= freq <= high_hz
    if keep.sum() < 2:
        raise ValueError("noise band holds fewer than two points")
    power = np.trapezoid(density[keep] ** 2, freq[keep])
    return math.sqrt(power)


def ktc_volts(capacitance_f: float, temp_c: float) -> float:
    if capacitance_f <= 0:
        raise ValueError("capacitance must be positive")
    return math.sqrt(BOLTZMANN * kelvin(temp_c) / capacitance_f)


def electrons(charge_c: float) -> float:
    return charge_c / ELECTRON


def ktc_electrons(capacitance_f: float, temp_c: float, referred_by_f: float = None) -> float:
    """kT/C noise of a capacitor, as charge on referred_by_f (itself by default) in electrons."""
    referred_by_f = capacitance_f if referred_by_f is None else referred_by_f
    return electrons(referred_by_f * ktc_volts(capacitance_f, temp_c))


def shunt_electrons(resistance_ohm: float, integration_s: float, temp_c: float) -> float:
    """Charge noise of a shunt resistor's current (4kT/R) integrated over integration_s."""
    variance = 2 * BOLTZMANN * kelvin(temp_c) * integration_s / resistance_ohm
    return electrons(math.sqrt(variance))


def rss(terms) -> float:
    return math.sqrt(sum(value * value for value in terms))
