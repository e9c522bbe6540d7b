* pvt_bank: 6-bit binary coarse bank, p5 the MSB; a bit at 1 adds capacitance.
* Each bit is the differential swcap form scaled by m = 1..32 of a 40 MHz LSB cell: a cmim a side,
* one switch across the two bottom plates, and a switch from each plate to vss for its DC on the bit
* delayed by two least inverters (g), so that the plate switches let go after the main switch and its
* channel charge goes to vss (on the bit itself the floating plates sat at -0.36 to -0.43 V after a
* turn-off, the main switch half on: osc bench, tt, at 72a4f92). No bias resistor: the 20 k rppd a
* side of the single-ended form held the off branch at Q 41. LSB cell: cmim 26 fF a side (the
* step's size); the switch 31 um across, 8 fingers (the differential Ron is one switch, not two in
* series, so the bank on has about twice the single-ended pair's branch Q at the same off
* capacitance, which keeps the top of the range); plate switches 1.5 um (drain the plate within the
* inverters' delay). 8 fingers: one plate sees 4 drain strips, the other 5 (not matched). On and off
* capacitance and Q, the LSB step and the plate after a turn-off: bank_units deck at tt.
.subckt pvt_bank tp tn p5 p4 p3 p2 p1 p0 vdd vss
* bit 0, m=1
XC0p tp x0p cap_cmim w=4.1e-6 l=4.1e-6 m=1
XC0n tn x0n cap_cmim w=4.1e-6 l=4.1e-6 m=1
XM0 x0p p0 x0n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=1
XG0p x0p g0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XG0n x0n g0 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=1
XP0a o0 p0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
XN0a o0 p0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XP0b g0 o0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XN0b g0 o0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* bit 1, m=2
XC1p tp x1p cap_cmim w=4.1e-6 l=4.1e-6 m=2
XC1n tn x1n cap_cmim w=4.1e-6 l=4.1e-6 m=2
XM1 x1p p1 x1n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=2
XG1p x1p g1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=2
XG1n x1n g1 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=2
XP1a o1 p1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=2
XN1a o1 p1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
XP1b g1 o1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=2
XN1b g1 o1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=2
* bit 2, m=4
XC2p tp x2p cap_cmim w=4.1e-6 l=4.1e-6 m=4
XC2n tn x2n cap_cmim w=4.1e-6 l=4.1e-6 m=4
XM2 x2p p2 x2n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=4
XG2p x2p g2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=4
XG2n x2n g2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=4
XP2a o2 p2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=4
XN2a o2 p2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
XP2b g2 o2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=4
XN2b g2 o2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=4
* bit 3, m=8
XC3p tp x3p cap_cmim w=4.1e-6 l=4.1e-6 m=8
XC3n tn x3n cap_cmim w=4.1e-6 l=4.1e-6 m=8
XM3 x3p p3 x3n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=8
XG3p x3p g3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8
XG3n x3n g3 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=8
XP3a o3 p3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=8
XN3a o3 p3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
XP3b g3 o3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=8
XN3b g3 o3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=8
* bit 4, m=16
XC4p tp x4p cap_cmim w=4.1e-6 l=4.1e-6 m=16
XC4n tn x4n cap_cmim w=4.1e-6 l=4.1e-6 m=16
XM4 x4p p4 x4n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=16
XG4p x4p g4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=16
XG4n x4n g4 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=16
XP4a o4 p4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=16
XN4a o4 p4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
XP4b g4 o4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=16
XN4b g4 o4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=16
* bit 5, m=32
XC5p tp x5p cap_cmim w=4.1e-6 l=4.1e-6 m=32
XC5n tn x5n cap_cmim w=4.1e-6 l=4.1e-6 m=32
XM5 x5p p5 x5n vss sg13_lv_nmos w=31u l=0.13u ng=8 m=32
XG5p x5p g5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=32
XG5n x5n g5 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 m=32
XP5a o5 p5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=32
XN5a o5 p5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
XP5b g5 o5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=32
XN5b g5 o5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=32
.ends pvt_bank
