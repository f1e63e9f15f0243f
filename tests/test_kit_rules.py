import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PYTHON = os.environ.get("PYTHON_EXE", "")

# N+ source 1 um wide, a contacted P+ tie whose nearest edge sits GAP um away
TIE = """1 0 0 0 1 1
1 0 {x} 0 {x2} 1
14 0 {x} 0 {x2} 1
6 0 {c} 0.4 {c2} 0.6
"""


def run(tmp_path, boxes):
    assert PYTHON, "PYTHON_EXE must name the Python that carries the klayout module"
    case = tmp_path / "case.txt"
    case.write_text(boxes)
    gds = tmp_path / "case.gds"
    subprocess.run([PYTHON, ROOT / "tests/draw_gds.py", case, gds], check=True)
    return measure(gds)


def measure(gds):
    result = subprocess.run([PYTHON, ROOT / "measure/kit_rules.py", gds], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = int(value)
    return result.returncode, figures


def tie_case(gap):
    x = 1 + gap
    return TIE.format(x=x, x2=x + 1, c=x + 0.4, c2=x + 0.6)


def line_pair(layer, width, length, space, neighbour_width=0.2):
    """A wide line and a narrow neighbour running beside it over the full length."""
    return (f"{layer} 0 0 0 {length} {width}\n"
            f"{layer} 0 0 {width + space} {length} {width + space + neighbour_width}\n")


# LU.B
def test_tie_within_reach_passes(tmp_path):
    code, figures = run(tmp_path, tie_case(18.9))
    assert figures["lu_b_violations"] == 0 and code == 0


def test_tie_out_of_reach_fails(tmp_path):
    code, figures = run(tmp_path, tie_case(19.2))
    assert figures["lu_b_violations"] == 1 and code == 1


def test_nplus_inside_nwell_needs_no_tie(tmp_path):
    code, figures = run(tmp_path, "1 0 0 0 1 1\n31 0 -1 -1 2 2\n")
    assert figures["lu_b_violations"] == 0


def test_uncontacted_tie_does_not_count(tmp_path):
    boxes = "\n".join(line for line in tie_case(5).splitlines() if not line.startswith("6 "))
    code, figures = run(tmp_path, boxes + "\n")
    assert figures["lu_b_violations"] == 1


# WIDE-METAL SPACING
@pytest.mark.parametrize("layer, width, space, expected", [
    (8, 0.5, 0.22, 0), (8, 0.5, 0.20, 1),      # Metal1 beside a line over 0.3 um
    (8, 0.28, 0.20, 0),                        # Metal1 line not wide
    (10, 0.5, 0.24, 0), (10, 0.5, 0.22, 1),    # Metal2
    (67, 0.5, 0.24, 0), (67, 0.5, 0.22, 1),    # Metal5
])
def test_wide_line_space(tmp_path, layer, width, space, expected):
    code, figures = run(tmp_path, line_pair(layer, width, 5, space))
    assert figures["violations"] == expected
    assert code == (1 if expected else 0)


def test_short_run_is_exempt(tmp_path):
    code, figures = run(tmp_path, line_pair(8, 0.5, 0.9, 0.20))
    assert figures["violations"] == 0


def test_ten_micron_rule(tmp_path):
    assert run(tmp_path, line_pair(30, 11, 12, 0.6))[1]["metal3_wide10_space_violations"] == 0
    assert run(tmp_path, line_pair(30, 11, 12, 0.5))[1]["metal3_wide10_space_violations"] == 1
    assert run(tmp_path, line_pair(30, 11, 9, 0.5))[1]["metal3_wide10_space_violations"] == 0


def test_top_metal2_rule(tmp_path):
    assert run(tmp_path, line_pair(134, 6, 60, 5.0, 2))[1]["topmetal2_wide5_space_violations"] == 0
    assert run(tmp_path, line_pair(134, 6, 60, 4.5, 2))[1]["topmetal2_wide5_space_violations"] == 1
    assert run(tmp_path, line_pair(134, 4.8, 60, 4.5, 2))[1]["topmetal2_wide5_space_violations"] == 0


# INPUTS
def test_missing_layout_fails(tmp_path):
    code, figures = measure(tmp_path / "absent.gds")
    assert code != 0 and not figures


def test_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x00\x03not a stream")
    code, figures = measure(garbled)
    assert code != 0 and not figures
