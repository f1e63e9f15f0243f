import os

import numpy as np

from measure.codes import read_case, sample_outputs
from measure.linearity import code_error
from measure.waveform import MeasureError, read_table, report, run_file

MISSING = 1023.0   # printed as the code error when a conversion gave no code


def ramp_figures(table, inputs, vdd):
    samples = sample_outputs(table, vdd)
    if len(samples["code"]) != len(inputs):
        raise MeasureError(f"{len(samples['code'])} samples in the run, {len(inputs)} steps in the staircase")
    figures = {"missing_codes": int(np.count_nonzero(~samples["valid"]))}
    if figures["missing_codes"]:
        figures["code_error_lsb"] = MISSING
        return figures
    error, raw_offset, gain = code_error(inputs, samples["code"])
    figures.update(code_error_lsb=error, raw_offset_lsb=raw_offset, gain=gain,
                   lowest_code=int(samples["code"].min()), highest_code=int(samples["code"].max()))
    return figures


def main():
    inputs, _ = read_case("tests/cases/ramp.txt")
    table = read_table(run_file("ramp.txt"))
    report(ramp_figures(table, inputs, float(os.environ["SIGNOFF_VDD"])))


if __name__ == "__main__":
    main()
