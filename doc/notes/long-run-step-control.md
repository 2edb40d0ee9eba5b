# Step control of the long runs

## Failure
With the long runs' options (trapezoidal, reltol 1e-3, default chgtol, 40 ns maximum step) the dc bench
counted 16 to 45 wrong decisions in every long run that went through, nearly all the store losing the
StrongARM's decision in the one step of about 0.6 ns that carries pc's fall and p2's rise, and four of
the 18 runs stopped with 'timestep too small' (CI run of 002d8b9: doc/notes, CPU of a CI run).

## Cause
The step control judges each device's charge against reltol times the larger of the charge and chgtol
(1e-14 C), and the latch's nodes swing charges under chgtol, so nothing in it sees the SR latch's reset
when pc falls, nor the decision that the latch takes; the Newton solve of a step that carries the whole
edge can land the store in its other state, and its wild iterates end some runs (the kit's ngspice
notes, and the design review, S7).

## Where the edges are
From the loop records of the dc runs of the CI run of 002d8b9 (ns after clk falls, cycles 8 to 287,
earliest to latest over the runs at each corner, +-0.25 FS, mismatch samples and dc_start at tt included):

| Corner | pc rises | StrongARM decides (set or reset high) | pc falls, p2 rises |
|---|---|---|---|
| tt | 7.98 to 8.45 | 8.5 to 15.4 | 17.9 to 18.7 |
| fast_hot | 7.68 to 8.17 | 8.3 to 11.3 | 17.7 to 18.3 |
| slow_cold | 9.09 to 9.73 | 11.1 to 13.9 | 20.5 to 21.0 |
| slow_hot | 11.41 to 11.47 | 12.5 to 18.8 | 26.2 to 27.4 |

## Fix
A step grid (benches/step_grid.py): one PWL source on a node of its own, repeated every clock cycle, with
a breakpoint every 1 ns over two windows after each clk fall at the run's corner, one over pc's rise and
the decision and one over pc's fall and p2's rise. The dc bench writes the corner's grid into each long
run's deck. ngspice cuts every step to land on a breakpoint and restarts at a tenth of the interval, so
the step stays under about half a nanosecond there. The windows:

| Corner | Decision window (ns) | pc's fall window (ns) | Breakpoints a cycle |
|---|---|---|---|
| tt | 7.5 to 12.5 | 17.5 to 19.5 | 9 |
| fast_hot | 7 to 12 | 17 to 19 | 9 |
| slow_cold | 8.5 to 14.5 | 20 to 22 | 10 |
| slow_hot | 11 to 19 | 25.5 to 28.5 | 13 |

The decision window does not reach the latest decisions at tt (15.4 ns, a near-tie of a mismatch sample):
a late decision of a near-tie is not where the store flipped.

clockgen_long keeps the dc run's tolerances and maximum step without the grid: the grid holds the
latch's edges, which that bench does not hold, and the clock generator alone ran its 1000 cycles at every
corner without it (the CI run of 002d8b9).

## Runs
Runs of the dc bench outside CI on the corner netlists of the CI run of 002d8b9, nproc 8, processor
"Intel(R) Xeon(R) Processor", each sharing the machine with a CI run and up to four other runs, so their
CPU is higher than alone (the same tt +0.25 FS deck took 333 s alone in CI). Wrong decisions are judged
with the dc bench's thresholds (2 mV at the nominal corners, 43 mV in the sample).

| Grid | Run | Result | Wrong decisions | Accepted points | Newton iterations | CPU (s) |
|---|---|---|---|---|---|---|
| none (CI run of 002d8b9) | tt +0.25 FS | 4.4e-06 FS | 24 | 62,812 | 266,715 | 333 |
| 1 ns from 7 to 28 ns at every corner | tt +0.25 FS | 0.00024 FS | 0 | 88,872 | 331,798 | 685 |
| same | fast_hot +0.25 FS | 0.00028 FS | 0 | 93,361 | 340,171 | 715 |
| same | slow_cold +0.25 FS (stopped at 220.7 us without a grid) | 0.00035 FS | 0 | 89,589 | 332,099 | 705 |
| per corner, as kept | tt -0.25 FS | 1.1e-05 FS | 0 | 75,433 | 308,164 | 624 |
| same | fast_hot +0.25 FS | 0.00038 FS | 0 | 78,072 | 298,557 | 576 |
| same | slow_cold -0.25 FS (stopped at 95.7 us without a grid) | 0.00013 FS | 0 | 77,574 | 309,879 | 638 |
| same | slow_hot -0.25 FS (stopped at 494.2 us without a grid) | 4.6e-05 FS | 0 | 78,861 | 304,534 | 603 |
| same | tt +0.25 FS, mismatch sample 1 (stopped at 29.3 us without a grid) | 0.00011 FS | 0 | 75,068 | 297,924 | 630 |

