"""Band selection and interpolation."""

import numpy as np

from measure.errors import MeasureError

BAND_LOW_HZ = 48e6
BAND_HIGH_HZ = 860e6


def check_sweep(frequency, where="sweep"):
    """Fail unless the frequencies are finite and strictly increasing."""
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 2:
        raise MeasureError(f"{where}: needs at least two frequency points")
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{where}: frequency is not strictly increasing")
    return frequency


def value_at(frequency, quantity, target, where="sweep"):
    """Quantity at `target` Hz, linear in frequency."""
    frequency = check_sweep(frequency, where)
    if target < frequency[0] or target > frequency[-1]:
        raise MeasureError(
            f"{where}: {target / 1e6:g} MHz lies outside the sweep"
            f" ({frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz)"
        )
    return float(np.interp(target, frequency, np.asarray(quantity, dtype=float)))


def in_band(frequency, quantity, low=BAND_LOW_HZ, high=BAND_HIGH_HZ, where="sweep"):
    """In-band points plus the quantity interpolated at both edges."""
    frequency = check_sweep(frequency, where)
    quantity = np.asarray(quantity, dtype=float)
    if frequency[0] > low or frequency[-1] < high:
        raise MeasureError(
            f"{where}: sweep {frequency[0] / 1e6:g} to {frequency[-1] / 1e6:g} MHz"
            f" does not cover the band {low / 1e6:g} to {high / 1e6:g} MHz"
        )
    inside = (frequency > low) & (frequency < high)
    band_frequency = np.concatenate(([low], frequency[inside], [high]))
    band_quantity = np.concatenate((
        [np.interp(low, frequency, quantity)],
        quantity[inside],
        [np.interp(high, frequency, quantity)],
    ))
    if not np.all(np.isfinite(band_quantity)):
        raise MeasureError(f"{where}: quantity is not finite in band")
    return band_frequency, band_quantity


def worst(frequency, quantity, largest):
    """Largest or least value and its frequency."""
    index = int(np.argmax(quantity) if largest else np.argmin(quantity))
    return float(quantity[index]), float(frequency[index])
