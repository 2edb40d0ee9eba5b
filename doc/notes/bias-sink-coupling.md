# Start-up sink with its gate on vdd

## What failed

A long NMOS with its gate on vdd (W 0.15 um, L 400 um) was tried as the always-on sink of k. It met the startup and startup_dip rows, but in the dip at slow_hot k went to -0.34 V while vdd fell and to 1.26 V, above the supply, when vdd returned. k was still at 1.04 V 0.2 us later, so the injectors never turned on and the core restarted by itself. It also drew 0.18 uA more from the supply at fast_hot (hand runs of the startup_dip deck in the run folder of `signoff sim signoff/dev_bias.toml startup startup_dip --corner tt,slow_cold,slow_hot,fast_hot --samples 0 -j 3` on that variant, with k saved).

## Cause

The sink's gate, 60 um2 of thin oxide on vdd, couples k to the supply, and a 10 ns supply edge moves k with it. At 1.32 V and 85 C the same oxide leaks 0.15 uA through the gate, in a separate operating-point run of the device.

## Fix

The sink is a PMOS with its gate on vss, so its gate area holds k towards vss when the supply moves. In the same dip at slow_hot, k now stays at 0.30 V while vdd is low and is at 0.40 V 10 ns after vdd returns, and the injectors restart the core within 1 us.
