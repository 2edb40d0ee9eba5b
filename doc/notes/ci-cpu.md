# CPU of a CI run

A later machine may have only two cores while CI keeps its 120-minute limit, so a whole CI run
must stay under 12,000 s of CPU, which lets it end within 100 minutes there.

## Figures

`bash .ci/run` on a clean clone of commit b57013a beside the locked limits, on this eight-core
machine, under `/usr/bin/time -v`, 2026-12-23. It ran `signoff run` whole on signoff/suwara.toml
and signoff/integrator1.toml, with the layout built first.

| Figure | Value |
|---|---|
| wall time | 20.3 min |
| CPU, user and system, all processes | 7,327 s |
| ngspice analysis time of the 18 whole-loop runs, summed from the run folders | 5,852 s |
| everything else (layout, DRC, LVS, extraction, clockgen_long, short benches, kit loading, both fault runs) | about 1,475 s |

The whole-loop figure is the sum of the 'Total analysis time' lines in the run.log files under
build/signoff/suwara/spec/dc and dc_start. Four of the 18 runs stopped early (156, 30, 77 and 10 s).
With all 18 through at the 380 to 420 s of the runs that went through, the whole-loop share would be
about 7,200 s and the whole run about 8,700 s.

## Earlier run

The CI run of commit 3d5a93b took 13,443 s of CPU in 31.6 minutes. Its whole-loop runs took 2.4 ms
of CPU a Newton iteration with 275 PSP instances, against 1.4 ms now with 247 (clock generator 66,
quantizer 63), and its clockgen_long runs took 600 to 640 s each with the old clock generator.

## With the decimator's flow

The CI run of commit 0313043, which adds the decimator's testbenches and its flow bench (about
4.5 minutes of the stock flow on 2 cores), took 7,811 s of CPU, user and system, in 19.1 minutes
of wall time, with the same results for every whole-loop run.

## With the model, the agreement bench and the decimator bench

