import os
import sys

import numpy as np

from measure.codes import sample_outputs
from measure.linearity import best_fit
from measure.waveform import MeasureError, column, read_table, report, run_file

# Fit points reach out to the end windows: a line through codes 256 and 768 alone was extrapolated there and
# carried the conventional transfer's bow into windows 0 to 3 and 12 to 15 (up to 3 LSB at tt).
FIT_INPUTS = (48.0, 304.0, 720.0, 976.0)   # nominal codes of the conventional conversions
WINDOWS = 16
SPAN = 48                     # codes above and below each centre
CENTRE = 32


def window_targets():
    """Target codes in case order: each window at its centre, above it and below it."""
    targets = []
    for window in range(WINDOWS):
        centre = 64 * window + CENTRE
        targets += [centre, centre + SPAN, centre - SPAN]
    return np.array(targets, dtype=float)


def centre_inputs(codes):
    """Nominal input codes that reach the window targets on the line fitted to the conventional codes."""
    offset, gain = best_fit(FIT_INPUTS, codes)
    if gain <= 0:
        raise MeasureError(f"fitted gain {gain:g} is not positive")
    return (window_targets() - offset) / gain


def window_figures(codes, sath, satl, valid):
    """Largest LSB-code distance from 32 at the centres, flag errors, and windows read back wrong."""
    codes = np.asarray(codes, dtype=int)
    expected = 3 * WINDOWS
    if codes.size != expected:
        raise MeasureError(f"{codes.size} window conversions, expected {expected}")
    if not np.all(valid):
        raise MeasureError("a window conversion gave no code")
    role = np.arange(expected) % 3
    window = np.arange(expected) // 3
    lsb = codes & 63
    sath = np.asarray(sath, dtype=bool)
    satl = np.asarray(satl, dtype=bool)
    centre = role == 0
    errors = np.count_nonzero(centre & (sath | satl))
    errors += np.count_nonzero((role == 1) & ~sath)
    errors += np.count_nonzero((role == 2) & ~satl)
    return {
        "lsb_code_error": float(np.max(np.abs(lsb[centre] - CENTRE))),
        "flag_errors": int(errors),
        "window_errors": int(np.count_nonzero((codes >> 6) != window)),
    }


def fit():
    # runs inside ngspice, where the corner's supply is known only from the clock swing
    table = read_table(run_file("testmode_fit.txt"))
    samples = sample_outputs(table, float(np.max(column(table, "v(clks)"))))
    fits = len(FIT_INPUTS)
    if len(samples["code"]) < fits or not np.all(samples["valid"][:fits]):
        raise MeasureError("a conventional fit conversion gave no code")
    inputs = centre_inputs(samples["code"][:fits])
    lines = ["*ng_script"] + [f"alterparam vt{index} = {value:.4f}" for index, value in enumerate(inputs)]
    run_file("testmode_centres.ngs").write_text("\n".join(lines) + "\n")


def main():
    if sys.argv[1:] == ["fit"]:
        fit()
        return
    table = read_table(run_file("testmode.txt"))
    samples = sample_outputs(table, float(os.environ["SIGNOFF_VDD"]))
    fitted = sample_outputs(read_table(run_file("testmode_fit.txt")), float(os.environ["SIGNOFF_VDD"]))
    fits = len(FIT_INPUTS)
    offset, gain = best_fit(FIT_INPUTS, fitted["code"][:fits])
    figures = window_figures(samples["code"][fits:], samples["sath"][fits:], samples["satl"][fits:],
                             samples["valid"][fits:])
    figures.update(fit_gain=gain, raw_offset_lsb=offset + gain * 512 - 512)
    report(figures)


if __name__ == "__main__":
    main()
