# Suwara datasheet

Suwara is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator for the readout
channel of a microwatt sensor hub, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd) at 1.2 V. It samples at 256 kHz, and
its behavioural model gives 77.9 dB or more SNDR in a 1 kHz band at OSR 128 for a -6 dBFS tone at the four signoff
corners, and 79.4 to 79.6 dB at the crossings of 1.32 V and -20 C (doc/crossings.md). Its
first integrator is a holding correlated-double-sampling (CDS) integrator, whose OTA draws about 9 uA. The analog part
draws 17.8 uW at 1.2 V and 27 C. A sinc3 decimator by 128 in SystemVerilog turns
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
at x1(k), less 5 to 6 % of the step that its p2 took, and stores its OTA's input error on Ccds while Cs1 samples the
input. In p2, Cs1 moves to the reference that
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
| function_tt | at most 0.03 | extracted | 0.0004253 FS | tt only | tt only | tt only |
| dc | at most 0.03 | extracted | 0.0004253 FS | 0.0004088 FS | 0.0001428 FS | 6.562e-05 FS |
| dc_mismatch | at most 0.03 | extracted | 0.0002372 FS | samples at tt | samples at tt | samples at tt |
| power | at most 25 | extracted | 17.75 uW | tt only | tt only | tt only |
| ota1_gain | at least 35 | extracted | 47.81 dB | 43.1 dB | 44.54 dB | 47.55 dB |
| ota1_gain | at least 35 | schematic | 49.87 dB | 51.04 dB | 47.96 dB | 49.09 dB |
| ota1_pm | at least 60 | extracted | 89.29 deg | 90.1 deg | 90.38 deg | 88.86 deg |
| ota1_pm | at least 60 | schematic | 90.08 deg | 90.64 deg | 91.2 deg | 89.64 deg |
| ota1_cm_pm | at least 45 | extracted | 88.27 deg | 88.26 deg | 88.8 deg | 87.87 deg |
| ota1_cm_pm | at least 45 | schematic | 88.85 deg | 91.47 deg | 90.74 deg | 87.62 deg |
| ota2_pm | at least 60 | schematic, no drawn block | 88.81 deg | 90.19 deg | 90.71 deg | 88.37 deg |
| ota2_cm_pm | at least 45 | schematic, no drawn block | 83.15 deg | 86.65 deg | 84.89 deg | 81.51 deg |
| settle | at most 1.6 | extracted | 0.9479 us | 1.364 us | 1.153 us | 0.7072 us |
| settle | at most 1.6 | schematic | 0.8308 us | 1.234 us | 1.026 us | 0.5947 us |
| startup | at most 5 | schematic, no drawn block | 0 % | 0 % | 0 % | 0 % |
| startup_mismatch | at most 5 | schematic, no drawn block | 1.058e-05 % | samples at tt | samples at tt | samples at tt |
| sndr | at least 74 | extracted | 78.25 dB | 79.56 dB | 78.45 dB | 77.9 dB |
| sndr | at least 74 | schematic | 78.8 dB | 78.76 dB | 78.67 dB | 77.89 dB |
| sndr_goal | at least 77 (stretch) | extracted | 78.25 dB | 79.56 dB | 78.45 dB | 77.9 dB |
| sndr_goal | at least 77 (stretch) | schematic | 78.8 dB | 78.76 dB | 78.67 dB | 77.89 dB |
| cds_benefit | at least 10 (stretch) | extracted | -1.575 dB | -1.378 dB | -1.123 dB | -0.888 dB |
| cds_benefit | at least 10 (stretch) | schematic | -1.079 dB | -2.03 dB | -1.237 dB | -1.496 dB |
| agreement | at most 10 | extracted | 0.8841 % | 1.917 % | 7.816 % | 2.67 % |
| decimator | at most 0 | schematic, no drawn block | 0 words | tt only | tt only | tt only |
| decimator_reset | at most 0 | schematic, no drawn block | 0 samples | tt only | tt only | tt only |
| flow_setup | at least 0 | schematic, no drawn block | 3702 ns | tt only | tt only | tt only |
| flow_hold | at least 0 | schematic, no drawn block | 0.1261 ns | tt only | tt only | tt only |
| flow_routing | at most 0 | schematic, no drawn block | 0 violations | tt only | tt only | tt only |
| decimator_power | printed (stretch) | schematic, no drawn block | 7.383 uW | tt only | tt only | tt only |
| hold_slope | at most 1 | extracted | 0.3318 % | 0.2945 % | 0.4105 % | 0.3616 % |
| hold_slope | at most 1 | schematic | 0.3174 % | 0.2793 % | 0.3957 % | 0.3447 % |
| cds_residual | at most 0.2 | extracted | 0.1506 | 0.1589 | 0.1378 | 0.1584 |
| cds_residual | at most 0.2 | schematic | 0.1026 | 0.1035 | 0.09904 | 0.1446 |
| dc_start | at most 0.03 | extracted | 0.0004133 FS | tt only | tt only | tt only |
| decisions | at most 0 | extracted | 0 cycles | 0 cycles | 0 cycles | 0 cycles |
| decisions_mismatch | at most 0 | extracted | 0 cycles | samples at tt | samples at tt | samples at tt |
| decisions_start | at most 0 | extracted | 0 cycles | tt only | tt only | tt only |
| clock_gap | at least 5 | schematic, no drawn block | 12.92 ns | 14.33 ns | 19.13 ns | 12.86 ns |
| clock_early | at least 2 | schematic, no drawn block | 4.171 ns | 4.615 ns | 6.216 ns | 4.175 ns |
| clock_pc_after_p1 | at least 1 | schematic, no drawn block | 2.874 ns | 3.239 ns | 4.304 ns | 2.81 ns |
| clock_pc_after_p2 | at least 0 | schematic, no drawn block | 0.2159 ns | 0.3892 ns | 0.3685 ns | 0.136 ns |
| clock_current | at most 1 | schematic, no drawn block | 0.6411 uA | tt only | tt only | tt only |
| clock_cycles | at least 1000 | schematic, no drawn block | 1000 cycles | 1000 cycles | 1000 cycles | 1000 cycles |
| quantizer_decisions | at most 0 | schematic, no drawn block | 0 cases | 0 cases | 0 cases | 0 cases |
| quantizer_timing | at least 0 | schematic, no drawn block | 6.25 ns | 6.428 ns | 10.36 ns | 6.755 ns |
| quantizer_pc_margin | at least 0 | schematic, no drawn block | 6.454 ns | 6.794 ns | 10.7 ns | 6.881 ns |
| quantizer_current | at most 0.5 | schematic, no drawn block | 0.06735 uA | tt only | tt only | tt only |
| latch_offset | at least -1 and at most 1 | schematic, no drawn block | -0.01682 mV | -0.002248 mV | -0.005959 mV | 0.00709 mV |
| latch_offset_spread | at most 10 | schematic, no drawn block | no figure | samples at tt | samples at tt | samples at tt |
| startup_dip | at most 5 | schematic, no drawn block | 0 % | 0 % | 0 % | 0 % |

