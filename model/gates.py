import numpy as np

from measure.waveform import MeasureError, uniform, whole_periods

from .spice import ModelError


def fold(time, values, lo, start, stop, count):
    """Mean of a waveform in each of count equal phase bins of the LO period, over whole periods from start."""
    try:
        start, stop = whole_periods(start, stop, lo)
        grid, sampled = uniform(time, values, start, stop, count * 8, lo)
    except MeasureError as error:
        raise ModelError(str(error)) from error
    phase = np.floor(((grid * lo) % 1.0) * count).astype(int) % count
    sums = np.bincount(phase, weights=sampled, minlength=count)
    hits = np.bincount(phase, minlength=count)
    return sums / hits


def window(gate, threshold):
    """Share of the period that a folded gate waveform spends above the threshold."""
    fine = np.interp(np.arange(len(gate) * 32) / 32, np.arange(len(gate) + 1), np.append(gate, gate[0]))
    return float(np.mean(fine > threshold))


def slope(gate, lo):
    """Steepest rise of a folded gate waveform, in V/s."""
    step = np.diff(np.append(gate, gate[0])) * len(gate) * lo
    return float(np.max(step))


def overlap(first, second, threshold, period):
    """Time per period during which both gates of a pair are above the threshold."""
    count = len(first) * 32
    position = np.arange(count) / 32
    both = (np.interp(position, np.arange(len(first) + 1), np.append(first, first[0])) > threshold) & \
           (np.interp(position, np.arange(len(second) + 1), np.append(second, second[0])) > threshold)
    return float(np.mean(both) * period)
