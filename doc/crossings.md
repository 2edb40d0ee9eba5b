# Crossings

The locked corners pair slow process with low supply and fast process with high supply. The
crossings below fill in the other combinations that the specification's ranges allow, and the two
passive extremes at typical process. They are not part of CI. You run them with

```
make crossings CROSSING_JOBS=1
```

which runs the shortest bench of each block once at every crossing from the unlocked
configuration crossings/crossings.toml (the project configuration plus eight corners), and the
settle bench of the drawn first integrator alone at 0.7 and 1.3 times its bias current from
crossings/integrator1_bias.toml. Logs and tables go to build/crossings.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ff_low_hot | ff | 1.08 V | 85 C | typical |
| ss_low_cold_bcs | ss | 1.08 V | -20 C | bcs |
| ff_high_hot_wcs | ff | 1.32 V | 85 C | wcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |
| ss_high_cold | ss | 1.32 V | -20 C | typical |
| ss_high_cold_wcs | ss | 1.32 V | -20 C | wcs |
| tt_high_cold | tt | 1.32 V | -20 C | typical |

## Results

Figures from `make crossings CROSSING_JOBS=1` on 2026-12-23 at commit b57013a, read from the
values.csv of each bench, except the quantizer, ota1 and ota2 rows, which are from `signoff sim
crossings/crossings.toml` of those benches on the working copy of the commit that mends the latch
(section below), 2026-12-26, read from values.csv and the ota1 post-processing logs. The first
integrator is its extracted netlist in ota1 and settle, and every other leaf is its schematic. Every
row is met at every crossing.

| Row | Limit | ff_low_hot | ss_low_cold_bcs | ff_high_hot_wcs | tt_wcs | tt_bcs |
|---|---|---|---|---|---|---|
| clock_gap (ns) | at least 5 | 15.5 | 14.3 | 12.9 | 12.9 | 12.9 |
| clock_early (ns) | at least 2 | 5.04 | 4.62 | 4.18 | 4.17 | 4.17 |
| clock_pc_after_p1 (ns) | at least 1 | 3.45 | 3.26 | 2.82 | 2.89 | 2.89 |
| clock_pc_after_p2 (ns) | at least 0 | 0.205 | 0.390 | 0.136 | 0.217 | 0.217 |
| clock_current (uA) | at most 1 | 0.699 | 0.559 | 0.877 | 0.640 | 0.640 |
| quantizer_decisions (cases) | at most 0 | 0 | 0 | 0 | 0 | 0 |
| quantizer_timing (ns) | at least 0 | 9.03 | 6.47 | 6.71 | 6.22 | 6.28 |
| quantizer_pc_margin (ns) | at least 0 | 9.22 | 6.84 | 6.83 | 6.43 | 6.49 |
| quantizer_current (uA) | at most 0.5 | 0.094 | 0.055 | 0.116 | 0.068 | 0.067 |
| startup (%) | at most 5 | 0 | 0 | 0 | 0 | 0 |
| ota1_gain (dB) | at least 35 | 47.9 | 39.9 | 48.0 | 48.5 | 46.6 |
| ota1_pm (deg) | at least 60 | 89.3 | 90.3 | 89.1 | 89.4 | 89.2 |
| ota1_cm_pm (deg) | at least 45 | 88.6 | 87.5 | 88.2 | 88.5 | 88.0 |
| ota2_pm (deg) | at least 60 | 89.4 | 89.8 | 88.8 | 89.0 | 88.6 |
| ota2_cm_pm (deg) | at least 45 | 82.6 | 85.5 | 82.3 | 83.6 | 82.7 |
| settle (us) | at most 1.6 | 0.882 | 0.959 | 0.956 | 1.103 | 0.797 |
| hold_slope (%) | at most 1 | 0.375 | 0.317 | 0.356 | 0.331 | 0.347 |
| cds_residual | at most 0.2 | 0.185 | 0.180 | 0.136 | 0.130 | 0.142 |

The clock generator holds no passives, so its figures at tt_wcs and tt_bcs are the same, and at
ff_high_hot_wcs they are those of fast_hot. The closest margins are the first OTA's gain at
ss_low_cold_bcs (4.9 dB above its limit) and the CDS residual at ff_low_hot (0.185 against 0.2).

## High supply and cold

At 1.32 V and -20 C the delay line is at its fastest, so pc is high for the shortest time, 8.1 to 8.8 ns. The
three crossings there were added later than the five above, and `make crossings` also runs the dc bench (both
inputs) and the model bench at them. Figures from `signoff sim crossings/crossings.toml` of the benches below on the
working copy of the commit that mends the latch, 2026-12-26, read from values.csv, the ota1 post-processing logs and
the dc runs' logs; the settle, hold_slope and cds_residual rows are from the same command's settle bench on commit
d94882f the same day, whose first integrator and bias that commit leaves as they are. The first integrator is its
extracted netlist in ota1, settle, model and dc.

