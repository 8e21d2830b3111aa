clasp-buffer dc supply rejection against each device's threshold
.include ../cells.inc
.param vdd=1.2 vthr=0.35

vsupply vdd 0 dc {vdd} ac 1
vlow low 0 0
ibias vdd ibias 10u
rbias ibias 0 10meg
vthr thr_src 0 {vthr}
rthr thr_src thr 1k
xdut vdd 0 ibias thr line line low low low low low low low low low low low low low low cmp clasp_buffer
cload line 0 10p
rload line 0 10k

* Each device's threshold is stepped by 1 mV in turn, and the change of the line's response to the
* supply at 10 Hz is printed in uV/V per mV (sens), scaled to the device's own one-sigma threshold
* mismatch (sigma), and, in a mismatch sample, scaled to the threshold drawn there (drawn). The kit
* gives 3.9 mV um for sg13_lv_nmos and 2.2 mV um for sg13_lv_pmos. Run it with --schematic, because
* the devices of the extracted core are renumbered.
.control
op
ac lin 1 10 10
let line_uv = 1e6*real(v(line))
let fold_a = 1e3*real(v(xdut.fold_a))
let fold_b = 1e3*real(v(xdut.fold_b))
let fold_ref = 1e3*real(v(xdut.xcore.xfold.fold_ref))
let cascode_gate = 1e3*real(v(xdut.vcn))
set response = "$&line_uv"
echo "base_uv = $response"
echo "fold_a_mv = $&fold_a"
echo "fold_b_mv = $&fold_b"
echo "fold_ref_mv = $&fold_ref"
echo "vcn_mv = $&cascode_gate"
set total = 0
set explained = 0

* nmos
set kind = nsg13_lv_nmos
set avt = 3.9
set devices = ( xcore.xfold.xmsink_a xcore.xfold.xmsink_b xcore.xfold.xmcasc_a xcore.xfold.xmcasc_b
+ xcore.xfold.xmfold_ref xcore.xfold.xmfold_ref_sink xcore.xfold.xmboost_tail_a
+ xcore.xfold.xmboost_tail_b xcore.xfold.xmboost_in_a xcore.xfold.xmboost_ref_a
+ xcore.xfold.xmboost_in_b xcore.xfold.xmboost_ref_b xcore.xfold.xmswitch_diode
+ xcore.xfold.xmntail xcore.xfold.xminna xcore.xfold.xminnb xcore.xfold.xmcopy_sink
+ xcore.xout.xmout_n xcore.xqfg.xmrep xcore.xqfg.xmhold_diode xcore.xqfg.xmhold_load
+ xcore.xqfg.xmhold_ntail xcore.xqfg.xmhold_ndrain xcore.xqfg.xmhold_nline xbias.xmref_casc
+ xbias.xmref xbias.xmbp_sink xbias.xmbp_casc xbias.xmcn_diode xbias.xmbn
+ xbias.xmcp_sink xbias.xmrep_sink xbias.xmrep_casc xbias.xmtr_sink xbias.xmtr_casc
+ xtrim.xnb xtrim.xnc )
set labels = ( fold_sink_a fold_sink_b fold_casc_a fold_casc_b fold_ref fold_ref_sink
+ fold_boost_tail_a fold_boost_tail_b fold_boost_in_a fold_boost_ref_a fold_boost_in_b
+ fold_boost_ref_b fold_switch_diode fold_ntail fold_in_na fold_in_nb fold_copy_sink
+ out_n qfg_rep qfg_hold_diode qfg_hold_load qfg_hold_ntail qfg_hold_ndrain qfg_hold_nline
+ bias_ref_casc bias_ref bias_bp_sink bias_bp_casc bias_cn_diode bias_bn bias_cp_sink
+ bias_rep_sink bias_rep_casc bias_tr_sink bias_tr_casc trim_casc_diode trim_casc_sink )
set k = 1
foreach dev $devices
  set path = "@n.xdut.{$dev}.{$kind}"
  let area = 1e12*{$path}[w]*{$path}[l]*{$path}[mult]
  let deviation = $avt/sqrt(area)
  set sigma = "$&deviation"
  let drawn = {$path}[delvto]
  set drawn = "$&drawn"
  let stepped = drawn + 0.001
  alter {$path}[delvto] = $&stepped
  op
  ac lin 1 10 10
  let sens = 1e6*real(v(line)) - $response
  let part = sens*$sigma
  let share = sens*1e3*$drawn
  let square = $total + part*part
  set total = "$&square"
  let sum = $explained + share
  set explained = "$&sum"
  set label = $labels[$k]
  echo "{$label}_sens = $&sens"
  echo "{$label}_sigma = $&part"
  echo "{$label}_drawn = $&share"
  alter {$path}[delvto] = $drawn
  let next = $k + 1
  set k = "$&next"
