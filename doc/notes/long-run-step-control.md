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
The runs of this section were made with the decision store of kit cells, before the store's gates of
0.5 um channels (doc/notes, gates of the decision store); those of the tighter check below are of the
store as built.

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

## The tighter check, with the store as built
`make tighter NANWATCH=nanwatch.so` (reference/reference.toml, benches/reference.py with `--variant halved
--variant tighter --cycles 288`), outside CI, on commit e4a81fa: each of the 18 long runs with the deck's
own options and grid, then with the grid's spacing halved (0.5 ns), then with reltol 1e-4 (one step
tighter) and the deck's grid, all 18 points at once on one machine, nproc 8, processor "AMD EPYC"
(lscpu), 2026-12-25. The deck's runs ran under nanwatch with NANWATCH_WILD=10. Each run shared the eight
cores with up to 21 others, so its CPU is about twice what it takes alone; CI's run of the same deck is
the figure to hold against the budget (doc/notes, CPU of a CI run). The decisions and the agreement of the
deck's runs were judged with the dc bench's own functions on their records (benches/dc.py,
transistor_figures and agreement, the model's block simulations run at each corner for the latter).

The deck's own runs: all 18 go through 288 cycles.

| Run | Error | Wrong decisions | Near-ties | Agreement | Points | Iterations | CPU (s) | Wild iterates |
|---|---|---|---|---|---|---|---|---|
| fast_hot -0.25 FS | 0.00013 FS | 0 | 5 | 5.11 % | 81,470 | 314,100 | 1,091 | 1,016 |
| fast_hot +0.25 FS | 2.4e-05 FS | 0 | 4 | 0.43 % | 81,144 | 310,816 | 1,064 | 905 |
| slow_cold -0.25 FS | 0.0003 FS | 0 | 5 | 2.09 % | 79,444 | 320,017 | 1,105 | 6,999 |
| slow_cold +0.25 FS | 0.00023 FS | 0 | 4 | 2.60 % | 79,527 | 321,069 | 1,098 | 3,648 |
| slow_hot -0.25 FS | 4.4e-05 FS | 0 | 3 | 3.39 % | 80,895 | 312,357 | 1,091 | 668 |
| slow_hot +0.25 FS | 0.00019 FS | 0 | 5 | 0.91 % | 80,425 | 311,796 | 1,074 | 542 |
| tt -0.25 FS | 3.2e-05 FS | 0 | 6 | 0.54 % | 78,000 | 314,218 | 1,073 | 9,155 |
| tt +0.25 FS | 8.9e-05 FS | 0 | 6 | 0.89 % | 77,714 | 312,897 | 1,067 | 9,311 |
| tt -0.25 FS, sample 1 | 0.00017 FS | 0 | 78 | (no model) | 77,460 | 306,145 | 1,084 | 2,520 |
| tt -0.25 FS, sample 2 | 4.7e-05 FS | 0 | 65 | (no model) | 77,174 | 301,031 | 1,083 | 739 |
| tt -0.25 FS, sample 3 | 8.8e-05 FS | 0 | 73 | (no model) | 76,154 | 304,843 | 1,059 | 687 |
| tt -0.25 FS, sample 4 | 3.5e-05 FS | 0 | 68 | (no model) | 76,628 | 305,690 | 1,056 | 669 |
| tt +0.25 FS, sample 1 | 9.3e-05 FS | 0 | 67 | (no model) | 77,434 | 305,756 | 1,065 | 2,490 |
| tt +0.25 FS, sample 2 | 0.00011 FS | 0 | 71 | (no model) | 77,047 | 300,522 | 1,048 | 743 |
| tt +0.25 FS, sample 3 | 8.1e-05 FS | 1 | 71 | (no model) | 76,419 | 305,558 | 1,048 | 736 |
| tt +0.25 FS, sample 4 | 0.00011 FS | 0 | 68 | (no model) | 76,890 | 307,326 | 1,052 | 680 |
| tt -0.25 FS (dc_start) | 3.3e-05 FS | 0 | 4 | (no model) | 77,951 | 314,924 | 1,066 | 9,399 |
| tt +0.25 FS (dc_start) | 8.9e-05 FS | 0 | 6 | (no model) | 77,652 | 312,448 | 1,072 | 9,442 |

The one wrong decision (tt +0.25 FS, sample 3) is in start cycle 2: the adder's sum is -278 mV, but its
common mode at the latch input is 0.20 V, since the integrators' outputs are still starting; the
StrongARM's reset output starts to rise 6 ns after pc and reaches 1.0 V only as pc falls, and the store,
pulled halfway (v - vb from 1.2 to 0.48 V), falls back to its old state. The same happens in the halved
run of that sample, and in the reltol 1e-4 run of fast_hot +0.25 FS at a common mode of 0.11 V: it is
the circuit's start-up, not the step. With the kit cells' faster store, the step grid's run of sample 1
at -0.25 FS had one such cycle (common mode 0.16 V). The row decisions_mismatch stays open with it.

Compared with the deck's runs (benches/reference.py's comparison, the variant's record taken as the
finer one, so a bit that differs where the variant's sum is beyond the dc bench's threshold is a miss):

