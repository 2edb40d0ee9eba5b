# First integrator slewed past its settling limit at slow_cold

## What was seen

With 1 uA in each output branch of the folded cascode and a 3 uA tail, the settle bench gave
1.72 us at slow_cold against the settle row's 1.6 us (it gave 1.197 us at tt). The p2 step moves
about 0.5 pC from Cs1, and 1 uA moves that in about 0.5 us, so the output slewed for most of the
settling time before the linear part began.

## Cause

The output branches, not the input pair, limited the slew rate: with the tail steered to one side,
the other output can only be pulled by its top source, 1 uA.

## Fix

The top sources and cascode branches carry 2 uA and the tail 4 uA, with the folding sinks at
4 uA a side, so the output slews at 2 uA in either direction (circuits/ota.sp). OTA1 draws about
9 uA with its bias branches, the budget that the architecture allows it, and OTA2 half of that.

## After the fix

`signoff sim signoff/suwara.toml settle --corner C` on the schematic: 1.273 us at slow_cold and
1.066 us at slow_hot, both met, with the hold slope error 0.28 % and 0.40 % and the CDS residual
ratio 0.111 and 0.110.
