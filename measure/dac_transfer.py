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
LSB_BITS = (4, 3, 2, 1, 0)
SINE_AMPLITUDE = 10 ** (-1 / 20)   # -1 dBFS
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


# TRANSFER REBUILT FROM THE WEIGHTS
def search_levels(codes, weight_p, weight_n, bits):
    """Differential input at the centre of each code's bin for a monotonic search over the given bits.

    The capacitor of weight 2**bit moves on the side that the decision before it found higher.
    """
    codes = np.asarray(codes)
    level = np.zeros(codes.shape)
    for bit in bits:
        higher = (codes >> (bit + 1)) & 1
        level += np.where(higher == 1, weight_p[bit], -weight_n[bit])
    last = (weight_p[0] + weight_n[0]) / 2
    return level + ((codes & 1) - 0.5) * last


def line_error(codes, levels):
    """Deviation of each level from the best-fit line through all of them, in LSB of that line."""
    offset, gain = best_fit(codes, levels)
    return (levels - (offset + gain * codes)) / gain


def window_levels(k, lsb_codes, weight_p, weight_n, presets):
    """Level of each LSB code searched in its window k, after that window's preset step."""
    return -np.array([presets[window] for window in k]) + search_levels(lsb_codes, weight_p, weight_n, LSB_BITS)


def rebuilt_inl(weight_p, weight_n, presets):
    """Largest error of every conventional and every windowed code against one line, in LSB.

    Weights and presets are differential steps in LSB; presets[k] is the step of window k's preset.
    """
    codes = np.arange(1024)
    k = np.repeat(list(presets), 64)
    lsb_codes = np.tile(np.arange(64), len(presets))
    levels = np.concatenate([search_levels(codes, weight_p, weight_n, BITS),
                             window_levels(k, lsb_codes, weight_p, weight_n, presets)])
    all_codes = np.concatenate([codes, 480 + 32 * k + lsb_codes])
    return float(np.max(np.abs(line_error(all_codes, levels))))


def sine_rms_error(weight_p, weight_n, presets, amplitude=SINE_AMPLITUDE, points=8192):
    """Rms code error of a slow sine in predictive mode, each code converted in the window of its own value."""
    codes = np.arange(1024)
    k = np.clip(np.round((codes - 512) / 32), -15, 15).astype(int)
    error = line_error(codes, window_levels(k, codes - 480 - 32 * k, weight_p, weight_n, presets))
    phase = 2 * np.pi * np.arange(points) / points
    sine = np.clip(np.round(511.5 + amplitude * 512 * np.sin(phase)), 0, 1023).astype(int)
    return float(np.sqrt(np.mean(error[sine] ** 2)))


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
    in_lsb = {name: step for (name, _, _), step in zip(states(), measured_lsb)}
    weights = {side: {bit: abs(in_lsb[f"{side}{bit}"]) for bit in BITS} for side in "PN"}
    errors = []
    for side in "PN":
        for bit in BITS:
            figures[f"share_{side.lower()}{bit}_pct"] = 100 * weights[side][bit] / 512
        errors.append(lsb_weight_error(weights[side]))
        figures[f"lsb_weight_err_{side.lower()}_pct"] = errors[-1]
    figures["lsb_weight_err_pct"] = worst(errors)

    presets = {k: in_lsb[f"k{k}"] for k in range(-15, 16)}
    figures["weight_inl_lsb"] = rebuilt_inl(weights["P"], weights["N"], presets)
    figures["sine_error_rms_lsb"] = sine_rms_error(weights["P"], weights["N"], presets)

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
