# Margin of the agreement row at fast_hot

## Failure
The CI run of commit 1520073 missed the agreement row at fast_hot -0.25 FS: the model's RMS x1 over the 256
cycles was 79.6 mV against the transistors' 88.7 mV, 10.36 % apart. The row met 9.39 % there in the CI run of
788a92a and 8.94 % (fast_hot +0.25 FS) in the CI run of 76365fb, with the same model.

## What the runs show
At fast_hot the model reads low in all six runs of those three CI runs (2.5 to 10.4 % under the transistors),
while at the other corners the sign varies. The RMS of x1 at ±0.25 FS rests on the loop's limit-cycle pattern,
and model and transistors part within the window, so the figure carries a share of chance on top of what the
model leaves out (78 to 112 of the 256 bits differ over the 24 runs with the model). Two differences are
systematic; each was read from the dc runs' records of the three CI runs with the dc bench's reader and a
least-squares fit in a working script outside the project:

| Quantity | Transistors | Model |
|---|---|---|
| x1 update, fitted as x1(k+1) - x1(k) = g (u - v) vref + c + e x1(k): the pole term e | -0.0006 to -0.0042 | +0.0057 to +0.0075 |
| x1 as the latch decides, against x1 at the end of p2 | 1.017 to 1.042 times | 0.996 times (the hold slope) |
| x2 as the latch decides, against x2 at the end of p2 | 1.062 to 1.085 times (fast_hot the highest) | 1 |

The model's pole term comes from OTA1's curve with the holding CDS: with an ideal OTA1 it is zero, and it rises
with the CDS gain that the walk fits (1.51 to 1.60 on the extracted cell). Scaling the model's terms by hand moved
the fast_hot runs by a few percent either way but did not bring all of them within 5 % (OTA1's CDS gain 0 to 1.25,
the hold slope fed into the integrator's state, the adder's x1 and x2 weights scaled by the ratios above).

## State
The row is met in the CI run that lands the redrawn layout (1.8 to 8.9 %). The model's first-integrator pole and
the adder's view of x1 and x2 at the latch's instant are the next things to take from block simulations; until
then fast_hot holds 1 to 2 % of margin.
