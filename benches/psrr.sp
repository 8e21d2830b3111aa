clasp-buffer supply rejection
.include cells.inc
.param vdd=1.2 vthr=0.275

vsupply vdd 0 dc {vdd} ac 1
vlow low 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vthr thr_src 0 {vthr}
rthr thr_src thr 1k
xdut vdd 0 ibias thr line line low low low low low low low low low low low low low low cmp clasp_buffer
cload line 0 10p
rload line 0 10k

.control
op
ac dec 20 10 100meg
meas ac line_1mhz_db find vdb(line) at=1meg
meas ac line_dc_db find vdb(line) at=10
let psrr_1mhz_db = -line_1mhz_db
let psrr_dc_db = -line_dc_db
print psrr_1mhz_db psrr_dc_db
.endc
.end
