#!/usr/bin/env python3
"""Block characterisation, model fit and model-against-transistor comparison at one corner."""

import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
T0 = 27.0
SUPPLY_ENDS = (1.62, 1.98)
SUPPLY_MIDDLE = 1.8
MAIN_TEMPS = [float(t) for t in range(-40, 86, 5)]
SUPPLY_TEMPS = [float(t) for t in range(-40, 86, 25)]
WHOLE_TEMPS = [float(t) for t in range(-40, 86, 1)]
BLOCK_TERMS = ["core", "ptat_gain", "ref_gain", "veb", "ptat_offset", "ref_offset"]
WHOLE_NODES = ["vptat", "vref", "core", "vp", "vbg", "veb"]
PARAM_PREFIX = {"core": "CORE", "ptat_gain": "PTAT_GAIN", "ref_gain": "REF_GAIN",
                "veb": "VEB", "ptat_offset": "PTAT_OFFSET", "ref_offset": "REF_OFFSET"}

# Wake-up run: en rises at WAKE_START_US, and every node must hold within WAKE_BAND_V of
# its final value over the last WAKE_HOLD_US of the run.
WAKE_START_US = 10.0
WAKE_END_US = 130.0
WAKE_HOLD_US = 20.0
WAKE_BAND_V = 0.5e-3
WAKE_NODES = ["vp", "vbg", "vptat", "vref"]


class CharacteriseError(Exception):
    pass


# DECKS

SPICEINIT = """set num_threads=1
set ngbehavior=hsa
set ng_nomodcheck
"""

COMMON = """.include {header}
.include {netlist}
.include {root}/bench/adc_load.spice
.include {root}/bench/enable_drive.spice

* SUPPLY
vsupply supply 0 {vdd}
rsupply supply vdd 1
vlogic logic 0 {vdd}

* ENABLE
venable enable 0 {enable}
xenable enable en logic 0 enable_drive

* ADC LOADS, SWITCHES OPEN AND CAPACITORS RESET
vtrack track 0 0
vreset reset 0 {vdd}
xadcptat vptat capptat track reset logic 0 adc_load
xadcref vref capref track reset logic 0 adc_load
"""

CORE_AND_BRANCHES = """* CORE WITH ITS MIRROR AND START-UP
* pdiode joins pgate as at the top level.
xcore vdd 0 pgate pcasc pgate c awake sleep hueptat_core
xmirror vdd pgate pcasc c pgate vbg vp hueptat_mirror
xstartup vdd 0 pgate pcasc ok en awake sleep hueptat_startup

* BRANCHES
xrefbranch 0 vbg sleep hueptat_refbranch
xptatbranch 0 vp sleep hueptat_ptatbranch
xtimer vdd 0 ok charging filtering hueptat_filter_timer
"""

# Each term comes from a circuit of its own: the core alone, and each branch with its
# buffer on a core copy of its own. A fault in one block then reaches the model through
# that block's run alone, and the buffers see the corner's own branch levels.
BLOCKS = """* CORE ALONE
* The branch units of its mirror drain into vdd.
xcore vdd 0 pgate pcasc pgate c awake sleep hueptat_core
xmirror vdd pgate pcasc c pgate vdd vdd hueptat_mirror
xstartup vdd 0 pgate pcasc ok en awake sleep hueptat_startup

* REFERENCE BRANCH AND BUFFER ON A CORE COPY
xcore_ref vdd 0 pgate_ref pcasc_ref pgate_ref c_ref awake_ref sleep_ref hueptat_core
xmirror_ref vdd pgate_ref pcasc_ref c_ref pgate_ref vbg vdd hueptat_mirror
xstartup_ref vdd 0 pgate_ref pcasc_ref ok_ref en awake_ref sleep_ref hueptat_startup
xrefbranch 0 vbg sleep_ref hueptat_refbranch
xtimer_ref vdd 0 ok_ref charging_ref filtering_ref hueptat_filter_timer
xbufref vdd 0 pgate_ref vbg vref vref awake_ref sleep_ref charging_ref filtering_ref hueptat_buf_ref

* PTAT BRANCH AND BUFFER ON A CORE COPY
xcore_ptat vdd 0 pgate_ptat pcasc_ptat pgate_ptat c_ptat awake_ptat sleep_ptat hueptat_core
xmirror_ptat vdd pgate_ptat pcasc_ptat c_ptat pgate_ptat vdd vp hueptat_mirror
xstartup_ptat vdd 0 pgate_ptat pcasc_ptat ok_ptat en awake_ptat sleep_ptat hueptat_startup
xptatbranch 0 vp sleep_ptat hueptat_ptatbranch
xtimer_ptat vdd 0 ok_ptat charging_ptat filtering_ptat hueptat_filter_timer
xbufptat vdd 0 pgate_ptat vp vptat vptat sleep_ptat charging_ptat filtering_ptat hueptat_buf_ptat

"""

