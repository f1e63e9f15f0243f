import numpy as np

from measure.waveform import MeasureError, column

BITS = 10
FLAGS = ("valid", "pred", "forced", "sath", "satl")


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.nonzero(~above[:-1] & above[1:])[0] + 1
    fraction = (threshold - signal[index - 1]) / (signal[index] - signal[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def level(table, name, at, threshold):
    return np.interp(at, column(table, "time"), column(table, name)) > threshold


def sample_outputs(table, vdd, lead=10e-9):
    """Outputs of each sample, read just ahead of the sampling edge after it.

    Sample k is taken at CLKS edge k; its code is read before edge k + 1, where VALID must still be high.
    """
    threshold = vdd / 2
    edges = rising_edges(column(table, "time"), column(table, "v(clks)"), threshold)
    if len(edges) < 2:
        raise MeasureError("fewer than two sampling edges")
    at = edges[1:] - lead
    codes = np.zeros(len(at), dtype=int)
    for bit in range(BITS):
        codes += level(table, f"v(dout{bit})", at, threshold).astype(int) << bit
    samples = {"code": codes}
    for flag in FLAGS:
        samples[flag] = level(table, f"v({flag})", at, threshold)
    samples["edge"] = edges[:-1]
    return samples


def read_case(path):
    """Inputs (nominal codes) and test modes of a case file; the mode is None where a line gives none."""
    values, modes = [], []
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for line in lines:
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        try:
            values.append(float(fields[0]))
        except ValueError:
            raise MeasureError(f"{path}: not a number: {fields[0]!r}") from None
        modes.append(fields[1] if len(fields) > 1 else None)
    if not values:
        raise MeasureError(f"{path}: no samples")
    return np.array(values), modes
