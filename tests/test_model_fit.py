import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import fit  # noqa: E402

TEMPS = [float(t) for t in range(-40, 86, 5)]
K_OVER_Q = 1.380649e-23 / 1.602176634e-19


# TEMPERATURE FITS

def test_line_recovered():
    values = [0.1215 + 4.13e-4 * (t - 27) for t in TEMPS]
    (value, slope, bow), worst = fit.fit_temperature(TEMPS, values, 27.0)
    assert value == pytest.approx(0.1215, abs=1e-12)
    assert slope == pytest.approx(4.13e-4, rel=1e-9)
    assert bow == pytest.approx(0.0, abs=1e-14)
    assert worst < 1e-12


def test_bow_recovered():
    values = [0.1215 + 4.13e-4 * (t - 27) + 1.16e-7 * (t - 27) ** 2 for t in TEMPS]
    (value, slope, bow), _ = fit.fit_temperature(TEMPS, values, 27.0)
    assert value == pytest.approx(0.1215, abs=1e-12)
    assert slope == pytest.approx(4.13e-4, rel=1e-9)
    assert bow == pytest.approx(1.16e-7, rel=1e-7)


def test_factor_of_two_and_sign_carried():
    base = [0.12 + 4e-4 * (t - 27) for t in TEMPS]
    (_, slope, _), _ = fit.fit_temperature(TEMPS, base, 27.0)
    (_, double, _), _ = fit.fit_temperature(TEMPS, [2 * v for v in base], 27.0)
    (_, falling, _), _ = fit.fit_temperature(TEMPS, [0.24 - v for v in base], 27.0)
    assert slope == pytest.approx(4e-4, rel=1e-9)
    assert double == pytest.approx(8e-4, rel=1e-9)
    assert falling == pytest.approx(-4e-4, rel=1e-9)


def test_reference_temperature_moves_the_value():
    values = [0.12 + 4e-4 * t for t in TEMPS]
    (at_zero, _, _), _ = fit.fit_temperature(TEMPS, values, 0.0)
    (at_27, _, _), _ = fit.fit_temperature(TEMPS, values, 27.0)
    assert at_zero == pytest.approx(0.12, abs=1e-12)
    assert at_27 == pytest.approx(0.12 + 27 * 4e-4, abs=1e-12)


def test_residual_reports_the_worst_point():
    values = [0.12 + 4e-4 * t for t in TEMPS]
    values[3] += 1e-3
    _, worst = fit.fit_temperature(TEMPS, values, 27.0)
    assert 5e-4 < worst < 1e-3


# VEB

def veb_curve(temp, veb0, slope, eta):
    kelvin, reference = temp + 273.15, 300.15
    return veb0 - slope * (temp - 27) - eta * K_OVER_Q * kelvin * math.log(kelvin / reference)


def test_veb_curve_recovered():
    values = [veb_curve(t, 0.68, 1.417e-3, 4.9) for t in TEMPS]
    (veb0, slope, eta), worst = fit.fit_veb(TEMPS, values, 27.0)
    assert veb0 == pytest.approx(0.68, abs=1e-9)
    assert slope == pytest.approx(1.417e-3, rel=1e-6)
    assert eta == pytest.approx(4.9, rel=1e-5)
    assert worst < 1e-9


def test_veb_curvature_sign_carried():
    values = [veb_curve(t, 0.68, 1.417e-3, -2.0) for t in TEMPS]
    (_, _, eta), _ = fit.fit_veb(TEMPS, values, 27.0)
    assert eta == pytest.approx(-2.0, rel=1e-5)


def test_veb_straight_line_has_no_curvature():
    values = [0.68 - 1.9e-3 * (t - 27) for t in TEMPS]
    (veb0, slope, eta), _ = fit.fit_veb(TEMPS, values, 27.0)
    assert veb0 == pytest.approx(0.68, abs=1e-9)
    assert slope == pytest.approx(1.9e-3, rel=1e-7)
    assert eta == pytest.approx(0.0, abs=1e-6)


