import math
from dataclasses import dataclass

import numpy as np

from henqg.ngspice import MeasureError


@dataclass
class Balance:
    frequency: np.ndarray
    phase_deg: np.ndarray  # phase of I less phase of Q, wrapped, 90 when exact
    amplitude_db: np.ndarray  # |Q| over |I|
    gain_db: np.ndarray  # weaker output over the input

    @property
    def phase_error_deg(self):
        return np.abs(self.phase_deg - 90.0)

    @property
    def phase_imbalance_deg(self):
        return float(np.max(self.phase_error_deg))

    @property
    def amp_imbalance_db(self):
        return float(np.max(np.abs(self.amplitude_db)))

    @property
    def image_rejection_db(self):
        return image_rejection_db(self.amplitude_db, self.phase_deg)


def wrap(degrees):
    """Fold angles into (-180, 180]."""
    folded = np.mod(np.asarray(degrees, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(folded == -180.0, 180.0, folded)


def image_rejection_db(amplitude_db, phase_deg):
    """Image rejection from the I/Q amplitude ratio and the I-Q phase difference."""
    ratio = 10.0 ** (np.asarray(amplitude_db, dtype=float) / 20.0)
    error = np.radians(np.asarray(phase_deg, dtype=float) - 90.0)
    wanted = 1.0 + 2.0 * ratio * np.cos(error) + ratio**2
    image = 1.0 - 2.0 * ratio * np.cos(error) + ratio**2
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(wanted / np.maximum(image, 1e-30))


def balance(frequency, i_pos, i_neg, q_pos, q_neg, drive=1.0):
    """Balance of complex node voltages: I = i_pos - i_neg, Q = q_pos - q_neg."""
    i_diff = np.atleast_1d(np.asarray(i_pos) - np.asarray(i_neg))
    q_diff = np.atleast_1d(np.asarray(q_pos) - np.asarray(q_neg))
    if not (np.all(np.isfinite(i_diff)) and np.all(np.isfinite(q_diff))):
        raise MeasureError("a voltage is not a number")
    if np.any(np.abs(i_diff) == 0) or np.any(np.abs(q_diff) == 0):
        raise MeasureError("an output is exactly zero")
    phase = wrap(np.degrees(np.angle(i_diff)) - np.degrees(np.angle(q_diff)))
    amplitude = 20.0 * np.log10(np.abs(q_diff) / np.abs(i_diff))
    gain = 20.0 * np.log10(np.minimum(np.abs(i_diff), np.abs(q_diff)) / np.abs(drive))
    return Balance(np.asarray(frequency, dtype=float), phase, amplitude, gain)


# TRANSIENTS

def sine_fit(time, value, frequency, periods):
    """Complex amplitude of the tone over the last whole periods of a record."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    period = 1.0 / frequency
    start = time[-1] - periods * period
    if periods < 1 or start < time[0] - 1e-6 * period:
        raise MeasureError(f"the record holds fewer than {periods} whole periods")
    inside = time >= start - 1e-6 * period
    time, value = time[inside], value[inside]
    if len(time) < 8 * periods:
        raise MeasureError(f"{len(time)} points over {periods} periods")
    # harmonics in the basis keep distortion out of the fundamental on uneven steps
    angle = 2.0 * math.pi * frequency * time
    basis = [np.ones_like(angle)]
    for harmonic in (1, 2, 3):
        basis += [np.cos(harmonic * angle), np.sin(harmonic * angle)]
    weight = np.sqrt(np.gradient(time))
    solution, *_ = np.linalg.lstsq(np.column_stack(basis) * weight[:, None], value * weight, rcond=None)
    cosine, sine = solution[1], solution[2]
    return complex(cosine, -sine)


def tran_balance(time, i_pos, i_neg, q_pos, q_neg, frequency, periods, drive=1.0):
    """Balance at one tone from the four output waveforms."""
    i_diff = np.asarray(i_pos) - np.asarray(i_neg)
    q_diff = np.asarray(q_pos) - np.asarray(q_neg)
    tones = [sine_fit(time, wave, frequency, periods) for wave in (i_diff, q_diff)]
    return balance([frequency], [tones[0]], [0.0], [tones[1]], [0.0], drive)
