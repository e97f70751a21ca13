# Mirror copies must share the unit's length

The ten pgate units moved from W = 2, L = 4 to W = 6, L = 12 for matching. At the same W/L and the same 0.34 uA, the longer unit needs more VSG (schematic, tt, 27 C, a diode-connected lvt device):

| Unit | VSG at 0.34 uA | Vdsat | cgg |
|---|---|---|---|
| W = 2, L = 4 | 608 mV | 163 mV | 34 fF |
| W = 6, L = 12 | 636 mV | 158 mV | 297 fF |

## What failed

With only the ten units resized, pgate sat 28 mV lower, and the buffers' pgate devices, still at L = 4, carried about 30% more current. The idle bench read 20.26 uA against the specification's 20 uA (schematic, typical, `signoff sim signoff/hueptat.toml idle --schematic`).

## Fix

Every copy in the buffers is made of units of the new size: the VPTAT buffer's tail MT (six units, W = 36, L = 12) and pull-up M7 (twelve units, W = 72, L = 12), and the VREF buffer's bias unit MB (W = 6, L = 12). The idle bench then reads 16.45 uA on the same run.

The start-up's sense and ok copies (MPS, MPO) are drawn and stay at W = 2, L = 4. They carry about 30% more than a unit now, which only raises the sense ratio and lowers the core current at which `ok` rises.

## pgate capacitance

The 29 units' worth of gate on pgate now add about 7.6 pF against the old units, as much as both pgate MIMs in the core (2 x 44 x 44 um, 7.7 pF). The core loop's phase margin from `stab` (schematic, MIMs unchanged) is 76.2, 74.8 and 76.8 deg at typical, slow_cold and fast_hot. With one MIM taken out of the netlist it reads 72.5, 69.7 and 73.9 deg, and with both out 65.4, 58.1 and 69.0 deg, which misses the 60 deg row at slow_cold. One of the two MIMs can therefore go once the core's layout is redrawn without the mirror row.

The core is now drawn without its mirror row and with CPG1 alone. On the extracted core, mirror, start-up and branches, `stab` reads 70.4, 67.3 and 72.1 deg at typical, slow_cold and fast_hot (`signoff sim signoff/hueptat.toml stab --corner C --samples 0`), within 2.5 deg of the schematic estimate with one MIM.
