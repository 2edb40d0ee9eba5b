# Suwara

Suwara is a fully differential, second-order, single-bit switched-capacitor delta-sigma modulator for the readout
channel of a microwatt sensor hub, on IHP SG13G2 (sg13_lv MOS, cap_cmim, rppd) at 1.2 V. It samples at 256 kHz and is
designed for 74 dB SNDR in a 1 kHz band at OSR 128 for a -6 dBFS tone. Full scale is ±0.5 V differential, set by the
reference. The first integrator is a holding correlated-double-sampling (CDS) integrator, so its OTA can run on a few
microamps with a low and nonlinear gain. A sinc3 decimator by 128 in SystemVerilog (rtl/sinc3_decimator.sv) follows the modulator, and flow/decimator_flow.sh
takes it through the kit's stock OpenROAD flow.

```
            +-------------------------- quantizer ---------------------------+
 vinp/vinn -+--> integrator1 --x1--> integrator2 --x2--> adder 1:8:4 --> StrongARM --> SR latch --> dout
            |   (holding CDS,        (plain,              ^   ^   ^                     |
            |    OTA + CMFB)          OTA + CMFB)         u   x1  x2                    +--> dp, dn (reference select)
            +-----------------------------------------------------+
 clk --> clockgen --> p1 p1e p2 p2e pc and complements        bias --> ib1 ib2 vbcm vcmi
```

The loop is the feedforward form of MOD2: the integrators carry shaped quantization noise and only the adder sees the
input. With delaying integrators and b1 = 1/4, b2 = 1, the adder weights u : x1 : x2 are 1 : 8 : 4.

## Results

The first integrator is drawn (layout/integrator1.py), with guard rings and interdigitated mirrors, and simulated from
its extracted netlist in every bench that holds it. Every other leaf is its schematic (transistor level with estimated
wire loads). The SNDR rows come from the behavioural model (model/), whose parameters are block simulations at the same
corner and whose noise is an estimate from .noise. doc/datasheet.md gives every row at every corner, with the schematic
and the extracted figure side by side, from the same runs as this table.

The extracted figures are from `bash .ci/run` on a clean clone of commit ada4523 beside the locked limits, 2026-12-26,
which ran `signoff run` whole on signoff/suwara.toml (SIGNOFF OPEN: every row met, one model fault a listed miss in
signoff/pending) and signoff/integrator1.toml (SIGNOFF PASS). The schematic figures are from `signoff sim` of the same
source with integrator1 from its schematic, 2026-12-26 (the settle, ota1 and model benches; the long runs were not run
on the schematic). Each is the worst over the four locked corners (tt, slow_cold, slow_hot, fast_hot) unless the row
says otherwise.

