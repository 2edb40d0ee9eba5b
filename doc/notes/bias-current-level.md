# Bias current level

## What failed

The first cut sized R from s2 - s1 = VT ln(8), 54 mV at 27 C, and gave ib1 = 1.25 uA at tt.

## Cause

The simulated s2 - s1 was 66 mV. M1 runs at 0.05 uA/um, the edge of moderate inversion, so the
ideal law holds only roughly.

## Fix

R and Rc were resized from simulation. R is 11 units and Rc 20 units of 30 kOhm. The level was then
placed so that every corner falls inside 0.7 to 1.3 times the 1.0 uA design value, because the current
is PTAT over a resistor and its spread is fixed. This leaves tt 4% low.

| Corner | ib1 (uA) | ib2 (uA) | vcmi (V) | vbcm (V) | Bias supply current (uA) |
|---|---|---|---|---|---|
| tt | 0.964 | 0.482 | 0.292 | 0.251 | 2.27 |
| slow_cold | 0.734 | 0.367 | 0.243 | 0.319 | 1.72 |
| slow_hot | 1.020 | 0.510 | 0.340 | 0.260 | 2.41 |
| fast_hot | 1.288 | 0.644 | 0.355 | 0.181 | 3.05 |

These figures come from the startup testbench, with both OTAs as loads.
