#!/usr/bin/env python3
"""Share of each device's mismatch in the spread of the VPTAT/VREF slope and of the one-point error."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
KIT = PDK / "libs.tech/combined"
OUT = ROOT / "build/mismatch_shares"
TEMPS = (-40, 27, 85)
TRIM_TEMP = 27
JOBS = 2

# KIT DEVICES
# Every mismatch term of a kit subcircuit, in the order in which the file writes them.
KINDS = {
    "sky130_fd_pr__pfet_01v8_lvt": ("continuous/models_fet.spice", ("vth",)),
    "sky130_fd_pr__pfet_01v8": ("continuous/models_fet.spice", ("vth",)),
    "sky130_fd_pr__nfet_01v8": ("continuous/models_fet.spice", ("vth",)),
    "sky130_fd_pr__res_high_po": ("continuous/models_resistors.spice", ("head", "body")),
    "sky130_fd_pr__pnp_05v5_W3p40L3p40": ("continuous/models_bjt.spice", ("bf", "is")),
}
DRAW = "MC_MM_SWITCH*AGAUSS(0,1.0,1)"
SUFFIX = "__shift"

# DEVICE GROUPS
# (group, cell, instances, term). Instances listed together are identical devices on the same
# nodes, so one run shifts them all by one sigma each and the variance is the square of the
# response over their number. Everything else is shifted one device at a time.
CELLS = {
    "hueptat_core": "xcore",
    "hueptat_mirror": "xmirror",
    "hueptat_refbranch": "xrefbranch",
    "hueptat_ptatbranch": "xptatbranch",
    "hueptat_buf_ptat": "xbufptat",
    "hueptat_buf_ref": "xbufref",
}
SHIFTS = [
    *[("MP0 units", "hueptat_mirror", [f"XMP0{unit}"], "vth") for unit in "ABC"],
    ("MP1 unit", "hueptat_mirror", ["XMP1"], "vth"),
    *[("MP2 units", "hueptat_mirror", [f"XMP2{unit}"], "vth") for unit in "ABC"],
    *[("MP3 units", "hueptat_mirror", [f"XMP3{unit}"], "vth") for unit in "ABC"],
    *[("MC0 cascodes", "hueptat_mirror", [f"XMC0{unit}"], "vth") for unit in "ABC"],
    ("MC1 cascode", "hueptat_mirror", ["XMC1"], "vth"),
    *[("MC2 cascodes", "hueptat_mirror", [f"XMC2{unit}"], "vth") for unit in "ABC"],
    *[("MC3 cascodes", "hueptat_mirror", [f"XMC3{unit}"], "vth") for unit in "ABC"],
    ("MN0", "hueptat_core", ["XMN0"], "vth"),
    ("MN1", "hueptat_core", [f"XMN1{unit}" for unit in "ABCDEFGH"], "vth"),
    ("MNC1", "hueptat_core", ["XMNC1"], "vth"),
    ("pcasc bias MPB, MNB", "hueptat_core", ["XMPB"], "vth"),
    ("pcasc bias MPB, MNB", "hueptat_core", ["XMNB"], "vth"),
    ("R1", "hueptat_core", [f"XR1{unit}" for unit in "ABCDEFGHIJKL"], "head"),
    ("R1", "hueptat_core", [f"XR1{unit}" for unit in "ABCDEFGHIJKL"], "body"),
    ("Rc", "hueptat_core", [f"XRC{unit}" for unit in range(1, 21)], "head"),
    ("Rc", "hueptat_core", [f"XRC{unit}" for unit in range(1, 21)], "body"),
    ("R2", "hueptat_refbranch", [f"XR2_{unit}" for unit in range(1, 55)], "head"),
    ("R2", "hueptat_refbranch", [f"XR2_{unit}" for unit in range(1, 55)], "body"),
    ("R3", "hueptat_ptatbranch", [f"XR3_{unit}" for unit in range(1, 55)], "head"),
    ("R3", "hueptat_ptatbranch", [f"XR3_{unit}" for unit in range(1, 55)], "body"),
    ("Q1", "hueptat_refbranch", ["XQ1"], "is"),
    ("Q1", "hueptat_refbranch", ["XQ1"], "bf"),
    ("VPTAT buffer input pair M1, M2", "hueptat_buf_ptat", ["XM1"], "vth"),
    ("VPTAT buffer input pair M1, M2", "hueptat_buf_ptat", ["XM2"], "vth"),
    ("VPTAT buffer mirror load M3, M4, RS3, RS4", "hueptat_buf_ptat", ["XM3"], "vth"),
    ("VPTAT buffer mirror load M3, M4, RS3, RS4", "hueptat_buf_ptat", ["XM4"], "vth"),
    ("VPTAT buffer mirror load M3, M4, RS3, RS4", "hueptat_buf_ptat", ["XRS3"], "head"),
    ("VPTAT buffer mirror load M3, M4, RS3, RS4", "hueptat_buf_ptat", ["XRS3"], "body"),
    ("VPTAT buffer mirror load M3, M4, RS3, RS4", "hueptat_buf_ptat", ["XRS4"], "head"),
    ("VPTAT buffer mirror load M3, M4, RS3, RS4", "hueptat_buf_ptat", ["XRS4"], "body"),
    ("VPTAT buffer tail and output MT, M6, M7", "hueptat_buf_ptat", ["XMT"], "vth"),
    ("VPTAT buffer tail and output MT, M6, M7", "hueptat_buf_ptat", ["XM6"], "vth"),
    ("VPTAT buffer tail and output MT, M6, M7", "hueptat_buf_ptat", ["XM7"], "vth"),
    ("VREF buffer input pair M1, M2", "hueptat_buf_ref", ["XM1"], "vth"),
    ("VREF buffer input pair M1, M2", "hueptat_buf_ref", ["XM2"], "vth"),
    ("VREF buffer mirror load M3, M4", "hueptat_buf_ref", ["XM3"], "vth"),
    ("VREF buffer mirror load M3, M4", "hueptat_buf_ref", ["XM4"], "vth"),
    ("VREF buffer bias and output MB, MN, MT, M6, M7", "hueptat_buf_ref", ["XMB"], "vth"),
    ("VREF buffer bias and output MB, MN, MT, M6, M7", "hueptat_buf_ref", ["XMN"], "vth"),
    ("VREF buffer bias and output MB, MN, MT, M6, M7", "hueptat_buf_ref", ["XMT"], "vth"),
    ("VREF buffer bias and output MB, MN, MT, M6, M7", "hueptat_buf_ref", ["XM6"], "vth"),
    ("VREF buffer bias and output MB, MN, MT, M6, M7", "hueptat_buf_ref", ["XM7"], "vth"),
]

DECK = """\
* Hueptat mismatch shares, {name}
.param MC_MM_SWITCH={draw} MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
{models}
.include shift.spice
.include inverter.spice
.include cells.spice
.include {root}/spice/hueptat.spice
.include {root}/bench/adc_load.spice
.include {root}/bench/enable_drive.spice

