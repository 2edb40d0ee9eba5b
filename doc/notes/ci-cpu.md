# CPU of a CI run

A later machine may have only two cores while CI keeps its 120-minute limit, so a whole CI run
must stay under 12,000 s of CPU. It does not yet.

## Figures

`bash .ci/run` on a clean clone of the tree beside the locked limits, on this eight-core machine,
under `/usr/bin/time -v`, 2026-12-23:

| Figure | Value |
|---|---|
| wall time | 31.6 min |
| CPU, user and system, all processes | 13,443 s |
| ngspice analysis time of the 18 whole-loop runs, summed from the run folders | 9,482 s |
| of which the dc bench (8 corner runs and 8 mismatch runs) | 9,116 s |
| of which the dc_start bench (2 runs) | 367 s |
| everything else (clockgen_long, short benches, kit loading, the fault run) | about 3,960 s |

The whole-loop figure is the sum of the 'Total analysis time' lines in the run.log files under
build/signoff/suwara/spec/dc and dc_start. The short benches print no such line, so their share
is the difference. The clockgen_long runs took 600 to 640 s each in the runs recorded in the note
on the clock generator delays, so they are most of the rest.

Eight of the 18 whole-loop runs stopped early, and a run that goes through takes about 690 s. With
every run through, the dc and dc_start benches alone would take about 12,400 s.

## What would bring it down

A whole run costs about 2.4 ms of CPU a Newton iteration with 275 PSP instances, and about 210
time points a cycle, of which 98 come from the 40 ns maximum step. The clock generator (86
instances) and the quantizer (73) are the largest shares of the instances, and the clock
generator's delay lines add most of the points at the edges. Fewer stages in the delay lines
and in the drivers would shorten both the loop runs and the clockgen_long runs. That was not done
here, since every change to the loop moves the stops and needs the whole set of runs again.