| Run | Grid halved: misses | x1 apart in step, at most (mV) | points, CPU (s) | reltol 1e-4: misses | x1 apart in step, at most (mV) | points, CPU (s) |
|---|---|---|---|---|---|---|
| fast_hot -0.25 FS | 1 (cycle 228) | 0.18 | 88,013, 1,126 | 1 (cycle 0 x1 1.60 mV) | 1.60 | 185,250, 2,198 |
| fast_hot +0.25 FS | 0 | 0.03 | 87,958, 1,132 | 1 (cycle 0 x1 2.61 mV) | 2.61 | 184,039, 2,182 |
| slow_cold -0.25 FS | 1 (cycle 123) | 0.21 | 88,715, 1,184 | 1 (cycle 2) | 0.20 | 173,357, 2,064 |
| slow_cold +0.25 FS | 1 (cycle 278) | 0.27 | 88,991, 1,166 | 1 (cycle 133) | 0.33 | 173,076, 2,061 |
| slow_hot -0.25 FS | 0 | 0.03 | 94,356, 1,174 | 0 | 0.22 | 174,470, 2,096 |
| slow_hot +0.25 FS | 0 | 0.03 | 93,759, 1,269 | 1 (cycle 81) | 0.46 | 174,811, 2,071 |
| tt -0.25 FS | 2 (cycles 107, 174) | 0.37 | 84,999, 1,144 | 1 (cycle 67) | 0.56 | 176,779, 2,109 |
| tt +0.25 FS | 0 | 0.02 | 85,253, 1,125 | 2 (cycles 8, 45) | 0.94 | 176,975, 2,163 |
| tt -0.25 FS, sample 1 | 0 | 0.31 | 84,737, 1,088 | 0 | 0.56 | 179,096, 2,234 |
| tt -0.25 FS, sample 2 | 0 | 0.25 | 84,397, 1,060 | 0 | 0.74 | 176,159, 2,238 |
| tt -0.25 FS, sample 3 | 0 | 0.25 | 82,397, 1,056 | 0 | 0.51 | 177,926, 2,262 |
| tt -0.25 FS, sample 4 | 0 | 0.08 | 82,696, 1,040 | 0 | 0.75 | 176,908, 2,239 |
| tt +0.25 FS, sample 1 | 0 | 0.02 | 84,485, 1,103 | 0 | 0.76 | 179,563, 2,229 |
| tt +0.25 FS, sample 2 | 0 | 0.05 | 84,283, 1,071 | 1 (cycle 1 x1 1.14 mV) | 1.14 | 176,676, 2,251 |
| tt +0.25 FS, sample 3 | 0 | 0.04 | 82,424, 1,050 | 0 | 0.20 | 177,539, 2,243 |
| tt +0.25 FS, sample 4 | 0 | 0.05 | 82,631, 1,037 | 1 (cycle 1 x1 1.15 mV) | 1.15 | 176,740, 2,201 |
| tt -0.25 FS (dc_start) | 1 (cycle 197) | 0.35 | 84,924, 1,123 | 1 (cycle 67) | 0.56 | 176,727, 2,151 |
| tt +0.25 FS (dc_start) | 0 | 0.02 | 85,249, 1,111 | 2 (cycles 8, 48) | 0.95 | 176,875, 2,148 |

