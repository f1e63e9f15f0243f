import os
import sys

import numpy as np

from measure.codes import read_case, sample_outputs
from measure.linearity import code_error
from measure.power import average_power
from measure.waveform import MeasureError, read_table, report, run_file

SUPPLIES = (("v(vdda_src)", "i(vdda)"), ("v(vddd_src)", "i(vddd)"), ("v(vref_src)", "i(vref)"))
MISSING = 1023.0   # printed as the code error when a conversion gave no code


def fallback_figures(forced, pred):
    """Forced episodes, and whether predictive conversion resumed and held to the end after the last one."""
    forced = np.asarray(forced, dtype=bool)
    pred = np.asarray(pred, dtype=bool)
    starts = np.count_nonzero(forced & ~np.concatenate(([False], forced[:-1])))
    if starts == 0:
        return 0, 0
    after = pred[np.nonzero(forced)[0][-1] + 1:]
    return int(starts), int(after.size > 0 and bool(np.all(after)))


def record_figures(table, inputs, vdd):
    samples = sample_outputs(table, vdd)
    if len(samples["code"]) != len(inputs):
        raise MeasureError(f"{len(samples['code'])} samples in the run, {len(inputs)} in the record")
    valid = samples["valid"]
    figures = {"missing_codes": int(np.count_nonzero(~valid))}
    if np.all(valid):
        error, raw_offset, gain = code_error(inputs, samples["code"])
        figures.update(code_error_lsb=error, raw_offset_lsb=raw_offset, gain=gain)
    else:
        figures["code_error_lsb"] = MISSING
    figures["fallbacks"], figures["recovered"] = fallback_figures(samples["forced"], samples["pred"])
    figures["pred_count"] = int(np.count_nonzero(samples["pred"]))
    edges = samples["edge"]
    period = edges[1] - edges[0]
    figures["power_uw"] = 1e6 * average_power(table, SUPPLIES, edges[0], edges[0] + len(inputs) * period)
    return figures, samples


def write_samples(path, inputs, samples):
    with open(path, "w") as handle:
        handle.write("sample,input,code,valid,pred,forced,sath,satl\n")
        for index, value in enumerate(inputs):
            flags = ",".join(str(int(samples[name][index])) for name in ("valid", "pred", "forced", "sath", "satl"))
            handle.write(f"{index},{value:g},{samples['code'][index]},{flags}\n")


def main():
    # the ends bench converts its own case through the same deck and figures
    name = sys.argv[1] if len(sys.argv) > 1 else "record"
    inputs, _ = read_case(f"tests/cases/{name}.txt")
    table = read_table(run_file(f"{name}.txt"))
    figures, samples = record_figures(table, inputs, float(os.environ["SIGNOFF_VDD"]))
    write_samples(run_file(f"{name}_samples.csv"), inputs, samples)
    report(figures)


if __name__ == "__main__":
    main()
