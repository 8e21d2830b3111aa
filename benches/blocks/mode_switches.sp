clasp_mode block bench: switches, decisions, delay and kickback

.include ../../spice/clasp_mode.spice

.param vdd=1.2
.param vthr=0.275
.param edge=100p

* supplies
Vsupply vdd 0 {vdd}
Vaux vdd_aux 0 {vdd}

* threshold and line
Vthr thr_src 0 {vthr}
Rthr thr_src thr 1k
Vline line_src 0 pwl(0 {vthr} 2.1u {vthr} 2.11u 0 4.1u 0 4.11u {vthr+1m} 6.1u {vthr+1m} 6.11u {vthr-1m}
+ 8.1u {vthr-1m} 8.11u {vdd} 10.1u {vdd} 10.11u {vthr-1m} 12.1u {vthr-1m} 12.11u {vthr+1m})
Rline line_src line 1k
Cline line 0 10p

* strobe at 3, 5, 7, 9, 11 and 13 us, trim high from 0.5 us before to 1 us after
Vstrobe strobe 0 pulse(0 {vdd} 3u {edge} {edge} 1u 2u 6)
Vtrim trim 0 pwl(0 0 1u 0 {1u+edge} {vdd} 1.5u {vdd} {1.5u+edge} 0
+ 2.5u 0 {2.5u+edge} {vdd} 4u {vdd} {4u+edge} 0 4.5u 0 {4.5u+edge} {vdd} 6u {vdd} {6u+edge} 0
+ 6.5u 0 {6.5u+edge} {vdd} 8u {vdd} {8u+edge} 0 8.5u 0 {8.5u+edge} {vdd} 10u {vdd} {10u+edge} 0
+ 10.5u 0 {10.5u+edge} {vdd} 12u {vdd} {12u+edge} 0 12.5u 0 {12.5u+edge} {vdd} 14u {vdd} {14u+edge} 0)

* device under test, loaded by the buffer input pair
Xdut vdd 0 thr line line trim strobe inp inn cmp clasp_mode
Cinp inp 0 40f
Cinn inn 0 40f

* on-resistance copies, 1 uA drawn from each switched input
Vron200 ron200 0 0.2
Vron350 ron350 0 0.35
Xron_thr200 vdd_aux 0 ron200 ron200 ron200 vdd_aux 0 inp_t200 inn_t200 cmp_t200 clasp_mode
Xron_sense200 vdd_aux 0 ron200 ron200 ron200 0 0 inp_s200 inn_s200 cmp_s200 clasp_mode
Xron_thr350 vdd_aux 0 ron350 ron350 ron350 vdd_aux 0 inp_t350 inn_t350 cmp_t350 clasp_mode
Xron_sense350 vdd_aux 0 ron350 ron350 ron350 0 0 inp_s350 inn_s350 cmp_s350 clasp_mode
Iinp200 inp_t200 0 1u
Iinn_t200 inn_t200 0 1u
Iinn_s200 inn_s200 0 1u
Iinp350 inp_t350 0 1u
Iinn_t350 inn_t350 0 1u
Iinn_s350 inn_s350 0 1u

.tran 0.2n 14.2u

.save v(cmp) v(inn) v(thr) v(line) v(line_src) v(strobe) i(Vsupply)
+ v(inp_t200) v(inn_t200) v(inn_s200) v(inp_t350) v(inn_t350) v(inn_s350)

* on-resistance
.meas tran vinp200 find v(inp_t200) at=0.9u
.meas tran vinn_thr200 find v(inn_t200) at=0.9u
.meas tran vinn_sense200 find v(inn_s200) at=0.9u
.meas tran vinp350 find v(inp_t350) at=0.9u
.meas tran vinn_thr350 find v(inn_t350) at=0.9u
.meas tran vinn_sense350 find v(inn_s350) at=0.9u
.meas tran ron_inp_200_ohm param='(0.2-vinp200)/1u'
.meas tran ron_inn_thr_200_ohm param='(0.2-vinn_thr200)/1u'
.meas tran ron_inn_sense_200_ohm param='(0.2-vinn_sense200)/1u'
.meas tran ron_inp_350_ohm param='(0.35-vinp350)/1u'
.meas tran ron_inn_thr_350_ohm param='(0.35-vinn_thr350)/1u'
.meas tran ron_inn_sense_350_ohm param='(0.35-vinn_sense350)/1u'
.meas tran pole_200_ghz param='1e-9/(6.2832*40f*max(ron_inp_200_ohm, max(ron_inn_thr_200_ohm, ron_inn_sense_200_ohm)))'
.meas tran pole_350_ghz param='1e-9/(6.2832*40f*max(ron_inp_350_ohm, max(ron_inn_thr_350_ohm, ron_inn_sense_350_ohm)))'

