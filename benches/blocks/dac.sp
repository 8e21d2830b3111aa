clasp_trim block bench: transfer, linearity and fold-node sensitivity
.include ../../spice/clasp_bias.spice
.include ../../spice/clasp_trim.spice
.param vdd=1.2
.param vfold=0.2
.param vsteer=0.2

vsup vdd 0 {vdd}

* itrim from the bias block, which has a supply of its own so that vsup carries the DAC alone
vbias vdd_bias 0 {vdd}
ibias vdd_bias ibias 10u
rbias ibias 0 10meg
virep irep 0 0
xbias vdd_bias 0 ibias vbn vcn vbp vcp irep itrim vsw itrim_n clasp_bias

vfa fold_a 0 {vfold}
vfb fold_b 0 {vfold}
vtrim trim 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 0

* steer at the pmos pair's lowest threshold, where the whole current passes
vsteer steer 0 {vsteer}
xdut vdd 0 itrim fold_a fold_b trim c0 c1 c2 c3 c4 c5 steer vsw clasp_trim

.control
* keep results in the const plot, because every op opens a new plot and hides the vectors of the one before
setplot const
let vh = 0
let level = 0
let u = 0
let mode = 0
let index = 0
let ia = vector(128)
let ib = vector(128)
let vsum = 0
let vunit = 0
let vref = 0
let supply = 0
let itrim_level = 0
op
let const.vh = v(vdd)

* every code in both modes, u = code + 32 units on fold_a
while mode < 2
  let const.level = vh*mode
  alter vtrim dc = $&const.level
  let const.u = 0
  while u < 64
    let const.level = vh*(u - 2*floor(u/2))
    alter vc0 dc = $&const.level
    let const.level = vh*(floor(u/2) - 2*floor(u/4))
    alter vc1 dc = $&const.level
    let const.level = vh*(floor(u/4) - 2*floor(u/8))
    alter vc2 dc = $&const.level
    let const.level = vh*(floor(u/8) - 2*floor(u/16))
    alter vc3 dc = $&const.level
    let const.level = vh*(floor(u/16) - 2*floor(u/32))
    alter vc4 dc = $&const.level
    let const.level = vh*(1 - floor(u/32))
    alter vc5 dc = $&const.level
    op
    let const.index = 64*mode + u
    let const.ia[const.index] = i(vfa)
    let const.ib[const.index] = i(vfb)
    if (mode = 0) & (u = 32)
      let const.supply = -i(vsup)
      let const.itrim_level = v(itrim)
    end
    if (mode = 0) & (u = 63)
      let const.vsum = v(xdut.sum_a)
      let const.vunit = v(xdut.d5)
      let const.vref = v(itrim)
    end
    let const.u = u + 1
  end
  let const.mode = mode + 1
end

* fold nodes at the ends of their range
setplot const
alter vtrim dc = 0
let ia_full = vector(3)
let ib_full = vector(3)
let const.ia_full[1] = ia[63]
let const.ib_full[1] = ib[0]
let fold_levels = vector(3)
let const.fold_levels[0] = 0.15
let const.fold_levels[2] = 0.3
let step = 0
while step < 3
  if step <> 1
    let const.level = fold_levels[step]
    alter vfa dc = $&const.level
    alter vfb dc = $&const.level
    alter vc0 dc = $&const.vh
    alter vc1 dc = $&const.vh
    alter vc2 dc = $&const.vh
    alter vc3 dc = $&const.vh
    alter vc4 dc = $&const.vh
    alter vc5 dc = 0
    op
    let const.ia_full[const.step] = i(vfa)
    alter vc0 dc = 0
    alter vc1 dc = 0
    alter vc2 dc = 0
    alter vc3 dc = 0
    alter vc4 dc = 0
    alter vc5 dc = $&const.vh
    op
    let const.ib_full[const.step] = i(vfb)
  end
  let const.step = step + 1
end

* figures
setplot const
let diff = ia - ib
let diff_normal = diff[0,63]
let diff_trim = diff[64,127]
let unit = (diff_normal[63] - diff_normal[0])/126
let steps = vector(126)
let k = 0
while k < 63
  let steps[k] = diff_normal[k+1] - diff_normal[k]
  let steps[k+63] = diff_trim[k+1] - diff_trim[k]
  let k = k + 1
end
let dnl = vecmax(abs(steps/(2*unit) - 1))
let min_step = vecmin(steps)
let common = ia[32] + ib[32]
let common_trim = ia[96] + ib[96]
let trim_step = diff_normal[32] - diff_trim[32]
let shift_a = vecmax(abs(ia_full/ia_full[1] - 1))
let shift_b = vecmax(abs(ib_full/ib_full[1] - 1))
let fold_shift = 100*shift_a
if shift_b > shift_a
  let fold_shift = 100*shift_b
end
let unit_low = (ia_full[0] + ib_full[0])/126
let unit_high = (ia_full[2] + ib_full[2])/126
let unit_na = 1e9*unit
let diff_m32_na = 1e9*diff_normal[0]
let diff_m1_na = 1e9*diff_normal[31]
let diff_0_na = 1e9*diff_normal[32]
let diff_p31_na = 1e9*diff_normal[63]
let trim_diff_m32_na = 1e9*diff_trim[0]
let trim_diff_m1_na = 1e9*diff_trim[31]
let trim_diff_0_na = 1e9*diff_trim[32]
let trim_diff_p31_na = 1e9*diff_trim[63]
let trim_step_na = 1e9*trim_step
let min_step_na = 1e9*min_step
let common_na = 1e9*common
let common_trim_na = 1e9*common_trim
let idd_ua = 1e6*supply
let unit_015_na = 1e9*unit_low
let unit_030_na = 1e9*unit_high
let unit_vsd = vh - vunit
let ref_vsd = vh - vref
echo "unit_na = $&unit_na"
echo "diff_m32_na = $&diff_m32_na"
echo "diff_m1_na = $&diff_m1_na"
echo "diff_0_na = $&diff_0_na"
echo "diff_p31_na = $&diff_p31_na"
echo "trim_diff_m32_na = $&trim_diff_m32_na"
echo "trim_diff_m1_na = $&trim_diff_m1_na"
echo "trim_diff_0_na = $&trim_diff_0_na"
echo "trim_diff_p31_na = $&trim_diff_p31_na"
echo "trim_step_na = $&trim_step_na"
echo "dnl_lsb = $&dnl"
echo "min_step_na = $&min_step_na"
echo "common_na = $&common_na"
echo "common_trim_na = $&common_trim_na"
echo "idd_ua = $&idd_ua"
echo "unit_015_na = $&unit_015_na"
echo "unit_030_na = $&unit_030_na"
echo "fold_shift_pct = $&fold_shift"
echo "vdd_v = $&vh"
echo "itrim_v = $&itrim_level"
echo "sum_v = $&vsum"
echo "unit_vsd_v = $&unit_vsd"
echo "ref_vsd_v = $&ref_vsd"
.endc

.end
