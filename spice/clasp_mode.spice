.subckt clasp_mode vdd vss thr sense line trim strobe inp inn cmp

* trim complement
XMtrim_p trim_n trim vdd vdd sg13_lv_pmos w=4u l=0.13u   $ drives two 80 um switch gates in about 100 ps
XMtrim_n trim_n trim vss vss sg13_lv_nmos w=2u l=0.13u   $ matched to the pmos strength

* input switches
* At ss_cold both devices of a gate are near threshold with the line at 0.55 to 0.6 V. There the
* sense gate peaks near 0.94 kohm, which puts its pole with 120 fF of input gates near 500 MHz,
* 20 times the unity-gain frequency. The thr gate and the dummy keep the same size, so inp and inn
* carry the same switch capacitance and charge.
XMdummy_n inp vdd thr vss sg13_lv_nmos w=80u l=0.13u ng=20   $ same as the inn switches
XMdummy_p inp vss thr vdd sg13_lv_pmos w=80u l=0.13u ng=20   $ same as the inn switches
XMsense_n inn trim_n sense vss sg13_lv_nmos w=80u l=0.13u ng=20   $ width for the pole at 0.55 to 0.6 V
XMsense_p inn trim sense vdd sg13_lv_pmos w=80u l=0.13u ng=20   $ equal width cancels the nmos gate feedthrough
XMthr_n inn trim thr vss sg13_lv_nmos w=80u l=0.13u ng=20   $ as the sense gate
XMthr_p inn trim_n thr vdd sg13_lv_pmos w=80u l=0.13u ng=20   $ equal width cancels the nmos gate feedthrough

* strobe buffer
XMstrobe_p strobe_n strobe vdd vdd sg13_lv_pmos w=1u l=0.13u   $ drives the tail gate
XMstrobe_n strobe_n strobe vss vss sg13_lv_nmos w=0.5u l=0.13u   $ matched to the pmos strength

* delayed reset release
* Hold the latch in reset for about 3 ns after the strobe rises. By then the preamplifier's turn-on
* kick into thr has died out in the 1 kohm source, and its outputs have settled.
XMarm_p armed strobe_n vdd vdd sg13_lv_pmos w=0.22u l=2.5u   $ slow pull-up sets the release delay
XMarm_n armed strobe_n vss vss sg13_lv_nmos w=0.5u l=0.13u   $ fast pull-down, reset follows the strobe fall at once
XMarm_c vss armed vss vss sg13_lv_nmos w=1u l=1u   $ gate capacitance stretches the delay
XMclear_p clear armed vdd vdd sg13_lv_pmos w=1u l=0.13u   $ drives four reset gates
XMclear_n clear armed vss vss sg13_lv_nmos w=0.5u l=0.13u   $ matched to the pmos strength

* preamplifier, on while strobe is high
* The preamplifier keeps the latch kickback off thr. Through the 1 kohm source that kick would
* otherwise become an offset of a few millivolts.
XMpre_tail pre_tail strobe_n vdd vdd sg13_lv_pmos w=0.5u l=1u   $ long channel limits the current to some 10 uA
XMpre_line pre_line line pre_tail vdd sg13_lv_pmos w=6u l=0.5u   $ 3 um2 for offset, weak inversion
XMpre_thr pre_thr thr pre_tail vdd sg13_lv_pmos w=6u l=0.5u   $ 3 um2 for offset, weak inversion
XMload_line pre_line pre_line vss vss sg13_lv_nmos w=1u l=2u   $ low gm/id for a gain near 2, 2 um2 for offset
XMload_thr pre_thr pre_thr vss vss sg13_lv_nmos w=1u l=2u   $ low gm/id for a gain near 2, 2 um2 for offset

* Ground the preamplifier outputs between strobes. A diode load alone keeps the last decision on
* them for microseconds, which biases the next one.
XMpark_line pre_line strobe_n vss vss sg13_lv_nmos w=0.3u l=0.13u   $ small, only empties the node between strobes
XMpark_thr pre_thr strobe_n vss vss sg13_lv_nmos w=0.3u l=0.13u   $ small, only empties the node between strobes

* latch input stage
XMtail tail strobe_n vdd vdd sg13_lv_pmos w=1u l=0.5u   $ settles under reset before the release, current is not critical
XM1 p pre_line tail vdd sg13_lv_pmos w=4u l=0.25u   $ 1 um2, wide for current at the 0.55 V preamplifier level
XM2 q pre_thr tail vdd sg13_lv_pmos w=4u l=0.25u   $ 1 um2, wide for current at the 0.55 V preamplifier level

* regeneration
XM3 x y p vdd sg13_lv_pmos w=1u l=0.2u   $ small, its mismatch is divided by the input gain
XM4 y x q vdd sg13_lv_pmos w=1u l=0.2u   $ small, its mismatch is divided by the input gain
XM5 x y vss vss sg13_lv_nmos w=1.5u l=0.3u   $ area for offset, still fast
XM6 y x vss vss sg13_lv_nmos w=1.5u l=0.3u   $ area for offset, still fast

* reset to ground
XMreset_p p clear vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum load on the integrating node
XMreset_q q clear vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum load on the integrating node
XMreset_x x clear vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum load on the latch node
XMreset_y y clear vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum load on the latch node

* latch node buffers
XMbuffer_xp set_n x vdd vdd sg13_lv_pmos w=1u l=0.13u   $ strong pmos raises the threshold
XMbuffer_xn set_n x vss vss sg13_lv_nmos w=0.3u l=0.13u   $ weak nmos raises the threshold
XMbuffer_yp reset_n y vdd vdd sg13_lv_pmos w=1u l=0.13u   $ strong pmos raises the threshold
XMbuffer_yn reset_n y vss vss sg13_lv_nmos w=0.3u l=0.13u   $ weak nmos raises the threshold

* set-reset latch
XMhold_p1 hold set_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ minimum logic
XMhold_p2 hold hold_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ minimum logic
XMhold_n1 hold set_n hold_s vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum logic
XMhold_n2 hold_s hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum logic
XMhold_n_p1 hold_n reset_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ minimum logic
XMhold_n_p2 hold_n hold vdd vdd sg13_lv_pmos w=0.5u l=0.13u   $ minimum logic
XMhold_n_n1 hold_n reset_n hold_n_s vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum logic
XMhold_n_n2 hold_n_s hold vss vss sg13_lv_nmos w=0.5u l=0.13u   $ minimum logic

* output
XMout_p cmp hold_n vdd vdd sg13_lv_pmos w=1u l=0.13u   $ drives the bridge and wiring
XMout_n cmp hold_n vss vss sg13_lv_nmos w=0.5u l=0.13u   $ matched to the pmos strength

* estimated wire loads
Xwire_inp inp vss cparasitic c=10f ; about 50 um to the core
Xwire_inn inn vss cparasitic c=10f ; about 50 um to the core
Xwire_thr thr vss cparasitic c=10f
Xwire_sense sense vss cparasitic c=10f
Xwire_line line vss cparasitic c=10f
Xwire_cmp cmp vss cparasitic c=5f
Xwire_strobe strobe vss cparasitic c=5f

.ends clasp_mode