Every variant run goes through 288 cycles. Where a run misses, x1 was within 0.6 mV up to the miss, but
x2 had drifted apart: in tt -0.25 FS the halved run's x2 moves away from the deck's by about 0.06 mV a
cycle from the start, 6.0 mV by cycle 105, so the adder's sums differ by 4.6 mV and the deck decides a
sum of -0.5 mV where the halved run has +4.2 mV (at +0.25 FS the drift is about 0.003 mV a cycle). The
reltol 1e-4 runs depart at the same cycles as the reference of the next section (tt +0.25 FS cycles 8
and 45) and at fast_hot in the first p2, where the start from 0 V is resolved 1.6 to 2.6 mV apart. So
the step grid holds the latch's decisions (no run stops or stores against the StrongARM once the loop
has started), while the deck's reltol 1e-3 resolves the second integrator's and the adder's floating
charges only to a few mV over a hundred cycles. A reltol of 1e-4 would cost about twice the CPU (2,061 to
2,262 s against 1,037 to 1,269 s here), over CI's budget. Three of the variant runs (tt -0.25 FS and
tt +0.25 FS sample 3 at reltol 1e-4, tt +0.25 FS sample 1 halved) wrote one time twice at a breakpoint,
which benches/reference.py's reader drops; the deck's own 18 runs did not.