| Row | Limit | First integrator on its schematic | First integrator extracted | Status |
|---|---|---|---|---|
| function_tt, bitstream mean error at tt | at most 0.03 FS | | 0.00043 FS | met |
| dc, bitstream mean error | at most 0.03 FS | | 0.00043 FS (tt), all eight runs through 288 cycles | met |
| dc_mismatch | at most 0.03 FS | | 0.00024 FS, all eight samples through | met |
| decisions, decisions_start (project rows) | 0 cycles | | 0 in every dc and dc_start run | met |
| decisions_mismatch (project row) | 0 cycles | | 0 in every mismatch sample | met |
| power | at most 25 uW | | 17.75 uW (tt) | met |
| sndr (model) | at least 74 dB | 77.9 dB (fast_hot) | 77.9 dB (fast_hot) | met |
| sndr_goal (model, stretch) | at least 77 dB | 77.9 dB | 77.9 dB | printed, met |
| cds_benefit (model, stretch) | at least 10 dB | -2.0 dB (slow_cold) | -1.6 dB (tt) | printed, missed |
| agreement | at most 10 % | | 7.8 % (slow_hot -0.25 FS), 0.04 % to 7.8 % over the eight runs | met |
| ota1_gain | at least 35 dB | 48.0 dB (slow_hot) | 43.1 dB (slow_cold) | met |
| ota1_pm, ota1_cm_pm | at least 60 deg, 45 deg | 89.6 deg, 87.6 deg (fast_hot) | 88.9 deg, 87.9 deg (fast_hot) | met |
| settle, with the bias block | at most 1.6 us | 1.23 us (slow_cold) | 1.36 us (slow_cold) | met |
| settle, integrator1 alone (signoff/integrator1.toml) | at most 1.6 us | | 1.15 us (slow_hot) | met |
| hold_slope, cds_residual (project rows) | at most 1 %, 0.2 | 0.40 %, 0.145 | 0.41 %, 0.159 | met |
| dc_start (project row) | at most 0.03 FS | | 0.00041 FS (tt) | met |
| ota2_pm, ota2_cm_pm | at least 60 deg, 45 deg | | 88.4 deg, 81.5 deg (fast_hot) | met |
| startup, startup_mismatch, startup_dip | at most 5 % | | 0.00001 % | met |
| latch_offset, latch_offset_spread (project rows) | within 1 mV; at most 10 mV, one sigma | | -0.017 mV (tt); 5.50 mV over eight tt samples | met |
| clock and quantizer rows (project rows) | | | all met, clock gap 12.86 ns (fast_hot), quantizer valid 6.25 ns before p2 and pc margin 6.45 ns (tt), 1000 cycles at every corner | met |
| decimator, decimator_reset | 0 words, 0 samples | | 0 failures, 0 unknown outputs | met |
| flow_setup, flow_hold (slow and fast, 5% derate) | at least 0 ns | | 3701.6 ns, 0.126 ns | met |
| flow_routing | 0 violations | | 0 | met |
| decimator_power (stretch, no limit) | | | 7.38 uW at typical | printed |
| integrator1 DRC, LVS, extraction | zero errors, match | | zero errors, 85 devices and 24 ports match, 1720 fF of wiring | met |

