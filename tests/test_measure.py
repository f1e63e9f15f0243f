import numpy as np
import pytest

from measure.codes import read_case, sample_outputs
from measure.energy import energy_figures, record_energy
from measure.fullscale import clip_margin
from measure.linearity import best_fit, code_error
from measure.overrange import reference_error
from measure.power import average_power
from measure.record import fallback_figures
from measure.ripple import code_shift
from measure.testmode import FIT_INPUTS, centre_inputs, window_figures, window_targets
from measure.waveform import MeasureError, read_table

VDD = 1.2
PERIOD = 1e-6


# SYNTHETIC RUNS
def digital_run(codes, flags=None, first=1e-6, step=1e-9):
    """A run whose DOUT pins show codes[k] from 600 ns after edge k until 600 ns after edge k + 1."""
    time = np.arange(0, first + (len(codes) + 0.5) * PERIOD, step)
    table = {"time": time}
    phase = (time - first) % PERIOD
    table["v(clks)"] = np.where((time >= first) & (phase < PERIOD / 2), VDD, 0.0)
    shown = np.floor((time - first - 0.6e-6) / PERIOD).astype(int)
    current = np.where(shown >= 0, np.array(codes)[np.clip(shown, 0, len(codes) - 1)], 0)
    for bit in range(10):
        table[f"v(dout{bit})"] = VDD * ((current >> bit) & 1)
    flags = flags or {}
    for name in ("valid", "pred", "forced", "sath", "satl"):
        values = np.array(flags.get(name, [name == "valid"] * len(codes)), dtype=float)
        table[f"v({name})"] = np.where(shown >= 0, VDD * values[np.clip(shown, 0, len(codes) - 1)], 0.0)
    return table


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments="")


# READING
def test_read_table_round_trip(tmp_path):
    table = digital_run([5, 700])
    write_table(tmp_path / "run.txt", table)
    read = read_table(tmp_path / "run.txt")
    assert np.allclose(read["v(dout2)"], table["v(dout2)"])


def test_read_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "absent.txt")