* SUPPLY, ENABLE AND OPEN ADC LOADS
vsupply vdd 0 1.8
vdomain domain 0 1.8
xenable domain en domain 0 enable_drive
vtrack track 0 0
vreset reset 0 1.8
xadcptat vptat capptat track reset vdd 0 adc_load
xadcref vref capref track reset vdd 0 adc_load
xdut vdd 0 en vptat vref ok hueptat

.option reltol=1e-6 vntol=1e-9 seed={seed}

.control
set num_threads=1
save vptat vref {probes}
{sweeps}
.endc
.end
"""
MODELS = [
    "continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
    "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
    "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
    "continuous/models_resistors.spice", "continuous/models_capacitors.spice", "corners/tt.spice",
    "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
    "rescap/res_typical__cap_typical__lin.spice",
]
FIGURE = re.compile(r"^\s*([a-z_][\w.]*)\s*=\s*(\S+)\s*$", re.I)


# KIT COPIES
def shift_copy(text, kind, terms):
    """The kit subcircuit renamed with SUFFIX, each mismatch draw replaced by a shift in sigmas."""
    found = re.search(rf"(?ms)^\.subckt\s+{re.escape(kind)}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise ValueError(f"{kind} is not in the kit file")
    lines = [line for line in found[0].splitlines() if not line.startswith("*")]
    draws = [index for index, line in enumerate(lines) if DRAW in line]
    if len(draws) != len(terms) or any(lines[index].count(DRAW) != 1 for index in draws):
        raise ValueError(f"{kind} has {len(draws)} lines with mismatch draws, expected {len(terms)}")
    for index, term in zip(draws, terms):
        lines[index] = lines[index].replace(DRAW, f"shift_{term}")
    header, rest = lines[0], "\n".join(lines[1:])
    header = header.replace(kind, kind + SUFFIX, 1) + " " + " ".join(f"shift_{term}=0" for term in terms)
    rest = re.sub(rf"(?m)^(\.ends\s+){re.escape(kind)}\b", rf"\g<1>{kind}{SUFFIX}", rest)
    return header + "\n" + rest


def kit_copies():
    texts = {}
    copies = []
    for kind, (path, terms) in KINDS.items():
        if path not in texts:
            texts[path] = (KIT / path).read_text()
        copies.append(shift_copy(texts[path], kind, terms))
    return "\n".join(copies) + "\n"


def kit_inverter():
    text = (PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice").read_text()
    return re.search(r"(?ms)^\.subckt sky130_fd_sc_hd__inv_1 .*?^\.ends", text)[0] + "\n"


# NETLIST EDITS
def shifted(netlist, instances, term):
    """The cell netlist with each instance pointed at its kit copy, shifted by one sigma."""
    lines = netlist.splitlines()
    left = {name.upper() for name in instances}
    for index, line in enumerate(lines):
        words = line.split()
        if not words or words[0].upper() not in left:
            continue
        kind = next((word for word in words[1:] if word in KINDS), None)
        if kind is None or term not in KINDS[kind][1]:
            raise ValueError(f"{words[0]} is no kit device with a {term} term")
        words[words.index(kind)] = kind + SUFFIX
        lines[index] = " ".join(words) + f" shift_{term}=1"
        left.discard(words[0].upper())
    if left:
        raise ValueError(f"not in the netlist: {', '.join(sorted(left))}")
    return "\n".join(lines) + "\n"


def device_probe(cell, instance, netlist):
    """ngspice's vector for the threshold of a FET instance, or None for other devices."""
    for line in netlist.splitlines():
        words = line.split()
        if words and words[0].upper() == instance.upper():
            kind = next((word.removesuffix(SUFFIX) for word in words[1:] if word.removesuffix(SUFFIX) in KINDS), None)
            if kind and "fet" in kind:
                return f"@m.xdut.xfrontend.{CELLS[cell]}.{instance.lower()}.m{kind}[vth]"
            return None
    raise ValueError(f"{instance} is not in {cell}")


