clasp-buffer kick recovery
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

* 0.1 mA for 5 ns with 1 ns edges, into the line and then out of it
ikick 0 kick pwl(0 0 2u 0 2.001u 0.1m 2.006u 0.1m 2.007u 0 4u 0 4.001u -0.1m 4.006u -0.1m 4.007u 0)
vkick kick line 0

.save v(line) i(vkick)
.control
set wr_singlescale
set wr_vecnames
tran 0.2n 6u
wrdata kick.txt v(line) i(vkick)
.endc
.end
