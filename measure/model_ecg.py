import sys

import numpy as np

from measure.model_sndr import read_codes, write_inputs
from measure.waveform import MeasureError, report

# SYNTHETIC ECG
# McSharry, Clifford, Tarassenko and Smith, "A dynamical model for generating synthetic electrocardiogram
# signals", IEEE Transactions on Biomedical Engineering, 2003, Section II and Table I: angle, height and width
# of the P, Q, R, S and T events on the limit cycle.
EVENTS = (
    (-np.pi / 3, 1.2, 0.25),
    (-np.pi / 12, -5.0, 0.1),
    (0.0, 30.0, 0.1),
    (np.pi / 12, -7.5, 0.1),
    (np.pi / 2, 0.75, 0.4),
)
HEART_RATE = 80 / 60         # Hz
STEP = 20e-6                 # s, integration step; the record is interpolated to the sample rate
RATE = 1e6                   # S/s
DURATION = 1.2               # s

# SCALING, WANDER AND PACING
# These are the project's own choices, not the paper's. The beat spans 400 codes above code 350, a 0.3 Hz
# baseline wander of 40 codes is added, and a pacing pulse of 250 codes, 500 us wide with 10 us edges, leads
# every R wave by 40 ms.
SPAN_CODES = 400.0
BASELINE_CODE = 350.0
WANDER_HZ = 0.3
WANDER_CODES = 40.0
PACE_CODES = 250.0
PACE_WIDTH = 500e-6
PACE_EDGE = 10e-6
PACE_LEAD = 40e-3
COMMON_MODE = 0.5
VREF = 1.0


def mcsharry(duration=DURATION, step=STEP, heart_rate=HEART_RATE):
    """Time, z and (x, y) of the dynamical model, by fourth-order Runge-Kutta from x = -1, y = 0, with z0 = 0."""
    omega = 2 * np.pi * heart_rate
    angles = np.array([event[0] for event in EVENTS])
    heights = np.array([event[1] for event in EVENTS])
    widths = np.array([event[2] for event in EVENTS])

    def slope(state):
        x, y, z = state
        alpha = 1 - np.hypot(x, y)
        theta = np.arctan2(y, x)
        delta = np.remainder(theta - angles + np.pi, 2 * np.pi) - np.pi
        dz = -np.sum(heights * delta * np.exp(-delta ** 2 / (2 * widths ** 2))) - z
        return np.array([alpha * x - omega * y, alpha * y + omega * x, dz])

    count = int(round(duration / step)) + 1
    states = np.zeros((count, 3))
    states[0] = (-1.0, 0.0, 0.0)
    for index in range(count - 1):
        state = states[index]
        k1 = slope(state)
        k2 = slope(state + step / 2 * k1)
        k3 = slope(state + step / 2 * k2)
        k4 = slope(state + step * k3)
        states[index + 1] = state + step / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
    return np.arange(count) * step, states[:, 2], states[:, :2]


def pacing(time, r_times):
    """Trapezoidal pacing pulses ahead of each R wave, in codes."""
    pulse = np.zeros_like(time)
    for r_time in r_times:
        start = r_time - PACE_LEAD
        rise = np.clip((time - start) / PACE_EDGE, 0, 1)
        fall = np.clip((time - start - PACE_WIDTH) / PACE_EDGE, 0, 1)
        pulse += PACE_CODES * (rise - fall)
    return pulse


def ecg_codes(duration=DURATION, rate=RATE):
    """Nominal input code of every sample: the scaled ECG with its baseline wander and pacing pulses."""
    time, z, xy = mcsharry(duration + STEP)
    beat = (z - z.min()) / (z.max() - z.min())
    theta = np.arctan2(xy[:, 1], xy[:, 0])
    crossing = np.nonzero((theta[:-1] < 0) & (theta[1:] >= 0) & (xy[1:, 0] > 0))[0]
    r_times = time[crossing + 1]
    samples = np.arange(int(round(duration * rate))) / rate
    wander = WANDER_CODES * np.sin(2 * np.pi * WANDER_HZ * samples)
    codes = BASELINE_CODE + SPAN_CODES * np.interp(samples, time, beat) + wander + pacing(samples, r_times)
    return codes, len(r_times)


def plate_inputs(codes):
    difference = (np.asarray(codes, dtype=float) - 512) * VREF / 1024
    return np.column_stack([COMMON_MODE + difference, COMMON_MODE - difference])


def hit_rate(table):
    """Share of predictions whose code came from the window, in %.

    A prediction is every TM=00 conversion after the first that is not one of the four forced ones; it hits
    when PRED is set, that is when the six-bit search inside the window ended without saturating.
    """
    valid = table["valid"] == 1
    if not np.all(valid):
        raise MeasureError(f"{np.count_nonzero(~valid)} samples gave no code")
    predictions = table["forced"][1:] == 0
    if np.count_nonzero(predictions) == 0:
        raise MeasureError("no predictions")
    hits = predictions & (table["pred"][1:] == 1)
    return 100 * np.count_nonzero(hits) / np.count_nonzero(predictions), int(np.count_nonzero(predictions))


def ecg_figures(table, codes):
    if len(table["code"]) != len(codes):
        raise MeasureError(f"{len(table['code'])} codes for {len(codes)} inputs")
    rate, predictions = hit_rate(table)
    return {
        "hit_rate_pct": rate,
        "predictions": predictions,
        "forced_pct": 100 * float(np.mean(table["forced"] == 1)),
        "decisions_mean": float(np.mean(table["decisions"])),
        "code_low": int(table["code"].min()),
        "code_high": int(table["code"].max()),
    }


def main():
    if len(sys.argv) == 3 and sys.argv[1] == "stimulus":
        codes, beats = ecg_codes()
        if beats < 1 or codes.min() < 16 or codes.max() > 1008:
            raise MeasureError(f"{beats} beats, codes {codes.min():.0f} to {codes.max():.0f}")
        write_inputs(sys.argv[2], plate_inputs(codes))
    elif len(sys.argv) == 4 and sys.argv[1] == "figures":
        inputs = np.loadtxt(sys.argv[2])
        report(ecg_figures(read_codes(sys.argv[3]), inputs))
    else:
        raise SystemExit("usage: python3 -m measure.model_ecg stimulus FILE | figures STIMULUS CODES")


if __name__ == "__main__":
    main()
