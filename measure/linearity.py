import numpy as np

from measure.waveform import MeasureError


def best_fit(inputs, codes):
    """Offset and gain of the straight line that fits codes to inputs in least squares."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if inputs.shape != codes.shape or inputs.size < 2:
        raise MeasureError("need at least two input and code pairs of equal count")
    if np.ptp(inputs) == 0:
        raise MeasureError("inputs are all equal, no gain can be fitted")
    gain, offset = np.polyfit(inputs, codes, 1)
    return offset, gain


def code_error(inputs, codes):
    """Largest residual after best-fit offset and gain, and the raw offset at mid-scale."""
    offset, gain = best_fit(inputs, codes)
    residual = np.asarray(codes, dtype=float) - (offset + gain * np.asarray(inputs, dtype=float))
    raw_offset = offset + gain * 512 - 512
    return float(np.max(np.abs(residual))), float(raw_offset), float(gain)
