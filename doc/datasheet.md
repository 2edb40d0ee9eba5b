# Suwara datasheet

Suwara is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator for the readout
channel of a microwatt sensor hub, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd) at 1.2 V. It samples at 256 kHz, and
its behavioural model gives 77 dB or more SNDR in a 1 kHz band at OSR 128 for a -6 dBFS tone at every corner. Its
first integrator is a holding correlated-double-sampling (CDS) integrator, whose OTA draws about 9 uA. The analog part
draws 17.7 uW at 1.2 V and 27 C. A sinc3 decimator by 128 in SystemVerilog turns
the bitstream into 23-bit words at 2 kHz.

You supply the clock, the reference and the common mode. Full scale is ±0.5 V differential, set by vrefp - vrefn.

## Pins

### Modulator (`modulator`, circuits/modulator.inc)

| Pin | Direction | Function |
|---|---|---|
| vinp, vinn | input | differential input about vcm, sampled on 1 pF a side |
| vrefp, vrefn | input | reference, 0.85 V and 0.35 V; full scale is vrefp - vrefn |
| vcm | input | common mode of the input and of both integrators' outputs, 0.6 V |
| clk | input | 256 kHz clock, 50% duty cycle, rail to rail |
| dout | output | bitstream, high for v = +1, valid from the comparator decision until the next one |
| vdd, vss | supply | 1.08 to 1.32 V |

The bias block makes the OTA currents, the CMFB level vbcm and the virtual-ground level vcmi inside the modulator.
Drive vinp and vinn, vrefp and vrefn and vcm from sources that settle a 1 pF load within about 20 ns, for example
1 kOhm at the input and 100 Ohm at the reference and vcm, which the benches use.

### Decimator (`sinc3_decimator`, rtl/sinc3_decimator.sv)

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the modulator's clock, 256 kHz |
| rst | input | 1 | synchronous reset, active high, clears every register |
| din | input | 1 | the modulator's dout, 1 for +1 and 0 for -1 |
| dout | output | 23 | two's complement word, +2^21 for all ones and -2^21 for all zeros |
| valid | output | 1 | high for one clock cycle with each new word, once every 128 cycles |

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| clock | | 256 | | kHz |
| reference vrefp - vrefn | | 0.5 | | V |
| input, differential | -0.5 | | 0.5 | V |
| common mode vcm | | 0.6 | | V |

The results below hold at four corners: tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, worst-case passives),
slow_hot (ss, 1.08 V, 85 C, worst-case passives) and fast_hot (ff, 1.32 V, 85 C, best-case passives).

## Operation

The loop is the feedforward form of MOD2 with delaying integrators, b1 = 1/4 and b2 = 1, so the adder weights
u : x1 : x2 are 1 : 8 : 4 and the noise transfer function is (1 - z^-1)^2. In p1 the first integrator holds its output
at x1(k) and stores its OTA's input error on Ccds while Cs1 samples the input. In p2, Cs1 moves to the reference that
the decision v(k) selects and dumps into Cf1, and the stored error cancels most of the new one at the summing node.
The comparator decides on the falling edge of p1, within the non-overlap gap of about 13 ns.

The decimator runs three integrators at 256 kHz and three combs at 2 kHz. Hold rst high for at least one clock
cycle after power-up. The first three words after reset are the filter filling, so discard them: a window of all
ones reads +2^21 from the fourth word on.

## Results

Each figure below is the worst over the inputs and samples of its corner. The tables are written by
tools/results_table.py from the values and run folders of the runs named below.

