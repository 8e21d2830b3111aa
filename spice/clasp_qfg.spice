.subckt clasp_qfg vdd vss gp gn irep

* replica with its drain near the line level
XMrep_x irep irep rep_d vss sg13_lv_nmos w=40u l=1u ng=8 ; wide, so its gate-source voltage drops the drain to about 0.25 V
XMrep rep_d irep vss vss sg13_lv_nmos w=3u l=0.2u ; 1:15 of the output nmos

* quasi-floating gate
XRbias irep gn vss rhigh w=0.5u l=170u ; 500 kOhm, Rq*Cq = 0.5 us
XCcouple gn gp cap_cmim w=25.8u l=25.8u ; 1.0 pF, bottom plate on gp
.ends clasp_qfg
