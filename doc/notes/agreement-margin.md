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

## Cause
The held output of p1 leaves out a share of the step that its p2 took, which the model's hold did not carry. The
dc runs of the latch mend (doc/notes, common mode of the latch's input, attempt 5), read through p1 at each corner,
give the held x1 at 0.935 to 0.950 times x1 at the end of the p2 before in a fit on x1 alone, with 5 to 7 mV of
scatter; a fit on x1 and the last step x1(k) - x1(k-1) leaves 0.1 mV, with 0.995 to 0.996 times x1 and -0.054 (tt)
to -0.060 (fast_hot) times the step. A 64-cycle rerun of the fast_hot -0.25 FS deck at reltol 1e-4 with a 5 ns
maximum step read the same hold (0.9332 against the deck's 0.9331 in the fit on x1), so it is the circuit's. The
model's hold came from the first walk alone, whose steps are all -25 mV, so its fit took the step's share for an
offset (hold_offset 1.2 to 1.5 mV, about 0.06 of 25 mV). The charge run's steps of either sign show it: at fast_hot
-0.059 times the step, and the walk and the charge run together fit within 4 uV. In the charge run at fast_hot the
hold has settled 300 ns into p1, so the share is charge that the OTA's input node holds when p1e joins Ch to it; in
the gap before, with no feedback around OTA1, Cs1's bottom plates move by about 5 % of the reference as its
switches open, and X and N follow by about 20 mV. How that charge comes to scale with the step was not worked out.
The x1 update's pole term of the table above is not this hold: fitted the same way on the model's runs from the
same starts, it reads +0.0052 to +0.0070 with the step's share and +0.0055 to +0.0076 without it, against -0.0006
to -0.0049 for the transistors, and stays a difference between the two.

## Fix
The model's held output takes the step's share, held(k) = hold_slope x1(k) + hold_step (x1(k) - x1(k-1)) +
hold_offset (model/loop.py), fitted over the walk and the charge run together (model/extract.py, hold terms).
Re-read on the records of the eight dc runs of attempt 5, the agreement figures went from 0.2 to 10.4 % to 0.04 to
7.8 %, and fast_hot from 7.4 and 10.4 % to 2.7 and 0.4 %; the model now reads over the transistors in some runs
and under them in others. The figures of the dc runs that land the mend are in the latch note.
