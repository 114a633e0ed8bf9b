import numpy as np

from .waveform import MeasureError


def available_dbm(differential_amplitude, source_ohms=50.0):
    """Available power of the source whose differential EMF amplitude is given."""
    return 10 * np.log10(differential_amplitude**2 / (8 * source_ohms) / 1e-3)


def intercept_dbm(input_dbm, fundamental, product):
    """Input-referred third-order intercept from one tone pair's output amplitudes."""
    if product <= 0 or fundamental <= 0:
        raise MeasureError("a tone of zero amplitude")
    return input_dbm + 20 * np.log10(fundamental / product) / 2


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input level where the gain first falls drop_db under its small-signal value."""
    order = np.argsort(input_dbm)
    levels, gains = np.asarray(input_dbm)[order], np.asarray(gain_db)[order]
    target = gains[0] - drop_db
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise MeasureError("the gain never falls by the drop in the sweep")
    index = below[0]
    share = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(levels[index - 1] + share * (levels[index] - levels[index - 1]))
