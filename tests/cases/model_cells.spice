* A hand-written test input (tests/test_model.py): the two subcircuits whose device names the model
* bench reads from $SIGNOFF_NETLIST, cut to those devices, in the form signoff writes them. dco_core:
* the core's bases are XQ1's and XQ2's second node (here cb1, cb2); bbpd: each chain's stage output is
* its nmos's drain (fb: f1..f4, ref: r1..r4). Written by hand, not taken from a run.
.subckt dco_core tp tn ib amp3 amp2 amp1 amp0 vcc vdd vss
XQ1 tp cb1 tail vss npn13G2 nx=2
XQ2 tn cb2 tail vss npn13G2 nx=2
XC1 tn cb1 cap_cmim w=10e-6 l=10e-6 m=1
.ends dco_core
.subckt bbpd ref fb bb vdd vss fbb
XMF1N f1 fb vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMF2N f2 f1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMF3N f3 f2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMF4N f4 f3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
XMR1N r1 ref vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 m=1
XMR2N r2 r1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMR3N r3 r2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 m=1
XMR4N r4 r3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
.ends bbpd