# SUPPLY FITS

def test_supply_surface_recovered():
    coefficients = [1.5e-4, -2e-7, 3e-9, -4e-4, 5e-6, -6e-8]
    temps, supplies, deltas = [], [], []
    for temp in range(-40, 86, 25):
        for vdd in (1.62, 1.98):
            t, dv = temp - 27, vdd - 1.8
            temps.append(float(temp))
            supplies.append(vdd)
            deltas.append(sum(c * t ** k * dv ** n for c, (n, k) in
                              zip(coefficients, [(1, 0), (1, 1), (1, 2), (2, 0), (2, 1), (2, 2)])))
    found, worst = fit.fit_supply(temps, supplies, deltas, 27.0, 1.8)
    for value, expected in zip(found, coefficients):
        assert value == pytest.approx(expected, rel=1e-6)
    assert worst < 1e-12


def test_supply_slope_sign_follows_the_supply():
    temps = [float(t) for t in range(-40, 86, 25)] * 2
    supplies = [1.62] * 6 + [1.98] * 6
    deltas = [2e-3 * (vdd - 1.8) for vdd in supplies]
    (slope, *rest), _ = fit.fit_supply(temps, supplies, deltas, 27.0, 1.8)
    assert slope == pytest.approx(2e-3, rel=1e-9)
    assert all(abs(value) < 1e-12 for value in rest)
    supplies = [1.8] * 6 + [1.98] * 6
    deltas = [2e-3 * (vdd - 1.62) for vdd in supplies]
    (at_low_end, *rest), _ = fit.fit_supply(temps, supplies, deltas, 27.0, 1.62)
    assert at_low_end == pytest.approx(2e-3, rel=1e-9)
    assert all(abs(value) < 1e-12 for value in rest)


def test_rank_deficient_basis_fails():
    with pytest.raises(fit.FitError):
        fit.fit_supply([27.0] * 4, [1.62, 1.62, 1.98, 1.98], [0.0, 0.0, 1e-3, 1e-3], 27.0, 1.8)
    with pytest.raises(fit.FitError):
        fit.least_squares([[1.0, 2.0]], [1.0])


# WORST ERROR

@pytest.mark.parametrize("model, worst, key", [
    ([0.1, 0.3], 0.2, 2.0),
    ([0.3, 0.1], 0.2, 1.0),
    ([-0.5, 0.2], 0.6, 1.0),
    ([0.2, -0.5], 0.6, 2.0),
])
def test_worst_error_either_order(model, worst, key):
    reference = [0.1, 0.1]
    value, at = fit.worst_error([1.0, 2.0], model, reference)
    assert value == pytest.approx(worst, abs=1e-12)
    assert at == key


def test_worst_error_needs_equal_lengths():
    with pytest.raises(fit.FitError):
        fit.worst_error([1.0, 2.0], [0.1], [0.1, 0.2])
    with pytest.raises(fit.FitError):
        fit.worst_error([], [], [])
    with pytest.raises(fit.FitError):
        fit.worst_error([1.0], [math.nan], [0.1])


def test_end_slope():
    assert fit.end_slope([-40.0, 27.0, 85.0], [0.42, 0.545, 0.65]) == pytest.approx(0.23 / 125)
    assert fit.end_slope([-40.0, 85.0], [0.65, 0.42]) == pytest.approx(-0.23 / 125)
    with pytest.raises(fit.FitError):
        fit.end_slope([27.0], [0.5])


# SIMULATOR OUTPUT

NAMES = ["core", "gain", "veb"]


def test_wrdata_read():
    table = fit.read_wrdata(CASES / "model_wrdata_good.dat", NAMES, 4)
    assert table["sweep"] == [-40.0, -15.0, 10.0, 35.0]
    assert table["core"] == [0.094, 0.104, 0.114, 0.124]
    assert table["gain"][2] == 4.498
    assert table["veb"][-1] == 0.68


