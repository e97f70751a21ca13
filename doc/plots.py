#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plot_data  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/hueptat.toml"
OUT = ROOT / "build" / "plots"
PLOTS = ROOT / "doc" / "plots"
JOBS = 2
MAX_BYTES = 80_000
CHECK_C = 1e-6  # our trim against the bench's temp_error_c, same run
EXTRACTED = "Core and start-up extracted from their layouts (C only), other blocks schematics."
MADE_BY = "Made by make datasheet-plots (doc/plots.py)."
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"

# The copy of each deck that signoff leaves gets these lines before its .endc, and writes them
# into its own rerun folder.
WRITES = {
    "tempco": ["setplot dc1", "wrdata plot_sweep.txt v(vptat) v(vref)",
               "setplot dc3", "wrdata plot_trim.txt v(vptat) v(vref)"],
    "sample": ["setplot tran1", "wrdata plot_sample.txt v(capptat) v(capref)"],
    "startup": ["setplot tran1", "wrdata plot_startup.txt v(vdd) v(vptat) v(vref) v(ok)"],
    "wake": ["setplot tran1", "wrdata plot_wake.txt v(vptat) v(vref) v(ok) v(logic)"],
}
WAKE_EN_US = 60.0      # en rises here in the wake deck
READY_CYCLES = 3202    # ready after ok, at most, in clock periods of the trim logic (doc/notes/logic_power_down.md)
CLOCK_US = 0.02


# CONFIGURATION
def limits():
    return tomllib.loads((ROOT / "signoff" / "hueptat.limits.toml").read_text())


def corner_supplies():
    return {corner["name"]: corner["vdd"] for corner in limits()["corner"]}


def temp_error_row():
    for row in limits()["spec"]:
        if row["name"] == "temp_error":
            return row
    sys.exit("plots: no temp_error row in the limits")


# SIMULATION
def simulate(name, bench, corner, samples=0, vdd=None, reuse=False):
    """signoff sim of one bench, then every deck it left rerun with its waveforms written out."""
    folder = OUT / name
    shown = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", str(samples)]
    if vdd is not None:
        shown += ["--at", f"vdd={vdd}"]
    command = shown + ["-j", str(JOBS), "--out", str(folder.relative_to(ROOT))]
    record = OUT / f"{name}.command"
    if reuse and record.is_file() and record.read_text() == " ".join(command) + "\n":
        print(f"reusing {folder.relative_to(ROOT)}: {' '.join(shown)}", flush=True)
    else:
        print(" ".join(shown), flush=True)
        record.unlink(missing_ok=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / f"{name}.log").write_text(done.stdout + done.stderr)

        # signoff sim exits 1 when a row is missed, so only other codes mean that it could not run.
        if done.returncode not in (0, 1):
            sys.exit(f"plots: signoff sim failed for {name} (exit {done.returncode}), see {OUT / name}.log")
        record.write_text(" ".join(command) + "\n")
        reuse = False
    decks = sorted((folder / "spec" / bench).glob("*/run.sp"))
    if not decks:
        sys.exit(f"plots: signoff sim left no {bench} decks in {folder}")
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        runs = list(pool.map(lambda deck: rerun(bench, deck, folder / "rerun" / deck.parent.name, reuse), decks))
    return " ".join(shown), runs


