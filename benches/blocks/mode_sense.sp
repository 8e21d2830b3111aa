clasp_mode sense switch: on-resistance and pole over the threshold range
.include ../../spice/clasp_mode.spice

.param vdd=1.2
.param cinput=120f

Vsupply vdd 0 {vdd}
Vtrim trim 0 0
Vstrobe strobe 0 0

* sense carries the line's signal, thr only its dc level
Vsense sense 0 dc 0.2 ac 1
Vthr thr 0 0.2
Xdut vdd 0 thr sense sense trim strobe inp inn cmp clasp_mode

* input gates of both pairs on inn and inp, beside the block's own wiring estimate
Cinn inn 0 {cinput}
Cinp inp 0 {cinput}

* 100 nA drawn through the closed switch gives the on-resistance
Iprobe inn 0 100n

* The pole is the -3 dB point of v(inn)/v(sense), with the switches' own capacitance included.
* The phase of the same ratio at 24 MHz, the unity-gain frequency at tt, is what the switch takes
* from the phase margin.
.control
* the peak lies between 0.55 and 0.6 V at ss_cold
set levels = ( 0.2 0.35 0.5 0.55 0.56 0.57 0.6 0.65 0.8 )
set labels = ( 200 350 500 550 560 570 600 650 800 )
set lowest = 1e6
set k = 1
foreach level $levels
  set label = $labels[$k]
  alter vsense dc = $level
  alter vthr dc = $level
  op
  let ron = ($level - v(inn))/100n
  echo "ron_{$label}_ohm = $&ron"
  ac dec 100 100k 100g
  meas ac pole_hz when vdb(inn)=-3
  meas ac lag_rad find vp(inn) at=24meg
  let pole_mhz = pole_hz/1e6
  let lag_deg = -lag_rad*180/pi
  echo "pole_{$label}_mhz = $&pole_mhz"
  let least = min($lowest, pole_mhz)
  set lowest = "$&least"
  echo "phase_{$label}_deg = $&lag_deg"
  let next = $k + 1
  set k = "$&next"
end
echo "pole_lowest_mhz = $lowest"
.endc
.end
