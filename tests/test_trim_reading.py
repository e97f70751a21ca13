import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "bench" / "trim_reading.py"
CASES = ROOT / "tests" / "cases"


def run(case, env=None):
    arguments = [sys.executable, str(SCRIPT)] + ([str(CASES / case)] if case else [])
    done = subprocess.run(arguments, capture_output=True, text=True, env=env)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split("=")
        figures[name.strip()] = float(value)
    return done.returncode, figures


def test_linear_ratio_reads_exactly():
    code, figures = run("function_linear.log")
    assert code == 0
    assert figures["temp_error_c"] == pytest.approx(0, abs=1e-6)


def test_cold_reading_high_is_positive():
    code, figures = run("function_cold_high.log")
    assert code == 0
    assert figures["error_m40_c"] == pytest.approx(1.0, abs=1e-6)
    assert figures["error_85_c"] == pytest.approx(-1.7, abs=1e-6)
    assert figures["error_27_c"] == pytest.approx(0, abs=1e-6)
    assert figures["temp_error_c"] == pytest.approx(1.7, abs=1e-6)


def test_worst_taken_in_either_order():
    code, figures = run("function_hot_high.log")
    assert code == 0
    assert figures["error_m40_c"] == pytest.approx(-1.7, abs=1e-6)
    assert figures["error_85_c"] == pytest.approx(1.0, abs=1e-6)
    assert figures["temp_error_c"] == pytest.approx(1.7, abs=1e-6)


def test_only_the_ratio_counts():
    code, figures = run("function_scaled.log")
    assert code == 0
    assert figures["temp_error_c"] == pytest.approx(1.7, abs=1e-6)


def test_reference_drift_divides():
    code, figures = run("function_vref_drift.log")
    expected = -20 + (0.67 / 1.01 - 0.46) * 90 / (0.64 - 0.46) - 85
    assert code == 0
    assert expected == pytest.approx(-3.3168, abs=1e-3)
    assert figures["error_85_c"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("case", ["function_missing.log", "function_garbled.log", "function_failed_measure.log",
                                  "function_complex.log", "no_such_file.log"])
def test_bad_input_fails(case):
    code, figures = run(case)
    assert code != 0
    assert "temp_error_c" not in figures


def test_reads_the_run_folder(tmp_path):
    (tmp_path / "run.log").write_text((CASES / "function_cold_high.log").read_text())
    code, figures = run(None, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert code == 0
    assert figures["temp_error_c"] == pytest.approx(1.7, abs=1e-6)


# PRODUCT'S TRIMS
# function_codes.log reads codes 1728, 1888, 2264, 2608 and 2728 at -40, -20, 27, 70 and 85 C,
# eight codes a degree, so the design gain word is 16 * 512. With CURVATURE = 1 and a shift of
# 16 the correction is (code - cold)(code - hot) / 2**20 C.
def run_with(constants, case="function_codes.log"):
    env = {"PATH": "/usr/bin:/bin", "TRIM_CONSTANTS": str(CASES / constants)}
    return run(case, env=env)


def test_correction_at_the_trim_codes():
    code, figures = run_with("trim_constants_at_trim_codes.svh")
    assert code == 0
    assert figures["temp_error_c"] == pytest.approx(0, abs=1e-9)
    assert figures["error_corrected_m40_c"] == pytest.approx((-160) * (-880) / 2 ** 20, abs=1e-9)
    assert figures["error_corrected_27_c"] == pytest.approx(376 * (-344) / 2 ** 20, abs=1e-9)
    assert figures["error_corrected_85_c"] == pytest.approx(840 * 120 / 2 ** 20, abs=1e-9)
    assert figures["temp_error_corrected_c"] == pytest.approx(0.134277344, abs=1e-9)
    # one point at 27 C: corr(code) - corr(2264), worst at -40 C
    assert figures["temp_error_1pt_corrected_c"] == pytest.approx((140800 + 129344) / 2 ** 20, abs=1e-9)


def test_one_point_worst_at_the_hot_end():
    code, figures = run_with("trim_constants_low_codes.svh")
    assert code == 0
    # corr(85) - corr(27) = (920 * 200 + 456 * 264) / 2**20 beats corr(-40) - corr(27)
    assert figures["temp_error_1pt_corrected_c"] == pytest.approx((184000 + 120384) / 2 ** 20, abs=1e-9)


def test_missing_constant_fails():
    code, figures = run_with("trim_constants_no_gain.svh")
    assert code != 0
    assert "temp_error_corrected_c" not in figures


def test_missing_constants_file_fails():
    code, figures = run_with("no_such_constants.svh")
    assert code != 0
    assert "temp_error_c" not in figures
