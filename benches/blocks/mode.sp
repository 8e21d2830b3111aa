clasp_mode latch offset: the line ramps through thr under a 60 ns strobe

.include ../../spice/clasp_mode.spice

.param vdd=1.2
.param vthr=0.275

Vsupply vdd 0 {vdd}
Vthr thr_src 0 {vthr}
Rthr thr_src thr 1k

* 40 mV in 81 strobes, about 0.5 mV apart
Vline line_src 0 pwl(0 {vthr-20m} 4.89u {vthr+20.3m})
Rline line_src line 1k
Cline line 0 10p

Vstrobe strobe 0 pulse(0 {vdd} 30n 100p 100p 25n 60n)
Vtrim trim 0 {vdd}

Xdut vdd 0 thr line line trim strobe inp inn cmp clasp_mode
Cinp inp 0 40f
Cinn inn 0 40f

.save v(strobe) v(cmp) v(line) v(thr)
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 4.89u
wrdata mode.txt v(strobe) v(cmp) v(line) v(thr)
.endc
.end
