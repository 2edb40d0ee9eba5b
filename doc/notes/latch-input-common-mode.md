# Common mode of the latch's input

## Failure
At slow transistors, 1.32 V and -20 C the StrongARM did not decide before pc fell, so the store kept its last
decision. The quantizer bench at the crossings ss_high_cold and ss_high_cold_wcs (crossings/crossings.toml,
commit d94882f with those corners added) found no decision in any of its 14 cases, and at tt_high_cold (typical
transistors, 1.32 V, -20 C) pc was high for 8.09 ns and the 1 mV cases went undecided (6 of the 12 sign and
weight cases wrong). The dc bench at tt_high_cold found 2 wrong decisions in each run (the store let go of an
undecided latch), and at ss_high_cold it gave no figure, since the model's quantizer block simulation stopped on
a decision against its input; the dc bench's decision measure, run by hand on those records, counts 84 and 59.

## Cause
pc is high from the comparator tap of the delay line to p2's rise, five slow stages: 8.1 to 8.8 ns at 1.32 V
and -20 C, against 10.4 ns at tt and 11.7 ns at slow_cold, since the stages are fastest at high supply and cold.
The latch was slow there because its inputs sat far below vcm. The adder's top plates are reset to vcm in p2
and float in p1. As p1 falls, p1b has already turned the input switches' PMOS off (p1b is one inverter ahead of
p1 in the clock generator), so the NMOS channel charge, which grows with the supply, is left on the floating
bottom plates and pulled both sums down. An exploration deck outside the project (the quantizer and the clock
generator from a signoff run folder, x1 stepped from 1 to 100 mV) read the common mode 1 ns before pc's rise,
on the quantizer of commit d94882f:

| Corner | Sums' common mode | x1 of 10 mV (11 to 14 mV at the latch) decided after pc's rise | pc high |
|---|---|---|---|
| slow_cold (1.08 V) | 0.59 V | 2.69 ns | 11.7 ns |
| slow_hot (1.08 V) | 0.58 V | 3.10 ns | 15.5 ns |
| tt | 0.48 V | 3.16 ns | 10.4 ns |
| fast_hot | 0.37 V | 3.63 ns | 10.3 ns |
| tt_high_cold | 0.40 V | 6.50 ns | 8.1 ns |
| ss_high_cold | 0.42 V | not before pc fell (32 mV took 8.15 ns) | 8.8 ns |

The kickback of the deciding latch pulled the sums a further 50 mV down. With slow transistors at -20 C the
input pair at 0.42 V was nearly off.

## Attempts
Each was judged first on the quantizer bench at the four corners and the three crossings at 1.32 V and -20 C
(`signoff sim crossings/crossings.toml quantizer`), then on dc runs at the locked corners and the crossings
(`signoff sim crossings/crossings.toml dc`), outside CI, on working copies of commit d94882f, 2026-12-26.

1. Input switches of a quarter of the channel charge (L 0.5 um at half the width; u at 0.15 x 0.5 um, twice its
   share of the charge). The sums sat at 0.54 V at ss_high_cold and every quantizer row was met, with 4.5 ns of
   pc margin there. The dc runs at the crossings made no wrong decision, but at the locked corners the tt
   -0.25 FS run stopped with 'timestep too small' at 419.93 us, 10 ns after clk's fall, and agreement read
   13.1 % at fast_hot -0.25 FS (14.9 % at ss_high_cold -0.25 FS). Not kept.
2. The input switches at L 0.5 um and their old widths (half the charge, equal shares). 0.50 V in the quantizer
   bench but 0.43 V in the loop, with 18 and 7 wrong decisions at ss_high_cold and one in start cycle 1 at tt
   +0.25 FS. Not kept.
3. pc's window four slow stages longer (the gap between the late phases from six to ten stages, gap and late
   taps moved with it). pc was high for 15.2 ns at ss_high_cold, but the latch took up to 14.8 ns there, and 3
   of the 12 sign and weight cases were wrong. Not kept.
