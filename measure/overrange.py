import os

import numpy as np

from measure.codes import read_case, sample_outputs
from measure.waveform import MeasureError, read_table, report, run_file


def reference_error(inputs, codes, valid, predictive):
    """Largest distance of each predictive code from the conventional code of the same input."""
    inputs = np.asarray(inputs)
    codes = np.asarray(codes)
    if not np.all(valid):
        raise MeasureError("a conversion gave no code")
    worst = 0
    for index in np.nonzero(predictive)[0]:
        matches = np.nonzero(~predictive & (inputs == inputs[index]))[0]
        if matches.size != 1:
            raise MeasureError(f"input {inputs[index]:g} has {matches.size} conventional references")
        worst = max(worst, abs(int(codes[index]) - int(codes[matches[0]])))
    return worst


def main():
    inputs, modes = read_case("tests/cases/overrange.txt")
    table = read_table(run_file("overrange.txt"))
    samples = sample_outputs(table, float(os.environ["SIGNOFF_VDD"]))
    if len(samples["code"]) != len(inputs):
        raise MeasureError(f"{len(samples['code'])} samples in the run, {len(inputs)} in the case")
    predictive = np.array([mode == "00" for mode in modes])
    report({"code_error_lsb": reference_error(inputs, samples["code"], samples["valid"], predictive)})


if __name__ == "__main__":
    main()