@pytest.mark.parametrize("case", ["model_wrdata_garbled.dat", "model_wrdata_short_line.dat",
                                  "model_wrdata_sweep_differs.dat", "model_wrdata_nan.dat",
                                  "model_wrdata_empty.dat", "no_such_file.dat"])
def test_wrdata_bad_input_fails(case):
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / case, NAMES, 4)


def test_wrdata_row_count_checked():
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / "model_wrdata_good.dat", NAMES, 26)
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / "model_wrdata_good.dat", NAMES[:2], 4)


def test_wrdata_any_row_count_for_a_transient():
    table = fit.read_wrdata(CASES / "model_wrdata_good.dat", NAMES)
    assert len(table["sweep"]) == 4
    with pytest.raises(fit.FitError):
        fit.read_wrdata(CASES / "model_wrdata_empty.dat", NAMES)


def test_sweep_grid_checked():
    fit.check_sweep([-40.0, -15.0], [-40.0, -15.0], "grid")
    with pytest.raises(fit.FitError):
        fit.check_sweep([-40.0, -15.0], [-40.0, -35.0], "grid")
    with pytest.raises(fit.FitError):
        fit.check_sweep([-40.0], [-40.0, -35.0], "grid")


def test_model_points_read():
    rows = fit.read_points((CASES / "model_points_good.txt").read_text())
    assert len(rows) == 2
    assert rows[1][1] == -39.0
    assert rows[1][2] == 0.42526


@pytest.mark.parametrize("case", ["model_points_garbled.txt", "model_points_short.txt",
                                  "model_points_none.txt"])
def test_model_points_bad_input_fails(case):
    with pytest.raises(fit.FitError):
        fit.read_points((CASES / case).read_text())


def test_ngspice_logs():
    assert characterise.log_failure((CASES / "model_ngspice_good.log").read_text()) is None
    assert "DC solution failed" in characterise.log_failure((CASES / "model_ngspice_failed.log").read_text())
    assert "no such vector" in characterise.log_failure((CASES / "model_ngspice_unknown_node.log").read_text())


# WAKE-UP

def exponential(tau, start=10e-6, end=130e-6, step=20e-9, final=0.545):
    times = [k * step for k in range(int(round(end / step)) + 1)]
    values = [0.0 if time < start else final * (1.0 - math.exp(-(time - start) / tau)) for time in times]
    return times, values


def test_settling_time_of_an_exponential():
    # 0.545 V to within 0.5 mV takes ln(1090) time constants.
    times, values = exponential(4.5e-6)
    settle = fit.settling_time(times, values, 0.5e-3, 10e-6, 20e-6)
    assert settle == pytest.approx(4.5e-6 * math.log(545.0 / 0.5), abs=40e-9)


def test_settling_time_scales_with_tau():
    fast = fit.settling_time(*exponential(2.25e-6), 0.5e-3, 10e-6, 20e-6)
    slow = fit.settling_time(*exponential(4.5e-6), 0.5e-3, 10e-6, 20e-6)
    assert slow == pytest.approx(2.0 * fast, rel=0.02)


def test_settling_time_takes_the_last_exit():
    # Rings through the band and leaves it again at 30 us, then holds.
    times = [k * 1e-6 for k in range(121)]
    values = [1.2] * 121
    values[12] = 1.3
    values[20] = 1.2004
    values[30] = 1.199
    assert fit.settling_time(times, values, 0.5e-3, 10e-6, 20e-6) == pytest.approx(20e-6)
    falling = [2.4 - value for value in values]
    assert fit.settling_time(times, falling, 0.5e-3, 10e-6, 20e-6) == pytest.approx(20e-6)


