.subckt clasp_qfg vdd vss gp gn irep line vbp vcp

* replica, drain held at the line level
XMrep rep_drain rep_gate vss vss sg13_lv_nmos w=3u l=0.2u ; 1:15 of the output nmos
XMrep_casc rep_drain vcp irep vdd sg13_lv_pmos w=26.4u l=0.3u ng=6 ; keeps the line off irep and vbp, at the mirror cascodes' density

* replica drain amplifier
* A pmos pair compares the replica drain with the line and drives the replica gate, so the
* replica and the output nmos share all three terminal voltages at every threshold.
XMhold_tail hold_tail vbp vdd vdd sg13_lv_pmos w=4u l=2u ; 2 uA, one tail unit
XMhold_drain hold_mirror rep_drain hold_tail hold_tail sg13_lv_pmos w=4u l=1u ; weak inversion, 1 uA
XMhold_line rep_gate line hold_tail hold_tail sg13_lv_pmos w=4u l=1u ; weak inversion, 1 uA
XMhold_diode hold_mirror hold_mirror vss vss sg13_lv_nmos w=1u l=2u
XMhold_load rep_gate hold_mirror vss vss sg13_lv_nmos w=1u l=2u
XMhold_cap vss rep_gate vss vss sg13_lv_nmos w=8u l=8u ; about 0.8 pF, dominant pole of the drain loop

* quasi-floating gate
XRbias rep_gate gn vss rhigh w=0.5u l=170u ; 500 kOhm, Rq*Cq = 0.5 us
XCcouple gn gp cap_cmim w=25.8u l=25.8u ; 1.0 pF, bottom plate on gp
.ends clasp_qfg
