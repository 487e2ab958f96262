import math
from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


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


# FILES

def read_table(path, columns):
    """Rows of an ngspice wrdata file, each with exactly this many numbers."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != columns:
                raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {columns}")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {line.strip()}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{path}: the sweep does not rise")
    return table


def read_complex(path, count):
    """Frequency and count complex vectors from an ngspice wrdata file."""
    table = read_table(path, 3 * count)
    for column in range(3, 3 * count, 3):
        if not np.allclose(table[:, column], table[:, 0]):
            raise MeasureError(f"{path}: the frequency columns disagree")
    return table[:, 0], [table[:, column + 1] + 1j * table[:, column + 2] for column in range(0, 3 * count, 3)]


def read_tran(path):
    """Time and the four output voltages from wrdata of four real vectors."""
    table = read_table(path, 8)
    for column in (2, 4, 6):
        if not np.allclose(table[:, column], table[:, 0]):
            raise MeasureError(f"{path}: the time columns disagree")
    return table[:, 0], [table[:, column + 1] for column in (0, 2, 4, 6)]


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


# TRIM

def select_code(results):
    """The code with the best worst-case image rejection, and whether it sits at an end.

    results maps each code tried to its worst-case image rejection in dB, or to
    None where the code did not count (no operating point, loop not regulating).
    A code is at an end when a neighbour was out of range or did not count.
    """
    valid = {code: value for code, value in results.items() if value is not None}
    if not valid:
        raise MeasureError("no code counts")
    for code, value in valid.items():
        if not math.isfinite(value):
            raise MeasureError(f"code {code}: image rejection {value}")
    best = max(sorted(valid), key=lambda code: valid[code])
    at_edge = (best - 1) not in valid or (best + 1) not in valid
    return best, at_edge


def neighbours_missing(results, code, reach=2):
    """Codes within reach of code, among those tried, that did not count.

    results maps each code tried to a figure, or to None where it did not count.
    A neighbour past either end of the code range was never tried and is not missing.
    """
    if results.get(code) is None:
        raise MeasureError(f"code {code} did not count")
    return sum(1 for step in range(-reach, reach + 1) if code + step in results and results[code + step] is None)
