#!/usr/bin/env python3
# Generates hueptat_refbranch.sch/.sym and hueptat_ptatbranch.sch/.sym from the sizes below.
from pathlib import Path

HERE = Path(__file__).resolve().parent
HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"

# SIZES
UNIT = (2, 4)                # W, L of the mirror unit, equal to MP1 in the core
SEGMENT = (0.69, 20)         # res_high_po unit segment, shared with R1 in the core
CASCODE = (28, 4)            # same VSG as the W=4 L=1 cascode pcasc is set for, with far higher gain
R2_SEGMENTS = 54
R3_SEGMENTS = 54
WIRE_LOAD = "5f"
FILTER = (64, 64)            # cap_mim_m3_1, about 8 pF against the 0.54 MOhm of the branch
OFF_SWITCH = (0.42, 0.5)     # regular VT, a few pA at ff, 85 C against the 1 uA branch


def pfet(name, x, y, width, length, drain, gate, source, bulk, reason):
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    nr = 0.29 / width
    lines = [
        f"C {{sky130_fd_pr/pfet_01v8_lvt.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf=1 mult=1 "
        f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} nrd={nr:.4g} nrs={nr:.4g} "
        f"sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}}",
        label(x + 20, y + 30, drain, right=True),
        label(x - 20, y, gate),
        label(x + 20, y - 30, source, right=True),
        label(x + 20, y, bulk, right=True),
        f"T {{{reason}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}",
    ]
    return lines


def switch(name, x, y, drain, reason):
    width, length = OFF_SWITCH
    area = 0.29 * width
    perimeter = 2 * (width + 0.29)
    nr = 0.29 / width
    return [
        f"C {{sky130_fd_pr/nfet_01v8.sym}} {x} {y} 0 0 {{name={name} L={length} W={width} nf=1 mult=1 "
        f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g} nrd={nr:.4g} nrs={nr:.4g} "
        f"sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}}",
        label(x + 20, y - 30, drain, right=True),
        label(x - 20, y, "sleep"),
        label(x + 20, y + 30, "vss", right=True),
        label(x + 20, y, "vss", right=True),
        f"T {{{reason}}} {x + 90} {y - 10} 0 0 0.2 0.2 {{}}",
    ]


def label(x, y, net, right=False):
    label.count += 1
    flip = 1 if right else 0
    return f"C {{devices/lab_pin.sym}} {x} {y} 0 {flip} {{name=l{label.count} sig_type=std_logic lab={net}}}"


label.count = 0


