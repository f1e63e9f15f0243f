import os
import sys

import numpy as np

from measure.codes import read_case
from measure.linearity import best_fit
from measure.model_sndr import read_codes, write_inputs
from measure.record import record_figures
from measure.waveform import MeasureError, read_table, report

RECORD = "tests/cases/record.txt"
COMMON_MODE = 0.5   # V, as the record's stimulus


def record_inputs(codes, vref):
    """Plate voltages of each nominal code, as scripts/stimulus.tcl makes them."""
    difference = (np.asarray(codes, dtype=float) - 512) * vref / 1024
    return np.column_stack([COMMON_MODE + difference, COMMON_MODE - difference])


def code_residual(inputs, codes):
    offset, gain = best_fit(inputs, codes)
    return np.asarray(codes, dtype=float) - (offset + gain * np.asarray(inputs, dtype=float))


def agreement(inputs, transistor_codes, model_codes):
    """Largest difference, sample by sample, of the code error after best-fit offset and gain, in LSB."""
    if len(transistor_codes) != len(inputs) or len(model_codes) != len(inputs):
        raise MeasureError(f"{len(inputs)} inputs, {len(transistor_codes)} transistor and {len(model_codes)} "
                           "model codes")
    difference = code_residual(inputs, transistor_codes) - code_residual(inputs, model_codes)
    return float(np.max(np.abs(difference)))


def agree_figures(inputs, table, vdd, model):
    transistor, samples = record_figures(table, inputs, vdd)
    if transistor["missing_codes"]:
        raise MeasureError(f"{transistor['missing_codes']} transistor samples gave no code")
    if not np.all(model["valid"] == 1):
        raise MeasureError(f"{np.count_nonzero(model['valid'] != 1)} model samples gave no code")
    model_codes = model["code"].astype(int)
    return {
        "agreement_lsb": agreement(inputs, samples["code"], model_codes),
        "transistor_error_lsb": transistor["code_error_lsb"],
        "model_error_lsb": float(np.max(np.abs(code_residual(inputs, model_codes)))),
        "code_difference_max": int(np.max(np.abs(samples["code"] - model_codes))),
        "pred_difference": int(np.count_nonzero(samples["pred"] != (model["pred"] == 1))),
    }


def main():
    inputs, _ = read_case(RECORD)
    if len(sys.argv) == 3 and sys.argv[1] == "stimulus":
        write_inputs(sys.argv[2], record_inputs(inputs, float(os.environ["SIGNOFF_VREF"])))
    elif len(sys.argv) == 4 and sys.argv[1] == "figures":
        figures = agree_figures(inputs, read_table(sys.argv[2]), float(os.environ["SIGNOFF_VDD"]),
                                read_codes(sys.argv[3]))
        report(figures)
    else:
        raise SystemExit("usage: python3 -m measure.model_agree stimulus FILE | figures RECORD CODES")


if __name__ == "__main__":
    main()