| Row | Limit | Netlist | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| function_tt | at most 0.03 | extracted | 0.0001777 FS | tt only | tt only | tt only |
| dc | at most 0.03 | extracted | 0.0001777 FS | no figure | 0.0002728 FS | 0.008573 FS |
| dc | at most 0.03 | schematic | 0.0001184 FS | no figure | 0.007924 FS | 0.007757 FS |
| dc_mismatch | at most 0.03 | extracted | 0.007731 FS | samples at tt | samples at tt | samples at tt |
| dc_mismatch | at most 0.03 | schematic | 0.007892 FS | 0.007515 FS | 8.666e-05 FS | samples at tt |
| power | at most 25 | extracted | 17.73 uW | tt only | tt only | tt only |
| ota1_gain | at least 35 | extracted | 48.03 dB | 42.76 dB | 44.5 dB | 47.6 dB |
| ota1_gain | at least 35 | schematic | 49.9 dB | 51.07 dB | 48 dB | 49.02 dB |
| ota1_pm | at least 60 | extracted | 89.89 deg | 90.61 deg | 90.57 deg | 89.57 deg |
| ota1_pm | at least 60 | schematic | 90.08 deg | 90.64 deg | 90.86 deg | 89.64 deg |
| ota1_cm_pm | at least 45 | extracted | 90.36 deg | 91.38 deg | 91.29 deg | 89.86 deg |
| ota1_cm_pm | at least 45 | schematic | 89.73 deg | 91.73 deg | 91.57 deg | 88.83 deg |
| ota2_pm | at least 60 | schematic, no drawn block | 87.49 deg | 88.23 deg | 88.8 deg | 87.13 deg |
| ota2_cm_pm | at least 45 | schematic, no drawn block | 84.33 deg | 86.98 deg | 86.05 deg | 83.21 deg |
| settle | at most 1.6 | extracted | 0.945 us | 1.351 us | 1.151 us | 0.7063 us |
| settle | at most 1.6 | schematic | 0.8306 us | 1.225 us | 1.021 us | 0.5967 us |
| startup | at most 5 | schematic, no drawn block | 0 % | 0 % | 0 % | 0 % |
| startup_mismatch | at most 5 | schematic, no drawn block | 1.058e-05 % | samples at tt | samples at tt | samples at tt |
| sndr | at least 74 | extracted | 78.28 dB | 79.27 dB | 77.54 dB | 77.07 dB |
| sndr | at least 74 | schematic | 78.69 dB | 79.25 dB | 78.93 dB | 77.9 dB |
| sndr_goal | at least 77 (stretch) | extracted | 78.28 dB | 79.27 dB | 77.54 dB | 77.07 dB |
| sndr_goal | at least 77 (stretch) | schematic | 78.69 dB | 79.25 dB | 78.93 dB | 77.9 dB |
| cds_benefit | at least 10 (stretch) | extracted | -1.455 dB | -1.053 dB | -2.95 dB | -2.474 dB |
| cds_benefit | at least 10 (stretch) | schematic | -1.832 dB | -1.584 dB | -0.6499 dB | -1.558 dB |
| agreement | at most 10 | extracted | 4.524 % | no figure | 8.786 % | 56.7 % |
| decimator | at most 0 | schematic, no drawn block | 0 words | tt only | tt only | tt only |
| decimator_reset | at most 0 | schematic, no drawn block | 0 samples | tt only | tt only | tt only |
| flow_setup | at least 0 | schematic, no drawn block | 3702 ns | tt only | tt only | tt only |
| flow_hold | at least 0 | schematic, no drawn block | 0.1261 ns | tt only | tt only | tt only |
| flow_routing | at most 0 | schematic, no drawn block | 0 violations | tt only | tt only | tt only |
| decimator_power | printed (stretch) | schematic, no drawn block | 7.383 uW | tt only | tt only | tt only |
| hold_slope | at most 1 | extracted | 0.3386 % | 0.3008 % | 0.4192 % | 0.3687 % |
| hold_slope | at most 1 | schematic | 0.3161 % | 0.2788 % | 0.3949 % | 0.3455 % |
| cds_residual | at most 0.2 | extracted | 0.134 | 0.1607 | 0.1183 | 0.1469 |
| cds_residual | at most 0.2 | schematic | 0.1092 | 0.1055 | 0.1075 | 0.1569 |
| dc_start | at most 0.03 | extracted | 0.0001904 FS | tt only | tt only | tt only |
| clock_gap | at least 5 | schematic, no drawn block | 12.9 ns | 14.31 ns | 19.11 ns | 12.85 ns |
| clock_early | at least 2 | schematic, no drawn block | 4.172 ns | 4.616 ns | 6.217 ns | 4.175 ns |
| clock_pc_after_p1 | at least 1 | schematic, no drawn block | 2.887 ns | 3.259 ns | 4.311 ns | 2.818 ns |
| clock_pc_after_p2 | at least 0 | schematic, no drawn block | 0.2166 ns | 0.3899 ns | 0.3677 ns | 0.1359 ns |
| clock_current | at most 1 | schematic, no drawn block | 0.6399 uA | tt only | tt only | tt only |
| clock_cycles | at least 1000 | schematic, no drawn block | 1000 cycles | 1000 cycles | 1000 cycles | 1000 cycles |
| quantizer_decisions | at most 0 | schematic, no drawn block | 0 cases | 0 cases | 0 cases | 0 cases |
| quantizer_timing | at least 0 | schematic, no drawn block | 6.941 ns | 7.538 ns | 11.66 ns | 6.548 ns |
| quantizer_current | at most 0.5 | schematic, no drawn block | 0.05052 uA | tt only | tt only | tt only |
| startup_dip | at most 5 | schematic, no drawn block | 0 % | 0 % | 0 % | 0 % |

The first integrator alone, with bench currents in place of the bias block (signoff/integrator1.toml):

| Row | Limit | Netlist | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| settle | at most 1.6 | integrator1 alone, extracted | 0.9038 us | 1.04 us | 1.147 us | 0.8337 us |

integrator1 has zero DRC errors and matches its schematic in LVS (85 devices and 24 ports), with 1595 fF of
extracted wiring, in the same run.

The extracted lines and the lines of blocks with no drawn layout come from `bash .ci/run` on a clean clone of commit
ed5096f, 2026-12-24, whose `signoff run` ended SIGNOFF OPEN for signoff/suwara.toml and SIGNOFF PASS for
signoff/integrator1.toml. The schematic lines come from `signoff sim` of a copy of signoff/suwara.toml without the
layout key of integrator1, on the same source, 2026-12-24: the settle, ota1 and model benches at the four corners, and
the runs of the dc bench that ended before that run was stopped to free the machine (this run took its mismatch samples at
every corner). function_tt, power, dc_start and agreement were not run on the schematic. A line marked extracted holds
the first integrator from its drawn layout, extracted with its wiring capacitance, while every other block is its
schematic with junction areas and estimated wire loads. The model rows (sndr, sndr_goal, cds_benefit) come from the
behavioural model, whose parameters are block simulations at the same corner and whose noise is an estimate from
.noise. The decimator and flow rows do not depend on a corner and are listed under tt.

