import sys

import numpy as np

from measure.waveform import MeasureError, report

SAMPLES = 4096
CYCLES = 13           # prime, so every code of the record is a different phase
AMPLITUDE = 10 ** (-1 / 20)
COMMON_MODE = 0.5     # V
FULL_SCALE = 1.0      # V, peak differential at 0 dBFS
SETTLING = 16         # leading samples left out while the predictor starts


def sine_inputs(samples=SAMPLES, cycles=CYCLES, amplitude=AMPLITUDE):
    """Plate voltages of a coherently sampled differential sine, one row a sample."""
    difference = amplitude * FULL_SCALE * np.sin(2 * np.pi * cycles * np.arange(samples) / samples)
    return np.column_stack([COMMON_MODE + difference / 2, COMMON_MODE - difference / 2])


def write_inputs(path, inputs):
    np.savetxt(path, inputs, fmt="%.9f")


def read_codes(path):
    """Columns of the model bench's output: sample, code, flags, decisions and held code."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    names = lines[0].split() if lines else []
    if names[:2] != ["sample", "code"]:
        raise MeasureError(f"{path}: not a model bench output")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed row ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) or len(rows) == 0:
        raise MeasureError(f"{path}: rows do not match the {len(names)} columns of the header")
    if np.any(rows[:, 0] != np.arange(len(rows))):
        raise MeasureError(f"{path}: samples out of order")
    return {name: rows[:, index] for index, name in enumerate(names)}


def sndr_db(codes, cycles):
    """SNDR of a coherently sampled sine: the power of its bin against every other bin but DC."""
    codes = np.asarray(codes, dtype=float)
    count = codes.size
    if count < 64 or count & (count - 1):
        raise MeasureError(f"{count} codes, not a power of two")
    if not 0 < cycles < count // 2 or np.gcd(cycles, count) != 1:
        raise MeasureError(f"{cycles} cycles in {count} samples is not coherent")
    if not np.all(np.isfinite(codes)):
        raise MeasureError("non-finite code")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        raise MeasureError("no noise or distortion at all")
    return float(10 * np.log10(signal / rest))


def sndr_figures(table, samples=SAMPLES, cycles=CYCLES):
    """SNDR of the last samples of the run, one whole record after the predictor has started."""
    code = table["code"]
    if code.size != samples + SETTLING:
        raise MeasureError(f"{code.size} codes, expected {samples + SETTLING}")
    valid = table["valid"][SETTLING:] == 1
    if not np.all(valid):
        raise MeasureError(f"{np.count_nonzero(~valid)} samples gave no code")
    record = code[SETTLING:]
    return {
        "sndr_db": sndr_db(record, cycles),
        "pred_pct": 100 * float(np.mean(table["pred"][SETTLING:])),
        "decisions_mean": float(np.mean(table["decisions"][SETTLING:])),
    }


def main():
    if len(sys.argv) != 3 or sys.argv[1] not in ("stimulus", "figures"):
        raise SystemExit("usage: python3 -m measure.model_sndr stimulus|figures FILE")
    if sys.argv[1] == "stimulus":
        # the record is the last SAMPLES rows, after SETTLING rows that continue the same sine backwards
        inputs = sine_inputs()
        write_inputs(sys.argv[2], np.concatenate([inputs[-SETTLING:], inputs]))
    else:
        report(sndr_figures(read_codes(sys.argv[2])))


if __name__ == "__main__":
    main()
