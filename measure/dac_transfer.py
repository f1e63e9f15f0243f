import os

import numpy as np

from measure.linearity import best_fit
from measure.waveform import MeasureError, column, read_table, report, run_file

# SCHEDULE
# Every state drives its inputs high from the all-VREF state and back; its step is read against the
# plates 1 ns before it starts, so slow droop of the held charge cancels.
FIRST = 100e-9
PERIOD = 30e-9
ON = 15e-9
SETTLED = 14e-9
BEFORE = 1e-9
EDGE = 1e-9
TRACK_END = 60e-9
ENABLE = 70e-9
VREF_STEP = 0.05
READ_VREF = 20e-9
SAMPLED = 0.95    # every preset keeps the lowered plate above ground from here
BITS = (8, 7, 6, 5, 4, 3, 2, 1, 0)
MSB = (8, 7, 6, 5)
PINS = [f"D{side}{bit}" for side in "PN" for bit in BITS]


def states():
    """Name, driver inputs held high and ideal differential step in LSB of every state, in time order."""
    rows = []
    for side, sign in (("P", -1), ("N", 1)):
        for bit in BITS:
            rows.append((f"{side}{bit}", {f"D{side}{bit}"}, sign * 2 ** bit))
    for k in range(-15, 16):
        side = "P" if k > 0 else "N"
        pins = {f"D{side}{bit}" for index, bit in enumerate(MSB) if abs(k) >> (3 - index) & 1}
        rows.append((f"k{k}", pins, -32 * k))
    return rows


def vref_step_time():
    return FIRST + PERIOD * len(states())


def stop_time():
    return vref_step_time() + READ_VREF + 5e-9


def sample(table, name, time):
    times = column(table, "time")
    if time < times[0] or time > times[-1]:
        raise MeasureError(f"the run ends at {times[-1]:.4g} s, before {time:.4g} s")
    return float(np.interp(time, times, column(table, name)))


# FIGURES
def steps(table):
    """Differential top-plate step of every state, in V."""
    differential = []
    for index in range(len(states())):
        start = FIRST + PERIOD * index
        before = sample(table, "v(topp)", start - BEFORE) - sample(table, "v(topn)", start - BEFORE)
        after = sample(table, "v(topp)", start + SETTLED) - sample(table, "v(topn)", start + SETTLED)
        differential.append(after - before)
    return np.array(differential)


def lsb_weight_error(weights):
    """LSB-array weight against one MSB unit (the 31 switched units and the terminating one), in %."""
    unit = sum(weights[bit] for bit in MSB) / 15
    return 100 * (sum(weights[bit] for bit in BITS if bit not in MSB) / (unit * 31 / 32) - 1)


def worst(values):
    """The value of largest magnitude, with its sign."""
    return max(values, key=abs)


def transfer_figures(table):
    vref = sample(table, "v(vref)", FIRST - BEFORE)
    if not 0.5 < vref < 1.5:
        raise MeasureError(f"reference reads {vref:.4g} V")
    lsb = vref / 512
    measured = steps(table)
    ideal = np.array([step for _, _, step in states()], dtype=float)
    measured_lsb = measured / lsb
    offset, gain = best_fit(ideal, measured_lsb)
    if not 0.5 < gain < 1.5:
        raise MeasureError(f"steps do not follow their codes (gain {gain:.3g})")
    residual = (measured_lsb - (offset + gain * ideal)) / gain
    figures = {"code_error_lsb": float(np.max(np.abs(residual))), "gain": gain, "offset_lsb": offset}

    # Weights are differential, so coupling from one side's LSB node to the other top plate counts.
    magnitude = {name: abs(step) for (name, _, _), step in zip(states(), measured)}
    errors = []
    for side in "PN":
        weights = {bit: magnitude[f"{side}{bit}"] for bit in BITS}
        for bit in BITS:
            figures[f"share_{side.lower()}{bit}_pct"] = 100 * weights[bit] / vref
        errors.append(lsb_weight_error(weights))
        figures[f"lsb_weight_err_{side.lower()}_pct"] = errors[-1]
    figures["lsb_weight_err_pct"] = worst(errors)

    step_time = vref_step_time()
    vref_before = sample(table, "v(vref)", step_time - BEFORE)
    vref_after = sample(table, "v(vref)", step_time + READ_VREF)
    if abs(vref_after - vref_before) < VREF_STEP / 2:
        raise MeasureError("the reference step did not arrive")
    shares = []
    for side in "PN":
        node = f"v(top{side.lower()})"
        follow = (sample(table, node, step_time + READ_VREF) - sample(table, node, step_time - BEFORE)) \
            / (vref_after - vref_before)
        shares.append(100 * (1 - follow))
        figures[f"top_parasitic_{side.lower()}_pct"] = shares[-1]
    figures["top_parasitic_pct"] = max(shares)

    times = column(table, "time")
    held = times > ENABLE
    figures["lsb_node_min_v"] = float(min(column(table, "v(lsbp)")[held].min(),
                                          column(table, "v(lsbn)")[held].min()))
    return figures


def main():
    report(transfer_figures(read_table(run_file("dac_transfer.txt"))))


if __name__ == "__main__":
    main()
