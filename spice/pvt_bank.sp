* pvt_bank: 6-bit binary coarse bank, p5 the MSB; a bit at 1 adds capacitance.
* Each bit is the swcap form (cmim per side, lv nmos to vss, rppd bias to vss) scaled by
* m = 1..32 of a 40 MHz LSB cell. The LSB cell is not m=16 of the acq unit: the acq unit's
* off ratio (1.6, fixed by the least cmim) would leave 1.3 pF a side of off capacitance in
* a 63-LSB bank and the top of the range would fall below 8 GHz. The LSB cell instead has
* cmim 26 fF and a 31 um switch (27 fF off): off ratio 2, 13 fF a side on-off = 40 MHz,
* branch Q 1/(w Ron Cm) = 40 when on. Bias 20 k / m: 24x the off reactance.
.subckt pvt_bank tp tn p5 p4 p3 p2 p1 p0 vdd vss
* bit 0, m=1
XC0p tp x0p cap_cmim w=4.1e-6 l=4.1e-6 m=1
XM0p x0p p0 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=1
XR0p x0p vss vss rppd w=0.5e-6 l=39e-6 b=0 m=1
XC0n tn x0n cap_cmim w=4.1e-6 l=4.1e-6 m=1
XM0n x0n p0 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=1
XR0n x0n vss vss rppd w=0.5e-6 l=39e-6 b=0 m=1
* bit 1, m=2
XC1p tp x1p cap_cmim w=4.1e-6 l=4.1e-6 m=2
XM1p x1p p1 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=2
XR1p x1p vss vss rppd w=0.5e-6 l=39e-6 b=0 m=2
XC1n tn x1n cap_cmim w=4.1e-6 l=4.1e-6 m=2
XM1n x1n p1 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=2
XR1n x1n vss vss rppd w=0.5e-6 l=39e-6 b=0 m=2
* bit 2, m=4
XC2p tp x2p cap_cmim w=4.1e-6 l=4.1e-6 m=4
XM2p x2p p2 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=4
XR2p x2p vss vss rppd w=0.5e-6 l=39e-6 b=0 m=4
XC2n tn x2n cap_cmim w=4.1e-6 l=4.1e-6 m=4
XM2n x2n p2 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=4
XR2n x2n vss vss rppd w=0.5e-6 l=39e-6 b=0 m=4
* bit 3, m=8
XC3p tp x3p cap_cmim w=4.1e-6 l=4.1e-6 m=8
XM3p x3p p3 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=8
XR3p x3p vss vss rppd w=0.5e-6 l=39e-6 b=0 m=8
XC3n tn x3n cap_cmim w=4.1e-6 l=4.1e-6 m=8
XM3n x3n p3 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=8
XR3n x3n vss vss rppd w=0.5e-6 l=39e-6 b=0 m=8
* bit 4, m=16
XC4p tp x4p cap_cmim w=4.1e-6 l=4.1e-6 m=16
XM4p x4p p4 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=16
XR4p x4p vss vss rppd w=0.5e-6 l=39e-6 b=0 m=16
XC4n tn x4n cap_cmim w=4.1e-6 l=4.1e-6 m=16
XM4n x4n p4 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=16
XR4n x4n vss vss rppd w=0.5e-6 l=39e-6 b=0 m=16
* bit 5, m=32
XC5p tp x5p cap_cmim w=4.1e-6 l=4.1e-6 m=32
XM5p x5p p5 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=32
XR5p x5p vss vss rppd w=0.5e-6 l=39e-6 b=0 m=32
XC5n tn x5n cap_cmim w=4.1e-6 l=4.1e-6 m=32
XM5n x5n p5 vss vss sg13_lv_nmos w=31u l=0.13u ng=4 m=32
XR5n x5n vss vss rppd w=0.5e-6 l=39e-6 b=0 m=32
.ends pvt_bank
