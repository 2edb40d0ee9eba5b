# Bias block with merged units and a start-up that rearms

The bias block now has 18 PSP instances in place of 53 and two rppd instances in place of 31. Each group of parallel unit copies is one device of the summed width with ng equal to the unit count, since the kit scales MOS mismatch with the area of the whole device. Devices that must match stay apart, so M1, M2, the core diode, its mirror and each output mirror are separate instances. R and Rc are each one serpentine of rppd. The rppd model adds a contact head at each end and a length for each bend, so joining N units removes N - 1 pairs of heads and adds N - 1 bends. The legs are shortened to make up for it, and the joined resistors differ from the series units by -0.003% (R) and -0.006% (Rc) at tt, and by 0.07% or less at the other corners, in a separate operating-point run of both forms.

The start-up now senses the core current all the time. A two-unit copy of the core branch pulls the node k up, and a long PMOS with its gate on vss pulls it down with about 30 nA at tt. When the core current is near zero, k falls to 0.35 V or lower and the injectors xps and xpsc turn on, after a supply dip as at power-up. While the core runs, k sits within about 8 mV of vdd and the injectors are off. The new sink is the only static cost of the start-up, and it raises the bias supply current at tt from 2.078 uA to 2.106 uA, against a budget of 2.5 uA.

## Figures before and after

The figures before come from the tree at commit 9fcbe5d, with the new startup_dip deck added for run C, and those after from the tree with this change. The startup_dip bench is read from a local copy of signoff/suwara.toml that adds the startup_dip bench and row, named dev_bias.toml below. All runs are on the schematic.

| Run | Command |
|---|---|
| A | `signoff sim signoff/suwara.toml startup --corner tt` (before, with the 8 mismatch samples) |
| B | `signoff sim signoff/suwara.toml startup --corner slow_cold,slow_hot,fast_hot --samples 0 -j 3` (before) |
| C | `signoff sim signoff/dev_bias.toml startup_dip --corner tt,slow_cold,slow_hot,fast_hot --samples 0 -j 3` (before) |
| D | `signoff sim signoff/dev_bias.toml startup startup_dip --corner tt,slow_cold,slow_hot,fast_hot -j 3` (after, with the 8 mismatch samples at each corner) |
| E | `signoff sim signoff/suwara.toml ota1 ota2 settle --corner tt --samples 0 -j 3` (before and after) |
| F | `/usr/bin/time -f %U ngspice -b run.sp` in the run folder of the startup deck at tt, twice before and twice after |

| Figure | Before | After | Runs |
|---|---|---|---|
| PSP instances in bias | 53 | 18 | count in the bias subcircuit |
| rppd instances in bias | 31 | 2 | count in the bias subcircuit |
| startup.error_pct, tt | 0 | 0 | A, D |
| startup.error_pct, slow_cold | 0 | 0 | B, D |
| startup.error_pct, slow_hot | 0 | 0 | B, D |
| startup.error_pct, fast_hot | 0 | 0 | B, D |
| startup.error_pct, 8 samples at tt, worst | 0 | 0.00003 | A, D |
| startup.ib1_ua, tt | 0.9640 | 0.9640 | A, D |
| startup.idd_ua (bias supply), tt | 2.078 | 2.106 | A, D |
| startup_dip.error_pct, tt | 0.00002 | 0.00001 | C, D |
| startup_dip.error_pct, slow_cold | 0 | 0 | C, D |
| startup_dip.error_pct, slow_hot | 0 | 0 | C, D |
| startup_dip.error_pct, fast_hot | 0 | 0 | C, D |
| ota1.dc_gain_db, tt | 49.945 | 49.940 | E |
| ota1.phase_margin_deg, tt | 89.999 | 89.999 | E |
| ota1.cm_phase_margin_deg, tt | 89.643 | 89.650 | E |
| ota2.phase_margin_deg, tt | 87.492 | 87.492 | E |
| ota2.cm_phase_margin_deg, tt | 84.341 | 84.333 | E |
| settle.settling_us, tt | 0.8723 | 0.8657 | E |
| settle.hold_slope_error_pct, tt | 0.3201 | 0.3200 | E |
| settle.cds_residual_ratio, tt | 0.1197 | 0.1204 | E |
| CPU of the startup deck at tt (s) | 7.2 to 7.4 | 4.5 to 5.2 | F |

Run D also gave the startup row with mismatch at the other three corners, whose worst error was 0.0001%.

## The old start-up in the dip

The startup_dip bench did not fail with the one-shot start-up at any corner. When vdd fell to 0.3 V, xpk conducted from k back to vdd, since its gate pg fell with the supply, so k followed vdd down to 0.32 V at slow_cold. The 150 fF capacitor on k then held it low when vdd returned in 10 ns, and the injector restarted the core. Dips to 0.6, 0.7, 0.8 and 0.9 V, each for 5 us and for 50 us, at slow_cold all recovered as well, in hand runs of the same deck with the dip level and length changed. The new start-up does not rely on this path. Its k is pulled low by the sink whenever the core current is near zero, whatever the history of the node.

## Start-up fault

The planted fault puts the source of xps on vss. On a patched copy of the tree, `signoff sim signoff/suwara.toml startup --corner tt,slow_cold,slow_hot,fast_hot --samples 0 -j 3` gave an error of 100% at tt and slow_cold, where the core never started, and 99.6% at slow_hot, where it started late. fast_hot passed with 0%, because the core starts during the ramp there. The startup row therefore catches the fault.
