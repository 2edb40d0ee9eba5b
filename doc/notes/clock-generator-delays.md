# Clock generator delays and the whole-loop stops

## Cause

The first clock generator made its early lead, its comparator delay and its 27 ns non-overlap gap
with RC delays. Each delay drove a capacitor through a long, narrow transmission gate, and a
receiver with L = 0.5 um turned the 30 ns ramp back into a logic edge. While the ramp crossed the
receiver's threshold, ngspice was taking steps of several nanoseconds, because nothing else moved.
The receiver's gain, linearized over such a step, threw its output and the next gates far beyond
the rails in one Newton iterate, and the PSP model returned NaN there. A watch on the OSDI
evaluations named the gap delay's drv and rc nodes as the first NaN in a fast_hot stop. The
circuit alone with its loads stopped at slow_hot after 562 cycles.

## Fix

The delays are now chains of inverters, each driven by a stage no faster than itself. A delay
stage is an inverter with L = 2 um (NMOS W 0.15 um, PMOS W 0.45 um) into its twin, and a taper
stage with L = 0.5 um sits between the last slow stage and a kit cell. No RC node and no
long ramp into a fast receiver is left. The early lead is two slow stages, the comparator clock
rises one slow stage after the late phase falls, and the gap tap is four slow stages after it.
The clock generator has 86 PSP instances in place of 108.

| Figure | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|
| gap_ns | 11.6 | 13.2 | 17.2 | 11.3 |
| early_ns | 3.56 | 4.09 | 5.24 | 3.44 |
| pc_after_p1_ns | 2.71 | 3.21 | 3.97 | 2.52 |
| pc_after_p2_ns | 0.21 | 0.39 | 0.36 | 0.13 |
| idd_ua | 0.68 | 0.59 | 0.60 | 0.97 |
| clockgen_long.cycles_run | 1000 | 1000 | 1000 | 1000 |

The first five rows come from `signoff sim signoff/suwara.toml clockgen --corner CORNER`, and the
last from the clockgen_long deck at each corner, all on the schematic. The clockgen_long deck runs
the clock generator alone with its loads for 1000 cycles with the options and steps of the dc
deck. Each of its runs took 600 to 640 s of CPU with seven runs sharing the machine (about 260
time points and 1100 Newton iterations a cycle).

With this clock generator, both tt runs of the dc deck went through 288 cycles (error 0.0077 and
0.0079 FS), and so did slow_hot and fast_hot at -0.25 FS. The other four runs still stopped, in
the latch of the quantizer (see the note on the latch).
