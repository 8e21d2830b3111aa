clasp-buffer step settling across the hand-over
.include cells.inc
.param vdd=1.2

vsupply vdd 0 {vdd}
vlow low 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vthr thr_src 0 pwl(0 0.2 2u 0.2 2.001u 0.8 4u 0.8 4.001u 0.2)
rthr thr_src thr 1k
xdut vdd 0 ibias thr line line low low low low low low low low low low low low low low cmp clasp_buffer
cload line 0 10p
rload line 0 10k

.save v(line) v(thr_src)
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 6u
wrdata step.txt v(thr_src) v(line)
.endc
.end
