import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import mismatch_shares as shares  # noqa: E402

CASES = ROOT / "tests" / "cases"
NOMINAL = {"ratio_m40": 0.35, "ratio_27": 0.45, "ratio_85": 0.55}
NETLIST = """\
.subckt cell vdd vss pgate
XMP0A mid0a pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=2 nf=1
+ sd=0 mult=1 m=1
XR1 a b vss sky130_fd_pr__res_high_po W=0.69 L=20 mult=1 m=1
.ends
"""


# KIT COPIES
def test_copy_replaces_the_live_draw_only():
    copy = shares.shift_copy((CASES / "mismatch_kit.spice").read_text(), "nokit_pfet", ("vth",))
    assert copy.splitlines()[0].split() == [".subckt", "nokit_pfet__shift", "d", "g", "s", "b", "mult=1", "shift_vth=0"]
    assert "0.01*mismatch_factor*shift_vth/sqrt(l*w*mult)" in copy
    assert "AGAUSS" not in copy
    assert copy.splitlines()[-1] == ".ends nokit_pfet__shift"


def test_copy_names_each_draw_in_order():
    copy = shares.shift_copy((CASES / "mismatch_kit.spice").read_text(), "nokit_res", ("body", "tc"))
    assert "0.02*shift_body/sqrt" in copy
    assert "tc1 = {0.02*shift_tc}" in copy


def test_copy_with_a_draw_unaccounted_fails():
    with pytest.raises(ValueError, match="2 lines"):
        shares.shift_copy((CASES / "mismatch_kit.spice").read_text(), "nokit_res", ("body",))


def test_copy_of_a_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="not in the kit"):
        shares.shift_copy((CASES / "mismatch_kit.spice").read_text(), "nokit_nfet", ("vth",))


# NETLIST EDITS
def test_shifted_points_one_instance_at_its_copy():
    lines = shares.shifted(NETLIST, ["XMP0A"], "vth").splitlines()
    assert lines[1].split()[5] == "sky130_fd_pr__pfet_01v8_lvt__shift"
    assert lines[1].endswith(" shift_vth=1")
    assert lines[3].split()[4] == "sky130_fd_pr__res_high_po"


def test_shifted_missing_instance_fails():
    with pytest.raises(ValueError, match="XMP0B"):
        shares.shifted(NETLIST, ["XMP0A", "XMP0B"], "vth")


def test_shifted_term_that_the_device_lacks_fails():
    with pytest.raises(ValueError, match="XR1"):
        shares.shifted(NETLIST, ["XR1"], "vth")


# FIGURES
def test_figures_read_ratios_and_thresholds():
    found = shares.figures((CASES / "mismatch_run_good.log").read_text())
    assert found == {"ratio_m40": 0.3505101, "ratio_27": 0.4491048, "vth_0": 0.4175936, "ratio_85": 0.5379898}


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        shares.figures((CASES / "mismatch_run_garbled.log").read_text())


def test_error_line_fails():
    with pytest.raises(RuntimeError, match="no such vector"):
        shares.figures((CASES / "mismatch_run_error.log").read_text())


def test_missing_ratio_fails():
    found = shares.figures((CASES / "mismatch_run_short.log").read_text())
    with pytest.raises(ValueError, match="ratio_27"):
        shares.sensitivities(NOMINAL, found, 1)


# SHARES
def test_sensitivities_known_answer():
    run = {"ratio_m40": 0.351, "ratio_27": 0.45, "ratio_85": 0.549}
    result = shares.sensitivities(NOMINAL, run, 1)
    assert result["slope"] == pytest.approx(-0.01)
    assert result["error_cold"] == pytest.approx(0.625)
    assert result["error_hot"] == pytest.approx(-0.625)
    assert result["ratio_room"] == pytest.approx(0.0)


def test_sensitivities_of_a_group_divide_by_the_root_of_its_count():
    run = {"ratio_m40": 0.35, "ratio_27": 0.452, "ratio_85": 0.55}
    result = shares.sensitivities(NOMINAL, run, 4)
    assert result["error_cold"] == pytest.approx(-0.625)
    assert result["error_hot"] == pytest.approx(-0.625)
    assert result["ratio_room"] == pytest.approx(0.001 / 0.45)


def test_shares_add_in_quadrature_and_sort_either_order():
    small = {"slope": 0.001, "error_cold": 0.3, "error_hot": 0.1, "ratio_room": 0.0}
    large = {"slope": 0.002, "error_cold": 0.4, "error_hot": 0.2, "ratio_room": 0.0}
    for entries in ([("a", small), ("b", large)], [("b", large), ("a", small)]):
        assert [group for group, _ in shares.shares(entries)] == ["b", "a"]
    merged = shares.shares([("a", small), ("a", large)])
    assert merged[0][1]["error_cold"] == pytest.approx(0.5)


def test_spread_known_answer():
    samples = [{"ratio_m40": 0.35 + delta, "ratio_27": 0.45, "ratio_85": 0.55} for delta in (-0.001, 0.001)]
    assert shares.spread(NOMINAL, samples)["error_cold"] == pytest.approx(0.625 * 2 ** 0.5)


def test_spread_of_one_sample_fails():
    with pytest.raises(ValueError):
        shares.spread(NOMINAL, [NOMINAL])
