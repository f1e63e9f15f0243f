import os

import numpy as np

from measure.codes import sample_outputs
from measure.waveform import MeasureError, read_table, report, run_file

CLEAN = 4


def code_shift(codes, valid, clean=CLEAN):
    """Largest distance of a rippled code from the mean of the clean codes before it."""
    codes = np.asarray(codes, dtype=float)
    if codes.size <= clean:
        raise MeasureError(f"need more than {clean} conversions, got {codes.size}")
    if not np.all(valid):
        raise MeasureError("a conversion gave no code")
    reference = codes[:clean].mean()
    return float(np.max(np.abs(codes[clean:] - reference))), reference


def main():
    table = read_table(run_file("ripple.txt"))
    samples = sample_outputs(table, float(os.environ["SIGNOFF_VDD"]))
    shift, reference = code_shift(samples["code"], samples["valid"])
    report({"code_shift_lsb": shift, "clean_code": reference,
            "pred_count": int(np.count_nonzero(samples["pred"]))})


if __name__ == "__main__":
    main()
