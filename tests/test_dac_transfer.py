import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure import dac_transfer as bench
from measure.dac_transfer import rebuilt_inl, search_levels, sine_rms_error, transfer_figures
from measure.waveform import MeasureError, read_table

ROOT = Path(__file__).resolve().parent.parent
VREF = 1.0
LSB = VREF / 512


# SYNTHETIC RUNS
def array_run(gain=0.92, scale_p=None, scale_n=None, sign_n=1, follow=(0.96, 0.96), end=None, vref_step=True):
    """Plates that step by gain times the ideal weight of every driver input held high."""
    scale_p = scale_p or {}
    scale_n = scale_n or {}
    time = np.arange(0, end or bench.stop_time(), 0.5e-9)
    topp = np.full(time.shape, bench.SAMPLED)
    topn = np.full(time.shape, bench.SAMPLED)
    for index, (_, pins, _) in enumerate(bench.states()):
        start = bench.FIRST + bench.PERIOD * index
        held = (time >= start) & (time < start + bench.ON)
        for pin in pins:
            side, bit = pin[1], int(pin[2])
            if side == "P":
                topp -= held * gain * 2 ** bit * LSB * scale_p.get(bit, 1.0)
            else:
                topn -= sign_n * held * gain * 2 ** bit * LSB * scale_n.get(bit, 1.0)
    raised = time >= bench.vref_step_time() + bench.EDGE
    step = bench.VREF_STEP if vref_step else 0.0
    vref = VREF + step * raised
    topp += follow[0] * step * raised
    topn += follow[1] * step * raised
    return {"time": time, "v(topp)": topp, "v(topn)": topn, "v(lsbp)": np.full(time.shape, 0.6),
            "v(lsbn)": np.full(time.shape, 0.55), "v(vref)": vref}


LSB_BITS = {bit: 1.0 for bit in (4, 3, 2, 1, 0)}


def lsb_scale(factor):
    return {bit: factor for bit in LSB_BITS}


# TRANSFER
def test_ideal_array_has_no_code_error():
    figures = transfer_figures(array_run(gain=0.92))
    assert figures["code_error_lsb"] < 0.01
    assert figures["gain"] == pytest.approx(0.92, abs=1e-3)
    assert figures["share_p8_pct"] == pytest.approx(46.0, abs=0.05)
    assert figures["share_n0_pct"] == pytest.approx(0.92 * 100 / 512, rel=1e-3)
    assert abs(figures["lsb_weight_err_pct"]) < 0.01
    assert figures["lsb_node_min_v"] == pytest.approx(0.55)
    assert figures["weight_inl_lsb"] < 0.01
    assert figures["sine_error_rms_lsb"] < 0.01


def test_one_heavy_bit_shows_as_code_error():
    # bit 0 of the P side weighs 2.6 LSB in place of 1
    figures = transfer_figures(array_run(scale_p={0: 2.6}))
    assert 1.45 < figures["code_error_lsb"] < 1.62


def test_reversed_side_fails_the_fit():
    # N steps of the wrong sign cancel the P steps in the fit, which leaves no gain
    with pytest.raises(MeasureError):
        transfer_figures(array_run(sign_n=-1))


def test_reversed_msb_shows_as_code_error():
    figures = transfer_figures(array_run(scale_p={7: -1.0}))
    assert figures["code_error_lsb"] > 100


def test_states_cover_every_bit_and_preset():
    names = [name for name, _, _ in bench.states()]
    assert len(names) == 18 + 31
    presets = {name: (pins, step) for name, pins, step in bench.states() if name.startswith("k")}
    assert presets["k11"] == ({"DP8", "DP6", "DP5"}, -352)
    assert presets["k-6"] == ({"DN7", "DN6"}, 192)
    assert presets["k0"] == (set(), 0)


# TRANSFER REBUILT FROM THE WEIGHTS
IDEAL = {bit: 2.0 ** bit for bit in bench.BITS}
IDEAL_PRESETS = {k: -32.0 * k for k in range(-15, 16)}


def test_search_levels_take_each_side_by_its_decision():
    heavy_p = {bit: 1.5 * weight for bit, weight in IDEAL.items()}
    # all ones moves every P capacitor; all zeros every N one
    assert search_levels([1023], heavy_p, IDEAL, bench.BITS)[0] == pytest.approx(1.5 * 511 + 0.5 * 1.25)
    assert search_levels([0], heavy_p, IDEAL, bench.BITS)[0] == pytest.approx(-511 - 0.5 * 1.25)
    assert search_levels([1023, 0], IDEAL, IDEAL, bench.BITS) == pytest.approx([511.5, -511.5])


