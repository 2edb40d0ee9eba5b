* Suwara dc_start: the dc run from forced first-integrator inputs
* Both OTA inputs of the first integrator start at nstart times vdd (0 or 1), so the loop
* has to recover from the two worst states of N, which has no DC path of its own.
.param nstart=0
.ic v(xmod.xint1.np)={nstart*vdd} v(xmod.xint1.nn)={nstart*vdd}
.include dc.sp
.end
