import glob
import os
import re
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from measure.linearity import best_fit  # noqa: E402
from measure.model_sndr import CYCLES, SETTLING, read_codes, sndr_db  # noqa: E402
from measure.waveform import MeasureError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "#1f5fa0", "ss_cold": "#2a9a4a", "ff_hot": "#c03030"}


def read_samples(path):
    rows = np.genfromtxt(path, delimiter=",", names=True)
    if rows.size == 0 or "code" not in rows.dtype.names:
        raise MeasureError(f"{path}: no samples")
    return rows


def record_plot(spec, path):
    figure, (codes, errors) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    for corner in CORNERS:
        rows = read_samples(os.path.join(spec, "record", corner, "record_samples.csv"))
        offset, gain = best_fit(rows["input"], rows["code"])
        codes.plot(rows["sample"], rows["code"], "o-", color=COLOURS[corner], markersize=3, label=corner)
        errors.plot(rows["sample"], rows["code"] - (offset + gain * rows["input"]), "o-", color=COLOURS[corner],
                    markersize=3, label=corner)
    codes.set_ylabel("code")
    codes.legend(loc="upper left", fontsize=8)
    codes.set_title("24-sample record, TM=00, ALPHA=2 (transistors, extracted array)", fontsize=9)
    errors.set_ylabel("error after fit (LSB)")
    errors.set_xlabel("sample")
    errors.axhline(0, color="#808080", linewidth=0.5)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def worst_spectrum(spec, corner):
    worst = None
    for codes_path in sorted(glob.glob(os.path.join(spec, "model_sndr", f"{corner}*", "codes.txt"))):
        record = read_codes(codes_path)["code"][SETTLING:]
        value = sndr_db(record, CYCLES)
        if worst is None or value < worst[0]:
            worst = (value, record, os.path.basename(os.path.dirname(codes_path)))
    if worst is None:
        raise MeasureError(f"no model_sndr codes at {corner}")
    return worst


def spectrum_plot(spec, path):
    value, record, run = worst_spectrum(spec, "ff_hot")
    window = np.blackman(record.size)
    power = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    power_db = 10 * np.log10(power / power.max() + 1e-20)
    frequency = np.arange(power.size) / record.size
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    axis.plot(frequency, power_db, color=COLOURS["ff_hot"], linewidth=0.7)
    axis.set_ylim(-130, 5)
    axis.set_xlim(0, 0.5)
    axis.set_xlabel("frequency / sample rate")
    axis.set_ylabel("power (dB, carrier at 0)")
    axis.set_title(f"Model, -1 dBFS sine, ff_hot {run}: SNDR {value:.1f} dB", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def comparator_noise(spec, corner):
    text = open(os.path.join(spec, "comp_noise", corner, "run.log")).read()
    values = []
    for name in ("noise_cm0_mv", "noise_cm25_mv", "noise_cm50_mv"):
        found = re.search(rf"^{name} = ([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        if not found:
            raise MeasureError(f"comp_noise at {corner}: {name} not printed")
        values.append(float(found.group(1)))
    return values


def noise_plot(spec, path):
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for corner in CORNERS:
        axis.plot([0, 0.25, 0.5], comparator_noise(spec, corner), "o-", color=COLOURS[corner], label=corner)
    axis.axhline(0.6, color="#808080", linestyle="--", linewidth=0.8, label="limit")
    axis.set_xlabel("common mode (V)")
    axis.set_ylabel("input-referred noise (mV rms)")
    axis.set_ylim(0, 0.7)
    axis.set_title("Comparator noise, estimate from .noise (schematic)", fontsize=9)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 scripts/datasheet_plots.py SIGNOFF_SPEC_FOLDER DOC_FOLDER")
    spec, doc = sys.argv[1], sys.argv[2]
    record_plot(spec, os.path.join(doc, "record.png"))
    spectrum_plot(spec, os.path.join(doc, "model_spectrum.png"))
    noise_plot(spec, os.path.join(doc, "comp_noise.png"))


if __name__ == "__main__":
    main()