def rerun(bench, deck, folder, reuse):
    lines = deck.read_text().splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(ends) != 1:
        sys.exit(f"plots: {deck} has {len(ends)} .endc lines, expected one")
    added = ["set wr_singlescale", "set wr_vecnames", *WRITES[bench]]
    text = "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"
    done_mark = folder / "done"
    kept = reuse and done_mark.is_file() and (folder / "run.sp").read_text() == text
    if not (kept and (folder / ".spiceinit").read_text() == SPICEINIT):
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(text)
        shutil.copy(deck.parent / "cells.spice", folder / "cells.spice")

        # The start-up file matches signoff's own. Without ngbehavior=hsa multi-finger devices read
        # differently, and numdgt sets the digits that the printed figures are compared in.
        (folder / ".spiceinit").write_text(SPICEINIT)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder))
        with open(folder / "run.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=environment)
        if done.returncode != 0:
            sys.exit(f"plots: ngspice failed in {folder} (exit {done.returncode})")
        done_mark.touch()

    # A rerun that prints other figures than signoff's own run did not simulate the same sample.
    original = plot_data.figures((deck.parent / "run.log").read_text(errors="replace"))
    printed = plot_data.figures((folder / "run.log").read_text(errors="replace"))
    if not original:
        sys.exit(f"plots: no figures in {deck.parent / 'run.log'}")
    for name, value in original.items():
        if name not in printed or abs(printed[name] - value) > 1e-6 * abs(value) + 1e-15:
            sys.exit(f"plots: {folder} printed {name} = {printed.get(name)}, signoff's run {value}")
    return {"where": deck.parent.name, "folder": folder, "figures": printed}


# TEMPCO
def tempco_curves(run):
    sweep = plot_data.table(run["folder"] / "plot_sweep.txt", ["temp-sweep", "v(vptat)", "v(vref)"])
    trim_points = plot_data.table(run["folder"] / "plot_trim.txt", ["temp-sweep", "v(vptat)", "v(vref)"])
    temps = sweep["temp-sweep"]
    if len(temps) != 26 or temps[0] != -40 or temps[-1] != 85:
        sys.exit(f"plots: {run['folder']} sweep is not -40 to 85 C in 5 C steps")
    trim = plot_data.trim_line(trim_points["temp-sweep"],
                               plot_data.ratios(trim_points["v(vptat)"], trim_points["v(vref)"]))
    errors = plot_data.temperature_error(temps, plot_data.ratios(sweep["v(vptat)"], sweep["v(vref)"]), trim)
    error, at = plot_data.worst(temps, errors)
    printed = run["figures"].get("temp_error_c")
    if printed is None or abs(abs(error) - printed) > CHECK_C:
        sys.exit(f"plots: {run['folder']} trim error {abs(error):.5f} C against temp_error_c = {printed}")
    return {**run, "temps": temps, "vptat": sweep["v(vptat)"], "vref": sweep["v(vref)"], "errors": errors,
            "worst": error, "worst_at": at}


def sample_label(where):
    match = re.search(r"vdd_([0-9.]+)_sample_([0-9]+)$", where)
    if not match:
        sys.exit(f"plots: cannot read supply and sample from {where}")
    return float(match[1]), int(match[2])


# DRAWING
def save(figure, name, caption):
    lines = textwrap.wrap(caption, 125) + textwrap.wrap(EXTRACTED + " " + MADE_BY, 125)
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, va="bottom")
    PLOTS.mkdir(parents=True, exist_ok=True)
    path = PLOTS / name
    figure.savefig(path, dpi=100, metadata={"Software": "doc/plots.py"})
    size = path.stat().st_size
    if size > MAX_BYTES:
        sys.exit(f"plots: {path.relative_to(ROOT)} is {size} bytes, over {MAX_BYTES}")
    print(f"wrote {path.relative_to(ROOT)} ({size} bytes)")


def plot_corners(pyplot, command, runs):
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    figure.subplots_adjust(left=0.13, right=0.97, top=0.92, bottom=0.2, hspace=0.1)
    for corner, run in runs.items():
        label = f"{corner}, {run['vdd']:g} V"
        top.plot(run["temps"], run["vptat"], marker=".", label=label)
        bottom.plot(run["temps"], run["vref"], marker=".", label=label)
    top.set_ylabel("VPTAT (V)")
    bottom.set_ylabel("VREF (V)")
    bottom.set_xlabel("Temperature (C)")
    top.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
    top.set_title("VPTAT and VREF, tempco bench, three corners at their supplies, no mismatch", fontsize=9)
    save(figure, "tempco_corners.png", command)
    pyplot.close(figure)


