import os

import numpy as np

from measure.codes import sample_outputs
from measure.waveform import MeasureError, read_table, report, run_file

CLEAN = 4


def code_shift(codes, valid, pred, clean=CLEAN):
    """Largest distance of a rippled code from the mean of the clean codes of its own mode before it.

    The first conversion after reset is conventional and seeds the predictor, so a predictive rippled code is
    held against the predictive clean codes alone; otherwise the two modes' offset counts as ripple.
    """
    codes = np.asarray(codes, dtype=float)
    pred = np.asarray(pred, dtype=bool)
    if codes.size <= clean or pred.size != codes.size:
        raise MeasureError(f"need more than {clean} conversions with a mode each, got {codes.size}")
    if not np.all(valid):
        raise MeasureError("a conversion gave no code")
    # modes in order conventional, predictive, so the predictive reference is returned where there is one
    worst = 0.0
    for mode in np.unique(pred[clean:]):
        own = codes[:clean][pred[:clean] == mode]
        if own.size == 0:
            raise MeasureError(f"no clean {'predictive' if mode else 'conventional'} conversion to compare with")
        reference = own.mean()
        worst = max(worst, float(np.max(np.abs(codes[clean:][pred[clean:] == mode] - reference))))
    return worst, reference


def main():
    table = read_table(run_file("ripple.txt"))
    samples = sample_outputs(table, float(os.environ["SIGNOFF_VDD"]))
    shift, reference = code_shift(samples["code"], samples["valid"], samples["pred"])
    report({"code_shift_lsb": shift, "clean_code": reference,
            "pred_count": int(np.count_nonzero(samples["pred"]))})


if __name__ == "__main__":
    main()