def test_settling_time_fails_when_still_moving():
    times, values = exponential(30e-6)
    with pytest.raises(fit.FitError):
        fit.settling_time(times, values, 0.5e-3, 10e-6, 20e-6)


@pytest.mark.parametrize("times, values, start", [
    ([0.0, 1e-6], [0.0], 0.0),
    ([0.0, 2e-6, 1e-6], [0.0, 0.0, 0.0], 0.0),
    ([0.0, 1e-6, 2e-6], [0.0, 0.0, 0.0], 5e-6),
    ([0.0], [0.0], 0.0),
])
def test_settling_time_bad_input_fails(times, values, start):
    with pytest.raises(fit.FitError):
        fit.settling_time(times, values, 0.5e-3, start, 0.5e-6)


# CHARACTERISATION PLAN

def test_supply_points_around_the_corner():
    assert characterise.other_supplies(1.8) == [1.62, 1.98]
    assert characterise.other_supplies(1.62) == [1.8, 1.98]
    assert characterise.other_supplies(1.98) == [1.62, 1.8]
    assert characterise.other_supplies(1.7) == [1.62, 1.98]


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(characterise.CharacteriseError):
        characterise.environment()


# MODEL EQUATIONS IN ICARUS

def params_with(**given):
    names = ["T0_C", "VDD0"]
    for prefix in ["CORE", "PTAT_GAIN", "REF_GAIN", "PTAT_OFFSET", "REF_OFFSET"]:
        names += [f"{prefix}_{s}" for s in ["0", "T", "T2", "S", "ST", "ST2", "SS", "SST", "SST2"]]
    names += [f"VEB_{s}" for s in ["0", "SLOPE", "ETA", "S", "ST", "ST2", "SS", "SST", "SST2"]]
    params = {name: 0.0 for name in names}
    params.update(T0_C=27.0, VDD0=1.8, WAKE_US=30.0)
    params.update(given)
    return params


def model_at(tmp_path, params, vdd):
    characterise.write_params(tmp_path / "hueptat_params.svh", params, "test", params["VDD0"])
    rows = characterise.run_model(tmp_path, vdd)
    return {row[1]: row for row in rows}


def test_model_equations(tmp_path):
    params = params_with(CORE_0=0.12, CORE_T=4.1e-4, CORE_T2=1.2e-7, PTAT_GAIN_0=4.5,
                         REF_GAIN_0=4.49, VEB_0=0.68, VEB_SLOPE=1.42e-3, VEB_ETA=4.9,
                         PTAT_OFFSET_0=-1.4e-3, REF_OFFSET_0=2.4e-4)
    rows = model_at(tmp_path, params, 1.8)
    assert len(rows) == 126

    core_85 = 0.12 + 4.1e-4 * 58 + 1.2e-7 * 58 ** 2
    assert rows[85.0][4] == pytest.approx(core_85, abs=1e-9)
    assert rows[85.0][2] == pytest.approx(4.5 * core_85 - 1.4e-3, abs=1e-9)
    assert rows[27.0][2] == pytest.approx(0.5386, abs=1e-9)

    veb_m40 = veb_curve(-40.0, 0.68, 1.42e-3, 4.9)
    core_m40 = 0.12 - 4.1e-4 * 67 + 1.2e-7 * 67 ** 2
    assert rows[-40.0][7] == pytest.approx(veb_m40, abs=1e-7)
    assert rows[-40.0][3] == pytest.approx(4.49 * core_m40 + veb_m40 + 2.4e-4, abs=1e-7)