# The wake-up follows the kick's overshoot of vp and vbg into the buffers' filters, so
# here the buffers take the branches' own nodes.
CHAIN = CORE_AND_BRANCHES + """
* BUFFERS ON THE BRANCHES
xbufptat vdd 0 pgate vp vptat vptat sleep charging filtering hueptat_buf_ptat
xbufref vdd 0 pgate vbg vref vref awake sleep charging filtering hueptat_buf_ref

"""

BLOCKS_DECK = """* Hueptat model characterisation of the core, branches and buffers
""" + COMMON + BLOCKS + """
.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
save xcore.a xcore.b xcore_ref.a xcore_ref.b xcore_ptat.a xcore_ptat.b vp vbg xrefbranch.emitter vptat vref
{sweeps}
.endc
.end
"""

SWEEP = """
alter vsupply dc = {vdd}
dc temp -40 85 {step}
let core = v(xcore.a) - v(xcore.b)
let ptat_gain = v(vp) / (v(xcore_ptat.a) - v(xcore_ptat.b))
let ref_gain = (v(vbg) - v(xrefbranch.emitter)) / (v(xcore_ref.a) - v(xcore_ref.b))
let veb = v(xrefbranch.emitter)
let ptat_offset = v(vptat) - v(vp)
let ref_offset = v(vref) - v(vbg)
wrdata {output} core ptat_gain ref_gain veb ptat_offset ref_offset
"""

WAKE_DECK = """* Hueptat model characterisation of the wake-up from power-down
""" + COMMON + CHAIN + """
* A 0.5 mV band needs tight tolerances.
.option reltol=1e-5 vntol=1e-7

.control
set num_threads=1
save vp vbg vptat vref
tran 10n {wake_end}u 0 20n
wrdata wake.dat v(vp) v(vbg) v(vptat) v(vref)
.endc
.end
"""

WHOLE_DECK = """* Hueptat model comparison against the whole circuit over temperature
.include {root}/spice/hueptat.spice
""" + COMMON + """
xdut vdd 0 en vptat vref ok hueptat

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
save vptat vref xdut.xfrontend.xcore.a xdut.xfrontend.xcore.b xdut.xfrontend.vp
save xdut.xfrontend.vbg xdut.xfrontend.xrefbranch.emitter
alter vsupply dc = {supply}
dc temp -40 85 1
let out_ptat = v(vptat)
let out_ref = v(vref)
let core = v(xdut.xfrontend.xcore.a) - v(xdut.xfrontend.xcore.b)
let node_vp = v(xdut.xfrontend.vp)
let node_vbg = v(xdut.xfrontend.vbg)
let node_veb = v(xdut.xfrontend.xrefbranch.emitter)
wrdata {output} out_ptat out_ref core node_vp node_vbg node_veb
.endc
.end
"""


def other_supplies(vdd0):
    """The two points of 1.62, 1.8 and 1.98 V that are not the corner's own supply."""
    points = [SUPPLY_ENDS[0], SUPPLY_MIDDLE, SUPPLY_ENDS[1]]
    others = [v for v in points if abs(v - vdd0) > 1e-3]
    if len(others) == 3:
        others = list(SUPPLY_ENDS)
    return others


