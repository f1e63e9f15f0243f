import os

import numpy as np

from measure.codes import read_case, sample_outputs
from measure.waveform import MeasureError, read_table, report, run_file

TOP = 1023


def clip_margin(inputs, codes, valid):
    """Codes left below the lowest and above the highest conversion of a full-scale input."""
    inputs = np.asarray(inputs, dtype=float)
    codes = np.asarray(codes, dtype=int)
    if inputs.shape != codes.shape:
        raise MeasureError(f"{codes.size} codes for {inputs.size} inputs")
    if not np.all(valid):
        raise MeasureError("a conversion gave no code")
    low = inputs == inputs.min()
    high = inputs == inputs.max()
    if not np.any(low) or not np.any(high) or np.any(low & high):
        raise MeasureError("the case holds no distinct low and high inputs")
    lowest = int(codes[low].min())
    highest = int(codes[high].max())
    # a clipped end reads exactly 0 or 1023, so its margin is 0
    return {"low_code": lowest, "high_code": highest, "clip_margin_codes": min(lowest, TOP - highest)}


def main():
    inputs, _ = read_case("tests/cases/fullscale.txt")
    samples = sample_outputs(read_table(run_file("fullscale.txt")), float(os.environ["SIGNOFF_VDD"]))
    report(clip_margin(inputs, samples["code"], samples["valid"]))


if __name__ == "__main__":
    main()