def test_read_table_garbled_row_fails(tmp_path):
    (tmp_path / "run.txt").write_text("time v(a)\n0 1\n1e-9 x\n2e-9 1\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "run.txt")


def test_read_table_header_must_start_with_time(tmp_path):
    (tmp_path / "run.txt").write_text("v(a) v(b)\n0 1\n1 2\n2 3\n")
    with pytest.raises(MeasureError):
        read_table(tmp_path / "run.txt")


def test_read_case_needs_numbers(tmp_path):
    (tmp_path / "case.txt").write_text("# inputs\n416 00\nabc\n")
    with pytest.raises(MeasureError):
        read_case(tmp_path / "case.txt")
    (tmp_path / "case.txt").write_text("416 00\n672\n")
    values, modes = read_case(tmp_path / "case.txt")
    assert list(values) == [416, 672] and modes == ["00", None]


# CODES
def test_codes_belong_to_the_edge_before():
    codes = [1, 512, 1023, 300]
    samples = sample_outputs(digital_run(codes), VDD)
    assert list(samples["code"]) == codes
    assert np.allclose(samples["edge"], 1e-6 + PERIOD * np.arange(len(codes)), atol=2e-9)


def test_missing_column_fails():
    table = digital_run([3, 4])
    del table["v(dout9)"]
    with pytest.raises(MeasureError):
        sample_outputs(table, VDD)


def test_flags_are_read_per_sample():
    samples = sample_outputs(digital_run([10, 20, 30], {"pred": [0, 1, 0], "valid": [1, 0, 1]}), VDD)
    assert list(samples["pred"]) == [False, True, False]
    assert list(samples["valid"]) == [True, False, True]


# LINEARITY
def test_code_error_after_offset_and_gain():
    inputs = np.linspace(16, 1008, 16)
    codes = 7 + 0.95 * inputs
    codes[5] += 2.0
    error, raw_offset, gain = code_error(inputs, np.round(codes * 1000) / 1000)
    # one step 2 LSB high: its residual is 2 less the share the fit gives it
    assert 1.7 < error < 2.0
    assert gain == pytest.approx(0.95, abs=0.01)
    assert raw_offset == pytest.approx(7 + 0.95 * 512 - 512, abs=0.5)


def test_code_error_sign_of_offset():
    inputs = np.array([100.0, 500.0, 900.0])
    _, low, _ = code_error(inputs, inputs - 10)
    _, high, _ = code_error(inputs, inputs + 10)
    assert low == pytest.approx(-10) and high == pytest.approx(10)


def test_best_fit_needs_two_distinct_inputs():
    with pytest.raises(MeasureError):
        best_fit([512.0, 512.0], [500, 501])
    with pytest.raises(MeasureError):
        best_fit([512.0], [500])


# POWER
def test_average_power_of_a_drawn_current():
    time = np.linspace(0, 2e-6, 2001)
    table = {"time": time, "v(a)": np.full_like(time, 1.2), "i(a)": np.where(time < 1e-6, -10e-6, -30e-6),
             "v(b)": np.full_like(time, 1.0), "i(b)": np.full_like(time, -2e-6)}
    power = average_power(table, (("v(a)", "i(a)"), ("v(b)", "i(b)")), 0.0, 2e-6)
    assert power == pytest.approx(1.2 * 20e-6 + 2e-6, rel=1e-3)
    assert average_power(table, (("v(a)", "i(a)"),), 1.2e-6, 2e-6) == pytest.approx(1.2 * 30e-6, rel=1e-3)


# ENERGY
def supplied_run(codes, vdda_amps, vref_amps, vddd_amps=7e-6):
    table = digital_run(codes)
    time = table["time"]
    table.update({"v(vdda_src)": time * 0 + VDD, "i(vdda)": time * 0 - vdda_amps,
                  "v(vref_src)": time * 0 + 1.0, "i(vref)": time * 0 - vref_amps,
                  "v(vddd_src)": time * 0 + VDD, "i(vddd)": time * 0 - vddd_amps})
    return table


def test_record_energy_splits_the_supplies():
    energy, samples = record_energy(supplied_run([100, 200, 300, 400], 5e-6, 2e-6), VDD)
    # four periods from the first edge
    assert energy["vdda"] == pytest.approx(VDD * 5e-6 * 4e-6, rel=1e-3)
    assert energy["vref"] == pytest.approx(1.0 * 2e-6 * 4e-6, rel=1e-3)
    assert energy["vddd"] == pytest.approx(VDD * 7e-6 * 4e-6, rel=1e-3)
    assert len(samples["edge"]) == 4


def test_energy_figures_per_sample_and_ratio():
    predictive = {"vdda": 3e-12, "vref": 1e-12, "vddd": 8e-12}
    conventional = {"vdda": 4e-12, "vref": 4e-12, "vddd": 2e-12}
    samples = {"edge": np.arange(4) * PERIOD, "pred": np.array([0, 1, 1, 1])}
    figures = energy_figures(predictive, conventional, samples)
    assert figures["energy_ratio"] == pytest.approx(0.5)
    assert energy_figures(conventional, predictive, samples)["energy_ratio"] == pytest.approx(2.0)
    assert figures["predictive_sample_pj"] == pytest.approx(1.0)
    assert figures["conventional_vref_pj"] == pytest.approx(4.0)
    assert figures["predictive_vdda_pj"] == pytest.approx(3.0)
    # VDDD is printed but stays out of the ratio
    assert figures["predictive_vddd_pj"] == pytest.approx(8.0)
    assert figures["predictive_vddd_sample_pj"] == pytest.approx(2.0)
    assert figures["predictive_pj"] == pytest.approx(4.0)
    assert figures["pred_count"] == 3


def test_record_energy_without_current_fails():
    table = supplied_run([100, 200, 300], 5e-6, 2e-6)
    del table["i(vref)"]
    with pytest.raises(MeasureError):
        record_energy(table, VDD)


def test_average_power_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 11)
    table = {"time": time, "v(a)": time * 0 + 1, "i(a)": time * 0}
    with pytest.raises(MeasureError):
        average_power(table, (("v(a)", "i(a)"),), 0.0, 2e-6)


# FALLBACK
def test_fallback_taken_and_recovered():
    forced = [0, 0, 1, 1, 1, 1, 0, 0]
    assert fallback_figures(forced, [1, 0, 0, 0, 0, 0, 1, 1]) == (1, 1)
    assert fallback_figures(forced, [1, 0, 0, 0, 0, 0, 1, 0]) == (1, 0)
    assert fallback_figures(forced, [1, 0, 0, 0, 0, 0, 0, 0]) == (1, 0)
    assert fallback_figures([0, 1, 0, 1, 1, 0], [0, 0, 1, 0, 0, 1]) == (2, 1)
    assert fallback_figures([0, 0, 0], [1, 1, 1]) == (0, 0)
    assert fallback_figures([0, 1, 1], [1, 0, 0]) == (1, 0)


# RIPPLE
def test_code_shift_takes_the_worst_either_side():
    valid = [True] * 8
    pred = [True] * 8
    assert code_shift([768, 768, 768, 768, 768, 770, 767, 768], valid, pred)[0] == pytest.approx(2)
    assert code_shift([768, 768, 768, 768, 768, 767, 770, 768], valid, pred)[0] == pytest.approx(2)
    assert code_shift([768, 768, 768, 768, 765, 768, 769, 768], valid, pred)[0] == pytest.approx(3)


def test_code_shift_holds_each_mode_to_its_own_clean_codes():
    valid = [True] * 8
    pred = [False, True, True, True, True, True, True, True]
    # a conventional seed two codes low is no ripple
    assert code_shift([766, 768, 768, 768, 768, 769, 768, 768], valid, pred) == (pytest.approx(1), pytest.approx(768))
    # nor two codes high
    assert code_shift([770, 768, 768, 768, 767, 768, 768, 768], valid, pred)[0] == pytest.approx(1)
    # a rippled conventional code with no clean conventional code before it
    with pytest.raises(MeasureError):
        code_shift([768, 768, 768, 768, 768, 768, 768, 768], valid, [True] * 7 + [False])


