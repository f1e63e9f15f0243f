#!/usr/bin/env python3
"""Type out the driver inputs, switch controls and reference of the dac_transfer bench as PWL sources."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import dac_transfer as schedule  # noqa: E402


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {value}" for time, value in points) + ")"


def pulse_points(starts, high="{vdd}", low="0"):
    points = [(0.0, low)]
    for start in starts:
        points += [(start, low), (start + schedule.EDGE, high),
                   (start + schedule.ON, high), (start + schedule.ON + schedule.EDGE, low)]
    return points


def main(path):
    lines = ["* Written by scripts/dac_transfer_stimulus.py from the schedule in measure/dac_transfer.py."]
    for pin in schedule.PINS:
        starts = [schedule.FIRST + schedule.PERIOD * index
                  for index, (_, pins, _) in enumerate(schedule.states()) if pin in pins]
        lines.append(f"V{pin} {pin.lower()}_src 0 {pwl(pulse_points(starts))}")

    track, enable, edge = schedule.TRACK_END, schedule.ENABLE, schedule.EDGE
    lines.append(f"VSW sw_src 0 {pwl([(0, '{vdd}'), (track, '{vdd}'), (track + edge, 0)])}")
    lines.append(f"VSWB swb_src 0 {pwl([(0, 0), (track, 0), (track + edge, '{vdd}')])}")
    lines.append(f"VE32 e32_src 0 {pwl([(0, 0), (enable, 0), (enable + edge, '{vdd}')])}")
    lines.append(f"VE32B e32b_src 0 {pwl([(0, '{vdd}'), (enable, '{vdd}'), (enable + edge, 0)])}")
    step = schedule.vref_step_time()
    lines.append(f"VREF vref_src 0 {pwl([(0, '{vref}'), (step, '{vref}'), (step + edge, '{vref+%g}' % schedule.VREF_STEP)])}")
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: dac_transfer_stimulus.py OUTPUT")
    main(sys.argv[1])
