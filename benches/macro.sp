clasp-buffer macro: trim search, then ripple and kicks
.include cells.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=1.2

* 10 mV of 1 MHz ripple from 141 us
vsupply vdd 0 sin({vdd} 10m 1meg 141u)
vclean vdd_clean 0 {vdd}
ibias vdd ibias 10u
rbias ibias 0 10meg
vthr thr_src 0 0.275
rthr thr_src thr 1k
xdut vdd 0 ibias thr line line trim_pin strobe_pin c5_pin c4_pin c3_pin c2_pin c1_pin c0_pin cmp clasp_buffer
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
xreceive_cmp cmp_logic cmp vdd 0 sg13g2_buf_1

* kicks into and out of the line
ikick 0 kick pwl(0 0 144u 0 144.001u 0.1m 144.006u 0.1m 144.007u 0 147u 0 147.001u -0.1m 147.006u -0.1m 147.007u 0)
vkick kick line 0

* trim logic on the clean supply, clocked at 100 kHz; start is held over the second
* rising edge, because the register did not see the first one in d_cosim
vclock clock 0 pulse(0 {vdd} 5u 100p 100p 4.9999u 10u)
vreset reset 0 pwl(0 0 1u 0 1.0001u {vdd})
vstart start 0 pwl(0 0 12u 0 12.0001u {vdd} 18u {vdd} 18.0001u 0)
vlow low 0 0
abridge_in [clock reset start cmp_logic low low low low low low low] [d_clock d_reset d_start d_cmp d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_fuse_valid] bridge_in
.model bridge_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p
asar [d_clock d_reset d_start d_cmp d_f5 d_f4 d_f3 d_f2 d_f1 d_f0 d_fuse_valid] [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_trim d_strobe d_done] sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/clasp_sar.vvp"]
abridge_out [d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_trim d_strobe d_done] [c5 c4 c3 c2 c1 c0 trim strobe done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.save v(line) v(thr) i(vkick) v(vdd_clean) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
.control
set wr_singlescale
set wr_vecnames
tran 10n 151u
meas tran done_at when v(done)=0.6 rise=1
meas tran line_trimmed avg v(line) from=138u to=140u
meas tran thr_trimmed avg v(thr) from=138u to=140u
let trimmed_offset_mv = 1000*(line_trimmed - thr_trimmed)
let last = length(time) - 1
let code_bits = (v(c5)[last]*32 + v(c4)[last]*16 + v(c3)[last]*8 + v(c2)[last]*4 + v(c1)[last]*2 + v(c0)[last])/v(vdd_clean)[last]
let code = floor(code_bits + 0.5) - 64*floor((code_bits + 0.5)/32)
let search_done = v(done)[last]/v(vdd_clean)[last]
print trimmed_offset_mv code search_done
wrdata macro.txt v(line) v(thr) i(vkick)
.endc
.end
