# Run time of the whole-loop dc run

The design review asks that every whole-loop run stay within 4 minutes on one core and that the
tt dc run be timed first. It does not stay within 4 minutes.

## Timing of the tt run

One run of benches/dc.sp at tt for +0.25 FS, 288 cycles, on the schematic, by hand on a copy of
the signoff run folder (the same deck and netlist that `signoff sim signoff/suwara.toml dc
--corner tt` writes), with eight runs sharing the machine's eight cores:

| Figure | Value |
|---|---|
| CPU time (user) | 979 s |
| analysis time (ngspice rusage) | 991 s |
| accepted time points | 57911 |
| Newton iterations | 313097 |

That is about 200 points and 1090 iterations a cycle, and about 3.2 ms of CPU an iteration.

## Attempts

1. Gear at reltol 1e-4 (the kit's advice for convergence) took 138 s for 10 cycles; trapezoidal
   steps at reltol 1e-3 took 34 s for the same 10 cycles, both at a 40 ns maximum step. The deck
   uses trapezoidal steps at reltol 1e-3.
2. The deck ran the whole transient twice, once from the control section and once more in batch
   mode after it. It now ends its control section with `quit`, which halves the time.
3. A 200 ns maximum step took 25 s against 34 s for the 10 cycles, but the review asks for 40 ns
   or less, so the deck keeps 40 ns.

In a 10-cycle run, about half of the accepted points fell within 100 ns after the two clock edges
of each cycle, where the clock generator, the latch and the switches move; the rest follow the
settling of the integrators.
Fewer points would need a coarser tolerance, which the quantizer's small decisions already feel
(see the quantizer note). The row stays open in signoff/pending as dc-run-time.
