import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = (ROOT / "rtl" / "hueptat_trim.sv").read_text()

EN_FLOP = """  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en        <= 1'b0;
      low_count <= '0;
    end else begin
      en <= enable && (en || held_long_enough);
      if (en)                     low_count <= '0;
      else if (!held_long_enough) low_count <= low_count + 6'd1;
    end
"""
READY_CLEAR = "end else if (!enable || !en || !ok_sync) begin"

# Each slip replaces one exact piece of the RTL.
SLIPS = {
    "precedence": ("$signed({2'b00, product[27:12]}) + 18'(offset_staged)", "product >> 12 + offset_staged"),
    "zero_extended_offset": ("$signed({2'b00, product[27:12]}) + 18'(offset_staged)", "product[27:12] + offset_staged"),
    "product_truncated": ("logic        [27:0] product;", "logic        [15:0] product;"),
    "shift_by_eleven": ("product[27:12]", "product[26:11]"),
    "no_saturation": ("else if (total > 32767)  temperature <= 16'sh7fff;", ""),
    "saturation_before_correction": ("assign total = 25'(linear) + 25'(correction);",
                                     "assign total = 25'(linear > 32767 ? 18'sd32767 : linear) + 25'(correction);"),
    "offset_not_held": ("offset_held <= $signed(offset);", "offset_held <= offset_held;"),
    "offset_one_stage_late": ("offset_staged  <= offset_held;", "offset_staged  <= $signed(offset);"),
    "no_correction": ("25'(linear) + 25'(correction)", "25'(linear)"),
    "correction_sign": ("25'(linear) + 25'(correction)", "25'(linear) - 25'(correction)"),
    "correction_truncated_toward_zero": (
        "24'(scaled >>> (CURVATURE_SHIFT + 2))",
        "24'((scaled + (scaled < 0 ? (41'sd1 <<< (CURVATURE_SHIFT + 2)) - 1 : 0)) >>> (CURVATURE_SHIFT + 2))"),
    "correction_shift_without_quarter": ("24'(scaled >>> (CURVATURE_SHIFT + 2))", "24'(scaled >>> CURVATURE_SHIFT)"),
    "code_signed_in_curvature": ("$signed({1'b0, code_held, 1'b0})", "$signed({code_held, 1'b0})"),
    "square_without_magnitude": ("13'(-from_middle) : 13'(from_middle)", "13'(from_middle) : 13'(from_middle)"),
    "curvature_sign_not_folded": ("CURVATURE < 0 ? 27'(SPAN_SQUARED) - $signed({1'b0, square})",
                                  "CURVATURE > 0 ? 27'(SPAN_SQUARED) - $signed({1'b0, square})"),
    "correction_narrow": ("logic signed [23:0] correction;", "logic signed [9:0] correction;"),
    "curvature_narrow": ("logic signed [26:0] curvature;", "logic signed [21:0] curvature;"),
    "mode_ignored": ("gain_held   <= one_point ? 16'(DESIGN_GAIN) : gain;", "gain_held   <= gain;"),
    "mode_inverted": ("gain_held   <= one_point ? 16'(DESIGN_GAIN) : gain;",
                      "gain_held   <= one_point ? gain : 16'(DESIGN_GAIN);"),
    "ready_early": ("12'(WAKE_UP_CYCLES - 1)", "12'(WAKE_UP_CYCLES - 2)"),
    "ready_late": ("12'(WAKE_UP_CYCLES - 1)", "12'(WAKE_UP_CYCLES)"),
    "no_restart": (READY_CLEAR, "end else if (1'b0) begin"),
    "one_flop_synchroniser": ("{ok_sync, ok_meta} <= {ok_meta, ok};", "{ok_sync, ok_meta} <= {ok, ok};"),
    "en_not_registered": (EN_FLOP, "  assign en = enable;\n"),
    "en_resets_on": ("en        <= 1'b0;", "en        <= 1'b1;"),
    "en_reset_synchronous": ("always_ff @(posedge clk or negedge rst_n)\n    if (!rst_n) begin\n      en ",
                             "always_ff @(posedge clk)\n    if (!rst_n) begin\n      en "),
    "ready_ignores_enable": (READY_CLEAR, "end else if (!ok_sync) begin"),
    "ready_falls_on_en": (READY_CLEAR, "end else if (!en || !ok_sync) begin"),
    "ready_count_ignores_en": (READY_CLEAR, "end else if (!enable || !ok_sync) begin"),
    "no_restart_on_ok": (READY_CLEAR, "end else if (!enable || !en) begin"),
    "no_restart_on_enable": (
        READY_CLEAR + "\n",
        "end else if (!enable || !en) begin\n      ready         <= 1'b0;\n    end else if (!ok_sync) begin\n"),
    "no_hold": ("en <= enable && (en || held_long_enough);", "en <= enable;"),
    "hold_one_edge_short": ("6'(EN_LOW_CYCLES - 1)", "6'(EN_LOW_CYCLES - 2)"),
    "hold_one_edge_long": ("6'(EN_LOW_CYCLES - 1)", "6'(EN_LOW_CYCLES)"),
    "hold_rises_without_enable": ("en <= enable && (en || held_long_enough);",
                                  "en <= (enable && en) || held_long_enough;"),
    "hold_restarts_on_enable": ("if (en)                     low_count <= '0;",
                                "if (en || !enable)          low_count <= '0;"),
    "hold_count_not_cleared_by_en": ("      if (en)                     low_count <= '0;\n      else if",
                                     "      if"),
    "hold_count_not_reset": ("      en        <= 1'b0;\n      low_count <= '0;\n", "      en        <= 1'b0;\n"),
    "hold_done_after_reset": ("      low_count <= '0;\n    end else begin",
                              "      low_count <= 6'(EN_LOW_CYCLES - 1);\n    end else begin"),
    "hold_count_narrow": ("logic [5:0] low_count;", "logic [4:0] low_count;"),
}


