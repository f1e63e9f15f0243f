import os

import numpy as np

from measure.codes import sample_outputs
from measure.power import average_power
from measure.waveform import MeasureError, read_table, report, run_file

SUPPLIES = {"vdda": ("v(vdda_src)", "i(vdda)"), "vref": ("v(vref_src)", "i(vref)")}
# VDDD carries the clock generator, the interface buffers and the switch control; it is printed, not judged
DIGITAL = {"vddd": ("v(vddd_src)", "i(vddd)")}


def record_energy(table, vdd):
    """Energy drawn from each supply over the sampled record, and the samples, which must all have a code."""
    samples = sample_outputs(table, vdd)
    if not np.all(samples["valid"]):
        raise MeasureError("a conversion gave no code")
    edges = samples["edge"]
    stop = edges[-1] + (edges[-1] - edges[-2])
    energy = {name: average_power(table, (pair,), edges[0], stop) * (stop - edges[0])
              for name, pair in {**SUPPLIES, **DIGITAL}.items()}
    return energy, samples


def energy_figures(predictive, conventional, samples):
    """Ratio of the array and comparator energies, their record totals and the mean of one sample, in pJ.

    Every supply also gets its own record total and its mean a sample.
    """
    count = len(samples["edge"])

    def judged(energy):
        return sum(energy[name] for name in SUPPLIES)

    figures = {"energy_ratio": judged(predictive) / judged(conventional)}
    for mode, energy in (("predictive", predictive), ("conventional", conventional)):
        figures[f"{mode}_pj"] = judged(energy) * 1e12
        figures[f"{mode}_sample_pj"] = judged(energy) * 1e12 / count
        for name, value in energy.items():
            figures[f"{mode}_{name}_pj"] = value * 1e12
            figures[f"{mode}_{name}_sample_pj"] = value * 1e12 / count
    figures["pred_count"] = int(np.count_nonzero(samples["pred"]))
    return figures


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    predictive, samples = record_energy(read_table(run_file("energy_pred.txt")), vdd)
    conventional, conventional_samples = record_energy(read_table(run_file("energy_conv.txt")), vdd)
    if len(conventional_samples["edge"]) != len(samples["edge"]):
        raise MeasureError("the two records hold different sample counts")
    report(energy_figures(predictive, conventional, samples))


if __name__ == "__main__":
    main()