def blocks_deck(header, netlist, vdd0):
    sweeps = SWEEP.format(vdd=vdd0, step=5, output="blocks_main.dat")
    for index, vdd in enumerate(other_supplies(vdd0), 1):
        sweeps += SWEEP.format(vdd=vdd, step=25, output=f"blocks_supply_{index}.dat")
    return BLOCKS_DECK.format(header=header, netlist=netlist, root=ROOT, vdd="{vdd}", enable="{vdd}",
                              sweeps=sweeps)


def whole_deck(header, netlist, supply, output="whole.dat"):
    return WHOLE_DECK.format(header=header, netlist=netlist, root=ROOT, vdd="{vdd}", enable="{vdd}",
                             supply=supply, output=output)


def wake_deck(header, netlist):
    return WAKE_DECK.format(header=header, netlist=netlist, root=ROOT, vdd="{vdd}",
                            enable=f"pwl(0 0 {WAKE_START_US}u 0 {WAKE_START_US + 0.001}u {{vdd}})",
                            wake_end=WAKE_END_US)


# SIMULATION

FATAL_MARKS = ("error", "aborted", "dc solution failed", "timestep too small", "singular matrix",
               "no convergence", "iteration limit", "cannot recover")


def log_failure(text):
    """The first line of an ngspice log that voids the run, or None."""
    for line in text.splitlines():
        lowered = line.lower()
        if any(mark in lowered for mark in FATAL_MARKS):
            return line.strip()
    return None


def start_ngspice(folder, name):
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.spice"], cwd=folder,
                               stdout=log, stderr=subprocess.STDOUT)
    return process, log


def finish_ngspice(folder, name, process, log):
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise CharacteriseError(f"ngspice {name}.spice exited with {code}")
    failure = log_failure(text)
    if failure:
        raise CharacteriseError(f"ngspice {name}.spice: {failure}")


def simulate(folder, header, netlist, vdd0):
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "blocks.spice").write_text(blocks_deck(header, netlist, vdd0))
    (folder / "whole.spice").write_text(whole_deck(header, netlist, vdd0))
    (folder / "wake.spice").write_text(wake_deck(header, netlist))

    # The runs share nothing, so two run side by side, one thread each, and the wake-up
    # run takes the place of the block run when that ends.
    failures = []

    def finish(name, process, log):
        try:
            finish_ngspice(folder, name, process, log)
        except CharacteriseError as error:
            failures.append(str(error))

    whole = start_ngspice(folder, "whole")
    finish("blocks", *start_ngspice(folder, "blocks"))
    wake = start_ngspice(folder, "wake")
    finish("whole", *whole)
    finish("wake", *wake)
    if failures:
        raise CharacteriseError("; ".join(failures))


def read_blocks(folder, vdd0):
    main = fit.read_wrdata(folder / "blocks_main.dat", BLOCK_TERMS, len(MAIN_TEMPS))
    fit.check_sweep(main["sweep"], MAIN_TEMPS, "blocks_main.dat")
    supply = []
    for index, vdd in enumerate(other_supplies(vdd0), 1):
        name = f"blocks_supply_{index}.dat"
        table = fit.read_wrdata(folder / name, BLOCK_TERMS, len(SUPPLY_TEMPS))
        fit.check_sweep(table["sweep"], SUPPLY_TEMPS, name)
        supply.append((vdd, table))
    return main, supply


def read_wake(folder):
    """Time from en rising until vp, vbg and both buffer outputs hold within the band, in us."""
    table = fit.read_wrdata(folder / "wake.dat", WAKE_NODES)
    times = table["sweep"]
    return {name: 1e6 * fit.settling_time(times, table[name], WAKE_BAND_V, 1e-6 * WAKE_START_US,
                                          1e-6 * WAKE_HOLD_US)
            for name in WAKE_NODES}


def read_whole(folder, name="whole.dat"):
    table = fit.read_wrdata(folder / name, WHOLE_NODES, len(WHOLE_TEMPS))
    fit.check_sweep(table["sweep"], WHOLE_TEMPS, name)
    return table


# FITS