## The tighter check with the CMFB's Cs = Cc
`make tighter NANWATCH=nanwatch.so` again, outside CI, on commit a47c698 (the CMFB's Cs raised to 100 fF, doc/notes,
common mode of the loop's start-up), the three signoff sim commands of the target at once beside `make reference`
on the same eight-core "AMD EPYC" machine, 2026-12-25, so that up to 22 runs shared its cores. The last column
but one is ngspice's analysis time, which is elapsed time: with the cores shared it is about three times a
run's CPU, so it is no figure for the budget. The decisions were judged with the dc bench's own functions on
the records (benches/dc.py, transistor_figures), without the model.

The deck's own runs: all 18 go through 288 cycles, and none makes a wrong decision; the start-up cycle that
decisions_mismatch caught (tt +0.25 FS, sample 3, cycle 2) is now decided and held.

| Run | Error | Wrong decisions | Near-ties | Points | Iterations | analysis time (s), elapsed | Wild iterates |
|---|---|---|---|---|---|---|---|
| fast_hot -0.25 FS | 0.00019 FS | 0 | 11 | 81,244 | 313,115 | 1,585 | 857 |
| fast_hot +0.25 FS | 5.7e-05 FS | 0 | 0 | 81,161 | 311,043 | 1,560 | 930 |
| slow_cold -0.25 FS | 0.0003 FS | 0 | 2 | 79,471 | 320,250 | 1,589 | 7,009 |
| slow_cold +0.25 FS | 0.00023 FS | 0 | 4 | 79,614 | 321,274 | 1,597 | 3,660 |
| slow_hot -0.25 FS | 4.4e-05 FS | 0 | 2 | 80,842 | 312,173 | 1,546 | 590 |
| slow_hot +0.25 FS | 0.00019 FS | 0 | 5 | 80,532 | 311,976 | 1,575 | 486 |
| tt -0.25 FS | 1.1e-05 FS | 0 | 0 | 77,879 | 314,388 | 1,581 | 9,414 |
| tt +0.25 FS | 0.00015 FS | 0 | 3 | 77,677 | 312,089 | 1,608 | 9,372 |
| tt -0.25 FS, sample 1 | 0.00018 FS | 0 | 70 | 77,711 | 306,744 | 1,493 | 2,198 |
| tt -0.25 FS, sample 2 | 4.5e-05 FS | 0 | 72 | 77,142 | 300,563 | 1,487 | 704 |
| tt -0.25 FS, sample 3 | 5.5e-05 FS | 0 | 68 | 76,398 | 305,541 | 1,490 | 701 |
| tt -0.25 FS, sample 4 | 6.4e-05 FS | 0 | 64 | 76,800 | 306,527 | 1,521 | 557 |
| tt +0.25 FS, sample 1 | 0.00015 FS | 0 | 75 | 77,367 | 305,043 | 1,499 | 2,370 |
| tt +0.25 FS, sample 2 | 0.00019 FS | 0 | 80 | 76,984 | 298,156 | 1,432 | 748 |
| tt +0.25 FS, sample 3 | 2.8e-05 FS | 0 | 68 | 76,382 | 305,330 | 1,520 | 740 |
| tt +0.25 FS, sample 4 | 0.00013 FS | 0 | 66 | 76,578 | 305,492 | 1,501 | 652 |
| tt -0.25 FS (dc_start) | 1.4e-05 FS | 0 | 2 | 77,859 | 314,280 | 1,546 | 9,432 |
| tt +0.25 FS (dc_start) | 9.9e-05 FS | 0 | 5 | 77,653 | 312,121 | 1,548 | 9,420 |

All 18 runs with the grid halved went through 288 cycles as well. Of the runs at reltol 1e-4, which ran
last, the first to end was fast_hot +0.25 FS, which stopped with 'timestep too small' at 80.0955 us as pc
fell in cycle 20 (the first stop in any variant of this check since the store's gates). Its wild iterates
named the StrongARM's reset, and the check was stopped there, its other reltol 1e-4 runs unfinished, to try
reset devices of 0.5 um channels; with them the deck's own tt +0.25 FS run stopped in CI, so they were not
kept (doc/notes, reset of the StrongARM). The reltol 1e-4 runs of this commit's circuit other than fast_hot
+0.25 FS were not run to their end, and the reference was not run on it.

## Wild iterates
Counted by tools/wild_count.py from the logs of the deck's own runs above (nanwatch's WILD lines, a device
evaluation with a terminal beyond 10 V; the span is the 5 ns after clk's fall or rise in which it falls):

| Runs | Wild iterates a run | Where |
|---|---|---|
| tt +-0.25 FS and dc_start | 9,155 to 9,442 | 8,434 to 8,476 at clk rise +5 to 10 ns, p2's fall (the quantizer's and the integrators' switches, the clock's p2b, n2, pc and p2 drivers), about 30 in each cycle |
| slow_cold +-0.25 FS | 3,648 and 6,999 | 3,086 and 6,362 at clk fall +5 to 10 ns, p1's fall before the decision window (the clock's n1, n1b, p1 and p1b drivers, the switches they drive) |
| tt samples 1 at +-0.25 FS | 2,490 and 2,520 | 1,563 and 1,650 at clk rise +15 to 20 ns, p1e's and p1's rise (the clock's p1eb, n1, n1b and p1b drivers, the switches they drive) |
| the other ten | 542 to 1,016 | most of them 10 to 25 ns after clk's fall, over pc's fall and p2e's rise (the clock's p2e and p2eb drivers, the integrators' switches), the rest at clk's rise (the p1eb driver) |

The store, dout's driver and the reference selects, where the fatal iterates were, now throw at most 16 in
a run. The runs before the store's gates, with the wire loads alone, had thrown 374 to 13,136 each within
their first 25 minutes, two of them stopping (doc/notes, gates of the decision store). What is left comes
from the clock's phase drivers, kit cells of 0.13 um channels driving the switches' gates, at the two
edges where no grid holds the step (p2's fall at clk's rise, and p1's fall at slow_cold, 1 to 3 ns before
its decision window opens). No run stops on them and none stores a decision against its StrongARM, but a
run that throws thousands of them is not proof against a stop: it stays open as wild-iterates in
signoff/pending, with the clock drivers of longer channels sized for their edges as the next step.

## Reference
`make reference` (benches/reference.py through reference/reference.toml), outside CI: the first 64
cycles at tt and fast_hot for both inputs, once with the deck's options and its grid, and once with a
2 ns maximum step everywhere, reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15 (ten times tighter
than the deck's reltol and ngspice's defaults) and a grid four times finer (0.25 ns). Near-ties of the
reference are sums within the dc bench's threshold (2 mV at these corners).

With the store as built (commit e4a81fa, `make reference` run after the tighter check, the four points at
once on the eight-core "AMD EPYC" machine, for part of the time beside the tighter check's last runs):

| Run | Deck's options: CPU (s), points, iterations | Reference: CPU (s), points, iterations | Comparison |
|---|---|---|---|
| tt -0.25 FS | 87, 17,302, 69,743 | 687, 185,600, 480,170 | all 64 cycles in step, same bits, x1 within 0.56 mV |
| tt +0.25 FS | 86, 17,238, 69,792 | 701, 185,520, 478,980 | misses in cycles 8 and 45 (bits), in step again in between; 10 cycles compared, 54 out of step |
| fast_hot -0.25 FS | 91, 18,074, 69,860 | 670, 185,870, 476,290 | x1 1.62 mV apart at the end of the first p2, out of step for the other 63 cycles |
| fast_hot +0.25 FS | 83, 18,037, 69,214 | 702, 185,970, 475,250 | x1 2.64 mV apart at the end of the first p2, out of step for the other 63 cycles |

The reference's points and iterations are the bench's figures to four digits. Before the store's gates,
with the kit cells' store (corner netlists of the CI run of 002d8b9, "Intel(R) Xeon(R) Processor", sharing
as in the runs above), the same comparison had the same misses at tt and x1 1.90 and 3.12 mV apart at
fast_hot:

| Run | Deck's options: CPU (s), points, iterations | Reference: CPU (s), points, iterations | Comparison |
|---|---|---|---|
| tt -0.25 FS | 104, 16,788, 68,647 | 808, 185,177, 478,426 | all 64 cycles in step, same bits, x1 within 0.57 mV |
| tt +0.25 FS | 97, 16,731, 68,146 | 787, 185,131, 477,067 | misses in cycles 8 and 45 (bits), in step again in between; 10 cycles compared, 54 out of step |
| fast_hot -0.25 FS | 118, 17,490, 67,817 | 845, 185,404, 473,708 | x1 1.90 mV apart at the end of the first p2, out of step for the other 63 cycles |
| fast_hot +0.25 FS | 98, 17,396, 66,643 | 788, 185,302, 471,952 | x1 3.12 mV apart at the end of the first p2, out of step for the other 63 cycles |

In that earlier run the tt +0.25 FS bench stopped on its reference record, in which ngspice wrote one
time twice at a breakpoint of the finer grid; its comparison above is benches/reference.py's on the two
records, read with the reader that now drops a repeated time (a time that goes back still fails).

So the deck's options do not reproduce the reference, in two ways:
- In cycle 8 at tt +0.25 FS (the earlier run) the reference's sum is +4.26 mV and the deck's -3.96 mV, from x1 and x2
  within 0.4 and 1.4 mV of each other, and each run decided with its own sum. Over cycles 5 to 7 the
  deck's sums are 16 to 19% larger than the reference's and its latch input common mode 10 to 37 mV
  higher: the adder's floating nodes are resolved to several mV only with reltol 1e-3, which is more
  than the 2 mV that the near-tie threshold allows.
- At fast_hot the first p2 ends with x1 1.6 to 3.1 mV apart: the start from 0 V (supplies ramped in 1 us,
  the bias and the CMFB starting) is resolved differently, and in cycle 2 the deck's StrongARM did not
  decide at a latch input common mode of 0.10 V where the reference's decided +1, so the two loops take
  different paths and their states do not come within 1 mV again in 64 cycles. One attempt: a second
  grid source with a breakpoint every 10 ns over the first 12 us (1,199 breakpoints) made the deck decide
  cycle 2 as the reference does and follow its path within about 2 mV, but x1 still ended the first p2
  3.49 mV from the reference's (kit cells' store) (22,348 points for 64 cycles against 17,396), so it was not kept.