def plot_spread(pyplot, command, runs, nominal, limit):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.6))
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.21)
    colours = {}
    for run in runs:
        vdd, _ = sample_label(run["where"])
        colour = colours.setdefault(vdd, f"C{len(colours)}")
        axes.plot(run["temps"], run["errors"], color=colour, linewidth=0.5)
    for vdd, colour in colours.items():
        axes.plot([], [], color=colour, label=f"{vdd:g} V, {sum(sample_label(run['where'])[0] == vdd for run in runs)} samples")
    for run in nominal:
        axes.plot(run["temps"], run["errors"], color="k", linewidth=1.2)
    axes.plot([], [], color="k", label="no mismatch")
    axes.axhline(limit, color="red", linestyle="--", linewidth=1, label=f"limit ±{limit:g} C")
    axes.axhline(-limit, color="red", linestyle="--", linewidth=1)
    for point in plot_data.TRIM:
        axes.axvline(point, color="grey", linestyle=":", linewidth=1)
    worst = max(runs, key=lambda run: abs(run["worst"]))
    vdd, sample = sample_label(worst["where"])
    axes.plot([worst["worst_at"]], [worst["worst"]], "kx")
    # label on the inner side of the point, so that it stays inside the axes
    inner = "left" if worst["worst_at"] < 22.5 else "right"
    axes.annotate(f"worst {worst['worst']:+.2f} C (sample {sample}, {vdd:g} V)", (worst["worst_at"], worst["worst"]),
                  textcoords="offset points", xytext=(6 if inner == "left" else -6, 8), ha=inner, fontsize=8)
    axes.set_xlabel("Temperature (C)")
    axes.set_ylabel("Read less true temperature (C)")
    axes.set_ylim(-1.25 * limit, 1.45 * limit)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper center", ncol=4)
    axes.set_title("Error after the two-point trim at -20 and 70 C (trimmed at 1.8 V), tempco, typical",
                   fontsize=9)
    save(figure, "temp_error_mismatch.png", command)
    pyplot.close(figure)


def plot_sample(pyplot, command, run, band, close_us):
    data = plot_data.table(run["folder"] / "plot_sample.txt", ["time", "v(capptat)", "v(capref)"])
    figures = run["figures"]
    after = [1e6 * time - close_us for time in data["time"]]
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    figure.subplots_adjust(left=0.13, right=0.97, top=0.92, bottom=0.17, hspace=0.12)
    signals = [("VPTAT", "v(capptat)", "vptat", "C0"), ("VREF", "v(capref)", "vref", "C1")]
    for label, column, name, colour in signals:
        final = figures[f"{name}_final"]
        settle = figures[f"{name}_settle_us"]
        top.plot(after, data[column], color=colour, label=f"{label} capacitor, final {final:.4f} V")
        bottom.plot(after, [1e3 * (value - final) for value in data[column]], color=colour,
                    label=f"{label}, within ±{1e3 * band:g} mV after {settle:.2f} us")
        bottom.axvline(settle, color=colour, linestyle=":", linewidth=1)
    bottom.axhspan(-1e3 * band, 1e3 * band, color="grey", alpha=0.2)
    top.set_ylabel("Capacitor voltage (V)")
    bottom.set_ylabel("Less final value (mV)")
    bottom.set_xlabel("Time after the switch closes (us)")
    bottom.set_xlim(-0.5, 6)
    bottom.set_ylim(-4 * 1e3 * band, 4 * 1e3 * band)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc="lower right")
    top.set_title("Both outputs onto their 2 pF sampling capacitors, sample bench, typical", fontsize=9)
    save(figure, "sample_settling.png", command)
    pyplot.close(figure)


def plot_startup(pyplot, command, run):
    data = plot_data.table(run["folder"] / "plot_startup.txt", ["time", "v(vdd)", "v(vptat)", "v(vref)", "v(ok)"])
    figures = run["figures"]
    time_us = [1e6 * time for time in data["time"]]
    figure, axes = pyplot.subplots(figsize=(6.4, 4.6))
    figure.subplots_adjust(left=0.12, right=0.97, top=0.9, bottom=0.21)
    styles = [("v(vdd)", "vdd", "k", "--"), ("v(ok)", "ok", "C1", "-"), ("v(vref)", "VREF", "C2", "-"),
              ("v(vptat)", "VPTAT", "C3", "-")]
    for column, label, colour, line in styles:
        axes.plot(time_us, data[column], label=label, color=colour, linestyle=line, linewidth=1)
    axes.axvline(figures["settle_us"], color="grey", linestyle=":", linewidth=1)
    axes.annotate(f"both within 1% of final from {figures['settle_us']:.1f} us", (figures["settle_us"], 0.2),
                  textcoords="offset points", xytext=(6, 0), fontsize=8)
    axes.set_xlim(0, 60)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="center right")
    axes.set_title("Start-up from a 10 us supply ramp, switches open, startup bench, typical", fontsize=9)
    save(figure, "startup.png", command)
    pyplot.close(figure)


