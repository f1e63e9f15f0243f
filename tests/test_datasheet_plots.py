import importlib.util
import pathlib

import numpy as np
import pytest

from measure.model_sndr import CYCLES, SAMPLES, SETTLING
from measure.waveform import MeasureError

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "scripts" / "datasheet_plots.py"
spec = importlib.util.spec_from_file_location("datasheet_plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)


def write_noise(folder, corner, values):
    path = folder / "comp_noise" / corner
    path.mkdir(parents=True)
    names = ("noise_cm0_mv", "noise_cm25_mv", "noise_cm50_mv")
    (path / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in zip(names, values)))


def write_codes(folder, run, noise):
    path = folder / "model_sndr" / run
    path.mkdir(parents=True)
    phase = 2 * np.pi * CYCLES * np.arange(SAMPLES + SETTLING) / SAMPLES
    codes = np.round(512 + 480 * np.sin(phase) + noise * np.random.default_rng(1).standard_normal(phase.size))
    rows = ["sample code"] + [f"{index} {int(code)}" for index, code in enumerate(codes)]
    (path / "codes.txt").write_text("\n".join(rows) + "\n")


# COMPARATOR NOISE
def test_noise_read_in_common_mode_order(tmp_path):
    write_noise(tmp_path, "tt", (0.41, 0.40, 0.37))
    assert plots.comparator_noise(str(tmp_path), "tt") == [0.41, 0.40, 0.37]


def test_noise_missing_common_mode_fails(tmp_path):
    path = tmp_path / "comp_noise" / "tt"
    path.mkdir(parents=True)
    (path / "run.log").write_text("noise_cm0_mv = 0.41\nnoise_cm50_mv = 0.37\n")
    with pytest.raises(MeasureError):
        plots.comparator_noise(str(tmp_path), "tt")


def test_noise_garbled_value_fails(tmp_path):
    write_noise(tmp_path, "tt", ("0.41", "nan?", "0.37"))
    with pytest.raises(MeasureError):
        plots.comparator_noise(str(tmp_path), "tt")


# WORST SPECTRUM
@pytest.mark.parametrize("order", [("ff_hot_sample_1", "ff_hot_sample_2"), ("ff_hot_sample_2", "ff_hot_sample_1")])
def test_worst_seed_is_the_noisier_in_either_order(tmp_path, order):
    write_codes(tmp_path, order[0], 0.3)
    write_codes(tmp_path, order[1], 3.0)
    value, _, run = plots.worst_spectrum(str(tmp_path), "ff_hot")
    assert run == order[1]
    assert 38 < value < 46


def test_no_spectrum_fails(tmp_path):
    with pytest.raises(MeasureError):
        plots.worst_spectrum(str(tmp_path), "ff_hot")
