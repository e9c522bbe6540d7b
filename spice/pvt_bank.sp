* pvt_bank: 6-bit binary coarse bank, p5 the MSB; a bit at 1 adds capacitance.
* Each bit is the differential swcap form scaled by m = 1..32 of a 40 MHz LSB cell: a cmim a side,
* one switch across the two bottom plates, and a small switch from each plate to vss for its DC, all
* three on the bit (no bias resistor: the 20 k rppd a side of the single-ended form held the off
* branch at Q 41). LSB cell: cmim 26 fF a side (the step's size); the switch 31 um across, 8
* fingers (the differential Ron is one switch, not two in series: the bank on has branch Q 75.6 at
* 8 GHz where the single-ended 31 um pair gave 39.4; off, 369.5 fF differential for all 63 LSBs,
* 5.86 an LSB against the single-ended cell's 6.07, so the top of the range stays; off Q 15100);
* the LSB step 7.07 fF differential; the plate switches 0.5 um (kohms to vss when on; off, their
* leakage and junctions keep the plates at 0 V). 8 fingers: one plate sees 4 drain strips, the
* other 5 (not matched). Figures: bank_units deck at tt (benches/bank_units.sp, the commit that
* brought this form).
.subckt pvt_bank tp tn p5 p4 p3 p2 p1 p0 vdd vss
* bit 0, m=1
XC0p tp x0p cap_cmim w=4.1e-6 l=4.1e-6 m=1
XC0n tn x0n cap_cmim w=4.1e-6 l=4.1e-6 m=1
XM0 x0p p0 x0n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=1
XG0p x0p p0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XG0n x0n p0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* bit 1, m=2
XC1p tp x1p cap_cmim w=4.1e-6 l=4.1e-6 m=2
XC1n tn x1n cap_cmim w=4.1e-6 l=4.1e-6 m=2
XM1 x1p p1 x1n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=2
XG1p x1p p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
XG1n x1n p1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=2
* bit 2, m=4
XC2p tp x2p cap_cmim w=4.1e-6 l=4.1e-6 m=4
XC2n tn x2n cap_cmim w=4.1e-6 l=4.1e-6 m=4
XM2 x2p p2 x2n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=4
XG2p x2p p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
XG2n x2n p2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=4
* bit 3, m=8
XC3p tp x3p cap_cmim w=4.1e-6 l=4.1e-6 m=8
XC3n tn x3n cap_cmim w=4.1e-6 l=4.1e-6 m=8
XM3 x3p p3 x3n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=8
XG3p x3p p3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
XG3n x3n p3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=8
* bit 4, m=16
XC4p tp x4p cap_cmim w=4.1e-6 l=4.1e-6 m=16
XC4n tn x4n cap_cmim w=4.1e-6 l=4.1e-6 m=16
XM4 x4p p4 x4n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=16
XG4p x4p p4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16
XG4n x4n p4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=16
* bit 5, m=32
XC5p tp x5p cap_cmim w=4.1e-6 l=4.1e-6 m=32
XC5n tn x5n cap_cmim w=4.1e-6 l=4.1e-6 m=32
XM5 x5p p5 x5n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=32
XG5p x5p p5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=32
XG5n x5n p5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=32
.ends pvt_bank
