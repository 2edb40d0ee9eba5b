# The quantizer's decisions on small inputs followed its last decision

## What was seen

The quantizer bench's sign and weight cases, run at tt on the schematic, read wrong in seven of
twelve cases when the comparator clock pc fell at the end of p2: both 1 mV u cases, both 1 mV x2
cases and three of the six weight cases. The bench had reported them as right, for two reasons in
the bench itself:

- ngspice's control language reads `>` and `<` in `let a = b > c` as output redirection, so each
  check held the dout voltage and not a comparison. The bench now uses `gt` and `lt`, and the
  startup bench's test for a core that never started uses `lt` too.
- The decision time and the time left before p2 were timed on dout, which has no edge in a
  cycle where v keeps its value. They are now timed on the latch's buffered outputs.

## Cause

pc fell 0.24 ns after p2, that is, just as the top-plate reset switches of the adder opened. The
latch's internal nodes, which sat at levels set by the last decision, were pulled back to vdd at
that moment and kicked the floating top plates through the input pair's gate-drain capacitance.
The charge stayed on the top plates through the next p1 as an offset that followed the last
decision. A 1 mV u moves the latch input by only 1/13 mV.

## Fix

pc now falls as p2 rises (circuits/clockgen.sp: pc = NOT (p1late OR p2 OR clk)). The SR latch
already holds v by then, and the latch resets while the top plates are still tied to vcm, so
its kick is discharged. The clockgen bench prints pc_after_p2_ns (p2 rising to pc falling), held
at 0 or more by the row clock_pc_after_p2.

## After the fix

At tt, 2 of the 12 cases still read wrong with the bench at reltol 1e-4: the two 1 mV x2 sign cases,
which put about 0.3 mV on the latch. The latch nodes showed the right sign at first and then
regenerated the wrong way. The same deck at reltol 1e-5, run by hand on a copy of the signoff run
folder, read all 14 decisions right. At 1e-4 the Newton tolerance on nodes near 1 V is about 0.1 mV,
as large as the smallest latch inputs, so the miss came from the simulator's tolerance and not from
the circuit. The quantizer bench now runs at reltol 1e-5.

The whole-loop run uses reltol 1e-3 for its run time, so its quantizer decides inputs below a few
millivolts with an error of that order, which acts like comparator noise and is shaped by the loop.
