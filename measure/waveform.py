import numpy as np


class MeasureError(RuntimeError):
    pass


def load_table(path):
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not header or not rows:
        raise MeasureError(f"{path} holds no data")
    data = number_array(rows, len(header), path)
    return {name: data[:, column] for column, name in enumerate(header)}


def number_array(rows, width, path):
    """Rows of words as a finite array of the given width; anything else fails."""
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers") from error
    if data.ndim != 2 or data.shape[1] != width:
        raise MeasureError(f"{path}: {width} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds nan or inf")
    return data


def whole_periods(start, stop, frequency):
    """The longest span from start, within stop, that holds whole periods."""
    periods = np.floor((stop - start) * frequency + 1e-9)
    if periods < 1:
        raise MeasureError("the span holds no whole period")
    return start, start + periods / frequency


def uniform(time, values, start, stop, points_per_period, frequency):
    if time[0] > start + 1e-15 or time[-1] < stop - 1e-15:
        raise MeasureError("the waveform does not cover the span")
    count = int(np.ceil((stop - start) * frequency * points_per_period))
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    return grid, np.interp(grid, time, values)


def tone(time, values, frequency, start, stop, resolve=False):
    """Complex amplitude of one tone, by a DFT over whole periods of the tone.

    With resolve, the grid is as fine as the data's own step. A low tone read 64 points a period
    from an IF that still carries LO ripple gets that ripple folded onto it, which swamps a beat
    some 70 dB under the wanted tone.
    """
    start, stop = whole_periods(start, stop, frequency)
    points = 64
    if resolve:
        inside = time[(time >= start) & (time <= stop)]
        if len(inside) > 1:
            points = max(points, int(np.ceil(1 / (frequency * np.median(np.diff(inside))))))
    grid, sampled = uniform(time, values, start, stop, points, frequency)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * frequency * grid))


def mean_over(time, values, frequency, start, stop):
    start, stop = whole_periods(start, stop, frequency)
    grid, sampled = uniform(time, values, start, stop, 200, frequency)
    return float(np.mean(sampled))


def window(time, gate, threshold, frequency, start, stop):
    """Share of whole periods during which the gate is above the threshold."""
    start, stop = whole_periods(start, stop, frequency)
    grid, sampled = uniform(time, gate - threshold, start, stop, 2000, frequency)
    return float(np.mean(sampled > 0))


def rising_crossings(time, values, level):
    above = values > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def skew(time, positive, negative, level, frequency, start, stop):
    """Mean delay of the negative phase's rising crossing after half a period of the positive one."""
    up = rising_crossings(time, positive, level)
    down = rising_crossings(time, negative, level)
    up = up[(up >= start) & (up <= stop - 1 / frequency)]
    if len(up) == 0 or len(down) == 0:
        raise MeasureError("no crossings of the level in the span")
    delays = []
    for edge in up:
        later = down[down > edge]
        if len(later) == 0:
            break
        delays.append(later[0] - edge - 0.5 / frequency)
    if not delays:
        raise MeasureError("no pair of crossings in the span")
    return float(np.mean(delays))