`bash .ci/run` on a clean clone of commit 585844a beside the locked limits, under `/usr/bin/time -v`,
2026-12-24, which adds the model bench (three block simulations a corner), the agreement bench (the dc
deck and the model's block simulations at each corner and input), the decimator bench and two faults:

| Figure | Value |
|---|---|
| wall time | 27.5 min |
| CPU, user and system, all processes | 10,666 s |
| ngspice analysis time of the 26 whole-loop runs (dc, dc_start and the agreement bench's dc decks) | 7,505 s |

Seven of the 26 whole-loop runs stopped early (30 to 176 s each). With all 26 through at the 334 to 407 s
of those that went through, the whole run would take about 12,700 s, over the 12,000 s that a two-core
machine allows. The agreement bench's dc decks took the same time points and Newton iterations as the dc
bench's runs at the same corner and input, to the last one.

## With the noise estimate from the capacitors' charge

| Run | CPU, user and system | Wall time | Note |
|---|---|---|---|
| CI run of commit 896522c | 10,523 s | 28.8 min | a layout job of up to two cores ran beside it |
| CI run of commit 9c1c05d (guard rings, taken out again) | 9,888 s | 25.7 min | 13 of the 26 whole-loop runs stopped early |
| CI run of commit 9f78499 | 12,471 s | 43.5 min | four runs of the schematic shared the machine for most of it |
| CI run of commit 07d2da6 | 12,044 s | 31.6 min | alone on the machine |
| CI run of commit ed5096f | 12,080 s | 31.1 min | alone; the agreement bench no longer runs .noise |

Commits 896522c and 9f78499 hold the same circuits, benches and model, and their whole-loop runs took the
same time points and Newton iterations, run by run. The 9f78499 run shared the eight cores with up to
eight further ngspice runs, which raised the CPU time of each whole-loop run by about 65% (the tt dc run at
+0.25 FS took 575 s against 344 s), so its CPU figure is not the one to hold against the budget. The
last runs of the same whole-loop decks on the same machine took 8,152 s (07d2da6) and 8,353 s (ed5096f)
against 7,505 s in the run of 585844a, the same time points and iterations at up to 11% more CPU, so the
machine's speed moves a whole CI run by about 1,000 s. Leaving the .noise runs out of the agreement bench
saved about 140 s, which that spread hid. The last CI run is over the budget by 80 s, and seven of its 26
whole-loop runs stop early, so with every one through it would be about 14,000 s. The cuts that remain
need a change of the long runs (fewer devices switching in each cycle, or fewer time points a cycle),
which moves their stops, or fewer cases of the project's own rows (clockgen_long takes about 1,350 s,
dc_start about 880 s). This item stands in signoff/pending as ci-cpu.

## Each whole-loop run

From the run.log of each run of the CI run of b57013a (ngspice's rusage lines).

| Run | Analysis time (s) | Accepted points | Newton iterations | Result |
|---|---|---|---|---|
| dc fast_hot_dcin_-0.25 | 377 | 65477 | 268210 | 0.0082 FS |
| dc fast_hot_dcin_0.25 | 381 | 65409 | 267571 | 0.0086 FS |
| dc slow_cold_dcin_-0.25 | 31 | 5499 | 51988 | stop at 95.7 us |
| dc slow_cold_dcin_0.25 | 77 | 12729 | 117668 | stop at 220.7 us |
| dc slow_hot_dcin_-0.25 | 152 | 27076 | 241508 | stop at 494.2 us |
| dc slow_hot_dcin_0.25 | 394 | 61545 | 271550 | 0.00027 FS |
| dc tt_dcin_-0.25 | 380 | 63055 | 269294 | 0.00018 FS |
| dc tt_dcin_-0.25_sample_1 | 422 | 62989 | 273265 | 6.2e-05 FS |
| dc tt_dcin_-0.25_sample_2 | 413 | 64043 | 267434 | 0.00015 FS |
| dc tt_dcin_-0.25_sample_3 | 418 | 62898 | 266169 | 0.00021 FS |
| dc tt_dcin_-0.25_sample_4 | 423 | 63031 | 266200 | 4.6e-05 FS |
| dc tt_dcin_0.25 | 378 | 62812 | 266715 | 4.4e-06 FS |
| dc tt_dcin_0.25_sample_1 | 10 | 1676 | 16680 | stop at 29.3 us |
| dc tt_dcin_0.25_sample_2 | 389 | 64077 | 266894 | 7.5e-05 FS |
| dc tt_dcin_0.25_sample_3 | 401 | 63500 | 270362 | 0.00043 FS |
| dc tt_dcin_0.25_sample_4 | 410 | 62850 | 266581 | 0.0077 FS |
| dc_start tt_dcin_-0.25_nstart_1 | 400 | 63049 | 269206 | 0.00019 FS |
| dc_start tt_dcin_0.25_nstart_1 | 396 | 62846 | 266848 | 7.7e-05 FS |

## CI run of 002d8b9: the dc bench as one command bench

`bash .ci/run` on a clean clone of commit 002d8b9, under `/usr/bin/time -v`, 2026-12-25, alone on the
machine: nproc 8, processor "Intel(R) Xeon(R) Processor" (/proc/cpuinfo). It ran `signoff run` whole
on signoff/suwara.toml and signoff/integrator1.toml, with the layout built first.

| Figure | Value |
|---|---|
| wall time | 24.8 min |
| CPU, user and system, all processes | 9,795 s (9,755 s user, 40 s system) |

The agreement bench, which ran the dc deck a second time at every corner and input, is gone: the dc
bench runs the deck once and the model beside it. The dc runs at the nominal corners now also run the
model's block simulations (about 130 s of wall time a run, from the times of their logs in the tt
+0.25 FS folder), and the quantizer bench runs its offset search (13 short
runs) at every corner and in eight mismatch samples. Four of the 18 whole-loop runs stop early, as in
the CI run of ed5096f; with all through at about 340 s each the run would be about 10,900 s, under the
12,000 s budget. This machine is not the one of the earlier runs, whose processor was another model, so
the figures of the two are not compared run by run.

Each whole-loop run of this CI run (ngspice's rusage lines, printed by the dc bench): analysis time,
accepted time points, Newton iterations, the bitstream mean error or the stop, wrong decisions (hold and
sign failures), near-ties and the model's RMS x1 error.

| Run | Analysis time (s) | Accepted points | Newton iterations | Result | Wrong decisions | Near-ties | rms_error_pct |
|---|---|---|---|---|---|---|---|
| dc fast_hot_dcin_-0.25 | 360 | 65477 | 268210 | 0.0082 FS | 23 (23 hold, 0 sign) | 2 | 51.7 |
| dc fast_hot_dcin_0.25 | 340 | 65409 | 267571 | 0.0086 FS | 32 (31 hold, 1 sign) | 1 | 56.5 |
| dc slow_cold_dcin_-0.25 | | | | stop at 95.7 us | | | |
| dc slow_cold_dcin_0.25 | | | | stop at 220.7 us | | | |
| dc slow_hot_dcin_-0.25 | | | | stop at 494.2 us | | | |
| dc slow_hot_dcin_0.25 | 348 | 61545 | 271550 | 0.00027 FS | 16 (4 hold, 12 sign) | 3 | 7.9 |
| dc tt_dcin_-0.25 | 343 | 63055 | 269294 | 0.00018 FS | 38 (38 hold, 0 sign) | 5 | 2.4 |
| dc tt_dcin_-0.25_sample_1 | 353 | 62989 | 273265 | 6.2e-05 FS | 20 (20 hold, 0 sign) | 56 | |
| dc tt_dcin_-0.25_sample_2 | 353 | 64043 | 267434 | 0.00015 FS | 45 (45 hold, 0 sign) | 33 | |
| dc tt_dcin_-0.25_sample_3 | 330 | 62898 | 266169 | 0.00021 FS | 15 (15 hold, 0 sign) | 62 | |
| dc tt_dcin_-0.25_sample_4 | 339 | 63031 | 266200 | 4.6e-05 FS | 11 (11 hold, 0 sign) | 62 | |
| dc tt_dcin_0.25 | 333 | 62812 | 266715 | 4.4e-06 FS | 24 (24 hold, 0 sign) | 0 | 5.6 |
| dc tt_dcin_0.25_sample_1 | | | | stop at 29.3 us | | | |
| dc tt_dcin_0.25_sample_2 | 326 | 64077 | 266894 | 7.5e-05 FS | 27 (27 hold, 0 sign) | 66 | |
| dc tt_dcin_0.25_sample_3 | 336 | 63500 | 270362 | 0.00043 FS | 31 (31 hold, 0 sign) | 46 | |
| dc tt_dcin_0.25_sample_4 | 332 | 62850 | 266581 | 0.0077 FS | 29 (29 hold, 0 sign) | 38 | |
| dc_start tt_dcin_-0.25_nstart_1 | 319 | 63049 | 269206 | 0.00019 FS | 41 (41 hold, 0 sign) | 3 | |
| dc_start tt_dcin_0.25_nstart_1 | 317 | 62846 | 266848 | 7.7e-05 FS | 17 (17 hold, 0 sign) | 5 | |

The stopped runs print no figure, so their analysis time is not in the bench's output. The near-tie
threshold is 2 mV plus the latch's offset at the nominal corners (2.0 mV: the quantizer's block
simulation gives offsets of -0.02 to 0.00 mV) and 43 mV in the mismatch samples (2 mV, the 1 mV bound of
the latch_offset row, and four times the 10 mV bound of the latch_offset_spread row; the eight tt
samples of the quantizer bench gave a spread of 9.07 mV), which is why the samples count more near-ties.

The CI run of df12a9d (the same circuits and benches, the model fault listed as a miss) on a clean clone
ended green, SIGNOFF OPEN for signoff/suwara.toml and SIGNOFF PASS for signoff/integrator1.toml. It took
10,076 s of CPU in 35.2 minutes, sharing the machine with up to eight runs of the dc bench outside CI,
so its CPU is not the figure to hold against the budget.

## CI run of 8ae8a04: the step grid and the store's gates

`bash .ci/run` on a clean clone of commit 8ae8a04, under `/usr/bin/time -v`, 2026-12-25, alone on the
machine: nproc 8, processor "AMD EPYC" (lscpu; 8 cores, one thread each). It ran `signoff run` whole on
signoff/suwara.toml (SIGNOFF OPEN, the row decisions_mismatch and the model fault open in
signoff/pending) and signoff/integrator1.toml (SIGNOFF PASS), with the layout built first.

| Figure | Value |
|---|---|
| wall time | 37.0 min |
| CPU, user and system, all processes | 15,118 s (15,049 s user, 69 s system) |
| ngspice analysis time of the 18 whole-loop runs, from their run.log | 8,322 s |
| everything else (block benches, clockgen_long, the model's block simulations, quantizer offset searches, layout, DRC, LVS, extraction, flow, the three fault runs) | about 6,800 s |

This is over the 12,000 s budget by 3,118 s: on a two-core machine the run would take about 126 minutes,
over CI's 120, so a pending row cannot save it there. All 18 whole-loop runs now go through (four stopped
in the CI run of 002d8b9), each with 76,000 to 81,000 time points against about 63,000 without the step
grid, and this processor is not the one of the earlier runs: the rest of the run took about 6,800 s here
against about 4,700 s in the CI run of 002d8b9 ("Intel(R) Xeon(R) Processor") with the same benches, which
suggests that about 2,000 s of the rise is the machine's and the rest the grid's and the four runs' that
no longer stop. Attempt 1 of the row ci-cpu,
which stays open in signoff/pending. The next, in the order the step-control issue gives: the grid's
windows narrowed where the edges allow (the decision window at tt reaches 12.5 ns after clk's fall for
decisions that end by about 12 ns), then the clock generator's edges cut (eight slow stages and four
tapers switching twice a cycle make most of the loop's time points; design review, S4).

Each whole-loop run of this CI run (ngspice's rusage lines):

| Run | Analysis time (s) | Accepted points | Newton iterations | Result |
|---|---|---|---|---|
| dc fast_hot_dcin_-0.25 | 450 | 81,470 | 314,100 | 0.00013 FS, 0 wrong decisions |
| dc fast_hot_dcin_0.25 | 463 | 81,144 | 310,816 | 2.4e-05 FS, 0 wrong decisions |
| dc slow_cold_dcin_-0.25 | 439 | 79,444 | 320,017 | 0.0003 FS, 0 wrong decisions |
| dc slow_cold_dcin_0.25 | 452 | 79,527 | 321,069 | 0.00023 FS, 0 wrong decisions |
| dc slow_hot_dcin_-0.25 | 426 | 80,895 | 312,357 | 4.4e-05 FS, 0 wrong decisions |
| dc slow_hot_dcin_0.25 | 438 | 80,425 | 311,796 | 0.00019 FS, 0 wrong decisions |
| dc tt_dcin_-0.25 | 425 | 78,000 | 314,218 | 3.2e-05 FS, 0 wrong decisions |
| dc tt_dcin_-0.25_sample_1 | 468 | 77,460 | 306,145 | 0.00017 FS, 0 wrong decisions |
| dc tt_dcin_-0.25_sample_2 | 477 | 77,174 | 301,031 | 4.7e-05 FS, 0 wrong decisions |
| dc tt_dcin_-0.25_sample_3 | 474 | 76,154 | 304,843 | 8.8e-05 FS, 0 wrong decisions |
| dc tt_dcin_-0.25_sample_4 | 501 | 76,628 | 305,690 | 3.5e-05 FS, 0 wrong decisions |
| dc tt_dcin_0.25 | 436 | 77,714 | 312,897 | 8.9e-05 FS, 0 wrong decisions |
| dc tt_dcin_0.25_sample_1 | 455 | 77,434 | 305,756 | 9.3e-05 FS, 0 wrong decisions |
| dc tt_dcin_0.25_sample_2 | 460 | 77,047 | 300,522 | 0.00011 FS, 0 wrong decisions |
| dc tt_dcin_0.25_sample_3 | 443 | 76,419 | 305,558 | 8.1e-05 FS, 1 wrong decision |
| dc tt_dcin_0.25_sample_4 | 466 | 76,890 | 307,326 | 0.00011 FS, 0 wrong decisions |
| dc_start tt_dcin_-0.25_nstart_1 | 536 | 77,951 | 314,924 | 3.3e-05 FS, 0 wrong decisions |
| dc_start tt_dcin_0.25_nstart_1 | 511 | 77,652 | 312,448 | 8.9e-05 FS, 0 wrong decisions |

### Attempt 2 of ci-cpu, outside CI: no grid with the store's gates

The step grid takes 14,000 to 17,000 points of each long run. With the store now of 0.5 um gates, the
windows were narrowed to none: a copy of commit 8ae8a04 whose dc bench writes no grid, `signoff sim
signoff/suwara.toml dc --samples 4 -j 8`, the 16 dc runs eight at a time on the same eight-core machine. The runs
took 62,900 to 68,500 points and 350 to 426 s of analysis each, but three of the eight mismatch samples
stopped with 'timestep too small' (tt -0.25 FS samples 2 and 3 at 845.7 and 275.4 us, tt +0.25 FS sample 2
at 927.7 us), and slow_hot made 11 and 16 wrong decisions, all decisions against sums beyond the
threshold (sign failures, not hold failures), and tt -0.25 FS sample 1 one. The grid stays, so this cut is
not taken; the decision window is where the slow_hot runs need it. Next: the windows trimmed where the
edges allow, and the clock generator's edges cut (design review, S4).

### CI run of 23731bb: the same decks again

`bash .ci/run` on a clean clone of commit 23731bb (the source of 8ae8a04 with notes, README and the
pending list's text changed), the same way on the same machine, alone on it, 2026-12-25: SIGNOFF OPEN for
signoff/suwara.toml (decisions_mismatch and the model fault, as before) and SIGNOFF PASS for
signoff/integrator1.toml, in 44.5 minutes and 17,897 s of CPU (17,817 s user, 80 s system). Its 18 whole-loop
runs took the same time points as in the run of 8ae8a04, run for run, but 496 to 652 s of analysis each
against 425 to 536 s, so this machine's speed moved the whole run by about 2,800 s between two runs of the
same decks. Against the budget the lower figure is the better estimate of the work, and both are over it.

### Attempt 3, outside CI: what the grid's windows and the clock generator's delay line can still give

The grid's windows against the edges they hold, over cycles 8 to 287 of the 18 long runs of the CI run of
fbb7e3e (ns after clk's fall; pc's rise and fall and p2's rise from the records' pc and p2, the decision
where the StrongARM's set or reset output crosses half the supply; a working script outside the project
read them):

| Corner | Windows | pc rises | decisions, median / 99.9 % / latest | pc falls | p2 rises |
|---|---|---|---|---|---|
| tt | 7.5-12.5, 17.5-19.5 | 8.27-8.39 | 10.31 / 11.77 / 12.28 | 18.39-18.66 | 18.25-18.53 |
| fast_hot | 7-12, 17-19 | 8.03 | 10.11 / 11.58 / 11.60 | 18.18-18.26 | 18.09-18.17 |
| slow_cold | 8.5-14.5, 20-22 | 9.45-9.50 | 12.39 / 15.92 / 16.50 | 20.73-20.85 | 20.53-20.66 |
| slow_hot | 11-19, 25.5-28.5 | 12.03-12.04 | 14.45 / 16.16 / 16.40 | 27.18-27.22 | 26.98-27.03 |

At tt, fast_hot and slow_cold the decisions already reach the end of the first window (at slow_cold past
it), so only slow_hot has room: 11.5-16.5 and 26.5-28 ns would drop 5 of its 13 breakpoints a cycle. At
about 5.8 points a breakpoint (the grid's 15,000 points a run over the 9 breakpoints a cycle at tt) that is
about 8,400 points in each of the two slow_hot runs, about 2% of the long runs' points, so the windows
were not narrowed.

The clock generator's delay line (eight slow stages of 2 um channels and four tapers): a copy of the tt
+0.25 FS long run of the CI run of fbb7e3e cut to 48 cycles, once as built and once with the slow
stages' channels at 0.13 um (so that their edges cost what a kit cell's do; the phases' timing is not
kept, so this bounds the lever and is no design), `ngspice -b` on this machine:

| Run | Time points | Newton iterations |
|---|---|---|
| as built | 12,927 | 52,439 |
| slow stages at 0.13 um | 11,184 (-13 %) | 43,818 (-16 %) |
| clock generator alone, 50 cycles (clockgen_long's deck), as built | 12,263 | 45,357 |
| the same, slow stages at 0.13 um | 9,408 (-23 %) | 35,020 (-23 %) |

A delay line whose edges cost nothing would thus save about 16 % of the long runs' iterations and 23 %
of clockgen_long's: about 1,330 s and 340 s of the CI run of 8ae8a04, which would still take about
13,400 s, and about 1,230 s and 290 s of the CI run of 0bb383f below (7,697 s of long-run analysis, about
1,240 s of clockgen_long), which would still take about 12,200 s, over the 12,000 s budget. Fewer slow stages would save a part of that. What is left is not the
step control's or the delay line's: the 40 ns maximum step that the design review asks of every long run
sets about 98 of a cycle's 270 points, and each point of the 18 runs costs about four Newton iterations of
the whole loop's 250 PSP devices. This is the third attempt of ci-cpu, which stays open with its best figure
in signoff/pending; on a two-core machine the CI run of 8ae8a04 would take about 126 minutes, and even a
delay line at no cost would leave about 112.

## CI runs of the CMFB change

`bash .ci/run` on clean clones, under `/usr/bin/time -v`, 2026-12-25, each alone on the machine (nproc 8,
"AMD EPYC", 8 cores of one thread):

| Commit | Result | CPU, user and system | Wall time |
|---|---|---|---|
| b8a44d4 (the CMFB's Cs = Cc and the StrongARM's reset of 0.5 um channels) | SIGNOFF FAIL: the tt +0.25 FS dc run stopped at 798.8 us, and the tt +0.25 FS sample 2 record held one time three times, which the dc bench's reader then refused | 14,420 s | 35.9 min |
| 0bb383f (the reset as before, the reader fixed) | SIGNOFF OPEN for signoff/suwara.toml (every row met, the model fault a listed miss), SIGNOFF PASS for signoff/integrator1.toml | 13,761 s | 34.0 min |
| 788a92a (0bb383f with the settle decks started from zero, and notes) | the same | 14,617 s | 36.0 min |

In the run of 0bb383f the 16 dc runs took 409 to 461 s of analysis each and the two dc_start runs 434 and
439 s, with 76,382 to 81,244 points and 298,156 to 321,274 Newton iterations, against 425 to 536 s in the
CI run of 8ae8a04 for about the same points: the 1,357 s less than that run is mostly this machine's speed,
which moved the same decks by 2,800 s before. 13,761 s is over the 12,000 s budget; on two cores it would
take about 115 minutes, near CI's 120. ci-cpu stays open with it, after the three attempts above.

## CI runs of the redrawn layout

`bash .ci/run` on clean clones, under `/usr/bin/time -v`, 2026-12-25 (nproc 8, "AMD EPYC"):

| Commit | Result | CPU, user and system | Wall time | Alone on the machine |
|---|---|---|---|---|
| 1520073 (guard rings and interdigitated mirrors, the StrongARM's output inverters of 0.5 um channels at dout's driver's widths) | SIGNOFF FAIL: one wrong decision in a start cycle at slow_hot +0.25 FS, agreement 10.36 % at fast_hot -0.25 FS (doc/notes, reset of the StrongARM) | 14,518 s | 37.0 min | no: two model bench runs and runs of the model alone shared it |
| 488b371 (main with the planted fault int2_cs2_doubled) | SIGNOFF OPEN for signoff/suwara.toml (the listed model-fault miss), SIGNOFF PASS for signoff/integrator1.toml | 14,237 s | 38.8 min | no: the quantizer bench, 18 twelve-cycle copies of long runs and two stopping decks shared it |
| 76365fb (the output inverters at minimum widths, with that fault) | the same | 12,570 s | 30.8 min | yes, but for its last minute, when the tighter check started |
| 1ec31a6 (76365fb with the notes and figures of its run, and main's comment-only commits merged) | the same | 13,406 s | 55.0 min | no: the tighter check's last runs shared its first 40 minutes |
| dbedb0e (main after the landing, notes and texts only since 1ec31a6) | the same | 13,031 s | 31.4 min | yes |
| d1ed2d9 (the quantizer's pc margin as a project row and the crossings at 1.32 V and -20 C, no circuit changed), 2026-12-26 | the same | 16,894 s | 40.4 min | yes |
| ada4523 (the latch mend: the adder's input switches, the StrongARM's devices, the model's hold), 2026-12-26 | the same | 16,874 s | 40.6 min | yes |
| 77d31a7 (ada4523 with the figures of its run) | the same, every figure as in the run of ada4523 | 17,643 s | 42.2 min | yes |

In the run of 76365fb the 16 dc runs took 367 to 410 s of analysis each and the two dc_start runs 387 and
393 s, with 77,264 to 83,641 points and 306,490 to 323,560 Newton iterations. 12,570 s is still over the
12,000 s budget (on two cores about 105 minutes), so ci-cpu stays open with it as its best figure.

The run of d1ed2d9 ran the same decks as that of 76365fb, with the same time points run for run (77,264 to
83,641 in the 16 dc runs), at 539 to 640 s of analysis each: this machine ran about 1.5 times slower that day,
so its 16,894 s says nothing new of the decks.

The run of ada4523 changes the quantizer, so its 16 dc runs take other time points (77,364 to 84,162) and
305,000 to 326,000 Newton iterations, about as many as before; they took 516 to 569 s of analysis each and the
dc_start runs 511 and 522 s, on the same slow day as the run of d1ed2d9.
