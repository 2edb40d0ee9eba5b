# Decimator testbenches and flow run

The sinc3 decimator (rtl/sinc3_decimator.sv) is checked by two Icarus testbenches and taken through the stock OpenROAD flow for ihp-sg13g2. You run the testbenches with `tests/decimator/run.sh` and the flow with `flow/decimator_flow.sh`. Both work from the project's root and write under build/.

## Normal results

The testbenches compare every word with the model's sinc3 of the same bits (model/sinc3.py, which tests/decimator/reference.py calls). The decimator bench of signoff/suwara.toml (`python3 -m model.decimator`) runs the same self-check on the ideal model's bitstreams for a -6 dBFS tone and for DC inputs of +0.25 FS and -0.25 FS, and on windows of all ones and all zeros. Word m ends at input bit 128 m + 124, because the three integrator registers delay the stream by three bits. A window of all ones reads +2^21 from the fourth word on.

| Case | Words | Failures |
|---|---|---|
| all ones | 8 | 0 |
| all zeros | 8 | 0 |
| pseudo-random, seed 1 | 64 | 0 |
| first-order modulated 0.8 FS tone | 64 | 0 |

The reset test samples dout and valid on each of 768 cycles after rst is released (six output words) and finds no unknown bit. It drives din unknown while rst is asserted.

The flow run takes about 4.5 minutes on 2 cores. Slack comes from a session of its own on the routed layout (flow/decimator_report.tcl) with the extracted parasitics and the 5% derate of the SDC.

| Figure | Slow | Fast |
|---|---|---|
| Setup slack (ns) | 3701.64 | 3704.32 |
| Hold slack (ns) | 0.359 | 0.126 |

Detailed routing ends with no violation and no antenna violation. The die is 244.6 um square at 59% utilization. Power is 7.38 uW at the typical corner, with an activity of 0.5 on din, none on rst and 0.1 elsewhere.

## Icarus 13 and $isunknown

The first reset test counted all 768 samples as unknown, although dout and valid printed as known bits. In Icarus 13, `$isunknown({dout, valid})` on the decimator's output nets returned 1 while `$isunknown(dout)` and `$isunknown(valid)` each returned 0. A small test with variables in place of nets did not show it. The test now takes an XOR reduction of the outputs and compares it with 1'bx, which any x or z bit produces. To show that the test still catches a missing reset, remove the reset of delay3 in a copy of the RTL: 128 samples then read unknown, which is the first output word.

## OpenROAD 26Q2 corner commands

The first corner report stopped because this OpenROAD has scenes in place of corners. `sta::find_corner` does not exist, `report_worst_slack` takes no -corner, and `sta::design_power` needs a scene. The report now uses `sta::worst_slack -max -corner NAME`, which returns ns, and `sta::find_scene typical`.

## ABC clock period

The platform reads the clock period for ABC from the SDC with a pattern that expects `set clk_period` or a number after -period. On this SDC the pattern gives 0, so flow/config.mk sets ABC_CLOCK_PERIOD_IN_PS to 3906250.
