"""Output noise, integrated from the .noise density at the far end."""

import numpy as np

LOW = 1.0
HIGH = 1e6


def output_rms(frequency, density, low=LOW, high=HIGH):
    """rms voltage over [low, high] by the trapezoid rule on the power density, V."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ValueError("frequency and density must be equal lists of at least 2 points")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must increase")
    if frequency[0] > low or frequency[-1] < high:
        raise ValueError(f"the density covers {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {low:g} to {high:g} Hz")

    # band edges by log-log interpolation of the power, then the points inside
    power = density ** 2
    inside = (frequency > low) & (frequency < high)
    f = np.concatenate(([low], frequency[inside], [high]))
    p = np.concatenate(([_power_at(frequency, power, low)], power[inside], [_power_at(frequency, power, high)]))
    return float(np.sqrt(np.sum((p[1:] + p[:-1]) * np.diff(f)) / 2))


def _power_at(frequency, power, f):
    if np.all(power > 0):
        return float(np.exp(np.interp(np.log(f), np.log(frequency), np.log(power))))
    return float(np.interp(f, frequency, power))
