import os

import numpy as np

from measure.codes import sample_outputs
from measure.power import average_power
from measure.waveform import MeasureError, read_table, report, run_file

SUPPLIES = (("v(vdda_src)", "i(vdda)"), ("v(vref_src)", "i(vref)"))


def record_energy(table, vdd):
    """DAC and comparator energy over the sampled record, and the codes, which must all be there."""
    samples = sample_outputs(table, vdd)
    if not np.all(samples["valid"]):
        raise MeasureError("a conversion gave no code")
    edges = samples["edge"]
    stop = edges[-1] + (edges[-1] - edges[-2])
    return average_power(table, SUPPLIES, edges[0], stop) * (stop - edges[0]), samples


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    predictive, pred_samples = record_energy(read_table(run_file("energy_pred.txt")), vdd)
    conventional, _ = record_energy(read_table(run_file("energy_conv.txt")), vdd)
    report({
        "energy_ratio": predictive / conventional,
        "predictive_pj": predictive * 1e12,
        "conventional_pj": conventional * 1e12,
        "pred_count": int(np.count_nonzero(pred_samples["pred"])),
    })


if __name__ == "__main__":
    main()