def test_model_supply_terms(tmp_path):
    params = params_with(CORE_0=0.12, CORE_S=1.5e-4, CORE_SS=-1e-3, PTAT_GAIN_0=4.5,
                         PTAT_OFFSET_ST=1e-6, REF_GAIN_0=4.49, VEB_0=0.68)
    high = model_at(tmp_path, params, 1.98)
    low = model_at(tmp_path, params, 1.62)
    core_high = 0.12 + 1.5e-4 * 0.18 - 1e-3 * 0.18 ** 2
    core_low = 0.12 - 1.5e-4 * 0.18 - 1e-3 * 0.18 ** 2
    assert high[27.0][4] == pytest.approx(core_high, abs=1e-10)
    assert low[27.0][4] == pytest.approx(core_low, abs=1e-10)
    assert high[85.0][2] == pytest.approx(4.5 * core_high + 1e-6 * 58 * 0.18, abs=1e-10)
    assert low[-40.0][2] == pytest.approx(4.5 * core_low + 1e-6 * 67 * 0.18, abs=1e-10)


def test_model_missing_parameter_fails(tmp_path):
    params = params_with(CORE_0=0.12)
    del params["VEB_ETA"]
    characterise.write_params(tmp_path / "hueptat_params.svh", params, "test", 1.8)
    with pytest.raises(characterise.CharacteriseError):
        characterise.run_model(tmp_path, 1.8)


def model_steps(tmp_path, params):
    characterise.write_params(tmp_path / "hueptat_params.svh", params, "test", params["VDD0"])
    binary = tmp_path / "wake.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(binary),
                            str(ROOT / "model/hueptat_model.sv"), str(CASES / "model_wake_tb.sv")],
                           capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr.strip(), built.stderr
    done = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)
    assert done.returncode == 0
    steps = {}
    for line in done.stdout.splitlines():
        fields = line.split()
        if fields and fields[0] == "sample":
            steps[fields[1]] = tuple(float(field) for field in fields[2:])
    return steps


def test_model_outputs_follow_en(tmp_path):
    params = params_with(CORE_0=0.12, PTAT_GAIN_0=4.5, REF_GAIN_0=4.49, VEB_0=0.68, WAKE_US=12.5)
    steps = model_steps(tmp_path, params)
    assert steps["off"][1:] == (0.0, 0.0)
    assert steps["before"][1:] == (0.0, 0.0)
    assert steps["after"][0] == pytest.approx(100.0 + 12500.0 + 1.0)
    assert steps["after"][1] == pytest.approx(4.5 * 0.12)
    assert steps["after"][2] == pytest.approx(4.49 * 0.12 + 0.68)
    assert steps["low"][1:] == (0.0, 0.0)
    assert steps["restarted"][1:] == (0.0, 0.0)
    assert steps["again"][1] == pytest.approx(4.5 * 0.12)
    assert steps["open"][1:] == (0.0, 0.0)


def test_model_wake_time_is_the_parameter(tmp_path):
    params = params_with(CORE_0=0.12, PTAT_GAIN_0=4.5, REF_GAIN_0=4.49, VEB_0=0.68, WAKE_US=25.0)
    steps = model_steps(tmp_path, params)
    assert steps["before"][0] == pytest.approx(100.0 + 25000.0 - 1.0)
    assert steps["before"][1:] == (0.0, 0.0)
    assert steps["after"][2] == pytest.approx(4.49 * 0.12 + 0.68)


def test_params_file_says_where_it_came_from(tmp_path):
    characterise.write_params(tmp_path / "p.svh", params_with(), "slow_cold", 1.62)
    first = (tmp_path / "p.svh").read_text().splitlines()[0]
    assert first.startswith("// Generated by model/characterise.py")
    assert "slow_cold" in first


# TWO-POINT TRIM

def test_proportional_ratio_reads_exactly():
    temps = [float(t) for t in range(-40, 86)]
    ratios = [0.45 * (t + 273.15) / 300.15 for t in temps]
    errors = fit.trimmed_errors(temps, ratios, ratios[20], ratios[110])
    assert max(abs(e) for e in errors) < 1e-9


