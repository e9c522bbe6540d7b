* tib_bank: 64 varpair units, thermometer; bit i at 1 puts d<i> at 1.2 V (A inverted), db<i> at 0.
* Gates of a side share one node: ONE cap_cmim to the tank, ONE rppd to vg (R10).
* Gate node about 46 fF a side; cmim 8.6 um (113 fF) gives k = 0.71, so the 0.16 fF pair step
* reaches the tank as 0.16*k^2 = 80 aF a side (250 kHz) and the gate swings 0.71 of the tank.
* 20 k to vg: w R C = 160 at the gate node, small loss.
.subckt tib_bank vdd vss tp tn vg d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18
+ d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 d31 d32 d33 d34 d35 d36 d37 d38 d39 d40 d41 d42
+ d43 d44 d45 d46 d47 d48 d49 d50 d51 d52 d53 d54 d55 d56 d57 d58 d59 d60 d61 d62 d63 db0 db1 db2
+ db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 db16 db17 db18 db19 db20 db21 db22 db23
+ db24 db25 db26 db27 db28 db29 db30 db31 db32 db33 db34 db35 db36 db37 db38 db39 db40 db41 db42
+ db43 db44 db45 db46 db47 db48 db49 db50 db51 db52 db53 db54 db55 db56 db57 db58 db59 db60 db61
+ db62 db63
XCp tp gp cap_cmim w=8.6e-6 l=8.6e-6 m=1   ; coupling, 2.5x the side's gate capacitance
XCn tn gn cap_cmim w=8.6e-6 l=8.6e-6 m=1
XRp gp vg vss rppd w=0.5e-6 l=39e-6 b=0 m=1   ; gate bias from vg
XRn gn vg vss rppd w=0.5e-6 l=39e-6 b=0 m=1
X0 gp gn d0 db0 vdd varpair
X1 gp gn d1 db1 vdd varpair
X2 gp gn d2 db2 vdd varpair
X3 gp gn d3 db3 vdd varpair
X4 gp gn d4 db4 vdd varpair
X5 gp gn d5 db5 vdd varpair
X6 gp gn d6 db6 vdd varpair
X7 gp gn d7 db7 vdd varpair
X8 gp gn d8 db8 vdd varpair
X9 gp gn d9 db9 vdd varpair
X10 gp gn d10 db10 vdd varpair
X11 gp gn d11 db11 vdd varpair
X12 gp gn d12 db12 vdd varpair
X13 gp gn d13 db13 vdd varpair
X14 gp gn d14 db14 vdd varpair
X15 gp gn d15 db15 vdd varpair
X16 gp gn d16 db16 vdd varpair
X17 gp gn d17 db17 vdd varpair
X18 gp gn d18 db18 vdd varpair
X19 gp gn d19 db19 vdd varpair
X20 gp gn d20 db20 vdd varpair
X21 gp gn d21 db21 vdd varpair
X22 gp gn d22 db22 vdd varpair
X23 gp gn d23 db23 vdd varpair
X24 gp gn d24 db24 vdd varpair
X25 gp gn d25 db25 vdd varpair
X26 gp gn d26 db26 vdd varpair
X27 gp gn d27 db27 vdd varpair
X28 gp gn d28 db28 vdd varpair
X29 gp gn d29 db29 vdd varpair
X30 gp gn d30 db30 vdd varpair
X31 gp gn d31 db31 vdd varpair
X32 gp gn d32 db32 vdd varpair
X33 gp gn d33 db33 vdd varpair
X34 gp gn d34 db34 vdd varpair
X35 gp gn d35 db35 vdd varpair
X36 gp gn d36 db36 vdd varpair
X37 gp gn d37 db37 vdd varpair
X38 gp gn d38 db38 vdd varpair
X39 gp gn d39 db39 vdd varpair
X40 gp gn d40 db40 vdd varpair
X41 gp gn d41 db41 vdd varpair
X42 gp gn d42 db42 vdd varpair
X43 gp gn d43 db43 vdd varpair
X44 gp gn d44 db44 vdd varpair
X45 gp gn d45 db45 vdd varpair
X46 gp gn d46 db46 vdd varpair
X47 gp gn d47 db47 vdd varpair
X48 gp gn d48 db48 vdd varpair
X49 gp gn d49 db49 vdd varpair
X50 gp gn d50 db50 vdd varpair
X51 gp gn d51 db51 vdd varpair
X52 gp gn d52 db52 vdd varpair
X53 gp gn d53 db53 vdd varpair
X54 gp gn d54 db54 vdd varpair
X55 gp gn d55 db55 vdd varpair
X56 gp gn d56 db56 vdd varpair
X57 gp gn d57 db57 vdd varpair
X58 gp gn d58 db58 vdd varpair
X59 gp gn d59 db59 vdd varpair
X60 gp gn d60 db60 vdd varpair
X61 gp gn d61 db61 vdd varpair
X62 gp gn d62 db62 vdd varpair
X63 gp gn d63 db63 vdd varpair
.ends tib_bank