# DECKS
def sweeps(probes):
    lines = []
    for index, temp in enumerate(TEMPS, 1):
        tag = f"m{-temp}" if temp < 0 else str(temp)
        lines += [f"dc temp {temp} {temp} 1", f"let ratio_{tag} = v(vptat) / v(vref)", f"print ratio_{tag}"]
        if temp == TRIM_TEMP:
            for number, probe in enumerate(probes):
                lines += [f"let vth_{number} = {probe}", f"print vth_{number}"]
    return "\n".join(lines)


def write_run(folder, name, netlists, edit=None, probes=(), seed=None):
    folder.mkdir(parents=True, exist_ok=True)
    cells = dict(netlists)
    probes = list(probes)
    if edit:
        cell, instances, term = edit
        cells[cell] = shifted(cells[cell], instances, term)
        probes = [probe for probe in (device_probe(cell, instance, cells[cell]) for instance in instances) if probe]
    (folder / "cells.spice").write_text("".join(cells.values()))
    models = "\n".join(f".include {KIT / path}" for path in MODELS)
    (folder / "deck.spice").write_text(DECK.format(name=name, models=models, root=ROOT, draw=int(seed is not None),
                                                   seed=seed or 1,
                                                   probes=" ".join(probes), sweeps=sweeps(probes)))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    return probes


def figures(log):
    """{name: float} from an ngspice log; any error line or unparsed number is an error."""
    bad = [line for line in log.splitlines() if re.match(r"\s*(Error|error:)", line) or "failed!" in line]
    if bad:
        raise RuntimeError(f"ngspice failed: {bad[:3]}")
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and match[1].startswith(("ratio_", "vth_")):
            found[match[1].lower()] = float(match[2])
    return found