def test_trim_error_sign_and_size():
    temps = [-40.0, -20.0, 70.0, 85.0]
    ratios = [0.40, 0.42, 0.51, 0.53]
    errors = fit.trimmed_errors(temps, ratios, 0.42, 0.51)
    assert errors[0] == pytest.approx(0.0, abs=1e-9)
    assert errors[3] == pytest.approx(70 + 0.02 * 1000 - 85, abs=1e-9)
    swapped = fit.trimmed_errors(temps, [0.41, 0.42, 0.51, 0.52], 0.42, 0.51)
    assert swapped[0] == pytest.approx(10.0, abs=1e-9)
    assert swapped[3] == pytest.approx(-5.0, abs=1e-9)


def test_trim_needs_distinct_points():
    with pytest.raises(fit.FitError):
        fit.trimmed_errors([27.0], [0.45], 0.45, 0.45)
    with pytest.raises(fit.FitError):
        fit.trimmed_errors([27.0, 28.0], [0.45], 0.42, 0.51)


def bowed_outputs(bow, temps):
    """VPTAT of 1.8 mV/K with a bow of bow * (T + 20)(T - 70) volts, and a flat VREF."""
    vptat = [1.8e-3 * (t + 273.15) + bow * (t + 20) * (t - 70) for t in temps]
    return vptat, [1.2] * len(temps)


def test_two_point_error_of_a_known_bow():
    temps = [float(t) for t in range(-40, 86)]
    vptat, vref = bowed_outputs(1e-7, temps)
    worst, at = fit.two_point_error(temps, vptat, vref)
    # The bow reads as bow * (T + 20)(T - 70) / 1.8 mV/K, largest at -40 C (2200 against
    # -2025 at 25 C and 1575 at 85 C).
    assert worst == pytest.approx(2200e-7 / 1.8e-3, rel=1e-6)
    assert at == -40.0


def test_two_point_error_ignores_the_sign_and_order():
    temps = [float(t) for t in range(-40, 86)]
    vptat, vref = bowed_outputs(-1e-7, temps)
    worst, at = fit.two_point_error(temps, vptat, vref)
    assert worst == pytest.approx(2200e-7 / 1.8e-3, rel=1e-6)
    assert at == -40.0
    backwards, at_backwards = fit.two_point_error(temps[::-1], vptat[::-1], vref[::-1])
    assert backwards == pytest.approx(worst, rel=1e-9)
    assert at_backwards == -40.0


def test_two_point_error_follows_the_larger_end():
    temps = [-40.0, -20.0, 70.0, 85.0]
    vref = [1.0] * 4
    # 1000 C per unit ratio: 1 C low at -40 and 3 C high at 85, then 3 C low and 1 C high
    worst, at = fit.two_point_error(temps, [0.399, 0.42, 0.51, 0.528], vref)
    assert (worst, at) == (pytest.approx(3.0), 85.0)
    worst, at = fit.two_point_error(temps, [0.397, 0.42, 0.51, 0.526], vref)
    assert (worst, at) == (pytest.approx(3.0), -40.0)


def test_two_point_error_refuses_bad_sweeps():
    temps = [float(t) for t in range(-40, 86)]
    vptat, vref = bowed_outputs(1e-7, temps)
    with pytest.raises(fit.FitError):
        fit.two_point_error(temps[:50], vptat[:50], vref[:50])      # no 70 C point
    with pytest.raises(fit.FitError):
        fit.two_point_error(temps, vptat[:-1], vref)
    with pytest.raises(fit.FitError):
        fit.two_point_error(temps, vptat, [0.0] * len(temps))
    with pytest.raises(fit.FitError):
        fit.two_point_error([], [], [])


def test_adc_code():
    assert fit.adc_code(0.545, 1.2257) == 1821
    assert fit.adc_code(1.2257 / 2, 1.2257) == 2048
    assert fit.adc_code(1.3, 1.2257) == 4095
    assert fit.adc_code(-0.01, 1.2257) == 0
    with pytest.raises(fit.FitError):
        fit.adc_code(0.5, 0.0)
