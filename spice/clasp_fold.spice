.subckt clasp_fold vdd vss inp inn gp fold_a fold_b vbn vcn vbp vcp vsw

* tail
XMtail tail vbp vdd vdd sg13_lv_pmos w=4u l=2u m=7 ; 14 uA, seven units of the bias diode

* pmos pair, n-well tied to the tail
XMina fold_a inp tail tail sg13_lv_pmos w=72u l=0.5u ng=18 ; gm/id near 26 at 7 uA, deep weak inversion so gm follows the current
XMinb fold_b inn tail tail sg13_lv_pmos w=72u l=0.5u ng=18 ; gm/id near 26 at 7 uA, deep weak inversion so gm follows the current

* current switch, in the pair's well
* Twice one pair device, so the tail splits evenly when thr equals vsw.
XMswitch switch vsw tail tail sg13_lv_pmos w=144u l=0.5u ng=36

* nmos pair and its tail, fed by the switch current
XMswitch_diode switch switch vss vss sg13_lv_nmos w=1u l=3u m=12 ; twelve units at the full tail; 3 um2 a unit, small, so the switch node follows a step of thr within 150 ns at ss_cold
XMntail ntail switch vss vss sg13_lv_nmos w=1u l=3u m=11 ; eleven of twelve, because its drain sits higher and weak inversion gives it more there; 3 um long for less drain-induced current there than 2 um units
XMinna mir_a inp ntail vss sg13_lv_nmos w=32u l=0.5u ng=8 ; wide for a gm/id above the pmos pair's, to fill the dip where the nmos tail nears triode at ss_cold; drain on the gp side like XMina
XMinnb mir_b inn ntail vss sg13_lv_nmos w=32u l=0.5u ng=8 ; as XMinna

* switch-current copies into the folding nodes
* Each folding node gets back the full switch current, so the mirror carries the same current
* at every threshold while the nmos pair draws its share from the mirror nodes.
XMcopy_sink copy switch vss vss sg13_lv_nmos w=1u l=3u m=5 ; about half the switch current at its higher drain
XMcopy_diode copy copy vdd vdd sg13_lv_pmos w=4u l=1u m=2 ; two units at half the switch current
XMcopy_a fold_a copy vdd vdd sg13_lv_pmos w=4u l=1u m=4 ; 2:1, the full switch current
XMcopy_b fold_b copy vdd vdd sg13_lv_pmos w=4u l=1u m=4 ; 2:1, the full switch current

* folding sinks
XMsink_a fold_a vbn vss vss sg13_lv_nmos w=6u l=3u m=7 ; 70 uA in seven units, long for matching
XMsink_b fold_b vbn vss vss sg13_lv_nmos w=6u l=3u m=7 ; 70 uA in seven units, long for matching

* folded cascodes
XMcasc_a gp boost_a fold_a vss sg13_lv_nmos w=4u l=0.3u m=10 ; 60 uA near weak inversion for a high gms
XMcasc_b mirror boost_b fold_b vss sg13_lv_nmos w=4u l=0.3u m=10 ; 60 uA near weak inversion for a high gms

* folding-node reference, a cascode replica on vcn
XMfold_ref vdd vcn fold_ref vss sg13_lv_nmos w=1.2u l=0.3u ; 2 uA at the cascodes' current density
XMfold_ref_sink fold_ref vbn vss vss sg13_lv_nmos w=1.2u l=3u ; 2 uA, 0.2 of a sink unit

* cascode boosters
* Each regulated cascode holds its folding node at fold_ref, which raises the resistance below gp
* by the booster gain. Pmos followers lift the nodes to nmos pairs, so that the booster outputs
* reach the cascode gates at ss_cold, 1.08 V. Both boosters share one reference side and its
* diode, whose drain follows vdd, so that error moves fold_a and fold_b alike.
XMshift_src_a shift_a vbp vdd vdd sg13_lv_pmos w=4u l=2u ; 2 uA, one tail unit
XMshift_src_b shift_b vbp vdd vdd sg13_lv_pmos w=4u l=2u ; 2 uA, one tail unit
XMshift_src_r shift_r vbp vdd vdd sg13_lv_pmos w=4u l=2u ; 2 uA, one tail unit
XMshift_a vss fold_a shift_a shift_a sg13_lv_pmos w=16u l=0.5u ; deep weak inversion, about 0.4 V up at ss_cold
XMshift_b vss fold_b shift_b shift_b sg13_lv_pmos w=16u l=0.5u ; deep weak inversion, about 0.4 V up at ss_cold
XMshift_r vss fold_ref shift_r shift_r sg13_lv_pmos w=16u l=0.5u ; deep weak inversion, about 0.4 V up at ss_cold
XMboost_tail_a boost_tail_a vbn vss vss sg13_lv_nmos w=2.4u l=3u ; 4 uA, 0.4 of a sink unit
XMboost_tail_b boost_tail_b vbn vss vss sg13_lv_nmos w=2.4u l=3u ; 4 uA, 0.4 of a sink unit
XMboost_in_a boost_a shift_a boost_tail_a vss sg13_lv_nmos w=8u l=2u ; weak inversion, high gm
XMboost_ref_a boost_mirror shift_r boost_tail_a vss sg13_lv_nmos w=8u l=2u ; weak inversion, high gm
XMboost_in_b boost_b shift_b boost_tail_b vss sg13_lv_nmos w=8u l=2u ; weak inversion, high gm
XMboost_ref_b boost_mirror shift_r boost_tail_b vss sg13_lv_nmos w=8u l=2u ; weak inversion, high gm
XMboost_diode boost_mirror boost_mirror vdd vdd sg13_lv_pmos w=2u l=1u m=2 ; two loads' worth
XMboost_load_a boost_a boost_mirror vdd vdd sg13_lv_pmos w=2u l=1u
XMboost_load_b boost_b boost_mirror vdd vdd sg13_lv_pmos w=2u l=1u
XMboost_cap_a vss boost_a vss vss sg13_lv_nmos w=6u l=6u ; holds the cascode gate above the booster's bandwidth
XMboost_cap_b vss boost_b vss vss sg13_lv_nmos w=6u l=6u ; holds the cascode gate above the booster's bandwidth

* low-voltage cascode mirror
XMmir_b mir_b mirror vdd vdd sg13_lv_pmos w=80u l=2u ng=16 ; 60 uA at gm/id near 10
XMmir_a mir_a mirror vdd vdd sg13_lv_pmos w=80u l=2u ng=16 ; 60 uA at gm/id near 10
XMmc_b mirror vcp mir_b vdd sg13_lv_pmos w=158.4u l=0.3u ng=36 ; wide for a low vdsat, so the mirror fits at ff_hot
XMmc_a gp vcp mir_a vdd sg13_lv_pmos w=158.4u l=0.3u ng=36 ; wide for a low vdsat, so the mirror fits at ff_hot
.ends clasp_fold