def test_code_shift_fails_without_codes():
    with pytest.raises(MeasureError):
        code_shift([768] * 8, [True] * 7 + [False], [True] * 8)
    with pytest.raises(MeasureError):
        code_shift([768] * 4, [True] * 4, [True] * 4)


# OVERRANGE
def test_reference_error_both_orders():
    inputs = np.array([800, 800, 520, 60, 800, 520, 60])
    predictive = np.array([1, 1, 1, 1, 0, 0, 0], dtype=bool)
    valid = [True] * 7
    assert reference_error(inputs, [790, 792, 520, 61, 790, 521, 60], valid, predictive) == 2
    assert reference_error(inputs, [792, 790, 521, 60, 790, 520, 61], valid, predictive) == 2
    assert reference_error(inputs, [790, 790, 515, 60, 790, 520, 60], valid, predictive) == 5


def test_reference_error_needs_one_reference():
    inputs = np.array([800, 520])
    with pytest.raises(MeasureError):
        reference_error(inputs, [790, 520], [True, True], np.array([True, False]))


# TEST MODE
def test_centre_inputs_invert_the_fit():
    # codes 10 + 0.9 x
    inputs = centre_inputs(10 + 0.9 * np.array(FIT_INPUTS))
    assert inputs[0] == pytest.approx((32 - 10) / 0.9)
    assert inputs[3 * 15 + 1] == pytest.approx((64 * 15 + 32 + 48 - 10) / 0.9)


def test_centre_inputs_use_the_end_points():
    # codes 2 low at the bottom fit point and 2 high at the top one: the end windows move inwards
    codes = np.array(FIT_INPUTS) + np.array([-2.0, 0.0, 0.0, 2.0])
    inputs = centre_inputs(codes)
    assert inputs[3 * 15] < 992 - 1
    assert inputs[0] > 32 + 1
    flipped = centre_inputs(np.array(FIT_INPUTS) + np.array([2.0, 0.0, 0.0, -2.0]))
    assert flipped[3 * 15] > 992 + 1


def test_centre_inputs_with_a_missing_fit_code_fails():
    with pytest.raises(MeasureError):
        centre_inputs(np.array([100.0, 300.0]))


def test_window_figures():
    targets = window_targets().astype(int)
    codes = targets.copy()
    role = np.arange(48) % 3
    sath = role == 1
    satl = role == 2
    # saturated searches read 63 or 0 inside their own window
    codes[role == 1] = (codes[role == 1] - 48) // 64 * 64 + 63
    codes[role == 2] = (codes[role == 2] + 48) // 64 * 64
    valid = np.ones(48, dtype=bool)
    good = window_figures(codes, sath, satl, valid)
    assert good == {"lsb_code_error": 0.0, "flag_errors": 0, "window_errors": 0}

    shifted = codes.copy()
    shifted[3 * 4] += 4
    shifted[3 * 9] -= 2
    assert window_figures(shifted, sath, satl, valid)["lsb_code_error"] == 4.0
    missing = sath.copy()
    missing[3 * 7 + 1] = False
    both = satl.copy()
    both[3 * 2] = True
    assert window_figures(codes, missing, both, valid)["flag_errors"] == 2


def test_window_figures_fail_on_short_or_missing():
    with pytest.raises(MeasureError):
        window_figures(np.zeros(47, dtype=int), np.zeros(47), np.zeros(47), np.ones(47, dtype=bool))
    with pytest.raises(MeasureError):
        window_figures(np.zeros(48, dtype=int), np.zeros(48), np.zeros(48), np.zeros(48, dtype=bool))


# FULL SCALE
def test_clip_margin_takes_the_worst_end():
    inputs = [0, 1024, 0, 1024]
    assert clip_margin(inputs, [5, 1015, 7, 1016], [True] * 4) == {
        "low_code": 5, "high_code": 1016, "clip_margin_codes": 5}
    # the same figures with the conversions in the other order
    assert clip_margin(inputs[::-1], [1016, 7, 1015, 5], [True] * 4)["clip_margin_codes"] == 5
    # the high end closer to its rail
    assert clip_margin(inputs, [9, 1020, 9, 1019], [True] * 4)["clip_margin_codes"] == 3


def test_clip_margin_of_a_clipped_end_is_zero():
    assert clip_margin([0, 1024], [0, 1010], [True, True])["clip_margin_codes"] == 0
    assert clip_margin([0, 1024], [12, 1023], [True, True])["clip_margin_codes"] == 0


def test_clip_margin_rejects_bad_runs():
    with pytest.raises(MeasureError):
        clip_margin([0, 1024], [5, 1015], [True, False])
    with pytest.raises(MeasureError):
        clip_margin([0, 1024, 0], [5, 1015], [True, True])
    with pytest.raises(MeasureError):
        clip_margin([512, 512], [500, 501], [True, True])