4. The top plates reset to vrefp, or to vdd through a PMOS alone, in place of vcm, which leaves the adder's
   differential sum as it was. The latch decided 1 mV within 2.1 and 1.5 ns at every corner tried, but the
   offset spread over the eight mismatch samples at tt rose to 12.8 and 22.1 mV, over the 10 mV of its row.
   With the reset to vrefp, an input pair of 4 x 0.5 um and cross-coupled pairs of 1 x 0.26 um the spread was
   6.2 mV and the quantizer bench met every row at all seven corners (latest decision 2.3 to 3.4 ns after pc's
   rise, pc margin 5.7 ns at tt_high_cold and 6.0 ns at ss_high_cold). In its dc runs the sums sat at 0.71 to
   0.81 V, and at slow_hot 6 and 5 decisions went against sums of 2.1 to 3.9 mV, beyond the dc bench's 2 mV
   threshold. The same slow_hot +0.25 FS deck with reltol 1e-4 made none (7 near-ties, all with their sums),
   so those decisions are the deck's tolerance on nodes near 0.8 V and not the circuit's, but the long runs
   cannot judge this circuit with their options. Agreement read 11.96 % at fast_hot -0.25 FS. Not kept.
5. Attempt 1 with the larger latch devices of attempt 4. The quantizer bench met every row at all seven corners
   (pc margin 2.96 ns at ss_high_cold_wcs, 3.86 ns at tt_high_cold) with an offset spread of 5.5 mV, and the
   eight dc runs at the locked corners made no wrong decision, with the sums at 0.55 to 0.57 V. Agreement read
   0.2 to 7.4 % in seven of them but 10.38 % at fast_hot -0.25 FS. Not kept. Its dc runs at the crossings were
   not made.

## Mend
Attempt 5 is the mend, with the model's hold mended first (doc/notes, margin of the agreement row at fast_hot): the
held output of p1 leaves out 5 to 6 % of the step that its p2 took, which the model's hold now carries, and with it
every agreement figure of attempt 5's dc runs is within 8 %. The input switches are at L 0.5 um and half the width
per unit (u at its least width, 0.15 x 0.5 um), the latch's input pair at 4 x 0.5 um and its cross-coupled devices
at 1 x 0.26 um (circuits/quantizer.sp). Figures from `signoff sim` on the working copy of that change, 2026-12-26
(schematic leaves, the first integrator extracted):

| Run | Result |
|---|---|
| quantizer bench, four locked corners and eight crossings | every row met; pc margin 2.96 ns (ss_high_cold_wcs), 2.97 ns (ss_high_cold), 3.86 ns (tt_high_cold), 6.43 to 10.70 ns elsewhere; valid 2.76 ns before p2 at ss_high_cold_wcs |
| quantizer bench, eight mismatch samples at tt | offset spread 5.50 mV, one sigma |
| dc bench, locked corners, both inputs | no wrong decision; agreement 0.04 to 7.82 % (slow_hot -0.25 FS), fast_hot 2.67 and 0.44 %; sums' common mode at least 0.547 V from cycle 8 |
| dc bench at ss_high_cold, ss_high_cold_wcs, both inputs | no wrong decision; agreement 0.30 to 5.66 %; common mode at least 0.523 V; RMS x1 83.9 to 90.8 mV, against 162 and 173 mV before |
| dc bench at tt_high_cold | no wrong decision at -0.25 FS; at +0.25 FS one, in start cycle 1 (below) |
| model bench at ss_high_cold, ss_high_cold_wcs, tt_high_cold | sndr 79.4, 79.6 and 79.5 dB (at ss_high_cold_wcs once the OTA benches' operating point was mended: doc/notes, the OTA benches' operating point) |

The CI run of commit ada4523 (`bash .ci/run` on a clean clone, 2026-12-26) gave the same figures at the locked
corners, run for run, with every spec row met.

## What stays
At tt_high_cold +0.25 FS the store missed the decision of start cycle 1. There the sums' common mode was 0.39 V as pc
rose, still climbing from power-up with the integrators' outputs, and the latch's kickback took it to 0.24 V; with
106 mV of sum the latch's set output had reached 0.8 V when pc fell, 8 ns after its rise, and the store did not take
it. From cycle 2 on the common mode was 0.47 V and up and every decision was held. The larger input pair kicks back
more than the old one (0.15 V against about 0.05 V). It is the start-up case of signoff/pending (start-up-decision),
seen now at this crossing.