def slipped(name):
    old, new = SLIPS[name]
    assert old in RTL
    return RTL.replace(old, new)


def copy_project(folder, rtl_text):
    for path in ["bench/logic.sh", "bench/logic_tb.sv", "bench/reset.sh", "bench/reset_tb.sv",
                 "model/hueptat_model.sv", "model/typical/hueptat_params.svh", "rtl/hueptat_trim_constants.svh"]:
        (folder / path).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / path, folder / path)
    (folder / "rtl").mkdir(exist_ok=True)
    (folder / "rtl" / "hueptat_trim.sv").write_text(rtl_text)


def run(folder, script):
    done = subprocess.run(["bash", script], cwd=folder, capture_output=True, text=True, timeout=300,
                          env={"PATH": os.environ["PATH"]})
    figures = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return done.returncode, figures


def test_logic_bench_passes_the_rtl(tmp_path):
    copy_project(tmp_path, RTL)
    code, figures = run(tmp_path, "bench/logic.sh")
    assert code == 0
    assert figures["failures"] == 0
    assert figures["checks"] > 2600
    assert figures["en_rises"] >= 37
    assert figures["en_low_min_ns"] == 1000.0
    assert 0 < figures["temp_error_c"] < 2.0
    assert 0 < figures["temp_error_1pt_c"] < 3.0


@pytest.mark.parametrize("name", sorted(SLIPS))
def test_logic_bench_catches(tmp_path, name):
    copy_project(tmp_path, slipped(name))
    code, figures = run(tmp_path, "bench/logic.sh")
    assert code == 0
    assert figures["failures"] > 0


def test_logic_bench_fails_without_the_model(tmp_path):
    copy_project(tmp_path, RTL)
    (tmp_path / "model" / "hueptat_model.sv").unlink()
    code, figures = run(tmp_path, "bench/logic.sh")
    assert code != 0
    assert "failures" not in figures


def test_logic_bench_fails_on_broken_rtl(tmp_path):
    copy_project(tmp_path, RTL.replace("endmodule", ""))
    code, figures = run(tmp_path, "bench/logic.sh")
    assert code != 0
    assert "failures" not in figures


@pytest.mark.parametrize("old, new, unknown", [
    (None, None, 0),
    ("if (!rst_n)              temperature <= '0;", "if (1'b0)                temperature <= '0;", 16),
    ("      ready         <= 1'b0;\n    end else if (!enable", "    end else if (!enable", 2),
    (EN_FLOP, EN_FLOP.replace("always_ff @(posedge clk or negedge rst_n)\n    if (!rst_n) begin\n"
                              "      en        <= 1'b0;\n      low_count <= '0;\n    end else begin",
                              "always_ff @(posedge clk) begin"), 2),
])
def test_reset_bench_counts_unknown_bits(tmp_path, old, new, unknown):
    if old is not None:
        assert old in RTL
    copy_project(tmp_path, RTL if old is None else RTL.replace(old, new))
    code, figures = run(tmp_path, "bench/reset.sh")
    assert code == 0
    assert figures["unknown_outputs"] == unknown


def test_reset_bench_fails_when_en_resets_high(tmp_path):
    copy_project(tmp_path, slipped("en_resets_on"))
    code, figures = run(tmp_path, "bench/reset.sh")
    assert code != 0
    assert "unknown_outputs" not in figures


def test_reset_bench_fails_on_broken_rtl(tmp_path):
    copy_project(tmp_path, RTL.replace("endmodule", ""))
    code, figures = run(tmp_path, "bench/reset.sh")
    assert code != 0
    assert "unknown_outputs" not in figures
