# Whole-loop stops after the clock generator redesign

## What was seen

With the clock generator on slow-inverter delay lines and the merged bias block, the eight dc runs
at the four corners (`signoff sim signoff/suwara.toml dc --corner tt,slow_cold,slow_hot,fast_hot
--samples 0 -j 8`, run A) gave these results on the schematic.

| Corner | +0.25 FS | -0.25 FS |
|---|---|---|
| tt | 0.0077 FS, 689 s | 0.0079 FS, 698 s |
| slow_cold | stop at 650.4 us | stop at 974.6 us |
| slow_hot | stop at 556.7 us | 0.0079 FS, 710 s |
| fast_hot | stop at 525.4 us | 0.0078 FS, 669 s |

Each figure is the error and the analysis time that ngspice reported, with eight runs sharing the
machine. Every stop fell 8 to 24 ns after the falling clock edge, in the gap in which p1 falls, pc
rises, the latch decides and p2 rises.

## Where the stops start

The run folders of the fast_hot and slow_hot stops were rerun under the OSDI watch of the kit
notes. The first NaN came in the StrongARM latch in both. At fast_hot the Newton iterate had
thrown outp to -6e6 V, outn to 2.5e6 V and xp to -2e7 V, and the adder's sum node to -9.4e3 V
through the input pair. At slow_hot the latch output buffer saw outn at 2.7e6 V. The latch's
cross-coupled pair regenerates with a time constant of a few tens of picoseconds, while steps of
hundreds of picoseconds were being taken in the gap.

## Attempt: a regeneration load on the latch

A cap_cmim of W = L = 2.5 um (about 11 fF) from each latch output to vss slowed the latch about
threefold, and the quantizer rows were still met at tt, slow_cold and fast_hot (decision for 1 mV
within 5.8 to 6.7 ns, at least 4.2 ns before p2). A larger load of W = L = 5 um made the latch miss
decisions and was dropped. With the 2.5 um load, run A repeated (run B) gave five runs through
(slow_cold both, slow_hot -0.25 FS, fast_hot both) and three stops (tt +0.25 FS at 33.2 us, tt
-0.25 FS at 779.3 us, slow_hot +0.25 FS at 357.4 us). The tt stop at 33.2 us was rerun with a
watch that prints every device with a terminal beyond 3 V. The wild iterates began at the falling
clock edge in the clock input inverters (clkb at 4.0 V with clk at 0.02 V), spread to p1e, p1 and
p1b (p1b at 47 V) within 5 ns, and ended in NaN at the quantizer's input switches. The load
therefore moved the stops and did not remove them, and it was taken out again.

## Reading

In each stop looked at, one Newton iterate threw nodes of switching logic far beyond the rails,
the PSP model gave NaN there, and ngspice retried from that iterate. The first block seen was the
clock generator's RC delay before the redesign, and the latch or the clock input buffer after it.
The kit's PSP model limits none of its Newton steps. No block was found whose change removes the
stops from every run, so the cause is not proven. The dc, dc_mismatch and dc_start rows stay
pending with the figures of the runs that went through, and this note counts as one of the
recorded attempts for each.
