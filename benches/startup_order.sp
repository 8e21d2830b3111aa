clasp-buffer start-up with the supply and the bias current in either order
.include cells.inc
.param vdd=1.2 vthr=0.275

vthr thr_src 0 {vthr}
vlow low 0 0

* bias late: supply ramp at 1 us, bias current at 5 us, both in 100 ns
vsupply_late vdd_late 0 pwl(0 0 1u 0 1.1u {vdd})
ibias_late 0 bias_late pwl(0 0 5u 0 5.1u 10u)
vsense_late bias_late ibias_late 0
rbias_late ibias_late 0 10meg
rthr_late thr_src thr_late 1k
xlate vdd_late 0 ibias_late thr_late line_late line_late low low low low low low low low low low low low low low cmp_late clasp_buffer
cload_late line_late 0 10p
rload_late line_late 0 10k

* bias first: bias current at 1 us, supply ramp at 5 us
vsupply_first vdd_first 0 pwl(0 0 5u 0 5.1u {vdd})
ibias_first 0 bias_first pwl(0 0 1u 0 1.1u 10u)
vsense_first bias_first ibias_first 0
rbias_first ibias_first 0 10meg
rthr_first thr_src thr_first 1k
xfirst vdd_first 0 ibias_first thr_first line_first line_first low low low low low low low low low low low low low low cmp_first clasp_buffer
cload_first line_first 0 10p
rload_first line_first 0 10k

.save v(vdd_late) i(vsense_late) v(line_late) i(vsupply_late)
.save v(vdd_first) i(vsense_first) v(line_first) i(vsupply_first)
.control
set wr_singlescale
set wr_vecnames
tran 5n 36u uic
wrdata startup_late.txt v(vdd_late) i(vsense_late) v(line_late) i(vsupply_late)
wrdata startup_first.txt v(vdd_first) i(vsense_first) v(line_first) i(vsupply_first)
.endc
.end
