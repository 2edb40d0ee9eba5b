* Suwara dc_start: the dc run from forced first-integrator inputs
* Both OTA inputs of the first integrator start at nstart times vdd, so the loop has to recover
* from a worst state of N, which has no DC path of its own. The rows run nstart = 1: the other worst
* state, N at 0 V, is where every dc run starts (uic).
.param nstart=1
.ic v(xmod.xint1.np)={nstart*vdd} v(xmod.xint1.nn)={nstart*vdd}
.include dc.sp
.end
