import numpy as np


class StabilityError(ValueError):
    pass


def loop_gain(v_forward, v_return, i_source):
    """Loop gain T from a voltage run (v_forward, v_return) and a current run (i_source).

    The series source sits between the return node and the forward node, with its
    plus terminal on the forward side, and the 1 A current source feeds the
    forward node. i_source is the branch current of the series source in the
    current run, which is the share of the injected current that flows to the
    return side.
    """
    t_voltage = -np.asarray(v_return) / np.asarray(v_forward)
    i_return = np.asarray(i_source)
    t_current = i_return / (1.0 - i_return)
    return (t_voltage * t_current - 1.0) / (t_voltage + t_current + 2.0)


def phase_margin(frequency, gain):
    """Phase margin in degrees at the first unity-gain crossing, and that frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise StabilityError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is below unity")
    if np.real(gain[0]) <= 0:
        raise StabilityError("the loop gain is not positive at low frequency, so the feedback is not negative")
    below = np.nonzero(magnitude <= 1.0)[0]
    if len(below) == 0:
        raise StabilityError("the loop gain never falls to unity in the sweep")
    index = below[0]
    phase = np.unwrap(np.angle(gain))
    # interpolate on log frequency and log magnitude between the two points around unity
    low, high = index - 1, index
    share = np.log(magnitude[low]) / (np.log(magnitude[low]) - np.log(magnitude[high]))
    crossing = np.exp(np.log(frequency[low]) + share * (np.log(frequency[high]) - np.log(frequency[low])))
    angle = phase[low] + share * (phase[high] - phase[low])
    return 180.0 + np.degrees(angle), crossing
