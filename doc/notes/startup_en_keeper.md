# en keeper

An open en must read as off. The first pull-down was four chain segments of W = 0.6, L = 20 um with their gates at vdd (`startup_en_pulldown.md`), which sank 1.0 uA at typical and 2.0 uA at ff, -40 C, 1.98 V from a driver holding en high (design review P5). That current came from the MCU's logic rail, where no row counted it.

The stack is replaced by two devices in the start-up:

| Device | Size | Role |
|---|---|---|
| MEK | nfet_01v8, W = 0.42, L = 2, gate on sleep | keeper: while sleep is high it holds an open en at vss, and once en is driven high sleep falls and it is off |
| MEL | nfet_01v8, W = 1, L = 0.5, gate at vss | leakage only, so an open en drifts toward vss on the supply ramp while the keeper has no gate drive yet |

MEK carries 28 uA at typical when it is on against a driven en (the planted fault below), a small share of a logic driver, and the drive only meets it for the few ns until sleep falls. With en low the keeper is on but has no voltage across it. MEL draws pA from a driver. On a 10 us supply ramp with en open, en peaks at 0.17 V (typical), 0.20 V (slow_cold) and 0.13 V (fast_hot) and ends at vss with sleep at vdd, so MR1P pulls sleep up with the supply and the keeper then latches en at vss (hand decks on the en_pin deck that signoff wrote, the en driver removed and the supply ramped).

Both sit in the chain column of the drawn start-up where the stack was, and the cell shrank from 2427 to 2276 um2 (`signoff run signoff/hueptat_core.toml`, DRC and LVS clean).

## Figures

The en_pin bench drives en through `bench/enable_drive.spice` from the corner's supply, and a second copy from a 1.62 V logic rail with vdd at the corner's supply. Each current is the average into the pin over 15 us, with en high and the IP running and 35 to 50 us after en falls.

| Figure (`signoff sim signoff/hueptat.toml BENCH --corner C`) | typical | slow_cold | fast_hot |
|---|---|---|---|
| en driven high, corner's supply | 0.0038 nA | 0.0032 nA | 0.0143 nA |
| en driven low, corner's supply | 0.0003 nA | 0.00005 nA | 0.0046 nA |
| en driven high from 1.62 V | 0.0035 nA | 0.0032 nA | 0.0129 nA |
| en driven low from 1.62 V | 0.0002 nA | 0.00005 nA | 0.0030 nA |
| en_pin_na, worst of the four | 0.0038 nA | 0.0032 nA | 0.0143 nA |
| Supply current, en driven low (off) | 0.72 nA | 0.41 nA | 43.5 nA |
| Supply current, en open (off) | 0.27 nA | 0.079 nA | 43.5 nA |

The planted fault `startup_keeper_awake` gates MEK from awake. Its layout still passes DRC and LVS, and en_pin then reads 27593 nA at typical against the 20 nA of en_pin_current (the patch applied to a copy, `signoff sim signoff/hueptat.toml en_pin --corner typical`).