Both are differences of the simulation's accuracy on the adder's floating nodes and on the start, not
of the decisions that the step grid was made for: with the grid no run stores a decision against its
StrongARM once started (the tighter check above). The tighter check's reltol 1e-4 runs part from the
deck's at the same cycles of tt +0.25 FS (8 and 45). This item stays open as long-run-reference in signoff/pending.

## The tighter check and the reference on the redrawn layout
`make tighter NANWATCH=nanwatch.so` (its three signoff sim commands at once) beside `make reference`, outside CI,
on commit 76365fb (the layout with guard rings and interdigitated mirrors, the StrongARM's output inverters of
0.5 um channels at minimum widths), on the eight-core "AMD EPYC" machine, 2026-12-25, so that up to 22 runs shared
its cores (and, for the last 40 minutes, a CI run). Analysis times are elapsed times under that sharing, about three
times a run's CPU. For 83 s the eight reltol 1e-4 runs still going were stopped with SIGSTOP so that the CI run's dc
benches could end within their 30 minutes; that changes no figure but their elapsed times. The decisions were judged
with the dc bench's functions on the records (benches/dc.py, transistor_figures), without the model, and the wild
iterates are nanwatch's WILD lines (a device evaluation with a terminal beyond 10 V).

Every run of the three variants went through its 288 cycles: the 18 deck runs, the 18 with the grid halved and the
18 at reltol 1e-4, among them fast_hot +0.25 FS, which stopped at 80.1 us on commit a47c698. The deck's own runs
repeat the CI run of 76365fb point for point:

| Run | Error | Wrong decisions | Near-ties | Points | Iterations | analysis time (s), elapsed | Wild iterates | Grid halved: wrong decisions, points |
|---|---|---|---|---|---|---|---|---|
| fast_hot -0.25 FS | 4.9e-05 FS | 0 | 4 | 83,641 | 323,560 | 1,224 | 541 | 0, 92,053 |
| fast_hot +0.25 FS | 2.6e-05 FS | 0 | 2 | 83,292 | 322,474 | 1,218 | 722 | 0, 91,688 |
| slow_cold -0.25 FS | 0.00026 FS | 0 | 0 | 77,990 | 313,378 | 1,178 | 1,008 | 0, 87,299 |
| slow_cold +0.25 FS | 0.00038 FS | 0 | 5 | 77,871 | 311,868 | 1,156 | 1,133 | 0, 87,201 |
| slow_hot -0.25 FS | 8e-05 FS | 0 | 1 | 80,344 | 310,528 | 1,155 | 3,002 | 0, 93,541 |
| slow_hot +0.25 FS | 0.00013 FS | 0 | 5 | 80,189 | 307,621 | 1,171 | 2,747 | 0, 93,243 |
| tt -0.25 FS | 0.00019 FS | 0 | 2 | 77,931 | 312,581 | 1,194 | 2,873 | 0, 86,423 |
| tt +0.25 FS | 0.00041 FS | 0 | 3 | 77,780 | 312,802 | 1,190 | 3,638 | 0, 86,519 |
| tt -0.25 FS, sample 1 | 8.2e-05 FS | 0 | 71 | 78,559 | 308,927 | 1,165 | 545 | 0, 87,902 |
| tt +0.25 FS, sample 1 | 0.00012 FS | 0 | 76 | 78,788 | 309,851 | 1,195 | 597 | 0, 88,075 |
| tt -0.25 FS, sample 2 | 0.00035 FS | 0 | 69 | 78,400 | 307,880 | 1,145 | 444 | 0, 86,707 |
| tt +0.25 FS, sample 2 | 0.00031 FS | 0 | 74 | 78,537 | 309,257 | 1,202 | 1,304 | 0, 87,405 |
| tt -0.25 FS, sample 3 | 2.4e-05 FS | 0 | 67 | 77,264 | 306,490 | 1,168 | 647 | 0, 84,741 |
| tt +0.25 FS, sample 3 | 0.00016 FS | 0 | 77 | 77,347 | 306,865 | 1,157 | 1,113 | 0, 85,256 |
| tt -0.25 FS, sample 4 | 6.6e-05 FS | 0 | 75 | 79,638 | 318,037 | 1,199 | 1,945 | 0, 87,031 |
| tt +0.25 FS, sample 4 | 0.00017 FS | 0 | 68 | 79,363 | 316,664 | 1,201 | 2,094 | 0, 87,230 |
| tt -0.25 FS (dc_start) | 0.00018 FS | 0 | 3 | 78,018 | 312,885 | 1,178 | 2,942 | 0, 86,529 |
| tt +0.25 FS (dc_start) | 0.00042 FS | 0 | 3 | 77,905 | 312,938 | 1,184 | 3,544 | 0, 86,603 |