| Row | Limit | ss_high_cold | ss_high_cold_wcs | tt_high_cold |
|---|---|---|---|---|
| clock_gap (ns) | at least 5 | 10.86 | 10.86 | 10.05 |
| clock_early (ns) | at least 2 | 3.51 | 3.51 | 3.24 |
| clock_pc_after_p1 (ns) | at least 1 | 2.38 | 2.38 | 2.21 |
| clock_pc_after_p2 (ns) | at least 0 | 0.218 | 0.218 | 0.173 |
| clock_current (uA) | at most 1 | 0.693 | 0.693 | 0.706 |
| quantizer_decisions (cases) | at most 0 | 0 | 0 | 0 |
| quantizer_timing (ns) | at least 0 | 2.77 | 2.76 | 3.69 |
| quantizer_pc_margin (ns) | at least 0 | 2.97 | 2.96 | 3.86 |
| quantizer_current (uA) | at most 0.5 | 0.067 | 0.068 | 0.072 |
| startup (%) | at most 5 | 0 | 0 | 0.00001 |
| ota1_gain (dB) | at least 35 | 40.4 | 42.0 | 47.7 |
| ota1_pm, ota1_cm_pm (deg) | at least 60, 45 | 89.3, 88.4 | 89.4, 88.6 | 89.1, 88.3 |
| ota2_pm (deg) | at least 60 | 88.1 | 88.3 | 88.0 |
| ota2_cm_pm (deg) | at least 45 | 83.6 | 84.0 | 82.9 |
| settle (us) | at most 1.6 | 1.040 | 1.221 | 0.982 |
| hold_slope (%) | at most 1 | 0.298 | 0.288 | 0.284 |
| cds_residual | at most 0.2 | 0.163 | 0.163 | 0.163 |
| dc, bitstream mean error at +0.25 and -0.25 FS (FS) | at most 0.03 | 0.00031, 0.00004 | 0.00039, 0.00010 | 0.00007, 0.00013 |
| decisions at +0.25 and -0.25 FS (cycles) | at most 0 | 0, 0 | 0, 0 | 1, 0 |
| agreement at +0.25 and -0.25 FS (%) | at most 10 | 5.66, 0.86 | 0.30, 3.30 | 1.32, 0.11 |
| sndr (dB) | at least 74 | 79.4 | 79.6 | 79.5 |

The StrongARM decides within pc there: the latest decision of the quantizer bench, 1 mV cases included, comes
2.96 ns before pc falls at ss_high_cold_wcs, and in the dc runs the sums' common mode stays at 0.52 V or more from
cycle 8 on. The one wrong decision, at tt_high_cold +0.25 FS, is start cycle 1, whose common mode was still 0.39 V
as pc rose: the case of start-up-decision in signoff/pending (doc/notes, common mode of the latch's input). The
first integrator's RMS output over the dc runs' window is 84 to 91 mV at ss_high_cold(_wcs), as at the locked
corners. The model takes the quantizer from its ties deck, with no decision time, and the dc runs show no dead band
in its place, so its SNDR here is the loop's as far as the model goes.

With ngspice's default Newton iterations and stepping the ota1 bench, and with it the model bench's noise deck,
found no operating point of a held phase at ss_high_cold_wcs, nor at ss_high_cold while the bench held the adder's
earlier input switches; the OTA benches now allow more of both (doc/notes, the OTA benches' operating point), which
changes no tolerance, and the figures of the locked corners and of ss_high_cold stayed as they were.
Every row of the table has a figure at the three crossings, and each is met but the decisions of start cycle 1 at
tt_high_cold +0.25 FS.

## First integrator alone at 0.7 and 1.3 times its bias

The settle bench of integrator1 alone (benches/settle_integrator1.sp, extracted netlist) takes ib
and vbcm from bench currents that the parameter ibias scales. Figures from the same `make
crossings` run (build/crossings/settle_bias):

| Corner | ibias | settling_us | Row (at most 1.6 us) | Budget (at most 1.3 us at 0.7 times) |
|---|---|---|---|---|
| slow_cold_ib07 | 0.7 | 1.380 | met | missed |
| slow_hot_ib07 | 0.7 | 1.482 | met | missed |
| tt_ib13 | 1.3 | 0.744 | met | |
| fast_hot_ib13 | 1.3 | 0.695 | met | |

At 0.7 times its current the first integrator still meets the settle row, but it misses the
1.3 us that the architecture budgets for that case at slow_cold and slow_hot. The case is listed
in signoff/pending (settle-bias-budget) until the OTA is given more current or a faster first
stage.

The same bench with the bench currents at 0.84 and 0.875 times, which stand for OTA1 at 1.2 and 1.25 times its
present current under the same 0.7 spread (`signoff sim` of a working copy of crossings/integrator1_bias.toml with
those ibias values, extracted netlist, commit 76365fb, 2026-12-25):

| Corner | ibias | settling_us | Budget (at most 1.3 us) |
|---|---|---|---|
| slow_cold | 0.84 | 1.203 | met |
| slow_hot | 0.84 | 1.300 | at the bound |
| slow_cold | 0.875 | 1.164 | met |
| slow_hot | 0.875 | 1.270 | met |

So OTA1 needs about 1.25 times its current (13 units of the bias block's ib1 mirror in place of 10 give 1.3 times, about 3.6 uW
more at tt, within the power row's 25 uW) to hold the budget; the change has not been made, since it moves every
long run.
