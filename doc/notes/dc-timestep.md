# The whole-loop run stopped with 'timestep too small'

## What was seen

The dc bench stopped at a clock edge with 'Timestep too small', at 50.78 us (trouble with node
vrefp) for +0.25 FS and at 103.55 us (node vcm) for -0.25 FS, at tt on the schematic. The same
happened with gear at reltol 1e-4. The stop was repeatable: a 14-cycle copy of the run stopped
at the same time.

## Cause

Between the phases, some nodes are joined only to capacitors and to switches that are off: the
bottom plates of Cs1 in the gaps, and the hold nodes. Their conductance to anything else is that
of off transistors, so Newton's method works on a nearly singular matrix at the edges that isolate
them. The node named in the message is only where the update was largest.

## Fix

`.options rshunt=1e12` in benches/dc.sp puts 1 TOhm from every node to ground. On 1 pF that is a
time constant of 1 s, which moves a held node by about 1 uV a cycle. The 14-cycle copy then ran
through (run by hand on a copy of the signoff run folder). A trapezoidal damping factor
xmu = 0.45 also ran through; gear with maxord 2 did too, at twice the CPU time.

## Also found

Without `quit` at the end of the control section, ngspice in batch mode ran the whole transient a
second time after the control section, which doubled every dc run. benches/dc.sp now ends its
control section with `quit`.
