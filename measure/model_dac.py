import os

import numpy as np

from measure.dac_transfer import BEFORE, BITS, FIRST, PERIOD, SETTLED, sample
from measure.waveform import MeasureError, column, read_table, report, run_file

BOLTZMANN = 1.380649e-23
INPUT_STEP = 0.01     # V, applied at 20 ns while the switches track
CHARGE_FROM = 15e-9
CHARGE_TO = 58e-9


def weights(table, vref):
    """Lowering of its own top plate against the other by each capacitor, in volts per volt of VREF.

    The states run P8 to P0, then N8 to N0, from the stimulus of the dac_transfer bench.
    """
    figures = {}
    for index, (side, bit) in enumerate((side, bit) for side in "pn" for bit in BITS):
        start = FIRST + PERIOD * index
        before = sample(table, "v(topp)", start - BEFORE) - sample(table, "v(topn)", start - BEFORE)
        after = sample(table, "v(topp)", start + SETTLED) - sample(table, "v(topn)", start + SETTLED)
        weight = (before - after if side == "p" else after - before) / vref
        if not 0 < weight < 1:
            raise MeasureError(f"weight of {side}{bit} reads {weight:.4g} of VREF")
        figures[f"weight_{side}{bit}"] = weight
    return figures


def sampled_capacitance(table, source):
    """Capacitance that the input sees while the switches track, from the charge of its 10 mV step, in F."""
    time = column(table, "time")
    current = column(table, f"i({source})")
    inside = (time >= CHARGE_FROM) & (time <= CHARGE_TO)
    if np.count_nonzero(inside) < 10:
        raise MeasureError("too few points across the input step")
    # ngspice counts current into the source's positive node, so the charge drawn is negative
    charge = -np.trapezoid(current[inside], time[inside])
    capacitance = charge / INPUT_STEP
    if not 50e-15 < capacitance < 5e-12:
        raise MeasureError(f"sampled capacitance of {source} reads {capacitance:.4g} F")
    return capacitance


def ktc_mv(capacitance, temperature_c):
    return 1e3 * np.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def dac_figures(table, vref, temperature_c):
    figures = weights(table, vref)
    capacitances = [sampled_capacitance(table, source) for source in ("vinp", "vinn")]
    figures["sampled_p_ff"] = 1e15 * capacitances[0]
    figures["sampled_n_ff"] = 1e15 * capacitances[1]
    # one rms value serves both plates, so the smaller capacitance sets it
    figures["ktc_mv"] = float(ktc_mv(min(capacitances), temperature_c))
    return figures


def main():
    table = read_table(run_file("model_dac.txt"))
    report(dac_figures(table, float(os.environ["SIGNOFF_VREF"]), float(os.environ["SIGNOFF_TEMP"])))


if __name__ == "__main__":
    main()