def plot_wake(pyplot, command, run):
    data = plot_data.table(run["folder"] / "plot_wake.txt", ["time", "v(vptat)", "v(vref)", "v(ok)", "v(logic)"])
    figures = run["figures"]
    after = [1e6 * time - WAKE_EN_US for time in data["time"]]
    ok_rise_us = figures["ok_rise_us"]
    ready_us = ok_rise_us + READY_CYCLES * CLOCK_US
    supply = data["v(logic)"][-1]
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 5.6))
    figure.subplots_adjust(left=0.13, right=0.97, top=0.92, bottom=0.17, hspace=0.12)
    top.plot(after, data["v(ok)"], color="C1", linewidth=1, label="ok")
    top.plot(after, data["v(vref)"], color="C2", linewidth=1, label="VREF")
    top.plot(after, data["v(vptat)"], color="C3", linewidth=1, label="VPTAT")
    top.step([after[0], 0.0, ready_us, after[-1]], [0.0, 0.0, supply, supply], where="post", color="k",
             linestyle="--", linewidth=1, label=f"ready, {READY_CYCLES} clock periods after ok")
    for name, column, colour in (("vptat", "v(vptat)", "C3"), ("vref", "v(vref)", "C2")):
        final = figures[f"{name}_final"]
        bottom.plot(after, [1e3 * (value - final) for value in data[column]], color=colour,
                    label=f"{name.upper()}, final {final:.4f} V")
    bottom.axhspan(-0.5, 0.5, color="grey", alpha=0.2)
    bottom.axvline(figures["wake_up_us"], color="grey", linestyle=":", linewidth=1)
    bottom.annotate(f"both within 0.5 mV from {figures['wake_up_us']:.1f} us", (figures["wake_up_us"], 2.0),
                    textcoords="offset points", xytext=(6, 0), fontsize=8)
    top.set_ylabel("Voltage (V)")
    bottom.set_ylabel("Less final value (mV)")
    bottom.set_xlabel("Time after en rises (us)")
    bottom.set_xlim(-5, ready_us + 10)
    bottom.set_ylim(-4, 4)
    for axes in (top, bottom):
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8, loc="lower right")
    top.set_title("Wake-up from power-down, switches open, wake bench, typical", fontsize=9)
    save(figure, "wake_up.png", command + ". ready is drawn from ok and the trim logic's count, not simulated here.")
    pyplot.close(figure)


