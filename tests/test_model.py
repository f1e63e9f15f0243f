import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl/sar_logic.sv", ROOT / "rtl/sar_model.sv", ROOT / "tests/model_smoke_tb.sv"]
IDEAL = ROOT / "tests/cases/model_ideal.txt"


@pytest.fixture(scope="module")
def smoke(tmp_path_factory):
    program = tmp_path_factory.mktemp("model") / "smoke.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(program)] + [str(path) for path in SOURCES], check=True,
                   capture_output=True)
    return program


def run(program, parameters, *plusargs):
    return subprocess.run(["vvp", "-n", str(program), f"+model_params={parameters}", *plusargs],
                          capture_output=True, text=True, timeout=120)


def edited(tmp_path, replace=None, drop=None, add=None):
    lines = []
    for line in IDEAL.read_text().splitlines():
        name = line.split()[0] if line.split() else ""
        if name == drop:
            continue
        if replace and name == replace[0]:
            line = f"{name} {replace[1]}"
        lines.append(line)
    if add:
        lines.append(add)
    path = tmp_path / "parameters.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_ideal_set_gives_ideal_codes(smoke):
    result = run(smoke, IDEAL)
    assert result.returncode == 0 and "PASS" in result.stdout, result.stdout


def test_heavy_msb_moves_the_codes(smoke, tmp_path):
    result = run(smoke, edited(tmp_path, replace=("weight_p8", 0.48)))
    assert result.returncode != 0 and "FAIL" in result.stdout


def test_offset_sign(smoke, tmp_path):
    # an offset of one LSB at the plates (1.84 mV) moves every code by one
    path = edited(tmp_path, replace=("offset_cm50_mv", 1.84))
    for name in ("offset_cm0_mv", "offset_cm25_mv"):
        path.write_text(path.read_text().replace(f"{name} 0", f"{name} 1.84"))
    result = run(smoke, path)
    assert "FAIL tm=01 input 40: dout 39" in result.stdout


@pytest.mark.parametrize("change", [
    {"drop": "ktc_mv"},
    {"add": "unknown_name 1"},
    {"replace": ("rdy_high_ns", "3.0x")},
    {"add": "weight_p0 0.5"},
    {"add": "vref_v"},
])
def test_bad_parameter_file_is_fatal(smoke, tmp_path, change):
    result = run(smoke, edited(tmp_path, **change))
    assert result.returncode != 0 and "sar_model:" in result.stdout + result.stderr


def test_missing_parameter_file_is_fatal(smoke, tmp_path):
    result = run(smoke, tmp_path / "absent.txt")
    assert result.returncode != 0


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_hold_step_raises_the_code_with_its_slope(smoke, tmp_path):
    path = edited(tmp_path)
    text = path.read_text()
    for name, step in (("v05", -10), ("v25", -5.5556), ("v50", 0), ("v75", 5.5556), ("v95", 10)):
        text = text.replace(f"hold_step_{name}_mv 0", f"hold_step_{name}_mv {step}")
    path.write_text(text)
    result = run(smoke, path)
    assert "FAIL tm=01 input 980: dout 990" in result.stdout
    assert "FAIL tm=01 input 40: dout 30" in result.stdout


def test_common_hold_step_leaves_the_codes(smoke, tmp_path):
    path = edited(tmp_path)
    text = path.read_text()
    for name in ("v05", "v25", "v50", "v75", "v95"):
        text = text.replace(f"hold_step_{name}_mv 0", f"hold_step_{name}_mv 5")
    path.write_text(text)
    result = run(smoke, path)
    assert result.returncode == 0 and "PASS" in result.stdout
