# Start of the settle decks

## Failure
signoff noted on every run of the settle bench that its operating point converged only by ngspice's fallback
to a transient ("Transient op"), so a node may float or be unsettled (design review, s3). In the run log the
direct solve, dynamic and true gmin stepping and source stepping all fail before it.

## Cause
At t = 0 every bench phase is low, so every switch of the first integrator is open: the summing nodes X, the
OTA inputs N, the hold nodes, the plates of Cs1 and Cf1 and the CMFB's capacitors have no DC path. Copies of
the integrator1 settle deck at tt, solved for the operating point alone, still failed with rshunt = 1 TOhm on
every node together with 1 TOhm from N to vcmi and from cmc to vbcm, and with nodesets on the bias block's
nodes at their transient values. The fallback's state is not the walk's: x1 ended cycle 1 at 115 mV on the
drawn cell and 93 mV with the bias block (commit a47c698's netlists, the latter with the CMFB of 50 fF), where
a start from zero gives 206 and 199 mV, near the 237.5 mV that cycle 0's lift less one walk step of 12.5 mV
would give.

## Fix
Both settle decks (benches/settle.sp, benches/settle_integrator1.sp) start from every node at 0 V with the
sources at their levels (uic), as the long runs do, and say so in a comment. From cycle 5, where the hold and
CDS measurements start, each walk step is 12.46 mV in both starts. On the drawn cell with the guard rings (branch layout-matching) at
tt (`ngspice -b` on copies of the integrator1 run folder, measured with benches/measure.py settle --walk 5:33):

| Start | settling_us | hold_slope_error_pct | cds_residual_ratio | plain residual (uV) |
|---|---|---|---|---|
| transient fallback | 0.904 | 0.334 | 0.132 | 573 |
| from zero (uic) | 0.910 | 0.334 | 0.158 | 507 |

The ratio is higher from zero mostly because the plain residual, its denominator, is smaller (507 against
573 uV); x1 is about 22 mV higher at every step of the walk than with the fallback.
The rows' figures at every corner are those of the CI run recorded in README.
