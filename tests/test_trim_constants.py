import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import trim_constants  # noqa: E402

SCRIPT = ROOT / "bench" / "trim_constants.py"
TEMPS = range(-40, 86, 5)


def code_at(temp, curvature):
    """Code whose reading is exactly temp for T = -20 + (x - 1888) / 8 + k (x - 1888)(x - 2608)."""
    a, b = curvature, 1 / 8 - curvature * (1888 + 2608)
    c = -20 - 1888 / 8 + curvature * 1888 * 2608 - temp
    return (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)


def write_run(folder, curvature, title="* run at tt, 1.8 V, 27 C", temps=TEMPS):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(title + "\n.end\n")
    rows = [f" {t:.10e}  {code_at(t, curvature) / 4096:.10e} " for t in temps]
    (folder / "trim_sweep.txt").write_text("\n".join(rows) + "\n")
    return folder


@pytest.mark.parametrize("curvature", [-5e-6, 3e-6])
def test_known_curvature_and_gain(tmp_path, curvature):
    constants = trim_constants.fit(trim_constants.sweep(write_run(tmp_path / "typical", curvature)))
    assert constants["code_cold"] == 1888
    assert constants["code_hot"] == 2608
    found = constants["coefficient"] / (16 * 2 ** constants["shift"])
    assert found == pytest.approx(curvature, rel=1e-3)
    assert 2 ** 12 <= abs(constants["coefficient"]) < 2 ** 13
    assert constants["design_gain"] == pytest.approx(16 * 512, abs=1)
    assert constants["error_c"] < 0.01
    assert constants["plain_error_c"] > 0.1


def test_writes_both_files_that_agree(tmp_path):
    folder = write_run(tmp_path / "typical", -5e-6)
    svh, spice = tmp_path / "c.svh", tmp_path / "c.spice"
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(svh), str(spice)], capture_output=True,
                          text=True)
    assert done.returncode == 0
    constants = trim_constants.read(svh)
    params = dict(line.split()[1].split("=") for line in spice.read_text().splitlines() if line.startswith(".csparam"))
    assert float(params["trim_curvature_c"]) == constants["CURVATURE"] / (16 * 2 ** constants["CURVATURE_SHIFT"])
    assert float(params["trim_design_gain_c"]) == constants["DESIGN_GAIN"] / 16
    assert int(params["trim_code_cold"]) == constants["TRIM_CODE_COLD"] == 1888


def test_committed_files_agree():
    constants = trim_constants.read()
    text = (ROOT / "bench" / "trim_constants.spice").read_text()
    params = dict(line.split()[1].split("=") for line in text.splitlines() if line.startswith(".csparam"))
    assert float(params["trim_curvature_c"]) == constants["CURVATURE"] / (16 * 2 ** constants["CURVATURE_SHIFT"])
    assert float(params["trim_design_gain_c"]) == constants["DESIGN_GAIN"] / 16
    assert int(params["trim_code_cold"]) == constants["TRIM_CODE_COLD"]
    assert int(params["trim_code_hot"]) == constants["TRIM_CODE_HOT"]


@pytest.mark.parametrize("change", ["sample", "supply", "short", "garbled", "missing"])
def test_bad_run_fails(tmp_path, change):
    name = "typical_sample_3" if change == "sample" else "typical"
    title = "* run at tt, 1.62 V, 27 C" if change == "supply" else "* run at tt, 1.8 V, 27 C"
    temps = list(TEMPS)[:-1] if change == "short" else TEMPS
    folder = write_run(tmp_path / name, -5e-6, title, temps)
    if change == "garbled":
        (folder / "trim_sweep.txt").write_text(" -4.0e+01  nan \n")
    if change == "missing":
        (folder / "trim_sweep.txt").unlink()
    svh = tmp_path / "c.svh"
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder), str(svh), str(tmp_path / "c.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert not svh.exists()
