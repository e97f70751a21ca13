# Running the crossings through signoff

The crossings live in `bench/crossings.toml`, which includes `signoff/hueptat.toml` and adds four corners. CI runs every configuration in `signoff/`, so this one is kept in `bench/`, and `signoff validate` and `signoff sim` accept it there.

Three things about `signoff sim` caught the first runs.

- A row with `samples` runs its mismatch samples at any corner named by `--corner`, which overrides the row's own `corners`. The first tempco run at ss_low_hot took 60 mismatch runs and about 4.8 minutes on every free core. `--samples 0` leaves those rows out, and `-j 2` holds the command to two cores.
- `--corner` applies every row of a bench at that corner, so ptat_slope, which the specification states at typical only, is judged at the crossings too. The generated note says so.
- The command exits 1 when a row is missed, with its tables written as usual. The generator takes exit 1 with a miss in the table as a normal result, and stops on any other exit code, on a missing or unreadable table, or when the exit code and the table disagree.

With both settings one crossing takes about 75 s on two cores, and all four about 6 minutes (schematic).

The power-down adds the crossing ff, high passives, 85 C, 1.62 V and the off and wake benches. Its first run stopped at the first crossing: wake_up_goal, a stretch row, missed there while `signoff sim` exited 0, because a missed stretch row gates nothing, and the generator took that for a disagreement between exit code and table. It now compares the exit code with the misses of gating rows only and lists stretch misses with signoff's own status, which says stretch. All five crossings take about ten minutes on two cores.