* charge injection on inn
.meas tran inn_before_rise find v(inn) at=0.99u
.meas tran inn_max_rise max v(inn) from=1u to=1.1u
.meas tran inn_min_rise min v(inn) from=1u to=1.1u
.meas tran inn_before_fall find v(inn) at=1.49u
.meas tran inn_max_fall max v(inn) from=1.5u to=1.6u
.meas tran inn_min_fall min v(inn) from=1.5u to=1.6u
.meas tran inn_jump_rise_mv param='1000*max(inn_max_rise-inn_before_rise, inn_before_rise-inn_min_rise)'
.meas tran inn_jump_fall_mv param='1000*max(inn_max_fall-inn_before_fall, inn_before_fall-inn_min_fall)'

* decisions, read 20 ns after the strobe and just before the next one
* 1 is line above thr, 0 below, and 0.5 flags a decision that changed while held
.meas tran cmp_line0_early find v(cmp) at=3.02u
.meas tran cmp_line0_late find v(cmp) at=4.99u
.meas tran cmp_plus1_early find v(cmp) at=5.02u
.meas tran cmp_plus1_late find v(cmp) at=6.99u
.meas tran cmp_minus1_early find v(cmp) at=7.02u
.meas tran cmp_minus1_late find v(cmp) at=8.99u
.meas tran cmp_linevdd_early find v(cmp) at=9.02u
.meas tran cmp_linevdd_late find v(cmp) at=10.99u
.meas tran cmp_minus1b_early find v(cmp) at=11.02u
.meas tran cmp_minus1b_late find v(cmp) at=12.99u
.meas tran cmp_plus1b_early find v(cmp) at=13.02u
.meas tran cmp_plus1b_late find v(cmp) at=14.19u
.meas tran decision_line0 param='((cmp_line0_early > vdd/2) + (cmp_line0_late > vdd/2))/2'
.meas tran decision_plus1mv param='((cmp_plus1_early > vdd/2) + (cmp_plus1_late > vdd/2))/2'
.meas tran decision_minus1mv param='((cmp_minus1_early > vdd/2) + (cmp_minus1_late > vdd/2))/2'
.meas tran decision_linevdd param='((cmp_linevdd_early > vdd/2) + (cmp_linevdd_late > vdd/2))/2'
.meas tran decision_minus1mv_from_vdd param='((cmp_minus1b_early > vdd/2) + (cmp_minus1b_late > vdd/2))/2'
.meas tran decision_plus1mv_second param='((cmp_plus1b_early > vdd/2) + (cmp_plus1b_late > vdd/2))/2'

* decision delay at 1 mV overdrive
.meas tran delay_rise trig v(strobe) val='vdd/2' td=4.9u rise=1 targ v(cmp) val='vdd/2' td=4.9u rise=1
.meas tran delay_fall trig v(strobe) val='vdd/2' td=6.9u rise=1 targ v(cmp) val='vdd/2' td=6.9u fall=1
.meas tran delay_rise_ns param='1e9*delay_rise'
.meas tran delay_fall_ns param='1e9*delay_fall'

* kickback at the strobe edge with 1 mV overdrive
.meas tran line_before find v(line) at=4.99u
.meas tran line_max max v(line) from=5u to=5.05u
.meas tran line_min min v(line) from=5u to=5.05u
.meas tran thr_before find v(thr) at=4.99u
.meas tran thr_max max v(thr) from=5u to=5.05u
.meas tran thr_min min v(thr) from=5u to=5.05u
.meas tran kick_line_mv param='1000*max(line_max-line_before, line_before-line_min)'
.meas tran kick_thr_mv param='1000*max(thr_max-thr_before, thr_before-thr_min)'

* supply current, strobe low and strobe high after a decision
.meas tran idle_low avg i(Vsupply) from=4.2u to=4.45u
.meas tran idle_high avg i(Vsupply) from=5.5u to=5.95u
.meas tran idle_low_na param='-1e9*idle_low'
.meas tran idle_high_na param='-1e9*idle_high'

.end