The first integrator alone, with bench currents in place of the bias block (signoff/integrator1.toml):

| Row | Limit | Netlist | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| settle | at most 1.6 | integrator1 alone, extracted | 0.9103 us | 1.045 us | 1.15 us | 0.8388 us |

latch_offset_spread is 5.50 mV, one sigma over the eight mismatch samples at tt, in the same run (signoff's
values file holds no line for a sigma row, so the table gives none). integrator1 has zero DRC errors and matches
its schematic in LVS (85 devices and 24 ports), with 1720 fF of extracted wiring on 74,205 um^2, in the same run.

The extracted lines and the lines of blocks with no drawn layout come from `bash .ci/run` on a clean clone of commit
ada4523, 2026-12-26, whose `signoff run` ended SIGNOFF OPEN for signoff/suwara.toml (every row met, one planted
fault a listed miss) and SIGNOFF PASS for signoff/integrator1.toml. The schematic lines come from `signoff sim` of a
copy of signoff/suwara.toml without the layout key of integrator1, on the same source, 2026-12-26: the settle, ota1
and model benches at the four corners. The long runs (dc, dc_mismatch, function_tt, power, dc_start, agreement and
the decisions rows) were not run on the schematic. A line marked extracted holds the first integrator from its drawn
layout, extracted with its wiring capacitance, while every other block is its schematic with junction areas and
estimated wire loads. The model rows (sndr, sndr_goal, cds_benefit) come from the behavioural model, whose parameters
are block simulations at the same corner and whose noise is an estimate from .noise. The decimator and flow rows do not
depend on a corner and are listed under tt.