def fit_blocks(main, supply, vdd0):
    """Model parameters from the block runs, with the largest residual of each fit."""
    params = {"T0_C": T0, "VDD0": vdd0}
    residuals = {}
    for term in BLOCK_TERMS:
        prefix = PARAM_PREFIX[term]
        if term == "veb":
            (value, slope, eta), worst = fit.fit_veb(main["sweep"], main[term], T0)
            params.update({f"{prefix}_0": value, f"{prefix}_SLOPE": slope, f"{prefix}_ETA": eta})
        else:
            (value, slope, bow), worst = fit.fit_temperature(main["sweep"], main[term], T0)
            params.update({f"{prefix}_0": value, f"{prefix}_T": slope, f"{prefix}_T2": bow})
        residuals[term] = worst

        temps, supplies, deltas = [], [], []
        for vdd, table in supply:
            for temp, value in zip(table["sweep"], table[term]):
                temps.append(temp)
                supplies.append(vdd)
                deltas.append(value - main[term][MAIN_TEMPS.index(temp)])
        coefficients, worst = fit.fit_supply(temps, supplies, deltas, T0, vdd0)
        names = ["S", "ST", "ST2", "SS", "SST", "SST2"]
        params.update({f"{prefix}_{name}": value for name, value in zip(names, coefficients)})
        residuals[term + "_supply"] = worst
    return params, residuals