"no figure" marks a corner where every run stopped with ngspice 'timestep too small' before its 288 cycles, and a
corner where one of the two inputs stopped gives the other's figure. In the extracted run these stopped: dc at
slow_cold for both inputs and at slow_hot for -0.25 FS, one mismatch sample of dc_mismatch (+0.25 FS, sample 1), and
the same three dc decks inside the agreement bench. On the schematic, dc stopped at slow_cold for both inputs and at
fast_hot for +0.25 FS. The agreement row misses at fast_hot because the long runs there make wrong decisions in the
decision store at the fall of pc, inside one large time step, which the circuit with fine steps does not make and the
model does not have. These items, the run time of the long runs and the settling budget at 0.7 times the bias current
were listed with their figures in signoff/pending at that run, and their causes and the attempts made are in doc/notes.

Since that run, a step grid over the latch's clock and a decision store of 0.5 um gates took all 18 long runs
through: in the CI run of commit 8ae8a04 the rows dc, dc_mismatch, agreement, decisions and decisions_start are met at
every corner, and decisions_mismatch misses by one start-up cycle. README's results table gives that run's figures;
the tables and plots of this datasheet are still those of the CI run of ed5096f.

## Signal-to-noise-and-distortion ratio

![Model output spectrum at the worst corner](plots/model_spectrum.png)

*From the model, with its parameters from the block simulations of the CI run of commit ed5096f; its noise is an
estimate from .noise. Drawn by tools/datasheet_plots.py (`make datasheet`).*

The spectrum is the model's, for a -6 dBFS tone at 333 Hz, at the corner with the lowest SNDR. Its in-band floor is set
by the noise estimate, which the model adds as seeded samples at the input: 18.0 uV RMS in band at tt and 20.8 uV at
fast_hot, within the 22 uV that the architecture budgets. The estimate sums the noise that Cs1 and Ccds keep in p1 and
that X hands to Cf1 in p2, each from .noise of the first integrator held in that phase. The ideal loop gives about
83.5 dB at the same level, so quantization noise lies 4 to 5 dB under the noise estimate.

![Model SNDR against input level](plots/model_sndr_level.png)

*From the model at the same corner and run; its noise is an estimate from .noise.*

SNDR rises with the input up to about -6 dBFS. Above about -3 dBFS the single-bit loop overloads, so keep the input
within ±0.35 V differential. The plain integrator on the same OTA reads higher in the model at most levels, because it
has no stored sample of the OTA's noise, and the OTA's gain of 48 to 51 dB leaves little error for the holding CDS to
remove. The stretch row cds_benefit is therefore printed below zero.

## First integrator

![First OTA gain against output at the four corners](plots/ota1_curve.png)

*From the model bench's walk of the extracted first integrator, CI run of commit ed5096f.*

The first OTA's incremental gain comes from its DC curve in its own feedback network, which the model bench reads from
the first integrator walked over its output range, so it reads higher than the ota1 row, which is the small-signal gain
at 10 Hz in the held phases (42.8 dB at slow_cold). The output swings to about ±220 mV differential for a -6 dBFS
tone.

![Settling of the extracted first integrator](plots/settling.png)

*From the settle bench on the extracted first integrator, CI run of commit ed5096f.*

The step is 1.9 FS of u - v, larger than the loop takes, on the extracted first integrator with the bias block.

![Layout of integrator1](integrator1_layout.png)

*Drawn by layout/picture.py from the layout that `make layout` writes at commit ed5096f.*

The drawn first integrator (layout/integrator1.py) holds the OTA, the CMFB and the holding CDS network in one cell of
330.5 x 202.5 um. The input pair is common-centroid with dummies, and the capacitor units of Cs1, Cf1, Ch and Ccds sit in
one array with a ring of dummies, the two halves of X and N routed as mirror images. Substrate and well ties are placed
every 12 um. Guard rings and interdigitated mirrors are not in this layout (see the open items).

## Open items

| Item | State |
|---|---|
| dc, dc_mismatch | the runs that go through meet the limit (0.0086 FS at worst); three corner runs and one sample stop |
| agreement | met at tt and slow_hot (8.8% at worst), 57% at fast_hot from wrong decisions of the long runs |
| run time of the long runs | 334 to 407 s of CPU each, over the 4 minutes that the architecture asks for |
| CPU of a CI run | 12,080 s in the CI run of ed5096f, over the 12,000 s that a two-core machine allows |
| settling at 0.7 times the bias current | 1.38 us at slow_cold and 1.48 us at slow_hot, over the 1.3 us budget; the row's 1.6 us is met |
| layout matching | no guard rings and no interdigitated mirrors in the drawn cell; a version with both moved the stops of the long runs and was taken out again |