end

* pmos
set kind = nsg13_lv_pmos
set avt = 2.2
set devices = ( xcore.xfold.xmtail xcore.xfold.xmina xcore.xfold.xminb xcore.xfold.xmswitch
+ xcore.xfold.xmcopy_diode xcore.xfold.xmcopy_a xcore.xfold.xmcopy_b xcore.xfold.xmshift_src_a
+ xcore.xfold.xmshift_src_b xcore.xfold.xmshift_src_r xcore.xfold.xmshift_a
+ xcore.xfold.xmshift_b xcore.xfold.xmshift_r xcore.xfold.xmboost_diode
+ xcore.xfold.xmboost_load_a xcore.xfold.xmboost_load_b xcore.xfold.xmmir_a
+ xcore.xfold.xmmir_b xcore.xfold.xmmc_a xcore.xfold.xmmc_b xcore.xout.xmout_p
+ xcore.xqfg.xmrep_diode xcore.xqfg.xmrep_source xcore.xqfg.xmhold_tail xcore.xqfg.xmhold_drain
+ xcore.xqfg.xmhold_line xcore.xqfg.xmhold_up_diode xcore.xqfg.xmhold_up
+ xcore.xqfg.xmhold_down_diode xcore.xqfg.xmhold_down xbias.xmbp_diode xbias.xmcn_src
+ xbias.xmbn_src xbias.xmbn_casc xbias.xmcp_diode xtrim.xmr xtrim.xmb xtrim.xmd xtrim.xu0
+ xtrim.xu1 xtrim.xu2 xtrim.xu3 xtrim.xu4 xtrim.xu5 xtrim.xca xtrim.xcb )
set labels = ( fold_tail fold_in_a fold_in_b fold_switch fold_copy_diode fold_copy_a fold_copy_b
+ fold_shift_src_a fold_shift_src_b fold_shift_src_r fold_shift_a fold_shift_b fold_shift_r
+ fold_boost_diode fold_boost_load_a fold_boost_load_b fold_mir_a fold_mir_b fold_mc_a
+ fold_mc_b out_p qfg_rep_diode qfg_rep_source qfg_hold_tail qfg_hold_drain qfg_hold_line
+ qfg_hold_up_diode qfg_hold_up qfg_hold_down_diode qfg_hold_down bias_bp_diode bias_cn_src
+ bias_bn_src bias_bn_casc bias_cp_diode trim_ref trim_casc_src trim_casc_gate
+ trim_unit_1 trim_unit_2 trim_unit_4 trim_unit_8 trim_unit_16 trim_unit_32
+ trim_side_a trim_side_b )
set k = 1
foreach dev $devices
  set path = "@n.xdut.{$dev}.{$kind}"
  let area = 1e12*{$path}[w]*{$path}[l]*{$path}[mult]
  let deviation = $avt/sqrt(area)
  set sigma = "$&deviation"
  let drawn = {$path}[delvto]
  set drawn = "$&drawn"
  let stepped = drawn + 0.001
  alter {$path}[delvto] = $&stepped
  op
  ac lin 1 10 10
  let sens = 1e6*real(v(line)) - $response
  let part = sens*$sigma
  let share = sens*1e3*$drawn
  let square = $total + part*part
  set total = "$&square"
  let sum = $explained + share
  set explained = "$&sum"
  set label = $labels[$k]
  echo "{$label}_sens = $&sens"
  echo "{$label}_sigma = $&part"
  echo "{$label}_drawn = $&share"
  alter {$path}[delvto] = $drawn
  let next = $k + 1
  set k = "$&next"
end

let predicted = sqrt($total)
echo "predicted_sigma_uv = $&predicted"
echo "explained_uv = $explained"
.endc
.end