All 18 long runs go through their 288 cycles with no wrong decision. Every run starts from all nodes at 0 V with the
supplies ramped in 1 us, and the bias block and the integrators' common mode settle within the first 32 cycles: in
the first two cycles after power-up the comparator's input common mode can be too low for it to decide, so discard
the first 32 cycles of the bitstream after power-up (the decimator's first three words already hold them).

## Signal-to-noise-and-distortion ratio

![Model output spectrum at the worst corner](plots/model_spectrum.png)

*From the model, with its parameters from the block simulations of the CI run of commit ada4523; its noise is an
estimate from .noise. Drawn by tools/datasheet_plots.py (`make datasheet`).*

The spectrum is the model's, for a -6 dBFS tone at 333 Hz, at the corner with the lowest SNDR. Its in-band floor is set
by the noise estimate, which the model adds as seeded samples at the input. The estimate sums the noise that Cs1 and
Ccds keep in p1 and that X hands to Cf1 in p2, each from .noise of the first integrator held in that phase. The ideal
loop gives about 83.5 dB at the same level, so quantization noise lies 4 to 5 dB under the noise estimate.

![Model SNDR against input level](plots/model_sndr_level.png)

*From the model at the same corner and run; its noise is an estimate from .noise.*

SNDR rises with the input up to about -6 dBFS. Above about -3 dBFS the single-bit loop overloads, so keep the input
within ±0.35 V differential. The plain integrator on the same OTA reads higher in the model at most levels, because it
has no stored sample of the OTA's noise, and the OTA's gain of 48 to 51 dB leaves little error for the holding CDS to
remove. The stretch row cds_benefit is therefore printed below zero.

## First integrator

![First OTA gain against output at the four corners](plots/ota1_curve.png)

*From the model bench's walk of the extracted first integrator, CI run of commit ada4523.*

The first OTA's incremental gain comes from its DC curve in its own feedback network, which the model bench reads from
the first integrator walked over its output range, so it reads higher than the ota1 row, which is the small-signal gain
at 10 Hz in the held phases (43.1 dB at slow_cold). The output swings to about ±220 mV differential for a -6 dBFS
tone.

![Settling of the extracted first integrator](plots/settling.png)

*From the settle bench on the extracted first integrator, CI run of commit ada4523.*

The step is 1.9 FS of u - v, larger than the loop takes, on the extracted first integrator with the bias block.

![Layout of integrator1](integrator1_layout.png)

*Drawn by layout/picture.py from the layout that `make layout` writes at commit 76365fb.*

The drawn first integrator (layout/integrator1.py) holds the OTA, the CMFB and the holding CDS network in one cell of
357.1 x 207.8 um. The input pair is common-centroid with dummies, and the folding sinks and the top sources are
interdigitated across the halves as common-centroid mirrors. The capacitor units of Cs1, Cf1, Ch and Ccds sit in one
array with a ring of dummies, the two halves of X and N routed as mirror images, and the array and the CMFB's
capacitors stand in one p+ guard ring. Each transistor group sits in its own guard ring, p+ on vss around the NMOS
groups and n+ on vdd around the PMOS groups.

## Open items

| Item | State |
|---|---|
| run time of the long runs | 516 to 569 s of CPU each in the CI run of ada4523, on a day when this machine ran slower (367 to 410 s for the same points in that of 76365fb), over the 4 minutes that the architecture asks for |
| CPU of a CI run | 16,874 s in the CI run of ada4523 on a slow day of this machine (12,570 s in that of 76365fb), over the 12,000 s that a two-core machine allows |
| settling at 0.7 times the bias current | 1.38 us at slow_cold and 1.48 us at slow_hot, over the 1.3 us budget; the row's 1.6 us is met |
| stretch row cds_benefit | -0.9 to -1.6 dB against 10 dB |
| long runs against a finer simulation | every run of the tighter check goes through, but the finer runs part from the deck's in the start cycles; see signoff/pending |
| decision of a start cycle | a reltol 1e-4 run at slow_hot lost the decision of start cycle 1 at a latch input common mode of 0.25 V, and the dc run at typical transistors, 1.32 V, -20 C and +0.25 FS lost start cycle 1 at 0.39 V, so discard the start cycles as above; see signoff/pending (start-up-decision) |
| planted model fault of the OTA's cascode bias | does not fail the sndr row (77.21 dB at worst); a second model fault, Cs2 of two units, does (53.0 to 55.7 dB) |