def write_params(path, params, corner, vdd0):
    lines = [f"// Generated by model/characterise.py from block runs at the {corner} corner, {vdd0:g} V.",
             "// The committed copy in model/typical is regenerated by make model-params."]
    lines += [f"parameter real {name} = {value:.10e};" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


# MODEL RUN

def run_model(folder, vdd_low, vdd_high=None, vdd_step=0.01):
    """Sweep the model in Icarus with the parameters in folder; rows of (vdd, T, vptat, vref, core, vp, vbg, veb)."""
    folder = Path(folder)
    binary = folder / "hueptat_sweep.vvp"
    compile_command = ["iverilog", "-g2012", "-I", str(folder), "-o", str(binary),
                       str(ROOT / "model/hueptat_model.sv"), str(ROOT / "model/hueptat_sweep.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0 or result.stderr.strip():
        raise CharacteriseError(f"iverilog: {result.stderr.strip() or result.returncode}")

    high = vdd_low if vdd_high is None else vdd_high
    result = subprocess.run(["vvp", "-n", str(binary), f"+vdd_low={vdd_low}",
                             f"+vdd_high={high}", f"+vdd_step={vdd_step}"],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise CharacteriseError(f"vvp exited with {result.returncode}: {result.stderr.strip()}")
    return fit.read_points(result.stdout)


# MAIN

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise CharacteriseError("not set: " + " ".join(missing))
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise CharacteriseError(f"{name} names no file: {os.environ[name]}")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"],
            os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"],
            float(os.environ["SIGNOFF_VDD"]))


def main():
    folder, header, netlist, corner, vdd0 = environment()
    folder.mkdir(parents=True, exist_ok=True)

    simulate(folder, header, netlist, vdd0)
    main_table, supply = read_blocks(folder, vdd0)
    whole = read_whole(folder)

    params, residuals = fit_blocks(main_table, supply, vdd0)
    wake = read_wake(folder)
    params["WAKE_US"] = max(wake.values())
    write_params(folder / "hueptat_params.svh", params, corner, vdd0)
    points = run_model(folder, vdd0)
    if len(points) != len(WHOLE_TEMPS):
        raise CharacteriseError(f"the model printed {len(points)} points, expected {len(WHOLE_TEMPS)}")
    fit.check_sweep([point[1] for point in points], WHOLE_TEMPS, "model sweep")

    temps = WHOLE_TEMPS
    model = {name: [point[index] for point in points]
             for index, name in enumerate(["vdd", "temp", "vptat", "vref", "core", "vp", "vbg", "veb"])}
    room = temps.index(T0)

    # MODEL AGAINST THE TRANSISTORS
    vptat_error, vptat_at = fit.worst_error(temps, model["vptat"], whole["vptat"])
    vref_error, vref_at = fit.worst_error(temps, model["vref"], whole["vref"])
    print(f"vptat_error_mv = {1e3 * vptat_error:.4f}")
    print(f"vptat_error_temp_c = {vptat_at:.0f}")
    print(f"vref_error_mv = {1e3 * vref_error:.4f}")
    print(f"vref_error_temp_c = {vref_at:.0f}")

    # A figure that the model does not hold by construction: the two-point error of the
    # ratio, which the transistors' own curvature sets.
    model_trim, model_trim_at = fit.two_point_error(temps, model["vptat"], model["vref"])
    transistor_trim, transistor_trim_at = fit.two_point_error(temps, whole["vptat"], whole["vref"])
    print(f"trim_error_diff_c = {model_trim - transistor_trim:.4f}")
    print(f"model_trim_error_c = {model_trim:.4f}")
    print(f"model_trim_error_temp_c = {model_trim_at:.0f}")
    print(f"transistor_trim_error_c = {transistor_trim:.4f}")
    print(f"transistor_trim_error_temp_c = {transistor_trim_at:.0f}")

    # BLOCK TERMS AGAINST THE SAME NODES OF THE WHOLE CIRCUIT
    for name, scale, unit in (("core", 1e6, "uv"), ("vp", 1e3, "mv"), ("vbg", 1e3, "mv"), ("veb", 1e3, "mv")):
        error, _ = fit.worst_error(temps, model[name], whole[name])
        print(f"{name}_node_error_{unit} = {scale * error:.4f}")

    # MODEL FIGURES
    print(f"model_slope_uv_k = {1e6 * fit.end_slope(temps, model['vptat']):.2f}")
    print(f"model_vptat_v = {model['vptat'][room]:.6f}")
    print(f"model_vref_v = {model['vref'][room]:.6f}")
    print(f"transistor_slope_uv_k = {1e6 * fit.end_slope(temps, whole['vptat']):.2f}")
    print(f"transistor_vref_v = {whole['vref'][room]:.6f}")

    # FITTED PARAMETERS
    print(f"core_27_mv = {1e3 * params['CORE_0']:.4f}")
    print(f"core_slope_uv_k = {1e6 * params['CORE_T']:.4f}")
    print(f"core_bow_nv_k2 = {1e9 * params['CORE_T2']:.4f}")
    print(f"ptat_gain = {params['PTAT_GAIN_0']:.6f}")
    print(f"ref_gain = {params['REF_GAIN_0']:.6f}")
    print(f"veb_27_v = {params['VEB_0']:.6f}")
    print(f"veb_slope_mv_k = {1e3 * params['VEB_SLOPE']:.4f}")
    print(f"veb_eta = {params['VEB_ETA']:.4f}")
    print(f"ptat_offset_mv = {1e3 * params['PTAT_OFFSET_0']:.4f}")
    print(f"ref_offset_mv = {1e3 * params['REF_OFFSET_0']:.4f}")
    ptat_supply = (params["PTAT_GAIN_0"] * params["CORE_S"] + params["CORE_0"] * params["PTAT_GAIN_S"]
                   + params["PTAT_OFFSET_S"])
    ref_supply = (params["REF_GAIN_0"] * params["CORE_S"] + params["CORE_0"] * params["REF_GAIN_S"]
                  + params["VEB_S"] + params["REF_OFFSET_S"])
    print(f"model_vptat_supply_mv_v = {1e3 * ptat_supply:.4f}")
    print(f"model_vref_supply_mv_v = {1e3 * ref_supply:.4f}")

    # WAKE-UP
    for name in WAKE_NODES:
        print(f"wake_{name}_us = {wake[name]:.3f}")
    print(f"model_wake_up_us = {params['WAKE_US']:.3f}")

    # FIT RESIDUALS
    for term, worst in residuals.items():
        scale, unit = (1e6, "ppm") if "gain" in term else (1e6, "uv")
        print(f"fit_{term}_{unit} = {scale * worst:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharacteriseError, fit.FitError, OSError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
