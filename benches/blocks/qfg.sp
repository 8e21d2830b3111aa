clasp_qfg block bench: replica drain level, output current and drain loop gain over the line range
.include ../../spice/clasp_bias.spice
.include ../../spice/clasp_qfg.spice
.param vdd=1.2

vsupply vdd 0 {vdd}
ibias vdd ibias 10u
rbias ibias 0 10meg
xbias vdd 0 ibias vbn vcn vbp vcp irep itrim vsw itrim_n clasp_bias
* both trim references into plain loads
vitrim itrim_src 0 0.3
ritrim itrim_src itrim 10k
ritrim_n itrim_src itrim_n 10k

* gp held near its quiescent level; through cq it sets nothing at dc
vgp gp 0 {vdd-0.55}

* output nmos of clasp_out, 15 replica fingers, its current through vprobe
xdut vdd 0 gp gn irep line vbp vcp vbn clasp_qfg
vprobe line drain 0
xmout drain gn 0 0 sg13_lv_nmos w=3u l=0.2u m=15

* the line from a source through 10 ohm, with a 50 mV step at each level for the transient
vline line_src 0 dc 0.2 ac 1 pwl(0 0.2 2u 0.2 2.001u 0.25 4u 0.25 4.001u 0.35 6u 0.35 6.001u 0.4
+ 8u 0.4 8.001u 0.5 10u 0.5 10.001u 0.55 12u 0.55 12.001u 0.65 14u 0.65 14.001u 0.7
+ 16u 0.7 16.001u 0.8 18u 0.8 18.001u 0.75 20u 0.75)
rline line_src line 10

.control
dc vline 0.2 0.8 0.15
let error_mv = 1000*abs(v(xdut.rep_drain) - v(line))
let current_ua = 1e6*i(vprobe)
let error_200_mv = error_mv[0]
let iout_200_ua = current_ua[0]
echo "error_200_mv = $&error_200_mv"
echo "iout_200_ua = $&iout_200_ua"
let error_350_mv = error_mv[1]
let iout_350_ua = current_ua[1]
echo "error_350_mv = $&error_350_mv"
echo "iout_350_ua = $&iout_350_ua"
let error_500_mv = error_mv[2]
let iout_500_ua = current_ua[2]
echo "error_500_mv = $&error_500_mv"
echo "iout_500_ua = $&iout_500_ua"
let error_650_mv = error_mv[3]
let iout_650_ua = current_ua[3]
echo "error_650_mv = $&error_650_mv"
echo "iout_650_ua = $&iout_650_ua"
let error_800_mv = error_mv[4]
let iout_800_ua = current_ua[4]
echo "error_800_mv = $&error_800_mv"
echo "iout_800_ua = $&iout_800_ua"
let worst_error_mv = vecmax(error_mv)
let iout_min_ua = vecmin(current_ua)
let iout_max_ua = vecmax(current_ua)
echo "worst_error_mv = $&worst_error_mv"
echo "iout_min_ua = $&iout_min_ua"
echo "iout_max_ua = $&iout_max_ua"

* drain loop gain from the closed loop: the line enters only the amplifier, so with
* h = v(rep_drain)/v(line) the loop gain is h/(1 - h)
setplot const
let phase_margin_min_deg = 180
alter vline dc = 0.2
ac dec 40 1k 1g
let loop = v(xdut.rep_drain)/(v(line) - v(xdut.rep_drain))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing_200 when loop_db=0 fall=1
meas ac phase_200 find loop_phase when loop_db=0 fall=1
let pm_200_deg = 180 + phase_200
let ugf_200_mhz = crossing_200/1e6
echo "loop_ugf_200_mhz = $&ugf_200_mhz"
echo "phase_margin_200_deg = $&pm_200_deg"
if pm_200_deg < const.phase_margin_min_deg
  let const.phase_margin_min_deg = pm_200_deg
