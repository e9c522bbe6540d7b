* A hand-written test input (tests/test_model.py), garbled: tests/cases/model_cells.spice with
* dco_core's XQ2 and bbpd's XMR3N left out, so that the core's bases and ref's chain cannot be read
* and must fail. Written by hand, not taken from a run.
.subckt dco_core tp tn ib amp3 amp2 amp1 amp0 vcc vdd vss
XQ1 tp cb1 tail vss npn13G2 nx=2
XC1 tn cb1 cap_cmim w=10e-6 l=10e-6 m=1
.ends dco_core
.subckt bbpd ref fb bb vdd vss fbb
XMF1N f1 fb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMF2N f2 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMF3N f3 f2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMF4N f4 f3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMR1N r1 ref vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMR2N r2 r1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMR4N r4 r3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends bbpd
