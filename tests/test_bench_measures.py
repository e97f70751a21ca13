import math
import os
import re
import subprocess

import pytest

from benchrun import PDK, run

BOLTZMANN = 1.380649e-23

TEMPS = list(range(-40, 86, 5))


def static_curves(vdd):
    vptat = [0.0018 * (t + 273.15) + 0.002 * (vdd - 1.8) for t in TEMPS]
    vref = [1.2 + 2e-6 * (t - 27) ** 2 + 0.004 * (vdd - 1.8) for t in TEMPS]
    return vptat, vref


def two_point_error(ratio, trim):
    low, high = trim[TEMPS.index(-20)], trim[TEMPS.index(70)]
    return max(abs(-20 + (r - low) * 90 / (high - low) - t) for r, t in zip(ratio, TEMPS))


@pytest.mark.parametrize("vdd", [1.62, 1.98])
def test_tempco_known_curves(tmp_path, vdd):
    figures = run("tempco", "standin_static.spice", tmp_path, vdd=vdd)
    vptat, vref = static_curves(vdd)
    trim_vptat, trim_vref = static_curves(1.8)
    ratio = [p / r for p, r in zip(vptat, vref)]
    trim = [p / r for p, r in zip(trim_vptat, trim_vref)]
    room_vptat, room_vref = 0.0018 * 300.15 + 0.002 * (vdd - 1.8), 1.2 + 0.004 * (vdd - 1.8)
    at27 = room_vptat / room_vref
    one_point = max(abs(300.15 * r / at27 - 273.15 - t) for r, t in zip(ratio, TEMPS))
    assert figures["temp_error_c"] == pytest.approx(two_point_error(ratio, trim), rel=2e-3)
    assert figures["temp_error_own_supply_c"] == pytest.approx(two_point_error(ratio, ratio), rel=2e-3)
    assert figures["temp_error_1pt_c"] == pytest.approx(one_point, rel=2e-3)
    assert figures["vptat_slope_uv_k"] == pytest.approx(1800, rel=1e-4)
    assert figures["vptat_span_mv"] == pytest.approx(225, rel=1e-4)
    assert figures["vptat_min_v"] == pytest.approx(min(vptat), abs=1e-5)
    assert figures["vptat_max_v"] == pytest.approx(max(vptat), abs=1e-5)
    assert figures["vptat_chord_mv"] == pytest.approx(0, abs=1e-3)
    box = (max(vref) - min(vref)) / (room_vref * 125) * 1e6
    assert figures["vref_drift_ppm_k"] == pytest.approx(box, rel=2e-3)
    assert figures["core_current_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["sense_ratio_min"] == pytest.approx(50, rel=1e-3)
    # the kick replicas are off, so only their leakage at 85 C shows
    assert 0 < figures["kick_current_na"] < 0.5
    assert figures["vptat_27_v"] == pytest.approx(room_vptat, abs=1e-5)
    assert figures["ptat_buffer_offset_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["mn1_vds_vt_min"] == pytest.approx(0.2 / (8.617333e-5 * 358.15), rel=1e-3)
    assert 1 < figures["unit_gm_id_hot"] < figures["unit_gm_id_cold"] < 40


def test_reference_headroom_takes_the_lowest_unit_and_cascode(tmp_path):
    figures = {}
    for case in ("standin_static", "standin_headroom_order", "standin_headroom_vbg"):
        (tmp_path / case).mkdir()
        figures[case] = run("tempco", f"{case}.spice", tmp_path / case, vdd=1.62)
    base, order, shifted = figures.values()
    # every unit replica has the same gate drive, so the worst unit moving from b to a, 30 mV
    # less VSD, moves the margin by exactly that
    assert order["reference_unit_margin_mv"] - base["reference_unit_margin_mv"] == pytest.approx(-30, abs=2)
    # vbg 40 mV higher takes 40 mV from every cascode and leaves the units alone
    assert shifted["reference_cascode_margin_mv"] - base["reference_cascode_margin_mv"] == pytest.approx(-40, abs=1)
    assert shifted["reference_unit_margin_mv"] == pytest.approx(base["reference_unit_margin_mv"], abs=0.5)
    for each in figures.values():
        lowest = min(each["reference_unit_margin_mv"], each["reference_cascode_margin_mv"])
        assert each["reference_headroom_mv"] == pytest.approx(lowest, abs=1e-3)


def test_reference_headroom_fails_without_a_unit_node(tmp_path):
    with pytest.raises(RuntimeError):
        run("tempco", "standin_headroom_no_unit.spice", tmp_path, vdd=1.62)


def test_line_known_slopes(tmp_path):
    figures = run("line", "standin_static.spice", tmp_path)
    assert figures["vref_change_mv"] == pytest.approx(0.004 * 0.36 * 1000, rel=1e-3)
    assert figures["vptat_change_mv"] == pytest.approx(0.002 * 0.36 * 1000, rel=1e-3)


def test_idle_known_current(tmp_path):
    figures = run("idle", "standin_static.spice", tmp_path)
    expected = 1.0 + 0.5 + 0.5 + 0.01 + 1.8 / 1.001e6 * 1e6 + 2 * 1.8 / 180e3 * 1e6
    assert figures["supply_ua"] == pytest.approx(expected, rel=1e-3)
    assert figures["core_current_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["kick_current_na"] < 0.1


@pytest.mark.parametrize("standin, slow", [("standin_startup_ref_slow.spice", "vref"),
                                           ("standin_startup_ptat_slow.spice", "vptat")])
def test_startup_takes_the_later_output(tmp_path, standin, slow):
    figures = run("startup", standin, tmp_path)
    late, early = 10 + 4 * math.log(100), 10 + 2 * math.log(100)
    fast = "vptat" if slow == "vref" else "vref"
    assert figures["settle_us"] == pytest.approx(late, abs=0.05)
    assert figures[f"{slow}_settle_us"] == pytest.approx(late, abs=0.05)
    assert figures[f"{fast}_settle_us"] == pytest.approx(early, abs=0.05)
    assert figures["ok_rise_us"] == pytest.approx(5.0, abs=0.05)
    assert figures["settle_closed_us"] == pytest.approx(late, abs=0.05)


def test_startup_closed_switch_loads_the_buffers(tmp_path):
    figures = run("startup", "standin_startup_loaded.spice", tmp_path)
    # Open: only the wire and switch capacitance behind 1 MOhm. Closed: about 2 pF more.
    assert figures["settle_us"] == pytest.approx(10.1, abs=0.2)
    assert figures["settle_closed_us"] == pytest.approx(10 + 2.0 * math.log(100), abs=0.6)


def test_startup_slow_known_dips(tmp_path):
    figures = run("startup_slow", "standin_supply_dips.spice", tmp_path)
    lag = 10 * math.log(100)
    # The outputs come on where vdd passes 1.75 V: on the 1 ms ramp, and 9 us and 9.72 us into
    # the 10 us rises after the dips at 1.26 ms and 1.46 ms. The measures step by 0.5 us.
    assert figures["vref_end_v"] == pytest.approx(1.2, abs=1e-3)
    assert figures["vptat_end_v"] == pytest.approx(0.54, abs=1e-3)
    assert figures["settle_after_ramp_us"] == pytest.approx(1000 * 1.75 / 1.8 + lag - 1000, abs=0.6)
    assert figures["dip_recovery_us"] == pytest.approx(9 + lag, abs=0.6)
    assert figures["deep_recovery_us"] == pytest.approx(10 * 1.75 / 1.8 + lag, abs=0.6)
    assert figures["dip_core_ua"] == pytest.approx(1.0, rel=1e-3)
    assert figures["deep_core_ua"] < 0.01
    assert figures["deep_ok_v"] == pytest.approx(0, abs=1e-3)
    # ok reads high above 0.9 V; the core is under a tenth below 0.9989 V.
    window = (0.9989 - 0.9) / 1.8
    assert figures["ok_dead_high_us"] == pytest.approx(1000 * window + 2 * 10 * window, abs=1.2)


def test_sample_known_time_constant(tmp_path):
    figures = run("sample", "standin_sample.spice", tmp_path)
    for name, volts, ohms in (("vptat", 0.54, 143e3), ("vref", 1.2, 100e3)):
        tau = ohms * 2e-12 * 1e6
        assert figures[f"{name}_settle_us"] == pytest.approx(tau * math.log(volts / 0.5e-3), rel=0.1)
        assert figures[f"{name}_recovery_us"] == pytest.approx(tau * math.log(volts / 5e-3), rel=0.1)
    assert figures["tolerance_shift_us"] < 0.05


def last_exit_us(volts, tau_us, freq_mhz, band):
    """Last time at which volts * exp(-t / tau) * cos(2 pi f t) lies outside the band."""
    step = 0.0005
    times = (index * step for index in range(int(10 / step)))
    error = lambda t: volts * math.exp(-t / tau_us) * math.cos(2 * math.pi * freq_mhz * t)
    return max(t for t in times if abs(error(t)) > band)


@pytest.mark.parametrize("standin, slow", [("standin_sample_ring_ptat.spice", "vptat"),
                                           ("standin_sample_ring_ref.spice", "vref")])
def test_sample_recovery_is_the_last_exit(tmp_path, standin, slow):
    figures = run("sample", standin, tmp_path)
    # The slower output rings at 2 MHz with a 0.4 us envelope, the other at 3 MHz with 0.15 us.
    # Each first enters the 5 mV band within 0.13 us, so a first-entry answer fails here.
    rings = {slow: (0.4, 2.0), ("vref" if slow == "vptat" else "vptat"): (0.15, 3.0)}
    for name, volts in (("vptat", 0.54), ("vref", 1.2)):
        tau, freq = rings[name]
        assert figures[f"{name}_recovery_us"] == pytest.approx(last_exit_us(volts, tau, freq, 5e-3), abs=0.01)
        assert figures[f"{name}_settle_us"] == pytest.approx(last_exit_us(volts, tau, freq, 0.5e-3), abs=0.01)
    assert figures[f"{slow}_recovery_us"] > 1.5


def test_stab_takes_the_smaller_margin(tmp_path):
    figures = run("stab", "standin_loops.spice", tmp_path)
    assert figures["ptat_pm_open_deg"] == pytest.approx(90, abs=1)
    assert figures["ptat_pm_closed_deg"] < figures["ptat_pm_open_deg"] - 3
    assert figures["ptat_pm_deg"] == figures["ptat_pm_closed_deg"]
    assert figures["ref_pm_closed_deg"] == pytest.approx(90, abs=1.5)
    assert figures["ref_pm_open_deg"] < figures["ref_pm_closed_deg"] - 3
    assert figures["ref_pm_deg"] == figures["ref_pm_open_deg"]
    assert figures["ref_ugf_closed_mhz"] == pytest.approx(1e-5 / (2 * math.pi * 2e-12) / 1e6, rel=0.1)
    pole_khz = 1 / (2 * math.pi * 10e3 * 10e-12) / 1e3
    assert figures["core_pm_deg"] == pytest.approx(60, abs=1)
    assert figures["core_ugf_khz"] == pytest.approx(pole_khz * math.sqrt(3), rel=0.05)


def test_noise_known_weighted_difference(tmp_path):
    figures = run("noise", "standin_noise.spice", tmp_path)
    # pgate and each buffer's own node carry kT/C of 10 pF, white to 16 kHz. VPTAT takes 27 and
    # 9 times them, VREF 30 and 9, and each capacitor adds its own kT/C of about 2 pF.
    shared, own, sampled = (BOLTZMANN * 300.15 / capacitance for capacitance in (10e-12, 10e-12, 2e-12))
    ratio = 0.0018 * 300.15 / 1.2
    vptat = 27 ** 2 * shared + 9 ** 2 * own + sampled
    vref = 30 ** 2 * shared + 9 ** 2 * own + sampled
    reading = (27 - ratio * 30) ** 2 * shared + 9 ** 2 * own * (1 + ratio ** 2) + sampled * (1 + ratio ** 2)
    slope = 1800 - ratio * 100
    assert figures["reading_ratio"] == pytest.approx(ratio, rel=1e-4)
    assert figures["reading_slope_uv_k"] == pytest.approx(slope, rel=1e-4)
    assert figures["vptat_noise_uv"] == pytest.approx(1e6 * math.sqrt(vptat), rel=0.01)
    assert figures["vref_noise_uv"] == pytest.approx(1e6 * math.sqrt(vref), rel=0.01)
    assert figures["reading_noise_uv"] == pytest.approx(1e6 * math.sqrt(reading), rel=0.01)
    assert figures["reading_noise_k"] == pytest.approx(math.sqrt(reading) * 1e6 / slope, rel=0.01)


def test_noise_flat_outputs_cannot_pass(tmp_path):
    try:
        figures = run("noise", "standin_noise_flat.spice", tmp_path)
    except RuntimeError:
        return
    assert not figures.get("reading_noise_k", math.inf) < 1e3


def test_noise_missing_buffer_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run("noise", "standin_noise_no_ref.spice", tmp_path)


# POWER-DOWN DECKS
# The stand-ins' outputs follow awake through 1 pF lags, and the top level adds 10 fF of wire
# estimate on vp and vbg, so each lag is 1% longer than its stand-in's resistor sets.
WIRE_SHARE = 1.01
LEAK_NA = 1.8 / 360e6 * 1e9
# The stand-in core current passes a tenth of its final value 0.692 lags after awake rises.
CORE_TENTH = -math.log(1 - (0.9 - 0.001 * math.atanh(0.8)) / 1.8)

POWER_CASES = {
    "standin_power_ref_slow.spice": dict(vptat_off=3e-3, vref_off=7e-3, vptat_tau=2.0, vref_tau=3.0,
                                         ok_tau=0.1, core_tau=1.0, open_on=False,
                                         vptat_filter_step=60e-3, vref_filter_step=0.0),
    "standin_power_ptat_slow.spice": dict(vptat_off=7e-3, vref_off=3e-3, vptat_tau=4.0, vref_tau=1.0,
                                          ok_tau=1.0, core_tau=2.0, open_on=True,
                                          vptat_filter_step=0.0, vref_filter_step=80e-3),
}


def settle_us(error, tau_us, band):
    return WIRE_SHARE * tau_us * math.log(error / band)


def dead_high_us(case):
    return max(0.0, case["core_tau"] * CORE_TENTH - case["ok_tau"] * math.log(2))


@pytest.mark.parametrize("standin", POWER_CASES)
def test_off_known_current_levels_and_ok(tmp_path, standin):
    case = POWER_CASES[standin]
    figures = run("off", standin, tmp_path)
    vptat_tau, vref_tau = WIRE_SHARE * case["vptat_tau"], WIRE_SHARE * case["vref_tau"]
    assert figures["off_current_na"] == pytest.approx(LEAK_NA, rel=1e-3)
    # en left open is pulled up in one case, and that copy stays on
    assert figures["open_current_na"] == pytest.approx(LEAK_NA + 1000 * case["open_on"], rel=1e-3)
    # both outputs decay from 0.54 V and 1.2 V above their off levels; the higher one at 10 us
    highest = max(case["vptat_off"] + 0.54 * math.exp(-10 / vptat_tau),
                  case["vref_off"] + 1.2 * math.exp(-10 / vref_tau))
    assert figures["off_outputs_mv"] == pytest.approx(1000 * highest, rel=0.01)
    # each filter node sits its step above its output, and the other filter is the highest
    filter_highest = max(case["vptat_off"] + 0.54 * math.exp(-10 / vptat_tau) + case["vptat_filter_step"],
                         case["vref_off"] + 1.2 * math.exp(-10 / vref_tau) + case["vref_filter_step"])
    assert figures["off_filter_mv"] == pytest.approx(1000 * filter_highest, rel=0.01)
    fall = max(vptat_tau * math.log(0.54 / (10e-3 - case["vptat_off"])),
               vref_tau * math.log(1.2 / (10e-3 - case["vref_off"])))
    assert figures["off_fall_us"] == pytest.approx(fall, abs=0.06)
    # ok reads low once its lag crosses half the supply, and counts from 0.1 us after en falls
    assert figures["off_ok_high_us"] == pytest.approx(max(0.0, case["ok_tau"] * math.log(2) - 0.1), abs=0.04)


@pytest.mark.parametrize("standin", POWER_CASES)
def test_wake_takes_the_later_output(tmp_path, standin):
    case = POWER_CASES[standin]
    figures = run("wake", standin, tmp_path)
    later = max(settle_us(0.54, case["vptat_tau"], 0.5e-3), settle_us(1.2, case["vref_tau"], 0.5e-3))
    assert figures["wake_up_us"] == pytest.approx(later, abs=0.05)
    assert figures["closed_wake_us"] == pytest.approx(later, abs=0.05)
    later_1pct = max(settle_us(0.54, case["vptat_tau"], 0.01 * (0.54 + case["vptat_off"])),
                     settle_us(1.2, case["vref_tau"], 0.01 * (1.2 + case["vref_off"])))
    assert figures["wake_1pct_us"] == pytest.approx(later_1pct, abs=0.05)
    assert figures["ok_rise_us"] == pytest.approx(case["ok_tau"] * math.log(2), abs=0.03)
    # The monitor's MN0 replica follows the stand-in's gate, which lags the core current by a
    # few tens of ns, so each dead-high time reads up to 0.1 us long.
    for name in ("dead_open_us", "dead_closed_us"):
        assert figures[name] == pytest.approx(dead_high_us(case) + 0.05, abs=0.05)
    assert figures["ok_dead_high_us"] == pytest.approx(figures["dead_open_us"] + figures["dead_closed_us"], rel=1e-4)


@pytest.mark.parametrize("standin, stretch", [("standin_power_closed_slow.spice", 1.5),
                                             ("standin_power_open_slow.spice", 0.5)])
def test_wake_worst_takes_the_later_run(tmp_path, standin, stretch):
    figures = run("wake", standin, tmp_path)
    # VREF's 3 us lag is stretched in the run with the switches closed only; VPTAT lags 2 us.
    open_us = max(settle_us(0.54, 2.0, 0.5e-3), settle_us(1.2, 3.0, 0.5e-3))
    closed_us = max(settle_us(0.54, 2.0, 0.5e-3), settle_us(1.2, 3.0 * stretch, 0.5e-3))
    assert figures["wake_up_us"] == pytest.approx(open_us, abs=0.05)
    assert figures["closed_wake_us"] == pytest.approx(closed_us, abs=0.05)
    assert figures["wake_worst_us"] == pytest.approx(max(open_us, closed_us), abs=0.05)
    assert figures["wake_worst_us"] == max(figures["wake_up_us"], figures["closed_wake_us"])


def test_off_fails_without_filter_nodes(tmp_path):
    with pytest.raises(RuntimeError):
        run("off", "standin_power_no_filter.spice", tmp_path)


def pulse_wake_us(off_us, vptat_tau, vref_tau):
    """Wake-up after en was low for off_us, each output having fallen along its lag."""
    vptat = 0.54 * (1 - math.exp(-off_us / (WIRE_SHARE * vptat_tau)))
    vref = 1.2 * (1 - math.exp(-off_us / (WIRE_SHARE * vref_tau)))
    return max(settle_us(vptat, vptat_tau, 0.5e-3), settle_us(vref, vref_tau, 0.5e-3))


def test_wake_cycle_worst_is_the_ramp(tmp_path):
    figures = run("wake_cycle", "standin_power_ref_slow.spice", tmp_path)
    # VREF lags 3 us until 150 us and 1.5 us after, so the ramp's wake-up is the slowest.
    assert figures["ramp_outputs_mv"] == pytest.approx(7.0, abs=0.05)
    assert figures["ramp_wake_us"] == pytest.approx(settle_us(1.2, 3.0, 0.5e-3), abs=0.05)
    for name, off_us in (("pulse_1us_wake_us", 1), ("pulse_10us_wake_us", 10), ("pulse_100us_wake_us", 100)):
        assert figures[name] == pytest.approx(pulse_wake_us(off_us, 2.0, 1.5), abs=0.05)
    assert figures["cycle_wake_us"] == figures["ramp_wake_us"]
    assert figures["cycle_ok_high_us"] == pytest.approx(0, abs=1e-3)
    # Three wake-ups from a core that is fully off, and one after 1 us, when the core's lag
    # has only fallen to exp(-1) of the supply.
    short = math.log((1.8 - 1.8 * math.exp(-1)) / (1.8 - (0.9 - 0.001 * math.atanh(0.8)))) - 0.1 * math.log(2)
    full = dead_high_us(POWER_CASES["standin_power_ref_slow.spice"])
    assert figures["cycle_ok_dead_high_us"] == pytest.approx(3 * full + short + 4 * 0.05, abs=0.2)


def test_wake_cycle_worst_is_the_last_pulse(tmp_path):
    figures = run("wake_cycle", "standin_power_late_slow.spice", tmp_path)
    # VREF's lag doubles to 6 us during the last 100 us of en low.
    assert figures["ramp_wake_us"] == pytest.approx(settle_us(1.2, 3.0, 0.5e-3), abs=0.05)
    assert figures["pulse_1us_wake_us"] == pytest.approx(pulse_wake_us(1, 2.0, 3.0), abs=0.05)
    assert figures["pulse_100us_wake_us"] == pytest.approx(settle_us(1.2, 6.0, 0.5e-3), abs=0.1)
    assert figures["cycle_wake_us"] == figures["pulse_100us_wake_us"]


def test_ok_stuck_high_is_counted_while_off(tmp_path):
    (tmp_path / "off").mkdir()
    (tmp_path / "cycle").mkdir()
    off = run("off", "standin_power_ok_stuck.spice", tmp_path / "off")
    cycle = run("wake_cycle", "standin_power_ok_stuck.spice", tmp_path / "cycle")
    # From 0.1 us after en falls to the end at 60 us. Through the ramp ok follows vdd and reads
    # high from 5 us until en rises at 110 us, then in every pulse but its first 0.1 us. The
    # integral of a step is good to half a time step at each edge.
    assert off["off_ok_high_us"] == pytest.approx(49.9, abs=0.03)
    assert cycle["cycle_ok_high_us"] == pytest.approx(105 + 0.9 + 9.9 + 99.9, abs=0.05)


@pytest.mark.parametrize("bench", ["off", "wake", "wake_cycle"])
def test_power_decks_fail_without_a_buffer(tmp_path, bench):
    with pytest.raises(RuntimeError):
        run(bench, "standin_power_no_ref.spice", tmp_path)


def kit_switch_leakage_na(folder, vdd):
    """The six off switches as kit devices at the stand-in's node voltages, at 85 C."""
    vp = 0.0018 * (85 + 273.15) + 0.002 * (vdd - 1.8)
    vbg = 1.2 + 2e-6 * 58 ** 2 + 0.004 * (vdd - 1.8)
    size = "L=0.5 W=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
    deck = [
        "six switches",
        f".lib {PDK}/libs.tech/combined/sky130.lib.spice tt",
        f"vdd vdd 0 {vdd}",
        *(f"v{name} {name} 0 {volts}" for name, volts in
          (("pgate", 1.2), ("pcasc", 1.05), ("c", 0.45), ("b", 0.3), ("vp", vp), ("vbg", vbg))),
        f"xpgate pgate vdd vdd vdd sky130_fd_pr__pfet_01v8 {size}",
        f"xpcasc pcasc vdd vdd vdd sky130_fd_pr__pfet_01v8 {size}",
        *(f"x{name} {name} 0 0 0 sky130_fd_pr__nfet_01v8 {size}" for name in ("c", "b", "vp", "vbg")),
        ".control", "option abstol=1e-15", "dc temp 85 85 1",
        "print i(vpgate) i(vpcasc) i(vc) i(vb) i(vvp) i(vvbg)", ".endc", ".end",
    ]
    folder.mkdir()
    (folder / "kit.spice").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "kit.spice"], cwd=folder, capture_output=True, text=True, timeout=600,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    currents = [float(value) for value in re.findall(r"^i\(v\w+\) = (\S+)", done.stdout, re.M)]
    assert done.returncode == 0 and len(currents) == 6, done.stdout + done.stderr
    return 1e9 * sum(abs(current) for current in currents)


def test_switch_leakage_sums_the_six_replicas(tmp_path):
    (tmp_path / "deck").mkdir()
    figures = run("tempco", "standin_switches.spice", tmp_path / "deck", vdd=1.98)
    assert figures["switch_leakage_na"] == pytest.approx(kit_switch_leakage_na(tmp_path / "kit", 1.98), rel=1e-3)


# A listed miss: c became a net of the front end when the mirror left the core, so a core stand-in
# without c leaves that net floating, ngspice solves it through gmin, and the deck no longer fails.
@pytest.mark.xfail(strict=True, reason="c is a front-end net joining the core and mirror stand-ins, so it exists with no driver")
def test_switch_leakage_fails_without_node_c(tmp_path):
    with pytest.raises(RuntimeError):
        run("tempco", "standin_switches_no_c.spice", tmp_path, vdd=1.98)


def test_switch_leakage_fails_without_node_b(tmp_path):
    with pytest.raises(RuntimeError):
        run("tempco", "standin_switches_no_b.spice", tmp_path, vdd=1.98)


@pytest.mark.parametrize("standin, tau_us", [("standin_timer.spice", 10.0), ("standin_timer_slow.spice", 20.0)])
def test_timer_release_known_time_constant(tmp_path, standin, tau_us):
    figures = run("timer_release", standin, tmp_path)
    # the stand-in's threshold is half the supply, so it runs out after tau ln 2
    assert figures["release_us"] == pytest.approx(tau_us * math.log(2), abs=0.05)
    assert figures["timer_start_v"] == pytest.approx(0, abs=1e-3)
    assert figures["timer_end_v"] == pytest.approx(1.8 * (1 - math.exp(-35 / tau_us)), abs=2e-3)


def test_timer_release_never_released_reads_high(tmp_path):
    figures = run("timer_release", "standin_timer_stuck.spice", tmp_path)
    assert figures["release_us"] > 1e5


def test_timer_release_fails_without_timer_node(tmp_path):
    with pytest.raises(RuntimeError):
        run("timer_release", "standin_timer_no_node.spice", tmp_path)
