clasp-buffer supply current
.include cells.inc
.param vdd=1.2 vthr=0.275

vsupply vdd 0 {vdd}
vlow low 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vthr thr_src 0 {vthr}
rthr thr_src thr 1k
xdut vdd 0 ibias thr line line low low low low low low low low low low low low low low cmp clasp_buffer
cload line 0 10p
rload line 0 10k

* the bias current is drawn from vdd too, so it is counted
.save i(vsupply)
.control
tran 1n 6u
meas tran idd_avg avg i(vsupply) from=5u to=6u
let idd_ma = -1000*idd_avg
print idd_ma
.endc
.end