end
alter vline dc = 0.35
ac dec 40 1k 1g
let loop = v(xdut.rep_drain)/(v(line) - v(xdut.rep_drain))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing_350 when loop_db=0 fall=1
meas ac phase_350 find loop_phase when loop_db=0 fall=1
let pm_350_deg = 180 + phase_350
let ugf_350_mhz = crossing_350/1e6
echo "loop_ugf_350_mhz = $&ugf_350_mhz"
echo "phase_margin_350_deg = $&pm_350_deg"
if pm_350_deg < const.phase_margin_min_deg
  let const.phase_margin_min_deg = pm_350_deg
end
alter vline dc = 0.5
ac dec 40 1k 1g
let loop = v(xdut.rep_drain)/(v(line) - v(xdut.rep_drain))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing_500 when loop_db=0 fall=1
meas ac phase_500 find loop_phase when loop_db=0 fall=1
let pm_500_deg = 180 + phase_500
let ugf_500_mhz = crossing_500/1e6
echo "loop_ugf_500_mhz = $&ugf_500_mhz"
echo "phase_margin_500_deg = $&pm_500_deg"
if pm_500_deg < const.phase_margin_min_deg
  let const.phase_margin_min_deg = pm_500_deg
end
alter vline dc = 0.65
ac dec 40 1k 1g
let loop = v(xdut.rep_drain)/(v(line) - v(xdut.rep_drain))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing_650 when loop_db=0 fall=1
meas ac phase_650 find loop_phase when loop_db=0 fall=1
let pm_650_deg = 180 + phase_650
let ugf_650_mhz = crossing_650/1e6
echo "loop_ugf_650_mhz = $&ugf_650_mhz"
echo "phase_margin_650_deg = $&pm_650_deg"
if pm_650_deg < const.phase_margin_min_deg
  let const.phase_margin_min_deg = pm_650_deg
end
alter vline dc = 0.8
ac dec 40 1k 1g
let loop = v(xdut.rep_drain)/(v(line) - v(xdut.rep_drain))
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac crossing_800 when loop_db=0 fall=1
meas ac phase_800 find loop_phase when loop_db=0 fall=1
let pm_800_deg = 180 + phase_800
let ugf_800_mhz = crossing_800/1e6
echo "loop_ugf_800_mhz = $&ugf_800_mhz"
echo "phase_margin_800_deg = $&pm_800_deg"
if pm_800_deg < const.phase_margin_min_deg
  let const.phase_margin_min_deg = pm_800_deg
end
echo "phase_margin_min_deg = $&const.phase_margin_min_deg"

* overshoot of the replica drain after each step, in percent of the step
alter vline dc = 0.2
tran 1n 20u
meas tran peak_200 max v(xdut.rep_drain) from=2u to=3.95u
meas tran final_200 find v(xdut.rep_drain) at=3.95u
let overshoot_200_pct = 100*(peak_200 - final_200)/0.05
echo "overshoot_200_pct = $&overshoot_200_pct"
meas tran peak_350 max v(xdut.rep_drain) from=6u to=7.95u
meas tran final_350 find v(xdut.rep_drain) at=7.95u
let overshoot_350_pct = 100*(peak_350 - final_350)/0.05
echo "overshoot_350_pct = $&overshoot_350_pct"
meas tran peak_500 max v(xdut.rep_drain) from=10u to=11.95u
meas tran final_500 find v(xdut.rep_drain) at=11.95u
let overshoot_500_pct = 100*(peak_500 - final_500)/0.05
echo "overshoot_500_pct = $&overshoot_500_pct"
meas tran peak_650 max v(xdut.rep_drain) from=14u to=15.95u
meas tran final_650 find v(xdut.rep_drain) at=15.95u
let overshoot_650_pct = 100*(peak_650 - final_650)/0.05
echo "overshoot_650_pct = $&overshoot_650_pct"
meas tran peak_800 min v(xdut.rep_drain) from=18u to=19.95u
meas tran final_800 find v(xdut.rep_drain) at=19.95u
let overshoot_800_pct = 100*(final_800 - peak_800)/0.05
echo "overshoot_800_pct = $&overshoot_800_pct"
.endc
.end