def simulate(folder):
    done = subprocess.run(["ngspice", "-b", "deck.spice"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        raise RuntimeError(f"ngspice exited {done.returncode} in {folder}")
    return figures(log)


# SHARES
def tag(temp):
    return f"ratio_m{-temp}" if temp < 0 else f"ratio_{temp}"


def sensitivities(nominal, shifted_run, count):
    """One sigma of the slope (relative) and of the one-point error at each end (K) for one run."""
    for run in (nominal, shifted_run):
        missing = [tag(temp) for temp in TEMPS if tag(temp) not in run]
        if missing:
            raise ValueError(f"missing {', '.join(missing)}")
    cold, room, hot = (nominal[tag(temp)] for temp in TEMPS)
    gain = (TEMPS[2] - TEMPS[0]) / (hot - cold)
    delta = {temp: (shifted_run[tag(temp)] - nominal[tag(temp)]) / math.sqrt(count) for temp in TEMPS}
    return {
        "slope": (delta[TEMPS[2]] - delta[TEMPS[0]]) / (hot - cold),
        "error_cold": gain * (delta[TEMPS[0]] - delta[TRIM_TEMP]),
        "error_hot": gain * (delta[TEMPS[2]] - delta[TRIM_TEMP]),
        "ratio_room": delta[TRIM_TEMP] / room,
    }


def shares(entries):
    """Groups as (group, {figure: one sigma}), largest one-point error at -40 C first."""
    groups = {}
    for group, values in entries:
        sums = groups.setdefault(group, {})
        for key, value in values.items():
            sums[key] = sums.get(key, 0.0) + value * value
    rows = [(group, {key: math.sqrt(value) for key, value in sums.items()}) for group, sums in groups.items()]
    return sorted(rows, key=lambda row: -row[1]["error_cold"])


def table(rows):
    total = {key: math.sqrt(sum(values[key] ** 2 for _, values in rows)) for key in rows[0][1]}
    lines = [
        "| Devices | Slope, 1 sigma (%) | One-point error at -40 C, 1 sigma (K) | Share at -40 C (%) "
        "| One-point error at 85 C, 1 sigma (K) | Ratio at 27 C, 1 sigma (%) |",
        "|---|---|---|---|---|---|",
    ]
    for group, values in rows + [("All listed devices (root sum of squares)", total)]:
        share = 100 * values["error_cold"] ** 2 / total["error_cold"] ** 2
        lines.append(f"| {group} | {100 * values['slope']:.3f} | {values['error_cold']:.3f} | {share:.1f} "
                     f"| {values['error_hot']:.3f} | {100 * values['ratio_room']:.3f} |")
    return "\n".join(lines) + "\n"


def spread(nominal, samples):
    """Sample standard deviation of each figure over runs with every device drawing its mismatch."""
    if len(samples) < 2:
        raise ValueError("a spread needs at least two samples")
    values = [sensitivities(nominal, sample, 1) for sample in samples]
    result = {}
    for key in values[0]:
        column = [value[key] for value in values]
        mean = sum(column) / len(column)
        result[key] = math.sqrt(sum((value - mean) ** 2 for value in column) / (len(column) - 1))
    return result


def main():
    samples = int(sys.argv[1]) if len(sys.argv) > 1 else 30
    netlists = {}
    for cell in ["hueptat_core", "hueptat_mirror", "hueptat_startup", "hueptat_refbranch", "hueptat_ptatbranch",
                 "hueptat_buf_ptat", "hueptat_buf_ref", "hueptat_filter_timer"]:
        path = ROOT / "build/xschem" / f"{cell}.spice"
        if not path.is_file():
            sys.exit(f"missing {path}; run make netlist")
        netlists[cell] = path.read_text()
    OUT.mkdir(parents=True, exist_ok=True)

    # DECKS
    runs = [(f"{index:02d}_{group.split()[0]}_{instances[0]}_{term}".lower(), (cell, instances, term))
            for index, (group, cell, instances, term) in enumerate(SHIFTS)]
    probes = {name: write_run(OUT / name, name, netlists, edit) for name, edit in runs}
    nominal_probes = [probe for name in probes for probe in probes[name]]
    write_run(OUT / "nominal", "nominal", netlists, probes=nominal_probes)
    seeds = [f"sample_{seed}" for seed in range(1, samples + 1)]
    for seed, name in enumerate(seeds, 1):
        write_run(OUT / name, name, netlists, seed=seed)
    copies, inverter = kit_copies(), kit_inverter()
    names = ["nominal"] + [name for name, _ in runs] + seeds
    for name in names:
        (OUT / name / "shift.spice").write_text(copies)
        (OUT / name / "inverter.spice").write_text(inverter)

    with ThreadPoolExecutor(JOBS) as pool:
        results = dict(zip(names, pool.map(simulate, [OUT / name for name in names])))

    # SHARES
    nominal = results["nominal"]
    order = {probe: number for number, probe in enumerate(nominal_probes)}
    entries = []
    checks = []
    for (name, _), (group, _, instances, _) in zip(runs, SHIFTS):
        entries.append((group, sensitivities(nominal, results[name], len(instances))))
        for number, probe in enumerate(probes[name]):
            before = nominal[f"vth_{order[probe]}"]
            after = results[name][f"vth_{number}"]
            checks.append(f"{probe}: {1000 * before:.3f} mV to {1000 * after:.3f} mV")
            if abs(after - before) < 1e-5:
                raise RuntimeError(f"the shift did not take on {probe}")
    rows = shares(entries)
    text = table(rows)
    drawn = spread(nominal, [results[name] for name in seeds])
    text += (f"\nKit mismatch on every device, {samples} samples (seeds 1 to {samples}): slope "
             f"{100 * drawn['slope']:.3f} %, one-point error {drawn['error_cold']:.3f} K at -40 C and "
             f"{drawn['error_hot']:.3f} K at 85 C, ratio at 27 C {100 * drawn['ratio_room']:.3f} % (one sigma).\n")
    (OUT / "shares.md").write_text(text)
    (OUT / "vth.txt").write_text("\n".join(checks) + "\n")
    cold, room, hot = (nominal[tag(temp)] for temp in TEMPS)
    print(f"nominal ratio: {cold:.6f} at -40 C, {room:.6f} at 27 C, {hot:.6f} at 85 C, "
          f"gain {(TEMPS[2] - TEMPS[0]) / (hot - cold):.2f} K per unit")
    print("\n".join(checks))
    print(text)


if __name__ == "__main__":
    main()
