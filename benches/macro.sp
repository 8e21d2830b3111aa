clasp-buffer macro: both trim searches, then ripple and kicks
.include cells.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* 10 mV of 1 MHz ripple from 279 us
vsupply vdd 0 sin({vdd} 10m 1meg 279u)
vclean vdd_clean 0 {vdd}
ibias vdd ibias 10u
rbias ibias 0 10meg

* pmos pair's search at 0.2 V, nmos pair's at 0.8 V, then the line held at 0.275 V
vthr thr_src 0 pwl(0 0.2 137u 0.2 137.001u 0.8 269u 0.8 269.001u 0.275)
rthr thr_src thr 1k
xdut vdd 0 ibias thr line line trim_pin strobe_pin c5_pin c4_pin c3_pin c2_pin c1_pin c0_pin
+ n5_pin n4_pin n3_pin n2_pin n1_pin n0_pin cmp clasp_buffer
cload line 0 10p
rload line 0 10k

* logic pins through the kit's smallest buffer on the rippled supply
xdrive_trim trim_pin trim vdd 0 sg13g2_buf_1
xdrive_strobe strobe_pin strobe vdd 0 sg13g2_buf_1
xdrive_c5 c5_pin c5 vdd 0 sg13g2_buf_1
xdrive_c4 c4_pin c4 vdd 0 sg13g2_buf_1
xdrive_c3 c3_pin c3 vdd 0 sg13g2_buf_1
xdrive_c2 c2_pin c2 vdd 0 sg13g2_buf_1
xdrive_c1 c1_pin c1 vdd 0 sg13g2_buf_1
xdrive_c0 c0_pin c0 vdd 0 sg13g2_buf_1
xdrive_n5 n5_pin n5 vdd 0 sg13g2_buf_1
xdrive_n4 n4_pin n4 vdd 0 sg13g2_buf_1
xdrive_n3 n3_pin n3 vdd 0 sg13g2_buf_1
xdrive_n2 n2_pin n2 vdd 0 sg13g2_buf_1
xdrive_n1 n1_pin n1 vdd 0 sg13g2_buf_1
xdrive_n0 n0_pin n0 vdd 0 sg13g2_buf_1
xreceive_cmp cmp_logic cmp vdd 0 sg13g2_buf_1

* kicks into and out of the line
ikick 0 kick pwl(0 0 282u 0 282.001u 0.1m 282.006u 0.1m 282.007u 0 285u 0 285.001u -0.1m 285.006u -0.1m 285.007u 0)
vkick kick line 0

* trim logic on the clean supply, clocked at 100 kHz; start is held over the second
* rising edge, because the register did not see the first one in d_cosim
vclock clock 0 pulse(0 {vdd} 5u 100p 100p 4.9999u 10u)
vreset reset 0 pwl(0 0 1u 0 1.0001u {vdd})
vstart start 0 pwl(0 0 12u 0 12.0001u {vdd} 18u {vdd} 18.0001u 0 142u 0 142.0001u {vdd} 148u {vdd} 148.0001u 0)
vpair pair 0 pwl(0 0 137u 0 137.0001u {vdd})
vlow low 0 0
abridge_in [clock reset start pair cmp_logic low low low low low low low low low low low low low]
+ [d_clock d_reset d_start d_pair d_cmp d_fp5 d_fp4 d_fp3 d_fp2 d_fp1 d_fp0 d_fn5 d_fn4 d_fn3 d_fn2 d_fn1 d_fn0 d_fuse_valid] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
asar [d_clock d_reset d_start d_pair d_cmp d_fp5 d_fp4 d_fp3 d_fp2 d_fp1 d_fp0 d_fn5 d_fn4 d_fn3 d_fn2 d_fn1 d_fn0 d_fuse_valid]
+ [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_trim d_strobe d_done] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/clasp_sar.vvp"]
abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_n5 d_n4 d_n3 d_n2 d_n1 d_n0 d_trim d_strobe d_done]
+ [c5 c4 c3 c2 c1 c0 n5 n4 n3 n2 n1 n0 trim strobe done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.save v(line) v(thr) i(vkick) v(vdd_clean) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(n5) v(n4) v(n3) v(n2) v(n1) v(n0)
.control
set wr_singlescale
set wr_vecnames
* the step is bounded at 100 ns; every source and logic edge is a breakpoint, and the error
* control sets the step between them (the bench-time document)
tran 10n 289u 0 100n
meas tran done_pmos find v(done) at=136u
meas tran line_top avg v(line) from=266u to=268u
meas tran thr_top avg v(thr) from=266u to=268u
meas tran line_trimmed avg v(line) from=276u to=278u
meas tran thr_trimmed avg v(thr) from=276u to=278u
let trimmed_offset_mv = 1000*(line_trimmed - thr_trimmed)
let trimmed_offset_top_mv = 1000*(line_top - thr_top)
let last = length(time) - 1
let code_bits = (v(c5)[last]*32 + v(c4)[last]*16 + v(c3)[last]*8 + v(c2)[last]*4 + v(c1)[last]*2 + v(c0)[last])/v(vdd_clean)[last]
let code = floor(code_bits + 0.5) - 64*floor((code_bits + 0.5)/32)
let code_n_bits = (v(n5)[last]*32 + v(n4)[last]*16 + v(n3)[last]*8 + v(n2)[last]*4 + v(n1)[last]*2 + v(n0)[last])/v(vdd_clean)[last]
let code_n = floor(code_n_bits + 0.5) - 64*floor((code_n_bits + 0.5)/32)
let search_done = v(done)[last]/v(vdd_clean)[last]
let search_done_pmos = done_pmos/v(vdd_clean)[last]
print trimmed_offset_mv trimmed_offset_top_mv code code_n search_done search_done_pmos
wrdata macro.txt v(line) v(thr) i(vkick)
.endc
.end
