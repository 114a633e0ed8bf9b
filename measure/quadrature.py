import numpy as np

from . import linearity, waveform
from .waveform import MeasureError

GATES = ("lo0", "lo90", "lo180", "lo270")


def channel_phasors(time, inphase, quadrature, source, rf, lo, start, stop):
    """IF phasors of I and Q, each divided by the RF phasor at the input."""
    intermediate = abs(rf - lo)
    drive = waveform.tone(time, source, rf, start, stop)
    if abs(drive) == 0:
        raise MeasureError("no RF tone at the input")
    scale = abs(drive)
    return (waveform.tone(time, inphase, intermediate, start, stop) / scale,
            waveform.tone(time, quadrature, intermediate, start, stop) / scale)


def wrap_degrees(angle):
    return (angle + 180.0) % 360.0 - 180.0


def image_rejection_db(gain_error, phase_error_deg):
    """IRR = (1 + 2(1+e)cos p + (1+e)^2) / (1 - 2(1+e)cos p + (1+e)^2)."""
    ratio = 1 + gain_error
    cosine = np.cos(np.radians(phase_error_deg))
    wanted = 1 + 2 * ratio * cosine + ratio**2
    image = 1 - 2 * ratio * cosine + ratio**2
    if image <= 0:
        return float("inf")
    return float(10 * np.log10(wanted / image))


def quadrature_figures(inphase, quadrature):
    """Gains, errors and image rejection for RF above the LO, where Q lags I by 90 degrees."""
    if abs(inphase) == 0 or abs(quadrature) == 0:
        raise MeasureError("a channel has no IF tone")
    gain_i = 20 * np.log10(abs(inphase))
    gain_q = 20 * np.log10(abs(quadrature))
    gain_error = abs(quadrature) / abs(inphase) - 1
    lag = np.degrees(np.angle(inphase) - np.angle(quadrature))
    phase_error = wrap_degrees(lag - 90.0)
    return {
        "gain_i_db": gain_i,
        "gain_q_db": gain_q,
        "gain_db": min(gain_i, gain_q),
        "gain_error_db": gain_q - gain_i,
        "phase_error_deg": phase_error,
        "irr_db": image_rejection_db(gain_error, phase_error),
    }


def wanted_share(inphase, quadrature):
    """Amplitude of the positive-frequency part of I + jQ, where RF above the LO lands."""
    return abs(inphase + 1j * quadrature) / 2


def direct_rejection_db(wanted, image):
    """Rejection from a run at the wanted RF and one at the image, each as (I, Q) per unit RF."""
    leak = wanted_share(*image)
    if leak == 0:
        raise MeasureError("the image run has no IF tone")
    return float(20 * np.log10(wanted_share(*wanted) / leak))


def crossings(time, values, level, rising):
    if rising:
        return waveform.rising_crossings(time, values, level)
    return waveform.rising_crossings(time, -values, -level)


def gaps(time, gates, threshold, lo, start, stop):
    """Time from each gate's falling crossing to the next gate's rising crossing, in order.

    The gates are lo0, lo90, lo180 and lo270, each a quarter period after the one before, and
    the pair (lo270, lo0) wraps. A negative gap is an overlap, during which both conduct.
    """
    span = (time >= start) & (time <= stop)
    if not np.any(span):
        raise MeasureError("no samples in the span")
    level = float(np.mean(threshold[span]))
    period = 1 / lo
    found = []
    for index, name in enumerate(GATES):
        following = GATES[(index + 1) % len(GATES)]
        falls = crossings(time, gates[name], level, rising=False)
        rises = crossings(time, gates[following], level, rising=True)
        falls = falls[(falls >= start) & (falls <= stop - period / 2)]
        if len(falls) == 0 or len(rises) == 0:
            raise MeasureError(f"{name} or {following} does not cross the threshold")
        for fall in falls:
            nearest = rises[np.argmin(np.abs(rises - fall))]
            if abs(nearest - fall) > period / 4:
                raise MeasureError(f"{following} does not rise near the fall of {name}")
            found.append(nearest - fall)
    return np.array(found)


def windows(time, gates, threshold, lo, start, stop):
    return {name: waveform.window(time, gates[name], threshold, lo, start, stop) for name in GATES}


def second_order_intercept_dbm(input_dbm, fundamental, product):
    """Input-referred second-order intercept from one tone's and the beat's output amplitudes."""
    if product <= 0 or fundamental <= 0:
        raise MeasureError("a tone of zero amplitude")
    return input_dbm + 20 * np.log10(fundamental / product)


def second_order(time, output, source, tones, lo, start, stop):
    """IIP2 of one output from two equal RF tones: the beat at their spacing against the lower tone's IF."""
    first, second = tones
    input_dbm = linearity.available_dbm(abs(waveform.tone(time, source, first, start, stop, resolve=True)))
    fundamental = abs(waveform.tone(time, output, abs(first - lo), start, stop, resolve=True))
    product = abs(waveform.tone(time, output, abs(second - first), start, stop, resolve=True))
    return input_dbm, second_order_intercept_dbm(input_dbm, fundamental, product)


def pulses(time, gate, level, start, stop):
    """Rising and falling crossings of each whole pulse above the level inside the span."""
    rises = crossings(time, gate, level, rising=True)
    falls = crossings(time, gate, level, rising=False)
    rises = rises[(rises >= start) & (rises <= stop)]
    found = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) and later[0] <= stop:
            found.append((rise, later[0]))
    return np.array(found).reshape(-1, 2)


def circular_mean(times, period):
    """Mean place of a set of times within one period."""
    phase = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(times) / period)))
    return phase / (2 * np.pi) * period


def wrap_time(offset, period):
    return (offset + period / 2) % period - period / 2


def gate_windows(time, gates, threshold, lo, start, stop):
    """Mean width of each gate's pulses and each centre's error from its quarter-period place after lo0.

    Every gate must give one pulse a period, give or take one at the span's ends.
    """
    start, stop = waveform.whole_periods(start, stop, lo)
    span = (time >= start) & (time <= stop)
    if not np.any(span):
        raise MeasureError("no samples in the span")
    level = float(np.mean(threshold[span]))
    period = 1 / lo
    periods = round((stop - start) * lo)
    widths, centres = {}, {}
    for name in GATES:
        found = pulses(time, gates[name], level, start, stop)
        if len(found) < max(periods - 1, 1) or len(found) > periods + 1:
            raise MeasureError(f"{name} gives {len(found)} pulses in {periods} periods")
        widths[name] = float(np.mean(found[:, 1] - found[:, 0]))
        centres[name] = circular_mean(found.mean(axis=1), period)
    errors = {name: wrap_time(centres[name] - centres["lo0"] - index * period / 4, period)
              for index, name in enumerate(GATES) if index > 0}
    return widths, errors
