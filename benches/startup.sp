clasp-buffer start-up
.include cells.inc
.param vdd=1.2 vthr=0.275

vsupply vdd 0 pwl(0 0 10u {vdd})
vlow low 0 0
ibias 0 ibias pwl(0 0 10u 10u)
rbias ibias 0 10meg
vthr thr_src 0 {vthr}
rthr thr_src thr 1k
xdut vdd 0 ibias thr line line low low low low low low low low low low low low low low cmp clasp_buffer
cload line 0 10p
rload line 0 10k

.save v(line)
.control
set wr_singlescale
set wr_vecnames
tran 5n 40u uic
wrdata startup.txt v(line)
.endc
.end
