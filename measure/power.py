import numpy as np

from measure.waveform import MeasureError, column


def average_power(table, supplies, start, stop):
    """Mean power drawn from (voltage column, current column) pairs between start and stop.

    ngspice gives a source's current flowing into its positive node, so a drawn current is negative.
    """
    time = column(table, "time")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    total = 0.0
    for voltage, current in supplies:
        power = -column(table, voltage) * column(table, current)
        total += np.trapezoid(power[inside], time[inside])
    return total / (time[inside][-1] - time[inside][0])