# FIGURES
def report(corners, spread, nominal, sample, startup, wake):
    print("\nVPTAT and VREF, no mismatch (V)")
    print("corner      vdd    VPTAT -40  VPTAT 27  VPTAT 85   VREF -40  VREF 27   VREF 85   temp_error_c")
    for corner, run in corners.items():
        figures = run["figures"]
        print(f"{corner:11s} {run['vdd']:<5g}  {run['vptat'][0]:.4f}     {figures['vptat_27_v']:.4f}    "
              f"{run['vptat'][-1]:.4f}    {run['vref'][0]:.4f}    {figures['vref_27_v']:.4f}    {run['vref'][-1]:.4f}    "
              f"{figures['temp_error_c']:.4f} (ours {abs(run['worst']):.4f} at {run['worst_at']:g} C)")
    worst = max(spread, key=lambda run: abs(run["worst"]))
    vdd, sample_number = sample_label(worst["where"])
    runs = [*corners.values(), *nominal, *spread]
    difference = max(abs(abs(run["worst"]) - run["figures"]["temp_error_c"]) for run in runs)
    print(f"\nLargest difference between our worst residual and the bench's temp_error_c over {len(runs)} runs: "
          f"{difference:.2e} C")
    for run in nominal:
        print(f"Two-point trim at typical, {run['where']}, no mismatch: worst {run['worst']:+.4f} C at {run['worst_at']:g} C")
    print(f"Two-point trim over {len(spread)} mismatch runs at typical: worst {worst['worst']:+.4f} C at "
          f"{worst['worst_at']:g} C, sample {sample_number}, {vdd:g} V (bench temp_error_c "
          f"{worst['figures']['temp_error_c']:.6f} C, ours {abs(worst['worst']):.6f} C)")
    figures = sample["figures"]
    print(f"Sampling at typical: VPTAT within 0.5 mV after {figures['vptat_settle_us']:.3f} us, VREF after "
          f"{figures['vref_settle_us']:.3f} us")
    figures = startup["figures"]
    print(f"Start-up at typical: both within 1% from {figures['settle_us']:.2f} us (VPTAT {figures['vptat_settle_us']:.2f} us, "
          f"VREF {figures['vref_settle_us']:.2f} us), ok rises at {figures['ok_rise_us']:.2f} us")
    figures = wake["figures"]
    print(f"Wake-up at typical: both within 0.5 mV {figures['wake_up_us']:.2f} us after en, ok high after "
          f"{figures['ok_rise_us']:.2f} us, ready after {figures['ok_rise_us'] + READY_CYCLES * CLOCK_US:.2f} us")


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from the benches' own decks.")
    parser.add_argument("--reuse", action="store_true",
                        help="keep the runs under build/plots that the same commands left, and only redraw")
    reuse = parser.parse_args().reuse

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    supplies = corner_supplies()
    row = temp_error_row()

    # TEMPCO AT THE CORNERS
    corners = {}
    for corner in ("typical", "slow_cold", "fast_hot"):
        _, runs = simulate(f"tempco_{corner}", "tempco", corner, vdd=supplies[corner], reuse=reuse)
        if len(runs) != 1:
            sys.exit(f"plots: tempco at {corner} left {len(runs)} runs, expected one")
        corners[corner] = {**tempco_curves(runs[0]), "vdd": supplies[corner]}
    shown = ", ".join(f"--corner {corner} --at vdd={run['vdd']:g}" for corner, run in corners.items())
    plot_corners(pyplot, f"signoff sim {CONFIG} tempco --samples 0, once each with {shown}", corners)

    # MISMATCH SPREAD
    command, runs = simulate("tempco_mismatch", "tempco", "typical", samples=row["samples"], reuse=reuse)
    spread = [tempco_curves(run) for run in runs if "_sample_" in run["where"]]
    nominal = [tempco_curves(run) for run in runs if run["where"] in [f"typical_vdd_{vdd:g}" for vdd in row["at"]["vdd"]]]
    if len(nominal) != len(row["at"]["vdd"]):
        sys.exit(f"plots: no run without mismatch at each of {row['at']['vdd']} V")
    expected = row["samples"] * len(row["at"]["vdd"])
    found = sorted(sample_label(run["where"]) for run in spread)
    wanted = sorted((vdd, sample) for vdd in row["at"]["vdd"] for sample in range(1, row["samples"] + 1))
    if len(spread) != expected or found != wanted:
        sys.exit(f"plots: {len(spread)} mismatch runs, expected samples 1 to {row['samples']} at {row['at']['vdd']} V")
    plot_spread(pyplot, command + f" (seeds 1 to {row['samples']})", spread, nominal, row["max"])

    # SAMPLING AND START-UP
    command, runs = simulate("sample_typical", "sample", "typical", reuse=reuse)
    sample = runs[0]
    plot_sample(pyplot, command, sample, band=0.5e-3, close_us=3.0)
    command, runs = simulate("startup_typical", "startup", "typical", reuse=reuse)
    startup = runs[0]
    plot_startup(pyplot, command, startup)
    command, runs = simulate("wake_typical", "wake", "typical", reuse=reuse)
    wake = runs[0]
    plot_wake(pyplot, command, wake)

    report(corners, spread, nominal, sample, startup, wake)

    # The drawn core comes from make plots (layout/plot.py) and is not redrawn here.
    core = ROOT / "doc" / "hueptat_core.png"
    if not core.is_file():
        sys.exit("plots: doc/hueptat_core.png is missing, make plots draws it")
    print(f"Drawn core: {core.relative_to(ROOT)} ({core.stat().st_size} bytes), from make plots")


if __name__ == "__main__":
    main()