Compared with the deck's runs (benches/reference.py's comparison, the variant's record taken as the finer one, so
a bit that differs where the variant's sum is beyond the dc bench's threshold is a miss; after a miss or a near-tie
that went the other way, cycles count as compared again only once x1 and x2 come within 1 mV):

| Run | Grid halved: misses | cycles compared | x1 apart in step, at most (mV) | reltol 1e-4: misses | cycles compared | x1 apart in step, at most (mV) | reltol 1e-4: points, wrong decisions, wild iterates |
|---|---|---|---|---|---|---|---|
| fast_hot -0.25 FS | 1 (cycle 153) | 154 | 0.11 | 1 (cycle 0 x1 1.74 mV) | 1 | 1.74 | 186,614, 0, 107 |
| fast_hot +0.25 FS | 0 | 77 | 0.39 | 1 (cycle 0 x1 2.79 mV) | 1 | 2.79 | 184,614, 0, 364 |
| slow_cold -0.25 FS | 0 | 288 | 0.16 | 1 (cycle 4) | 5 | 0.08 | 173,065, 0, 191 |
| slow_cold +0.25 FS | 2 (cycles 187, 264) | 222 | 0.17 | 1 (cycle 0) | 1 | 0.00 | 173,676, 0, 147 |
| slow_hot -0.25 FS | 1 (cycle 193) | 194 | 0.09 | 0 | 5 | 0.11 | 174,619, 0, 18 |
| slow_hot +0.25 FS | 0 | 288 | 0.01 | 1 (cycle 1) | 2 | 0.15 | 175,470, 1, 24 |
| tt -0.25 FS | 1 (cycle 142) | 143 | 0.33 | 1 (cycle 0) | 1 | 0.00 | 180,397, 0, 0 |
| tt +0.25 FS | 0 | 288 | 0.10 | 1 (cycle 0) | 1 | 0.00 | 179,876, 0, 2 |
| tt -0.25 FS, sample 1 | 0 | 279 | 0.13 | 0 | 97 | 0.21 | 179,100, 0, 21 |
| tt +0.25 FS, sample 1 | 0 | 281 | 0.05 | 0 | 134 | 0.16 | 179,091, 0, 6 |
| tt -0.25 FS, sample 2 | 0 | 103 | 0.14 | 0 | 1 | 0.00 | 179,095, 0, 3 |
| tt +0.25 FS, sample 2 | 0 | 284 | 0.02 | 0 | 1 | 0.00 | 178,339, 0, 8 |
| tt -0.25 FS, sample 3 | 0 | 102 | 0.29 | 0 | 1 | 0.00 | 178,794, 0, 11 |
| tt +0.25 FS, sample 3 | 0 | 268 | 0.02 | 0 | 1 | 0.00 | 178,926, 0, 12 |
| tt -0.25 FS, sample 4 | 0 | 209 | 0.36 | 0 | 1 | 0.00 | 179,427, 0, 7 |
| tt +0.25 FS, sample 4 | 0 | 14 | 0.04 | 0 | 92 | 0.60 | 179,564, 0, 0 |
| tt -0.25 FS (dc_start) | 1 (cycle 62) | 63 | 0.17 | 1 (cycle 62) | 63 | 0.52 | 180,400, 0, 0 |
| tt +0.25 FS (dc_start) | 0 | 209 | 0.12 | 1 (cycle 40) | 41 | 0.76 | 180,062, 0, 0 |