def resistor_string(prefix, top, bottom, count, x0, y0, columns=9):
    lines = []
    nets = [top] + [f"{prefix.lower()}_{i}" for i in range(1, count)] + [bottom]
    for i in range(count):
        x = x0 + (i % columns) * 140
        y = y0 + (i // columns) * 140
        lines.append(
            f"C {{sky130_fd_pr/res_high_po.sym}} {x} {y} 0 0 {{name={prefix}_{i + 1} W={SEGMENT[0]} L={SEGMENT[1]} "
            f"model=res_high_po spiceprefix=X mult=1}}")
        lines.append(label(x, y - 30, nets[i], right=True))
        lines.append(label(x, y + 30, nets[i + 1], right=True))
        lines.append(label(x - 20, y, "vss"))
    return lines


def ports(names, kinds, x=-600, y=-200):
    lines = []
    for i, (name, kind) in enumerate(zip(names, kinds)):
        rotation = "0 1" if kind == "ipin" else "0 0"
        lines.append(f"C {{devices/{kind}.sym}} {x} {y + 40 * i} {rotation} {{name=p{i + 1} lab={name}}}")
    return lines


def wire_load(net, x, y):
    return [
        f"C {{devices/capa.sym}} {x} {y} 0 0 {{name=Cwire_{net} m=1 value={WIRE_LOAD} footprint=1206 device=\"wire estimate\"}}",
        label(x, y - 30, net, right=True),
        label(x, y + 30, "vss", right=True),
        f"T {{wire estimate, dropped once drawn}} {x + 40} {y - 10} 0 0 0.2 0.2 {{}}",
    ]


def noise_filter(net, x, y):
    return [
        f"C {{sky130_fd_pr/cap_mim_m3_1.sym}} {x} {y} 0 0 {{name=CF model=cap_mim_m3_1 W={FILTER[0]} L={FILTER[1]} MF=1 spiceprefix=X}}",
        label(x, y - 30, net, right=True),
        label(x, y + 30, "vss", right=True),
        f"T {{Band-limits the branch and core noise to about 35 kHz before the buffer, "
        f"which would pass it to 1.4 MHz.}} {x + 40} {y - 10} 0 0 0.2 0.2 {{}}",
    ]


def mirror(out, tag, cascode, cascode_reason):
    lines = []
    for i, letter in enumerate("abc"):
        x = 200 * i
        mid = f"mid_{letter}"
        lines += pfet(f"MP{tag}{letter.upper()}", x, -200, *UNIT, mid, "pgate", "vdd", "vdd",
                      "unit, equal to MP1" if i == 0 else "unit")
        lines += pfet(f"MC{tag}{letter.upper()}", x, -60, *cascode, out, "pcasc", mid, "vdd",
                      cascode_reason if i == 0 else "cascode")
    return lines


def schematic(cell, names, kinds, body):
    label.count = 0
    text = HEADER + "\n".join(ports(names, kinds) + body) + "\n"
    (HERE / f"{cell}.sch").write_text(text)


def symbol(cell, output):
    pins = [
        ("vdd", "inout", (0, -80), "L 4 0 -80 0 -60 {}", (-8, -55)),
        ("vss", "inout", (0, 80), "L 4 0 60 0 80 {}", (-8, 42)),
        ("pgate", "in", (-100, -20), "L 4 -100 -20 -80 -20 {}", (-75, -28)),
        ("pcasc", "in", (-100, 20), "L 4 -100 20 -80 20 {}", (-75, 12)),
        (output, "out", (100, 0), "L 4 80 0 100 0 {}", (45, -8)),
        ("sleep", "in", (-100, 40), "L 4 -100 40 -80 40 {}", (-75, 32)),
    ]
    lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             "L 4 -80 -60 80 -60 {}", "L 4 80 -60 80 60 {}", "L 4 80 60 -80 60 {}", "L 4 -80 60 -80 -60 {}"]
    for name, direction, (x, y), line, _ in pins:
        lines.append(line)
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
    for name, _, _, _, (x, y) in pins:
        lines.append(f"T {{{name}}} {x} {y} 0 0 0.2 0.2 {{}}")
    lines.append("T {@symname} -60 64 0 0 0.2 0.2 {}")
    lines.append("T {@name} 84 -80 0 0 0.2 0.2 {}")
    (HERE / f"{cell}.sym").write_text("\n".join(lines) + "\n")


# REFERENCE BRANCH
ref = mirror("vbg", "2", CASCODE, "long cascode, holds I2 within 0.2% at 0.2 V headroom")
ref += resistor_string("R2", "vbg", "emitter", R2_SEGMENTS, 0, 200)
ref.append(f"T {{R2, {R2_SEGMENTS} segments, zero TC of vbg}} 0 120 0 0 0.25 0.25 {{}}")
ref += [
    "C {sky130_fd_pr/pnp_05v5.sym} 700 -200 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}",
    label(720, -170, "vss", right=True),
    label(680, -200, "vss"),
    label(720, -230, "emitter", right=True),
    "T {large pnp, VEB 0.68 V at 1 uA and smaller mismatch} 790 -210 0 0 0.2 0.2 {}",
]
ref += wire_load("vbg", 700, -60)
ref += noise_filter("vbg", 1000, -60)
ref += switch("MSR", 1300, -60, "vbg", "holds vbg at vss while off, where Q1 and the filter would keep it for ms")
schematic("hueptat_refbranch", ["vdd", "vss", "pgate", "pcasc", "vbg", "sleep"],
          ["iopin", "iopin", "ipin", "ipin", "opin", "ipin"], ref)
symbol("hueptat_refbranch", "vbg")

# PTAT BRANCH
ptat = mirror("vp", "3", CASCODE, "same cascode as the reference branch")
ptat += resistor_string("R3", "vp", "vss", R3_SEGMENTS, 0, 200)
ptat.append(f"T {{R3, {R3_SEGMENTS} segments, 0.54 V at 27 C}} 0 120 0 0 0.25 0.25 {{}}")
ptat += wire_load("vp", 700, -60)
ptat += noise_filter("vp", 1000, -60)
ptat += switch("MSV", 1300, -60, "vp", "holds vp at vss while off")
schematic("hueptat_ptatbranch", ["vdd", "vss", "pgate", "pcasc", "vp", "sleep"],
          ["iopin", "iopin", "ipin", "ipin", "opin", "ipin"], ptat)
symbol("hueptat_ptatbranch", "vp")
