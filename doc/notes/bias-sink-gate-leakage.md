# Start-up sink with its gate on pg

## What failed

The first sink of the rearming start-up was an NMOS of W 0.15 um and L 200 um from k to vss with its gate on pg, so that it would pull harder while the core is off and pg sits at vdd. With it, ib1 rose from 1.288 uA to 1.441 uA at fast_hot, outside the 0.7 to 1.3 range that the other blocks are sized for, and from 0.964 uA to 0.976 uA at tt (`signoff sim signoff/dev_bias.toml startup startup_dip --corner tt,slow_cold,slow_hot,fast_hot --samples 0 -j 3` on that variant).

## Cause

The injectors were off, since k stayed 16 mV below vdd at fast_hot. The sink's gate is 30 um2 of thin oxide, and its tunnelling current is drawn from pg. A separate operating-point run of the same device gave 78 nA of gate current with 1.32 V on the gate at fast_hot, and 10 nA with 1.2 V at tt. No other DC path joins the sink to the core. The core diode supplies that current on top of its own branch, so every mirror of pg carries more.

## Fix

The sink is a PMOS of W 0.15 um and L 200 um with its gate on vss and its well on k. Its gate current goes from k to vss and adds only to the sink, and it leaks 3.3 nA with vdd across it at fast_hot, by the same kind of run. ib1 is back at 1.288 uA at fast_hot and 0.964 uA at tt.
