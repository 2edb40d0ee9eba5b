# Reset of the StrongARM

## Failure
In the tighter check on commit a47c698 (the CMFB's Cs = Cc; doc/notes, step control of the long runs), the
long run of fast_hot +0.25 FS with reltol 1e-4 (one step tighter than the deck's) stopped with 'timestep too
small' at 80.0955 us, in cycle 20, 17.8 ns after clk's fall, as pc fell. The same run with the deck's reltol
1e-3 and with the grid halved went through 288 cycles; on commit e4a81fa, before the CMFB change, the reltol
1e-4 run had gone through as well. So the tighter tolerance did not cause the stop: it moved it onto this run.

## Cause
The run ran under nanwatch with NANWATCH_WILD=10. It threw 4 wild iterates in its first 80 us (the SR latch's
NOR gates and the StrongARM's output inverter at 13 V, at 25.4 us), then at 80.0959642 us one Newton iterate
put the StrongARM's outputs and their kit-cell inverters at 4,566 and 9,128 V, the pc NOR3's series node at
2,623 V and the SR latch's inputs at 22 and 38 V, and the next iterates went to 1e12 V and NaN. The StrongARM's
reset devices were PMOS of 0.13 um channels (1 um and 0.3 um wide) that pull its outputs and its xp and xn
nodes, about 2 fF each, to the supply in tens of picoseconds as pc falls: the fastest edge of the loop, and
one that the step grid (1 ns breakpoints at fast_hot from 17 to 19 ns after clk's fall) holds only to about
0.1 to 0.4 ns.

## Attempt: reset devices of 0.5 um channels, not kept
The reset has all of p2 to end, so its four PMOS were given 0.5 um channels: 0.5 um wide on xp and xn and
0.15 um on the outputs, which keeps xp and xn resetting about three times faster than the outputs (W/L 1
against 0.3, as before 7.7 against 2.3), the order that an earlier fix set (doc/notes, the quantizer's latch
reset), at about twice the old devices' gate area on pc. A 24-cycle copy of the stopping run (reltol 1e-4,
its netlist changed by hand, under nanwatch) went past the stop with no wild iterate at all, as did one with
1 um wide devices of 0.5 um (whose gate area would have added about 15 fF to pc).

The quantizer bench at each corner with the change (`signoff sim signoff/suwara.toml quantizer --corner
tt,slow_cold,slow_hot,fast_hot --samples 0`, on the schematic of the quantizer and the clock generator) met
every quantizer row, with the latch's clock as before within 0.04 ns:

| Corner | pc high (ns) | latest decision after pc rises (ns) | margin (ns) | pc's fall to p2e's rise (ns) | valid before p2 (ns) | cases held through pc's fall | latch offset (mV) |
|---|---|---|---|---|---|---|---|
| tt | 10.36 | 3.39 | 6.97 | -3.31 | 6.77 | 14 of 14 | -0.018 |
| slow_cold | 11.61 | 3.72 | 7.89 | -3.45 | 7.52 | 14 of 14 | -0.010 |
| slow_hot | 15.42 | 3.48 | 11.94 | -4.85 | 11.60 | 14 of 14 | -0.003 |
| fast_hot | 10.27 | 3.82 | 6.45 | -3.38 | 6.32 | 14 of 14 | -0.014 |

But in the CI run of that change (`bash .ci/run` on a clean clone of commit b8a44d4, 2026-12-25, SIGNOFF FAIL
for signoff/suwara.toml) the deck's own tt +0.25 FS dc run stopped with 'timestep too small' at 798.846 us,
in cycle 204, 18.0 ns after clk's fall as p2 rose, so function_tt, power, dc and agreement lost a figure;
the other 17 long runs went through 288 cycles with no wrong decision. The same deck under nanwatch stopped
at the same time: before it, its wild iterates were those of the deck's runs without the change (about two
a cycle at each of the p2 driver, p2b, n2, the pc NOR3 and the switches that p2 drives, 5 to 10 ns after
clk's rise, where p2 falls), and the fatal iterate put p2 at 25.9 V, the pc NOR3's output and series nodes
at 89 to 288 V and the StrongARM at up to 1.8e4 V. A change that a long run with the deck's options does
not survive does not land (design review, S10), so the reset devices are as before and the reltol 1e-4 stop
stays open in signoff/pending (long-run-reference). Both stops are one Newton iterate that diverges at the
edges of pc and p2, whose drivers are kit cells of 0.13 um channels (the pc NOR3, the p2 and p2b inverters)
that switch the switches' gates and the StrongARM's tail and resets: drivers of those edges that a step of
0.1 to 0.4 ns can follow are the next step, judged by all 18 long runs and the tighter check.

## The StrongARM's output inverters of 0.5 um channels (branch layout-matching)
A third stop came at the same edge in the CI run of the redrawn layout (commit b78e467: tt +0.25 FS, sample 2,
at 1060.56 us, 18.5 ns after clk's fall, its fatal iterate with the StrongARM's outputs and their kit-cell
inverters at 4,914 and 7,703 V; doc/notes, first cut of the drawn first integrator). Three changes of the
quantizer were tried by hand on copies of two stopping decks, each under nanwatch: the reltol 1e-4 deck of
fast_hot +0.25 FS on commit a47c698 (which stopped at 80.10 us; 24 cycles run) and the CI deck of that sample on
the redrawn layout (which stopped at 1060.56 us; 274 cycles run), all else as in those runs:

| Change | fast_hot, reltol 1e-4: result, wild iterates | sample 2 on the redrawn layout: result, wild iterates |
|---|---|---|
| none | stop at 80.10 us | stop at 1060.56 us |
| 5 fF on the StrongARM's outputs, 1 fF before | through 24 cycles, 17 | through 274 cycles, 1,753 |
| the output inverters as long_inverter (0.5 um channels) | through 24 cycles, 0 | through 274 cycles, 1,346 |
| both | through 24 cycles, 13 | through 274 cycles, 1,387 |

The output inverters of 0.5 um channels were taken (commit 3d59c6e on branch layout-matching). The quantizer
bench at each corner with them (`signoff sim signoff/suwara.toml quantizer --corner tt,slow_cold,slow_hot,fast_hot
--samples 0`, on the schematic) meets every quantizer row, but the latch decides later, since its outputs now
carry the larger gates:

| Corner | pc high (ns) | latest decision after pc rises (ns) | margin (ns) | pc's fall to p2e's rise (ns) | valid before p2 (ns) | cases held through pc's fall | latch offset (mV) |
|---|---|---|---|---|---|---|---|
| tt | 10.39 | 4.63 | 5.76 | -3.30 | 5.56 | 14 of 14 | -0.019 |
| slow_cold | 11.65 | 4.80 | 6.85 | -3.45 | 6.49 | 14 of 14 | -0.010 |
| slow_hot | 15.46 | 4.45 | 11.01 | -4.85 | 10.67 | 14 of 14 | -0.003 |
| fast_hot | 10.29 | 5.54 | 4.75 | -3.37 | 4.63 | 14 of 14 | -0.014 |

The decisions come 0.9 to 1.7 ns later than with the kit-cell inverters, so the step grid's decision windows,
measured on the old edges (benches/step_grid.py), no longer reach the latest of them at fast_hot (pc rises at
8.0 ns and the 1 mV cases decide 5.5 ns later, past the window's end at 12 ns). The windows must be measured
again on these edges before the change can land, with all 18 long runs, the tighter check and the reference.

## The output inverters at minimum widths (branch layout-matching)
In the CI run of commit 1520073 (the inverters above, with the decision windows 1 to 2 ns longer) all 18 long
runs went through, but slow_hot +0.25 FS made one wrong decision in start cycle 1. The latch input's common
mode there was 0.21 V, so the StrongARM decided 14 ns after pc rose, 0.9 ns before pc fell, and the store,
pulled part of the way, fell back. In the CI run of 788a92a (kit-cell inverters) the same cycle sat at 0.17 V
and the latch never decided, which the start cycles allow. The same run also missed agreement at fast_hot
-0.25 FS (10.36 %, against 9.39 % in the CI run of 788a92a).

The inverters were given minimum widths at the same 0.5 um channels (NMOS 0.15 um, PMOS 0.45 um), so that
their gates load the latch with 0.3 um^2 against 0.6 um^2 before and 0.24 um^2 for the kit cell. Copies of
the 18 long runs of that CI run, cut to their first 12 cycles with only this change, made no wrong decision,
and the start cycle of slow_hot +0.25 FS decided 2.5 ns before pc fell. The two stopping decks of the table
above went through again: the fast_hot reltol 1e-4 deck through its 24 cycles with no wild iterate, and the
sample 2 deck through its 274 cycles with 1,932 wild iterates and no wrong decision. The quantizer bench at
each corner (`signoff sim signoff/suwara.toml quantizer --corner tt,slow_cold,slow_hot,fast_hot --samples 0`,
on the schematic) met every quantizer row:

| Corner | pc high (ns) | latest decision after pc rises (ns) | margin (ns) | pc's fall to p2e's rise (ns) | valid before p2 (ns) | cases held through pc's fall | latch offset (mV) |
|---|---|---|---|---|---|---|---|
| tt | 10.39 | 3.92 | 6.47 | -3.30 | 6.27 | 14 of 14 | -0.019 |
| slow_cold | 11.65 | 4.03 | 7.62 | -3.45 | 7.26 | 14 of 14 | -0.010 |
| slow_hot | 15.46 | 3.92 | 11.54 | -4.85 | 11.20 | 14 of 14 | -0.003 |
| fast_hot | 10.29 | 4.55 | 5.74 | -3.37 | 5.62 | 14 of 14 | -0.014 |

The decisions now come 0.2 to 0.7 ns after those with the kit cells, and the step grid's decision windows at
tt and fast_hot reach 1 ns further than before (benches/step_grid.py). A start cycle whose common mode sits
where the latch decides just as pc falls is still possible in principle, and the start cycles' hold test in
the dc bench is where it would show. The tighter check on commit 76365fb showed it: its reltol 1e-4 run of
slow_hot +0.25 FS lost start cycle 1 at 0.25 V (doc/notes, step control of the long runs).