At reltol 1e-4 most runs part from the deck's in the start cycles: at tt and slow_cold +0.25 FS in cycle 0, where the
latch input's common mode is near 0 V and neither run decides, so the bit is the store's state from power-up, which
the two step sequences resolve differently; at fast_hot x1 ends the first p2 1.7 and 2.8 mV apart, as before. In the
mismatch samples the first bit goes the other way at a near-tie of the samples' 43 mV threshold. The comparison
then says little past the start. The grid halved stays in step much longer (14 to 288 cycles) and parts at single
bits late in the runs.

The reltol 1e-4 run of slow_hot +0.25 FS made one wrong decision, in start cycle 1: the latch input's common mode was
0.25 V, the StrongARM decided just as pc fell, and the store did not take the decision. The deck's run of the same
point decided 2.5 ns before pc fell at 0.24 V. So the start cycle in which the latch input's common mode crosses
about 0.25 V at slow_hot is a decision that the circuit can lose, whatever the step (doc/notes, reset of the StrongARM):
the start-up is open as start-up-decision in signoff/pending.

`make reference` on the same commit (the first 64 cycles at tt and fast_hot for both inputs; the deck's options
against a 2 ns maximum step, reltol 1e-4, abstol 1e-13, vntol 1e-7, chgtol 1e-15 and a grid four times finer):

| Run | Deck's options: CPU (s), points, iterations | Reference: CPU (s), points, iterations | Comparison |
|---|---|---|---|
| tt -0.25 FS | 274, 17,316, 69,667 | 1,772, 185,969, 479,750 | cycle 0's bit differs (the store's power-up state; neither decides), out of step for the other 63 cycles |
| tt +0.25 FS | 273, 17,339, 69,852 | 1,787, 185,808, 478,743 | the same |
| fast_hot -0.25 FS | 285, 18,609, 72,015 | 1,782, 186,553, 475,730 | x1 1.75 mV apart at the end of the first p2, out of step for the other 63 cycles |
| fast_hot +0.25 FS | 291, 18,543, 71,821 | 1,769, 186,496, 476,085 | x1 2.80 mV apart at the end of the first p2, out of step for the other 63 cycles |

The CPU columns are ngspice's analysis times, elapsed under the sharing above. The reference thus no longer shows
the deck following it over the first 64 cycles at tt, since the power-up state of the store comes out the other
way in the fine-step run; a comparison from a common state after the start is what it would take.

The wild iterates of the deck's runs (tools/wild_count.py on three of them): tt +0.25 FS 3,638, most at clk rise +5
ns (p2's fall: the clock's n2b, n2 and p2 drivers) and clk fall +5 ns; slow_hot -0.25 FS 3,002, most at clk fall +5
ns (p1's fall: the clock's n1, n1b and p1b drivers); fast_hot -0.25 FS 541, spread over the integrators' switches and
the clock's drivers. In those three the quantizer accounts for 48 to 462 of them. All 18 deck runs throw 444 to 3,638 each, against
486 to 9,432 on a47c698.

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
