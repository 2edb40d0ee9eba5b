# Bias current against the supply

## What failed

The first core of the bias block moved its current by 8% from 1.08 V to 1.32 V at tt. At fast_hot,
where the supply is high, ib1 reached 1.40 uA against the 1.0 uA design value, outside the 0.7 to 1.3
range that the other blocks are sized for.

## Cause

The drain of M2 (the wide device of the beta multiplier) sits on the PMOS diode node pg, which follows
vdd. In weak inversion the NMOS output conductance of this kit is near 30%/V, so a higher supply makes
M2 stronger and raises I0 R. Longer M1 and M2 (L = 10 um) changed nothing, and the branch currents
stayed matched within 1%, so the mirrors were not the cause.

## Fix

An NMOS cascode (xmc2a to xmc2d) holds the drain of M2. Its gate comes from two diodes stacked on s1,
so d2 follows ng rather than vdd. The first version held d2 46 mV below ng. That starved M2 at fast_hot,
where only 90 mV lies between ng and s2, and ib1 fell to 1.20 uA there. The cascode now runs at half
the density of its gate diode, which puts d2 about nVT ln(2) above ng. Two more changes made room for
it at slow_cold: the PMOS units were widened to W 2 um (lower VSG), and the vcmi follower was given an
nVT ln(2) offset so that s1 could sit lower for the same vcmi.

| Corner | ib1 at 1.08 V (uA) | ib1 at 1.32 V (uA) | VDS of the cascode (V) | VDS of M2 (V) |
|---|---|---|---|---|
| tt | 0.959 | 0.969 | 0.30 | 0.20 |
| slow_cold | 0.734 | 0.742 | 0.11 | 0.26 |
| fast_hot | 1.274 | 1.287 | 0.49 | 0.14 |

The drain voltages are at each corner's own supply. At slow_hot the cascode has 0.12 V, which is
about 4 VT at 85 C.
