import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import plot_data  # noqa: E402

NAMES = ["temp-sweep", "v(vptat)", "v(vref)"]
TEMPS = [float(temp) for temp in range(-40, 90, 5)]
SLOPE = 1.85e-3


def read(temps, vptat, vref, trim_temps=(-20.0, 70.0), trim_vptat=None, trim_vref=None):
    """Error curve through the module, trimmed at the sweep's own points unless others are given."""
    if trim_vptat is None:
        trim_vptat = [vptat[temps.index(temp)] for temp in trim_temps]
        trim_vref = [vref[temps.index(temp)] for temp in trim_temps]
    trim = plot_data.trim_line(list(trim_temps), plot_data.ratios(trim_vptat, trim_vref))
    return plot_data.temperature_error(temps, plot_data.ratios(vptat, vref), trim)


def write(path, temps, vptat, vref):
    lines = [" temp-sweep      v(vptat)        v(vref)"]
    lines += [f"{temp: .8e}  {ptat: .8e}  {ref: .8e}" for temp, ptat, ref in zip(temps, vptat, vref)]
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS
def test_exact_line_reads_zero():
    vptat = [0.55 + SLOPE * (temp - 27) for temp in TEMPS]
    errors = read(TEMPS, vptat, [1.225] * len(TEMPS))
    assert max(abs(error) for error in errors) == pytest.approx(0, abs=1e-9)


def test_bow_reads_its_residual():
    # A bow of k (T + 20)(T - 70) on the ratio reads k (T + 20)(T - 70) / slope in C.
    bow = 1.1 * SLOPE / 2200
    vptat = [0.55 + SLOPE * (temp - 27) + bow * (temp + 20) * (temp - 70) for temp in TEMPS]
    errors = dict(zip(TEMPS, read(TEMPS, vptat, [1.0] * len(TEMPS))))
    assert errors[-40.0] == pytest.approx(1.1, abs=1e-9)
    assert errors[85.0] == pytest.approx(0.7875, abs=1e-9)
    assert errors[25.0] == pytest.approx(-1.0125, abs=1e-9)
    assert errors[-20.0] == pytest.approx(0, abs=1e-9)
    assert errors[70.0] == pytest.approx(0, abs=1e-9)
    assert plot_data.worst(TEMPS, list(errors.values())) == pytest.approx((1.1, -40.0), abs=1e-9)


def test_inverted_bow_reads_negative():
    bow = -1.1 * SLOPE / 2200
    vptat = [0.55 + SLOPE * (temp - 27) + bow * (temp + 20) * (temp - 70) for temp in TEMPS]
    errors = read(TEMPS, vptat, [1.0] * len(TEMPS))
    assert plot_data.worst(TEMPS, errors) == pytest.approx((-1.1, -40.0), abs=1e-9)


@pytest.mark.parametrize("cold, hot, expected", [(1.0, -1.7, (-1.7, 85.0)), (-1.7, 1.0, (-1.7, -40.0)),
                                                 (0.4, 1.3, (1.3, 85.0))])
def test_worst_in_either_order(cold, hot, expected):
    # Readings placed so that the trimmed error is exactly cold at -40 C and hot at 85 C.
    temps = [-40.0, -20.0, 27.0, 70.0, 85.0]
    shift = {-40.0: cold, 85.0: hot}
    vptat = [0.5 + SLOPE * (temp + shift.get(temp, 0.0)) for temp in temps]
    errors = read(temps, vptat, [1.2] * len(temps))
    assert errors == pytest.approx([cold, 0, 0, 0, hot], abs=1e-9)
    assert plot_data.worst(temps, errors) == pytest.approx(expected, abs=1e-9)


def test_supply_shift_from_the_trim_points():
    # The sweep sits 0.37 mV above the trim readings, which reads 0.2 C high everywhere.
    vptat = [0.55 + SLOPE * (temp - 27) for temp in TEMPS]
    trim_vptat = [0.55 + SLOPE * (temp - 27) - 0.37e-3 for temp in (-20.0, 70.0)]
    errors = read(TEMPS, vptat, [1.0] * len(TEMPS), trim_vptat=trim_vptat, trim_vref=[1.0, 1.0])
    assert errors == pytest.approx([0.2] * len(TEMPS), abs=1e-9)


def test_reference_divides():
    # VREF 1% high at 85 C only reads low there by VPTAT (1/1.01 - 1) / slope.
    vptat = [0.55 + SLOPE * (temp - 27) for temp in TEMPS]
    vref = [1.2 * (1.01 if temp == 85 else 1.0) for temp in TEMPS]
    expected = (0.55 + SLOPE * 58) * (1 / 1.01 - 1) / SLOPE
    assert expected == pytest.approx(-3.5178, abs=1e-3)
    errors = read(TEMPS, vptat, vref)
    assert errors[-1] == pytest.approx(expected, abs=1e-9)
    assert read(TEMPS, [2 * value for value in vptat], [2 * value for value in vref]) == pytest.approx(errors, abs=1e-9)


# DATA FILES
def test_file_reads_its_bow(tmp_path):
    bow = 1.1 * SLOPE / 2200
    vptat = [0.46 + SLOPE * (temp + 20) + bow * (temp + 20) * (temp - 70) for temp in TEMPS]
    write(tmp_path / "plot_sweep.txt", TEMPS, vptat, [1.225] * len(TEMPS))
    sweep = plot_data.table(tmp_path / "plot_sweep.txt", NAMES)
    trim_points = plot_data.table(CASES / "plots_trim.txt", NAMES)
    trim = plot_data.trim_line(trim_points["temp-sweep"], plot_data.ratios(trim_points["v(vptat)"], trim_points["v(vref)"]))
    errors = plot_data.temperature_error(sweep["temp-sweep"], plot_data.ratios(sweep["v(vptat)"], sweep["v(vref)"]), trim)
    assert plot_data.worst(sweep["temp-sweep"], errors) == pytest.approx((1.1, -40.0), abs=1e-6)


@pytest.mark.parametrize("case", ["plots_sweep_nan.txt", "plots_sweep_garbled.txt", "plots_sweep_short_row.txt",
                                  "plots_sweep_no_names.txt", "plots_sweep_no_data.txt"])
def test_bad_file_fails(case):
    with pytest.raises(ValueError):
        plot_data.table(CASES / case, NAMES)


def test_missing_file_fails():
    with pytest.raises(OSError):
        plot_data.table(CASES / "plots_no_such_file.txt", NAMES)


def test_trim_needs_both_points():
    trim_points = plot_data.table(CASES / "plots_trim_no_70.txt", NAMES)
    with pytest.raises(ValueError, match="70"):
        plot_data.trim_line(trim_points["temp-sweep"], plot_data.ratios(trim_points["v(vptat)"], trim_points["v(vref)"]))


def test_flat_trim_fails():
    with pytest.raises(ValueError):
        plot_data.trim_line([-20.0, 70.0], [0.4, 0.4])


def test_unequal_lengths_fail():
    with pytest.raises(ValueError):
        plot_data.temperature_error([-40.0, 85.0], [0.4], (0.4, 500.0))


def test_printed_figures():
    text = "temp_error_c = 7.644400e-01\nvptat_27_v = 5.451400e-01\nNote: temp = 27\nbad = nan\n"
    assert plot_data.figures(text) == {"temp_error_c": pytest.approx(0.76444), "vptat_27_v": pytest.approx(0.54514)}