All 18 long runs (eight dc runs, eight mismatch samples and two dc_start runs) go through their 288 cycles with the
step grid over the latch's clock, and the dc bench finds no wrong decision in them (doc/notes, step control of the
long runs, gates of the decision store, common mode of the loop's start-up, and reset of the StrongARM). Four of the
five planted faults are caught in the same CI run: the start-up fault fails the startup row, the layout fault fails
LVS, the logic fault (a comb register left out of the reset) fails decimator_reset, and the model fault
int2_cs2_doubled (Cs2 of two units, as for the textbook loop's second coefficient of 2) fails the sndr row at 53.0 to
55.7 dB. The model fault of the OTA's PMOS cascode bias diode, its width and length swapped, does not fail the sndr
row, 77.21 dB at worst (slow_cold), since it moves the model's offset, which the SNDR leaves out; it is a listed miss
in signoff/pending (doc/notes, the model's offset and SNDR). The CI run took 16,874 s of CPU in 40.6 minutes on eight
cores ("AMD EPYC"), on a day when this machine ran slower (12,570 s for the decks of 76365fb on an earlier day), over
the 12,000 s budget, which stays open as ci-cpu (doc/notes, CPU of a CI run). The crossings
are recorded in doc/crossings.md. At 1.32 V and -20 C, where pc is high for the shortest time, the StrongARM decides
within it (pc margin 2.96 ns at worst, slow transistors and worst-case passives), and the dc runs there make no wrong
decision but one in start cycle 1 at typical transistors and +0.25 FS (start-up-decision in signoff/pending); the
model gives 79.4 to 79.6 dB SNDR there.

Rows still open, with their best figures and reasons, are in `signoff/pending`, which CI prints.

## Set-up

The project needs the `signoff` sign-off command, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout (which
makes the kit's PCells for the layout), Icarus Verilog, Yosys and OpenROAD with the stock flow under `$FLOW_HOME` (the
decimator), Python 3 with NumPy, gdstk and matplotlib (the datasheet's plots), and GNU make. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything
that failed is on the pending list.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` regenerates the gm/ID tables, runs the unit tests of the measurements and the model, the decimator's
testbenches, draws the first integrator and
runs `signoff run` whole on signoff/suwara.toml and signoff/integrator1.toml. CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Use

| Target | What it does |
|---|---|
| `make run` | the whole modulator at tt for DC inputs of ±0.25 FS, printing the bitstream mean, the input and the error |
| `make bench BENCH=settle CORNER=slow_cold` | one bench at one corner |
| `make gmid` | the gm/ID tables of sg13_lv_nmos and sg13_lv_pmos at the four corners (build/gmid_tables.csv) |
| `make layout` | the drawn first integrator, build/gds/integrator1.gds |
| `make crossings` | each block's shortest bench at the crossings, and the dc and model benches at 1.32 V and -20 C, outside CI (doc/crossings.md) |
| `make decimator` | the decimator's Icarus testbenches on test bitstreams against the model's sinc3, and the reset test |
| `make datasheet RUN_NAME="CI run of commit X"` | the datasheet's plots from the last signoff run (doc/plots) |
| `make test` | everything that CI runs |

## Blocks

| Leaf | File | Function |
|---|---|---|
| ota | circuits/ota.sp | folded-cascode OTA with a PMOS input pair, used by both integrators |
| cmfb | circuits/cmfb.sp | switched-capacitor common-mode feedback |
| int1_net | circuits/int1_net.sp | Cs1, Cf1, Ch, Ccds and switches of the holding CDS integrator, with the reference switches |
| int2_net | circuits/int2_net.sp | Cs2, Cf2 and switches of the plain second integrator |
| quantizer | circuits/quantizer.sp | passive adder, StrongARM latch, and the SR latch, dout driver and reference selects as gates of 0.5 um channels |
| clockgen | circuits/clockgen.sp | non-overlapping two-phase clock with early phases and the comparator clock |
| bias | circuits/bias.sp | weak-inversion beta multiplier on rppd with start-up, mirrors, vbcm and vcmi |

The levels above, `circuits/integrator2.inc` and `circuits/modulator.inc`, are read by the benches. The first
integrator is a drawn cell of its own, `circuits/integrator1.sp`, whose layout `make layout` builds
(layout/integrator1.py); its OTA outputs and cmc have pins of their own, which the level above straps to the
network's. The top, `modulator`, has the ports vinp vinn vrefp vrefn vcm clk dout vdd vss. dout is high for v = +1.

## Benches

| Bench | Holds | Prints |
|---|---|---|
| dc (command) | modulator, and the blocks that the model simulates | from one run of benches/dc.sp: `error_fs`, the absolute difference of the bitstream mean over 256 cycles after 32 and the input; `power_uw`; `wrong_decisions`, with `near_ties` and how each went; `rms_error_pct`, the model's RMS x1 against the transistors' over the same 256 cycles, the model started from the transistors' x1 and x2 after 32 cycles (not in the mismatch samples); the run's CPU, time points and Newton iterations |
| dc_start (command) | modulator | the same figures but the model's, from benches/dc_start.sp, whose first integrator starts with both OTA inputs at vdd |
| settle | integrator1 and bias | `settling_us` for the largest step of u - v, `hold_slope_error_pct`, `cds_residual_ratio` |
| ota1, ota2 | integrator1 (ota1), or ota, cmfb and int2_net (ota2), and bias | `dc_gain_db`, `phase_margin_deg` and `cm_phase_margin_deg` for the p1 and the p2 network |
| startup | bias with its loads | `error_pct`, the bias current error 20 us after a 10 us supply ramp |
| clockgen | clock generator with its loads | `gap_ns`, `early_ns`, `pc_after_p1_ns`, `pc_after_p2_ns`, phase widths, edges and `idd_ua` |
| clockgen_long | clock generator with its loads, 1000 cycles with the dc run's tolerances and maximum step, without its step grid | `cycles_run` |
| startup_dip | bias with its loads | `error_pct`, the bias current error 20 us after the supply returns from a 5 us dip to 0.3 V |
| quantizer | quantizer with its loads | `wrong_decisions` of twelve sign and weight cases, `decision_ns`, `valid_before_p2_ns`, `idd_ua`; `latch_offset_mv`, the latch's offset at the adder's sum found by a bisection, which the mismatch samples spread; the latch's clock: `pc_high_ns` against `decision_after_pc_ns` (the latest decision, 1 mV cases included) as `pc_margin_ns`, `pc_fall_to_p2e_ns` (negative where p2e rises first) and `held_through_pc_fall`, the cases of 14 whose store holds through pc's fall |
| model (command) | integrator1, int2_net, ota, cmfb, bias | `sndr_db` and `sndr_plain_db` of the model for a -6 dBFS tone, `cds_benefit_db`, `noise_estimate_uv`, `offset_uv`, the input-referred DC term of the tone's record |
| decimator (command, no corners) | rtl/sinc3_decimator.sv | `failures` against the model's sinc3 of the model's bitstreams, and `unknown_outputs` after reset |
| flow (command, no corners) | rtl/sinc3_decimator.sv | `setup_slack_ns`, `hold_slack_ns`, `route_violations`, `power_uw` from the stock OpenROAD flow |

The locked rows of the specification hold the dc, ota, settle and startup figures. The project adds its own rows:
hold_slope and cds_residual (the holding CDS at work on transistors), dc_start, startup_dip, and the clock generator
and quantizer rows.

The model (model/) runs the loop equations with the holding CDS written out phase by phase, or a plain integrator on
the same OTA. At each corner it first simulates the blocks through the corner's netlist: the first integrator walked
over its output range (model/decks/integrator1_walk.sp), which gives the first OTA's DC curve, the CDS residual and
the settling, the second integrator walked the same way for the second OTA's curve and its summing node, the first
integrator run back and forth about one level for its charge gain and injection (model/decks/integrator1_charge.sp),
the hold from that run and the walk together (the held output less its share of the last step), the quantizer
driven alone near its decision for the adder's weights and the latch's offset (model/decks/quantizer_ties.sp, where the
netlist holds the quantizer), and the ota1 deck's
.noise runs of the held phases, whose input-referred sum is the model's noise, an estimate. SNDR comes from a
coherent, Hann-windowed FFT of 2^16 points of a -6 dBFS tone at 333 Hz, over every in-band bin outside the tone's
five and outside the three of the DC term: that term is the modulator's offset, which the specification leaves
untrimmed and the architecture budgets in the dc row, and the bench prints it as `offset_uv` (doc/notes on the model's
offset and SNDR). `tests/test_model.py` checks the ideal loop against MOD2 theory, the FFT on tones of known SNR, the
parameter file and the noise integration.

`benches/measure.py` computes the settle, stability and bitstream figures from what the decks write, and
`tests/test_measure.py` tests it on signals with known answers and on a linear OTA macromodel.

The dc bench (benches/dc.py) judges every decision of a long run by value, in two tests a cycle. The hold test: once
the StrongARM has decided (set or reset high), the store v keeps that decision at every accepted time point up to the
end of p2, and the bit read there is that decision. The sign test: the decision has the sign of the adder's sum
(sump - sumn, 1 ns before pc rises) wherever that sum is beyond the near-tie threshold, from cycle 8 on. The threshold
is 2 mV of resolution plus the latch's offset: the offset of the quantizer's block simulation at a nominal corner, and
in a mismatch sample the bound of the latch_offset row plus four times the bound of the latch_offset_spread row. Sums
under it are near-ties, counted and exempt from the sign test only. A cycle that fails either test counts in
`wrong_decisions`. A run that stops before its 288th p2 gives no figure, and the bench exits with ngspice's last message.

The long runs hold the step small over the latch's clock: the dc bench writes a step grid into each run's deck for its
corner (benches/step_grid.py), one PWL source with a breakpoint every 1 ns over two windows after each clk fall, one over
pc's rise and the decision and one over pc's fall and p2's rise, measured at each corner. `make reference` (outside CI)
runs the first 64 cycles at tt and fast_hot for both inputs with the deck's options and again with a 2 ns maximum step,
tolerances ten times tighter and a grid four times finer, and compares bits and x1 (benches/reference.py); `make
tighter` runs all 18 long runs with the deck's options, with the grid's spacing halved and with reltol one step
tighter, compared the same way, and with `NANWATCH=` nanwatch's library each run logs its wild Newton iterates, which
tools/wild_count.py counts. The record is in doc/notes (step control of the long runs).

The design review of the plan is kept in `doc/design_review.rst`, and each design failure met on the way has a note in
`doc/notes/`.