The per-corner grid costs about 20% more points than no grid, against about 42% for the grid over the
whole 7 to 28 ns at every corner.

## Reference
`make reference` (benches/reference.py through reference/reference.toml), outside CI: the first 64
cycles at tt and fast_hot for both inputs, once with the deck's options and its grid, and once with a
2 ns maximum step everywhere, reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15 (ten times tighter
than the deck's reltol and ngspice's defaults) and a grid four times finer (0.25 ns). Near-ties of the
reference are sums within the dc bench's threshold (2 mV at these corners). Same machine and sharing as
above.

| Run | Deck's options: CPU (s), points, iterations | Reference: CPU (s), points, iterations | Comparison |
|---|---|---|---|
| tt -0.25 FS | 104, 16,788, 68,647 | 808, 185,177, 478,426 | all 64 cycles in step, same bits, x1 within 0.57 mV |
| tt +0.25 FS | 97, 16,731, 68,146 | 787, 185,131, 477,067 | misses in cycles 8 and 45 (bits), in step again in between; 10 cycles compared, 54 out of step |
| fast_hot -0.25 FS | 118, 17,490, 67,817 | 845, 185,404, 473,708 | x1 1.90 mV apart at the end of the first p2, out of step for the other 63 cycles |
| fast_hot +0.25 FS | 98, 17,396, 66,643 | 788, 185,302, 471,952 | x1 3.12 mV apart at the end of the first p2, out of step for the other 63 cycles |

The tt +0.25 FS bench stopped on its reference record, in which ngspice wrote one time twice at a
breakpoint of the finer grid; its comparison above is benches/reference.py's on the two records, read
with the reader that now drops a repeated time (a time that goes back still fails).

So the deck's options do not reproduce the reference, in two ways:
- In cycle 8 at tt +0.25 FS the reference's sum is +4.26 mV and the deck's -3.96 mV, from x1 and x2
  within 0.4 and 1.4 mV of each other, and each run decided with its own sum. Over cycles 5 to 7 the
  deck's sums are 16 to 19% larger than the reference's and its latch input common mode 10 to 37 mV
  higher: the adder's floating nodes are resolved to several mV only with reltol 1e-3, which is more
  than the 2 mV that the near-tie threshold allows.
- At fast_hot the first p2 ends with x1 2 to 3 mV apart: the start from 0 V (supplies ramped in 1 us,
  the bias and the CMFB starting) is resolved differently, and in cycle 2 the deck's StrongARM did not
  decide at a latch input common mode of 0.10 V where the reference's decided +1, so the two loops take
  different paths and their states do not come within 1 mV again in 64 cycles. One attempt: a second
  grid source with a breakpoint every 10 ns over the first 12 us (1,199 breakpoints) made the deck decide
  cycle 2 as the reference does and follow its path within about 2 mV, but x1 still ended the first p2
  3.49 mV from the reference's (22,348 points for 64 cycles against 17,396), so it was not kept.

Both are differences of the simulation's accuracy on the adder's floating nodes and on the start, not
of the decisions that the step grid was made for: with the grid no run stores a decision against its
StrongARM once started (below). This item stays open as long-run-reference in signoff/pending.

## The latch's clock with margin
The quantizer bench now prints, in each of its 14 cases, pc's high time, the StrongARM's decision after
pc rises, the time from pc's fall to p2e's rise, and whether the store held through pc's fall (the bit in
the middle of p2 against dout 0.3 ns before pc falls). `signoff sim signoff/suwara.toml quantizer` at
each corner, this change (reltol 1e-5 and gear, as that bench runs):

| Corner | pc high (ns) | latest decision after pc rises (ns) | margin (ns) | pc's fall to p2e's rise (ns) | cases held through pc's fall |
|---|---|---|---|---|---|
| tt | 10.39 | 3.25 | 7.14 | -3.30 | 14 of 14 |
| slow_cold | 11.65 | 3.75 | 7.90 | -3.45 | 14 of 14 |
| slow_hot | 15.46 | 3.47 | 12.00 | -4.85 | 14 of 14 |
| fast_hot | 10.29 | 3.62 | 6.67 | -3.37 | 14 of 14 |

The latest decision is that of the 1 mV cases of x2, whose latch input (about 0.7 mV) is under the dc
bench's 2 mV near-tie threshold, so a sum at the threshold decides sooner. p2e rises 3.3 to 4.9 ns before
pc falls at every corner: the StrongARM resets in p2e, as the reference selects start to close, and the
store holds its decision through it in every case. The timing is unchanged; the long runs judge it by
wrong_decisions.
