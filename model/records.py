#!/usr/bin/env python3
"""Temperature error of the model after the two-point trim, every corner and supply, for doc/model_records.md."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise  # noqa: E402
import fit  # noqa: E402

ROOT = characterise.ROOT
CONFIG = "signoff/hueptat.toml"
CORNERS = ["typical", "slow_cold", "fast_hot"]
SUPPLY_LOW, SUPPLY_HIGH, SUPPLY_STEP = 1.62, 1.98, 0.01
TRIM_SUPPLY = 1.8
ERROR_LIMIT_C = 2.0
NOISE_LIMIT_K = 0.1
MODEL_LIMIT_MV = 2.0
OUTPUT = ROOT / "doc" / "model_records.md"
WORK = ROOT / "build" / "model_records"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class RecordError(Exception):
    pass


def signoff_sim(bench, corner, extra=()):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, *extra]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"{' '.join(command)} exited with {result.returncode}: {result.stderr.strip()}")
    return ROOT / "build" / "signoff" / f"hueptat.sim.{bench}" / "spec" / bench / corner


def figures(path, names):
    found = {}
    for line in Path(path).read_text().splitlines():
        match = FIGURE.match(line)
        if match and match[1] in names:
            found[match[1]] = float(match[2])
    missing = [name for name in names if name not in found]
    if missing:
        raise RecordError(f"{path}: no figure {' '.join(missing)}")
    return found


# TRANSISTORS AT THE OTHER SUPPLIES

def transistor_sweeps(folder, vdd0):
    """Whole-circuit temperature sweeps at the supplies that the model bench did not run."""
    header, netlist = folder / "header.spice", folder / "cells.spice"
    names = []
    for vdd in characterise.other_supplies(vdd0):
        name = f"whole_{vdd:.2f}".replace(".", "p")
        (folder / f"{name}.spice").write_text(
            characterise.whole_deck(header, netlist, vdd, output=f"{name}.dat"))
        names.append((vdd, name))

    runs = [(vdd, name, *characterise.start_ngspice(folder, name)) for vdd, name in names]
    tables = {}
    for vdd, name, process, log in runs:
        characterise.finish_ngspice(folder, name, process, log)
        tables[vdd] = characterise.read_whole(folder, f"{name}.dat")
    tables[vdd0] = characterise.read_whole(folder, "whole.dat")
    return tables


# ONE CORNER

def record_corner(corner):
    run = signoff_sim("model", corner)
    folder = WORK / corner
    if folder.exists():
        shutil.rmtree(folder)
    shutil.copytree(run, folder)
    bench = figures(folder / "command.log", ["vptat_error_mv", "model_slope_uv_k", "model_vref_v"])
    vdd0 = float(re.search(r"at the \S+ corner, ([0-9.]+) V", (folder / "hueptat_params.svh").read_text())[1])

    noise_run = signoff_sim("noise", corner)
    noise = figures(noise_run / "run.log", ["reading_noise_k"])["reading_noise_k"]

    transistors = transistor_sweeps(folder, vdd0)
    agreement = {}
    for vdd, table in sorted(transistors.items()):
        rows = characterise.run_model(folder, vdd)
        vptat_error, _ = fit.worst_error(characterise.WHOLE_TEMPS, [row[2] for row in rows], table["vptat"])
        vref_error, _ = fit.worst_error(characterise.WHOLE_TEMPS, [row[3] for row in rows], table["vref"])
        agreement[vdd] = (1e3 * vptat_error, 1e3 * vref_error)

    rows = characterise.run_model(folder, SUPPLY_LOW, SUPPLY_HIGH, SUPPLY_STEP)
    supplies = sorted({round(row[0], 4) for row in rows})
    if len(rows) != len(supplies) * len(characterise.WHOLE_TEMPS) or supplies[0] != SUPPLY_LOW \
            or supplies[-1] != SUPPLY_HIGH:
        raise RecordError(f"{corner}: the model sweep does not cover the supply grid")
    points = {(round(row[0], 4), row[1]): row for row in rows}

    def ratio(vdd, temp):
        row = points[(vdd, temp)]
        return row[2] / row[3]

    def code(vdd, temp):
        row = points[(vdd, temp)]
        return fit.adc_code(row[2], row[3])

    # Trimmed at 1.8 V and read over the whole range, as a part trimmed once in test.
    worst = {"ratio": (0.0, None), "code": (0.0, None), "own": (0.0, None)}
    temps = characterise.WHOLE_TEMPS
    for vdd in supplies:
        for kind, value in (("ratio", ratio), ("code", code)):
            errors = fit.trimmed_errors(temps, [value(vdd, t) for t in temps],
                                        value(TRIM_SUPPLY, -20.0), value(TRIM_SUPPLY, 70.0))
            for temp, error in zip(temps, errors):
                if abs(error) > abs(worst[kind][0]):
                    worst[kind] = (error, (vdd, temp))
        errors = fit.trimmed_errors(temps, [ratio(vdd, t) for t in temps], ratio(vdd, -20.0), ratio(vdd, 70.0))
        for temp, error in zip(temps, errors):
            if abs(error) > abs(worst["own"][0]):
                worst["own"] = (error, (vdd, temp))

    return {"corner": corner, "vdd0": vdd0, "bench": bench, "noise": noise,
            "agreement": agreement, "worst": worst}


# REPORT

def verdict(value, limit):
    return "met" if abs(value) <= limit else "missed"


def where(place):
    vdd, temp = place
    return f"{temp:.0f} C, {vdd:.2f} V"


def write_report(records, failures):
    lines = [
        "# Model records",
        "",
        "Generated by `model/records.py` (`make model-records`), which runs outside CI. Do not edit by hand.",
        "",
        "For each corner the model bench characterises the blocks (extracted core and start-up, the "
        "branches and buffers as schematics) and fits the real-number model. The model is then swept "
        f"in Icarus from -40 to 85 C in 1 C steps and from {SUPPLY_LOW} to {SUPPLY_HIGH} V in "
        f"{1e3 * SUPPLY_STEP:.0f} mV steps. The ratio VPTAT/VREF is trimmed by the straight line through "
        f"its readings at -20 and 70 C at {TRIM_SUPPLY} V and read everywhere else. The code column "
        "takes the 12-bit code of an ideal truncating converter instead of the ratio. The own-supply "
        "column trims at each supply separately. Every temperature-error figure here comes from the "
        "model, not from the transistors.",
        "",
        "| Corner | Trimmed at 1.8 V, ratio | Code | Own-supply trim | Limit | Verdict | Where (ratio) |",
        "|---|---|---|---|---|---|---|",
    ]
    for record in records:
        worst = record["worst"]
        lines.append(
            f"| {record['corner']} | {abs(worst['ratio'][0]):.3f} C | {abs(worst['code'][0]):.3f} C "
            f"| {abs(worst['own'][0]):.3f} C | {ERROR_LIMIT_C} C | {verdict(worst['ratio'][0], ERROR_LIMIT_C)} "
            f"| {where(worst['ratio'][1])} |")

    lines += [
        "",
        "The reading noise is the `noise` bench's figure at the same corner, an estimate from .noise "
        "on the whole circuit with the extracted core (one sampled reading, both switches closed). "
        "The model carries no noise.",
        "",
        "| Corner | Reading noise | Limit | Verdict |",
        "|---|---|---|---|",
    ]
    for record in records:
        lines.append(f"| {record['corner']} | {record['noise']:.4f} K rms | {NOISE_LIMIT_K} K rms "
                     f"| {verdict(record['noise'], NOISE_LIMIT_K)} |")

    lines += [
        "",
        "The model's own agreement with the transistors, the largest difference over -40 to 85 C. "
        "The corner's own supply is the model bench's figure. The other two supplies are whole-circuit "
        "sweeps run here with the same decks, which check the fitted supply terms.",
        "",
        "| Corner | Supply | VPTAT difference | VREF difference | Verdict (VPTAT, 2 mV) |",
        "|---|---|---|---|---|",
    ]
    for record in records:
        for vdd, (vptat, vref) in sorted(record["agreement"].items()):
            lines.append(f"| {record['corner']} | {vdd:.2f} V | {vptat:.3f} mV | {vref:.3f} mV "
                         f"| {verdict(vptat, MODEL_LIMIT_MV)} |")

    if failures:
        lines += ["", "These corners could not be recorded:", ""]
        lines += [f"- {corner}: {message}" for corner, message in failures]
    OUTPUT.write_text("\n".join(lines) + "\n")


def main():
    records, failures = [], []
    for corner in CORNERS:
        try:
            records.append(record_corner(corner))
            print(f"{corner}: recorded", flush=True)
        except (RecordError, characterise.CharacteriseError, fit.FitError, OSError) as error:
            failures.append((corner, str(error)))
            print(f"{corner}: {error}", file=sys.stderr, flush=True)
    write_report(records, failures)
    missed = failures or any(
        abs(r["worst"]["ratio"][0]) > ERROR_LIMIT_C or r["noise"] > NOISE_LIMIT_K for r in records)
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