def test_alternating_preset_errors_give_one_lsb():
    # every other window preset one LSB high, the rest one LSB low: a 64-code square pattern
    presets = {k: step + (1.0 if k % 2 else -1.0) for k, step in IDEAL_PRESETS.items()}
    assert sine_rms_error(IDEAL, IDEAL, presets) == pytest.approx(1.0, abs=0.05)
    assert rebuilt_inl(IDEAL, IDEAL, presets) == pytest.approx(1.0, abs=0.05)


def test_scaled_array_has_no_rebuilt_error():
    scaled = {bit: 0.9 * weight for bit, weight in IDEAL.items()}
    presets = {k: 0.9 * step for k, step in IDEAL_PRESETS.items()}
    assert sine_rms_error(scaled, scaled, presets) < 1e-9
    assert rebuilt_inl(scaled, scaled, presets) < 1e-9


def test_heavy_msb_moves_conventional_codes_only():
    heavy = {**IDEAL, 8: 258.0}
    assert sine_rms_error(heavy, IDEAL, IDEAL_PRESETS) < 1e-9
    assert 1.0 < rebuilt_inl(heavy, IDEAL, IDEAL_PRESETS) < 2.0


# WEIGHTS AND PARASITICS
@pytest.mark.parametrize("p, n, expected", [(1.02, 0.99, 2.0), (0.99, 1.02, 2.0), (0.98, 1.01, -2.0)])
def test_lsb_weight_reports_worse_side(p, n, expected):
    figures = transfer_figures(array_run(scale_p=lsb_scale(p), scale_n=lsb_scale(n)))
    assert figures["lsb_weight_err_pct"] == pytest.approx(expected, abs=0.01)


@pytest.mark.parametrize("follow", [(0.96, 0.95), (0.95, 0.96)])
def test_parasitic_share_reports_larger_side(follow):
    figures = transfer_figures(array_run(follow=follow))
    assert figures["top_parasitic_pct"] == pytest.approx(5.0, abs=1e-6)
    assert min(figures["top_parasitic_p_pct"], figures["top_parasitic_n_pct"]) == pytest.approx(4.0, abs=1e-6)


# INPUTS
def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "dac_transfer.txt")


def test_garbled_run_fails(tmp_path):
    path = tmp_path / "dac_transfer.txt"
    path.write_text("v(topp) time\n1 2\n3 4\n")
    with pytest.raises(MeasureError):
        read_table(path)


def test_short_run_fails():
    with pytest.raises(MeasureError):
        transfer_figures(array_run(end=1.0e-6))


def test_missing_reference_step_fails():
    with pytest.raises(MeasureError):
        transfer_figures(array_run(vref_step=False))


def test_missing_column_fails():
    table = array_run()
    del table["v(lsbn)"]
    with pytest.raises(MeasureError):
        transfer_figures(table)


# STIMULUS
def test_stimulus_follows_the_schedule(tmp_path):
    output = tmp_path / "dac_transfer.spice"
    subprocess.run(["tclsh", str(ROOT / "scripts" / "dac_transfer_stimulus.tcl"), str(output)], check=True)
    sources = {}
    for line in output.read_text().splitlines():
        match = re.match(r"V(\w+) \S+ 0 pwl\((.*)\)$", line)
        if match:
            fields = match.group(2).split()
            sources[match.group(1)] = list(zip(map(float, fields[0::2]), fields[1::2]))
    for pin in bench.PINS:
        rises = [time for (time, value), (_, before) in zip(sources[pin][1:], sources[pin]) if value != before]
        starts = [bench.FIRST + bench.PERIOD * index
                  for index, (_, pins, _) in enumerate(bench.states()) if pin in pins]
        assert rises[0::2] == pytest.approx([start + bench.EDGE for start in starts], abs=1e-15)
        assert rises[1::2] == pytest.approx([start + bench.ON + bench.EDGE for start in starts], abs=1e-15)
    assert sources["SW"][2][0] == pytest.approx(bench.TRACK_END + bench.EDGE)
    assert sources["ENS"][2][0] == pytest.approx(bench.ENABLE + bench.EDGE)
    assert sources["REF"][1][0] == pytest.approx(bench.vref_step_time())
    assert sources["REF"][2][1] == "{vref+0.05}"
