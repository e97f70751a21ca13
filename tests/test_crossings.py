import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import crossings  # noqa: E402

HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def table(*entries):
    """A table in signoff's shape, every other row without samples met."""
    named = {about for about, *_ in entries}
    met = [(text, "limit", "1", "met on the schematic") for text, row in crossings.rows().items()
           if text not in named and "samples" not in row]
    return HEADER + "".join(f"| {about} | {limit} | {worst} | us | x | {worst} | {worst} | {status} |\n"
                            for about, limit, worst, status in [*entries, *met])


def about(name):
    return next(text for text, row in crossings.rows().items() if row["name"] == name)


def test_section_marks_misses_and_keeps_met_rows():
    text = table((about("settle_vptat"), "at most 4", "0.77", "met on the schematic"),
                 (about("ptat_buffer_recovery"), "at most 1.5", "1.9", "missed on the schematic"))
    lines, misses, netlists = crossings.section("x", "signoff sim", "", text, [{"netlist": "schematic"}],
                                                crossings.rows())
    assert misses == [("ptat_buffer_recovery", "1.9", "us", "at most 1.5", "missed on the schematic")]
    assert any(line.startswith("| settle_vptat | sample.vptat_settle_us |") and "met on the schematic" in line
               for line in lines)
    assert any("**MISSED ON THE SCHEMATIC**" in line for line in lines)
    assert netlists == ["schematic"]


def test_missed_stretch_row_does_not_gate():
    misses = [("wake_up_goal", "22.5", "us", "at most 20", "missed on the schematic"),
              ("wake_up", "52.0", "us", "at most 50", "missed on the schematic")]
    assert crossings.gating(misses, crossings.rows()) == misses[1:]
    assert crossings.gating(misses[::-1], crossings.rows()) == misses[1:]
    assert crossings.gating(misses[:1], crossings.rows()) == []


def test_unmeasured_row_is_a_miss():
    text = table((about("reading_noise"), "at most 0.1", "", "not measured: 1 of 1 runs gave no value"))
    _, misses, _ = crossings.section("x", "signoff sim", "", text, [], crossings.rows())
    assert [miss[0] for miss in misses] == ["reading_noise"]


def test_left_out_row_shows_its_nominal_figures():
    stdout = ("tempco x vdd=1.62 mismatch: temp_error_c=0.8..1.1(sigma 0.05)\n"
              "tempco x vdd=1.62: temp_error_c=0.93, temp_error_own_supply_c=0.94\n"
              "tempco x vdd=1.98: temp_error_c=0.95\n")
    lines, _, _ = crossings.section("x", "signoff sim", stdout, table(), [], crossings.rows())
    entry = next(line for line in lines if line.startswith("- temp_error "))
    assert "0.93 at vdd=1.62, 0.95 at vdd=1.98" in entry and "not judged" in entry


@pytest.mark.parametrize("text", [
    "| Row | Limit | Worst | Status |\n|---|---|---|---|\n| a | b | c | d |\n",
    HEADER + "| only | three | cells |\n",
    table(("a row that the configuration does not have", "at most 1", "0.5", "met on the schematic")),
    HEADER + "| " + next(iter(crossings.rows())) + " | at most 1 | 0.5 | us | x | 0.5 | 0.5 | met on the schematic |\n",
])
def test_garbled_table_fails(text):
    with pytest.raises(SystemExit):
        crossings.section("x", "signoff sim", "", text, [], crossings.rows())
