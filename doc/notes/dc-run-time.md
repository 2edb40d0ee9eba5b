# Run time of the whole-loop dc run

The architecture asks that every whole-loop run stay within 4 minutes on one core, and the design
review of the first landing within 5 minutes with eight runs sharing the machine. Neither holds yet.

## Timing of the tt run

The tt dc run for +0.25 FS, 288 cycles, with the first integrator extracted and every other leaf
on its schematic, in the CI run of commit b57013a (eight runs sharing the machine's eight cores),
from its run.log:

| Figure | Value |
|---|---|
| analysis time (ngspice rusage) | 378 s |
| accepted time points | 62,812 |
| Newton iterations | 266,715 |

That is about 218 points and 926 iterations a cycle, and 1.42 ms of CPU an iteration with 247 PSP
instances. The runs that went through took 377 to 423 s, the mismatch samples the most.

| Loop | tt dc run | CPU an iteration |
|---|---|---|
| first landing, 334 instances | 979 s | 3.2 ms |
| merged bias units, slow-inverter clock generator, 275 instances | 689 s | 2.4 ms |
| lean clock generator and quantizer, schematic integrator1 (run C) | 290 to 296 s | 1.27 ms |
| the same with integrator1 extracted (CI of b57013a) | 378 s | 1.42 ms |

The extracted first integrator adds its wiring capacitance and about 10% more time points. With
ideal phase sources in place of the clock generator (a diagnosis only), the loop took about 200 s.

## Attempts

1. Gear at reltol 1e-4 took 138 s for 10 cycles against 34 s for trapezoidal steps at reltol 1e-3,
   both at a 40 ns maximum step. The deck uses trapezoidal steps at reltol 1e-3.
2. The deck ran the whole transient twice, once from the control section and once more in batch
   mode after it. It now ends its control section with `quit`.
3. Parallel units merged in the bias block and a clock generator on slow-inverter delay lines
   (689 s), then one delay line for both phases and leaner latch logic (66 and 63 instances).

A 200 ns maximum step took 25 s against 34 s for 10 cycles, but the design review asks for 40 ns
or less, so the deck keeps 40 ns, which alone sets 98 of the points of each cycle. The row stays
open in signoff/pending as dc-run-time.
