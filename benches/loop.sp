clasp-buffer loop gain and buffer pole
.include cells.inc
.param vdd=1.2 vthr=0.275

vsupply vdd 0 {vdd}
vlow low 0 0

* loop gain, series injection between line and sense
ibias1 vdd ibias1 10u
rbias1 ibias1 0 10meg
vthr1 thr1_src 0 {vthr}
rthr1 thr1_src thr1 1k
x1 vdd 0 ibias1 thr1 sense1 line1 low low low low low low low low low low low low low low cmp1 clasp_buffer
vinject sense1 line1 dc 0 ac 1
cload1 line1 0 10p
rload1 line1 0 10k

* buffer pole: the blocks of clasp_buffer wired as there, with gp held at ac ground so that
* v(fold_a)/v(line) = s*Cc/(gms + s*(Cc + Cfold)); the dc loop closes through a large rc
* Keep rclose near 1 MOhm. The switch junctions leak about 1 nA onto sense2 at 105 C, which across
* 1 GOhm drove sense2 to 0.89 V and railed the instance.
ibias2 vdd ibias2 10u
rbias2 ibias2 0 10meg
vthr2 thr2_src 0 {vthr}
rthr2 thr2_src thr2 1k
xbias2 vdd 0 ibias2 vbn2 vcn2 vbp2 vcp2 irep2 itrim2 vsw2 itrim_n2 clasp_bias
xcore2 vdd 0 inp2 inn2 line2 fold_a2 fold_b2 gp2 vbn2 vcn2 vbp2 vcp2 irep2 vsw2 clasp_core
xtrim2 vdd 0 itrim2 fold_a2 fold_b2 low low low low low low low thr2 vsw2 clasp_trim
xtrim_n2 vdd 0 itrim_n2 fold_a2 fold_b2 low low low low low low low vsw2 thr2 clasp_trim
xmode2 vdd 0 thr2 sense2 line2 low low inp2 inn2 cmp2 clasp_mode
cgp2 gp2 0 1
rclose line2 sense2 1meg
cground sense2 0 1
vdrive drive 0 dc 0 ac 1
cdrive drive line2 1
cload2 line2 0 10p
rload2 line2 0 10k

.control
set wr_singlescale
set wr_vecnames
* no separate op: ac finds its own operating point, and a second search from the first one's
* solution can fail where a search from zero succeeds
ac dec 40 10 1g
wrdata loop_gain.txt v(line1) v(sense1)
wrdata loop_pole.txt v(fold_a2) v(line2)
.endc
.end
